** bethall_preamp cut down, in the form xschem netlists it
.subckt bethall_preamp VDD VSS INP INN OUTP OUTN IBIAS CAL CAL_B
*.PININFO VDD:B VSS:B INP:I INN:I OUTP:O OUTN:O IBIAS:I CAL:I CAL_B:I
XR1A RS1A VDD VSS sky130_fd_pr__res_high_po W=1.41 L=26.6 mult=1 m=1
XR1B OUTN RS1A VSS sky130_fd_pr__res_high_po W=1.41 L=26.6 mult=1 m=1
XM1A OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 L=3 W=750 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XM1B OUTN GP TAIL VSS sky130_fd_pr__nfet_01v8 L=3 W=750 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
XM2A OUTP GN TAIL VSS sky130_fd_pr__nfet_01v8 L=3 W=750 nf=15 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=2 m=2
.ends
