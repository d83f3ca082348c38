* bethall_preamp cut down to three pair fingers, a dummy and a load
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
X0 OUTN gp tail VSS sky130_fd_pr__nfet_01v8 ad=3 pd=20 as=5 ps=30 w=25 l=3
X1 tail gp OUTN VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=20
+ w=25 l=3
X2 OUTN gp tail VSS sky130_fd_pr__nfet_01v8 ad=2 pd=15 as=1.0k ps=0.1k w=25 l=3
X3 tail tail tail VSS sky130_fd_pr__nfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=3
X4 net_17 OUTN VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X5 net_17 OUTN VSS sky130_fd_pr__res_high_po_1p41 l=26.6
Cw0 OUTN VSS 1.5e-15
Cw1 gp tail 2.5e-16
.ends bethall_preamp
