Mirror symmetry of the bias ratio rows
======================================

In the first drawn bias generator the ratio rows were not common-centroid.
MPB (one unit) ended the PTAT and CTAT mirror row with no dummy beside it,
6.44 um from the centroid of MPC, and MPNB and MPK sat 4.29 um either side
of the MP1 and MP2 centroid. MPS and MPO were 24.9 um apart, and the NB and
NBF sink rows were off-centre. The NB row held two groups of odd count
(MNA x 11 and MC5 x 1), so it could not be symmetric (R23, R33).

The rows were built by a helper that alternated the rail and the drains
along one shared diffusion. There every inner drain column is shared by two
fingers of one group, so a group of odd count can only end a row. Taking
MC5 out of the NB row is not enough, because one shared diffusion cannot be
mirror-symmetric about an odd finger either. That finger has the rail on
one side and its drain on the other, the finger across the drain must be
of the same group, and by symmetry the group then spreads over the whole
row.

The script now gives every row as a table of columns (the diffusion nets
with each finger's gate between them), the spines as a table of net and x,
and each resistor as a table of segments and jumpers. A bar in a row's
table starts a new diffusion 2 um to the right. The rows are drawn as
follows.

- The PTAT and CTAT mirror row and A1's loads and output stage are drawn in
  half units (w = 4 um for the schematic's 8 um), so that every group has an
  even count. MPB's two halves share SUM at the centre of the row, with
  MPC's halves beside them to keep RCT short.
- MNA's odd unit is the centre finger of a diffusion of three MNA fingers at
  the middle of the NB row, between two mirrored parts. Every diffusion of
  that row ends in a dummy.
- MC5 moves to the row of the CTAT pair, in a diffusion of its own with a
  dummy at each end, so TA2 no longer needs a spine.
- In the NBF row MA5 holds the centre and MA7's odd unit of each half ends
  the row beside a dummy on A1O. The output row is MPO MPO MPS MPS MPO MPO
  and its mirror image, and A1's loads are MA3 MA4 MA4 MA3 between dummies
  on X1D.

Every row prints the centroid of each matched group into
build/gds/magic.log. The centroids below are from that log (x and y in um).
The centre of each row's outer rings differs from the centroids by 5 nm at
most, because each generator call is placed on a 10 nm grid.

========== ======================================= ========= =========
Row        Groups (fingers)                        x         y
========== ======================================= ========= =========
mirror     MP1 (8), MP2 (8), MPNB (4), MPK (4),    129.490   229.480
           MPC (4), MPB (2)
a1_load    MA3 (2), MA4 (2)                        214.310   229.480
a1_pair    MA1 (4), MA2 (4)                        184.420   197.110
nb_sink    MNA (11), MNB (4), MKT (2)              126.300   242.540
nbf_sink   MA7 (6), MSN (4), MA5 (2)               85.690    251.370
output     MPS (4), MPO (8)                        85.690    267.220
========== ======================================= ========= =========

Both cells are clean in DRC and match their schematics in LVS, and the
preamp is drawn exactly as before. The bias generator grows from 72,494 to
78,025 um2. On the new extraction at tt, the stability bench gives 61.94 deg
(62.45 deg before) and the CTAT loop alone 64.35 deg (64.32 deg before).

The drift bench at tt gives a sens_error_pct of 0.271% against 0.453%
before. The layout's wiring causes none of that change. With the same
extraction, but its half units given as w = 8 um with half the multiplier,
the bench gives 0.455%. The difference is the kit's model at w = 4 um,
which also lowers A1's gain at 125 C and 1.62 V from 79.7 to 78.7 dB. The
schematic would follow the layout if its mirror and A1 pmos units were
drawn as w = 4 um with twice the multiplier.

The A2 pair (MC1, MC2) and its loads (MC3, MC4) are still drawn side by side
between dummies of their own, with their centroids 4.29 um apart, so that
the wiring of the CTAT loop stays as it was.
