Preamp gain 19% low at R_L of 20.6 kOhm
=======================================

With 2 x 20 uA and loads of 20.6 kOhm the first pair (W = 630, L = 0.5)
gave a gain of 9.0 at 27 C instead of 11.36. The gain formula assumes
n = 1.4 and deep weak inversion. The kit's nfet_01v8 reaches a gm/ID
plateau of 28.3 /V at 27 C (n = 1.37), the pair sits near an inversion
coefficient of 0.15 at practical sizes, so gm/ID is about 25 /V, and r_o
takes another 7% at L = 0.5.

The loads are now four res_high_po segments of W = 1.41, L = 26.1 in series
(25.2 kOhm), which gives 11.36 at 27 C with IBIAS of 10 uA. The output
common mode is therefore VDD - 0.49 V at 27 C and VDD - 0.87 V at 125 C,
against VDD - 0.41 V and VDD - 0.73 V in the plan.
