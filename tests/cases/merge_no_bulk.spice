* A pair finger that lost its bulk node
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
X0 OUTN gp tail VSS sky130_fd_pr__nfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=3
X1 OUTN gp tail sky130_fd_pr__nfet_01v8 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=3
.ends bethall_preamp
