* DAC side with a garbled width
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
XCX OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
.subckt bethall_cdac VDD VSS VIN VREF TOP TRACK TRACK_B SAMPLE_B UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
*.PININFO VDD:B VSS:B VIN:I VREF:I TOP:B
XMTOP TOP SAMPLE_B VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XC8 TOP PLATE8 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=256 m=256
XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=128 m=128
XC6 TOP PLATE6 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=64 m=64
XC5 TOP PLATE5 sky130_fd_pr__cap_mim_m3_1 W=2um L=2 MF=32 m=32
XC4 TOP PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=16 m=16
XC3 TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=8 m=8
XC2 TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=4 m=4
XC1 TOP PLATE1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=2 m=2
XC0 TOP PLATE0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XCDUMMY TOP PLATE_DUMMY sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends
