Comparator threshold followed the held decision
===============================================

In the first scratch conversion at tt the input of -146.24 mV, which lies
half an LSB from a code edge, came out as 213 instead of 212. The last
comparison saw -0.234 mV between the top plates and still answered high, so
the comparator had about -0.24 mV of offset with no mismatch in the models.

The SR latch was a NOR pair driven straight from the StrongARM nodes SET and
CLEAR. The gate charge that each NOR input presents depends on whether its
output is high or low, so the two latch nodes were loaded unequally by the
decision held from the previous clock.

SET and CLEAR now drive one inverter each, and the inverters feed a NAND SR
latch. Both inverters start every evaluation in the same state, so the load
is equal whatever the latch holds. A ramp in 20 uV steps at tt now flips
the decision within 12.5 uV of zero in both directions at 0.3, 0.5 and
0.86 V common mode, and the four scratch codes are the expected ones.
