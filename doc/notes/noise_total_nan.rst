Noise total read NaN at ss, 1.62 V, -40 C
=========================================

With the resized preamp the noise bench printed vn_uvrms = -NAN at the
ss, 1.62 V, -40 C crossing, and the plate figure failed on it. Every point of
the input-referred spectrum was finite, and ngspice's integrated total alone
was NaN. The result moved with the input switches' geometry: W = 10 with one
finger and W = 40 with four gave NaN, while W = 20, 30 and 40 with fewer
fingers gave about 2.0 uV.

The bench now integrates the square of the input-referred spectrum over the
band by the trapezoid rule. At tt this reads 2.1161 uV against 2.1145 uV from
ngspice's total, and the plate's share still matches 4kTR.

In the same check a single fully-on nfet_01v8 switch (W = 10, L = 0.15,
ss, -40 C) gave 4.00 nV/rtHz against 5.09 nV/rtHz from 4kT/R_on of its
2.5 kOhm, so the kit's model under-reads the switches' thermal noise. At
W = 40 the two switches carry a small share of the total.
