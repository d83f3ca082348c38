Start-up that held on at high supply and cold
=============================================

In the first cut the start-up node SU was pulled up by MSP (pfet_01v8, W=0.42,
L=20, gate at ENB) and pulled down by MSN, two units on NB that sink half the
NB current. The pull-up current grows with (VDD - V_T) squared and is largest
when cold, while the NB current is PTAT and smallest when cold. At 1.98 V and
-40 C the two were within a few percent of each other at every corner: MSP
carried 0.87 uA against 0.91 uA at tt, and SU read 130 mV at tt, 176 mV at
slow and 104 mV at fast. At fs the pull-up won, SU stayed at 1.12 V, MSK kept
pulling PG, A1's loop gain fell to 9.9 dB, its offset rose to 0.77 mV and the
startup bench never settled. With the first cut's sense device the startup
bench's enable case also failed at fast, 1.98 V and -40 C.

MSN is now four units, a 1:1 copy of MNB, and its gate is on NBF instead of
NB. The worst pull-up is 0.96 uA (fast and fs at 1.98 V and -40 C) against
1.63 uA or more of sink, so SU stays at or below 36 mV at the twelve crossing
corners and 31 mV at the locked corners with both supply and temperature ends
(stability bench, schematic). With its gate on NBF, SU falls only once the
start-up has charged CF through MSF, so A1's tail and output sink are close to
their final bias when the kick stops.

A first repair with eight units on NBF gave a wider margin but let go while
NBF was still about 100 mV low at 125 C. The core current then dipped to a few
microamps until NBF recovered through RF, and settling at slow, 1.62 V, 125 C
grew from 15.5 us to 17.0 us. With four units on NBF it is 14.9 us (startup
bench, schematic).

The project row startup_release holds SU under 50 mV at every locked corner at
1.62 and 1.98 V and at -40 and 125 C. A current step into SU at tt puts 50 mV
at a pull-up of about 65% of the sink at -40 C and 40% at 125 C.
