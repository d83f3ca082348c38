Positive loop through the bias of op-amp A1
===========================================

With the output stage sink of A1 biased directly from NB, the core loop showed
a phase margin of -57 degrees at tt and a unity-gain frequency that barely
moved when the Miller capacitor was made four times larger. NB is a mirror of
PG, so a fall of PG raised the sink current of A1, which pulled PG further
down. This local positive loop crossed unity near 1 MHz, above the intended
crossing of the main loop. The tail and output sink of A1 are now fed from
NBF, which is NB through a 460 kOhm and 4 pF low-pass filter (RF, CF). With
the Miller capacitor at 3.2 pF and six units in the output stage, the margin
is 63.5 degrees at tt.
