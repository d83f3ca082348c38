Slope at 125 C depended on the supply
=====================================

With the pair at L = 1 or 2 the slope at 125 C, relative to 27 C, moved by
-1.3% between 1.8 V and 1.62 V, and by -0.8% at ss and 1.62 V against tt
and 1.8 V. At 125 C and 1.62 V the outputs sit near 0.69 V and the pair has
only 0.4 V of V_DS. Its output conductance, set mostly by DIBL, rises there
and loads the 25 kOhm loads.

The pair is now W = 2 x 1000, L = 4, which cuts the ss, 1.62 V shift to
-0.44% and the ff, 1.98 V shift to +0.08% in a scratch run with an ideal
tail. An Early voltage of 20 V and an inversion coefficient under 0.03 at
125 C were not reached together: at L = 4 V_A is about 10 V and the
printed inversion coefficient at 125 C is 0.16, because the kit's gm/ID
keeps falling slowly well below the usual weak-inversion current density.
