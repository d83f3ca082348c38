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
C {sky130_fd_pr/nfet_01v8.sym} 160 -240 0 0 {name=MSP L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -270 0 1 {name=l1 lab=INP}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 180 -210 0 1 {name=l3 lab=GP}
C {devices/lab_pin.sym} 180 -240 0 1 {name=l4 lab=VSS}
T {W=10 L=0.15 always on, matches MSN's resistance and noise} 230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MSN L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l5 lab=INN}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l6 lab=CAL_B}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l7 lab=GN}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l8 lab=VSS}
T {W=10 L=0.15 low on-resistance at 0.75 V common mode} 230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 40 0 0 {name=MSH L=0.15 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 10 0 1 {name=l9 lab=GP}
C {devices/lab_pin.sym} 140 40 0 0 {name=l10 lab=CAL}
C {devices/lab_pin.sym} 180 70 0 1 {name=l11 lab=GN}
C {devices/lab_pin.sym} 180 40 0 1 {name=l12 lab=VSS}
T {W=10 L=0.15 shorts the gates during calibration} 230 20 0 0 0.2 0.2 {}
T {Loads} 700 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 720 -560 0 0 {name=R1A W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l14 lab=RS1A}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l15 lab=VSS}
T {W=1.41 L=26.1 x4 sets A = 11.36 at 27 C} 750 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 -450 0 0 {name=R1B W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l16 lab=RS1A}
C {devices/lab_pin.sym} 720 -420 0 1 {name=l17 lab=RS1B}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -340 0 0 {name=R1C W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l19 lab=RS1B}
C {devices/lab_pin.sym} 720 -310 0 1 {name=l20 lab=RS1C}
C {devices/lab_pin.sym} 700 -340 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 -230 0 0 {name=R1D W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l22 lab=RS1C}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -560 0 0 {name=R2A W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -590 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l26 lab=RS2A}
C {devices/lab_pin.sym} 1000 -560 0 0 {name=l27 lab=VSS}
T {W=1.41 L=26.1 x4 sets A = 11.36 at 27 C} 1050 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 -450 0 0 {name=R2B W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l28 lab=RS2A}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l29 lab=RS2B}
C {devices/lab_pin.sym} 1000 -450 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -340 0 0 {name=R2C W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l31 lab=RS2B}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l32 lab=RS2C}
C {devices/lab_pin.sym} 1000 -340 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1020 -230 0 0 {name=R2D W=1.41 L=26.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l34 lab=RS2C}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l35 lab=OUTP}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l36 lab=VSS}
T {Input pair} 700 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 40 0 0 {name=M1 L=4 W=1000 nf=20 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 10 0 1 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 700 40 0 0 {name=l38 lab=GP}
C {devices/lab_pin.sym} 740 70 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 740 40 0 1 {name=l40 lab=VSS}
T {W=2x1000 L=4 weak inversion, flicker area, r_o at 125 C} 790 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 40 0 0 {name=M2 L=4 W=1000 nf=20 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l41 lab=OUTP}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l42 lab=GN}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l44 lab=VSS}
T {W=2x1000 L=4 separate instance so the pair mismatches} 1090 20 0 0 0.2 0.2 {}
T {Tail sink} 700 220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MREF L=4 W=160 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 1 {name=l45 lab=IBIAS}
C {devices/lab_pin.sym} 700 300 0 0 {name=l46 lab=IBIAS}
C {devices/lab_pin.sym} 740 330 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 740 300 0 1 {name=l48 lab=VSS}
T {W=160 L=4 moderate inversion, saturates near 0.15 V} 790 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MTAIL L=4 W=160 nf=16 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l50 lab=IBIAS}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l52 lab=VSS}
T {W=160 L=4 x4 mirrors IBIAS 1:4 into the tail} 1090 280 0 0 0.2 0.2 {}
