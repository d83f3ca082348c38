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

RK2 was moved to 451.44 um in the schematic and the layout alike, a change
of 0.004 %. RK1 (816.11 um in seven segments) and RS (296.17 um in three)
also leave remainders and pass, so a remainder alone does not break the
drawing. LVS catches the open, so such a length cannot reach a bench.
