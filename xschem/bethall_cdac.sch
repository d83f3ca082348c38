v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bethall_cdac.sch    One side of the capacitor DAC
----------------------------------------------------------------} 0 -260 0 0 0.35 0.35 {}
T {Ports} 0 -60 0 0 0.30 0.30 {}
C {devices/iopin.sym} 20 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 20 80 0 0 {name=p3 lab=VIN}
C {devices/ipin.sym} 20 120 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 20 160 0 0 {name=p5 lab=TOP}
C {devices/ipin.sym} 20 200 0 0 {name=p6 lab=TRACK}
C {devices/ipin.sym} 20 240 0 0 {name=p7 lab=TRACK_B}
C {devices/ipin.sym} 20 280 0 0 {name=p8 lab=SAMPLE_B}
C {devices/ipin.sym} 20 320 0 0 {name=p9 lab=UP8}
C {devices/ipin.sym} 20 360 0 0 {name=p10 lab=UP7}
C {devices/ipin.sym} 20 400 0 0 {name=p11 lab=UP6}
C {devices/ipin.sym} 20 440 0 0 {name=p12 lab=UP5}
C {devices/ipin.sym} 20 480 0 0 {name=p13 lab=UP4}
C {devices/ipin.sym} 20 520 0 0 {name=p14 lab=UP3}
C {devices/ipin.sym} 20 560 0 0 {name=p15 lab=UP2}
C {devices/ipin.sym} 20 600 0 0 {name=p16 lab=UP1}
C {devices/ipin.sym} 20 640 0 0 {name=p17 lab=UP0}
T {Top-plate switch} 260 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MTOP L=0.35 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=SAMPLE_B}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=TOP}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {8/0.35: 0.9 kOhm in track, L=0.35 keeps
the off-state leakage near 1 pA} 410 90 0 0 0.20 0.20 {}
T {Group 8, 256 units} 840 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 100 0 0 {name=C8 model=cap_mim_m3_1 W=2 L=2 MF=256 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 1 {name=l5 lab=TOP}
C {devices/lab_pin.sym} 900 130 0 1 {name=l6 lab=PLATE8}
T {MF copies share one mismatch draw of unit size,
so array mismatch is carried by the model.
c1 is the metal3 bottom plate, which has
more substrate capacitance, so it is switched} 1010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MIN8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 880 300 0 0 {name=l8 lab=TRACK}
C {devices/lab_pin.sym} 920 330 0 1 {name=l9 lab=PLATE8}
C {devices/lab_pin.sym} 920 300 0 1 {name=l10 lab=VSS}
T {4/0.15: input gate, scaled with the group} 1010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MIP8 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l11 lab=VIN}
C {devices/lab_pin.sym} 880 450 0 0 {name=l12 lab=TRACK_B}
C {devices/lab_pin.sym} 920 480 0 1 {name=l13 lab=PLATE8}
C {devices/lab_pin.sym} 920 450 0 1 {name=l14 lab=VDD}
T {8/0.15: carries the top of the
VIN range, twice the nfet} 1010 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MUP8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 880 600 0 0 {name=l16 lab=UP8}
C {devices/lab_pin.sym} 920 630 0 1 {name=l17 lab=PLATE8}
C {devices/lab_pin.sym} 920 600 0 1 {name=l18 lab=VSS}
T {1/0.15: settles a VREF step in ns} 1010 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MDN8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l19 lab=PLATE8}
C {devices/lab_pin.sym} 880 750 0 0 {name=l20 lab=DOWN8}
C {devices/lab_pin.sym} 920 780 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 920 750 0 1 {name=l22 lab=VSS}
T {1/0.15: same as the
reference switch} 1010 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 950 0 0 {name=MNP8a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 920 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 880 950 0 0 {name=l24 lab=TRACK}
C {devices/lab_pin.sym} 920 980 0 1 {name=l25 lab=NOR_MID8}
C {devices/lab_pin.sym} 920 950 0 1 {name=l26 lab=VDD}
T {NOR of TRACK and UP8, minimum size} 1010 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=MNP8b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l27 lab=NOR_MID8}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l28 lab=UP8}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l29 lab=DOWN8}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNN8a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=l31 lab=DOWN8}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l32 lab=TRACK}
C {devices/lab_pin.sym} 920 1230 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNN8b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l35 lab=DOWN8}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l36 lab=UP8}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l38 lab=VSS}
T {Group 7, 128 units} 1340 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=C7 model=cap_mim_m3_1 W=2 L=2 MF=128 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l39 lab=TOP}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l40 lab=PLATE7}
T {128 units} 1510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MIN7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 lab=VIN}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 lab=TRACK}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l43 lab=PLATE7}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l44 lab=VSS}
T {2/0.15: input gate, scaled with the group} 1510 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=MIP7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l45 lab=VIN}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l46 lab=TRACK_B}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l47 lab=PLATE7}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l48 lab=VDD}
T {4/0.15: carries the top of the
VIN range, twice the nfet} 1510 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MUP7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l49 lab=VREF}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l50 lab=UP7}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l51 lab=PLATE7}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l52 lab=VSS}
T {0.5/0.15: settles a VREF step in ns} 1510 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=MDN7 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 1 {name=l53 lab=PLATE7}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l54 lab=DOWN7}
C {devices/lab_pin.sym} 1420 780 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1420 750 0 1 {name=l56 lab=VSS}
T {0.5/0.15: same as the
reference switch} 1510 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 950 0 0 {name=MNP7a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l58 lab=TRACK}
C {devices/lab_pin.sym} 1420 980 0 1 {name=l59 lab=NOR_MID7}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l60 lab=VDD}
T {NOR of TRACK and UP7, minimum size} 1510 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1050 0 0 {name=MNP7b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1020 0 1 {name=l61 lab=NOR_MID7}
C {devices/lab_pin.sym} 1380 1050 0 0 {name=l62 lab=UP7}
C {devices/lab_pin.sym} 1420 1080 0 1 {name=l63 lab=DOWN7}
C {devices/lab_pin.sym} 1420 1050 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MNN7a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l65 lab=DOWN7}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l66 lab=TRACK}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1300 0 0 {name=MNN7b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1270 0 1 {name=l69 lab=DOWN7}
C {devices/lab_pin.sym} 1380 1300 0 0 {name=l70 lab=UP7}
C {devices/lab_pin.sym} 1420 1330 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1420 1300 0 1 {name=l72 lab=VSS}
T {Group 6, 64 units} 1840 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=64 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l73 lab=TOP}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l74 lab=PLATE6}
T {64 units} 2010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MIN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l75 lab=VIN}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l76 lab=TRACK}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l77 lab=PLATE6}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l78 lab=VSS}
T {1/0.15: input gate, scaled with the group} 2010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 450 0 0 {name=MIP6 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l79 lab=VIN}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l80 lab=TRACK_B}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l81 lab=PLATE6}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l82 lab=VDD}
T {2/0.15: carries the top of the
VIN range, twice the nfet} 2010 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=MUP6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l83 lab=VREF}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l84 lab=UP6}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l85 lab=PLATE6}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l86 lab=VSS}
T {0.42/0.15: minimum size} 2010 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 750 0 0 {name=MDN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 720 0 1 {name=l87 lab=PLATE6}
C {devices/lab_pin.sym} 1880 750 0 0 {name=l88 lab=DOWN6}
C {devices/lab_pin.sym} 1920 780 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1920 750 0 1 {name=l90 lab=VSS}
T {0.42/0.15: same as the
reference switch} 2010 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 950 0 0 {name=MNP6a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l92 lab=TRACK}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l93 lab=NOR_MID6}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l94 lab=VDD}
T {NOR of TRACK and UP6, minimum size} 2010 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1050 0 0 {name=MNP6b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1020 0 1 {name=l95 lab=NOR_MID6}
C {devices/lab_pin.sym} 1880 1050 0 0 {name=l96 lab=UP6}
C {devices/lab_pin.sym} 1920 1080 0 1 {name=l97 lab=DOWN6}
C {devices/lab_pin.sym} 1920 1050 0 1 {name=l98 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MNN6a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l99 lab=DOWN6}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l100 lab=TRACK}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1300 0 0 {name=MNN6b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 1 {name=l103 lab=DOWN6}
C {devices/lab_pin.sym} 1880 1300 0 0 {name=l104 lab=UP6}
C {devices/lab_pin.sym} 1920 1330 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1920 1300 0 1 {name=l106 lab=VSS}
T {Group 5, 32 units} 2340 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l107 lab=TOP}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l108 lab=PLATE5}
T {32 units} 2510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l109 lab=VIN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l110 lab=TRACK}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l111 lab=PLATE5}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l112 lab=VSS}
T {0.5/0.15: input gate, scaled with the group} 2510 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 450 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l113 lab=VIN}
C {devices/lab_pin.sym} 2380 450 0 0 {name=l114 lab=TRACK_B}
C {devices/lab_pin.sym} 2420 480 0 1 {name=l115 lab=PLATE5}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l116 lab=VDD}
T {1/0.15: carries the top of the
VIN range, twice the nfet} 2510 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MUP5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l117 lab=VREF}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l118 lab=UP5}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l119 lab=PLATE5}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l120 lab=VSS}
T {0.42/0.15: minimum size} 2510 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 750 0 0 {name=MDN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 720 0 1 {name=l121 lab=PLATE5}
C {devices/lab_pin.sym} 2380 750 0 0 {name=l122 lab=DOWN5}
C {devices/lab_pin.sym} 2420 780 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2420 750 0 1 {name=l124 lab=VSS}
T {0.42/0.15: same as the
reference switch} 2510 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 950 0 0 {name=MNP5a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l126 lab=TRACK}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l127 lab=NOR_MID5}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l128 lab=VDD}
T {NOR of TRACK and UP5, minimum size} 2510 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1050 0 0 {name=MNP5b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 1 {name=l129 lab=NOR_MID5}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l130 lab=UP5}
C {devices/lab_pin.sym} 2420 1080 0 1 {name=l131 lab=DOWN5}
C {devices/lab_pin.sym} 2420 1050 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNN5a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l133 lab=DOWN5}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l134 lab=TRACK}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=MNN5b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l137 lab=DOWN5}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l138 lab=UP5}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l140 lab=VSS}
T {Group 4, 16 units} 2840 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2900 70 0 1 {name=l141 lab=TOP}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l142 lab=PLATE4}
T {16 units} 3010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MIN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l143 lab=VIN}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l144 lab=TRACK}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l145 lab=PLATE4}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l146 lab=VSS}
T {0.42/0.15: input gate, minimum size} 3010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 450 0 0 {name=MIP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 420 0 1 {name=l147 lab=VIN}
C {devices/lab_pin.sym} 2880 450 0 0 {name=l148 lab=TRACK_B}
C {devices/lab_pin.sym} 2920 480 0 1 {name=l149 lab=PLATE4}
C {devices/lab_pin.sym} 2920 450 0 1 {name=l150 lab=VDD}
T {0.84/0.15: carries the top of the
VIN range, twice the nfet} 3010 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 600 0 0 {name=MUP4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 570 0 1 {name=l151 lab=VREF}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l152 lab=UP4}
C {devices/lab_pin.sym} 2920 630 0 1 {name=l153 lab=PLATE4}
C {devices/lab_pin.sym} 2920 600 0 1 {name=l154 lab=VSS}
T {0.42/0.15: minimum size} 3010 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 750 0 0 {name=MDN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 720 0 1 {name=l155 lab=PLATE4}
C {devices/lab_pin.sym} 2880 750 0 0 {name=l156 lab=DOWN4}
C {devices/lab_pin.sym} 2920 780 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 2920 750 0 1 {name=l158 lab=VSS}
T {0.42/0.15: same as the
reference switch} 3010 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 950 0 0 {name=MNP4a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 920 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2880 950 0 0 {name=l160 lab=TRACK}
C {devices/lab_pin.sym} 2920 980 0 1 {name=l161 lab=NOR_MID4}
C {devices/lab_pin.sym} 2920 950 0 1 {name=l162 lab=VDD}
T {NOR of TRACK and UP4, minimum size} 3010 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1050 0 0 {name=MNP4b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1020 0 1 {name=l163 lab=NOR_MID4}
C {devices/lab_pin.sym} 2880 1050 0 0 {name=l164 lab=UP4}
C {devices/lab_pin.sym} 2920 1080 0 1 {name=l165 lab=DOWN4}
C {devices/lab_pin.sym} 2920 1050 0 1 {name=l166 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1200 0 0 {name=MNN4a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1170 0 1 {name=l167 lab=DOWN4}
C {devices/lab_pin.sym} 2880 1200 0 0 {name=l168 lab=TRACK}
C {devices/lab_pin.sym} 2920 1230 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 2920 1200 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1300 0 0 {name=MNN4b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 1270 0 1 {name=l171 lab=DOWN4}
C {devices/lab_pin.sym} 2880 1300 0 0 {name=l172 lab=UP4}
C {devices/lab_pin.sym} 2920 1330 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 2920 1300 0 1 {name=l174 lab=VSS}
T {Group 3, 8 units} 3340 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 100 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 70 0 1 {name=l175 lab=TOP}
C {devices/lab_pin.sym} 3400 130 0 1 {name=l176 lab=PLATE3}
T {8 units} 3510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 300 0 0 {name=MIN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 270 0 1 {name=l177 lab=VIN}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l178 lab=TRACK}
C {devices/lab_pin.sym} 3420 330 0 1 {name=l179 lab=PLATE3}
C {devices/lab_pin.sym} 3420 300 0 1 {name=l180 lab=VSS}
T {0.42/0.15: input gate, minimum size} 3510 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 450 0 0 {name=MIP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 420 0 1 {name=l181 lab=VIN}
C {devices/lab_pin.sym} 3380 450 0 0 {name=l182 lab=TRACK_B}
C {devices/lab_pin.sym} 3420 480 0 1 {name=l183 lab=PLATE3}
C {devices/lab_pin.sym} 3420 450 0 1 {name=l184 lab=VDD}
T {0.42/0.15: minimum size} 3510 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 600 0 0 {name=MUP3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l185 lab=VREF}
C {devices/lab_pin.sym} 3380 600 0 0 {name=l186 lab=UP3}
C {devices/lab_pin.sym} 3420 630 0 1 {name=l187 lab=PLATE3}
C {devices/lab_pin.sym} 3420 600 0 1 {name=l188 lab=VSS}
T {0.42/0.15: minimum size} 3510 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 750 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 720 0 1 {name=l189 lab=PLATE3}
C {devices/lab_pin.sym} 3380 750 0 0 {name=l190 lab=DOWN3}
C {devices/lab_pin.sym} 3420 780 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3420 750 0 1 {name=l192 lab=VSS}
T {0.42/0.15: same as the
reference switch} 3510 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 950 0 0 {name=MNP3a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 920 0 1 {name=l193 lab=VDD}
C {devices/lab_pin.sym} 3380 950 0 0 {name=l194 lab=TRACK}
C {devices/lab_pin.sym} 3420 980 0 1 {name=l195 lab=NOR_MID3}
C {devices/lab_pin.sym} 3420 950 0 1 {name=l196 lab=VDD}
T {NOR of TRACK and UP3, minimum size} 3510 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1050 0 0 {name=MNP3b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1020 0 1 {name=l197 lab=NOR_MID3}
C {devices/lab_pin.sym} 3380 1050 0 0 {name=l198 lab=UP3}
C {devices/lab_pin.sym} 3420 1080 0 1 {name=l199 lab=DOWN3}
C {devices/lab_pin.sym} 3420 1050 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1200 0 0 {name=MNN3a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1170 0 1 {name=l201 lab=DOWN3}
C {devices/lab_pin.sym} 3380 1200 0 0 {name=l202 lab=TRACK}
C {devices/lab_pin.sym} 3420 1230 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 3420 1200 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1300 0 0 {name=MNN3b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1270 0 1 {name=l205 lab=DOWN3}
C {devices/lab_pin.sym} 3380 1300 0 0 {name=l206 lab=UP3}
C {devices/lab_pin.sym} 3420 1330 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 3420 1300 0 1 {name=l208 lab=VSS}
T {Group 2, 4 units} 3840 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 100 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3900 70 0 1 {name=l209 lab=TOP}
C {devices/lab_pin.sym} 3900 130 0 1 {name=l210 lab=PLATE2}
T {4 units} 4010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 300 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 270 0 1 {name=l211 lab=VIN}
C {devices/lab_pin.sym} 3880 300 0 0 {name=l212 lab=TRACK}
C {devices/lab_pin.sym} 3920 330 0 1 {name=l213 lab=PLATE2}
C {devices/lab_pin.sym} 3920 300 0 1 {name=l214 lab=VSS}
T {0.42/0.15: input gate, minimum size} 4010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 450 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 420 0 1 {name=l215 lab=VIN}
C {devices/lab_pin.sym} 3880 450 0 0 {name=l216 lab=TRACK_B}
C {devices/lab_pin.sym} 3920 480 0 1 {name=l217 lab=PLATE2}
C {devices/lab_pin.sym} 3920 450 0 1 {name=l218 lab=VDD}
T {0.42/0.15: minimum size} 4010 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 600 0 0 {name=MUP2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 570 0 1 {name=l219 lab=VREF}
C {devices/lab_pin.sym} 3880 600 0 0 {name=l220 lab=UP2}
C {devices/lab_pin.sym} 3920 630 0 1 {name=l221 lab=PLATE2}
C {devices/lab_pin.sym} 3920 600 0 1 {name=l222 lab=VSS}
T {0.42/0.15: minimum size} 4010 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 750 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 720 0 1 {name=l223 lab=PLATE2}
C {devices/lab_pin.sym} 3880 750 0 0 {name=l224 lab=DOWN2}
C {devices/lab_pin.sym} 3920 780 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 3920 750 0 1 {name=l226 lab=VSS}
T {0.42/0.15: same as the
reference switch} 4010 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 950 0 0 {name=MNP2a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 920 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 3880 950 0 0 {name=l228 lab=TRACK}
C {devices/lab_pin.sym} 3920 980 0 1 {name=l229 lab=NOR_MID2}
C {devices/lab_pin.sym} 3920 950 0 1 {name=l230 lab=VDD}
T {NOR of TRACK and UP2, minimum size} 4010 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1050 0 0 {name=MNP2b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1020 0 1 {name=l231 lab=NOR_MID2}
C {devices/lab_pin.sym} 3880 1050 0 0 {name=l232 lab=UP2}
C {devices/lab_pin.sym} 3920 1080 0 1 {name=l233 lab=DOWN2}
C {devices/lab_pin.sym} 3920 1050 0 1 {name=l234 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1200 0 0 {name=MNN2a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1170 0 1 {name=l235 lab=DOWN2}
C {devices/lab_pin.sym} 3880 1200 0 0 {name=l236 lab=TRACK}
C {devices/lab_pin.sym} 3920 1230 0 1 {name=l237 lab=VSS}
C {devices/lab_pin.sym} 3920 1200 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1300 0 0 {name=MNN2b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 1270 0 1 {name=l239 lab=DOWN2}
C {devices/lab_pin.sym} 3880 1300 0 0 {name=l240 lab=UP2}
C {devices/lab_pin.sym} 3920 1330 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 3920 1300 0 1 {name=l242 lab=VSS}
T {Group 1, 2 units} 4340 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 4400 70 0 1 {name=l243 lab=TOP}
C {devices/lab_pin.sym} 4400 130 0 1 {name=l244 lab=PLATE1}
T {2 units} 4510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 270 0 1 {name=l245 lab=VIN}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l246 lab=TRACK}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l247 lab=PLATE1}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l248 lab=VSS}
T {0.42/0.15: input gate, minimum size} 4510 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 450 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 420 0 1 {name=l249 lab=VIN}
C {devices/lab_pin.sym} 4380 450 0 0 {name=l250 lab=TRACK_B}
C {devices/lab_pin.sym} 4420 480 0 1 {name=l251 lab=PLATE1}
C {devices/lab_pin.sym} 4420 450 0 1 {name=l252 lab=VDD}
T {0.42/0.15: minimum size} 4510 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 600 0 0 {name=MUP1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 570 0 1 {name=l253 lab=VREF}
C {devices/lab_pin.sym} 4380 600 0 0 {name=l254 lab=UP1}
C {devices/lab_pin.sym} 4420 630 0 1 {name=l255 lab=PLATE1}
C {devices/lab_pin.sym} 4420 600 0 1 {name=l256 lab=VSS}
T {0.42/0.15: minimum size} 4510 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 750 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 720 0 1 {name=l257 lab=PLATE1}
C {devices/lab_pin.sym} 4380 750 0 0 {name=l258 lab=DOWN1}
C {devices/lab_pin.sym} 4420 780 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 4420 750 0 1 {name=l260 lab=VSS}
T {0.42/0.15: same as the
reference switch} 4510 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 950 0 0 {name=MNP1a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 920 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 4380 950 0 0 {name=l262 lab=TRACK}
C {devices/lab_pin.sym} 4420 980 0 1 {name=l263 lab=NOR_MID1}
C {devices/lab_pin.sym} 4420 950 0 1 {name=l264 lab=VDD}
T {NOR of TRACK and UP1, minimum size} 4510 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 1050 0 0 {name=MNP1b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1020 0 1 {name=l265 lab=NOR_MID1}
C {devices/lab_pin.sym} 4380 1050 0 0 {name=l266 lab=UP1}
C {devices/lab_pin.sym} 4420 1080 0 1 {name=l267 lab=DOWN1}
C {devices/lab_pin.sym} 4420 1050 0 1 {name=l268 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1200 0 0 {name=MNN1a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1170 0 1 {name=l269 lab=DOWN1}
C {devices/lab_pin.sym} 4380 1200 0 0 {name=l270 lab=TRACK}
C {devices/lab_pin.sym} 4420 1230 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 4420 1200 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1300 0 0 {name=MNN1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 1270 0 1 {name=l273 lab=DOWN1}
C {devices/lab_pin.sym} 4380 1300 0 0 {name=l274 lab=UP1}
C {devices/lab_pin.sym} 4420 1330 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 4420 1300 0 1 {name=l276 lab=VSS}
T {Group 0, 1 units} 4840 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 100 0 0 {name=C0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 70 0 1 {name=l277 lab=TOP}
C {devices/lab_pin.sym} 4900 130 0 1 {name=l278 lab=PLATE0}
T {1 units} 5010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 300 0 0 {name=MIN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 270 0 1 {name=l279 lab=VIN}
C {devices/lab_pin.sym} 4880 300 0 0 {name=l280 lab=TRACK}
C {devices/lab_pin.sym} 4920 330 0 1 {name=l281 lab=PLATE0}
C {devices/lab_pin.sym} 4920 300 0 1 {name=l282 lab=VSS}
T {0.42/0.15: input gate, minimum size} 5010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 450 0 0 {name=MIP0 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 420 0 1 {name=l283 lab=VIN}
C {devices/lab_pin.sym} 4880 450 0 0 {name=l284 lab=TRACK_B}
C {devices/lab_pin.sym} 4920 480 0 1 {name=l285 lab=PLATE0}
C {devices/lab_pin.sym} 4920 450 0 1 {name=l286 lab=VDD}
T {0.42/0.15: minimum size} 5010 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 600 0 0 {name=MUP0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 570 0 1 {name=l287 lab=VREF}
C {devices/lab_pin.sym} 4880 600 0 0 {name=l288 lab=UP0}
C {devices/lab_pin.sym} 4920 630 0 1 {name=l289 lab=PLATE0}
C {devices/lab_pin.sym} 4920 600 0 1 {name=l290 lab=VSS}
T {0.42/0.15: minimum size} 5010 590 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 750 0 0 {name=MDN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 720 0 1 {name=l291 lab=PLATE0}
C {devices/lab_pin.sym} 4880 750 0 0 {name=l292 lab=DOWN0}
C {devices/lab_pin.sym} 4920 780 0 1 {name=l293 lab=VSS}
C {devices/lab_pin.sym} 4920 750 0 1 {name=l294 lab=VSS}
T {0.42/0.15: same as the
reference switch} 5010 740 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 950 0 0 {name=MNP0a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 920 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 4880 950 0 0 {name=l296 lab=TRACK}
C {devices/lab_pin.sym} 4920 980 0 1 {name=l297 lab=NOR_MID0}
C {devices/lab_pin.sym} 4920 950 0 1 {name=l298 lab=VDD}
T {NOR of TRACK and UP0, minimum size} 5010 940 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 1050 0 0 {name=MNP0b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1020 0 1 {name=l299 lab=NOR_MID0}
C {devices/lab_pin.sym} 4880 1050 0 0 {name=l300 lab=UP0}
C {devices/lab_pin.sym} 4920 1080 0 1 {name=l301 lab=DOWN0}
C {devices/lab_pin.sym} 4920 1050 0 1 {name=l302 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1200 0 0 {name=MNN0a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1170 0 1 {name=l303 lab=DOWN0}
C {devices/lab_pin.sym} 4880 1200 0 0 {name=l304 lab=TRACK}
C {devices/lab_pin.sym} 4920 1230 0 1 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 4920 1200 0 1 {name=l306 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1300 0 0 {name=MNN0b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1270 0 1 {name=l307 lab=DOWN0}
C {devices/lab_pin.sym} 4880 1300 0 0 {name=l308 lab=UP0}
C {devices/lab_pin.sym} 4920 1330 0 1 {name=l309 lab=VSS}
C {devices/lab_pin.sym} 4920 1300 0 1 {name=l310 lab=VSS}
T {Dummy unit} 5340 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5400 100 0 0 {name=CDUMMY model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5400 70 0 1 {name=l311 lab=TOP}
C {devices/lab_pin.sym} 5400 130 0 1 {name=l312 lab=PLATE_DUMMY}
T {1 unit, never lifted to VREF} 5510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 300 0 0 {name=MINDUMMY L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 270 0 1 {name=l313 lab=VIN}
C {devices/lab_pin.sym} 5380 300 0 0 {name=l314 lab=TRACK}
C {devices/lab_pin.sym} 5420 330 0 1 {name=l315 lab=PLATE_DUMMY}
C {devices/lab_pin.sym} 5420 300 0 1 {name=l316 lab=VSS}
T {0.42/0.15: minimum size} 5510 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 450 0 0 {name=MIPDUMMY L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 420 0 1 {name=l317 lab=VIN}
C {devices/lab_pin.sym} 5380 450 0 0 {name=l318 lab=TRACK_B}
C {devices/lab_pin.sym} 5420 480 0 1 {name=l319 lab=PLATE_DUMMY}
C {devices/lab_pin.sym} 5420 450 0 1 {name=l320 lab=VDD}
T {0.42/0.15: minimum size} 5510 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 750 0 0 {name=MDNDUMMY L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 720 0 1 {name=l321 lab=PLATE_DUMMY}
C {devices/lab_pin.sym} 5380 750 0 0 {name=l322 lab=TRACK_B}
C {devices/lab_pin.sym} 5420 780 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 5420 750 0 1 {name=l324 lab=VSS}
T {0.42/0.15: grounds the dummy
whenever TRACK is low} 5510 740 0 0 0.20 0.20 {}
