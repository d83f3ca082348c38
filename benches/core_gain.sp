bethall core_gain: preamp differential gain on the drawn core
* ----------------------------------------------------------------------------
* core_gain.sp    Preamp differential gain with bias and DAC load
* ----------------------------------------------------------------------------

* Supplies and references
vdd       vdd       0  {vdd}

* Input pair at half the plate bias, driven differentially
vcm       cm        0  {vplate/2}
vinp      inp_src   cm  dc 0
binn      inn_src   cm  v = -v(inp_src, cm)
rinp      inp_src   inp  1k
rinn      inn_src   inn  1k

* Controls through 50 Ohm
ven       en_src    0  {vdd}
ren       en_src    en      50
vcal      cal_src   0  0
rcal      cal_src   cal     50
vcalb     calb_src  0  {vdd}
rcalb     calb_src  cal_b   50

* Bias and preamp
xbias     vdd 0 en ibias  bethall_bias
xdut      vdd 0 inp inn outp outn ibias cal cal_b  bethall_preamp

* DAC load in track, its 512 MIM units of 9.5 fF on each output. The row
* stays on the drawn core, and the DC gain does not depend on this load.
cdacp     outp      0  4.87p
cdacn     outn      0  4.87p

* Without a hint for IBIAS an op can fail at ff and -20 C, see drift_bench.spice
.nodeset v(ibias)=0.55

.control
set num_threads=1
save v(outp) v(outn)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* Gain from a 4 mV differential span, vinp drives both inputs
dc vinp -1m 1m 0.5m
let vdiff = v(outp) - v(outn)
let gain = (vdiff[4] - vdiff[0]) / 4m
echo "gain = $&gain"
.endc

.end
