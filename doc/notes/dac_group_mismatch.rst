Binary groups draw one unit-sized mismatch
==========================================

Each binary group of bethall_cdac is one cap_mim_m3_1 instance with MF
copies. The kit scales its mismatch term by its own mult parameter, which
the symbol leaves at 1, so in a mismatch corner every group draws once with
the sigma of a single 2 x 2 um unit. The MSB group would then be 16 times
too poorly matched.

The schematic keeps one instance per group, because capacitor mismatch is
the model's part. A transistor bench of the DAC must not be run at a
mismatch corner to judge linearity.
