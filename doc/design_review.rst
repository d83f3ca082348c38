=============
Design review
=============

The plan was reviewed before design by readers who had only the specification,
the plan and the locked limits. Each finding below was shown with a concrete
case, and the plan was fixed before any circuit was drawn. A second reading of
the plan added case S1. The table gives the failing case, its severity, the fix
and the bench or run that covers it. Where the covering part is not built yet,
it is named and the part stands in signoff/pending.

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
     - drift bench (row drift), the model_drift row (not built yet)
   * - R2
     - The gain formula omits moderate inversion and output resistance, so the
       transistors read 3 to 6 % low at 125 C and the hot knee would be sized
       20 to 45 % short.
     - serious
     - Inversion coefficient under 0.03 at 125 C, Early voltage of 20 V or
       more, tail target from simulation.
     - drift bench (rows drift and drift_fullscale, printed pair_ic_125c),
       the model_drift row (not built yet)
   * - R3
     - A knee set by a MOS threshold moves the sensitivity by -5.5 % or +9.5 %
       at the slow and fast corners.
     - serious
     - Every knee current is a PTAT voltage across res_high_po against a
       bipolar Vbe, divided by res_high_po, with 60 mV or more of emitter
       degeneration.
     - drift row at slow and fast, and one drift run at the crossings (not
       run yet, listed)
   * - R4
     - One millivolt of A1 offset moves the sensitivity by about 1 % at
       125 C, and an NMOS pair keeps only 0.15 V for its tail at ss, 1.62 V,
       125 C.
     - serious
     - A1 with 70 dB or more of gain, input devices of 300 um2 or more, an
       NMOS pair.
     - stability bench (prints a1_offset_mv and tail_vds_v), the crossing run
       and the mismatch drift row (not built yet, listed)
   * - R5
     - An offset word taken at 27 C leaves about 2.3 LSB at 125 C for a
       preamp offset of 0.3 mV.
     - serious
     - The model prints the stale offset, and the datasheet asks for a new
       enable after a large temperature change.
     - offset bench, printed stale_lsb (not built yet, listed)
   * - R6
     - A supply ramp with EN high leaves the sequencer and the bias enable in
       a random state.
     - serious
     - EN low resets every register asynchronously, released through a
       two-flop synchroniser, every state decodes back to reset, and EN must
       be low while VDD ramps.
     - startup bench (supply ramp with EN low, then high), logic reset test
       (not built yet, listed)
   * - R7
     - Two tracking clocks give 5.2 time constants at slow against the 7.6
       that 11 bits need.
     - minor
     - Tracking runs from the write clock, 1.25 us, 8.7 time constants.
     - top bench, whose codes are read right after each field step; the sized
       preamp settles to about 1 % at slow, which stays open in
       signoff/pending (tracking_settling)
   * - R8
     - Logic in d_cosim draws no current, so the power row cannot see the
       sequencer.
     - minor
     - The flow's power estimate of the sequencer is printed beside the
       transistor figure, and the output mirrors run at a quarter of ITAIL.
     - top bench (power row), flow bench (not built yet, listed)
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
