CTAT loop margin overstated by its break
========================================

The stability bench read 60.8 deg at tt and 47.2 deg at the fast corner for
the CTAT loop of bethall_bias on the extracted core. Injected at the gate of
MC1, A2's input, the same loop had 43.0 deg at 2.52 MHz at tt and 36.4 deg
at fast, and a closed-loop current step of 20 nA into RCT overshot by 20%
at tt, which agrees with the lower figures.

The loop was broken at RLOOPC, between A2's output PCA and the mirror gates
PC. The Miller capacitor CC ran from PCA to RCT, so the signal returned from
RCT to A2's output through CC without passing the break, and the bench
measured a loop with one of its paths closed.

RLOOPC now lies in series with MC1's gate, between RCT and a new net RCTG
that drives that gate alone, so it carries no DC current and every path of
the loop passes it. PCA and PC are one net. A1's break RLOOPA already fed
only the gates on PG. The extracted wiring that still couples other nets of
each loop into PG or RCTG, 51 fF in all, moves either margin by about 0.2
deg. CC was raised from 0.2 to 0.8 pF, one 20 x 20 um unit, which gives the
CTAT loop 64.3 deg at tt, 71.1 deg at slow and 57.2 deg at fast, and at
least 58.8 deg at the crossing corners.

The bench also prints the overshoot of a 20 nA step into RCT for the CTAT
loop and into VA for A1's loop, a check of each margin that does not rest on
the break. The CTAT loop's step overshoots by 10.5% at tt and 13.9% at fast,
against 21.7% and 27.3% with the old 0.2 pF.
