Top-plate switch leakage at minimum length
==========================================

A pfet_01v8 of W = 8 and L = 0.15, held off with its gate at VDD and 0.5 V
on its drain, leaks 0.22 nA at tt and 27 C and 0.52 uA at ff and 125 C. On
the 4.73 pF top plate the hot figure moves the plate by about 0.5 V over the
5 us of a conversion.

The switch is now W = 8 and L = 0.35. It leaks 1.3 pA at tt and 67 pA at ff
and 125 C, which moves the plate by 0.07 mV in 5 us and does so on both
sides alike. Its on resistance near VDD is 0.87 kOhm at tt and 1.1 kOhm at
ss, 1.62 V and -40 C.
