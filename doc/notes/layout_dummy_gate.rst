Dummy transistors with their gate on the rail
=============================================

The end fingers of the preamp pair rows (drain and source on TAIL) first
had their gates on VSS. LVS kept them as one extra nfet_01v8 on TAIL, VSS
and VSS, so TAIL matched no schematic net. Only a device with every
terminal on one net is dropped as a shorted dummy.

Every dummy finger now takes its gate from its own diffusion net (TAIL in
the pair rows, VDD, VSS, SUM, X1, X1D, PCD or PCA elsewhere).
