Top transient limited by the extracted fingers
==============================================

The top bench simulates 93 us of the whole channel on the extracted core. It
took 17 to 21 minutes a corner on one core, against the plan's 10, because
Magic extracts each finger as a device of its own. The preamp held 375
devices and the generator 173, so the deck held 671 subcircuit instances and
4472 circuit equations, since each BSIM4 instance adds internal nodes.

1. Profile
==========

The first 20 us of the deck were run alone at tt with ngspice's statistics.
Two thirds of the run went into loading the devices and a sixth into
factoring the matrix. The time points crowd into the first 25 ns after each
clock edge, where the buffers, the DAC switches and the comparator's latch
move, at about 120 points an edge. That step is set by the circuit and by
the reltol of 1e-4 that the floating top plates need (top_reltol.rst), so
the device count was the lever. The table below compares the two runs of
the first 20 us.

==================== ================= ===============
Figure               Magic's fingers   Fingers merged
==================== ================= ===============
Instances            671               248
Circuit equations    4472              2357
Time points          4360              4352
Analysis time        94.7 s            36.6 s
Device load time     63.3 s            25.5 s
Matrix factor time   16.2 s            4.8 s
==================== ================= ===============

2. Finger merge
===============

tools/merge_fingers.py merges the MOS fingers that share model, gate, bulk,
the pair of drain and source nets in either order, length and width. The
merged device keeps the finger's W and L and carries the finger count as m
and as mult. ngspice multiplies the device by m, and the kit divides its
mismatch sigma by the square root of l w mult, so the one draw has the sigma
of the whole gate area. Junction areas and perimeters are averaged, so that m
times them is their sum. Every capacitor, resistor, bipolar and net is kept.
The preamp falls to 15 instances and the generator to 110. The Makefile
builds the merged netlists from Magic's extraction with the layout, and
signoff/bethall.toml names them as the core's extraction, which signoff's
match accepts. signoff/core.toml still simulates Magic's own netlist. Its
planted layout fault builds with ``make gds``, because the extraction stops
at a layout that does not match its schematic.

m alone would give all copies one draw of one finger's sigma. A summed W
with nf was exact at tt, but moved the drain current by 0.3% at ss, because
the kit scales a corner's threshold shift with the device width. Over 200
mismatch draws at tt of eight fingers of W = 25, L = 3 at 0.45 V gate, the
current spread read as follows.

========================== ===============
Device                     Sigma of ID
========================== ===============
Eight separate fingers     0.334 %
m = 8, mult = 8            0.311 %
W = 200, nf = 8            0.327 %
m = 8 alone                0.876 %
========================== ===============

3. Results
==========

The merged netlist gives the figures of Magic's netlist at tt within 0.001,
as the table below shows. The codes at plus and minus 75 mT and at zero
field, the first code and the power are also unchanged at slow and fast.

=============================== ================= ===============
Figure at tt                    Magic's fingers   Fingers merged
=============================== ================= ===============
top codes at +75, -75, 0 mT     +256, -257, -1    +256, -257, -1
top first code                  78.75 us          78.75 us
top power                       213.76 uW         213.76 uW
drift sens_error_pct            0.4514 %          0.4522 %
drift sens_error_fullscale_pct  0.7381 %          0.7381 %
core_gain                       11.4249           11.4249
stability phase_margin_deg      60.846            60.846
stability loop_gain_core_db     81.462            81.462
=============================== ================= ===============

The drift_mismatch row's ten samples at tt spread alike on both netlists,
though each draws its own values, since the merged netlist holds fewer
devices. Magic's netlist gave 0.41 to 1.92% (sigma 0.50) and the merged one
0.32 to 1.96% (sigma 0.58). The planted start-up fault still lifts SU to
132 mV at 1.98 V and -40 C on the merged netlist, where the row allows 50.

The run times below are wall times of ``signoff sim`` on one core, on a
machine that other simulations loaded with 1 to 13 processes on 8 cores.
Repeated runs of one deck differed by up to a third, so the merged netlist
gives the range of two runs.

=========== ================= ===============
Top corner  Magic's fingers   Fingers merged
=========== ================= ===============
tt          20.4 min          7.2 to 7.6 min
slow        21.0 min          6.9 to 8.9 min
fast        16.6 min          5.1 to 6.6 min
=========== ================= ===============

The other benches run as follows on the merged netlist, also on one core.
The offset bench's time is that of its 30 samples, 16 to 19 s each.

=============== ========== ==========
Bench           tt         slow
=============== ========== ==========
offset          9.5 min    8.2 min
drift_range     3.5 min
drift           36 s
model_drift     71 s       77 s
sndr            32 s       38 s
stability       24 s
noise           24 s
settle          28 s       23 s
startup         17 s
comparators     10 s
=============== ========== ==========

4. Other levers
===============

The first 35 us of the merged deck at tt were run with one change each.
KLU cut the time spent factoring and solving from 18 to 22 s to 12 to 13 s,
about 7% of a run, which is less than the spread between repeated runs.
Bridge edges of 1 ns instead of 100 ps gave 3% more time points. A reltol of
1e-3 halved the time points but moves codes (top_reltol.rst). None of these
was taken. The deck already saves only the vectors that it measures.
