* ----------------------------------------------------------------------------
* drift_bench.spice    Plate, bias, preamp and DAC load of the drift benches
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

* Bias hint
* Each op starts afresh from these nodesets, and with IBIAS alone ops at
* ff fell back to the transient op or failed at -40 C in mismatch samples
* (doc/notes/drift_nodeset.rst, doc/notes/bias_op_hints.rst). The core's
* nodes sit near their nominal solution at tt, 1.8 V, 27 C, the PMOS side
* against the supply, and the plate's sense nodes and the folded cascode's
* NAC are held too. A gmin of 1e-11 S lets the ops from -30 to -20 C at ff
* converge and moves the output by 0.006%.
.nodeset v(ibias)=0.55
.nodeset v(xbias.va)=0.72 v(xbias.vb)=0.72 v(xbias.rct)=0.72
.nodeset v(xbias.nb)=0.67 v(xbias.nbf)=0.67 v(xbias.su)=0.02
.nodeset v(xbias.pg)={vdd-0.61} v(xbias.a1o)={vdd-0.61}
.nodeset v(xbias.x1)={vdd-0.55} v(xbias.x1d)={vdd-0.55}
.nodeset v(xbias.pc)={vdd-0.63} v(xbias.sum)={vdd-0.63}
.nodeset v(hall_p)={vplate/2} v(hall_n)={vplate/2}
.nodeset v(xbias.nac)=0.45
.option gmin=1e-11
