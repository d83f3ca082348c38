* ----------------------------------------------------------------------------
* bethall_analog.spice    Analog channel above the leaf cells
* ----------------------------------------------------------------------------

.subckt bethall_analog VDD VSS VREF HALL_P HALL_N BIAS_EN CAL CAL_B TRACK TRACK_B
+ SAMPLE_B STROBE UPP8 UPP7 UPP6 UPP5 UPP4 UPP3 UPP2 UPP1 UPP0
+ UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DOUT

* Blocks
xbias     VDD VSS bias_en_d ibias                                   bethall_bias
xpreamp   VDD VSS HALL_P HALL_N outp outn ibias cal_d cal_b_d        bethall_preamp
xdac_p    VDD VSS outp VREF top_p track_d track_b_d sample_b_d upp8_d upp7_d upp6_d upp5_d upp4_d upp3_d upp2_d upp1_d upp0_d bethall_cdac
xdac_n    VDD VSS outn VREF top_n track_d track_b_d sample_b_d upn8_d upn7_d upn6_d upn5_d upn4_d upn3_d upn2_d upn1_d upn0_d bethall_cdac
xcmp      VDD VSS top_p top_n strobe_d cmp_p cmp_n                   bethall_comparator

* Control drivers
xdrv_bias_en   BIAS_EN   VSS VSS VDD VDD bias_en_d   sky130_fd_sc_hd__buf_1
xdrv_cal       CAL       VSS VSS VDD VDD cal_d       sky130_fd_sc_hd__buf_1
xdrv_cal_b     CAL_B     VSS VSS VDD VDD cal_b_d     sky130_fd_sc_hd__buf_1
xdrv_track     TRACK     VSS VSS VDD VDD track_d     sky130_fd_sc_hd__buf_2
xdrv_track_b   TRACK_B   VSS VSS VDD VDD track_b_d   sky130_fd_sc_hd__buf_2
xdrv_sample_b  SAMPLE_B  VSS VSS VDD VDD sample_b_d  sky130_fd_sc_hd__buf_2
xdrv_strobe    STROBE    VSS VSS VDD VDD strobe_d    sky130_fd_sc_hd__buf_2
xdrv_upp8      UPP8      VSS VSS VDD VDD upp8_d      sky130_fd_sc_hd__buf_2
xdrv_upp7      UPP7      VSS VSS VDD VDD upp7_d      sky130_fd_sc_hd__buf_2
xdrv_upp6      UPP6      VSS VSS VDD VDD upp6_d      sky130_fd_sc_hd__buf_2
xdrv_upp5      UPP5      VSS VSS VDD VDD upp5_d      sky130_fd_sc_hd__buf_2
xdrv_upp4      UPP4      VSS VSS VDD VDD upp4_d      sky130_fd_sc_hd__buf_2
xdrv_upp3      UPP3      VSS VSS VDD VDD upp3_d      sky130_fd_sc_hd__buf_2
xdrv_upp2      UPP2      VSS VSS VDD VDD upp2_d      sky130_fd_sc_hd__buf_2
xdrv_upp1      UPP1      VSS VSS VDD VDD upp1_d      sky130_fd_sc_hd__buf_2
xdrv_upp0      UPP0      VSS VSS VDD VDD upp0_d      sky130_fd_sc_hd__buf_2
xdrv_upn8      UPN8      VSS VSS VDD VDD upn8_d      sky130_fd_sc_hd__buf_2
xdrv_upn7      UPN7      VSS VSS VDD VDD upn7_d      sky130_fd_sc_hd__buf_2
xdrv_upn6      UPN6      VSS VSS VDD VDD upn6_d      sky130_fd_sc_hd__buf_2
xdrv_upn5      UPN5      VSS VSS VDD VDD upn5_d      sky130_fd_sc_hd__buf_2
xdrv_upn4      UPN4      VSS VSS VDD VDD upn4_d      sky130_fd_sc_hd__buf_2
xdrv_upn3      UPN3      VSS VSS VDD VDD upn3_d      sky130_fd_sc_hd__buf_2
xdrv_upn2      UPN2      VSS VSS VDD VDD upn2_d      sky130_fd_sc_hd__buf_2
xdrv_upn1      UPN1      VSS VSS VDD VDD upn1_d      sky130_fd_sc_hd__buf_2
xdrv_upn0      UPN0      VSS VSS VDD VDD upn0_d      sky130_fd_sc_hd__buf_2

* Comparator output buffers, the second one balances the latch load
xout_p    cmp_p VSS VSS VDD VDD DOUT     sky130_fd_sc_hd__buf_1
xout_n    cmp_n VSS VSS VDD VDD dout_n   sky130_fd_sc_hd__buf_1

* Estimated wire loads
cw_ibias       ibias       VSS 20f
cw_outp        outp        VSS 30f
cw_outn        outn        VSS 30f
cw_top_p       top_p       VSS 15f
cw_top_n       top_n       VSS 15f
cw_cmp_p       cmp_p       VSS 5f
cw_cmp_n       cmp_n       VSS 5f
cw_bias_en_d   bias_en_d   VSS 10f
cw_cal_d       cal_d       VSS 10f
cw_cal_b_d     cal_b_d     VSS 10f
cw_track_d     track_d     VSS 40f
cw_track_b_d   track_b_d   VSS 40f
cw_sample_b_d  sample_b_d  VSS 20f
cw_strobe_d    strobe_d    VSS 10f
cw_upp8_d      upp8_d      VSS 10f
cw_upp7_d      upp7_d      VSS 10f
cw_upp6_d      upp6_d      VSS 10f
cw_upp5_d      upp5_d      VSS 10f
cw_upp4_d      upp4_d      VSS 10f
cw_upp3_d      upp3_d      VSS 10f
cw_upp2_d      upp2_d      VSS 10f
cw_upp1_d      upp1_d      VSS 10f
cw_upp0_d      upp0_d      VSS 10f
cw_upn8_d      upn8_d      VSS 10f
cw_upn7_d      upn7_d      VSS 10f
cw_upn6_d      upn6_d      VSS 10f
cw_upn5_d      upn5_d      VSS 10f
cw_upn4_d      upn4_d      VSS 10f
cw_upn3_d      upn3_d      VSS 10f
cw_upn2_d      upn2_d      VSS 10f
cw_upn1_d      upn1_d      VSS 10f
cw_upn0_d      upn0_d      VSS 10f

.ends bethall_analog
