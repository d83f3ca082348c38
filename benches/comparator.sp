bethall comparator: decision time at the last bit
* ----------------------------------------------------------------------------
* comparator.sp    Comparator with its DAC at the last bit
* ----------------------------------------------------------------------------

* The last comparison of a conversion is rebuilt on two DAC pairs. After the
* sample, the p side lifts its 256-unit group and the n side the 255 units of
* groups 7 to 0, so the groups leave one unit (VREF/512, 1 LSB) between the
* sides. The sampled inputs then leave +0.25 LSB (pair a) and -0.25 LSB
* (pair b) at the comparator, scaled by the top-plate attenuation. The
* offset and noise are found on a bare comparator in comparator_input.sp.

.param lsb      = {vref/512}
.param vin_cm   = {vdd - 0.5}
.param t_sample = 200n
.param t_bottom = 250n
.param t_bits   = 300n
.param t_strobe = 400n
.param t_stop   = 500n
.param t_edge   = 2n
.csparam t_strobe = {t_strobe}
.csparam t_stop   = {t_stop}
.csparam lsb      = {lsb}
.csparam supply   = {vdd}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vdd       vdd       0  {vdd}
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50

vtrk      trk_src   0  pwl(0 {vdd} {t_bottom} {vdd} {t_bottom + t_edge} 0)
vtrkb     trkb_src  0  pwl(0 0 {t_bottom} 0 {t_bottom + t_edge} {vdd})
vsmpb     smpb_src  0  pwl(0 0 {t_sample} 0 {t_sample + t_edge} {vdd})
vbits     bits_src  0  pwl(0 0 {t_bits} 0 {t_bits + t_edge} {vdd})
vstb      stb_src   0  pwl(0 0 {t_strobe} 0 {t_strobe + t_edge} {vdd})
rtrk      trk_src   trk    50
rtrkb     trkb_src  trkb   50
rsmpb     smpb_src  smpb   50
rbits     bits_src  bits   50
rstb      stb_src   stb    50
vlow      low       0      0

* Kit drivers, as in bethall_analog
xdrv_trk   trk   0 0 vdd vdd trk_d   sky130_fd_sc_hd__buf_2
xdrv_trkb  trkb  0 0 vdd vdd trkb_d  sky130_fd_sc_hd__buf_2
xdrv_smpb  smpb  0 0 vdd vdd smpb_d  sky130_fd_sc_hd__buf_2
xdrv_bits  bits  0 0 vdd vdd bits_d  sky130_fd_sc_hd__buf_2
xdrv_stb   stb   0 0 vdd vdd stb_d   sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Pair a, +0.25 LSB at the comparator
* ----------------------------------------------------------------------------
vina_p    ina_p_src 0  {vin_cm + 0.375*lsb}
vina_n    ina_n_src 0  {vin_cm - 0.375*lsb}
rina_p    ina_p_src ina_p  1k
rina_n    ina_n_src ina_n  1k
xdaca_p   vdd 0 ina_p vref topa_p trk_d trkb_d smpb_d bits_d low low low low low low low low  bethall_cdac
xdaca_n   vdd 0 ina_n vref topa_n trk_d trkb_d smpb_d low bits_d bits_d bits_d bits_d bits_d bits_d bits_d bits_d  bethall_cdac
xcmpa     vdd 0 topa_p topa_n stb_d cmpa_p cmpa_n  bethall_comparator
cwa_p     topa_p    0  15f
cwa_n     topa_n    0  15f

* ----------------------------------------------------------------------------
* Pair b, -0.25 LSB at the comparator
* ----------------------------------------------------------------------------
vinb_p    inb_p_src 0  {vin_cm + 0.625*lsb}
vinb_n    inb_n_src 0  {vin_cm - 0.625*lsb}
rinb_p    inb_p_src inb_p  1k
rinb_n    inb_n_src inb_n  1k
xdacb_p   vdd 0 inb_p vref topb_p trk_d trkb_d smpb_d bits_d low low low low low low low low  bethall_cdac
xdacb_n   vdd 0 inb_n vref topb_n trk_d trkb_d smpb_d low bits_d bits_d bits_d bits_d bits_d bits_d bits_d bits_d  bethall_cdac
xcmpb     vdd 0 topb_p topb_n stb_d cmpb_p cmpb_n  bethall_comparator
cwb_p     topb_p    0  15f
cwb_n     topb_n    0  15f

* Each latch starts holding the answer opposite to the one expected
.ic v(cmpa_p)=0 v(cmpa_n)={vdd} v(cmpb_p)={vdd} v(cmpb_n)=0

* A quarter LSB is 0.12 mV, and the default reltol leaves about 0.1 mV of
* numerical offset in the decision, so the steps are held tighter.
.option reltol=1e-5

.control
set num_threads=1
save v(stb_d) v(topa_p) v(topa_n) v(topb_p) v(topb_n) v(cmpa_p) v(cmpa_n) v(cmpb_p) v(cmpb_n)
+ v(xcmpa.set) v(xcmpa.clear) v(xcmpb.set) v(xcmpb.clear)

* A step size of 0 switches off the transient op, so an initial state that
* does not converge is an error instead of a start from an unsettled one.
optran 1 1 1 0 10u 0

* ----------------------------------------------------------------------------
* Decision time at the last bit
* ----------------------------------------------------------------------------
tran 1n $&t_stop
let half = supply/2

* residues just before the strobe
let topa = v(topa_p) - v(topa_n)
let topb = v(topb_p) - v(topb_n)
let t_residue = t_strobe - 1n
meas tran residue_a find topa at = t_residue
meas tran residue_b find topb at = t_residue

* decision: the StrongARM node of the winning side crosses half the supply
let dec_a = 1
let dec_b = 1
meas tran t_clock when v(stb_d) = half rise = 1
meas tran dec_a when v(xcmpa.set) = half rise = 1
meas tran dec_b when v(xcmpb.clear) = half rise = 1
let decision_a_ns = (dec_a - t_clock) * 1e9
let decision_b_ns = (dec_b - t_clock) * 1e9

* A wrong or missing decision keeps a sentinel that fails every row.
let ends = length(time) - 1
let right_a = v(cmpa_p)[ends] gt half and v(cmpa_n)[ends] lt half
let right_b = v(cmpb_n)[ends] gt half and v(cmpb_p)[ends] lt half
if dec_a < t_clock or right_a = 0
  let decision_a_ns = 1000
end
if dec_b < t_clock or right_b = 0
  let decision_b_ns = 1000
end
let decision_ns = decision_a_ns
if decision_b_ns > decision_ns
  let decision_ns = decision_b_ns
end
let residue_a_lsb = residue_a / lsb
let residue_b_lsb = residue_b / lsb
echo "residue_a_lsb = $&residue_a_lsb"
echo "residue_b_lsb = $&residue_b_lsb"
echo "decision_a_ns = $&decision_a_ns"
echo "decision_b_ns = $&decision_b_ns"
echo "decision_ns = $&decision_ns"
.endc

.end
