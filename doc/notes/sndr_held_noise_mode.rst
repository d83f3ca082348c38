Held noise taken in calibration mode
====================================

The sndr model took the noise held by every sample from a .noise run of
the preamp in calibration mode with the plate's arms silenced, 159.7 uVrms
at tt. A converted sample also holds the noise of the plate's arms, which
gives 174.3 uVrms in run mode.

preamp_offset.sp now runs .noise in both modes. The calibration figure
(calibration_noise_uvrms) is held by the eight shorted conversions of the
calibration, and the run-mode figure with the arms' noise
(sample_noise_uvrms) by every converted sample, in the sndr and offset
benches alike.
