Transient operating points at ff and -20 C
==========================================

The first model_drift run at the fast corner stopped at -20 C, because the
pair device at the pair's own voltages carried 3.1% less than its share of
the preamp's supply current. Newton, gmin stepping and source stepping had
all failed at that temperature, in the field sweep and in the preamp's
operating point alike, and ngspice had fallen back to its transient op. Its
10 us ramp left the bias capacitors charging, so the supply current read
78.4 uA against 75.9 uA at the true DC solution, and the zero-field output
was 2 uV off. IBIAS moved by only 17 uV, inside the 1 mV guard of the drift
scripts. KLU gave transient ops at tt instead, and itl1 = 2000 still left one
field point of five on the fallback.

The model_drift and preamp_op decks now carry ".nodeset v(ibias)=0.55". With
it every op at -20 C converged by dynamic gmin stepping in about a second,
and the points that converged before gave the same values. The scripts fail
any run whose log shows a transient op.
