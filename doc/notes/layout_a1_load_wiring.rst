A1 load wiring and the core loop margin
=======================================

In the first drawing of the cascoded bias generator, A1's loads (MA3, MA4)
sat in the first mirror row, one row above A1's pair. X1D then had a track
in both channels and a spine at the left of the cell, about 158 fF of
wiring. The stability bench at tt gave a core loop phase margin of
44.2 deg on the extraction, against 48.1 deg on the schematic and the
row's 45 deg.

With the extracted wiring of X1D removed from the netlist the margin rose
to 45.7 deg. Removing the wiring of PG, VB, VA, X1 or A1O alone gained
0.1 to 0.7 deg each, and removing that of fourteen nets of the core loop
together gained 2.1 deg, so the rest of the gap lies in the devices.

A1's loads now sit beside its pair in the row of the CTAT pair, so X1D has
one short track and no spine, and A1's output stage takes their place in
the mirror row. The extraction gives 45.2 deg at tt.
