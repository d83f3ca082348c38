Longest channel in the kit models
=================================

A weak start-up pull-up drawn with L=30 stopped the run with "could not find
a valid modelname". The kit's MOS models are binned up to a length of about
20 um, and no bin covers a longer device. The pull-up now uses L=20. A longer
device must be built from series transistors.
