Low A1 loop gain at fs and 125 C
================================

The crossing runs of the stability bench read A1's loop gain at 10 Hz as 67.5
dB at fs and 125 C, at both 1.62 and 1.98 V, against 74.2 dB or more at every
other crossing corner and at the locked corners. The plan asks for at least 70
dB. At the same corner A1's systematic offset is 0.25 mV and its tail V_DS is
0.145 V, against 4 U_T = 0.137 V. The project row a1_gain holds 70 dB at the
locked corners, where the lowest value is 74.8 dB (fast, 125 C), so it misses
only at these crossings.

The tail headroom is not the cause. With the tail MA5 cut to one unit and the
output sink MA7 to three, to keep the output stage at the density of the
loads, the tail V_DS at fs, 1.62 V, 125 C rose to 0.172 V and the offset fell
to 0.14 mV, but the loop gain stayed at 66.6 dB. That trial was not kept. The
cause is open, and A1 at fs and 125 C is listed with its figures.
