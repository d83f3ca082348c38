=================
bethall crossings
=================

The three sign-off corners combine slow devices with low supply and cold, and
fast devices with high supply and hot. The crossings below combine them the
other way round, set the passives against the transistors, and skew NMOS
against PMOS, because the bias generator sets PMOS mirrors against NMOS sinks
and its start-up compares a PMOS pull-up with an NMOS sense device. Each
block's shortest benches ran once at every crossing, outside CI, with
``make crossings BENCHES="..."``, which calls
``signoff sim benches/crossings.toml BENCH --corner NAME`` without mismatch.
The runs of 2026-12-20 and 21 simulate the extracted netlists of the drawn
core (bethall_bias and bethall_preamp, capacitance only) with the schematics
of the DAC and the comparator. The rows tt, slow and fast are the sign-off
corners, run the same way with ``signoff sim signoff/bethall.toml``.

1. Corners
==========

The crossing corners are defined in benches/crossings.toml. Resistors and
capacitors are typical unless the name says otherwise.

===================== ======= ======== ======= ===================
Corner                Process Supply   Temp    Resistors and caps
===================== ======= ======== ======= ===================
ss_162_m40            ss      1.62 V   -40 C   typical
ff_162_125            ff      1.62 V   125 C   typical
ss_162_m40_rclow      ss      1.62 V   -40 C   low
ff_162_125_rchigh     ff      1.62 V   125 C   high
sf_162_m40            sf      1.62 V   -40 C   typical
sf_162_125            sf      1.62 V   125 C   typical
sf_198_m40            sf      1.98 V   -40 C   typical
sf_198_125            sf      1.98 V   125 C   typical
fs_162_m40            fs      1.62 V   -40 C   typical
fs_162_125            fs      1.62 V   125 C   typical
fs_198_m40            fs      1.98 V   -40 C   typical
fs_198_125            fs      1.98 V   125 C   typical
===================== ======= ======== ======= ===================

2. Bias generator
=================

The startup bench starts the generator from EN and from a supply ramp with
EN low, and the stability bench opens both loops across their break
resistors. The table gives the slower of the two start-up cases, the output
current, the worse phase margin, A1's loop gain and offset at its operating
point, and the start-up node SU, which must fall to near ground once the
core runs. The limits are 20 us (startup), 45 deg (stability), 50 mV
(startup_release) and 70 dB (a1_gain). In CI the rows startup_release and
a1_gain also take the sign-off corners to the other supply and temperature
ends.

======================= ======== ======== ======== ========= ========= ========
Corner                  Settle   IBIAS    Phase    A1 gain   A1 offset SU
                        (us)     (uA)     (deg)    (dB)      (mV)      (mV)
======================= ======== ======== ======== ========= ========= ========
tt                      4.60     10.02    60.8     81.5      0.017     18.9
slow                    6.99     7.03     66.2     80.6      0.011     10.9
fast                    6.28     19.41    47.2     74.8      0.111     29.1
ss_162_m40              5.70     7.97     64.9     80.8      0.010     9.9
ff_162_125              11.64    16.37    49.8     74.5      0.080     15.7
ss_162_m40_rclow        4.61     9.31     63.4     81.0      0.010     8.9
ff_162_125_rchigh       14.13    14.40    53.0     74.2      0.064     17.1
sf_162_m40              4.46     7.86     64.8     80.9      0.008     9.4
sf_162_125              10.71    16.45    52.4     82.8      0.045     11.7
sf_198_m40              7.83     8.12     65.2     81.2      0.015     27.6
sf_198_125              6.15     16.72    52.6     83.0      0.048     25.2
fs_162_m40              8.89     7.98     64.8     79.4      0.016     13.1
fs_162_125              13.25    16.72    53.5     67.5      0.256     15.2
fs_198_m40              7.41     8.22     65.1     79.6      0.023     35.8
fs_198_125              9.99     17.00    53.5     67.5      0.263     30.8
======================= ======== ======== ======== ========= ========= ========

The first cut's start-up held at fs, 1.98 V, -40 C (SU at 1.12 V, A1's loop
gain 9.9 dB, no settling). With the repaired start-up every case settles and
SU stays at or below 35.8 mV. A1's loop gain misses its 70 dB at fs and
125 C, at both supplies, with 67.5 dB, and stands in signoff/pending with
doc/notes/bias_a1_gain_fs_hot.rst. Its offset there is 0.26 mV, inside the
0.3 mV that the drift budget allows. The CTAT loop keeps 47.2 deg at fast,
against 51.9 deg on the schematic.

3. Preamp
=========

The drift bench takes the slope over plus and minus 75 mT (the row, 2 %)
and over plus and minus 150 mT (the project row drift_fullscale, 2 %) at
-40 and 125 C against 27 C. It sweeps the temperature itself, so a crossing's
own temperature does not enter and the 125 C crossings repeat the -40 C
figures. The settle bench gives the tracking error at the sampling instant
after a 300 mT step (0.5 LSB), and the noise bench the preamp's input noise
from 10 Hz to 50 kHz (.noise estimate, 10 uVrms).

======================= ========== ========== ========== ==========
Corner                  Drift      Full span  Settle     Noise
                        (%)        (%)        (LSB)      (uVrms)
======================= ========== ========== ========== ==========
tt                      0.45       0.74       0.012      2.12
slow                    0.70       1.31       0.176      2.08
fast                    0.70       0.35       0.031      2.20
ss_162_m40              0.72       1.53       0.029      2.03
ff_162_125              1.00       0.84       0.206      2.33
ss_162_m40_rclow        1.02       1.82       0.003      1.96
ff_162_125_rchigh       1.31       0.61       0.685      2.40
sf_162_m40              1.03       1.25       0.009      1.91
sf_162_125              1.03       1.25       0.183      2.31
sf_198_m40              0.90       0.34       0.003      1.84
sf_198_125              0.90       0.34       0.108      2.27
fs_162_m40              0.40       1.22       0.036      2.04
fs_162_125              0.40       1.22       0.277      2.36
fs_198_m40              0.39       0.91       0.004      1.85
fs_198_125              0.39       0.91       0.142      2.28
======================= ========== ========== ========== ==========

Drift and noise hold at every crossing, and drift_fullscale comes closest
with 1.82 % at ss with low passives. The settle error misses at ff, 1.62 V,
125 C with high passives, with 0.685 LSB on the extracted core (0.352 LSB on
the schematic). It stands in signoff/pending with
doc/notes/settle_extracted_hot.rst.

The 5 C range bench (drift_range) runs at tt in CI. At slow and fast it ran
once outside CI with ``signoff sim signoff/bethall.toml drift_range``. It
reads 0.73 % at slow (worst at 0 C) and 0.70 % at fast (worst at 125 C),
against 0.64 % at tt in the whole run.

4. Comparator with its DAC
==========================

The comparator and the DAC are not drawn, so these figures are from their
schematics.

The comparator bench rebuilds the last comparison of a conversion on a DAC
pair and measures the decision for plus and minus a quarter LSB, and the
comparator input bench gives the integration time and the .noise estimate of
the input stage integrated over 1/(2 t_int). The decision must come inside
the 250 ns strobe phase, and the row comparator_decision holds it to 50 ns.
The plan's noise target is 0.25 LSB (122 uV).

======================= ========== ============ ============
Corner                  Decision   Integration  Noise
                        (ns)       (ns)         (uVrms)
======================= ========== ============ ============
tt                      8.62       5.17         75.6
slow                    20.79      12.78        46.7
fast                    4.83       2.49         128.6
ss_162_m40              18.68      11.45        49.1
ff_162_125              8.08       3.95         121.4
ss_162_m40_rclow        16.73      10.20        51.6
ff_162_125_rchigh       8.87       4.35         116.1
sf_162_m40              22.55      13.42        46.9
sf_162_125              13.32      7.42         96.5
sf_198_m40              9.78       6.65         50.8
sf_198_125              8.12       4.85         99.2
fs_162_m40              8.79       5.42         62.3
fs_162_125              8.22       3.87         123.1
fs_198_m40              5.03       3.16         66.2
fs_198_125              5.44       2.71         123.6
======================= ========== ============ ============

Every decision is on the right side, and the slowest is 22.6 ns at sf,
1.62 V, -40 C. The noise estimate exceeds 122 uV at fast (128.6 uV) and at
fs, 1.98 V and 1.62 V, 125 C (123.6 and 123.1 uV). The offset bench carries
each corner's own estimate into its conversions, where it is 0.26 LSB at
fast, and the shortfall stands in signoff/pending.

5. Model
========

The sndr and model_drift benches feed the model from block simulations at
the corner, so they ran at every crossing too, on 2026-12-21 with
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``. The
sndr bench converts a -6 dBFS sine at the corner's own temperature (limit
40 dB), and the model_drift bench compares the model's drift curve with the
transistors at nine temperatures (limit 0.5 %). Like the drift bench, it
sweeps the temperature itself, so the 125 C crossings repeat the -40 C
figures. The rows tt, slow and fast are from the whole run of 2026-12-21.

======================= ========== ========== ============
Corner                  SNDR       ENOB       Model drift
                        (dB)       (bits)     error (%)
======================= ========== ========== ============
tt                      50.41      8.08       0.071
slow                    48.50      7.76       0.087
fast                    49.10      7.86       0.062
ss_162_m40              48.24      7.72       0.083
ff_162_125              48.86      7.82       0.089
ss_162_m40_rclow        47.88      7.66       0.079
ff_162_125_rchigh       49.38      7.91       0.092
sf_162_m40              49.02      7.85       0.091
sf_162_125              49.05      7.85       0.091
sf_198_m40              49.64      7.95       0.067
sf_198_125              49.76      7.97       0.067
fs_162_m40              48.34      7.74       0.074
fs_162_125              48.24      7.72       0.074
fs_198_m40              49.60      7.95       0.061
fs_198_125              49.56      7.94       0.061
======================= ========== ========== ============

Both hold at every crossing. The lowest SNDR is 47.9 dB at ss with low
passives, where the pair's compression at -40 C sets it, and the settle
memory of the hot crossing with high passives (681 ppm) costs under 0.1 dB.
