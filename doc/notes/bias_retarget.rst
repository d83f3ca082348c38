Temperature shape retargeted to the sized preamp
================================================

The first bias generator followed the tail-current table of the plan, and the
drift bench at tt then read a sensitivity error of 4.56% at -40 C over the
75 mT span and 5.38% over the full 150 mT span. The table came from the ideal
gain formula. The sized preamp works in moderate inversion, compresses at full
scale and mirrors IBIAS into its tail with a ratio that moves with
temperature, so a flat sensitivity needs a flatter cold end. The plain
IBIAS(T)/IBIAS(27 C) ratio must be 0.805 at -40 C instead of 0.761, and
1.663 instead of 1.671 at 125 C.

The six resistors were refitted against the drift bench itself, with IBIAS
held at 10 uA at 27 C and the knee degeneration kept above 60 mV at -40 C and
100 mV at 125 C. Every mirror ratio is unchanged. The new lengths are given in
the table below.

==========  ============  ===========  =====================
Resistor    Old L (um)    New L (um)   Sets
==========  ============  ===========  =====================
RP          22.58         24.30        I_P and IBIAS
RC          394.4         520.21       b
RK1         335.0         376.75       cold knee
RK2         426.7         467.71       hot knee
RE          182.5         166.18       hot knee size
RS          398.3         270.9        cold knee size
==========  ============  ===========  =====================

The larger RC lowers b I_C / a I_P at 27 C from 0.28 to 0.23. The cold knee
degeneration falls to 74 mV at -40 C and the hot knee degeneration is 108 mV
at 125 C. The drift bench at tt now reads 0.41% over 75 mT, 0.45% over
150 mT and 0.43% over the nine temperatures. The two spans need tails about
0.8% apart at -40 and 125 C, so neither figure can go much below 0.42%.

The stability and startup benches now load IBIAS with a diode of the preamp's
reference size (W=160 L=4 nf=16), which brings IBIAS at 27 C to 10.00 uA.
