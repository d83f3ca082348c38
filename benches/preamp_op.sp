bethall preamp_op: preamp operating point with its bias and DAC load
* ----------------------------------------------------------------------------
* preamp_op.sp    Tail current and pair voltages at zero field
* ----------------------------------------------------------------------------

.include drift_bench.spice

.control
set num_threads=1
set numdgt=12

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of an unsettled bias.
optran 1 1 1 0 10u 0

* Zero field, temperature from the header's .temp line
op

* Figures
* vpre carries the preamp's supply current, which is its tail current at DC.
let tail_current   = i(vpre)
let supply_voltage = v(vdd_pre)
let drain_voltage  = v(outn)
let gate_voltage   = v(hall_p)
let source_voltage = v(xdut.tail)
let bias_voltage   = v(ibias)
print tail_current supply_voltage drain_voltage gate_voltage source_voltage bias_voltage
.endc

.end
