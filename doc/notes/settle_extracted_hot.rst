Tracking short at the hot crossing on the extracted core
========================================================

The settle bench reads 0.685 LSB at ff, 1.62 V, 125 C with high resistor
and capacitor values on the extracted core, against 0.352 LSB on the
schematic and the 0.5 LSB of the row. Every other crossing and the three
locked corners stay at or under 0.21 LSB. The error falls with a time
constant near 171 ns over the 1.25 us window, where 164 ns would meet the
row. Most of it is R_L (28 kOhm with high passives) against the DAC's
5.75 pF and the pair's drain, and the extraction adds about 0.45 pF a side
(the drain-to-gate fringe of the 25 um fingers is 245 fF a side), which is
the 9% of time constant between the schematic and the extracted core.

Three repairs were tried on the extracted core at that corner, and none was
kept.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - settle_error_lsb
   * - 1
     - preamp input switches MSP and MSN of 80 um instead of 40 um
     - 0.607
   * - 2
     - DAC top-plate switch MTOP of 16 um instead of 8 um
     - 0.650
   * - 3
     - both of the above
     - 0.574

Doubling every DAC input switch changed nothing (0.650 with MTOP at 16 um),
and the mirrored track order of the pair rows moved the figure from 0.685 to
0.687. The wider MTOP also doubles the leakage into the floating top plates
when hot (dac_top_switch_leakage.rst). The remaining cure is a shorter R_L C
product, which needs a larger tail with a wider pair and the drift re-taken
(R15), or a longer tracking window, which changes the sequencer's timing.
Both change the architecture, so the case stays in signoff/pending with its
figure.
