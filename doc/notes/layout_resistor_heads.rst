Resistor segments and their heads
=================================

The bias resistors were first drawn as segments of about 25 um (RF in 40,
RC in 21, RK1 in 15, RK2 in 19, RE in 7 and RS in 11). LVS merges series
segments and passed, but the kit's res_high_po model gives every instance a
head of 345.8 Ohm um over (w + 0.156 um) and 0.247 um of extra body, about
520 Ohm for w = 0.69. The drawn RF, RC, RK1, RK2, RE and RS were 4.0 to
4.4% above their single schematic instances while RP, drawn as one segment,
was not. The drift bench at tt on the extracted core gave sens_error_pct =
1.08 and sens_error_fullscale_pct = 1.93, against 0.41 and 0.45 on the
schematic.

The segments are now at most 130 um long (RF in 8, RC in 5, RK1 in 3, RK2
in 4, RE in 2, RS in 3), which leaves every resistor 0.6 to 0.9% above the
schematic's value. The same run then gave 0.18 and 0.75. The schematic
would follow the layout exactly if it drew these resistors as the same
series segments.
