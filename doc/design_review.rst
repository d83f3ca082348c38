=============
Design review
=============

The plan was reviewed before design by readers who had only the specification,
the plan and the locked limits. Each finding below was shown with a concrete
case, and the plan was fixed before any circuit was drawn. A second reading of
the plan added case S1. The first transistor cut was then read and run at the
locked corners and at crossings outside them (R10 to R13), and the revised
plan was read once more (R14 to R18). Cases found while repairing these are
entered as B1 and L1, and those found while building the model and
the flow as M1 and F1. The design that first ended in SIGNOFF PASS was read
once more as netlists, layout script, model and benches, with the disputed
cases rerun (R19 to R26). The table gives the failing case, its severity, the
fix and the bench or run that covers it. Every covering bench is built and
runs in CI.

Two later readings of the plan added R27 to R43: the spinning-current mode
(R27 to R32), the drawn converter (R34 to R41), and cases of the repaired
generator and its benches (R33, R42, R43). R20 to R23, R33, R42 and R43 are
repaired below. The row supply that R21 asked for still misses at fast,
where the preamp's own supply term remains, and it stands in
signoff/pending. R27 to R32 and R34 to R41 belong to parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At full scale the pair sees V_H/(2 n U_T) up to 0.41 at -40 C, so a
       slope over 150 mT reads -2.0 % at -40 C and +1.75 % at 125 C with an
       exact tail current.
     - serious
     - Sensitivity is the slope over plus and minus 75 mT, the tail target
       comes from the sized pair's simulated slope, the full-scale slope is
       printed and the model carries the same tanh.
     - drift bench (row drift), model_drift bench (row model_drift), whose
       model slope is taken over the same five fields
   * - R2
     - The gain formula omits moderate inversion and output resistance, so the
       transistors read 3 to 6 % low at 125 C and the hot knee would be sized
       20 to 45 % short.
     - serious
     - Inversion coefficient under 0.03 at 125 C, Early voltage of 20 V or
       more, tail target from simulation.
     - drift bench (rows drift and drift_fullscale, printed pair_ic_125c),
       model_drift bench (row model_drift)
   * - R3
     - A knee set by a MOS threshold moves the sensitivity by -5.5 % or +9.5 %
       at the slow and fast corners.
     - serious
     - Every knee current is a PTAT voltage across res_high_po against a
       bipolar Vbe, divided by res_high_po, with 60 mV or more of emitter
       degeneration.
     - drift row at slow and fast, and the drift bench in the crossing record
   * - R4
     - One millivolt of A1 offset moves the sensitivity by about 1 % at
       125 C, and an NMOS pair keeps only 0.15 V for its tail at ss, 1.62 V,
       125 C.
     - serious
     - A1 with 70 dB or more of gain, input devices of 300 um2 or more, an
       NMOS pair.
     - stability bench (prints a1_offset_mv and tail_vds_v), the crossing
       record and the stretch row drift_mismatch over 10 samples at tt
   * - R5
     - An offset word taken at 27 C leaves about 2.3 LSB at 125 C for a
       preamp offset of 0.3 mV.
     - serious
     - The model prints the stale offset, and the datasheet asks for a new
       enable after a large temperature change.
     - offset bench, printed stale_lsb
   * - R6
     - A supply ramp with EN high leaves the sequencer and the bias enable in
       a random state.
     - serious
     - EN low resets every register asynchronously, released through a
       two-flop synchroniser, every state decodes back to reset, and EN must
       be low while VDD ramps.
     - startup bench (supply ramp with EN low, then high), logic bench
       (row logic_reset, every register started at X)
   * - R7
     - Two tracking clocks give 5.2 time constants at slow against the 7.6
       that 11 bits need.
     - minor
     - Tracking runs from the write clock, 1.25 us, 8.7 time constants.
     - top bench, whose codes are read right after each field step, and the
       settle bench (R11)
   * - R8
     - Logic in d_cosim draws no current, so the power row cannot see the
       sequencer.
     - minor
     - The flow's power estimate of the sequencer is printed beside the
       transistor figure, and the output mirrors run at a quarter of ITAIL.
     - top bench (power row), flow bench (printed power_uw, added in the
       datasheet)
   * - R9
     - With switching between VREF and VSS, 512 units a side step by
       0.98 mV, which is 9 bits.
     - serious
     - Monotonic switching from VSS up to VREF, one group of the lower side
       a bit.
     - top bench (row function_tt), whose codes at plus and minus half scale
       read half the span if the step is wrong
   * - S1
     - A tail trimmed for zero drift over plus and minus 75 mT reads -2.5 % at
       -40 C over the full 150 mT, because the tanh compression is larger
       there, while the printed full-scale figure gates nothing.
     - serious
     - The tail target lies between the slopes of the two spans, and the
       project row drift_fullscale holds sens_error_fullscale_pct to 2 %.
     - drift bench (rows drift and drift_fullscale)
   * - R10
     - At fs, 1.98 V, -40 C the start-up node SU stayed at 1.12 V, because the
       pull-up MSP grows with (VDD - V_T)^2 while the sense device MSN sank a
       fixed 1.1 uA. A1's loop gain fell to 9.9 dB, its offset rose to
       0.77 mV and the channel read +225 and -226 at plus and minus 75 mT.
     - serious
     - MSN is four units, a 1:1 copy of MNB, with its gate on NBF, so it
       sinks 1.63 uA or more against a worst pull-up of 0.96 uA. SU stays
       at or below 35.8 mV at every crossing.
     - stability bench, project rows startup_release (SU at most 50 mV) and
       a1_gain (70 dB) over 1.62 and 1.98 V and -40 and 125 C at every
       locked corner, planted fault bias_startup_pullup, crossing record
   * - R11
     - At the slow corner the preamp output was 1.1 % short at the sampling
       instant after a 150 mT step, and at ff, 1.62 V, 125 C with high
       passives the channel read +251, -250 and -2.
     - serious
     - Tracking was found to be set by the plate and the series switches
       charging the pair's gates as much as by the loads. The pair is four
       halves of 2 x 750/3 um, the tail 1:8 from units of 120/3 um, the
       loads two segments of 26.6 um a side and the input switches 40 um
       wide.
     - settle bench, project row settle (0.5 LSB at the sampling instant),
       crossing record
   * - R12
     - The locked corners never combine high supply with cold or a skewed
       process, and R10 appears only at fs.
     - serious
     - The crossings include sf and fs at both supply and both temperature
       ends.
     - crossing record (doc/crossings.rst)
   * - R13
     - The nine-point range figure read 0.43 % at tt where a 5 C sweep
       peaked at 0.53 % (105 C).
     - minor
     - The range figure sweeps -40 to 125 C in 5 C steps over plus and minus
       75 mT, in a bench of its own because the extracted core makes each
       point slow.
     - drift_range bench (stretch row drift_range, tt)
   * - R14
     - Model parameters taken at 27 C alone cannot reach 0.5 % at 125 C.
     - serious
     - n and I_spec fitted at each temperature, and the preamp's own tail
       current.
     - model_drift bench (row model_drift), which fits n and I_spec from a
       gm/I_D sweep of one pair device at each of nine temperatures
   * - R15
     - Halving R_L and doubling the tail with the same pair doubles its
       inversion coefficient, so A falls about 7 % and the drift moves
       -2.4 % at 125 C.
     - serious
     - The pair was widened with the tail. The shorter pair (L = 3) lost
       output resistance, so the tail units are L = 3 too, and the drift was
       re-taken on the resized preamp.
     - drift bench (rows drift and drift_fullscale), top bench (function rows)
   * - R16
     - A settle bench that starts with the DAC already tracking never sees the
       bottom-plate recharge at the start of a real track.
     - serious
     - The settle bench ends a conversion at the negative full-scale code,
       restarts tracking at the write clock through the kit buffers with the
       sequencer's timing and a field step to +150 mT, and reads the output
       where the top-plate control starts to rise.
     - settle bench (row settle), sndr bench (its error enters the model as
       a memory term)
   * - R17
     - A comparator noise figure from a transient is zero in ngspice.
     - minor
     - The comparator input bench integrates the .noise of the input stage at
       its integration operating point over 1/(2 t_int), and finds the offset
       by transient bisection.
     - comparator and comparator_input benches, offset and sndr benches
   * - R18
     - One millivolt between the preamp's weak-inversion tail diode and sink
       moves the drift by about 0.8 %.
     - serious
     - The tail mirror is a diode unit and eight sink units, each its own
       instance, drawn in one row as sinks, diode, sinks with dummies at
       both ends.
     - drawn core (signoff/core.toml), stretch row drift_mismatch over 10
       samples at tt
   * - B1
     - With EN low the generator held a powered state (PG at 0.36 V, 247 uA
       out of IBIAS) at tt, 1.98 V, -40 C, and the enable case then did not
       settle. The first cut holds it too when its operating point starts
       there.
     - serious
     - MXNBF grounds NBF while EN is low, so A1's tail and output sink are
       off and the power-down switches win.
     - operating points with EN low started in the powered state by
       .nodeset at tt, fs and ff (once, outside CI), startup bench
   * - L1
     - The kit's res_high_po model adds a head of about 520 Ohm to each
       segment, so a layout of 25 um segments read 1.08 % and 1.93 % of
       drift on the extracted core against 0.41 % and 0.45 % on the
       schematic.
     - serious
     - Segments of up to 130 um, which keep every resistor 0.6 to 0.9 %
       high, alike for the loads and the generator.
     - drift bench on the extracted core (row drift)
   * - M1
     - At ff and -20 C every DC method failed and ngspice fell back to its
       transient op, whose 10 us ramp left the tail 3.1 % high while IBIAS
       moved by only 17 uV, inside the drift scripts' guard.
     - minor
     - The model's decks carry a nodeset on IBIAS, and the model's scripts
       fail any run whose operating point came from the transient fallback.
     - model_drift and sndr benches
   * - F1
     - The hold check of the strobe gate (STROBE = compare and not CLK)
       compared the wrong clock edges, and a multicycle that mended it was
       dropped by the flow when it read its own SDC back.
     - minor
     - The gate check constrains CLK at the gate with a setup data check
       against COMPARE, which OpenSTA pairs on the same edge.
     - flow bench (rows setup_slack and hold_slack)
   * - R19
     - The stability bench broke the CTAT loop at RLOOPC (PCA to PC), but CC
       ran from PCA to RCT, so one path of the loop stayed closed. Broken at
       MC1's gate the loop had 43.0 deg at tt and 36.4 deg at fast where the
       bench printed 60.8 and 47.2 deg, and a 20 nA step into RCT overshot by
       20 and 26 %.
     - serious
     - RLOOPC lies in series with MC1's gate (RCT to RCTG), which every path
       of the loop passes, PCA and PC are one net, and CC is 0.8 pF. The bench
       prints each loop's closed-loop step overshoot beside its margin.
     - stability bench (row stability, printed overshoot_ctat_pct and
       overshoot_core_pct), the crossing record, planted fault
       bias_ctat_compensation
   * - R20
     - A1 read 67.5 dB of loop gain at fs and 125 C, at both supplies, against
       the 70 dB of row a1_gain. Its lvt PMOS loads (8/4 um) sat at 0.27 V of
       V_DS against 0.16 V of V_DSAT, A2's loads at 0.19 V, and A2's tail MC5
       was in triode at 125 C.
     - moderate
     - A1's loads are 16/12 um with A1's output stage at their W/L, A2's
       loads 6/12 um and its pair 16/4 um, so MC5 saturates when hot. Nulling
       resistors RZA and RZC in series with CA and CC restore both margins.
       In the kit's models a length above 8 um adds no output resistance, so
       the gain comes from the loads' V_DS and area (doc/notes/bias_a1_gain_fs_hot.rst).
       A1 reads 79.6 dB at fast and at least 75.6 dB at every crossing.
     - stability bench (rows a1_gain and stability), the crossing record
   * - R21
     - From 1.62 to 1.98 V the preamp slope moved by 2.3 % (tt), 3.2 % (slow)
       and 2.4 % (fast), because IBIAS rose 3.4 % through channel-length
       modulation in MNA, in MPB against MPCA, in MPO against MPS, and in MPK
       at ff and 125 C. No bench moved the supply.
     - moderate
     - Every PMOS mirror of PG and PC and the output mirror run through
       cascodes on one gate PCAS, and MNA and the cold pair drain into NAC,
       which the folded cascode MNAC holds. The generator's own IBIAS now
       moves by under 0.1 %. The preamp's pair still adds its own term when
       hot, so the row reads 0.25 % at tt, 0.29 % at slow and 1.03 % at fast
       and stays listed with three recorded attempts (doc/notes/preamp_supply.rst).
     - supply bench (row supply, pending at fast), the crossing record
   * - R22
     - Ten drift samples at tt read 0.41 to 1.92 % on the extracted core and
       0.20 to 2.15 % on the schematic, so a few percent of parts would miss
       2 %.
     - serious
     - Mismatch was run on one device group at a time. The lvt PMOS mirror
       units (8/4 um, 1.9 mV of sigma V_T) carried 61 to 68 % of the variance,
       the CTAT mirrors 12 to 14 %, the NB sinks 5 to 11 %, and A1 about 1 %
       (doc/notes/drift_mismatch_terms.rst). The PMOS mirror units are now
       16/12 um, the NB and NBF sinks 4/16 um and the output mirror 24/12 um,
       with every ratio kept. drift_mismatch is a binding row over the ten
       samples that CI runs.
     - drift bench (row drift_mismatch), the 30-sample record in the
       datasheet
   * - R23
     - MPB ended the mirror row with no dummy, 6.44 um from MPC's centroid,
       MPNB and MPK sat 4.29 um off the MP1 and MP2 centroid, MPS and MPO were
       24.9 um apart, and the NB and NBF sink rows were off-centre.
     - moderate
     - Every ratio row is written as an explicit table of columns,
       mirror-symmetric with dummies in the row at both ends, and the
       spines as a table of net and x. The mirror and output rows are pairs of
       equal rows, one finger of each unit in each row. The script prints
       every group's centroid, and every group of a row shares one to 5 nm
       (doc/notes/layout_mirror_symmetry.rst).
     - printed centroids in build/gds/magic.log, DRC and LVS in
       signoff/core.toml, planted fault layout_pnp_emitter
   * - R33
     - The NB sink row held MNA x 11, MNB x 4, MKT x 2 and MC5 x 1, two
       groups of odd count in one row.
     - minor
     - MC5 sits in the CTAT pair's row, and MNA's odd unit is the centre
       finger of a diffusion of three MNA fingers at the row's centre,
       because one shared diffusion cannot be symmetric about an odd finger.
     - printed centroids, LVS
   * - R42
     - Thirty drift samples on the extracted core read 0.21 to 2.81 % at tt
       and 0.16 to 2.73 % at fast, with samples 18 and 29 above 2 % at both,
       mean near 1.0 % and sigma near 0.6 %.
     - serious
     - The sizes of R22. Thirty samples on the extracted core now read 0.05
       to 1.42 % at tt (mean 0.69 %, sigma 0.33 %) and 0.08 to 1.57 % at fast
       (mean 0.76 %, sigma 0.35 %), every sample converged.
     - the 30-sample record in the datasheet (outside CI), row
       drift_mismatch in CI
   * - R43
     - At fast, mismatch sample 8 failed every -40 C point of the drift bench
       in ngspice's HSPICE-compatible mode, because the deck hinted only
       IBIAS and each op starts afresh from the nodeset.
     - moderate
     - The drift decks hold every node of the bias core near its nominal
       solution, with the PMOS side written against the supply, the plate's
       sense nodes and the folded cascode's node NAC; the stability deck holds
       the same nodes (doc/notes/drift_nodeset.rst, doc/notes/bias_op_hints.rst).
     - 30 samples at tt and at fast, all converged
   * - R24
     - The fit of n and I_spec at each temperature was held through the
       simulated gm/I_D point of the pair, so the model's gm was the simulated
       one and model_drift could only see r_o, R_L and compression.
     - moderate
     - The fit runs over the sweep window without an anchor, and the bench
       prints the law's own gm/I_D error against the device beside
       error_pct.
     - model_drift bench (row model_drift, printed gm_id_error_pct)
   * - R25
     - The top transient took about 20 minutes a corner on the extracted core
       against its 30-minute limit, and a clean clone on a busy machine timed
       out at tt and slow.
     - serious
     - Magic's extraction gives each finger a device (671 in the top deck).
       tools/merge_fingers.py merges fingers that share every terminal,
       model, L and W into one device with m and mult equal to the finger
       count, which keeps the sigma of the whole gate area. The deck falls to
       248 devices, and the top transient took 5.7 to 6.7 minutes a corner
       in the whole run of ea59f8f with every core busy, which ended in
       12.3 minutes.
     - run times of the whole sign-off (README), signoff's match of the
       merged netlists against the schematics
   * - R26
     - Smaller cases. The SNDR model's held noise was taken in calibration
       mode with a silent plate (159.7 against 174.3 uV). Three DC decks
       accepted ngspice's transient operating point. The flow's slow library
       was hot, although the cold one is slower at 1.60 V. The reset
       testbench's comment promised three codes and it ran two. The pair's
       channels shared one track order, so OUTP coupled 24 fF to GP and OUTN
       under 1 fF to GN. The pnp array reached VSS through one li1 path.
       ``make test`` failed without PDK_ROOT.
     - minor
     - Held noise in run mode with the plate's arms. A nodeset on IBIAS in
       every deck whose figure rests on an operating point, the transient
       fallback switched off, and every post script and model run that reads
       a log fails on "Transient op started". The flow times ss_n40C_1v60 as
       well. The reset test runs to three codes. Mirrored track orders on the
       pair rows (9.5 and 9.6 fF). A metal1 ring mesh with VSS drops around
       the pnp array. The Makefile defaults the kit's folders and names a
       missing kit.
     - sndr, offset, drift, drift_range, stability, top, logic and flow
       benches, LVS in signoff/core.toml, ``make test`` in a fresh shell
