# bethall

bethall is a Hall current-sensing channel for a power-management chip, on the
SKY130 1.8 V devices. A Hall plate's voltage is amplified by an open-loop
weak-inversion preamp and converted by a 10-bit SAR converter at 153.8 kS/s.
The preamp's tail current is shaped over temperature so that the channel's
sensitivity holds within 2% of its 27 C value from -40 to 125 C, and the
channel removes its own offset at power-up. The supply is 1.62 to 1.98 V. The
bench provides the 2 MHz clock, a 0.25 V reference and the plate's 1.5 V
bias, so the full scale is plus and minus 0.25 V at the converter, about plus
and minus 22 mV of Hall voltage (150 mT) at 27 C. 150 mT is the nominal full
scale at 27 C. The offset word and the gain's spread between parts can bring
a code to its end below 150 mT (datasheet section 6).

The gain of the preamp is I_tail R_L / (2 n U_T). The loads and every
resistor of the bias generator are res_high_po, so gain rests on a resistor
ratio. The generator forms a PTAT current less a scaled Vbe/R current, and
adds a hot current that switches on near 80 C and a cold current that fades
out near 6 C, each a PTAT voltage against a bipolar Vbe over res_high_po. The
tail current therefore follows the inverse of the plate's sensitivity, which
falls with the square of temperature. The principle and the piecewise hot and
cold currents follow "Design of temperature drift compensation circuit for
Hall current sensor" (Journal of Electronic Measurement and Instrumentation),
sections 1.2 and 1.3.

Every mirror of the generator works through a cascode, so IBIAS moves by
under 0.1 % between 1.62 and 1.98 V. The mirror units are sized for
matching, because their threshold mismatch set most of the drift's spread
over mismatch.

```
            VPLATE 1.5 V (bench)
                 |
           +------------+ HALL_P/N +----------------+ OUTP/N +----------------+ TOP_P/N +--------------------+
 B ------->| hall_plate |--------->| bethall_preamp |------->| bethall_cdac x2|-------->| bethall_comparator |
 (bench)   | (bench)    |          | switches, pair |        | bottom-plate   |         | StrongARM, SR latch|
           +------------+          | R_L, tail      |        | sampled MIM    |         +---------+----------+
                                   +-------^--------+        +-------^--------+                   | DOUT
                                           | IBIAS                   | TRACK, SAMPLE_B, UP            v
                                   +-------+--------+        +-------+------------------------------------+
                                   | bethall_bias   |<-------| bethall_sequencer (SystemVerilog, d_cosim) |<-- CLK, EN
                                   | PTAT, CTAT,    | BIAS_EN| 13 clocks a conversion, offset calibration |--> CODE[9:0], VALID, READY
                                   | hot, cold      |        +--------------------------------------------+
                                   +----------------+
```

## Results

Every row of the specification is listed with the bench that made its
figure. The core (bethall_bias and bethall_preamp) is drawn, and every
transistor bench simulates its extracted netlist (capacitance only, with
Magic's parallel fingers merged by tools/merge_fingers.py) with the
schematics of the DAC and the comparator. The offset, sndr and model_drift
rows come from the behavioural model in model/, fed by transistor runs of the
same netlists at the same corner. signoff/bethall.toml, which holds every
row of the specification and the project's own rows, ends in SIGNOFF OPEN,
because the project row supply misses at fast and stands in
[signoff/pending](signoff/pending). signoff/core.toml, which checks the
drawn core, ends in SIGNOFF PASS. Figures that miss a target of the plan or
a project row at a crossing outside CI stand in signoff/pending too.

The figures below are from the whole run of `.ci/run` on a clean clone of
37d9b1f on 2026-12-21 (`signoff run signoff/bethall.toml` and `signoff run
signoff/core.toml`, 10.9 minutes on 8 cores with an empty HOME, while the
model's crossing runs shared the machine at its start). The typical corner tt is tt, 1.8 V
and 27 C. The slow corner is ss, 1.62 V and -40 C with high resistors and
capacitors, and the fast corner is ff, 1.98 V and 125 C with low resistors
and capacitors. The top transient took 5.7 to 6.2 minutes a corner in that
run, the flow bench 2.4 minutes, and no other bench run more than 1.5 minutes.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| drift | sens_error_pct (%) | at most 2 (stretch 0.75) | 0.33 | 0.33 | 0.49 | drift bench, extracted core |
| drift_fullscale (project) | sens_error_fullscale_pct (%) | at most 2 | 1.15 | 1.02 | 1.32 | drift bench, extracted core |
| drift_range (project, stretch) | sens_error_range_pct (%) | at most 2 | 1.09 | | | drift_range bench, 5 C steps, extracted core |
| drift_mismatch (project) | sens_error_pct (%), worst of 10 samples | at most 2 | 0.96 | | | drift bench, extracted core |
| supply (project) | sens_supply_pct (%) | at most 0.5 | 0.25 | 0.29 | 1.03 | supply bench, extracted core, misses at fast (pending) |
| noise | vn_uvrms (uVrms) | at most 10 (stretch 6) | 2.12 | 2.07 | 2.20 | noise bench, extracted core, .noise estimate |
| offset | residual_lsb (LSB), worst of 30 samples | at most 2 | 0.59 | 0.91 | 0.98 | offset bench, model fed by the extracted core |
| offset_spread (stretch) | raw_lsb (LSB), sigma of 30 samples | printed | 6.24 | 5.59 | 9.12 | offset bench, model fed by the extracted core |
| first_code | first_code_us (us) | at most 100 | 78.75 | 78.75 | 78.75 | top bench, extracted core |
| function_tt | gain_error_pct (%) | -5 to 5, tt only | -0.20 | | | top bench, extracted core |
| function | gain_error_pct (%) | -10 to 10 | -0.20 | 0.20 | -0.20 | top bench, extracted core |
| power | power_uw (uW) | at most 400, tt only | 222.1 | | | top bench, extracted core, without the sequencer (241.2 with the flow's 19.1 for the sequencer) |
| stability | phase_margin_deg (deg), worse loop | at least 45 | 67.3 | 78.6 | 58.5 | stability bench, extracted core, loops broken at gates |
| stability overshoot (printed) | overshoot_ctat_pct, overshoot_core_pct (%) | | 21.2, 17.8 | 19.5, 13.6 | 26.5, 26.0 | stability bench, 20 nA closed-loop steps |
| startup | settle_us (us) | at most 20 | 11.87 | 15.20 | 9.55 | startup bench, extracted core |
| startup_release (project) | startup_node_mv (mV), 1.62 and 1.98 V, -40 and 125 C | at most 50 | 30.5 | 30.3 | 30.4 | stability bench, extracted core |
| a1_gain (project) | loop_gain_core_db (dB), 1.62 and 1.98 V, -40 and 125 C | at least 70 | 80.8 | 80.7 | 79.6 | stability bench, extracted core |
| settle (project) | settle_error_lsb (LSB) | at most 0.5 | 0.013 | 0.186 | 0.031 | settle bench, extracted core |
| comparator_decision (project) | decision_ns (ns) | at most 50 | 8.6 | 20.8 | 4.8 | comparator bench, schematic |
| core_gain (core.toml) | preamp gain at 27 C | 10.8 to 12.0 | 11.42 | 11.48 | 11.34 | core_gain bench, Magic's extracted core |
| sndr | sndr_db (dB) | at least 40 | 50.10 | 49.28 | 48.36 | sndr bench, model fed by the extracted core |
| model_drift | error_pct (%) | at most 0.5 | 0.012 | 0.029 | 0.040 | model_drift bench, model against the extracted core |
| model_drift (printed) | gm_id_error_pct (%), the gm/I_D law against the device | | 0.29 | 0.28 | 0.29 | model_drift bench, unanchored fit |
| logic_bench, logic_reset | failures, unknown_outputs | 0, 0 | 0, 0 | | | logic bench, Icarus |
| setup_slack, hold_slack | slack (ns), slow (hot and cold) and fast libraries, 5 % derate | at least 0 | 0.154, 0.159 | | | flow bench, OpenROAD, routed |
| route | route_violations | 0 | 0 | | | flow bench, OpenROAD |

The top bench also prints the codes at +75, -75 and 0 mT, which should read
+256, -256 and 0. They read +255, -256 and -1 at tt, +257, -256 and 0 at
slow, and +255, -256 and 0 at fast. Thirty drift samples on the extracted
core, run once outside CI, read at most 1.42 % at tt (sigma 0.33 %) and
1.57 % at fast (sigma 0.35 %), every one converged (doc/datasheet.rst,
section 5.1).

The row supply misses at fast with 1.03 %: the generator's own IBIAS moves
by under 0.1 % between 1.62 and 1.98 V, but the preamp pair's output
conductance at 0.46 V of V_DS, hot and at the low supply, lifts the gain by
about 1 % at the high supply. A pair cascode biased from IBIAS, drawn with
the generator refitted, read 0.17 % at fast on the extracted core, and is
recorded with its figures in doc/notes/preamp_supply.rst; it waits for the
model's pair reader to follow the cascode. The same preamp term sets the
full-span drift at fs and 1.98 V to 2.33 %, and the settle error at ff,
1.62 V, 125 C with high passives reads 0.714 LSB (doc/crossings.rst), both
listed. Five planted faults are caught in the same run: a start-up sense
device in the generator (row startup_release), the first compensation of
the CTAT loop (row stability), a DAC group with 48 units instead of 64 (row
sndr), a calibration sum that drops its last conversion (row logic_bench)
and a pnp unit wired to the wrong emitter in the layout (LVS of
signoff/core.toml). The datasheet is doc/datasheet.rst.

## Layout

bethall_bias and bethall_preamp are drawn by layout/bethall_core.tcl, one
Magic script that places the kit's device generators and its pnp and npn
cells in rows at fixed coordinates. Every row is a table of columns, the
diffusion nets with each finger's gate between them, every ratio row is
mirror-symmetric with dummies in the row at both ends, and the script
prints the centroid of every matched group. One metal2 track a net runs
under each row, and a table of metal3 spines at the left joins them and
carries the port labels. Both cells are DRC-clean in the kit's KLayout deck
and in Magic, and match their schematics in LVS (signoff/core.toml). The
bias generator takes 204,310 um2 and the preamp 47,437 um2. Magic gives every finger its own device, so the
build merges the fingers that share all their nets, model, L and W into one
device with the finger count as m and mult, which keeps the mismatch sigma of
the whole gate area (doc/notes/top_runtime.rst).

![The drawn core: bethall_bias left, bethall_preamp right](doc/figures/core_layout.png)

## Ports

The channel has these ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog and logic supply |
| EN | input | CMOS | high starts bias, wait, calibration and conversion; low resets the logic and powers the bias down |
| CLK | input | CMOS, 2 MHz | conversion clock |
| VREF | input | 0.25 V | DAC reference, VSS is the low reference |
| HALL_P, HALL_N | input | about 0.75 V | plate sense terminals |
| CODE[9:0] | output | CMOS | calibrated two's complement code, 1 LSB = 0.488 mV at the converter |
| VALID | output | CMOS | one-clock strobe with each new code |
| READY | output | CMOS | high once the offset word is valid |

EN must be low while VDD ramps. The offset word is taken at one temperature,
so a new enable is needed after a large change of die temperature.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: bethall_bias, bethall_preamp, bethall_cdac, bethall_comparator |
| spice/ | bethall_analog, the level above the leaf cells with drivers and wire loads |
| layout/ | bethall_core.tcl, the Magic script that draws bethall_bias and bethall_preamp |
| rtl/ | bethall_sequencer and its d_cosim wrapper |
| flow/ | OpenROAD-flow-scripts set-up and constraints of the sequencer |
| benches/ | ngspice testbenches, the plate model, the model's command benches (offset, sndr, model_drift), the logic bench, the flow script, the post scripts and the crossing corners |
| model/ | behavioural model of the channel: plate, preamp, block simulations, DAC, SAR, tracking, spectrum, calibration |
| signoff/ | sign-off configurations (bethall.toml, core.toml), locked limits and the pending list |
| doc/ | datasheet, crossing record, design review and design notes |
| tests/ | pytest tests of the model and the post scripts, planted faults |
| tools/ | the merge of the extracted fingers, and generators of the datasheet figures (`make plots`) and the layout picture (`make layout-png`) |

## Build and sign-off

The project needs the sign-off command `signoff`, which is installed on the
design machines, together with ngspice, xschem, Icarus Verilog, Magic,
KLayout, Netgen, Yosys, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

Two commands set up and run everything on a fresh machine:

```
make signoff      # installs the Python packages, builds, runs signoff run on every configuration in signoff/
make test         # installs the Python packages, runs the pytest tests
```

`make` netlists the xschem cells, compiles the sequencer for d_cosim, draws
the core into build/gds and extracts it into build/merged. signoff/bethall.toml holds every row of the
specification, and signoff/core.toml checks the drawn core for DRC, LVS and
extraction. While designing, one bench runs at one corner with
`signoff sim signoff/bethall.toml BENCH --corner tt`, and
`make crossings BENCHES="..."` runs benches at the crossing corners of
benches/crossings.toml, outside CI.
`make logic` and `make flow` run the sequencer's testbench and its OpenROAD
flow alone, and `make plots` draws the datasheet figures from the last whole
run, with the schematic drift curve from `make drift-schematic`.
