Settle error read during the top-plate switch's edge
====================================================

The first settle runs read the differential output where the buffered
SAMPLE_B crossed VDD/2. At tt this gave 246.95 mV against 246.03 mV settled,
although a longer track of the same run was only 0.24 mV short just before the
edge. The gate edge of the top-plate PMOS couples through the DAC capacitors
and kicks the outputs by up to 1.15 mV differential for about 1 ns, which is
charge injection of the DAC and not tracking error.

The bench now reads the output where the top-plate control starts to rise,
which is the sequencer's sampling instant, and checks that the top plates did
open after it. The kick is part of the codes that the top bench reads.
