* DAC side as the sign-off netlist writes it, one group over two lines
.subckt bethall_cdac VDD VSS VIN VREF TOP TRACK TRACK_B SAMPLE_B UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
xc8 top plate8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=128 m=128
xc8b top plate8 sky130_fd_pr__cap_mim_m3_1
+ w=2 l=2 mf=128 m=128
xc7 top plate7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=128 m=128
xc6 top plate6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=64 m=64
xc5 top plate5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=32 m=32
xc4 top plate4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=16 m=16
xc3 top plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=8 m=8
xc2 top plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=4 m=4
xc1 top plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=2 m=2
xc0 top plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
xcdummy top plate_dummy sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mf=1 m=1
.ends bethall_cdac
