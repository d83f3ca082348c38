Low A1 loop gain at fs and 125 C
================================

The crossing runs of the stability bench read A1's loop gain at 10 Hz as 67.5
dB at fs and 125 C, at both 1.62 and 1.98 V, against 74.2 dB or more at every
other crossing corner and at the locked corners. The plan asks for at least 70
dB. At the same corner A1's systematic offset was 0.25 mV and its tail V_DS
0.145 V, against 4 U_T = 0.137 V. The project row a1_gain held 70 dB at the
locked corners, where the lowest value was 74.8 dB (fast, 125 C), so it
missed only at these crossings.

1. Cause
--------

The tail headroom is not the cause. With the tail MA5 cut to one unit and the
output sink MA7 to three, the tail V_DS at fs, 1.62 V, 125 C rose to 0.172 V
and the offset fell to 0.14 mV, but the loop gain stayed at 66.6 dB. That
trial was not kept.

The first stage's output resistance is the cause (review R20). The loads MA3
and MA4 were pfet_01v8_lvt of 8/4 um. At fs the kit's lvt PMOS threshold is
at its lowest, so the diode MA3 runs at a V_SD only about 0.1 V above its
V_DSAT, and at L = 4 the kit gives such a device an Early voltage of 3 to
4 V. A1's first-stage gain is gm of the pair times the loads' r_o in
parallel with the pair's, so the loads set it.

2. Fix
------

The loads are now 16/12 um in two fingers (W/L 1.33, as MA6, so the output
stage keeps its current density and A1 no systematic offset). The operating
points at fs, 1.62 V and 125 C (stability bench, schematic) are given below,
with the old loads put back into the same netlist for comparison.

======================  =========  ===========  =============  ===========
Load                    Device     V_SD (V)     V_DSAT (V)     V_A (V)
======================  =========  ===========  =============  ===========
8/4 (old)               MA3        0.263        0.158          3.6
8/4 (old)               MA4        0.331        0.158          8.0
16/12 in two fingers    MA3        0.319        0.185          10.7
16/12 in two fingers    MA4        0.330        0.185          12.4
======================  =========  ===========  =============  ===========

V_DSAT is the kit model's figure and V_A is I_D / g_ds at the operating
point. The A1 row then reads as follows at the fs crossings (stability bench,
schematic, with the compensation of doc/notes/bias_recompensation.rst).

===================  ==================  =====================
Corner               loop_gain_core_db   Old loads in the same
                     (dB)                netlist (dB)
===================  ==================  =====================
fs, 1.62 V, 125 C    75.7                73.9
fs, 1.98 V, 125 C    75.7                --
fs, 1.62 V, -40 C    79.8                --
fs, 1.98 V, -40 C    80.0                --
===================  ==================  =====================

The old loads in today's netlist read 73.9 dB, not 67.5 dB, because the
larger PTAT mirrors and their cascodes raise the core's share of the loop
gain too, and they leave 1.0 mV of systematic offset there, against 0.10 mV
with the new loads. The lowest figure of the row over the locked corners, their
supply and temperature ends and every crossing is 75.7 dB, at fs and
125 C.

The tail MA5 still sits at 0.145 V of V_DS at fs, 1.62 V and 125 C, about
4 U_T, and A2's tail MC5 at 0.176 V. Neither limits the gain.
