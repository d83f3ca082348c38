Leading mismatch terms of the drift
===================================

Review findings R22 and R42. Thirty fixed-seed mismatch samples of the drift
bench on the extracted core (``signoff sim signoff/bethall.toml drift
--corner tt --samples 30``) read 0.21 to 2.81 % at tt, mean 0.98 %, sigma
0.62 %, with sample 18 at 2.18 % and sample 29 at 2.81 % above the 2 %
limit (2.785 % for sample 29 with the drift decks' new nodeset,
doc/notes/drift_nodeset.rst). The nominal reads +0.08 % at -40 C and
-0.45 % at 125 C. The signed errors of the 30 samples spread with a sigma
of 0.92 % at -40 C and 0.97 % at 125 C.

Method
------

The kit draws every device's mismatch as AGAUSS(0, 1) times a sigma that it
divides by sqrt(l w mult) (MOS threshold, res_high_po body and head,
pnp_05v5 and npn_05v5 saturation current and gain, under
$PDK_ROOT/sky130A/libs.tech/combined/continuous), and it uses mult nowhere
else; m alone multiplies the device. So a group's mismatch is kept alone by
setting mult=1e12 on every other device instance of the run's cells.spice
(bethall_bias and bethall_preamp extracted and merged, bethall_cdac), which
divides their sigma by 1e6. No instance is added or removed, so every
instance draws the same numbers in the same order as in the full run.

1. ``signoff sim signoff/bethall.toml drift --corner tt --samples 30 -j 3``
   once, at commit 32c5908 (its merged extraction).
2. For each sample k and group, a copy of the run folder
   ``spec/drift/tt_sample_k`` with cells.spice edited as above (an instance
   ``Xn ... sky130_fd_pr__...`` outside the group gets mult=1e12, replacing
   its mult or appended), replayed with
   ``SPICE_USERINIT_DIR=<run>/spice ngspice -b run.sp``, so in the
   sign-off's HSPICE-compatible mode.
3. The replay's run.sp keeps only the five fields of the half span (-75 to
   75 mT) at -40, 27 and 125 C and drops the inversion-coefficient op,
   because sens_error_pct rests on those points alone. On samples 28 to 30
   with every group kept this gave the sign-off's figures to every printed
   digit.
4. The figure comes from benches/post/drift.py's own functions (check_log,
   read_sweep, errors_pct over the half span at -40 and 125 C), with the
   signed errors at -40 and 125 C kept beside sens_error_pct.
5. A group's share is the variance of its signed error at one temperature
   over the variance of the full run's signed error there. The worst of
   the absolute errors at -40 and 125 C (sens_error_pct) folds the signs, so its sigma is printed but does
   not add.

Size trials use the same copies with the group's W and L (and the drain and
source areas with W) changed in the merged cells, m and mult left alone, so
ratios hold and each sample keeps its draws.

Groups
------

Merged instance names are those of build/merged/bethall_bias.spice and
bethall_preamp.spice at 32c5908.

==============================  =====================================  =======  ====  =============  =============  ====  ====
Group                           Devices (unit W/L um, count)           sigma    max   signed sigma   signed sigma   s18   s29
                                                                       %        %     -40 C (share)  125 C (share)  %     %
==============================  =====================================  =======  ====  =============  =============  ====  ====
PTAT mirrors                    MP1 4, MP2 4, MPNB 2, MPK 2 (8/4 lvt)  0.454    2.03  0.72 (61 %)    0.80 (68 %)    1.27  2.03
of which MPK alone              MPK 2                                  0.235    1.11  0.48 (27 %)    0.48 (25 %)    0.35  0.64
CTAT mirrors                    MPCA/MPCB 2, MPB 1 (8/4 lvt)           0.257    1.06  0.35 (14 %)    0.33 (12 %)    0.68  1.03
NB sinks                        MNB 4, MNA 11, MKT 2 (2/8)             0.290    1.31  0.21 (5 %)     0.32 (11 %)    0.89  0.40
Output mirror                   MPS 4, MPO 8 (16/8 lvt)                0.136    0.79  0.12 (2 %)     0.14 (2 %)     0.46  0.58
Preamp tail mirror              MREF 12, MTAIL 96 (10/3)               0.095    0.64  0.08 (1 %)     0.10 (1 %)     0.39  0.57
A1 pair                         MA1, MA2 (30/10 lvt)                   0.022    0.50  0.08 (1 %)     0.02 (0 %)     0.47  0.43
A1 loads                        MA3, MA4 (8/4 lvt)                     0.055    0.61  0.08 (1 %)     0.06 (0 %)     0.47  0.53
A2                              MC1..MC5                               0.040    0.54  0.03 (0 %)     0.04 (0 %)     0.49  0.50
Knee pair and npn               MKA, MKB (4/4 lvt), QH                 0.034    0.49  0.09 (1 %)     0.03 (0 %)     0.49  0.41
Everything else                 resistors, pnp array, NBF sinks, A1    0.239    1.01  0.22 (6 %)     0.30 (9 %)     0.69  0.47
                                output stage, preamp pair and R_L,
                                switches, dummies, DAC
of which the resistors          every res_high_po of the generator     0.211    0.95  0.21 (5 %)     0.23 (6 %)     0.63  0.60
of which the pnp array          Q1, Q8 and the ring                    0.222    0.97  0.13 (2 %)     0.24 (6 %)     0.52  0.31
Sum of the groups (no subrows)                                                        92 %           104 %
Full run                                                               0.623    2.81  0.92           0.97           2.18  2.81
==============================  =====================================  =======  ====  =============  =============  ====  ====

The groups add up to 92 % of the variance at -40 C and 104 % at 125 C, so
they cover the spread and interact little. The sigma column is that of
sens_error_pct over the 30 samples with the group alone. With the nominal at +0.08 and
-0.45 %, "max" of a group is its worst abs(error) with that group alone, and
0.45 % means the group does nothing.

The PTAT mirror row is the leading term: alone it takes sample 29 to
2.03 % and sample 18 to 1.27 %. MPK, whose current sets the knee voltage
VKT and so both knee currents, is about 40 % of it; MP1 against MP2 (Delta
Vbe) and MPNB against MP1 (the factor a) are the rest. Sample 18 also has a
large NB-sink draw (0.89 % alone, MNA against MNB sets a). A1's offset is
small against these (about 1 % of the variance with its loads), so R22's
guess that A1 and its 32 um2 loads lead does not hold on the extracted
core; the lvt PMOS threshold sigma of the kit (10.89 mV um, against 3.36 mV
um for nfet_01v8) makes the unit 8/4 lvt mirrors the weak devices: 1.9 mV a
unit, at gm/ID of 10.5 /V at tt and 14.4 /V at ss and -40 C.

Sizes
-----

A mirror's current mismatch is gm/I_D times sigma(V_T). At the same
current, a longer unit lowers gm/I_D and a larger one lowers sigma(V_T),
within the headroom at ss, 1.62 V and -40 C, where the lvt mirrors may take
0.68 to 0.88 V of V_SG. Counts stay, so every ratio stays.

==========================  ==============  =============  ====================================================
Devices                     Unit W/L now    Recommended    Effect (merged core, nominal op)
==========================  ==============  =============  ====================================================
MP1 4, MP2 4, MPNB 2, MPK   8/4 lvt         16/12 lvt      192 um2 a unit (sigma V_T 1.93 to 0.79 mV); gm/ID at
2, MPCA/MPCB 2, MPB 1       (32 um2)        (same counts)  tt 10.5 to 9.2 /V (CTAT 9.7 to 8.5); V_SG at ss,
                                                           1.62 V, -40 C 0.77 to 0.81 V (PTAT), 0.82 to 0.865 V
                                                           (CTAT); about 0.36 of the current sigma
MNB 4, MNA 11, MKT 2, MC5   2/8 nfet_01v8   4/16           same W/L and inversion, sigma V_T halved; MKT keeps
1                                                          its 86 mV above V_dsat at ss, -40 C (tight already)
MPS 4, MPO 8                16/8 lvt        24/12 lvt      area 2.25 times, same W/L and V_SG (0.785 V at ss,
                                                           -40 C)
RP                          0.69 x 24.3     about 270 um2  the probe drew it 2.85 um wide and 104 um long (296
                            (16.8 um2)      at the same R  um2); in the generator's one width this is 16 units
                                                           of 0.69 x 24.3 in four parallel strings of four;
                                                           its length trims the nominal (see below)
==========================  ==============  =============  ====================================================

The knee pair was tried at 12/12 (nine times its area) with the sizes
above and changed nothing (worst 1.19 against 1.23 %), as its share says.

Probe results, 30 samples at tt, the same draws:

==================================  =======  =======  ======  =======  ==============  ==============  =========
Netlist                             Worst    Sample   Mean    Sigma    Signed sigma    Nominal          Worst
                                    %                 %       %        -40 / 125 C     -40 / 125 C %    deviation
                                                                                                        from nominal
==================================  =======  =======  ======  =======  ==============  ==============  =========
Extracted core as drawn             2.81     29       0.98    0.62     0.92 / 0.97     +0.08 / -0.45   2.35
Mirror and sink sizes above         1.23     14       0.55    0.31     0.46 / 0.50     -0.02 / +0.33   1.21
Same, knee pair 12/12               1.19     17       0.56    0.31     0.46 / 0.50     +0.07 / +0.33   --
Same as row 2, RP of 296 um2        0.95     29       0.41    0.25     0.40 / 0.43     +0.09 / +0.08   0.94
==================================  =======  =======  ======  =======  ==============  ==============  =========

No sample reaches 1.5 % with any of the new sizes. The sizes move the
nominal, because the drain voltages of MPB (SUM) and MPCA (RCT) differ and
a longer channel changes their channel-length modulation, and RP's new
shape changes its value: the second row's nominal moved from -0.45 to
+0.33 % at 125 C, and RP at 104 um long put it at +0.08 % at both ends. A
nominal held at the old +0.08 and -0.45 % would have given 1.47 % (mirror
sizes only) and 1.40 % (with RP) worst, so the margin to 1.5 % rests on
re-centring the nominal with the new sizes, which the RP length (or RC)
does. The cascodes of the generator give MPB and MPCA, and MPS and MPO,
fixed drain voltages, so they also take out most of the shift that the
sizes make.

Expected shares after the recommended sizes (signed sigma at -40 / 125 C,
scaled from the table by each group's sigma(V_T) and gm/I_D; the last row
measured 0.40 / 0.43): PTAT mirrors 0.26 / 0.29 (about 45 % / 40 %), pnp
array 0.13 / 0.24 (10 % / 30 %), NB sinks 0.11 / 0.16 (8 % / 13 %), CTAT
mirrors 0.12 / 0.12 (10 % / 7 %), output mirror 0.08 / 0.09 (4 %), preamp
tail mirror 0.08 / 0.10 (4 %), knee 0.09 / 0.03, A1 pair and loads 0.08
each at -40 C, A2 0.03 / 0.04.

Cascodes and longer op-amp loads
--------------------------------

Longer (L of 12 um or more) or cascoded A1 and A2 loads: A1's loads are
0.8 / 0.3 % of the variance and A2 0.1 / 0.2 %, so this helps the gain and
supply terms of R20 and R21 but hardly the spread. Cascodes on MNA, on MPB
and MPCA and on MPS and MPO fix drain-voltage differences (systematic and
supply), not threshold mismatch, so the PTAT, CTAT, NB and output-mirror
terms above stay until the units grow. A cascode in series does not change
the mirror device's sigma; its own mismatch enters only through its output
conductance and is negligible.

Result
------

The sizes above, without the RP change, went into the generator together
with its cascodes, longer op-amp loads and a refit of its resistors. Thirty
samples on the extracted core then read 0.05 to 1.42 % at tt (sigma
0.33 %) and 0.08 to 1.57 % at fast (sigma 0.35 %), and every sample
converged (doc/datasheet.rst, section 5.1).

Still open
----------

- The pnp array (Q1 a single unit against eight) becomes the second term at
  125 C after the mirrors grow (about 30 % of the rest). More units for Q1
  (2 against 16 in a larger array) would halve it. This was not probed.
- RP was left at one segment of 0.69 x 24 um. The probe's larger RP would
  take a little more of the spread.
- The group shares were not run again on the revised generator.
