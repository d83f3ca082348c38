nfet_01v8 wider than 1010 um has no model bin
=============================================

A pair device of W = 1260, nf = 20 failed with "could not find a valid
modelname". ngspice picks the nfet_01v8 bin from the instance's total W,
and the widest bins end at 1010 um whatever nf is.

Each pair device is W = 1000, nf = 20, mult = 2. The copies share one
mismatch draw, which is right within one side of the pair, and the two
sides stay separate instances.
