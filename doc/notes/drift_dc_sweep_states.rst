DC sweeps returned wrong bias states at the fast corner
=======================================================

With the 1:8 tail the drift bench read 34.9% at the fast corner, with a
sensitivity of 2.56 mV/mT at 27 C against 1.65 mV/mT. Most points of each
field sweep fell back to gmin and source stepping and some to a transient
operating point, and IBIAS came back at 0.46, 0.59 or 0.64 V instead of 0.54
to 0.58 V, sometimes changing between neighbouring field points. At -10 C the
positive fields read zero. The same deck with the first cut's 1:4 tail held
one state at every point. Iteration limits of 1000 held one state but took
about 10 s a point, and KLU, a larger gmin and rshunt did not help.

An op at each point, altered from the last one, held one state at every
temperature, with IBIAS moving by under 4 uV across the fields. The bench now
takes its points that way and writes IBIAS beside each one, and the post
script fails a temperature whose IBIAS moves by more than 1 mV. Why the bias
generator's operating point is so poorly conditioned at ff and 1.98 V is not
known yet.
