Tracking settles to about 1 % at the slow corner
================================================

At the slow corner the top bench reads +252 and -248 against +256 and -256,
and the code right after the step from -75 mT to zero reads -2. The preamp's
differential output, saved in a copy of the run, was 1.1 % short of its final
value at the sampling instant after the step from +75 to -75 mT, and settled
with a time constant of about 230 ns, not the 143 ns of the plan.

The plan counted R_L and the DAC. The sized preamp has loads of 25.2 kOhm
(28 kOhm at high resistance) and a pair of 2 x 1000 um at L = 4 um, whose
drains add about 1.5 pF to the 5.75 pF of the DAC. Tracking therefore gets
about 5.4 time constants in its 1.25 us, against the 7.6 that 11 bits need.
The loads, the pair and the input switches were resized for the settle
bench, which now holds the tracking error at every corner. The drain
capacitance turned out to be the smaller part of the delay, see
preamp_tracking_gate_delay.rst.
