Tail mirror ratio moved with temperature
========================================

A sink of W = 40, L = 1 (reference) and 4 x the same (tail) delivered only
0.92 to 0.97 of 4 x IBIAS, and the ratio changed by 5% from -40 to 125 C.
The reference runs at V_DS = V_GS, near 0.55 V, while the tail has only
0.18 to 0.3 V.

The sink is now W = 160, L = 4 in both devices (1:4 by mult). Its ratio is
0.949 at -40 C, 0.968 at 27 C and 0.982 at 125 C at tt. The remaining
change is systematic and is folded into the IBIAS target, which is the tail
target divided by this ratio.
