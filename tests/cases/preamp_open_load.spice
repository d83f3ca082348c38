* bethall_preamp whose OUTN load does not reach VDD
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
X1 OUTN gp tail VSS sky130_fd_pr__nfet_01v8 w=25 l=3
X7 net_17 OUTN VSS sky130_fd_pr__res_high_po_1p41 l=26.6
X8 net_18 VDD VSS sky130_fd_pr__res_high_po_1p41 l=26.6
.ends bethall_preamp
