=================
bethall datasheet
=================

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

The core, the bias generator and the preamp, is drawn (section 12), and every
transistor-level figure in this datasheet simulates its extracted netlist
(capacitance only) with the schematics of the DAC and the comparator, the
kit's models and estimated wire loads between the blocks. The offset and
SNDR figures come from the behavioural model (section 10), fed by transistor
runs of the same netlists in the same run. Each figure names its run.

2. Ports
========

The channel has these ports.

================ ========= ================ ==========================================
Port             Direction Level            Function
================ ========= ================ ==========================================
VDD, VSS         supply    1.62 to 1.98 V   analog and logic supply
EN               input     CMOS             high starts bias, wait, calibration and
                                            conversion, low resets and powers down
CLK              input     CMOS, 2 MHz      conversion clock
VREF             input     0.25 V           DAC reference, VSS is the low reference
HALL_P, HALL_N   input     about 0.75 V     plate sense terminals
CODE[9:0]        output    CMOS             calibrated two's complement code,
                                            1 LSB = 0.488 mV at the converter
VALID            output    CMOS             one-clock strobe with each new code
READY            output    CMOS             high once the offset word is valid
================ ========= ================ ==========================================

3. Operation
============

3.1 Enable and calibration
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

The logic bench checks these events, counted in rising clock edges from the
first edge with EN high. The times hold for EN rising 250 ns before an
edge, as in the top bench.

================================ ============ ==============
Event                            Rising edge  Time after EN
================================ ============ ==============
BIAS_EN high                     2            0.75 us
First sample (TRACK low)         44           21.75 us
READY high, CAL low              145          72.25 us
First VALID and CODE             158          78.75 us
Later codes                      every 13     every 6.5 us
================================ ============ ==============

3.2 Conversion
--------------

A conversion takes 13 clocks. The top plates open on the falling edge of the
last tracking clock, and the bottom plates leave the preamp outputs on the next
rising edge, which also strobes the sign. For each of the nine following bits
one binary group of the lower side is lifted from VSS to VREF on the rising
edge, and the comparator is strobed in the low half of the clock. The 11th
edge writes the code (or adds to the calibration sum), pulses VALID for one
clock and starts tracking, so the preamp output has 1.25 us to settle onto
the DAC before the next sample. The 13th edge arms the top plates, which open
on its falling edge.

3.3 Sequencer registers
-----------------------

The sequencer holds these registers. EN low clears them all asynchronously,
and none has an initial value in the RTL.

======================== ====== ======== ===========================================
Register                 Bits   Reset    Function
======================== ====== ======== ===========================================
en_meta, en_sync         1, 1   0        EN synchroniser, en_sync drives BIAS_EN
state                    2      IDLE     IDLE, WAIT, CONVERT, the unused code
                                         returns to IDLE
wait_count               6      0        bias wait
phase                    4      0        clock within a conversion
cal_count                4      0        calibration conversions
decisions                9      0        SAR bits 9 to 1
compare                  1      0        strobe enable, STROBE = compare and not CLK
top_armed, top_open      1, 1   0        top-plate switch, top_open on the falling
                                         edge, SAMPLE_B = both
offset_sum               13     0        offset word, sum of eight codes
track                    1      1        bottom plates on the preamp
up_p, up_n               9, 9   0        DAC groups lifted to VREF
cal                      1      1        preamp input shorted
code                     10     0        calibrated code
valid, ready             1, 1   0        code strobe, offset word valid
======================== ====== ======== ===========================================

4. Characteristics
==================

The table gives the figures of the specification and the project's own rows
at the three sign-off corners. The typical corner is tt, 1.8 V, 27 C. The
slow corner is ss, 1.62 V, -40 C with high resistor and capacitor values, and
the fast corner is ff, 1.98 V, 125 C with low values. The drift benches sweep
the temperature inside each corner. Every figure is from the whole run of
``.ci/run`` on a clean clone of 37d9b1f on 2026-12-21. The transistor figures
simulate the extracted core, its fingers merged, with the schematics of the
DAC and the comparator. The offset,
sndr and model_drift figures come from the model fed by those netlists, the
logic figures from Icarus and the slack from the OpenROAD flow of the
sequencer, which time the slow (hot and cold) and fast libraries in one run at
no corner of their own.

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
     - 0.33
     - 0.33
     - 0.49
   * - drift_fullscale (project)
     - sens_error_fullscale_pct (%)
     - at most 2
     - 1.15
     - 1.02
     - 1.32
   * - drift_mismatch (project)
     - sens_error_pct (%), worst of 10 samples
     - at most 2
     - 0.96
     -
     -
   * - supply (project)
     - sens_supply_pct (%)
     - at most 0.5
     - 0.25
     - 0.29
     - 1.03
   * - noise (.noise estimate)
     - vn_uvrms (uVrms)
     - at most 10
     - 2.12
     - 2.07
     - 2.20
   * - offset (model)
     - residual_lsb (LSB), worst of 30
     - at most 2
     - 0.59
     - 0.91
     - 0.98
   * - first_code
     - first_code_us (us)
     - at most 100
     - 78.75
     - 78.75
     - 78.75
   * - function_tt, function
     - gain_error_pct (%)
     - -5 to 5 at tt, -10 to 10
     - -0.20
     - 0.20
     - -0.20
   * - power (transistors, without the sequencer)
     - power_uw (uW)
     - at most 400 at tt
     - 222.1
     -
     -
   * - stability
     - phase_margin_deg (deg), worse loop
     - at least 45
     - 67.3
     - 78.6
     - 58.5
   * - stability, printed
     - overshoot_ctat_pct, overshoot_core_pct (%)
     -
     - 21.2, 17.8
     - 19.5, 13.6
     - 26.5, 26.0
   * - startup
     - settle_us (us)
     - at most 20
     - 11.87
     - 15.20
     - 9.55
   * - startup_release (project)
     - startup_node_mv (mV)
     - at most 50
     - 30.5
     - 30.3
     - 30.4
   * - a1_gain (project)
     - loop_gain_core_db (dB)
     - at least 70
     - 80.8
     - 80.7
     - 79.6
   * - settle (project)
     - settle_error_lsb (LSB)
     - at most 0.5
     - 0.013
     - 0.186
     - 0.031
   * - comparator_decision (project, schematic)
     - decision_ns (ns)
     - at most 50
     - 8.6
     - 20.8
     - 4.8
   * - sndr (model)
     - sndr_db (dB)
     - at least 40
     - 50.10
     - 49.28
     - 48.36
   * - model_drift (model)
     - error_pct (%)
     - at most 0.5
     - 0.012
     - 0.029
     - 0.040
   * - model_drift, printed
     - gm_id_error_pct (%)
     -
     - 0.29
     - 0.28
     - 0.29
   * - logic_bench, logic_reset (Icarus)
     - failures, unknown_outputs
     - 0, 0
     - 0, 0
     -
     -
   * - setup_slack, hold_slack (flow)
     - slack (ns), slow (hot and cold) and fast libraries
     - at least 0
     - 0.154, 0.159
     -
     -
   * - route (flow)
     - route_violations
     - 0
     - 0
     -
     -

The rows startup_release and a1_gain take the worst of 1.62 and 1.98 V and
of -40 and 125 C at each corner. The row supply misses at fast and stands in
signoff/pending (section 5.2). At tt the stretch row drift_range reads
1.09 % for the drift from -40 to 125 C in 5 C steps. The stability bench
breaks each loop at a resistor that every path of the loop passes and steps
20 nA into each loop in a closed-loop transient, whose overshoot is printed
beside the margin. The top bench reads +255, -256 and -1 at +75, -75 and 0 mT
at tt, +257, -256 and +0 at slow, and +255, -256 and +0 at fast, against +256,
-256 and 0.

5. Sensitivity over temperature
===============================

The sensitivity is the least-squares slope of the differential preamp output
over five fields. Over plus and minus 75 mT the preamp's compression is
small, over the full plus and minus 150 mT it is larger, and the tail current
is shaped for the middle of the two, so both spans stay inside 2 %. Figure 1
shows the half span every 5 C on the extracted core (drift_range bench) and
on the schematic, the full span at the judged temperatures (drift bench),
and the model's curve at the nine temperatures of the model_drift bench.

.. figure:: figures/drift.png

   Figure 1. Sensitivity change against 27 C at tt. Extracted core and model
   from the whole run of 37d9b1f (drift, drift_range and model_drift
   benches), schematic from ``make drift-schematic`` on the same commit.

The model_drift bench computes the same slope from the model's equations
and compares S(T)/S(27 C) with the transistors at each temperature. The
table gives the two at tt, from the whole run.

==================== ============= ============= ============
Temperature (C)      Transistors   Model         Difference
==================== ============= ============= ============
-40                  0.9976        0.9977        +0.012 %
-20                  0.9994        0.9993        -0.009 %
0                    0.9954        0.9954        +0.001 %
27                   1.0000        1.0000        +0.000 %
45                   1.0018        1.0019        +0.008 %
65                   0.9968        0.9969        +0.012 %
85                   1.0004        1.0005        +0.005 %
105                  1.0104        1.0104        +0.001 %
125                  1.0033        1.0034        +0.002 %
==================== ============= ============= ============

The worst difference is 0.012 % at tt, 0.029 % at slow and 0.040 % at
fast, against 0.5 %. The fit of n and I_spec is not held through the pair's
simulated operating point, and the gm/I_D law itself is 0.29 % off the device
at -40 C, where the inversion coefficient is highest (gm_id_error_pct,
0.28 % at slow and 0.29 % at fast). S(T)/S(27 C) carries only the law's
change from 27 C. The resistors were fitted on the schematic, where the
drift reads 0.01 % at tt (run outside CI on the same circuit), against
0.33 % on the extracted core, whose resistor heads and finger widths differ
from the schematic's single devices.

5.1 Drift over mismatch
-----------------------

The mismatch of the PTAT and CTAT mirror units set most of the drift's
spread, so their units are 16/12 um lvt PMOS, the NB and NBF sinks 4/16 um
and the output mirror 24/12 um (doc/notes/drift_mismatch_terms.rst). CI
holds every one of ten fixed-seed samples at tt to 2 % (row drift_mismatch,
0.96 % worst). Thirty samples with the same seeds ran once outside CI at tt
and at fast on the extracted core of aff96ed, whose circuits are those of
37d9b1f, with ``signoff sim signoff/bethall.toml drift --samples 30``. Every
sample converged. The table gives the record.

=================================== ========== ==========
Figure (sens_error_pct, %)          tt         fast
=================================== ========== ==========
nominal                             0.33       0.49
least of 30                         0.05       0.08
worst of 30                         1.42       1.57
mean                                0.69       0.76
sigma                               0.33       0.35
samples above 1.5 %                 0          1
samples above 2 %                   0          0
=================================== ========== ==========

5.2 Sensitivity at both supply ends
-----------------------------------

Every mirror of the generator works through a cascode, so IBIAS moves by
under 0.1 % between 1.62 and 1.98 V. The supply bench takes the slope over
plus and minus 75 mT at both supply ends at the corner's own temperature.
The table gives the slopes from the whole run.

=================================== ========== ========== ==========
Figure                              tt         slow       fast
=================================== ========== ========== ==========
slope at 1.62 V (mV/mT)             1.6652     1.6731     1.6474
slope at 1.98 V (mV/mT)             1.6695     1.6779     1.6644
change (%, row supply, limit 0.5)   0.25       0.29       1.03
=================================== ========== ========== ==========

At fast the preamp's own term remains. At ff, 1.62 V and 125 C the pair has
0.46 V of V_DS, and its output conductance falls as the supply lifts its
drains, so the gain rises by about 1 %. The row stands in signoff/pending
with four recorded attempts (doc/notes/preamp_supply.rst), the last a pair
cascode biased from IBIAS, which reads 0.17 % at fast on the extracted core
but is not built into this release.

6. Transfer and first codes
===========================

Figure 2 shows the top bench at tt. The field is +75 mT through calibration
and the first code, then -75 mT and 0 mT, each stepped as the next conversion
starts to track. The codes are +255, -256 and -1 LSB against +256, -256 and 0.

.. figure:: figures/top_codes.png

   Figure 2. EN, READY, VALID and the codes, top bench, tt, extracted core,
   whole run of 37d9b1f.

Figure 3 sets the three transistor codes on the model's transfer at tt,
from plus to minus 180 mT through the plate, the preamp's large-signal law,
the seeded DAC and the calibration, without noise. The model reads +257 and
-256 at plus and minus 75 mT.

The sequencer subtracts the offset word w (in LSB, three fraction bits) from
the raw code and only then limits the result to 10 bits. The calibrated code
therefore ends at 511 - w and -512 - w, rounded and limited to 511 and -512,
so the offset takes about abs(w) codes from one end of the range. The code
never wraps; the logic bench checks both ends against the same arithmetic,
with offsets of up to 300 LSB and beyond either end of the range.

The full scale is plus and minus 0.25 V at the converter, about plus and
minus 22 mV of Hall voltage. 150 mT is the nominal full scale at 27 C. The
offset word (before calibration the offset has a sigma of 6.24 LSB at tt,
section 8) and the gain's spread between parts can bring a code to its end
below 150 mT.

.. figure:: figures/transfer.png

   Figure 3. Calibrated code against field, model (sndr bench) and
   transistors (top bench), tt, extracted core, whole run of 37d9b1f.

7. Dynamic performance
======================

The sndr bench runs a -6 dBFS sine at 4995.5 Hz, 133 cycles in 4096 points
at 153.8 kS/s, through the model at the corner's temperature. The sine is
set at the preamp input for -6 dBFS at the preamp's small-signal gain, so
its compression shows as distortion. The table gives the SNDR and its parts.

=================================== ========= ========= =========
Figure                              tt        slow      fast
=================================== ========= ========= =========
sndr_db (dB, limit 40)              50.10     49.28     48.36
enob (bits)                         8.03      7.89      7.74
snr_db (dB)                         51.14     52.29     48.45
thd_db (dB)                         -56.83    -52.29    -65.25
SNDR without noise (dB)             53.20     50.74     55.54
SNDR with matched DAC (dB)          50.18     49.33     48.33
preamp gain                         11.44     10.98     15.23
noise held by a sample (LSB rms)    0.37      0.30      0.54
noise held in calibration (LSB rms) 0.34      0.33      0.47
comparator noise (LSB rms)          0.15      0.10      0.26
settle memory (ppm)                 13        186       31
=================================== ========= ========= =========

The slow corner is limited by the pair's compression at -40 C and the fast
corner by noise. The DAC's mismatch costs under 0.1 dB at every corner. A
converted sample holds the preamp's noise in run mode with the plate's arms,
and a calibration conversion holds it with the input shorted. At slow the
run-mode figure is the lower of the two (doc/notes/sndr_held_noise_mode.rst).

.. figure:: figures/sndr_spectrum.png

   Figure 4. Spectrum of the -6 dBFS sine, model (sndr bench), tt, fed by the
   extracted core, whole run of 37d9b1f.

8. Offset calibration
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
     - 0.59
     - 0.91
     - 0.98
   * - offset before calibration, sigma (LSB)
     - 6.24
     - 5.59
     - 9.12
   * - stale offset, worst of 30 (LSB)
     - 6.89
     - 6.62
     - 7.38
   * - comparator offset, sigma (mV)
     - 2.40
     - 2.36
     - 2.79
   * - preamp output offset, sigma (mV)
     - 1.95
     - 1.51
     - 3.39

The figures are from the offset bench in the whole run of 37d9b1f. The
extracted core's fingers are merged into one device a group, which draws
the sigma of the whole gate area, so the samples differ from those of the
earlier runs on Magic's unmerged netlist.

The stale offset shows why a new enable is needed after a large change of
die temperature (section 14).

9. Power
========

The top bench measures the transistor circuit from VDD and VREF while
converting. The sequencer runs in cosimulation and draws no current there,
so its power comes from the flow bench, which reports the routed sequencer at
the hot slow and the fast library with DOUT toggling every other clock. The
table adds the larger of the two.

======================================== ==============
Part                                     Power (uW)
======================================== ==============
Transistor circuit, tt, 1.8 V, 27 C      222.1
Sequencer, fast library (1.95 V, -40 C)  19.1
Sequencer, slow library (1.60 V, 100 C)  16.2
Channel, at most                         241.2
======================================== ==============

The limit is 400 uW at tt and 27 C.

10. Behavioural model
=====================

The model in model/ is Python with numpy and scipy, one module a block. Its
parameters come from block simulations that the sndr and model_drift benches
make in the same run at the same corner through the sign-off header and
netlist, one ngspice run a deck. No parameter is typed in or cached. The
table gives each part and the source of its parameters.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters from
   * - plate (plate.py)
     - V_H = S27 m(T)/m(27 C) B, m(T) = 1 - 0.3431 ((T + 40)/180)^2
     - the plate's bench model, benches/hall_plate.spice
   * - tail current (blocks.py)
     - the preamp's own supply current at zero field
     - operating point of the generator, the preamp and its DAC load at
       each temperature
   * - preamp gain (preamp.py)
     - A = gm (R_L parallel r_o), gm/I_D = 2/(1 + sqrt(1 + 4 IC))/(n U_T)
     - n and I_spec fitted to a gm/I_D sweep of one pair device, copied from
       the simulated netlist and held at the pair's voltages, at each
       temperature; R_L from an operating point of the load segments; g_ds
       at the pair's operating point
   * - compression (preamp.py)
     - the two sides share the tail and differ by V_in/(n U_T) in pinch-off
       voltage, tanh in weak inversion
     - as above
   * - held noise (tracking.py)
     - preamp output noise with the DAC in track, and 2 kT/C of the top
       plates
     - .noise of the preamp into its DAC (a .noise estimate), in
       calibration mode for the calibration conversions and in run mode
       with the plate's arms for converted samples, the DAC's capacitance
   * - DAC (dac.py)
     - C = Ca (W + dW)(L + dW) m a group, sigma = A/sqrt(area)
     - W, L and m of every capacitor of bethall_cdac read from the netlist,
       Ca, dW and the matching coefficient from the kit's capacitor models
       at the corner
   * - conversion (sar.py)
     - monotonic SAR, sign first, then one group of the lower side a bit
     - the RTL's code assembly
   * - comparator (sar.py)
     - offset and noise drawn for every decision
     - transient bisection and the .noise estimate of the comparator input
       bench
   * - settling (tracking.py)
     - the sample keeps error/step of the previous one
     - the settle bench at the corner
   * - calibration (calibration.py)
     - sum of eight codes, three fractional bits, rounding, saturation
     - the RTL, bit for bit

The model's gain at each temperature is computed from these equations. n
and I_spec are fitted to the sweep points within a factor of two of the
pair's operating current, and the fit is not held through the simulated
operating point, so the model's gm carries the gm/I_D law's own error
against the device (doc/notes/model_gm_anchor.rst). The model_drift bench
prints the worst of that error as gm_id_error_pct beside error_pct. At tt
on the extracted core the law reads +0.29, +0.22 and +0.15 % against the
device at -40, 27 and 125 C, and the model's drift agrees with the
transistors' to 0.030 %. The decks of the model hold IBIAS with a nodeset
and switch off ngspice's transient op, and the scripts fail any run whose
log shows one (doc/notes/model_drift_transient_op.rst). The fitted slope
factor at tt is 1.51 to 1.53 and the inversion coefficient 0.03 to 0.06,
while the drift bench's printed pair_ic_125c assumes the kit's
weak-inversion slope factor of 1.37 and reads 0.16.

11. Sequencer verification and flow
===================================

The logic bench (benches/logic.sh) runs a self-checking SystemVerilog
testbench in Icarus around a behavioural channel with a real-valued input,
the DAC's binary weights and a comparator decision. It checks every code
against a calibrated value computed in the testbench over fields across and
beyond the range, calibration with large positive and negative offsets,
saturation at both ends, the first code's timing, VALID and READY, and EN
dropped in every state and at several phases. A reset test starts every
register at X with EN low and counts the outputs still unknown. The flow
bench (benches/flow.sh) runs the stock OpenROAD flow of the kit's sky130hd
platform on the sequencer with the hot and cold slow libraries and the fast
one, a 5 % derate and the 2 MHz clock. The table gives their figures in the
whole run of 37d9b1f.

=================================== ==========================
Figure                              Value
=================================== ==========================
Failed checks (limit 0)             0, 1199 codes in 16 runs
Outputs unknown after reset         0, three codes after reset
Setup slack, worst                  0.154 ns (fast library)
Hold slack, worst                   0.159 ns (fast library)
Routing and antenna violations      0
Sequencer power                     19.1 uW (fast), 16.2 uW (slow)
=================================== ==========================

The worst setup path is the strobe gate's own check, which holds CLK at
the gate against COMPARE so that STROBE cannot glitch at the sampling edge
(doc/notes/flow_strobe_gate_check.rst). Timed with the cold slow library the
same check reads +0.90 ns, against +0.83 ns hot
(doc/notes/flow_cold_library.rst). The three-corner flow places two more repair buffers
than the two-corner flow did, and its power at the fast library reads
19.1 uW against 17.2 uW before, a rise that was not traced further.

12. Layout
==========

bethall_bias and bethall_preamp are drawn by layout/bethall_core.tcl, one
Magic script that places the kit's device generators and its pnp and npn
cells in rows at fixed coordinates. Every row is written as a table of
columns, the diffusion nets with each finger's gate between them, and every
ratio row is mirror-symmetric about its centre with dummies in the row at
both ends, so that every group of the row shares one centroid. The script
prints each group's centroid into build/gds/magic.log. Each row has a
channel below it with one metal2 track a net, and a table of metal3 spines
at the left of the cell joins the tracks of a net and carries the port
labels. The matched groups are drawn as follows.

- Q1 sits in the centre of the 3 x 3 pnp array with a ring of 16 dummies.
- The PTAT and CTAT mirrors are two equal rows, each unit with one finger in
  each row, and MPB's finger at the centre. Their cascodes form a row above
  in the same order.
- The output mirror is two equal rows of MPO MPO MPS MPS MPO MPO and its
  mirror image.
- MNA's odd unit is the centre finger of the NB sink row, and A2's tail MC5
  sits in the CTAT pair's row.
- A1's pair and A2's pair are ABBA, and A1's loads sit beside A1's pair.
- The preamp pair is a cross-quad in four rows, its 1:8 tail is sinks,
  diode, sinks, and the loads lie side by side as ABAB.

The four rows of the preamp pair mirror their track order with their
devices, so each output couples alike to the other side's gate. The pnp
array's collector rings carry a metal1 mesh with a VSS drop below each
column. Long resistors are straight segments in series, because the kit's
model adds about 520 Ohm to each segment. The CTAT loop's break RLOOPC lies
in series with the gate of A2's input MC1, and CC is one 30 x 30 um MIM unit
in series with the nulling resistor RZC.

.. figure:: figures/core_layout.png

   Figure 5. bethall_bias (left) and bethall_preamp (right), drawn by
   layout/bethall_core.tcl, picture by tools/layout_png.py.

signoff/core.toml checks both cells. They are clean in the kit's KLayout
DRC deck and in Magic's full rules, and match their schematics in LVS. The
table gives the areas and the core's own row, the preamp gain at 27 C from a
deck that holds only the drawn generator and preamp with a capacitor for the
DAC, in the same whole run.

=============================== =========== =========== ===========
Figure                          tt          slow        fast
=============================== =========== =========== ===========
core_gain (limit 10.8 to 12.0)  11.42       11.48       11.34
=============================== =========== =========== ===========

The generator takes 204,310 um2 and the preamp 47,437 um2. The benches of
signoff/bethall.toml simulate Magic's extraction with the parallel fingers
of each device merged into one device by tools/merge_fingers.py, which
carries the finger count as m and mult so that the kit draws the mismatch
sigma of the whole gate area (doc/notes/top_runtime.rst). core_gain
simulates Magic's netlist as extracted and reads the same gain to four
digits at tt.

13. Crossings
=============

Each block's shortest benches were run once outside CI at twelve crossing
corners that the three sign-off corners do not reach (slow and cold at low
supply, fast and hot at low supply, passives against transistors, and sf and
fs at both supply and both temperature ends). doc/crossings.rst holds every
figure. The table gives the worst figure over the twelve crossings.

=============== ============================ ============ ======== ===================
Bench           Figure                       Limit        Worst    Corner
=============== ============================ ============ ======== ===================
startup         settle_us (us)               20           16.87    ff_162_125_rchigh
stability       phase_margin_deg (deg)       45           64.0     fs_162_125
stability       overshoot_ctat_pct (%)                    25.8     ff_162_125
stability       startup_node_mv (mV)         50           34.7     fs_198_m40
stability       loop_gain_core_db (dB)       70           75.6     fs_162_125
drift           sens_error_pct (%)           2            1.50     fs_198_m40
drift           sens_error_fullscale_pct (%) 2            2.33     fs_198_m40
settle          settle_error_lsb (LSB)       0.5          0.714    ff_162_125_rchigh
noise           vn_uvrms (uVrms)             10           2.39     ff_162_125_rchigh
supply          sens_supply_pct (%)          0.5          1.20     sf_162_125
comparator      decision_ns (ns)             50           22.55    sf_162_m40
sndr            sndr_db (dB, model)          40           48.77    ff_162_125
model_drift     error_pct (%, model)         0.5          0.033    ss_162_m40_rclow
=============== ============================ ============ ======== ===================

Three figures miss there and stand in signoff/pending. The supply term
reads 0.98 to 1.20 % at every 125 C crossing, the same preamp term that
misses the row supply at fast. It also sets the full-span drift at fs and
1.98 V to 2.33 %. The settle error is 0.714 LSB at ff, 1.62 V, 125 C with
high passives against 0.5 LSB, after three recorded attempts
(doc/notes/settle_extracted_hot.rst). A1's loop gain, which missed at fs and
125 C before its loads were lengthened, now holds at every crossing.

14. Limitations
===============

The offset word is taken at one temperature. The preamp gain moves by about a
third from 27 to 125 C, so an offset calibrated at 27 C grows again as the die
warms, by up to the stale offset of section 8. A new enable is needed after a
large change of die temperature.

The sequencer's power is the flow's estimate at the slow and fast libraries
with an assumed activity, added to the transistor circuit's figure.

Items not met stand in signoff/pending with their figures.

The figures of this datasheet are drawn by ``make plots`` (tools/plots.py)
from the typical-corner files of the last whole sign-off run, and the layout
picture by ``make layout-png``.
