* Two mirror fingers on the same nets, of different length and width
.subckt bethall_bias VDD VSS EN IBIAS
X0 IBIAS nb VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=3
X1 IBIAS nb VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=4
X2 VSS nb IBIAS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=5 l=3
X3 IBIAS nb VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=3
X4 IBIAS nb VSS VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=3
.ends bethall_bias
