Numerical offset in the comparator benches
==========================================

The first comparator benches ran with reltol of 1e-4 or the default 1e-3.
The offset search on a bare comparator then found an edge 0.1 mV from zero
at tt with no mismatch, and moved by only 0.55 mV when a 1 mV source was put
in series with INP. The decision-time bench at ff, 1.62 V, 125 C and at
sf, 1.62 V answered a +0.25 LSB residue (0.12 mV) with the wrong side, so
the measure of the winning node found no edge.

The time-step error of the integration phase acts as an input offset of
about 0.1 mV. Both comparator benches now run with reltol of 1e-5. The
offset search then reads 0.0003 mV with no mismatch and 1.0001 mV with the
1 mV source, and the run time stays near 5 and 10 s at tt.
