bethall comparator input: offset by bisection and noise estimate
* ----------------------------------------------------------------------------
* comparator_input.sp    Comparator input offset and noise estimate
* ----------------------------------------------------------------------------

* The inputs sit at 0.55 V, inside the 0.30 to 0.86 V that the top plates
* cover during a conversion. Each trial resets the latch, strobes once at
* 20 ns and reads SET against CLEAR, which SET wins when INP is above INN.

.param cmp_cm = 0.55
.param v_int  = 0.2
.csparam cmp_cm = {cmp_cm}
.csparam supply = {vdd}

vdd       vdd       0  {vdd}
vcmo_p    cmo_p     0  {cmp_cm}
vcmo_n    cmo_n     0  {cmp_cm}
vstbo     stbo_src  0  pwl(0 0 20n 0 22n {vdd})
rstbo     stbo_src  stbo   50
xdrv_stbo stbo  0 0 vdd vdd stbo_d  sky130_fd_sc_hd__buf_2
xcmpo     vdd 0 cmo_p cmo_n stbo_d cmpo_p cmpo_n  bethall_comparator
cwo_p     cmpo_p    0  5f
cwo_n     cmpo_n    0  5f

* Comparator held in integration
* The clock is high and both INT nodes are held at v_int, about half way to
* the latch threshold, so .noise sees the input pair at its integration
* operating point. The held currents become voltages for the output.
vcmn_p    cmn_p     0  {cmp_cm}  ac 1
vcmn_n    cmn_n     0  {cmp_cm}
xcmpn     vdd 0 cmn_p cmn_n vdd cmpn_p cmpn_n  bethall_comparator
vhold_p   xcmpn.int_p  0  {v_int}
vhold_n   xcmpn.int_n  0  {v_int}
hsense_p  sense_p   0  vhold_p  1
hsense_n  sense_n   0  vhold_n  1

* The output latch of the trial comparator starts from a defined state
.nodeset v(cmpo_p)=0

* The default reltol leaves a numerical offset of about 0.1 mV in the
* decision, so the time steps are held ten times tighter than in the
* other benches.
.option reltol=1e-5

.control
set num_threads=1
save v(xcmpo.set) v(xcmpo.clear) v(stbo_d)

* A step size of 0 switches off the transient op, so an op that does not
* converge is an error instead of a latch left in between.
optran 1 1 1 0 10u 0

* ----------------------------------------------------------------------------
* Integration time for a quarter LSB
* ----------------------------------------------------------------------------
alter vcmo_p dc = cmp_cm + 0.000061
alter vcmo_n dc = cmp_cm - 0.000061
tran 0.1n 40n
let latch = v(xcmpo.set) + v(xcmpo.clear)
let t_clock = 0
let t_latch = 0
meas tran t_clock when v(stbo_d) = supply/2 rise = 1
meas tran t_latch when latch = 0.1*supply rise = 1
let t_int = t_latch - t_clock
if t_int <= 0
  let t_int = 1e-3
end
let t_int_ns = t_int * 1e9
let f_band = 1/(2*t_int)
set f_top = "$&f_band"
echo "integration_ns = $&t_int_ns"

* ----------------------------------------------------------------------------
* Offset by bisection
* ----------------------------------------------------------------------------

* Both ends of the search window must give opposite answers.
set low = -0.02
set high = 0.02
set bad_ends = 0
foreach edge -0.02 0.02
  alter vcmo_p dc = cmp_cm + $edge/2
  alter vcmo_n dc = cmp_cm - $edge/2
  tran 0.5n 40n
  let ends = length(v(xcmpo.set)) - 1
  let answer = v(xcmpo.set)[ends] gt v(xcmpo.clear)[ends]
  let expected = $edge gt 0
  if answer ne expected
    set bad_ends = 1
  end
end

* Bisection to 0.6 uV
repeat 16
  let middle = ($low + $high)/2
  set mid = "$&middle"
  alter vcmo_p dc = cmp_cm + $mid/2
  alter vcmo_n dc = cmp_cm - $mid/2
  tran 0.5n 40n
  let ends = length(v(xcmpo.set)) - 1
  if v(xcmpo.set)[ends] gt v(xcmpo.clear)[ends]
    set high = "$mid"
  else
    set low = "$mid"
  end
end

* A comparator deciding sign(v_in + offset) has the edge at -offset.
let offset_mv = -1000*($low + $high)/2
if $bad_ends = 1
  let offset_mv = 1000
end
echo "offset_mv = $&offset_mv"

* ----------------------------------------------------------------------------
* Noise estimate
* ----------------------------------------------------------------------------
* Integration for t_int is a boxcar with a noise bandwidth of 1/(2 t_int).
save all
noise v(sense_p,sense_n) vcmn_p dec 100 10 $f_top
let noise_uv = 1e6*inoise_total
echo "noise_uvrms = $&noise_uv"
.endc

.end
