Flow timed without the cold slow library
========================================

The flow timed the sequencer with ss_100C_1v60 as its slow library and
ff_n40C_1v95 as its fast one. At 1.60 V the cold library ss_n40C_1v60 is the
slower one for flop setup (0.36 against 0.28 ns), and the strobe gate check,
the flow's worst setup slack, had never been timed cold.

The flow now defines three corners, slow (ss_100C_1v60), cold
(ss_n40C_1v60) and fast (ff_n40C_1v95). Placement, clock tree and repair
work on all three, and the post script takes the worst setup and hold slack
over all of them and fails a report that lacks one. On the routed sequencer
the strobe gate check reads +0.83 ns hot, +0.90 ns cold and +0.15 ns fast,
so the fast corner still sets the worst setup slack. The worst hold slack
is +0.16 ns, also at fast.
