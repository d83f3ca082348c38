PMOS mirror headroom in bethall_bias
====================================

The first bias generator drawn with pfet_01v8 mirrors (W=4, L=8, 1.25 uA a
unit) needed a source-gate voltage of 1.37 V at -40 C, which leaves under
0.3 V for the summing node and the hot and cold devices below it at 1.62 V.
Long standard-threshold PMOS devices in the kit have a high threshold, and it
rises further when cold. Every current mirror PMOS is now pfet_01v8_lvt
(W=8, L=4 a unit), which needs 0.68 V to 0.88 V at -40 C. The power-down
switches stay pfet_01v8, since they only ever see a full gate swing.
