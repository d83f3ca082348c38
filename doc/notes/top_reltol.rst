Codes wandered by 20 LSB at the slow corner
===========================================

The first top bench at the slow corner read +275 and -249 at plus and minus
half scale and +22 at zero field, and five further conversions at zero field
gave 22, 12, 24, 24 and 9 although the preamp's differential output stood at
0.000 mV. The codes did not follow the circuit. The top plates float during
a conversion at about 0.4 V, and the default reltol of 1e-3 lets ngspice
settle each node to about 0.4 mV, which is close to one LSB, so the error
built up over the ten decisions.

With reltol at 1e-4 the same run gave +252, -248 and then -2, 1, 0, 1, 0 at
zero field. The top bench now sets reltol to 1e-4.
