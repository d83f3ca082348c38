Drift decks accepted a transient operating point
================================================

At ff, 1.98 V and -20 C every field point of drift_range fell back to
ngspice's transient op, which moved the slope there by 0.04 %, and no deck
outside the model's scripts noticed. The drift decks said that each field
point starts from the last one, but an op in a control loop starts afresh
and can fall back in the same way.

The drift, drift_range, noise, core_gain, settle and preamp_offset decks now
hold IBIAS with ".nodeset v(ibias)=0.55", comparator_input starts its output
latch from a defined state, and every one of them switches the transient op
off with "optran 1 1 1 0 10u 0", so an op that does not converge is an
ngspice error that voids the run. The drift post script also reads the
deck's log and fails it on "Transient op started", and so does every block
simulation of the model.

With the fallback off, drift_range at fast stopped with eight field points
from -30 to -25 C whose op did not converge by Newton, gmin stepping or
source stepping, with or without the nodeset. A nodeset of 0.57 to 0.60 V,
more gmin or source steps, itl1 = 500 and a fresh deck at -25 C all failed
in the same way. The deck now sets gmin to 1e-11 S, with which every point
converges without the fallback. The output moves by 0.006 %, and the range
figure reads 0.640 % at tt (0.641 % before) and 0.700 % at fast, worst at
125 C as before.

The first whole run after the CTAT loop's new compensation and the merged
core failed model_drift at fast, where every field point of the -20 C sweep
fell back in the same way. The nodeset and the gmin of 1e-11 S now sit in
benches/drift_bench.spice, which drift, drift_range, model_drift and
preamp_op share, and model_drift converges there (error_pct 0.037 % at
fast). The drift figure at fast moved from 0.699 to 0.701 %.
