Model gm held through the simulated point
=========================================

The model_drift bench agreed with the transistors to 0.071, 0.087 and
0.062 % at tt, slow and fast, but the fit of n and I_spec at each
temperature was held through the pair device's simulated operating point
(I_D, gm/I_D). The model's gm there equalled the simulated gm whatever the
gm/I_D law said, so the bench could only see r_o, R_L and compression.

The fit now takes every sweep point within a factor of two of the operating
current and holds none of them. The law's own error against the device at
the operating current is written to preamp_parameters.txt at each
temperature, and the bench prints the worst as gm_id_error_pct. At tt on the
extracted core it reads +0.29, +0.22 and +0.15 % at -40, 27 and 125 C, and
the error is largest cold, where the inversion coefficient is highest.
