bethall noise: preamp input-referred noise, 10 Hz to 50 kHz
* ----------------------------------------------------------------------------
* noise.sp    Preamp input-referred noise with plate and DAC load
* ----------------------------------------------------------------------------

.include hall_plate.spice

.param plate_quiet = 1

* Supplies and references
vdd       vdd       0  {vdd}
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50
vplate    plate_src   0  {vplate}
rplate    plate_src   plate_bias  1
vfield    field     0  0

* Controls through 50 Ohm
ven       en_src    0  {vdd}
ren       en_src    en      50
vcal      cal_src   0  0
rcal      cal_src   cal     50
vcalb     calb_src  0  {vdd}
rcalb     calb_src  cal_b   50
vtrack    trk_src   0  {vdd}
rtrack    trk_src   track   50
vtrackb   trkb_src  0  0
rtrackb   trkb_src  track_b 50
vsampleb  smpb_src  0  0
rsampleb  smpb_src  sample_b 50
vup       up_src    0  0
rup       up_src    up      50

* Plate, with the noise input in series with its positive terminal
xplate    plate_bias 0 plate_p hall_n field  hall_plate  noiseless={plate_quiet}
vsignal   plate_p   hall_p  dc 0  ac 1

* Bias and preamp
xbias     vdd 0 en ibias  bethall_bias
xdut      vdd 0 hall_p hall_n outp outn ibias cal cal_b  bethall_preamp

* DAC load in track
xdacp     vdd 0 outp vref top_p track track_b sample_b up up up up up up up up up  bethall_cdac
xdacn     vdd 0 outn vref top_n track track_b sample_b up up up up up up up up up  bethall_cdac

* Without a hint for IBIAS an op can fail at ff and -20 C, see drift_bench.spice
.nodeset v(ibias)=0.55

* The loads' share was taken once from a noise summary at tt, 27 C: each of
* the eight res_high_po segments adds 0.19 uVrms input-referred, so the poly
* noise is present in these models.

.control
set num_threads=1

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* The band integrals are taken from the input-referred spectrum by the
* trapezoid rule. ngspice's own total read NaN at ss, 1.62 V, -40 C while
* every point of the spectrum was finite.

* Preamp alone, plate arms silent
noise v(outp,outn) vsignal lin 5000 10 50k
setplot noise1
let band = integ(inoise_spectrum*inoise_spectrum)
let preamp_uv = 1e6*sqrt(band[length(band)-1])
echo "vn_uvrms = $&preamp_uv"
set quiet_uv = "$&preamp_uv"

* Plate arms noisy
* alterparam and reset rebuild the circuit, and the corner's .temp still holds.
alterparam plate_quiet=0
reset
noise v(outp,outn) vsignal lin 5000 10 50k
setplot noise3
let band = integ(inoise_spectrum*inoise_spectrum)
let total_uv = 1e6*sqrt(band[length(band)-1])
let plate_uv = sqrt(total_uv^2 - $quiet_uv^2)
echo "plate_vn_uvrms = $&plate_uv"
echo "total_vn_uvrms = $&total_uv"
.endc

.end
