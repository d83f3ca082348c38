Drift bench probe on the extracted core
=======================================

The drift bench of the first cut read the pair's gm and ID from
@m.xdut.xm1.msky130_fd_pr__nfet_01v8. On the extracted preamp that device
does not exist, because Magic numbers the fingers itself, and ngspice
stopped at the inversion-coefficient lines after the temperature sweeps had
run. signoff voided the run, so drift gave no figure on the extracted core.

A replica unit of the pair in the bench, fed from the preamp's supply
current, gives the inversion level without a probe inside the preamp. The
drift bench with that replica ran on the extracted core.
