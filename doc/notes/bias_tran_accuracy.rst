Integration error in the startup bench
======================================

In the first startup runs the copy that saw the supply ramp ended at
9.54 uA, against 10.00 uA for the copy enabled with the supply on, although
every internal node of both copies agreed to within 0.02 mV. The result
changed with reltol, so it was charge error of the MOS models under the
default trapezoidal integration, not a second operating point. The bench now
sets reltol=1e-4 and method=gear, and both copies end at 10.001 uA. The bench
also fails a copy that still drifts by more than 0.1% over its last 10 us.
