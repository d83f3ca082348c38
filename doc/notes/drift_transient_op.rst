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
simulation of the model. The figures at tt, slow and fast are those of the
runs before the change.
