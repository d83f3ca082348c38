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
* vpre reads the preamp's supply current, which is its tail current at DC.
xplate    plate_bias 0 hall_p hall_n field  hall_plate
xbias     vdd 0 en ibias  bethall_bias
vpre      vdd       vdd_pre  0
xdut      vdd_pre 0 hall_p hall_n outp outn ibias cal cal_b  bethall_preamp

* Pair replica
* One unit of the pair (a side is four units of W=750, nf=15, L=3) at the
* pair's gate and drain voltages, carrying an eighth of the tail. Its source
* settles where the pair's tail node sits, and its gm/ID gives the inversion
* coefficient without probing devices inside the preamp. The unit must follow
* the pair's size.
erep_g    rep_g     0  hall_p  0  1
erep_d    rep_d     0  outp    0  1
frep      rep_s     0  vpre    0.125
xrep      rep_d rep_g rep_s 0  sky130_fd_pr__nfet_01v8  L=3 W=750 nf=15
+         ad=116 as=116 pd=804.64 ps=804.64 mult=1

* DAC load in track
xdacp     vdd 0 outp vref top_p track track_b sample_b up up up up up up up up up  bethall_cdac
xdacn     vdd 0 outn vref top_n track track_b sample_b up up up up up up up up up  bethall_cdac

.control
set num_threads=1
save v(outp) v(outn) v(ibias)

* Field sweeps
* "option temp" overrides the corner's .temp line for the rest of the run.
* The three judged temperatures take the full span in 37.5 mT steps, which
* holds the five points of the half span and the five of the full span. The
* others take the half span alone, to keep the run short.
* Each point is an op from the last one. A dc sweep of the field at ff and
* 1.98 V fell back to gmin and source stepping at most points and returned
* bias states that moved from point to point. IBIAS is written beside each
* point, and the post script rejects a temperature whose IBIAS moved.
echo "field celsius vdiff vbias" > drift_sweep.txt
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp=$celsius
  if $celsius = -40 or $celsius = 27 or $celsius = 125
    set fields = ( -150 -112.5 -75 -37.5 0 37.5 75 112.5 150 )
  else
    set fields = ( -75 -37.5 0 37.5 75 )
  end
  foreach field $fields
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
