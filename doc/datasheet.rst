================
bethall datasheet
================

1. Description
==============

bethall converts the voltage of a Hall plate into a calibrated 10-bit two's
complement code at 153.8 kS/s. The plate, biased by the bench at 1.5 V, feeds
an open-loop nfet_01v8 pair in weak inversion with res_high_po loads. The tail
current of the pair comes from a bias generator whose output follows the
inverse of the plate's sensitivity from -40 to 125 C, so the product of plate
sensitivity and preamp gain stays flat. A bottom-plate sampled cap_mim_m3_1
DAC with monotonic switching, a StrongARM comparator and a SystemVerilog
sequencer complete the converter. After enable, the sequencer shorts the
preamp input, averages eight conversions into an offset word and subtracts it
from every later code.

The core, the bias generator and the preamp, is drawn (section 7), and every
transistor-level figure in this datasheet simulates its extracted netlist
(capacitance only) with the schematics of the DAC and the comparator, the
kit's models and estimated wire loads between the blocks. The offset figures
come from the calibration model fed by transistor DC mismatch runs of the
same netlists. Each figure names its run.

2. Operation
============

2.1 Enable and calibration
--------------------------

EN low resets every register of the sequencer and powers the bias generator
down. EN is synchronised by two flip-flops, the bias generator is enabled,
and the sequencer waits 40 clocks for the bias to settle while the preamp
input is shorted. Eight conversions with the input shorted follow, and their
sum, 13 bits with three fractional bits after division by eight, is the offset
word. READY rises with the last calibration conversion. Every later code is
the raw code less the offset word, rounded and saturated to 10 bits. EN must be
held low while VDD ramps.

The sequence takes these clocks of the 2 MHz clock.

======================================== ======== ========
Step                                     Clocks   Time
======================================== ======== ========
EN synchroniser                          2        1.0 us
Bias wait, input shorted                 40       20.0 us
Eight calibration conversions            104      52.0 us
First calibrated conversion              13       6.5 us
======================================== ======== ========

2.2 Conversion
--------------

A conversion takes 13 clocks. The top plates open on the falling edge of the
last tracking clock, and the bottom plates leave the preamp outputs on the next
rising edge. The first comparison gives the sign. For each of the nine
following bits one binary group of the lower side is lifted from VSS to VREF,
on the rising edge, and the comparator is strobed in the low half of the clock.
The code is written on the 11th clock, which also starts tracking, so the
preamp output has 1.25 us to settle onto the DAC before the next sample.

3. Characteristics
==================

The table gives the figures of the specification and the project's own rows
at the three sign-off corners. The typical corner is tt, 1.8 V, 27 C. The
slow corner is ss, 1.62 V, -40 C with high resistor and capacitor values, and
the fast corner is ff, 1.98 V, 125 C with low values. The drift bench sweeps
-40, 27 and 125 C inside each corner. Every figure is from the whole run of
``.ci/run`` on a clean clone on 2026-12-21. The transistor figures simulate
the extracted core with the schematics of the DAC and the comparator, and the
offset figures come from the calibration model fed by those netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - slow
     - fast
   * - drift
     - sens_error_pct (%)
     - at most 2
     - 0.45
     - 0.70
     - 0.70
   * - drift_fullscale (project)
     - sens_error_fullscale_pct (%)
     - at most 2
     - 0.74
     - 1.31
     - 0.35
   * - noise (.noise estimate)
     - vn_uvrms (uVrms)
     - at most 10
     - 2.12
     - 2.08
     - 2.20
   * - offset (model)
     - residual_lsb (LSB), worst of 30
     - at most 2
     - 0.50
     - 0.61
     - 0.83
   * - first_code
     - first_code_us (us)
     - at most 100
     - 78.75
     - 78.75
     - 78.75
   * - function_tt, function
     - gain_error_pct (%)
     - -5 to 5 at tt, -10 to 10
     - 0.20
     - -1.37
     - -0.20
   * - power (without the sequencer)
     - power_uw (uW)
     - at most 400 at tt
     - 213.8
     -
     -
   * - stability
     - phase_margin_deg (deg)
     - at least 45
     - 60.8
     - 66.2
     - 47.2
   * - startup
     - settle_us (us)
     - at most 20
     - 4.60
     - 6.99
     - 6.28
   * - startup_release (project)
     - startup_node_mv (mV)
     - at most 50
     - 31.5
     - 31.4
     - 31.2
   * - a1_gain (project)
     - loop_gain_core_db (dB)
     - at least 70
     - 79.7
     - 80.6
     - 74.8
   * - settle (project)
     - settle_error_lsb (LSB)
     - at most 0.5
     - 0.012
     - 0.18
     - 0.031
   * - comparator_decision (project, schematic)
     - decision_ns (ns)
     - at most 50
     - 8.6
     - 20.8
     - 4.8

The rows startup_release and a1_gain take the worst of 1.62 and 1.98 V and
of -40 and 125 C at each corner. At tt the stretch rows read 0.64 % for the
drift from -40 to 125 C in 5 C steps (drift_range) and 1.92 % for the worst of
ten mismatch samples of the drift bench (drift_mismatch). The top bench reads
+256, -257 and -1 at +75, -75 and 0 mT at tt, +253, -252 and 0 at slow, and
+255, -256 and 0 at fast. The sndr and model_drift rows need the rest of the
behavioural model, and the logic and flow rows need the logic bench and the
flow. None of these is built yet.

4. Sensitivity over temperature
===============================

The sensitivity is the least-squares slope of the differential preamp output
over five fields. Over plus and minus 75 mT the preamp's tanh compression is
small, over the full plus and minus 150 mT it is larger, and the tail current
is shaped for the middle of the two, so both spans stay inside 2 %. Figure 1
shows the half span every 5 C (drift_range bench) and the full span at the
judged temperatures (drift bench).

.. figure:: figures/drift.png

   Figure 1. Sensitivity change against 27 C, drift and drift_range benches,
   tt, extracted core, whole run of 2026-12-21.

5. Start-up and first codes
===========================

Figure 2 shows the top bench at tt. The field is +75 mT through calibration
and the first code, then -75 mT and 0 mT, each stepped as the next conversion
starts to track. The codes are +256, -257 and -1 LSB against +256, -256 and 0.

.. figure:: figures/top_codes.png

   Figure 2. EN, READY, VALID and the codes, top bench, tt, extracted core,
   whole run of 2026-12-21.

6. Offset calibration
=====================

The offset bench draws 30 mismatch samples at each corner. For each sample it
simulates the preamp's output offset with its input shorted (calibration) and
with the plate connected at zero field (conversion), at -40, 27 and 125 C,
and finds the comparator's input offset by transient bisection at the same
temperatures. The calibration model then runs eight noisy conversions and the
sequencer's arithmetic (three fraction bits, rounding half up, saturation),
with the sampled noise from a .noise run of the preamp into its DAC and the
comparator's .noise estimate. The table gives the worst residual offset over
the 30 samples, the spread before calibration and the worst stale offset,
which is the residual of a word taken at 27 C and read at -40 and 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - residual offset, worst of 30 (LSB, limit 2)
     - 0.50
     - 0.61
     - 0.83
   * - offset before calibration, sigma (LSB)
     - 6.46
     - 5.77
     - 9.26
   * - stale offset, worst of 30 (LSB)
     - 7.78
     - 7.47
     - 8.39
   * - comparator offset, sigma (mV)
     - 2.40
     - 2.36
     - 2.79
   * - preamp output offset, sigma (mV)
     - 2.04
     - 1.58
     - 3.49

The figures are from the offset bench in the whole run of 2026-12-21.

The stale offset shows why a new enable is needed after a large change of
die temperature (section 9).

7. Layout
=========

bethall_bias and bethall_preamp are drawn by layout/bethall_core.tcl, one
Magic script that places the kit's device generators and its pnp and npn
cells in rows at fixed coordinates. Each row has a channel below it with one
metal2 track a net, and the tracks of a net meet on a metal3 spine at the
left of the cell, where the ports are labelled. The matched groups are drawn
as follows: Q1 in the centre of the 3 x 3 pnp array with a ring of 16
dummies, the PTAT mirror as one interleaved row, A1's pair as ABBA, the
preamp pair as a cross-quad in four rows, its 1:8 tail as sinks, diode,
sinks, and the loads side by side as ABAB, with tied-off dummies at the ends
of every row. Long resistors are straight segments of up to 130 um in
series, because the kit's model adds about 520 Ohm to each segment.

.. figure:: figures/core_layout.png

   Figure 3. bethall_bias (left) and bethall_preamp (right), drawn by
   layout/bethall_core.tcl, picture by tools/layout_png.py.

signoff/core.toml checks both cells. They are clean in the kit's KLayout
DRC deck and in Magic's full rules, and match their schematics in LVS. The
table gives the areas and the core's own row, the preamp gain at 27 C from a
deck that holds only the drawn generator and preamp with a capacitor for the
DAC, in the same whole run.

=============================== =========== =========== ===========
Figure                          tt          slow        fast
=============================== =========== =========== ===========
core_gain (limit 10.8 to 12.0)  11.42       11.33       11.46
=============================== =========== =========== ===========

The generator takes 67,842 um2 and the preamp 47,437 um2.

8. Crossings
============

Each block's shortest benches were run once outside CI at twelve crossing
corners that the three sign-off corners do not reach (slow and cold at low
supply, fast and hot at low supply, passives against transistors, and sf and
fs at both supply and both temperature ends). doc/crossings.rst holds every
figure. Two figures miss there and stand in signoff/pending: A1's loop gain
is 67.5 dB at fs and 125 C against 70 dB, and the settle error is 0.685 LSB
at ff, 1.62 V, 125 C with high passives against 0.5 LSB.

9. Limitations
==============

The offset word is taken at one temperature. The preamp gain moves by about a
third from 27 to 125 C, so an offset calibrated at 27 C grows again as the die
warms, by up to the stale offset of section 6. A new enable is needed after a
large change of die temperature.

The power figure is the transistor circuit from VDD and VREF. The sequencer
runs in cosimulation and draws no current there, and its power from the flow
is not added yet.

Items not met or not built are listed in signoff/pending.

The figures of this datasheet are drawn by ``make plots`` (tools/plots.py)
from the typical-corner files of the last whole sign-off run, and the layout
picture by ``make layout-png``.
