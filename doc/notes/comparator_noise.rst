Comparator noise estimate above 0.25 LSB
========================================

The first comparator had a 4/0.15 tail switch, a 10/0.5 input pair and
6 x 6 um INT capacitors. The switch let about 300 uA flow during evaluation,
so the pair ran in strong inversion with gm/ID near 3 and integrated for
under 1 ns. The estimated input-referred noise was about 230 uV rms at tt
against the 122 uV target.

The estimate uses the integration phase only. Each input device adds white
drain noise of 4kT gamma gm, integrated on the INT nodes, so the input
noise is 4kT gamma divided by the integral of gm over time. That integral is
taken from a transient as the integrated difference of the two drain
currents for a known 0.122 mV input, from the clock edge until the latch
nodes reach 0.3 V, with gamma taken as 1.

The tail is now a pfet_01v8_lvt of W = 2 and L = 1, which holds the peak
current near 80 uA, the pair is 30/0.5, and each INT node carries a 10 x 10
um MIM capacitor. The estimate is then 102 uV at tt, 71 uV at ss and -40 C,
110 uV at ss, 125 C and 1.62 V, and 129 uV at ff, 125 C and 1.98 V. The
ff and 125 C case stays above the 122 uV target with gamma taken as 1. The
decision time for 0.122 mV rises to 8 ns at tt and 17 ns at ss, 125 C and
1.62 V.
