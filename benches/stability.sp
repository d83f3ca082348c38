bethall_bias loop stability
* ----------------------------------------------------------------------------
* stability.sp    Phase margin of every bethall_bias feedback loop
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

* ----------------------------------------------------------------------------
* Current injection at the load side of each break
* ----------------------------------------------------------------------------
* Each loop is opened at its zero-volt source inside the cell (VLOOPA for A1,
* VLOOPC for A2). A voltage run and a current run are combined by the
* double-injection formula, so the loading on both sides of the break is kept.
icore   0       xdut.pg 0 ac 0
ictat   0       xdut.pc 0 ac 0

.control
set num_threads=1
save v(xdut.a1o) v(xdut.pg) i(v.xdut.vloopa) v(xdut.pca) v(xdut.pc) i(v.xdut.vloopc)
+ v(xdut.va) v(xdut.vb) v(xdut.ta1) i(vload)

* operating point
op
let a1_offset = (v(xdut.vb) - v(xdut.va)) * 1000
let tail_vds  = v(xdut.ta1)
let ibias_op  = i(vload) * 1e6
echo "a1_offset_mv = $&a1_offset"
echo "tail_vds_v = $&tail_vds"
echo "ibias_ua = $&ibias_op"

* A1 loop, voltage run then current run
alter @v.xdut.vloopa[acmag] = 1
ac dec 40 10 1g
set core_voltage = $curplot
alter @v.xdut.vloopa[acmag] = 0
alter @icore[acmag] = 1
ac dec 40 10 1g
set core_current = $curplot
alter @icore[acmag] = 0

* A2 loop, voltage run then current run
alter @v.xdut.vloopc[acmag] = 1
ac dec 40 10 1g
set ctat_voltage = $curplot
alter @v.xdut.vloopc[acmag] = 0
alter @ictat[acmag] = 1
ac dec 40 10 1g
set ctat_current = $curplot

* loop gains
let tv_core = -{$core_voltage}.v(xdut.a1o) / {$core_voltage}.v(xdut.pg)
let ip_core = {$core_current}.i(v.xdut.vloopa)
let ti_core = -ip_core / (ip_core + 1)
let t_core  = (tv_core * ti_core - 1) / (tv_core + ti_core + 2)
let tv_ctat = -{$ctat_voltage}.v(xdut.pca) / {$ctat_voltage}.v(xdut.pc)
let ip_ctat = {$ctat_current}.i(v.xdut.vloopc)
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
.endc

.end
