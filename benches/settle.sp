bethall settle: preamp and DAC tracking after a full-scale field step
* ----------------------------------------------------------------------------
* settle.sp    Tracking error at the sampling instant
* ----------------------------------------------------------------------------

.include hall_plate.spice
.include ../spice/bethall_analog.spice

* Timing
* The run starts tracking at -150 mT, samples and ends a conversion at the
* negative full-scale code, then restarts tracking at the write clock with the
* field stepped to +150 mT. Sequencer timing: the top plates open 2.5 clocks
* after the write clock and the bottom plates leave half a clock later.
.param tclk     = 500n
.param tedge    = 1n
.param t_open0  = 100n
.param t_down0  = {t_open0 + 0.5*tclk}
.param t_code   = {t_down0 + 0.2*tclk}
.param t_write  = {t_down0 + 0.6*tclk}
.param t_open   = {t_write + 2.5*tclk}
.param t_down   = {t_write + 3*tclk}
.param t_stop   = {t_open + 50n}

* Field in mT, -150 before the write clock
* b_start = b_end turns the same deck into the settled reference.
.param b_start  = -150
.param b_end    = 150

* Supplies and references
vdd       vdd       0  {vdd}
vss       vss       0  0
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50
vplate    plate_src   0  {vplate}
rplate    plate_src   plate_bias  1

* Field and plate
vfield    field     0  pwl(0 {b_start} {t_write} {b_start} {t_write+10n} {b_end})
xplate    plate_bias 0 hall_p hall_n field  hall_plate

* Controls through 50 Ohm with real edges
ven       en_src    0  {vdd}
ren       en_src    bias_en  50
vcal      cal_src   0  0
rcal      cal_src   cal      50
vcalb     calb_src  0  {vdd}
rcalb     calb_src  cal_b    50
vstrobe   stb_src   0  0
rstrobe   stb_src   strobe   50

vtrack    trk_src   0  pwl(0 {vdd} {t_down0} {vdd} {t_down0+tedge} 0 {t_write} 0 {t_write+tedge} {vdd}
+                            {t_down} {vdd} {t_down+tedge} 0)
rtrack    trk_src   track    50
vtrackb   trkb_src  0  pwl(0 0 {t_down0} 0 {t_down0+tedge} {vdd} {t_write} {vdd} {t_write+tedge} 0
+                            {t_down} 0 {t_down+tedge} {vdd})
rtrackb   trkb_src  track_b  50
vsampleb  smpb_src  0  pwl(0 0 {t_open0} 0 {t_open0+tedge} {vdd} {t_write} {vdd} {t_write+tedge} 0
+                            {t_open} 0 {t_open+tedge} {vdd})
rsampleb  smpb_src  sample_b 50

* Negative full-scale code, every bit lifts the n side
vupn      upn_src   0  pwl(0 0 {t_code} 0 {t_code+tedge} {vdd} {t_write} {vdd} {t_write+tedge} 0)
rupn      upn_src   upn      50
vupp      upp_src   0  0
rupp      upp_src   upp      50

* Channel
xchannel  vdd vss vref hall_p hall_n bias_en cal cal_b track track_b sample_b strobe
+ upp upp upp upp upp upp upp upp upp
+ upn upn upn upn upn upn upn upn upn dout  bethall_analog

* Timing and levels for the control section
.csparam t_write = {t_write}
.csparam t_open  = {t_open}
.csparam t_stop  = {t_stop}
.csparam v_half  = {vdd/2}
.csparam lsb     = {2*vref/1024}

* Without a hint for IBIAS an op can fail at ff and -20 C, see drift_bench.spice
.nodeset v(xchannel.ibias)=0.55

* The floating top plates and a 0.05% error on a 1.3 V output need tighter
* tolerances than the defaults.
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save v(xchannel.outp) v(xchannel.outn) v(xchannel.sample_b_d)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* Track and sample
* The sample is read where the top-plate control starts to rise. The switch's
* gate feedthrough kicks the outputs by about 1 mV for a few ns after that,
* which is charge injection of the DAC and not tracking error.
tran 1n $&t_stop 0 2n
let vdiff = v(xchannel.outp) - v(xchannel.outn)
let t_opened = -1
meas tran t_opened when v(xchannel.sample_b_d)=$&v_half rise=2
let vdiff_sample = 1e3
if t_opened > $&t_open
  meas tran vdiff_sample find vdiff at=$&t_open
end
set sample_volts = "$&vdiff_sample"

* Settled reference, tracking at the final field
alterparam b_start=150
reset
op
let vdiff_settled = v(xchannel.outp) - v(xchannel.outn)

* Figures
let error = abs($sample_volts - vdiff_settled)
let error_mv = 1e3*error
let error_lsb = error/lsb
let settled_mv = 1e3*vdiff_settled
echo "vdiff_settled_mv = $&settled_mv"
echo "settle_error_mv = $&error_mv"
echo "settle_error_lsb = $&error_lsb"
.endc

.end
