* bethall_preamp with each pair side merged into one device of summed width
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
X0 OUTP gn tail VSS sky130_fd_pr__nfet_01v8 ad=10.875 pd=75.87 as=10.875 ps=75.87 w=75 l=3 nf=3
X2 OUTN gp tail VSS sky130_fd_pr__nfet_01v8 ad=10.875 pd=75.87 as=10.875 ps=75.87 w=75 l=3 nf=3
X4 gp VDD INP VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X5 tail tail OUTN VSS sky130_fd_pr__nfet_01v8 ad=3.625 pd=25.29 as=1.0962k ps=7.6644k w=25 l=3
X6 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=3
X7 net_17 OUTN VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X8 net_17 VDD VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X9 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X10 net_19 VDD VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X11 net_19 OUTP VSS sky130_fd_pr__res_high_po_1p41 l=26.6
.ends bethall_preamp
