Settle figures lost across reset
================================

The first settle deck measured the sample in the transient, then ran
alterparam, reset and op for the settled reference, and printed empty
figures. The reset makes a new plot, and the measured vectors of the
transient are no longer in scope after it.

The sample is now kept in a string variable before the reset, and a failed
measure leaves a sentinel of 1000 V that fails the row.
