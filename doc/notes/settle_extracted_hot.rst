Tracking short at the hot crossing on the extracted core
========================================================

The settle bench reads 0.685 LSB at ff, 1.62 V, 125 C with high resistor
and capacitor values on the extracted core, against 0.352 LSB on the
schematic and the 0.5 LSB of the row. Every other crossing and the three
locked corners stay at or under 0.21 LSB. At that corner the plate's arms,
about 1.5 kOhm a terminal, charge the pair's gates, and the extracted wiring
adds to the gate and output nodes, so the error falls with a time constant
near 170 ns over the 1.25 us window.

One repair was tried: the series input switches MSP and MSN at 80 um
instead of 40 um read 0.607 LSB there, so the switches are not the main
part and the change was not kept. The case stands in signoff/pending with
its figure. A shorter pair, with less gate for the same inversion level,
is the next candidate, and it needs the drift re-taken.
