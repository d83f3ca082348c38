Wide pair fingers and the latch-up rule
=======================================

The preamp pair was first drawn with 50 um fingers, as in the schematic.
Magic's deck reported 72 errors of LU.2 (an n diffusion more than 15 um
from a p tap), because the only taps of a row are its guard ring.

The pair is drawn with 25 um fingers, twice as many of them. LVS merges the
parallel fingers and compares the total width, so the schematic keeps its
own finger count.
