CTAT loop phase margin on the extracted core
============================================

With every net routed to a spine at the left of the cell, the stability
bench on the extracted core gave a CTAT loop phase margin of 43.6 deg at
the fast corner (ff, 1.98 V, 125 C), against 51.9 deg on the schematic,
under the row's 45 deg. In a later version at 44.6 deg, removing the
extracted capacitors of bethall_bias from the netlist gave 51.2 deg, and
removing only those on RCT gave 49.1 deg. RCT ran from the resistor row at
the bottom of the cell to the CTAT pair, its capacitor and its mirror higher
up, with 45 to 70 fF of wiring.

The CTAT pair, CC and the loop-break resistors now sit in the row just
above the resistors, RC's top end rises into that row's channel, the CTAT
mirror and loads are at the left of the next row, and the dummies beside
signal nets are devices of their own on the rail. The margin at the fast
corner is 47.0 deg on the extracted core.
