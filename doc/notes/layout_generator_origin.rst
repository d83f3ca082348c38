Kit generators draw at the cell origin
======================================

The first layout script set the box to each device's place and called the
kit's draw procedure there. Every transistor of the preamp landed on top of
the others at the origin, because mos_draw and res_draw reset the box to
0 0 0 0 before they paint. The preamp extracted with IBIAS shorted to VSS.

Each device is now drawn at the origin of a cell of its own, which the
script places with getcell's child and parent reference points and
flattens when it writes the GDS. A plain getcell at the box put the cell's
bounding box, not its origin, at the box corner, which moved every
transistor by about 0.3 um against its drops (352 nets where 12 were
expected).

Coordinates are given in um. With bare internal units the pnp array was
placed at twice its coordinates once the kit's pnp cell had been read.
The cell being drawn is also held in the script and not taken from
"cellname list self", which named the wrong cell after the first cell was
written and merged the bias generator into the preamp.

Magic wrote no via2 cut into some via2 areas of the minimum 0.28 um that lay
off the 10 nm grid, which left tracks of the switch rows open. Places and
tracks are now rounded to 10 nm and via2 areas are 0.32 um. The rounding
helper is named on_grid, because a Tcl procedure named snap replaced Magic's
own command, which the generators call, and stopped the script.
