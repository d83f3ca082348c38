bethall drift: plate and preamp sensitivity over temperature
* ----------------------------------------------------------------------------
* drift.sp    Sensitivity of plate and preamp over temperature
* ----------------------------------------------------------------------------

.include hall_plate.spice

* Supplies and references
vdd       vdd       0  {vdd}
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50

* The plate bias source has 1 Ohm, so the bias at the plate moves by under
* 0.03% over temperature although the bridge resistance moves by a third.
vplate    plate_src   0  {vplate}
rplate    plate_src   plate_bias  1

* Field in mT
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

* Plate, bias, preamp
xplate    plate_bias 0 hall_p hall_n field  hall_plate
xbias     vdd 0 en ibias  bethall_bias
xdut      vdd 0 hall_p hall_n outp outn ibias cal cal_b  bethall_preamp

* DAC load in track
xdacp     vdd 0 outp vref top_p track track_b sample_b up up up up up up up up up  bethall_cdac
xdacn     vdd 0 outn vref top_n track track_b sample_b up up up up up up up up up  bethall_cdac

.control
set num_threads=1
save v(outp) v(outn)

* Field sweeps
* Every temperature takes the full span in 37.5 mT steps, which holds the
* five points of the half span and the five points of the full span.
* "option temp" overrides the corner's .temp line for the rest of the run.
foreach celsius -40 -20 0 6 27 50 80 100 125
  option temp=$celsius
  dc vfield -150 150 37.5
  let celsius_col = 0*v(outp) + $celsius
  let vdiff = v(outp) - v(outn)
  set wr_singlescale
  set wr_vecnames
  wrdata drift_sweep.txt celsius_col vdiff
  set appendwrite
end

* Pair inversion coefficient at 125 C
* n is the weak-inversion slope factor of nfet_01v8 at 125 C, taken from the
* kit's gm/ID plateau, because BSIM4 gives no slope factor to probe. The
* probes name the schematic's device and must follow an extracted core.
option temp=125
alter vfield dc=0
save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]
op
let thermal = 1.380649e-23*(125 + 273.15)/1.602177e-19
let slope_factor = 1.37
let gm_ratio = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] * slope_factor * thermal
let pair_ic = ((2/gm_ratio - 1)^2 - 1)/4
echo "pair_ic_125c = $&pair_ic"
.endc

.end
