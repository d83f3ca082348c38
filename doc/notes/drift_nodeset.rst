Drift decks lost their operating point in a mismatch sample
===========================================================

Review finding R43. At fast (ff, 1.98 V, 125 C, low passives) mismatch
sample 8 of ``signoff sim signoff/bethall.toml drift --corner fast
--samples 30`` gave no value: all nine field points at -40 C failed. Newton
from the deck's only hint (``.nodeset v(ibias)=0.55``) did not converge,
true gmin stepping failed, and source stepping stalled with the supply at
0.60 V of 1.98 V. The transient op is switched off in these decks
(doc/notes/drift_transient_op.rst), so the op was an error and the run void.
ngspice's default mode converges in the same deck, and a transient from zero
in the sign-off's HSPICE-compatible mode starts the generator to its one
state, so the deck lacked a starting point, not the circuit a state.

Cause
-----

An op in a control loop starts afresh from the nodeset, and ngspice has no
command that sets a nodeset from the control section or starts an op from
the last solution. With only IBIAS hinted, the PTAT core (VA, VB, PG), the
CTAT loop (PC, RCT), A1's internal nodes and the start-up node SU started
at zero, and in this sample the path from there to the solution at -40 C
passed no gmin or source step.

Fix
---

benches/drift_bench.spice, which drift.sp, drift_range.sp, model_drift.sp
and preamp_op.sp share, now holds every node of the bias core near its
nominal solution at tt, 1.8 V and 27 C, besides IBIAS:

=========================  =================  =============================
Nodes                      Nodeset            Nominal tt, -40 / 27 / 125 C
=========================  =================  =============================
VA, VB, RCT                0.72 V             0.83 / 0.72 / 0.55 V
NB, NBF                    0.67 V             0.69 / 0.67 / 0.65 V
SU                         0.02 V             0.02 V
PG, A1O                    VDD - 0.61 V       VDD - 0.70 / 0.61 / 0.48 V
X1, X1D                    VDD - 0.55 V       VDD - 0.65 / 0.55 / 0.41 V
PC                         VDD - 0.63 V       VDD - 0.75 / 0.63 / 0.44 V
SUM                        VDD - 0.63 V       VDD - 0.72 / 0.63 / 0.54 V
IBIAS                      0.55 V             0.59 / 0.55 / 0.51 V
=========================  =================  =============================

The nodes on the PMOS side are written against the supply (``{vdd-0.61}``),
so the one set serves 1.62, 1.8 and 1.98 V. Only nodes that the generator
keeps through its revisions are named (VA, VB, PG, PC, A1O, RCT, X1, X1D,
NB, NBF, SUM, IBIAS, SU); cascodes and longer loads add nodes but keep
these. A nodeset on a node that does not exist is ignored with a warning
("Nodeset on non-existent node ... ignored", tried on a copy of the deck),
so a renamed node does not stop the deck.

One set must serve every temperature, because the nodeset is read once. At
-40 and 125 C the nodes lie up to 0.17 V away from it. At tt, 14 to 27 of a
sample's 28 ops converge by true gmin stepping from the hinted start and the
rest by Newton; at fast, the nine -40 C ops of every sample converge by
source stepping and the others by Newton or gmin stepping. A set taken at
-40 C and fast made Newton converge at once at -40 C in sample 8, so the
fallbacks are the price of one set for all temperatures, not of the
circuit.

Results
-------

Thirty fixed-seed samples of the drift bench on the extracted core, with the
nodeset, every sample converged, none by the transient op (it is off), and
IBIAS held within 14 uV over the field points of every temperature:

=======  ==========  ======  ======  ======  =======  ===========  =========
Corner   Converged   Min     Max     Mean    Sigma    Above 1.5 %  Above 2 %
=======  ==========  ======  ======  ======  =======  ===========  =========
tt       30 of 30    0.210   2.785   0.984   0.621    7 14 18      18 29
                                                      23 29
fast     30 of 30    0.158   2.733   0.906   0.641    7 18 21      18 29
                                                      23 29
=======  ==========  ======  ======  ======  =======  ===========  =========

Sample 8 at fast now reads 0.540 %. The nominal figures do not move (drift
0.453 % at tt, 0.7006 % at fast; drift_range 0.7006 % at fast, worst at
125 C, every 5 C point converged). At fast, sample 8 and every other sample
reach the -40 C points by source stepping from the hint, and the ops at 27
and 125 C by Newton or gmin stepping.

Eight tt samples moved by up to 0.02 points against the run without the
hint. In the old run sample 29 held IBIAS at 0.553737 V at six field points
of 27 C and at 0.55388 V at three (0.14 mV apart, inside the post script's
1 mV check), so its 27 C slope rested on two slightly different solutions;
with the hint every point of every temperature sits within 14 uV, and
sample 29 reads 2.785 % instead of 2.806 %.

Still open
----------

The -40 C points at fast lean on source stepping. If the generator's next
revision makes them fail again, a second set of nodesets in a deck of its
own for -40 C, or a temperature sweep that continues from the last solution
(``dc temp``), is the next step; a sample that fails stays a failed run.
