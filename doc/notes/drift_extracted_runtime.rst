Drift sweep too slow on the extracted core
==========================================

With both core cells extracted, the drift bench with its 5 C range took 9 to
11 minutes a corner, against about 3 minutes on the schematic. The
extraction lists every finger as a device of its own (411 in the preamp and
173 in the generator against 20 and 64 in the schematics), and the bench
takes one operating point a field point, 187 in all, because field sweeps
returned wrong bias states at fast (drift_dc_sweep_states.rst).

The judged temperatures (-40, 27 and 125 C over both spans) stay in the drift
bench, which takes 27 points and about 3.5 minutes a corner, also under
mismatch. The 5 C range moved to the drift_range bench, which CI runs at tt.
Its slow and fast runs are recorded in crossings.rst.
