bethall drift: plate and preamp sensitivity over temperature
* ----------------------------------------------------------------------------
* drift.sp    Sensitivity of plate and preamp over temperature
* ----------------------------------------------------------------------------

.include drift_bench.spice

.control
set num_threads=1
save v(outp) v(outn) v(ibias)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* Field sweeps
* "option temp" overrides the corner's .temp line for the rest of the run.
* Each judged temperature takes the full span in 37.5 mT steps, which holds
* the five points of the half span and the five of the full span. The 5 C
* range is drift_range.sp.
* Each point is an op of its own, which ngspice starts afresh from the
* nodeset and not from the last point. A dc sweep of the field at ff and
* 1.98 V fell back to gmin and source stepping at most points and returned
* bias states that moved from point to point. IBIAS is written beside each
* point, and the post script rejects a temperature whose IBIAS moved.
echo "field celsius vdiff vbias" > drift_sweep.txt
foreach celsius -40 27 125
  option temp=$celsius
  foreach field -150 -112.5 -75 -37.5 0 37.5 75 112.5 150
    alter vfield dc=$field
    op
    let vdiff = v(outp) - v(outn)
    let vbias = v(ibias)
    echo "$field $celsius $&vdiff $&vbias" >> drift_sweep.txt
    destroy all
  end
end

* Pair inversion coefficient at 125 C
* n is the weak-inversion slope factor of nfet_01v8 at 125 C, taken from the
* kit's gm/ID plateau, because BSIM4 gives no slope factor to probe.
option temp=125
alter vfield dc=0
save @m.xrep.msky130_fd_pr__nfet_01v8[gm] @m.xrep.msky130_fd_pr__nfet_01v8[id]
op
let thermal = 1.380649e-23*(125 + 273.15)/1.602177e-19
let slope_factor = 1.37
let gm_ratio = @m.xrep.msky130_fd_pr__nfet_01v8[gm] / @m.xrep.msky130_fd_pr__nfet_01v8[id] * slope_factor * thermal
let pair_ic = ((2/gm_ratio - 1)^2 - 1)/4
echo "pair_ic_125c = $&pair_ic"
.endc

.end
