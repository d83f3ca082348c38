Supply cascodes of the bias generator
=====================================

Review finding R21. Every PTAT and CTAT mirror of bethall_bias (MP1, MP2,
MPNB, MPK, MPH, MPC, MPB, MPNC) now drains through an lvt PMOS cascode on the
common gate PCAS, the output mirror MPS and MPO through MHS and MHO, and the
a I_P sink MNA through the NMOS cascode MNAC, so no mirror's drain follows
VDD.

1. Failing case
---------------

The preamp slope at one temperature rose by 2.3 % (tt, 27 C), 3.2 % (ss,
-40 C) and 2.4 % (ff, 125 C) from 1.62 to 1.98 V. IBIAS rose by 3.4 % while
the core current stayed flat. No bench moved VDD, so no row saw it.

2. Cause
--------

Channel-length modulation in three mirrors whose drain voltage followed the
supply: MNA, whose drain SUM moved from 0.835 to 1.193 V, MPB against MPCA,
and the MPS to MPO output mirror.

3. Fix
------

The cascodes above hold every mirror's drain at a voltage set by PCAS or
NCAS. The supply bench (benches/supply.sp) takes the least-squares slope over
plus and minus 75 mT at 1.62 and 1.98 V at the corner's own temperature, and
the project row supply holds the change to 0.5 %.

4. Figures
----------

The schematic reads as follows with the loops and resistors of
doc/notes/bias_recompensation.rst (supply bench, signed change from 1.62 to
1.98 V).

========  ===========  ================  ===================
Corner    Temperature  sens_supply_pct   Generator alone
          (C)          (%)               (%)
========  ===========  ================  ===================
tt        27           0.251             +0.021
slow      -40          0.288             -0.066
fast      125          1.005             +0.037
========  ===========  ================  ===================

The last column is the same deck with the preamp held at 1.98 V from its own
source while the generator, the controls and the DAC move from 1.62 to
1.98 V. The generator now moves the slope by under 0.07 % at every locked
corner, and IBIAS moves by -0.07 to +0.05 % between the supply ends at -40
and 125 C (stability bench, tt, slow and fast), so the rest is the preamp's
own.

At 125 C the preamp output sits at 0.74 V at 1.62 V (fast), against a common
mode of 0.75 V at the pair's gates, because the tail has risen to about 1.7 times
its 27 C value. The pair's output resistance then falls with the supply, and
the slope moves by 0.96 to 1.17 % at every 125 C crossing
(doc/crossings.rst corners, schematic):

============================  ================
Corner                        sens_supply_pct
============================  ================
ff, 1.62 V, 125 C             1.095
ff, res and cap high, 125 C   1.150
sf, 125 C                     1.166
fs, 125 C                     0.957
ss, -40 C                     0.256
ss, res and cap low, -40 C    0.215
fs, -40 C                     0.257
sf, -40 C                     no value
============================  ================

At sf and -40 C one or two of the deck's ten operating points fail at each
supply end (source stepping stalls near 0.7 V), and no hint set that was
tried made every one converge, so that corner has no figure. On the extracted
core all ten of them converged at sf and -40 C as well (0.27 %,
doc/crossings.rst). The row supply
fails at fast and at every 125 C crossing. Its cure lies in the preamp's
headroom at 125 C and 1.62 V (a lower R_L I_tail product or a cascoded pair),
which the generator cannot reach without moving the tail that the drift
needs.

A second finding came from the operating points. At fs, 1.62 V and 125 C
the SUM node sits at 1.198 V, so MHB (drain on SUM) and MHS have 38 and
70 mV of V_SD and leave saturation. MPB then sees 0.38 V of V_SD against
MPCA's 0.50 V. The term is inside the generator's figures above, because
SUM's level is held by MPS's own V_SG and does not follow VDD.
