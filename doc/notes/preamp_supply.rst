Preamp slope followed the supply when hot
=========================================

The supply bench reads 0.25 % at tt, 0.28 % at slow and 0.96 % at fast on
the schematic, against the 0.5 % of the row supply. The IBIAS node moves
by 26 uV between 1.62 and 1.98 V at fast (0.503703 and 0.503729 V), so the
term at fast belongs to the preamp.

Cause
-----

At ff, 1.62 V and 125 C the outputs sit at 0.743 V and the tail node at
0.285 V, so the pair has 0.46 V of V_DS with no field and 0.33 V on the low
side at full scale. The pair's output conductance, mostly DIBL, falls as the
supply lifts the outputs, and the gain gm (R_L || r_o) rises with it. The
operating point of one half of M1 (XM1A, W = 750, L = 3, mult = 2) at
+37.5 mT on the supply bench at fast is given in the table below, with the
slope over plus and minus 37.5 mT.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - Load supply (V)
     - gm (uS)
     - gds (uS)
     - Slope (mV/mT)
   * - 1.62
     - 1.62
     - 723.6
     - 4.362
     - 1.63106
   * - 1.62
     - 1.98
     - 722.1
     - 3.733
     - 1.64594
   * - 1.98
     - 1.98
     - 722.3
     - 3.735
     - 1.64655

The gds of the pair falls by 14 % from 1.62 to 1.98 V while gm moves by
0.2 %. With R1A and R2A fed from a fixed 1.98 V and every other node at
1.62 V, the slope is within 0.04 % of its value at 1.98 V, so the whole
0.95 % comes from the pair's drain voltage.

Attempts
--------

Every attempt was simulated on the schematic by replaying the run folders
of ``signoff sim`` (benches supply, settle, noise and drift of
signoff/bethall.toml, core_gain of signoff/core.toml, and settle at the
crossing ff_162_125_rchigh of benches/crossings.toml) with only the preamp's
subcircuit changed. The drift figure is the change against today's 0.28 %
at tt, because the generator is tuned for the present preamp. The figures
are given in the table below, with today's schematic first.

.. list-table::
   :header-rows: 1

   * - Case
     - supply tt / slow / fast (%)
     - settle tt / slow / fast (LSB)
     - settle ff_162_125_rchigh (LSB)
     - drift tt (%)
     - noise tt (uVrms)
     - gain 27 C
   * - today
     - 0.25 / 0.28 / 0.96
     - 0.005 / 0.093 / 0.009
     - 0.357
     - 0.28
     - 2.12
     - 11.35
   * - 1, pair at L = 6
     - 0.09 / 0.14 / 0.34
     - 3.58 / 14.8 / 17.6
     - 36.8
     - 0.96
     - 1.75
     - 11.50
   * - 2, lvt cascode, gates on GP and GN
     - 0.08 / 0.03 / 0.29
     - 0.017 / 0.22 / 0.071
     - 1.26
     - 2.11
     - 2.05
     - 12.04
   * - 3, cascode biased from IBIAS
     - 0.04 / 0.07 / 0.20
     - 0.002 / 0.049 / 0.001
     - 0.146
     - 2.16
     - 2.12
     - 11.99
   * - 3b, as 3 with loads of L = 25.2
     - 0.03 / 0.07 / 0.18
     - 0.001 / 0.025 / 0.000
     - 0.085
     - 2.17
     - 2.13
     - 11.38

Attempt 1 keeps W/L and doubles both, so each half is W = 750, L = 6,
mult = 4. The supply term falls to 0.34 % at fast, but the gate area grows
fourfold to 36000 um2 a side and the plate can no longer charge it within
the tracking window (preamp_tracking_gate_delay.rst).

Attempt 2 places an nfet_01v8_lvt cascode (two halves of W = 750, L = 0.5,
nf = 15, mult = 2 a side) on the pair's drains with each gate on its own
side's input (GP for the OUTN side, GN for the OUTP side), so the pair's
V_DS is the difference of the two V_GS. The cascode's gate-to-drain overlap
now spans the gain of the stage from the input to the output, which slows
the track to 1.26 LSB at the hot crossing.

Attempt 3 places an nfet_01v8 cascode on the pair's drains with its gate
on a new net VCB that holds still with the signal. The devices are listed
in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source, bulk
     - Model
     - W, L (um), nf, mult
   * - MC1A, MC1B
     - OUTN, VCB, DN, VSS
     - nfet_01v8
     - 750, 0.5, 15, 2
   * - MC2A, MC2B
     - OUTP, VCB, DP, VSS
     - nfet_01v8
     - 750, 0.5, 15, 2
   * - M1A, M1B (drains moved)
     - DN, GP, TAIL, VSS
     - nfet_01v8
     - 750, 3, 15, 2
   * - M2A, M2B (drains moved)
     - DP, GN, TAIL, VSS
     - nfet_01v8
     - 750, 3, 15, 2
   * - MBN
     - PB, IBIAS, VSS, VSS
     - nfet_01v8
     - 120, 3, 12, 1
   * - MPD
     - PB, PB, VDD, VDD
     - pfet_01v8
     - 20, 2, 2, 1
   * - MPC
     - VCB, PB, VDD, VDD
     - pfet_01v8
     - 20, 2, 2, 1
   * - MCB
     - VCB, VCB, CBM, VSS
     - nfet_01v8
     - 480, 3, 1, 1
   * - MCB2
     - CBM, CBM, VSS, VSS
     - nfet_01v8
     - 480, 3, 1, 1

MBN is one more unit of the tail sink and copies IBIAS, MPD and MPC return
it from VDD, and the two stacked diodes MCB and MCB2 set VCB to 1.085 V at
tt, 1.225 V at slow and 0.941 V at fast. Their weak-inversion V_GS falls
when hot, which the fast corner needs, because at ff, 1.62 V and 125 C the
pair and the cascode share only 0.33 to 0.38 V between the tail node and
the low output at full scale. A single strong-inversion diode (W = 2, L = 4)
in place of the stack rose to 1.18 V at fast and left the cascode 0.08 V of
V_DS with no field. VCB moves by at most 4 mV between 1.62 and 1.98 V.
The branch adds two currents of IBIAS (about 20 uA at 27 C, not run on the
power row).

Attempt 3b shortens the four load segments from L = 26.6 to L = 25.2, which
brings the gain at 27 C back to 11.38, because the cascode removes the
r_o that loaded R_L. The headroom of 3b at 1.62 V and plus and minus 150 mT
(about plus and minus 125 mV at each output) is given in the table below,
from the supply bench's netlist at each corner.

.. list-table::
   :header-rows: 1

   * - Corner at 1.62 V
     - VCB (V)
     - Output common mode (V)
     - Pair V_DS, least (V)
     - Cascode V_DS, least (V)
   * - tt, 27 C
     - 1.085
     - 1.155
     - 0.289
     - 0.517
   * - slow, -40 C
     - 1.225
     - 1.264
     - 0.399
     - 0.572
   * - fast, 125 C
     - 0.941
     - 0.787
     - 0.180
     - 0.198

The differential output at plus 150 mT is 0.2503 V at fast and 1.62 V. The
headroom at the crossing ff_162_125_rchigh, whose high resistors lower the
output common mode further, was not taken at full scale.

Outcome
-------

Attempts 3 and 3b meet the supply row at all three corners with margin and
improve the settle error, to 0.085 LSB at the hot crossing on the schematic
against 0.357 LSB today. They move the drift at tt from 0.28 % to 2.17 %
(+2.17 % at 125 C, -0.38 % at -40 C), because the generator's hot current
was tuned to make up the pair's loss of r_o at 125 C, which the cascode
removes. No attempt keeps the drift within 0.3 points of today, so the
schematic is unchanged.

Attempt 3b is recommended, taken together with a new tail target and hot
knee of bethall_bias for the cascoded preamp, and with the layout and the
extracted core redone. The drift, supply and settle rows must then be run
again on the extracted core, including the hot crossing, where the
extraction added about 9 % of time constant to today's preamp.

Attempt 3b drawn and the generator refitted
-------------------------------------------

Attempt 3b was then drawn and the generator's resistors refitted to it
outside the landed design: the cascode in two cross-quad rows of 25 um
fingers at L = 0.5, MBN in the tail rows, MPBD and MPBC as ABBA, the VCB
stack beside the cascode rows, and RP 24.46, RC 652.00, RK1 833.84, RK2
457.52, RE 171.56 and RS 322.23 um. Both cells were DRC and LVS clean
(preamp 65,812 um2) and every figure below is from the extracted core.

=================================== ========== ========== ==========
Figure                              tt         slow       fast
=================================== ========== ========== ==========
supply, sens_supply_pct (%)         0.036      0.061      0.171
settle, settle_error_lsb (LSB)      0.0002     0.034      0.0005
drift, sens_error_pct (%)           0.106      0.177      0.236
drift_fullscale (%)                 0.90       0.88       0.92
stability, phase_margin_deg (deg)   66.9       78.1       57.9
power, power_uw (uW)                257.9
=================================== ========== ========== ==========

The settle error at ff_162_125_rchigh fell to 0.106 LSB. Thirty drift
samples read 0.10 to 1.38 % at tt and 0.06 to 1.16 % at fast. The whole
sign-off still failed, because the model's block simulations take the
device that drives OUTN for the pair: with the cascode that is MC1A, which
the reader then biased at the pair's gate and tail voltages ("the pair
device carries 6.243e-07 A at 27 C, not its share 4.077e-07 A of the
tail"), so the sndr and model_drift benches gave no value. The model's pair
reader must follow the cascode down to the pair and add the cascode's gain
to the pair's output resistance before this preamp can land.
