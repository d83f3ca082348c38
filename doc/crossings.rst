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
``signoff sim benches/crossings.toml BENCH --corner NAME`` without mismatch
at the corner's own supply and temperature. The runs simulate the extracted
netlists of the drawn core (bethall_bias and bethall_preamp, capacitance
only, fingers merged) with the schematics of the DAC and the comparator.
Each section names the commit that its runs were made on. The rows tt, slow
and fast are the sign-off corners from the whole run of ea59f8f on
2026-12-21.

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
EN low. The stability bench breaks each loop at a resistor that every path
of the loop passes, RLOOPA before the PTAT mirror gates (PG) and RLOOPC
before the gate of A2's input MC1 (RCTG), and it steps 20 nA into VA and
into RCT in a closed-loop transient as an independent check of each margin.
The table gives the slower of the two start-up cases, the output current,
each loop's phase margin and step overshoot, A1's loop gain and offset at
its operating point, and the start-up node SU, which must fall to near
ground once the core runs. The limits are 20 us (startup), 45 deg
(stability), 50 mV (startup_release) and 70 dB (a1_gain). In CI the rows
startup_release and a1_gain also take the sign-off corners to the other
supply and temperature ends. The crossings ran on 2026-12-21 on commit
7071f7b, each at its own supply and temperature only (``--at``), and the
rows tt, slow and fast are from the whole run of ea59f8f. Both simulate the
extracted core with its fingers merged.

====================== ========= ========= ========= ========= ========= ========= ========= ========= =========
Corner                 Settle    IBIAS     A1        CTAT      A1 step   CTAT      A1 gain   A1        SU
                       (us)      (uA)      (deg)     (deg)     (%)       step (%)  (dB)      offset    (mV)
                                                                                             (mV)
====================== ========= ========= ========= ========= ========= ========= ========= ========= =========
tt                     4.77      10.02     62.5      64.3      16.1      10.5      81.5      0.017     18.9
slow                   7.01      7.03      66.1      71.1      13.8      6.1       80.6      0.011     10.9
fast                   6.26      19.41     60.4      57.2      18.6      13.9      74.8      0.111     29.1
ss_162_m40             5.72      7.97      64.8      69.5      15.0      6.5       80.8      0.010     9.9
ff_162_125             11.65     16.37     61.5      58.8      16.4      14.3      74.5      0.080     15.7
ss_162_m40_rclow       4.64      9.31      63.3      67.5      16.8      7.1       81.0      0.010     8.9
ff_162_125_rchigh      14.16     14.40     62.8      60.4      14.3      14.5      74.2      0.064     17.1
sf_162_m40             4.50      7.86      64.7      69.9      14.7      6.5       80.9      0.008     9.4
sf_162_125             10.73     16.45     61.2      60.7      15.8      13.4      82.8      0.045     11.7
sf_198_m40             7.82      8.12      65.1      70.1      14.4      6.3       81.2      0.015     27.6
sf_198_125             6.17      16.72     61.4      60.8      15.6      13.4      83.0      0.048     25.2
fs_162_m40             8.89      7.98      64.7      67.2      16.3      7.5       79.4      0.016     13.1
fs_162_125             13.27     16.72     63.3      60.1      15.7      11.4      67.5      0.256     15.2
fs_198_m40             7.40      8.22      65.1      67.3      16.0      7.4       79.6      0.023     35.8
fs_198_125             9.97      17.00     63.5      60.1      15.5      11.5      67.5      0.263     30.8
====================== ========= ========= ========= ========= ========= ========= ========= ========= =========

Every case settles within 14.2 us, and SU stays at or below 35.8 mV. The CTAT
loop keeps at least 57.2 deg (fast) and its step overshoots by at most
14.5 %. Broken beside CC at its old place, the same loop read 60.8 deg at tt
and 47.2 deg at fast where it had 43.0 and 36.4 deg
(doc/notes/bias_loop_margin.rst). A1's step reads 14 to 19 % with about 62 deg of
margin at every corner, because the step into VA also reaches A1's input
through a path of its own, so that figure is compared from run to run
rather than read as a second-order loop. A1's loop gain misses its 70 dB at
fs and 125 C, at both supplies, with 67.5 dB, and stands in signoff/pending
with doc/notes/bias_a1_gain_fs_hot.rst (review finding R20). Its offset
there is 0.26 mV, inside the 0.3 mV that the drift budget allows.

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
slow                    0.70       1.31       0.178      2.08
fast                    0.70       0.35       0.032      2.20
ss_162_m40              0.72       1.53       0.029      2.03
ff_162_125              1.00       0.84       0.206      2.33
ss_162_m40_rclow        1.02       1.82       0.003      1.96
ff_162_125_rchigh       1.31       0.61       0.686      2.40
sf_162_m40              1.03       1.25       0.009      1.91
sf_162_125              1.03       1.25       0.183      2.31
sf_198_m40              0.90       0.34       0.003      1.84
sf_198_125              0.90       0.34       0.110      2.27
fs_162_m40              0.40       1.22       0.038      2.04
fs_162_125              0.40       1.22       0.279      2.36
fs_198_m40              0.39       0.90       0.004      1.85
fs_198_125              0.39       0.90       0.142      2.28
======================= ========== ========== ========== ==========

Drift and noise hold at every crossing, and drift_fullscale comes closest
with 1.82 % at ss with low passives. The settle error misses at ff, 1.62 V,
125 C with high passives, with 0.686 LSB on the extracted core (0.352 LSB on
the schematic). Three repairs were tried there and none reached 0.5 LSB, so
the case stands in signoff/pending with doc/notes/settle_extracted_hot.rst.
The drift runs are from ea59f8f, and the settle and noise runs from 7071f7b,
whose decks and circuits are the same.

The 5 C range bench (drift_range) runs at tt in CI. At slow and fast it ran
once outside CI on ea59f8f with ``signoff sim signoff/bethall.toml
drift_range``. It reads 0.73 % at slow (worst at 0 C) and 0.70 % at fast
(worst at 125 C), against 0.64 % at tt in the whole run.

4. Comparator with its DAC
==========================

The comparator and the DAC are not drawn, so these figures are from their
schematics. The crossing runs were made on an earlier commit, and neither
block has changed since. The rows tt, slow and fast agree with the whole run
of ea59f8f to the digits shown.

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
the corner, so they ran at every crossing too, on ea59f8f with
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0``. The
sndr bench converts a -6 dBFS sine at the corner's own temperature (limit
40 dB), and the model_drift bench compares the model's drift curve with the
transistors at nine temperatures (limit 0.5 %). Like the drift bench, it
sweeps the temperature itself, so the 125 C crossings repeat the -40 C
figures. The model_drift bench also prints the gm/I_D law's own error
against the pair device, worst over the nine temperatures, since its fit is
not held through the simulated operating point.

======================= ========== ========== ============ ============
Corner                  SNDR       ENOB       Model drift  gm/I_D law
                        (dB)       (bits)     error (%)    error (%)
======================= ========== ========== ============ ============
tt                      50.10      8.03       0.012        0.29
slow                    49.11      7.87       0.027        0.28
fast                    48.36      7.74       0.037        0.29
ss_162_m40              49.00      7.85       0.011        0.28
ff_162_125              48.81      7.82       0.019        0.29
ss_162_m40_rclow        48.88      7.83       0.033        0.29
ff_162_125_rchigh       49.19      7.88       0.036        0.28
sf_162_m40              49.05      7.86       0.019        0.29
sf_162_125              49.01      7.85       0.019        0.29
sf_198_m40              49.43      7.92       0.017        0.29
sf_198_125              48.91      7.83       0.017        0.29
fs_162_m40              49.02      7.85       0.012        0.28
fs_162_125              48.81      7.82       0.012        0.28
fs_198_m40              49.40      7.91       0.017        0.28
fs_198_125              48.78      7.81       0.017        0.28
======================= ========== ========== ============ ============

Both hold at every crossing. The lowest SNDR is 48.36 dB at the fast
corner, where the held noise sets it, and the cold crossings are limited by
the pair's compression at -40 C (THD near -52 dB). The settle memory of the
hot crossing with high passives is 682 ppm, and that corner still reads
49.19 dB.
