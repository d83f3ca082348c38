bethall preamp offset: calibration and run mode over temperature
* ----------------------------------------------------------------------------
* preamp_offset.sp    Preamp output offset and sampled noise
* ----------------------------------------------------------------------------

.include hall_plate.spice

.csparam supply = {vdd}
.param plate_quiet = 1

* Supplies and references
vdd       vdd       0  {vdd}
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50
vplate    plate_src   0  {vplate}
rplate    plate_src   plate_bias  1
vfield    field     0  0

* Controls through 50 Ohm, calibration mode first
ven       en_src    0  {vdd}
ren       en_src    en      50
vcal      cal_src   0  {vdd}
rcal      cal_src   cal     50
vcalb     calb_src  0  0
rcalb     calb_src  cal_b   50
vtrack    trk_src   0  {vdd}
rtrack    trk_src   track   50
vtrackb   trkb_src  0  0
rtrackb   trkb_src  track_b 50
vsampleb  smpb_src  0  0
rsampleb  smpb_src  sample_b 50
vup       up_src    0  0
rup       up_src    up      50

* Plate, quiet while calibrating, the noise input in series with its positive terminal
xplate    plate_bias 0 plate_p hall_n field  hall_plate  noiseless={plate_quiet}
vsignal   plate_p   hall_p  dc 0  ac 1

* Bias, preamp and its DAC load in track
xbias     vdd 0 en ibias  bethall_bias
xdut      vdd 0 hall_p hall_n outp outn ibias cal cal_b  bethall_preamp
xdacp     vdd 0 outp vref top_p track track_b sample_b up up up up up up up up up  bethall_cdac
xdacn     vdd 0 outn vref top_n track track_b sample_b up up up up up up up up up  bethall_cdac

* Without a hint for IBIAS an op can fail at ff and -20 C, see drift_bench.spice
.nodeset v(ibias)=0.55

.control
set num_threads=1

* A step size of 0 switches off ngspice's transient op, so an op that does
* not converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* ----------------------------------------------------------------------------
* Sampled noise at the corner's temperature
* ----------------------------------------------------------------------------
* The DAC in track closes the band, so the output noise up to 100 MHz is the
* noise that a sample holds, kT/C of the loads included. A calibration sample
* holds the preamp alone with its input shorted, a converted sample the plate
* arms' noise as well.
noise v(outp,outn) vsignal dec 20 10 100meg
let sample_uv = 1e6*onoise_total
echo "calibration_noise_uvrms = $&sample_uv"

* alterparam and reset give the plate its noise and rebuild the circuit in
* calibration mode, with the corner's .temp kept. The switches are then set
* for conversion.
alterparam plate_quiet=0
reset
alter vcal dc = 0
alter vcalb dc = supply
noise v(outp,outn) vsignal dec 20 10 100meg
let sample_uv = 1e6*onoise_total
echo "sample_noise_uvrms = $&sample_uv"

* ----------------------------------------------------------------------------
* Output offset, calibration and run mode
* ----------------------------------------------------------------------------
save v(outp) v(outn)

* One line a temperature: celsius, calibration mode, run mode (mV)
foreach celsius -40 27 125
  option temp=$celsius
  alter vcal dc = supply
  alter vcalb dc = 0
  op
  let offset_cal = 1000*(v(outp) - v(outn))
  set calibrating = "$&offset_cal"
  alter vcal dc = 0
  alter vcalb dc = supply
  op
  let offset_run = 1000*(v(outp) - v(outn))
  echo "preamp_offset $celsius $calibrating $&offset_run"
end
.endc

.end
