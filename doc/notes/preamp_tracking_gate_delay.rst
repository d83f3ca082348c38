Tracking set by the plate charging the pair's gates
===================================================

The planned repair of the tracking error (pair twice as wide at L = 4, that is
4000/4 um a side, loads halved, tail mirror 1:8) read 16.9 LSB on the settle
bench at the slow corner and 5.3 LSB at ff, 1.62 V, 125 C with high resistor
and capacitor values, against 7.2 and 6.4 LSB for the first cut. The
differential output followed the pair's gates, which settled with about
275 ns at slow. The series input switches (W = 10, L = 0.15) had 2.5 kOhm at
ss, 1.62 V, -40 C, because their source sits at 0.75 V, and the pair presents
about 66 pF of gate a side at 16000 um2. With the switches at W = 40 the slow
corner read 0.52 LSB, but the hot crossing still read 2.3 LSB. There the
plate's own arms, about 1.5 kOhm a terminal at 125 C, charge the gates with
about 190 ns.

At a fixed inversion coefficient the gate area grows with the tail current
times L squared, while the output time constant falls with the current, so
the product of the input and output time constants goes with L squared. At
L = 4 even balanced time constants of about 140 ns at the hot crossing would
leave about 1.4 LSB (an estimate from two real poles, not simulated). The pair is now four halves
of 2 x 750/3 um (3000/3 a side, 9000 um2 of gate), with the input switches at
W = 40.

The shorter pair has less output resistance, which cost about 0.55% of
sensitivity at 125 C against the L = 4 pair at tt (drift bench, schematic,
0.97% against 0.41%). The tail units are therefore L = 3 as well (W = 120).
The sink's DIBL lets the 1:8 ratio rise with temperature, which brings the
drift at tt back to 0.72%. The loads are two segments of L = 26.6 a side,
about 2% more than half the first cut's, to keep A = 11.36 at 27 C.
