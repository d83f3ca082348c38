Operating points of the cascoded generator
==========================================

The cascoded generator lost its operating point in two benches, and both
decks now hold more of it with nodesets.

1. Drift decks at fast and -40 C
--------------------------------

Every -40 C point of the drift bench at fast failed (Newton, gmin and source
stepping), so the run gave no value. Hints on the cascode gates PCAS and NCAS
changed nothing. A hint on the plate's sense nodes HALL_P and HALL_N at half
the plate bias (``{vplate/2}``) let every point converge by gmin stepping,
and the nominal figures at tt and slow did not move in any printed digit.
The hint is in benches/drift_bench.spice, which drift.sp, drift_range.sp,
supply.sp, model_drift.sp and preamp_op.sp share. Thirty mismatch samples
at tt converged with it.

The op at 1.98 V and -40 C also failed until the folded cascode's node NAC
was hinted at 0.45 V. That hint sat in the generator's schematic at first,
but the extracted cell carries no such line, so it moved into
drift_bench.spice beside the others.

2. Stability bench at sf and -40 C
----------------------------------

At sf, 1.98 V and -40 C every op of the stability bench fell back to source
stepping, and the transient's op, at reltol 1e-5 and vntol 1e-7, fell back
further to ngspice's transient op, which the post script rejects. The deck
held only IBIAS. It now holds the core's nodes near their nominal solution
at tt, 1.8 V and 27 C (VA, VB, RCT, NB, NBF, SU, PG, A1O, X1, X1D, PC, SUM,
PCAS against the supply, NCAS) and the plate's sense nodes at half the plate
bias. The transient's op still failed at sf, 1.62 V, -40 C until vntol was
left at its default. reltol 1e-5 sets the tolerance of every node above
0.1 V anyway, and the overshoots at tt and fast read the same to three
digits.

3. Still open
-------------

The supply bench, which shares the drift decks' hints, has one or two of its
ten ops fail at sf and -40 C at each supply end (source stepping stalls near
0.7 V). A hint set at the -40 C solution, a fuller set on every node of the
core, and the options itl1, gminsteps and rshunt were tried and did not cure
it. A sweep that continues from the last solution is the next step.
