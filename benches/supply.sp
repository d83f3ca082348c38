bethall supply: preamp sensitivity at 1.62 and 1.98 V
* ----------------------------------------------------------------------------
* supply.sp    Change of the preamp slope from 1.62 to 1.98 V
* ----------------------------------------------------------------------------

.include drift_bench.spice

.control
set num_threads=1
save v(outp) v(outn) v(ibias)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias, and its point is missing.
optran 1 1 1 0 10u 0

* Slope at each supply end, at the corner's own temperature
* The least-squares slope over five fields at -75, -37.5, 0, 37.5 and 75 mT,
* whose mean is zero, is the sum of field times output over the sum of the
* squared fields (14062.5 mT^2). The supply, the enable and the preamp's and
* the DAC's control levels move together, as they do on the chip. Each op
* starts afresh from the nodeset of drift_bench.spice, and every plot is
* destroyed after its point, so a failed op leaves its point unset and the
* figure unprinted instead of reusing the last point.
* The figures rest on ten ops; a point counts only when its op made a plot.
alter vdd dc=1.62
alter ven dc=1.62
alter vcalb dc=1.62
alter vtrack dc=1.62
set sum162 = 0
set points162 = 0
foreach field -75 -37.5 0 37.5 75
  alter vfield dc=$field
  op
  let term = $sum162 + $field * (v(outp) - v(outn)) / 14062.5
  let count = $points162 + 1 + 0 * v(outp)
  set sum162 = "$&term"
  set points162 = "$&count"
  let vbias = v(ibias)
  echo "supply 1.62 field $field vbias $&vbias"
  destroy all
end

alter vdd dc=1.98
alter ven dc=1.98
alter vcalb dc=1.98
alter vtrack dc=1.98
set sum198 = 0
set points198 = 0
foreach field -75 -37.5 0 37.5 75
  alter vfield dc=$field
  op
  let term = $sum198 + $field * (v(outp) - v(outn)) / 14062.5
  let count = $points198 + 1 + 0 * v(outp)
  set sum198 = "$&term"
  set points198 = "$&count"
  let vbias = v(ibias)
  echo "supply 1.98 field $field vbias $&vbias"
  destroy all
end

* Figures, the slope in mV/mT
let sens_162 = 1e3 * $sum162
let sens_198 = 1e3 * $sum198
let signed   = 100 * (sens_198 / sens_162 - 1)
* The change from the smaller slope to the larger, without its sign, so that a
* fall of the slope with the supply fails the row as a rise does
let lower = sens_162
if sens_198 < sens_162
  let lower = sens_198
end
let change = 100 * abs(sens_198 - sens_162) / lower
let complete = ($points162 = 5) & ($points198 = 5)
echo "points = $points162 $points198"
if complete
  echo "sens_162_mv_per_mt = $&sens_162"
  echo "sens_198_mv_per_mt = $&sens_198"
  echo "sens_supply_signed_pct = $&signed"
  echo "sens_supply_pct = $&change"
end
.endc

.end
