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
``signoff sim benches/crossings.toml BENCH --corner NAME``. Every figure here
is from the schematic (xschem netlists, kit models, estimated wire loads), in
runs of 2026-12-20.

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
(startup_release) and 70 dB (a1_gain). The rows after the first three repeat
the locked corners at the other supply and temperature ends, as the rows
startup_release and a1_gain do in CI.

======================= ======== ======== ======== ========= ========= ========
Corner                  Settle   IBIAS    Phase    A1 gain   A1 offset SU
                        (us)     (uA)     (deg)    (dB)      (mV)      (mV)
======================= ======== ======== ======== ========= ========= ========
tt                      6.37     10.00    62.9     81.5      0.017     18.8
slow                    6.04     7.03     66.5     80.7      0.011     10.9
fast                    6.96     19.32    51.9     74.8      0.111     29.1
tt, 1.62 V, -40 C       4.02     7.93     65.2     80.5      0.012     11.2
tt, 1.98 V, -40 C       6.71     8.17     65.5     80.8      0.018     31.4
tt, 1.62 V, 125 C       11.86    16.47    57.7     79.7      0.079     13.3
tt, 1.98 V, 125 C       9.03     16.73    57.9     79.8      0.082     27.9
slow, 1.98 V, -40 C     7.31     7.27     66.9     81.0      0.017     31.3
slow, 1.62 V, 125 C     14.93    14.63    63.9     81.8      0.074     12.0
slow, 1.98 V, 125 C     11.55    14.88    64.1     82.0      0.076     25.5
fast, 1.62 V, -40 C     2.41     9.19     63.5     80.0      0.013     11.2
fast, 1.98 V, -40 C     5.83     9.45     63.8     80.3      0.019     31.1
fast, 1.62 V, 125 C     9.23     19.02    51.8     74.8      0.106     14.2
ss_162_m40              4.80     7.97     65.2     80.9      0.010     9.9
ff_162_125              11.55    16.30    54.8     74.5      0.079     15.7
ss_162_m40_rclow        3.89     9.31     63.6     81.0      0.010     8.9
ff_162_125_rchigh       14.07    14.34    58.2     74.2      0.064     17.1
sf_162_m40              4.42     7.86     65.1     80.9      0.008     9.4
sf_162_125              10.75    16.37    57.8     82.8      0.045     11.7
sf_198_m40              7.01     8.12     65.5     81.3      0.015     27.6
sf_198_125              7.95     16.64    58.0     83.0      0.048     25.1
fs_162_m40              7.83     7.98     65.1     79.4      0.016     13.1
fs_162_125              13.19    16.64    58.4     67.5      0.252     15.1
fs_198_m40              6.26     8.22     65.4     79.7      0.023     35.8
fs_198_125              10.12    16.91    58.4     67.5      0.259     30.7
======================= ======== ======== ======== ========= ========= ========

The first cut's start-up held at fs, 1.98 V, -40 C (SU at 1.12 V, A1's loop
gain 9.9 dB, no settling). With the repaired start-up every case settles and
SU stays at or below 35.8 mV. A1's loop gain misses its 70 dB at fs and
125 C, at both supplies, with 67.5 dB, and stands in signoff/pending with
doc/notes/bias_a1_gain_fs_hot.rst. Its offset there is 0.26 mV, inside the
0.3 mV that the drift budget allows.

3. Preamp
=========

PREAMP_TABLE

4. Comparator with its DAC
==========================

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
