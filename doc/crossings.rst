=================
bethall crossings
=================

The three sign-off corners combine slow devices with low supply and cold, and
fast devices with high supply and hot. The crossings below combine them the
other way round, set the passives against the transistors, and skew NMOS
against PMOS, because the bias generator sets PMOS mirrors against NMOS sinks
and its start-up compares a PMOS pull-up with an NMOS sense device. Each
block's shortest benches ran once at every crossing, outside CI, with
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 0`` at the
corner's own supply and temperature (``make crossings BENCHES="..."`` makes
the same calls one corner at a time). The runs simulate the extracted
netlists of the drawn core (bethall_bias and bethall_preamp, capacitance
only, fingers merged) with the schematics of the DAC and the comparator.
The runs of sections 2, 3 and 5 were made on commit aff96ed on 2026-12-21,
whose circuits and benches are those of 37d9b1f, and the rows tt, slow and
fast are from the whole run of 37d9b1f.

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
(stability), 50 mV (startup_release) and 70 dB (a1_gain). Each crossing runs
at its own supply and temperature only (``--at``). At tt, slow and fast the
A1 gain and SU columns give the worst of the rows' supply and temperature
ends. Every run simulates the extracted core with its fingers merged.

====================== ========= ========= ========= ========= ========= ========= ========= ========= =========
Corner                 Settle    IBIAS     A1        CTAT      A1 step   CTAT      A1 gain   A1        SU
                       (us)      (uA)      (deg)     (deg)     (%)       step (%)  (dB)      offset    (mV)
                                                                                             (mV)
====================== ========= ========= ========= ========= ========= ========= ========= ========= =========
tt                     11.87     10.01     67.3      76.0      17.8      21.2      80.8      -0.009    30.5
slow                   15.20     7.15      78.6      90.0      13.6      19.5      80.7      -0.016    30.3
fast                   9.55      19.43     58.5      60.8      26.0      26.5      79.6      0.044     30.4
ss_162_m40             13.48     8.15      73.1      84.7      15.2      18.8      81.2      -0.016    9.6
ff_162_125             13.93     16.60     64.5      66.3      20.1      25.8      79.3      0.018     15.6
ss_162_m40_rclow       11.49     9.57      66.5      78.8      19.0      18.3      81.7      -0.016    8.6
ff_162_125_rchigh      16.87     14.56     70.7      71.5      15.1      25.1      78.9      0.005     16.9
sf_162_m40             11.35     8.02      75.0      86.3      14.3      19.3      81.4      -0.018    9.1
sf_162_125             14.09     16.80     68.9      70.8      15.5      25.2      83.2      0.013     11.5
sf_198_m40             9.59      8.01      75.5      86.5      13.9      19.2      81.7      -0.011    26.8
sf_198_125             12.47     16.80     69.4      70.8      15.0      25.1      83.3      0.016     24.8
fs_162_m40             13.41     8.01      65.6      77.9      20.4      17.5      79.7      -0.016    12.7
fs_162_125             14.49     16.97     64.0      64.7      21.9      25.1      75.6      0.104     14.9
fs_198_m40             7.92      8.00      66.2      78.0      19.6      17.4      79.9      -0.008    34.7
fs_198_125             13.37     16.98     64.6      64.7      21.3      25.1      75.7      0.108     30.2
====================== ========= ========= ========= ========= ========= ========= ========= ========= =========

Every case settles within 16.9 us, and SU stays at or below 34.7 mV. The
worst phase margin is 58.5 deg, A1's loop at fast, and every crossing keeps
at least 64.0 deg. A1's loop gain is at least 75.6 dB (fs, 125 C), against
67.5 dB before its loads were lengthened and its output stage matched to
them (doc/notes/bias_a1_gain_fs_hot.rst), and its offset stays under
0.11 mV. Both step responses rise once to a peak and fall back without
ringing. The CTAT step is injected at RCT, which couples straight into PC
through CC and RZC, so it overshoots by 17 to 27 % even with 60 to 90 deg of
margin (doc/notes/bias_recompensation.rst). A1's step reaches A1's input
through a path of its own, so that figure is compared from run to run rather
than read as a second-order loop.

3. Preamp
=========

The drift bench takes the slope over plus and minus 75 mT (the row, 2 %)
and over plus and minus 150 mT (the project row drift_fullscale, 2 %) at
-40 and 125 C against 27 C. It sweeps the temperature itself, so a crossing's
own temperature does not enter and the 125 C crossings repeat the -40 C
figures. The settle bench gives the tracking error at the sampling instant
after a 300 mT step (0.5 LSB), the noise bench the preamp's input noise from
10 Hz to 50 kHz (.noise estimate, 10 uVrms), and the supply bench the change
of the slope over plus and minus 75 mT from 1.62 to 1.98 V at the corner's
temperature (the project row supply, 0.5 %). The supply bench takes both
supply ends itself, so a crossing's own supply does not enter.

======================= ========== ========== ========== ========== ==========
Corner                  Drift      Full span  Settle     Noise      Supply
                        (%)        (%)        (LSB)      (uVrms)    (%)
======================= ========== ========== ========== ========== ==========
tt                      0.33       1.15       0.013      2.12       0.25
slow                    0.33       1.02       0.186      2.07       0.29
fast                    0.49       1.32       0.031      2.20       1.03
ss_162_m40              0.38       1.19       0.031      2.02       0.26
ff_162_125              0.17       0.96       0.222      2.32       1.12
ss_162_m40_rclow        0.64       1.42       0.005      1.95       0.21
ff_162_125_rchigh       0.31       0.84       0.714      2.39       1.18
sf_162_m40              0.74       0.94       0.009      1.91       0.27
sf_162_125              0.74       0.94       0.204      2.30       1.20
sf_198_m40              0.18       1.01       0.003      1.85       0.27
sf_198_125              0.18       1.01       0.111      2.27       1.20
fs_162_m40              0.76       1.54       0.037      2.04       0.25
fs_162_125              0.76       1.54       0.295      2.35       0.98
fs_198_m40              1.50       2.33       0.004      1.87       0.25
fs_198_125              1.50       2.33       0.141      2.28       0.98
======================= ========== ========== ========== ==========

Drift and noise hold at every crossing. Three figures miss and stand in
signoff/pending. The supply term reads 0.98 to 1.20 % at every 125 C
crossing, as at fast, because the preamp pair's output conductance falls
as the supply lifts its drains (doc/notes/preamp_supply.rst); the generator
itself moves IBIAS by under 0.1 %. The same term sets drift_fullscale to
2.33 % at fs, 1.98 V, against 1.54 % at fs, 1.62 V, because the slope at
125 C rises with the supply while the slope at 27 C hardly moves. The
settle error misses at ff, 1.62 V, 125 C with high passives, with 0.714 LSB
on the extracted core, after three recorded attempts
(doc/notes/settle_extracted_hot.rst).

The 5 C range bench (drift_range) runs at tt in CI. At slow and fast it ran
once outside CI with ``signoff sim signoff/bethall.toml drift_range``. It
reads 0.70 % at slow and 1.21 % at fast, both worst at 110 C.

Thirty mismatch samples of the drift bench, with the seeds of CI's first
ten, ran once at tt and at fast (``--samples 30``). Every sample converged.
They read 0.054 to 1.421 % at tt (mean 0.687 %, sigma 0.326 %) and 0.078 to
1.565 % at fast (mean 0.760 %, sigma 0.352 %), with one sample at fast above
1.5 % and none above 2 %.

4. Comparator with its DAC
==========================

The comparator and the DAC are not drawn, so these figures are from their
schematics. The crossing runs were made on an earlier commit, and neither
block nor its bench has changed since. The rows tt, slow and fast agree with
the whole run of 37d9b1f to the digits shown.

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
the corner, so they ran at every crossing too, with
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
slow                    49.28      7.89       0.029        0.28
fast                    48.36      7.74       0.040        0.29
ss_162_m40              49.24      7.89       0.012        0.29
ff_162_125              48.77      7.81       0.019        0.29
ss_162_m40_rclow        49.17      7.88       0.033        0.29
ff_162_125_rchigh       49.17      7.88       0.030        0.28
sf_162_m40              49.24      7.89       0.022        0.29
sf_162_125              48.95      7.84       0.022        0.29
sf_198_m40              49.38      7.91       0.017        0.29
sf_198_125              48.89      7.83       0.017        0.29
fs_162_m40              49.07      7.86       0.012        0.28
fs_162_125              48.78      7.81       0.012        0.28
fs_198_m40              49.14      7.87       0.017        0.28
fs_198_125              48.78      7.81       0.017        0.28
======================= ========== ========== ============ ============

Both hold at every crossing. The lowest SNDR is 48.36 dB at the fast
corner, where the held noise sets it, and the cold crossings are limited by
the pair's compression at -40 C.
