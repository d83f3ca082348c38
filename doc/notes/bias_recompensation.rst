Loops and resistors refitted to the cascoded generator
======================================================

The generator's last revision cascoded every mirror, lengthened the loads of
A1 and A2 and grew the mirror and sink units for matching (PMOS 16/12 in two
fingers, NMOS 4/16, output 24/12), with every ratio unchanged. It kept the
compensation and the six drift resistors of the design before it. Its
schematic then had 48.1 deg of phase margin at tt and 39.1 deg at fast
(CTAT loop, 125 C), 41.7 deg at fs, 1.62 V, 125 C, and step overshoots of
24 to 39 %. The drift bench read 0.276 % at tt over 75 mT and 0.575 % over
150 mT. Every figure here is from the schematic.

1. Loop compensation
--------------------

The fifteen PTAT mirror units on A1's output PG now have 192 um2 of gate
each, six times the old 32 um2, and the loop's phase showed a second pole
near 300 kHz, just above A1's crossing at 245 kHz. A1 and A2 are both two-stage loops with a
Miller capacitor and a nulling resistor in series. Each capacitor was raised
to lower the crossing and each resistor lengthened to put its zero near the
output pole. The loop breaks (RLOOPA and RLOOPC) and the second-stage
currents are unchanged. The new values are given in the table below.

=========  =====================  =====================
Device     Old                    New
=========  =====================  =====================
CA         2 x 28.25 um, 3.2 pF   3 x 28.25 um, 4.8 pF
RZA        150 um, 71.2 kOhm      200 um, 94.7 kOhm
CC         1 x 20 um, 0.8 pF      1 x 30 um, 1.8 pF
RZC        215 um, 101.8 kOhm     300 um, 141.8 kOhm
=========  =====================  =====================

CA and CC carry mult equal to m (an instance format in the schematic), so a
mismatch run draws the sigma of the whole area. Every resistor is
res_high_po of W = 0.69 um and its value is that of tt and 27 C.

The margins are given below (stability bench, loops broken at MC1's gate
and at PG, the worse of the two supply ends at each temperature).

==============================  ===============  ===============  =================
Corner                          A1 loop (deg)    CTAT loop (deg)  loop_gain_core_db
==============================  ===============  ===============  =================
tt, 1.8 V, 27 C                 70.6             76.8             82.0
tt, -40 and 125 C               69.8             68.7             80.9
slow                            81.7             90.8             80.8
slow, 125 C                     77.8             75.5             82.2
fast                            61.3             61.6             79.8
fast, -40 C                     64.5             74.8             80.6
Worst crossing (fs, 125 C)      66.9             65.5             75.7
==============================  ===============  ===============  =================

The lowest margin over the locked corners, their supply and temperature ends
and the twelve crossings is 60.9 deg (A1's loop at fast, 125 C, 1.62 V).
A1's loop gain at 10 Hz falls by about 1 dB with the larger CA, because the
dominant pole lies near 10 Hz, and the row a1_gain keeps 75.7 dB at its
worst.

The CTAT step overshoot stays at 15 to 25 % although its margin rose by
20 to 30 deg. The 20 nA step enters RCT, which couples to PC through RZC
and CC before the loop acts, so the step response holds a zero. The response
rises once to its peak within 0.4 us and falls monotonically to its final
value with no undershoot (tt), which is the shape of a well-damped loop and
not of ringing. A1's step overshoots by 13 to 25 % (16.8 % at tt) and
also falls monotonically from its peak. It rose from 10 % when RF was shortened (section 3),
because NBF then follows the PTAT current into A1's tail and output sink
faster, while A1's margin moved by under 1 deg.

2. Drift refit
--------------

The six resistors were refitted against the drift bench itself, with a
linearized fit of the 75 mT slope at 17 temperatures from -40 to 125 C,
IBIAS at 27 C and the two knee degenerations, and then a Newton step on the
judged ends. The 75 mT error is centred at -40 and 125 C, because the worst
of 30 mismatch samples rests on it. The two spans need tails about 0.8 %
apart at either end, so the 150 mT error then sits near 0.8 %, within the
2 % of its row. The new lengths are given below.

==========  ============  ===========  ===============  =====================
Resistor    Old L (um)    New L (um)   New R (kOhm)     Sets
==========  ============  ===========  ===============  =====================
RP          23.78         23.89        11.78            I_P and IBIAS
RC          541.45        562.75       265.6            b
RK1         816.87        816.11       384.9            cold knee
RK2         445.09        451.42       213.1            hot knee
RE          159.69        157.76       74.8             hot knee size
RS          253.29        296.17       140.0            cold knee size
==========  ============  ===========  ===============  =====================

The drift benches read as follows (schematic).

========  ==============  ==============  ===============  ==============  ==============
Corner    75 mT, -40 C    75 mT, 125 C    sens_error_pct   150 mT          IBIAS at the
          (%)             (%)             (%)              (%)             corner (uA)
========  ==============  ==============  ===============  ==============  ==============
tt        -0.001          -0.006          0.006            0.822           10.00 (27 C)
slow      +0.059          -0.667          0.667            0.772           7.16 (-40 C)
fast      -0.107          +0.166          0.166            0.984           19.34 (125 C)
========  ==============  ==============  ===============  ==============  ==============

The 5 C sweep (drift_range) reads 0.745 % at tt, worst at 110 C, where the
hot knee's curvature leaves a bump of about 0.7 % between 100 and 115 C.
A harder hot knee would flatten it but needs less emitter degeneration than
the 100 mV that the plan holds. The cold knee has 82.8 mV of degeneration at
-40 C and the hot knee 106.2 mV at 125 C (tt). At slow they are 83.5 and
105.1 mV, at fast 82.2 and 105.4 mV.

Thirty fixed-seed mismatch samples of the drift bench at tt (``signoff sim
signoff/bethall.toml drift --corner tt --schematic --samples 30``) all
converged and read the figures below.

========  ======  ======  ======  =======  ====================  ============
Figure    Min     Max     Mean    Sigma    Worst samples         First 10,
          (%)     (%)     (%)     (%)                            worst (%)
========  ======  ======  ======  =======  ====================  ============
75 mT     0.056   1.270   0.505   0.293    9 (1.270),            1.270
                                           14 (1.051),
                                           17 (0.869)
150 mT    0.240   1.881   0.989   0.450    14 (1.881)            --
========  ======  ======  ======  =======  ====================  ============

No sample reaches 1.5 % over 75 mT. The 150 mT figure is not judged over
mismatch, and sample 14 comes within 0.12 points of its 2 % limit.

3. Start-up at 125 C
--------------------

With the new compensation the startup bench took 24.7 us at ff, 1.62 V,
125 C with high passives, and the supply-ramp case never settled within the
bench's 0.1 % check there, against the 20 us of the row. IBIAS overshot to
17.2 uA and then crept to 14.5 uA with a time constant near 4 us. The
filter node NBF, which biases A1's tail MA5, its output sink MA7 and the
start-up sense MSN, charges through RF from below NB, and the 4/16 sink units
on that node (MA5, MA7, MSN, 768 um2 of gate) have four times the old area
beside CF's 4 pF. While NBF lags, A1
runs with a starved tail and an offset of a few millivolts, which the core
current follows. The old compensation gave 19.7 us there, so the larger
units had already taken most of the margin.

RF was shortened from 1000 um (471.5 kOhm) to 500 um (236.0 kOhm). The
startup bench then reads 11.0 us at tt, 13.2 us at slow and 9.3 us at fast,
and at most 15.9 us at the crossings (ff, 1.62 V, 125 C, high passives).
RF carries no DC current, so no DC figure moves. RF of 650 and 800 um gave
18.7 and 21.4 us there.

4. Still open
-------------

- The supply row fails at fast (1.005 %) and at every 125 C crossing, from
  the preamp's headroom (doc/notes/bias_supply_cascodes.rst).
- The supply bench has no figure at sf, -40 C, where one or two operating
  points fail at each supply end.
- The extracted core and the 30-sample run at fast wait for the redrawn
  layout.
