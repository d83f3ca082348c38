v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bethall_comparator.sch    StrongARM comparator with SR latch
----------------------------------------------------------------} 0 -260 0 0 0.35 0.35 {}
T {Ports} 0 -60 0 0 0.30 0.30 {}
C {devices/iopin.sym} 20 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 20 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 20 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 20 120 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} 20 160 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} 20 200 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} 20 240 0 0 {name=p7 lab=OUTN}
T {Clock inverter} 260 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MCLKP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=CLK_B}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {2/0.15: drives tail and resets} 410 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=MCLKN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l5 lab=CLK_B}
C {devices/lab_pin.sym} 280 250 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 320 280 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 250 0 1 {name=l8 lab=VSS}
T {1/0.15: half the pfet} 410 240 0 0 0.20 0.20 {}
T {Tail and input pair} 760 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 0 0 {name=MTAIL L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 100 0 0 {name=l10 lab=CLK_B}
C {devices/lab_pin.sym} 820 130 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 820 100 0 1 {name=l12 lab=VDD}
T {2/1 lvt: long channel limits the
evaluation current to about 80 uA} 910 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MINP L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 780 300 0 0 {name=l14 lab=INP}
C {devices/lab_pin.sym} 820 330 0 1 {name=l15 lab=INT_P}
C {devices/lab_pin.sym} 820 300 0 1 {name=l16 lab=VDD}
T {30/0.5 lvt: low threshold for a 0.86 V
common mode, 15 um2 for offset, gm/ID for noise} 910 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 300 0 0 {name=MINN L=0.5 W=30 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l19 lab=INT_N}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l20 lab=VDD}
T {separate instance, so the pair mismatches} 1410 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 500 0 0 {name=CINTP model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=l21 lab=INT_P}
C {devices/lab_pin.sym} 800 530 0 1 {name=l22 lab=VSS}
T {10x10 um, 205 fF: integration
capacitance sets the noise} 910 490 0 0 0.20 0.20 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=CINTN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 1 {name=l23 lab=INT_N}
C {devices/lab_pin.sym} 1300 530 0 1 {name=l24 lab=VSS}
T {as CINTP} 1410 490 0 0 0.20 0.20 {}
T {Cross-coupled latch} 1860 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MLATP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l25 lab=INT_P}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l26 lab=SET}
C {devices/lab_pin.sym} 1920 130 0 1 {name=l27 lab=CLEAR}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l28 lab=VDD}
T {2/0.15: latch pull-up} 2010 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MLATP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l29 lab=INT_N}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l30 lab=CLEAR}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l31 lab=SET}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l32 lab=VDD}
T {as MLATP1} 2510 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MLATN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l33 lab=CLEAR}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l34 lab=SET}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l36 lab=VSS}
T {1/0.15: latch pull-down} 2010 290 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MLATN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l37 lab=SET}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l38 lab=CLEAR}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l40 lab=VSS}
T {as MLATN1} 2510 290 0 0 0.20 0.20 {}
T {Reset switches} 1860 440 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 550 0 0 {name=MRST1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 520 0 1 {name=l41 lab=INT_P}
C {devices/lab_pin.sym} 1880 550 0 0 {name=l42 lab=CLK_B}
C {devices/lab_pin.sym} 1920 580 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1920 550 0 1 {name=l44 lab=VSS}
T {0.84/0.15: clears CINT in the reset half clock} 2010 540 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 550 0 0 {name=MRST2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l45 lab=INT_N}
C {devices/lab_pin.sym} 2380 550 0 0 {name=l46 lab=CLK_B}
C {devices/lab_pin.sym} 2420 580 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2420 550 0 1 {name=l48 lab=VSS}
T {as MRST1} 2510 540 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=MRST3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l49 lab=CLEAR}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l50 lab=CLK_B}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l52 lab=VSS}
T {0.42/0.15: minimum size} 2010 690 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MRST4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l53 lab=SET}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l54 lab=CLK_B}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l56 lab=VSS}
T {as MRST3} 2510 690 0 0 0.20 0.20 {}
T {Output inverters} 2960 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=MINVP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l58 lab=SET}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l59 lab=SET_B}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l60 lab=VDD}
T {0.84/0.15: equal load on SET and CLEAR
whatever the latch holds} 3110 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 250 0 0 {name=MINVN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 220 0 1 {name=l61 lab=SET_B}
C {devices/lab_pin.sym} 2980 250 0 0 {name=l62 lab=SET}
C {devices/lab_pin.sym} 3020 280 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 3020 250 0 1 {name=l64 lab=VSS}
T {0.42/0.15: half the pfet} 3110 240 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=MINVP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l66 lab=CLEAR}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l67 lab=CLEAR_B}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l68 lab=VDD}
T {as MINVP1} 3610 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 250 0 0 {name=MINVN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 220 0 1 {name=l69 lab=CLEAR_B}
C {devices/lab_pin.sym} 3480 250 0 0 {name=l70 lab=CLEAR}
C {devices/lab_pin.sym} 3520 280 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 3520 250 0 1 {name=l72 lab=VSS}
T {as MINVN1} 3610 240 0 0 0.20 0.20 {}
T {SR latch} 4060 -60 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 100 0 0 {name=MSRP1a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 70 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 4080 100 0 0 {name=l74 lab=SET_B}
C {devices/lab_pin.sym} 4120 130 0 1 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 4120 100 0 1 {name=l76 lab=VDD}
T {0.84/0.15: drives the sequencer input} 4210 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 200 0 0 {name=MSRP1b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l78 lab=OUTN}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l80 lab=VDD}
T {as MSRP1a} 4210 190 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 350 0 0 {name=MSRN1a L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 320 0 1 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 4080 350 0 0 {name=l82 lab=OUTN}
C {devices/lab_pin.sym} 4120 380 0 1 {name=l83 lab=NAND_MID_P}
C {devices/lab_pin.sym} 4120 350 0 1 {name=l84 lab=VSS}
T {0.84/0.15: series pair, as the pfet} 4210 340 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 450 0 0 {name=MSRN1b L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 420 0 1 {name=l85 lab=NAND_MID_P}
C {devices/lab_pin.sym} 4080 450 0 0 {name=l86 lab=SET_B}
C {devices/lab_pin.sym} 4120 480 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 4120 450 0 1 {name=l88 lab=VSS}
T {as MSRN1a} 4210 440 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 100 0 0 {name=MSRP2a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 70 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 4580 100 0 0 {name=l90 lab=CLEAR_B}
C {devices/lab_pin.sym} 4620 130 0 1 {name=l91 lab=OUTN}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l92 lab=VDD}
T {as MSRP1a} 4710 90 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 200 0 0 {name=MSRP2b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 170 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 4580 200 0 0 {name=l94 lab=OUTP}
C {devices/lab_pin.sym} 4620 230 0 1 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 4620 200 0 1 {name=l96 lab=VDD}
T {as MSRP1a} 4710 190 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 350 0 0 {name=MSRN2a L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 320 0 1 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 4580 350 0 0 {name=l98 lab=OUTP}
C {devices/lab_pin.sym} 4620 380 0 1 {name=l99 lab=NAND_MID_N}
C {devices/lab_pin.sym} 4620 350 0 1 {name=l100 lab=VSS}
T {as MSRN1a} 4710 340 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 450 0 0 {name=MSRN2b L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 420 0 1 {name=l101 lab=NAND_MID_N}
C {devices/lab_pin.sym} 4580 450 0 0 {name=l102 lab=CLEAR_B}
C {devices/lab_pin.sym} 4620 480 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 4620 450 0 1 {name=l104 lab=VSS}
T {as MSRN1a} 4710 440 0 0 0.20 0.20 {}
