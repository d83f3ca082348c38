Resistor segment length off the placement grid
==============================================

When the refitted lengths went into the layout script, RK2 at 451.42 um in
four segments (112.855 um each) failed LVS of bethall_bias: the three top
ends of a segment group at y = 160.71 um were left unconnected, and the
layout held 13 resistors against the schematic's 11. The same table with
any single other resistor changed passed, and RK2 at 451.44 um (112.86 um a
segment) passed. The drawing places rows and jumpers on a 10 nm grid
(on_grid) while the generator draws a segment of the length it is given, so
a segment length with a 5 nm remainder can leave a jumper's via off the
segment's end. This was not traced further.

Each resistor length is now chosen so that its segment length is a whole
number of 10 nm steps, and the schematic carries the same length (RK2
451.44 um, a change of 0.004 %). LVS catches the failure, so a length that
breaks the rule cannot reach a bench.
