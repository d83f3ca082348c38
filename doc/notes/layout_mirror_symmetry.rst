Mirror symmetry of the bias ratio rows
======================================

In the first drawn bias generator the ratio rows were not common-centroid.
MPB (one unit) ended the PTAT and CTAT mirror row with no dummy beside it,
6.44 um from the centroid of MPC, and MPNB and MPK sat 4.29 um either side
of the MP1 and MP2 centroid. MPS and MPO were 24.9 um apart, and the NB and
NBF sink rows were off-centre. The NB row held two groups of odd count
(MNA x 11 and MC5 x 1), so it could not be symmetric (R23, R33).

The rows were built by a procedure that alternated the rail and the drains
along one shared diffusion. There every inner drain column is shared by two
fingers of one group, so a group of odd count can only end a row. Taking
MC5 out of the NB row is not enough, because one shared diffusion cannot be
mirror-symmetric about an odd finger either. That finger has the rail on
one side and its drain on the other, the finger across the drain must be
of the same group, and by symmetry the group then spreads over the whole
row.

The script gives every row as a table of columns (the diffusion nets with
each finger's gate between them), the spines as a table of net and x, and
each resistor as one line of length, segment count and end nets. A bar in
a row's table starts a new diffusion 2 um to the right.

1. Rows of the cascoded generator
---------------------------------

Every PTAT and CTAT mirror unit is 16/12 in two fingers of w = 8 um, so a
finger is drawn exactly as the schematic's. The 36 fingers are too long for
one row at L = 12 um, and they are drawn as follows.

- The mirrors fill two equal rows, one above the other at the same x, each
  mirror-symmetric. Every unit puts one finger in each row, so every group
  has its centroid at the centre of the pair of rows. In a row, MP1 and MP2
  hold a pair of fingers on a shared drain in each half, MPNB, MPK, MPH and
  MPC hold one finger in each half, with the drain at the end of a
  diffusion of two fingers that share VDD, and MPB's finger holds the
  centre between a dummy on VDD and a dummy on SBC. Both ends of a row are
  dummies.
- MPNC (a bias branch, not ratio-critical) is drawn beside the second
  mirror row, because a second group of odd count cannot be symmetric in
  the same row.
- The cascodes (L = 2) lie in a row above the mirrors in the mirrors'
  order, except MHC, which sits beside the CTAT pair so that RCT stays in
  one channel. Their fingers are w = 8 um (w = 16 um for MHS and MHO).
- The output mirror (24/12 in fingers of w = 12 um) fills two equal rows,
  each MPO MPS MPO and its mirror image between dummies.
- The NB row keeps MNA's odd unit in a diffusion of three MNA fingers at
  the centre, and MNHD takes one finger at the inner end of each outer
  diffusion, beside a dummy on PCAS.
- A2's pair (MC1, MC2) is ABBA between dummies of its own, and A1's loads
  sit beside its pair, so that X1D needs no spine.

Every row prints the centroid of each matched group into
build/gds/magic.log, and the two-row blocks print the centroid over both
rows. The centroids below are from that log (x and y in um). They differ
from the centre of each row by 5 nm at most, because each diffusion is
placed on a 10 nm grid.

========== ================================================ ========= =========
Row        Groups (fingers)                                 x         y
========== ================================================ ========= =========
mirror     MP1 (8), MP2 (8), MPNB (4), MPK (4), MPH (4),    242.820   254.590
           MPC (4), MPB (2), over rows at y 244.750 and
           264.430
output     MPS (8), MPO (16), over rows at y 319.020 and    358.060   328.860
           338.700
nb_sink    MNA (11), MNB (4), MKT (2), MNHD (2)             245.586   300.960
nbf_sink   MA7 (6), MSN (4), MA5 (2)                        152.690   314.990
a2_pair    MC1 (2), MC2 (2)                                 54.840    201.580
a1_pair    MA1 (4), MA2 (4)                                 232.730   201.330
a1_load    MA3 (2), MA4 (2)                                 324.350   201.600
========== ================================================ ========= =========

MPH and MPC sit 5 nm left of the other mirror groups. A2's loads
(MC3, MC4) are single fingers of w = 6 um side by side, 12.29 um apart,
because halving them would change the kit's model of the device.

2. Results
----------

Both cells are clean in DRC in Magic and the kit's KLayout deck and match
their schematics in LVS. The bias generator takes 180,660 um2, against
78,025 um2 before the cascodes and the longer units, and the preamp is
drawn as before.

The stability bench at tt gives a core loop phase margin of 45.2 deg on the
extraction against 48.1 deg on the schematic (layout_a1_load_wiring.rst).
The drift bench at tt gives a sens_error_pct of 0.083% and a
sens_error_fullscale_pct of 0.900% on the extraction, against 0.276% and
0.575% on the schematic. The share of the resistor heads in that difference
(layout_resistor_heads.rst) has not been separated on this drawing.
