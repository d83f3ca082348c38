bethall top: whole channel with the sequencer in d_cosim
* ----------------------------------------------------------------------------
* top.sp    Whole channel, calibration and first codes
* ----------------------------------------------------------------------------

.include hall_plate.spice
.include ../spice/bethall_analog.spice

.param vdd=1.8 vref=0.25 vplate=1.5
.param tclk=500n t_en=1u
.param t_write1={t_en + 157.5*tclk}
.param t_write2={t_write1 + 13*tclk}
.param t_stop={t_write2 + 13.5*tclk}

* Supplies and references
vdd       vdd       0  {vdd}
vss       vss       0  0
vref_src  vref_src  0  {vref}
rref      vref_src  vref  50
vplate    plate_bias 0 {vplate}

* Field in mT, stepped as the next conversion starts to track
vfield    field     0  pwl(0 75 {t_write1+20n} 75 {t_write1+30n} -75 {t_write2+20n} -75 {t_write2+30n} 0)

* Plate
xplate    plate_bias 0 hall_p hall_n field  hall_plate

* Clock and enable through 50 Ohm with real edges
vclk      clk_src   0  pulse(0 {vdd} 0.25u 2n 2n 248n {tclk})
rclk      clk_src   clk    50
ven       en_src    0  pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren       en_src    en     50

* Input buffers into the logic
xclk_in   clk  vss vss vdd vdd clk_buf  sky130_fd_sc_hd__buf_1
xen_in    en   vss vss vdd vdd en_buf   sky130_fd_sc_hd__buf_1

* Sequencer
ain       [clk_buf en_buf dout] [d_clk d_en d_dout] to_logic
aseq      [d_dout d_en d_clk] [d_upn8 d_upn7 d_upn6 d_upn5 d_upn4 d_upn3 d_upn2 d_upn1 d_upn0 d_upp8 d_upp7 d_upp6 d_upp5 d_upp4 d_upp3 d_upp2 d_upp1 d_upp0 d_strobe d_sample_b d_track_b d_track d_cal_b d_cal d_bias_en d_ready d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] sequencer
actrl     [d_bias_en d_cal d_cal_b d_track d_track_b d_sample_b d_strobe d_upp0 d_upp1 d_upp2 d_upp3 d_upp4 d_upp5 d_upp6 d_upp7 d_upp8 d_upn0 d_upn1 d_upn2 d_upn3 d_upn4 d_upn5 d_upn6 d_upn7 d_upn8] [bias_en cal cal_b track track_b sample_b strobe upp0 upp1 upp2 upp3 upp4 upp5 upp6 upp7 upp8 upn0 upn1 upn2 upn3 upn4 upn5 upn6 upn7 upn8] to_analog
ares      [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9 d_valid d_ready] [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid ready] to_analog

.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1f)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/bethall_sequencer.vvp"]

* Channel
xchannel  vdd vss vref hall_p hall_n bias_en cal cal_b track track_b sample_b strobe
+ upp8 upp7 upp6 upp5 upp4 upp3 upp2 upp1 upp0
+ upn8 upn7 upn6 upn5 upn4 upn3 upn2 upn1 upn0 dout  bethall_analog

.save i(vdd) i(vref_src) v(en) v(valid) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
* The floating top plates hold the sample as charge, and the default reltol
* lets their voltage wander by several LSB over a conversion.
.option reltol=1e-4
.tran 50n {t_stop}

* Power while converting
.meas tran vdd_current avg i(vdd)      from={t_write1} to={t_stop}
.meas tran ref_current avg i(vref_src) from={t_write1} to={t_stop}
.meas tran power_uw    param='-1e6*(vdd_current*vdd + ref_current*vref)'

.control
run

* Codes for the post script
linearize v(en) v(valid) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
wrdata top_codes.txt v(en) v(valid) v(ready) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* The cosimulation cannot run twice, so batch mode must not rerun the .tran
quit
.endc

.end
