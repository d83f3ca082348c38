bethall_bias start-up
* ----------------------------------------------------------------------------
* startup.sp    Start-up of bethall_bias after enable and supply ramp
* ----------------------------------------------------------------------------

.include hall_plate.spice

vfield  field   0       0

.param t_edge_enable = 5u
.param t_edge_ramp   = 30u
.param t_rise        = 2n
.csparam t_edge_enable = {t_edge_enable}
.csparam t_edge_ramp   = {t_edge_ramp}
.csparam t_rise        = {t_rise}

* ----------------------------------------------------------------------------
* Enable edge with supply on
* ----------------------------------------------------------------------------
vdd1    vdd1    0       {vdd}
ven1    en_src1 0       pwl(0 0 {t_edge_enable} 0 {t_edge_enable + t_rise} {vdd})
ren1    en_src1 en1     50
vsense1 vdd1    vbias1  0
xdut1   vbias1 0 en1 ibias1 bethall_bias
vload1  ibias1  ref1    0
xplate1 vdd1 0 hall_p1 hall_n1 field hall_plate
xload1  vdd1 0 hall_p1 hall_n1 outp1 outn1 ref1 0 vdd1 bethall_preamp

* ----------------------------------------------------------------------------
* Supply ramp with EN low, then enable edge
* ----------------------------------------------------------------------------
vdd2    vdd2    0       pwl(0 0 1u 0 11u {vdd})
ven2    en_src2 0       pwl(0 0 {t_edge_ramp} 0 {t_edge_ramp + t_rise} {vdd})
ren2    en_src2 en2     50
xdut2   vdd2 0 en2 ibias2 bethall_bias
vload2  ibias2  ref2    0
xplate2 vdd2 0 hall_p2 hall_n2 field hall_plate
xload2  vdd2 0 hall_p2 hall_n2 outp2 outn2 ref2 0 vdd2 bethall_preamp

* Gear integration and a tighter reltol keep the charge error of the MOS
* models from biasing the final current by several percent.
.option reltol=1e-4 method=gear

* Each generator feeds a preamp on a quiet plate, biased from its own supply
* so the ramp case powers the plate too. The plate bias then tracks VDD, which
* changes nothing but the preamp's input level.

.control
set num_threads=1
save i(vload1) i(vload2) i(vsense1)

* A step size of 0 switches off the transient op, so an initial state that
* does not converge is an error instead of a start from an unsettled one.
optran 1 1 1 0 10u 0

tran 10n 70u 0 20n

* settling against the value at the end of the run
let ib1    = i(vload1)
let ib2    = i(vload2)
let n      = length(ib1)
let final1 = ib1[n - 1]
let final2 = ib2[n - 1]
let out1   = abs(ib1 - final1) gt 0.005 * abs(final1)
let out2   = abs(ib2 - final2) gt 0.005 * abs(final2)
let last1  = vecmax(time * out1)
let last2  = vecmax(time * out2)
let settle_enable = (last1 - t_edge_enable - t_rise / 2) * 1e6
let settle_ramp   = (last2 - t_edge_ramp - t_rise / 2) * 1e6

* A generator that never starts, or still drifts at the end, must fail.
let late1 = 0
let late2 = 0
meas tran late1 find i(vload1) at = 60u
meas tran late2 find i(vload2) at = 60u
if abs(late1 - final1) > 0.001 * abs(final1)
  let final1 = 0
end
if abs(late2 - final2) > 0.001 * abs(final2)
  let final2 = 0
end
if abs(final1) < 1u
  let settle_enable = 1000
end
if abs(final2) < 1u
  let settle_ramp = 1000
end
let settle = settle_enable
if settle_ramp > settle
  let settle = settle_ramp
end

* currents at the end, the core as supply current less the output
let ibias_final = final1 * 1e6
let supply      = i(vsense1)
let supply_ua   = supply[n - 1] * 1e6
let core_ua     = supply_ua - ibias_final
let ramp_final  = final2 * 1e6
let off1        = ib1[0] * 1e9

echo "ibias_ua = $&ibias_final"
echo "ibias_ramp_ua = $&ramp_final"
echo "ibias_off_na = $&off1"
echo "supply_current_ua = $&supply_ua"
echo "core_current_ua = $&core_ua"
echo "settle_enable_us = $&settle_enable"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_us = $&settle"
.endc

.end
