Standard-threshold input pair was too slow at high common mode
==============================================================

With a pfet_01v8 input pair (W = 10, L = 0.5) the comparator decided in
about 3 ns at a 0.5 V input common mode but had not decided after 40 ns at
0.86 V (tt, 1.8 V). The long standard-threshold PMOS needs about 0.95 V of
source-gate voltage for 1 uA at tt and more at ss and -40 C, while the tail
node can rise only to VDD, so at 0.86 V the pair sat in deep subthreshold.

The input pair is now pfet_01v8_lvt, which carries about 150 uA at 0.9 V in
the same size. The top-plate common mode reaches 0.86 V only when hot, where
the threshold is lowest, but the supply may then be 1.62 V.
