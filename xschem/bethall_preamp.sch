v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
bethall_preamp.sch    Weak-inversion Hall preamp with tail sink
----------------------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -180 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -140 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -200 -100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=IBIAS}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=CAL}
C {devices/ipin.sym} -200 20 0 0 {name=p9 lab=CAL_B}
T {Input switches} 100 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 0 {name=MSP L=0.15 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 180 -210 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 180 -240 0 1 {name=l4 lab=VSS}
T {W=40 L=0.15 always on, matches MSN (separate instance)} 230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MSN L=0.15 W=40 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l6 lab=CAL_B}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l8 lab=VSS}
T {W=40 L=0.15: at W=10 its 2.5 kOhm (ss, 1.62 V, -40 C) slowed the gate} 230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 40 0 0 {name=MSH L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 10 0 1 {name=l9 lab=GP}
C {devices/lab_pin.sym} 140 40 0 0 {name=l10 lab=CAL}
C {devices/lab_pin.sym} 180 70 0 1 {name=l11 lab=GN}
C {devices/lab_pin.sym} 180 40 0 1 {name=l12 lab=VSS}
T {W=10 L=0.15 shorts the gates during calibration} 230 20 0 0 0.2 0.2 {}
T {Loads} 700 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 720 -560 0 0 {name=R1A W=1.41 L=26.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l14 lab=RS1A}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l15 lab=VSS}
T {W=1.41 L=26.6 x2 in series, 12.7 kOhm for twice the first} 750 -570 0 0 0.2 0.2 {}
T {tail, L up 2% for r_o and the tail ratio, A = 11.36 at 27 C} 750 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -450 0 0 {name=R1B W=1.41 L=26.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l16 lab=RS1A}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -560 0 0 {name=R2A W=1.41 L=26.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l20 lab=RS2A}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l21 lab=VSS}
T {same segment as R1A, every segment a separate instance} 1050 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -450 0 0 {name=R2B W=1.41 L=26.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l22 lab=RS2A}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 1000 -450 0 0 {name=l24 lab=VSS}
T {Input pair} 700 -300 0 0 0.3 0.3 {}
T {Four halves for the cross-quad, each a separate instance, so the} 700 -270 0 0 0.2 0.2 {}
T {offset bench sees their mismatch. mult=2 copies share one draw, which the} 700 -250 0 0 0.2 0.2 {}
T {kit scales as one device of 1500 um. nfet_01v8 has no bin above 1010 um.} 700 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=M1A L=3 W=750 nf=15 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -190 0 1 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 700 -160 0 0 {name=l26 lab=GP}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l27 lab=TAIL}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l28 lab=VSS}
T {2 x 750/3: a side is 3000/3, W/L twice the first cut for twice} 790 -180 0 0 0.2 0.2 {}
T {the current. L=3, not 4, so the plate charges 9000 um2 of gate a side} 790 -160 0 0 0.2 0.2 {}
T {half of M1, separate instance} 790 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 0 {name=M1B L=3 W=750 nf=15 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -70 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l30 lab=GP}
C {devices/lab_pin.sym} 740 -10 0 1 {name=l31 lab=TAIL}
C {devices/lab_pin.sym} 740 -40 0 1 {name=l32 lab=VSS}
T {half of M1, separate instance} 790 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=M2A L=3 W=750 nf=15 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -190 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l34 lab=GN}
C {devices/lab_pin.sym} 1140 -130 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 1140 -160 0 1 {name=l36 lab=VSS}
T {half of M2, separate instance} 1190 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -40 0 0 {name=M2B L=3 W=750 nf=15 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -70 0 1 {name=l37 lab=OUTP}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l38 lab=GN}
C {devices/lab_pin.sym} 1140 -10 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1140 -40 0 1 {name=l40 lab=VSS}
T {half of M2, separate instance} 1190 -60 0 0 0.2 0.2 {}
T {Tail sink} 700 80 0 0 0.3 0.3 {}
T {Nine units of W=120 L=3, each a separate instance: sigma(V_T) is} 700 110 0 0 0.2 0.2 {}
T {3.356 mV um / sqrt(360 um2) = 0.18 mV a unit from the kit, and the} 700 130 0 0 0.2 0.2 {}
T {row is drawn in common centroid with dummies. At L=3 the sink's DIBL lets} 700 150 0 0 0.2 0.2 {}
T {the 1:8 ratio rise with temperature, which offsets the pair's r_o loss when hot.} 700 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 230 0 0 {name=MREF L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 200 0 1 {name=l41 lab=IBIAS}
C {devices/lab_pin.sym} 700 230 0 0 {name=l42 lab=IBIAS}
C {devices/lab_pin.sym} 740 260 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 740 230 0 1 {name=l44 lab=VSS}
T {W=120 L=3 moderate inversion, saturates near 0.15 V, separate instance} 790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 230 0 0 {name=MTAIL1 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 200 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1040 230 0 1 {name=l48 lab=VSS}
T {unit as MREF, 1 of 8, separate instance} 1090 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 230 0 0 {name=MTAIL2 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l52 lab=VSS}
T {unit 2 of 8, separate instance} 1390 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 230 0 0 {name=MTAIL3 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 200 0 1 {name=l53 lab=TAIL}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 1640 260 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1640 230 0 1 {name=l56 lab=VSS}
T {unit 3 of 8, separate instance} 1690 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 230 0 0 {name=MTAIL4 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l57 lab=TAIL}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 1940 260 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1940 230 0 1 {name=l60 lab=VSS}
T {unit 4 of 8, separate instance} 1990 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 370 0 0 {name=MTAIL5 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 340 0 1 {name=l61 lab=TAIL}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 1040 400 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1040 370 0 1 {name=l64 lab=VSS}
T {unit 5 of 8, separate instance} 1090 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 370 0 0 {name=MTAIL6 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l65 lab=TAIL}
C {devices/lab_pin.sym} 1300 370 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 1340 400 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l68 lab=VSS}
T {unit 6 of 8, separate instance} 1390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 370 0 0 {name=MTAIL7 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 340 0 1 {name=l69 lab=TAIL}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l70 lab=IBIAS}
C {devices/lab_pin.sym} 1640 400 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1640 370 0 1 {name=l72 lab=VSS}
T {unit 7 of 8, separate instance} 1690 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 370 0 0 {name=MTAIL8 L=3 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 340 0 1 {name=l73 lab=TAIL}
C {devices/lab_pin.sym} 1900 370 0 0 {name=l74 lab=IBIAS}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1940 370 0 1 {name=l76 lab=VSS}
T {unit 8 of 8, separate instance} 1990 350 0 0 0.2 0.2 {}
T {MTAIL1 to MTAIL8 mirror IBIAS 1:8 into the tail} 1020 480 0 0 0.2 0.2 {}
