# bethall

bethall is a Hall current-sensing channel for a power-management chip, on the
SKY130 1.8 V devices. A Hall plate's voltage is amplified by an open-loop
weak-inversion preamp and converted by a 10-bit SAR converter at 153.8 kS/s.
The preamp's tail current is shaped over temperature so that the channel's
sensitivity holds within 2% of its 27 C value from -40 to 125 C, and the
channel removes its own offset at power-up. The supply is 1.62 to 1.98 V. The
bench provides the 2 MHz clock, a 0.25 V reference and the plate's 1.5 V
bias, so the full scale is plus and minus 0.25 V at the converter, about plus
and minus 22 mV of Hall voltage (150 mT) at 27 C.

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
figure. No layout is drawn yet and the model is not built yet, so every
figure comes from the schematic. Rows that are not met or not built stand in
[signoff/pending](signoff/pending) with their reason. The sign-off verdict
is SIGNOFF OPEN.

The figures below are from the whole run of `signoff run
signoff/bethall.toml` on 2026-12-20, on the schematic (transistors and
estimated wire loads). The typical corner tt is tt, 1.8 V and 27 C. The slow
corner is ss, 1.62 V and -40 C with high resistors and capacitors, and the
fast corner is ff, 1.98 V and 125 C with low resistors and capacitors.

| Row | Figure | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|---|
| drift | sens_error_pct (%) | at most 2 (stretch 0.75) | 0.41 | 0.55 | 0.73 | drift bench, schematic |
| drift_fullscale (project) | sens_error_fullscale_pct (%) | at most 2 | 0.45 | 0.99 | 0.13 | drift bench, schematic |
| noise | vn_uvrms (uVrms) | at most 10 (stretch 6) | 2.74 | 2.92 | 2.79 | noise bench, schematic, .noise estimate |
| first_code | first_code_us (us) | at most 100 | 78.75 | 78.75 | 78.75 | top bench, schematic |
| function_tt | gain_error_pct (%) | -5 to 5, tt only | -0.20 | | | top bench, schematic |
| function | gain_error_pct (%) | -10 to 10 | -0.20 | -2.15 | -0.59 | top bench, schematic |
| power | power_uw (uW) | at most 400, tt only | 144.8 | | | top bench, schematic, without the sequencer |
| stability | phase_margin_deg (deg) | at least 45 | 63.2 | 66.6 | 52.0 | stability bench, schematic |
| startup | settle_us (us) | at most 20 | 8.73 | 10.26 | 7.67 | startup bench, schematic |
| offset | residual_lsb (LSB) | at most 2 | not built | | | model, pending |
| sndr | sndr_db (dB) | at least 40 | not built | | | model, pending |
| model_drift | error_pct (%) | at most 0.5 | not built | | | model, pending |
| logic_bench, logic_reset | failures, unknown_outputs | 0 | not built | | | Icarus, pending |
| setup_slack, hold_slack, route | slack (ns), violations | at least 0, 0 | not built | | | OpenROAD flow, pending |

The top bench also prints the codes at +75, -75 and 0 mT, which should read
+256, -256 and 0. They read +256, -255 and 0 at tt, +252, -249 and -2 at
slow, and +255, -254 and 0 at fast. The shortfall at the slow corner comes
from tracking settling, described in doc/notes/top_tracking_slow.rst. The
datasheet is doc/datasheet.rst.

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
| benches/ | ngspice testbenches, the plate model, the offset bench, the post scripts and the crossing corners |
| model/ | behavioural model of the channel (so far the calibration arithmetic) |
| signoff/ | sign-off configurations (bethall.toml, core.toml), locked limits and the pending list |
| doc/ | datasheet, crossing record, design review and design notes |
| tests/ | pytest tests of the model and the post scripts, planted faults |
| tools/ | generators of the datasheet figures (`make plots`) and the layout picture (`make layout-png`) |

## Build and sign-off

The project needs the sign-off command `signoff`, which is installed on the
design machines, together with ngspice, xschem, Icarus Verilog, Magic,
KLayout, Netgen and the SKY130 kit under `$PDK_ROOT`. The last line of a
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

Two commands set up and run everything on a fresh machine:

```
make signoff      # installs the Python packages, builds, runs signoff run on every configuration in signoff/
make test         # installs the Python packages, runs the pytest tests
```

`make` netlists the xschem cells, compiles the sequencer for d_cosim and
draws the core into build/gds. signoff/bethall.toml holds every row of the
specification, and signoff/core.toml checks the drawn core for DRC, LVS and
extraction. While designing, one bench runs at one corner with
`signoff sim signoff/bethall.toml BENCH --corner tt`, and
`make crossings BENCHES="..."` runs benches at the crossing corners of
benches/crossings.toml, outside CI.
