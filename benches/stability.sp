bethall_bias loop stability
* ----------------------------------------------------------------------------
* stability.sp    Phase margin and step overshoot of bethall_bias loops
* ----------------------------------------------------------------------------

.include hall_plate.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en_src  0       {vdd}
ren     en_src  en      50

* ----------------------------------------------------------------------------
* Generator and its load
* ----------------------------------------------------------------------------
xdut    vdd 0 en ibias bethall_bias
vload   ibias   ref     0

* Load, the preamp on a quiet plate
vplate  plate_bias 0   {vplate}
vfield  field   0       0
xplate  plate_bias 0 hall_p hall_n field hall_plate
vcalb   cal_b   0       {vdd}
xload   vdd 0 hall_p hall_n outp outn ref 0 cal_b bethall_preamp

* IBIAS is the preamp mirror's gate, near 0.55 V at every corner
.nodeset v(ibias)=0.55

* Bias core hint
* With IBIAS alone, every op at sf, 1.98 V, -40 C failed gmin stepping and
* the transient's op, at reltol 1e-5, fell back from source stepping to a
* transient op. The core's nodes are held near their nominal solution at tt,
* 1.8 V and 27 C, with the PMOS side and the cascode gate PCAS written
* against the supply. The transient's op still fell back there until the
* plate's sense nodes were hinted at half the plate bias as well.
.nodeset v(xdut.va)=0.72 v(xdut.vb)=0.72 v(xdut.rct)=0.72
.nodeset v(xdut.nb)=0.66 v(xdut.nbf)=0.66 v(xdut.su)=0.02
.nodeset v(xdut.pg)={vdd-0.67} v(xdut.a1o)={vdd-0.67}
.nodeset v(xdut.x1)={vdd-0.6} v(xdut.x1d)={vdd-0.6}
.nodeset v(xdut.pc)={vdd-0.69} v(xdut.sum)={vdd-0.63}
.nodeset v(xdut.pcas)={vdd-0.97} v(xdut.ncas)=1.08
.nodeset v(hall_p)={vplate/2} v(hall_n)={vplate/2}

* ----------------------------------------------------------------------------
* Injection at each loop break
* ----------------------------------------------------------------------------
* Each loop is opened at a break resistor inside the cell that every path of
* the loop passes: RLOOPA from A1O to PG, the gate net of the PTAT mirrors,
* and RLOOPC from RCT to RCTG, the gate of A2's input MC1. Both gate nets
* carry no DC current and no capacitor of the cell spans either resistor.
* A current source across the resistor acts as a series voltage source of R
* times its current, placed between the resistor and the gate side, so no
* zero-volt probe is needed in the cell. The branch current in the shunt run
* follows from the resistor's terminal voltages. The voltage run and the
* shunt run are combined by the double-injection formula.
ivcore  xdut.pg   xdut.a1o dc 0 ac 0
icore   0         xdut.pg  dc 0 ac 0
ivctat  xdut.rctg xdut.rct dc 0 ac 0
ictat   0         xdut.rctg dc 0 ac 0

* ----------------------------------------------------------------------------
* Closed-loop current steps
* ----------------------------------------------------------------------------
* 20 nA into RCT moves PC, the CTAT loop's control, and 20 nA into VA then
* moves PG, A1's output. Each is under 1% of its branch current, so the
* response stays small-signal, and A1's step comes after the CTAT loop has
* settled.
.param t_step_ctat = 2u
.param t_step_core = 10u
.param t_stop      = 30u
.param i_step      = 20n
.csparam t_step_ctat = {t_step_ctat}
.csparam t_step_core = {t_step_core}
.csparam t_stop      = {t_stop}
istctat 0 xdut.rct dc 0 pwl(0 0 {t_step_ctat} 0 {t_step_ctat + 1n} {i_step})
istcore 0 xdut.va  dc 0 pwl(0 0 {t_step_core} 0 {t_step_core + 1n} {i_step})

.control
set num_threads=1
save v(xdut.a1o) v(xdut.pg) v(xdut.rct) v(xdut.rctg) v(xdut.pc) v(xdut.va)
+ v(xdut.vb) v(xdut.ta1) v(xdut.su) i(vload)

* operating point
op
let a1_offset    = (v(xdut.vb) - v(xdut.va)) * 1000
let tail_vds     = v(xdut.ta1)
let ibias_op     = i(vload) * 1e6
let startup_node = v(xdut.su) * 1000
let drop_core    = v(xdut.a1o) - v(xdut.pg)
let drop_ctat    = v(xdut.rct) - v(xdut.rctg)
set drop_core    = $&drop_core
set drop_ctat    = $&drop_ctat
echo "a1_offset_mv = $&a1_offset"
echo "tail_vds_v = $&tail_vds"
echo "ibias_ua = $&ibias_op"
echo "startup_node_mv = $&startup_node"

* Break resistances from a 10 uA step across each. PG and RCTG only drive
* gates, so the step returns through the resistor alone.
alter @ivcore[dc] = 10u
alter @ivctat[dc] = 10u
op
let r_core = (v(xdut.a1o) - v(xdut.pg) - $drop_core) / 10u
let r_ctat = (v(xdut.rct) - v(xdut.rctg) - $drop_ctat) / 10u
alter @ivcore[dc] = 0
alter @ivctat[dc] = 0
let r_core_kohm = r_core / 1e3
let r_ctat_kohm = r_ctat / 1e3
set break_plot = $curplot

* A step that did not come back through the resistor fails both loops.
let break_ok = (r_core gt 100) & (r_core lt 1e5) & (r_ctat gt 100) & (r_ctat lt 1e5)
set break_ok = $&break_ok
echo "r_break_core_kohm = $&r_core_kohm"
echo "r_break_ctat_kohm = $&r_ctat_kohm"

* A1 loop, voltage run then shunt run
alter @ivcore[acmag] = 1
ac dec 40 10 1g
set core_voltage = $curplot
alter @ivcore[acmag] = 0
alter @icore[acmag] = 1
ac dec 40 10 1g
set core_current = $curplot
alter @icore[acmag] = 0

* CTAT loop, voltage run then shunt run
alter @ivctat[acmag] = 1
ac dec 40 10 1g
set ctat_voltage = $curplot
alter @ivctat[acmag] = 0
alter @ictat[acmag] = 1
ac dec 40 10 1g
set ctat_current = $curplot
alter @ictat[acmag] = 0

* loop gains
let tv_core = -({$core_voltage}.v(xdut.pg) + {$break_plot}.r_core) / {$core_voltage}.v(xdut.pg)
let ip_core = ({$core_current}.v(xdut.a1o) - {$core_current}.v(xdut.pg)) / {$break_plot}.r_core
let ti_core = -ip_core / (ip_core + 1)
let t_core  = (tv_core * ti_core - 1) / (tv_core + ti_core + 2)
let tv_ctat = -({$ctat_voltage}.v(xdut.rctg) + {$break_plot}.r_ctat) / {$ctat_voltage}.v(xdut.rctg)
let ip_ctat = ({$ctat_current}.v(xdut.rct) - {$ctat_current}.v(xdut.rctg)) / {$break_plot}.r_ctat
let ti_ctat = -ip_ctat / (ip_ctat + 1)
let t_ctat  = (tv_ctat * ti_ctat - 1) / (tv_ctat + ti_ctat + 2)
let db_core = db(t_core)
let db_ctat = db(t_ctat)
let ph_core = 180 / pi * cph(t_core)
let ph_ctat = 180 / pi * cph(t_ctat)

* A loop whose gain never falls through 0 dB keeps the sentinel and fails,
* and so does one that is positive at low frequency.
let f_core = -1
let f_ctat = -1
meas ac f_core when db_core = 0 fall = 1
meas ac f_ctat when db_ctat = 0 fall = 1
let pm_core = -180
let pm_ctat = -180
if f_core > 0
  meas ac phase_core find ph_core at = f_core
  let pm_core = 180 + phase_core
end
if f_ctat > 0
  meas ac phase_ctat find ph_ctat at = f_ctat
  let pm_ctat = 180 + phase_ctat
end
if abs(ph_core[0]) > 90
  let pm_core = -180
end
if abs(ph_ctat[0]) > 90
  let pm_ctat = -180
end
if $break_ok = 0
  let pm_core = -180
  let pm_ctat = -180
end
let dc_core = db_core[0]
let dc_ctat = db_ctat[0]
let ugf_core = f_core / 1e3
let ugf_ctat = f_ctat / 1e3
let pm_worst = pm_core
if pm_ctat < pm_worst
  let pm_worst = pm_ctat
end

echo "loop_gain_core_db = $&dc_core"
echo "loop_gain_ctat_db = $&dc_ctat"
echo "ugf_core_khz = $&ugf_core"
echo "ugf_ctat_khz = $&ugf_ctat"
echo "pm_core_deg = $&pm_core"
echo "pm_ctat_deg = $&pm_ctat"
echo "phase_margin_deg = $&pm_worst"

* Closed-loop steps, for benches/post/stability.py. The step at PC is under
* 1 mV on 1.2 V, so reltol is 1e-5. Against 1e-6 and a 5 ns step this moved
* the overshoots by under 0.05 points at tt. An abstol of 1e-15 made the
* transient several times slower and its operating point fall back to a
* transient op at ff, 1.98 V, -40 C, so abstol keeps its default. A vntol of
* 1e-7 did the same at sf, 1.62 V, -40 C, and vntol keeps its default too:
* reltol sets the tolerance of every node above 0.1 V, and the overshoots at
* tt and fast read the same to three digits without it.
option reltol=1e-5
tran 10n $&t_stop 0 10n
wrdata stability_steps.txt v(xdut.pc) v(xdut.pg)
.endc

.end
