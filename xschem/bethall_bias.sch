v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bethall_bias.sch    Curvature-compensated tail-current generator
------------------------------------------------------------} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 240 -200 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 400 -200 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 560 -200 0 0 {name=p4 lab=IBIAS}
T {Enable and power-down} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 90 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} 80 60 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 120 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 60 0 1 {name=l4 lab=VDD}
T {inverter, EN low gives ENB high} 230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 230 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 80 260 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 120 290 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 260 0 1 {name=l8 lab=VSS}
T {inverter} 230 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 460 0 0 {name=MXPG L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 490 0 1 {name=l9 lab=PG}
C {devices/lab_pin.sym} 80 460 0 0 {name=l10 lab=EN}
C {devices/lab_pin.sym} 120 430 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 120 460 0 1 {name=l12 lab=VDD}
T {PG to VDD, PTAT sources off} 230 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=MXPC L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l13 lab=PC}
C {devices/lab_pin.sym} 80 660 0 0 {name=l14 lab=EN}
C {devices/lab_pin.sym} 120 630 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 120 660 0 1 {name=l16 lab=VDD}
T {PC to VDD, CTAT sources off} 230 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=MXX1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 890 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} 80 860 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 120 830 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 120 860 0 1 {name=l20 lab=VDD}
T {X1 to VDD, A1 stage 2 off} 230 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MXS L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l21 lab=SUM}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l24 lab=VDD}
T {SUM to VDD, IBIAS off} 230 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1260 0 0 {name=MXNB L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1230 0 1 {name=l25 lab=NB}
C {devices/lab_pin.sym} 80 1260 0 0 {name=l26 lab=ENB}
C {devices/lab_pin.sym} 120 1290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 1260 0 1 {name=l28 lab=VSS}
T {NB to VSS, every sink off} 230 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1460 0 0 {name=MXVA L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1430 0 1 {name=l29 lab=VA}
C {devices/lab_pin.sym} 80 1460 0 0 {name=l30 lab=ENB}
C {devices/lab_pin.sym} 120 1490 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 1460 0 1 {name=l32 lab=VSS}
T {L=1 keeps leakage low at 125 C} 230 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1660 0 0 {name=MXVB L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1630 0 1 {name=l33 lab=VB}
C {devices/lab_pin.sym} 80 1660 0 0 {name=l34 lab=ENB}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 120 1660 0 1 {name=l36 lab=VSS}
T {L=1 keeps leakage low at 125 C} 230 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1860 0 0 {name=MXNBF L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1830 0 1 {name=l203 lab=NBF}
C {devices/lab_pin.sym} 80 1860 0 0 {name=l204 lab=ENB}
C {devices/lab_pin.sym} 120 1890 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 120 1860 0 1 {name=l206 lab=VSS}
T {NBF to VSS, A1 tail and sink off, so no powered state holds with EN low} 230 1850 0 0 0.2 0.2 {}
T {Start-up} 900 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MSP L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l37 lab=SU}
C {devices/lab_pin.sym} 980 60 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l40 lab=VDD}
T {L=20, the longest bin, pulls SU up with 0.3 to 1 uA} 1130 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=MSN L=16 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l41 lab=SU}
C {devices/lab_pin.sym} 980 260 0 0 {name=l42 lab=NBF}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 260 0 1 {name=l44 lab=VSS}
T {4 units mirror NB 1:1, 1.7x the worst MSP current, gate on NBF so SU falls once CF has charged} 1130 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MSK L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l45 lab=PG}
C {devices/lab_pin.sym} 980 460 0 0 {name=l46 lab=SU}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l48 lab=VSS}
T {L=2 limits the kick current} 1130 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=MSD L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l49 lab=SU}
C {devices/lab_pin.sym} 980 660 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 1020 690 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 660 0 1 {name=l52 lab=VSS}
T {holds SU low while off} 1130 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=MSF L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l53 lab=NBF}
C {devices/lab_pin.sym} 980 860 0 0 {name=l54 lab=SU}
C {devices/lab_pin.sym} 1020 890 0 1 {name=l55 lab=NB}
C {devices/lab_pin.sym} 1020 860 0 1 {name=l56 lab=VSS}
T {shorts RF until the core runs} 1130 850 0 0 0.2 0.2 {}
T {PTAT core} 1800 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 60 0 0 {name=MP1A L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l57 lab=VAC}
C {devices/lab_pin.sym} 1880 60 0 0 {name=l58 lab=PG}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1920 60 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 60 0 0 {name=MP1B L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 90 0 1 {name=l301 lab=VAC}
C {devices/lab_pin.sym} 2040 60 0 0 {name=l302 lab=PG}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 2080 60 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 60 0 0 {name=MP1C L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 90 0 1 {name=l305 lab=VAC}
C {devices/lab_pin.sym} 2200 60 0 0 {name=l306 lab=PG}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l307 lab=VDD}
C {devices/lab_pin.sym} 2240 60 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 60 0 0 {name=MP1D L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 90 0 1 {name=l309 lab=VAC}
C {devices/lab_pin.sym} 2360 60 0 0 {name=l310 lab=PG}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 2400 60 0 1 {name=l312 lab=VDD}
T {PTAT mirror, 4 unit instances of 16/12 in two fingers (192 um2 for matching) interleaved with MP2, 4.6 uA, lvt for 1.62 V at -40 C} 1880 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 260 0 0 {name=MP2A L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l61 lab=VBC}
C {devices/lab_pin.sym} 1880 260 0 0 {name=l62 lab=PG}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1920 260 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 260 0 0 {name=MP2B L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l313 lab=VBC}
C {devices/lab_pin.sym} 2040 260 0 0 {name=l314 lab=PG}
C {devices/lab_pin.sym} 2080 230 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 2080 260 0 1 {name=l316 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 260 0 0 {name=MP2C L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2240 290 0 1 {name=l317 lab=VBC}
C {devices/lab_pin.sym} 2200 260 0 0 {name=l318 lab=PG}
C {devices/lab_pin.sym} 2240 230 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 2240 260 0 1 {name=l320 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 260 0 0 {name=MP2D L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l321 lab=VBC}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l322 lab=PG}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l323 lab=VDD}
C {devices/lab_pin.sym} 2400 260 0 1 {name=l324 lab=VDD}
T {PTAT mirror, 4 unit instances of 16/12 interleaved with MP1, 4.6 uA} 1880 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 460 0 0 {name=RP W=0.69 L=23.89 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 430 0 0 {name=l65 lab=VB}
C {devices/lab_pin.sym} 1900 490 0 0 {name=l66 lab=VBQ}
C {devices/lab_pin.sym} 1880 460 0 0 {name=l67 lab=VSS}
T {11.8 kOhm, I_P = 4.6 uA and IBIAS 10.0 uA at 27 C, one instance} 2030 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1900 660 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l68 lab=VA}
C {devices/lab_pin.sym} 1880 660 0 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1920 690 0 1 {name=l70 lab=VSS}
T {unit emitter, own instance, centre of the 3 x 3 array} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1900 860 0 0 {name=Q8 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l71 lab=VBQ}
C {devices/lab_pin.sym} 1880 860 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1920 890 0 1 {name=l73 lab=VSS}
T {8 units in one instance, m = mult = 8 (sigma over sqrt 8), ring of the 3 x 3 array, dVbe = U_T ln 8} 2030 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1060 0 0 {name=MPNBA L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l74 lab=NBC}
C {devices/lab_pin.sym} 1880 1060 0 0 {name=l75 lab=PG}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l76 lab=VDD}
C {devices/lab_pin.sym} 1920 1060 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2060 1060 0 0 {name=MPNBB L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2080 1090 0 1 {name=l325 lab=NBC}
C {devices/lab_pin.sym} 2040 1060 0 0 {name=l326 lab=PG}
C {devices/lab_pin.sym} 2080 1030 0 1 {name=l327 lab=VDD}
C {devices/lab_pin.sym} 2080 1060 0 1 {name=l328 lab=VDD}
T {PTAT mirror, 2 unit instances of 16/12 in the mirror row, 2.3 uA into NB} 1880 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1260 0 0 {name=MNB L=16 W=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l78 lab=NB}
C {devices/lab_pin.sym} 1880 1260 0 0 {name=l79 lab=NB}
C {devices/lab_pin.sym} 1920 1290 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1920 1260 0 1 {name=l81 lab=VSS}
T {4 units of 4/16 in one instance, m = mult = 4 (sigma over sqrt 4), 0.57 uA a unit} 2030 1250 0 0 0.2 0.2 {}
T {Op-amp A1} 2700 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 60 0 0 {name=MA1 L=10 W=30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l82 lab=X1}
C {devices/lab_pin.sym} 2780 60 0 0 {name=l83 lab=VB}
C {devices/lab_pin.sym} 2820 90 0 1 {name=l84 lab=TA1}
C {devices/lab_pin.sym} 2820 60 0 1 {name=l85 lab=VSS}
T {W L 300 um2 for offset and tail headroom, own instance, ABBA with MA2} 2930 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 260 0 0 {name=MA2 L=10 W=30 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l86 lab=X1D}
C {devices/lab_pin.sym} 2780 260 0 0 {name=l87 lab=VA}
C {devices/lab_pin.sym} 2820 290 0 1 {name=l88 lab=TA1}
C {devices/lab_pin.sym} 2820 260 0 1 {name=l89 lab=VSS}
T {W L 300 um2, own instance, ABBA with MA1} 2930 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 460 0 0 {name=MA3 L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 490 0 1 {name=l90 lab=X1D}
C {devices/lab_pin.sym} 2780 460 0 0 {name=l91 lab=X1D}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l92 lab=VDD}
C {devices/lab_pin.sym} 2820 460 0 1 {name=l93 lab=VDD}
T {16/12 in two fingers for gain and offset, W/L 1.33 as MA6, V_SD 0.32 V against V_DSAT 0.19 V at fs 125 C, own instance} 2930 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 660 0 0 {name=MA4 L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 690 0 1 {name=l94 lab=X1}
C {devices/lab_pin.sym} 2780 660 0 0 {name=l95 lab=X1D}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l96 lab=VDD}
C {devices/lab_pin.sym} 2820 660 0 1 {name=l97 lab=VDD}
T {16/12, matches MA3, own instance} 2930 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 860 0 0 {name=MA5 L=16 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l98 lab=TA1}
C {devices/lab_pin.sym} 2780 860 0 0 {name=l99 lab=NBF}
C {devices/lab_pin.sym} 2820 890 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 2820 860 0 1 {name=l101 lab=VSS}
T {2 units of 4/16, m = mult = 2, 1.1 uA tail, V_DS 0.145 V at fs 125 C} 2930 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1060 0 0 {name=MA6 L=6 W=8 nf=1 mult=6 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 1090 0 1 {name=l102 lab=A1O}
C {devices/lab_pin.sym} 2780 1060 0 0 {name=l103 lab=X1}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 2820 1060 0 1 {name=l105 lab=VDD}
T {6 units in one instance, W/L as the loads, no systematic offset, L=6 keeps X1 light} 2930 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1260 0 0 {name=MA7 L=16 W=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l106 lab=A1O}
C {devices/lab_pin.sym} 2780 1260 0 0 {name=l107 lab=NBF}
C {devices/lab_pin.sym} 2820 1290 0 1 {name=l108 lab=VSS}
C {devices/lab_pin.sym} 2820 1260 0 1 {name=l109 lab=VSS}
T {6 units of 4/16 in one instance, m = mult = 6, 3.5 uA into the 15 PTAT mirror gates on PG} 2930 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1460 0 0 {name=RF W=0.69 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 1430 0 0 {name=l110 lab=NB}
C {devices/lab_pin.sym} 2800 1490 0 0 {name=l111 lab=NBF}
C {devices/lab_pin.sym} 2780 1460 0 0 {name=l112 lab=VSS}
T {236 kOhm bias filter, series segments, short because NBF also carries about 6 pF of sink gates} 2930 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1660 0 0 {name=CF model=cap_mim_m3_1 W=22.4 L=22.4 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l113 lab=NBF}
C {devices/lab_pin.sym} 2800 1690 0 0 {name=l114 lab=VSS}
T {4 pF bias filter, 4 units of 22.4 um, m = mult = 4} 2930 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1860 0 0 {name=CA model=cap_mim_m3_1 W=28.25 L=28.25 MF=3 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 2800 1830 0 0 {name=l115 lab=A1Z}
C {devices/lab_pin.sym} 2800 1890 0 0 {name=l116 lab=X1}
T {4.8 pF Miller through RZA, 3 units of 28.25 um, m = mult = 3} 2930 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2060 0 0 {name=RLOOPA W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2780 2060 0 0 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l117 lab=A1O}
C {devices/lab_pin.sym} 2800 2090 0 0 {name=l118 lab=PG}
T {2.4 kOhm loop break of A1, pole near 20 MHz} 2930 2050 0 0 0.2 0.2 {}
T {CTAT branch} 3600 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 60 0 0 {name=MC1 L=4 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 30 0 1 {name=l119 lab=PCD}
C {devices/lab_pin.sym} 3680 60 0 0 {name=l120 lab=RCTG}
C {devices/lab_pin.sym} 3720 90 0 1 {name=l121 lab=TA2}
C {devices/lab_pin.sym} 3720 60 0 1 {name=l122 lab=VSS}
T {A2 input, own instance, lvt, W=16 lifts TA2 so MC5 saturates at 125 C} 3830 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3700 260 0 0 {name=MC2 L=4 W=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 230 0 1 {name=l123 lab=PC}
C {devices/lab_pin.sym} 3680 260 0 0 {name=l124 lab=VA}
C {devices/lab_pin.sym} 3720 290 0 1 {name=l125 lab=TA2}
C {devices/lab_pin.sym} 3720 260 0 1 {name=l126 lab=VSS}
T {A2 input, own instance, W=16 as MC1} 3830 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 460 0 0 {name=MC3 L=12 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 490 0 1 {name=l127 lab=PCD}
C {devices/lab_pin.sym} 3680 460 0 0 {name=l128 lab=PCD}
C {devices/lab_pin.sym} 3720 430 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 3720 460 0 1 {name=l130 lab=VDD}
T {6/12, L=12 for gain, own instance; PC sits 70 mV below PCD since MPCA grew to 16/12, 0.4 mV of A2 offset} 3830 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 660 0 0 {name=MC4 L=12 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 690 0 1 {name=l131 lab=PC}
C {devices/lab_pin.sym} 3680 660 0 0 {name=l132 lab=PCD}
C {devices/lab_pin.sym} 3720 630 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 3720 660 0 1 {name=l134 lab=VDD}
T {6/12, matches MC3, own instance} 3830 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 860 0 0 {name=MC5 L=16 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 830 0 1 {name=l135 lab=TA2}
C {devices/lab_pin.sym} 3680 860 0 0 {name=l136 lab=NB}
C {devices/lab_pin.sym} 3720 890 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 3720 860 0 1 {name=l138 lab=VSS}
T {1 unit of 4/16, 0.57 uA tail} 3830 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 1060 0 0 {name=RLOOPC W=0.69 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3680 1060 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 3700 1030 0 0 {name=l139 lab=RCT}
C {devices/lab_pin.sym} 3700 1090 0 0 {name=l140 lab=RCTG}
T {1.0 kOhm loop break in series with MC1's gate, which every path of the loop passes} 3830 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 1260 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 3700 1230 0 0 {name=l141 lab=PC}
C {devices/lab_pin.sym} 3700 1290 0 0 {name=l142 lab=CCZ}
T {1.8 pF Miller through RZC, one 30 um unit} 3830 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 1460 0 0 {name=MPCA L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3720 1490 0 1 {name=l143 lab=RCC}
C {devices/lab_pin.sym} 3680 1460 0 0 {name=l144 lab=PC}
C {devices/lab_pin.sym} 3720 1430 0 1 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 3720 1460 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3860 1460 0 0 {name=MPCB L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3880 1490 0 1 {name=l329 lab=RCC}
C {devices/lab_pin.sym} 3840 1460 0 0 {name=l330 lab=PC}
C {devices/lab_pin.sym} 3880 1430 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 3880 1460 0 1 {name=l332 lab=VDD}
T {CTAT mirror, 2 unit instances of 16/12 in the mirror row, I_C = 2.7 uA} 3680 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 1660 0 0 {name=RC W=0.69 L=562.75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 1630 0 0 {name=l147 lab=RCT}
C {devices/lab_pin.sym} 3700 1690 0 0 {name=l148 lab=VSS}
C {devices/lab_pin.sym} 3680 1660 0 0 {name=l149 lab=VSS}
T {266 kOhm, trims b, one instance drawn as series segments} 3830 1650 0 0 0.2 0.2 {}
T {Hot and cold knees} 4500 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 60 0 0 {name=MPKA L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 90 0 1 {name=l150 lab=VKC}
C {devices/lab_pin.sym} 4580 60 0 0 {name=l151 lab=PG}
C {devices/lab_pin.sym} 4620 30 0 1 {name=l152 lab=VDD}
C {devices/lab_pin.sym} 4620 60 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 60 0 0 {name=MPKB L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4780 90 0 1 {name=l333 lab=VKC}
C {devices/lab_pin.sym} 4740 60 0 0 {name=l334 lab=PG}
C {devices/lab_pin.sym} 4780 30 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 4780 60 0 1 {name=l336 lab=VDD}
T {cold knee mirror, 2 unit instances in the mirror row, 2.3 uA into RK1 through MHK} 4580 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 260 0 0 {name=RK1 W=0.69 L=816.11 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 230 0 0 {name=l154 lab=VKT}
C {devices/lab_pin.sym} 4600 290 0 0 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 4580 260 0 0 {name=l156 lab=VSS}
T {385 kOhm, cold knee string alone (VKT to VSS), trims the cold knee, series segments} 4730 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 460 0 0 {name=RK2 W=0.69 L=451.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 430 0 0 {name=l157 lab=VKM}
C {devices/lab_pin.sym} 4600 490 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 4580 460 0 0 {name=l159 lab=VSS}
T {213 kOhm, hot knee string alone (VKM to VSS), trims the hot knee, series segments} 4730 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/npn_05v5.sym} 4600 660 0 0 {name=QH model=npn_05v5_W1p00L1p00 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4620 630 0 1 {name=l160 lab=SUM}
C {devices/lab_pin.sym} 4580 660 0 0 {name=l161 lab=VKM}
C {devices/lab_pin.sym} 4620 690 0 1 {name=l162 lab=EH}
C {devices/lab_pin.sym} 4620 660 0 1 {name=l163 lab=VSS}
T {hot current, on near 80 C} 4730 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 860 0 0 {name=RE W=0.69 L=157.76 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 830 0 0 {name=l164 lab=EH}
C {devices/lab_pin.sym} 4600 890 0 0 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 4580 860 0 0 {name=l166 lab=VSS}
T {75 kOhm, 106 mV at 125 C, one instance drawn as series segments} 4730 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 1060 0 0 {name=MKA L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 1030 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 4580 1060 0 0 {name=l168 lab=VKT}
C {devices/lab_pin.sym} 4620 1090 0 1 {name=l169 lab=KA}
C {devices/lab_pin.sym} 4620 1060 0 1 {name=l170 lab=VSS}
T {matched pair, own instance, PTAT side} 4730 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4600 1260 0 0 {name=MKB L=4 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 1230 0 1 {name=l171 lab=NAC}
C {devices/lab_pin.sym} 4580 1260 0 0 {name=l172 lab=VA}
C {devices/lab_pin.sym} 4620 1290 0 1 {name=l173 lab=KB}
C {devices/lab_pin.sym} 4620 1260 0 1 {name=l174 lab=VSS}
T {matched pair, own instance, Vbe side, cold current into NAC} 4730 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4600 1460 0 0 {name=RS W=0.69 L=296.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4600 1430 0 0 {name=l175 lab=KB}
C {devices/lab_pin.sym} 4600 1490 0 0 {name=l176 lab=KA}
C {devices/lab_pin.sym} 4580 1460 0 0 {name=l177 lab=VSS}
T {140 kOhm, 83 mV at -40 C, one instance drawn as series segments} 4730 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 1660 0 0 {name=MKT L=16 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 1630 0 1 {name=l178 lab=KA}
C {devices/lab_pin.sym} 4580 1660 0 0 {name=l179 lab=NB}
C {devices/lab_pin.sym} 4620 1690 0 1 {name=l180 lab=VSS}
C {devices/lab_pin.sym} 4620 1660 0 1 {name=l181 lab=VSS}
T {2 units of 4/16, m = mult = 2, 1.1 uA tail} 4730 1650 0 0 0.2 0.2 {}
T {Sum and output} 5400 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 60 0 0 {name=MPB L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 90 0 1 {name=l182 lab=SBC}
C {devices/lab_pin.sym} 5480 60 0 0 {name=l183 lab=PC}
C {devices/lab_pin.sym} 5520 30 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 5520 60 0 1 {name=l185 lab=VDD}
T {CTAT mirror, 1 unit of 16/12, own instance in the mirror row, b I_C into SUM through MHB} 5630 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5500 260 0 0 {name=MNA L=16 W=4 nf=1 mult=11 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5520 230 0 1 {name=l186 lab=NAC}
C {devices/lab_pin.sym} 5480 260 0 0 {name=l187 lab=NB}
C {devices/lab_pin.sym} 5520 290 0 1 {name=l188 lab=VSS}
C {devices/lab_pin.sym} 5520 260 0 1 {name=l189 lab=VSS}
T {11 units of 4/16 in one instance, m = mult = 11 (sigma over sqrt 11), a I_P out of NAC, drain held by MNAC} 5630 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 460 0 0 {name=MPS L=12 W=24 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 490 0 1 {name=l190 lab=XS}
C {devices/lab_pin.sym} 5480 460 0 0 {name=l191 lab=SUM}
C {devices/lab_pin.sym} 5520 430 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 5520 460 0 1 {name=l193 lab=VDD}
T {4 units of 24/12 in two fingers, m = mult = 4, diode through MHS, 5 uA} 5630 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5500 660 0 0 {name=MPO L=12 W=24 nf=2 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 690 0 1 {name=l194 lab=XO}
C {devices/lab_pin.sym} 5480 660 0 0 {name=l195 lab=SUM}
C {devices/lab_pin.sym} 5520 630 0 1 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 5520 660 0 1 {name=l197 lab=VDD}
T {8 units of 24/12, m = mult = 8, twice MPS, 10 uA at 27 C, through MHO} 5630 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2260 0 0 {name=RZA W=0.69 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 2230 0 0 {name=l401 lab=A1O}
C {devices/lab_pin.sym} 2800 2290 0 0 {name=l402 lab=A1Z}
C {devices/lab_pin.sym} 2780 2260 0 0 {name=l403 lab=VSS}
T {95 kOhm in series with CA, its zero near the PG pole, drawn as series segments} 2930 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3700 1860 0 0 {name=RZC W=0.69 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 1830 0 0 {name=l404 lab=RCT}
C {devices/lab_pin.sym} 3700 1890 0 0 {name=l405 lab=CCZ}
C {devices/lab_pin.sym} 3680 1860 0 0 {name=l406 lab=VSS}
T {142 kOhm in series with CC, its zero near the PC pole, drawn as series segments} 3830 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1060 0 0 {name=MSKC L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l407 lab=PCAS}
C {devices/lab_pin.sym} 980 1060 0 0 {name=l408 lab=SU}
C {devices/lab_pin.sym} 1020 1090 0 1 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 1020 1060 0 1 {name=l410 lab=VSS}
T {as MSK, pulls PCAS low while SU is high, so the cascodes conduct at start-up} 1130 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 1860 0 0 {name=MPHA L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4620 1890 0 1 {name=l411 lab=VHC}
C {devices/lab_pin.sym} 4580 1860 0 0 {name=l412 lab=PG}
C {devices/lab_pin.sym} 4620 1830 0 1 {name=l413 lab=VDD}
C {devices/lab_pin.sym} 4620 1860 0 1 {name=l414 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 1860 0 0 {name=MPHB L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4780 1890 0 1 {name=l415 lab=VHC}
C {devices/lab_pin.sym} 4740 1860 0 0 {name=l416 lab=PG}
C {devices/lab_pin.sym} 4780 1830 0 1 {name=l417 lab=VDD}
C {devices/lab_pin.sym} 4780 1860 0 1 {name=l418 lab=VDD}
T {hot knee mirror, 2 unit instances in the mirror row, 2.3 uA into RK2 through MHH, apart from the cold string so VKT may clip hot} 4580 1930 0 0 0.2 0.2 {}
T {Cascodes} 6300 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 60 0 0 {name=MH1 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 90 0 1 {name=l419 lab=VA}
C {devices/lab_pin.sym} 6380 60 0 0 {name=l420 lab=PCAS}
C {devices/lab_pin.sym} 6420 30 0 1 {name=l421 lab=VAC}
C {devices/lab_pin.sym} 6420 60 0 1 {name=l422 lab=VDD}
T {cascode of MP1, W=32 L=2, holds every PTAT mirror at one V_SD} 6530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 260 0 0 {name=MH2 L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 290 0 1 {name=l423 lab=VB}
C {devices/lab_pin.sym} 6380 260 0 0 {name=l424 lab=PCAS}
C {devices/lab_pin.sym} 6420 230 0 1 {name=l425 lab=VBC}
C {devices/lab_pin.sym} 6420 260 0 1 {name=l426 lab=VDD}
T {cascode of MP2, as MH1} 6530 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 460 0 0 {name=MHNB L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 490 0 1 {name=l427 lab=NB}
C {devices/lab_pin.sym} 6380 460 0 0 {name=l428 lab=PCAS}
C {devices/lab_pin.sym} 6420 430 0 1 {name=l429 lab=NBC}
C {devices/lab_pin.sym} 6420 460 0 1 {name=l430 lab=VDD}
T {cascode of MPNB, half MH1 for half the current} 6530 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 660 0 0 {name=MHK L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 690 0 1 {name=l431 lab=VKT}
C {devices/lab_pin.sym} 6380 660 0 0 {name=l432 lab=PCAS}
C {devices/lab_pin.sym} 6420 630 0 1 {name=l433 lab=VKC}
C {devices/lab_pin.sym} 6420 660 0 1 {name=l434 lab=VDD}
T {cascode of MPK, may leave saturation hot, where the cold current is off} 6530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 860 0 0 {name=MHH L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 890 0 1 {name=l435 lab=VKM}
C {devices/lab_pin.sym} 6380 860 0 0 {name=l436 lab=PCAS}
C {devices/lab_pin.sym} 6420 830 0 1 {name=l437 lab=VHC}
C {devices/lab_pin.sym} 6420 860 0 1 {name=l438 lab=VDD}
T {cascode of MPH, VKM stays under 0.7 V} 6530 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 1060 0 0 {name=MHC L=2 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 1090 0 1 {name=l439 lab=RCT}
C {devices/lab_pin.sym} 6380 1060 0 0 {name=l440 lab=PCAS}
C {devices/lab_pin.sym} 6420 1030 0 1 {name=l441 lab=RCC}
C {devices/lab_pin.sym} 6420 1060 0 1 {name=l442 lab=VDD}
T {cascode of MPCA and MPCB} 6530 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 1260 0 0 {name=MHB L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 1290 0 1 {name=l443 lab=SUM}
C {devices/lab_pin.sym} 6380 1260 0 0 {name=l444 lab=PCAS}
C {devices/lab_pin.sym} 6420 1230 0 1 {name=l445 lab=SBC}
C {devices/lab_pin.sym} 6420 1260 0 1 {name=l446 lab=VDD}
T {cascode of MPB, gives it MPCA drain voltage; SUM leaves it 38 mV of V_SD at fs, 1.62 V, 125 C} 6530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 1460 0 0 {name=MHS L=2 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 1490 0 1 {name=l447 lab=SUM}
C {devices/lab_pin.sym} 6380 1460 0 0 {name=l448 lab=PCAS}
C {devices/lab_pin.sym} 6420 1430 0 1 {name=l449 lab=XS}
C {devices/lab_pin.sym} 6420 1460 0 1 {name=l450 lab=VDD}
T {cascode of MPS, diode taken at its drain (low-voltage cascode)} 6530 1450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 1660 0 0 {name=MHO L=2 W=64 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 1690 0 1 {name=l451 lab=IBIAS}
C {devices/lab_pin.sym} 6380 1660 0 0 {name=l452 lab=PCAS}
C {devices/lab_pin.sym} 6420 1630 0 1 {name=l453 lab=XO}
C {devices/lab_pin.sym} 6420 1660 0 1 {name=l454 lab=VDD}
T {cascode of MPO, twice MHS, IBIAS no longer follows VDD} 6530 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 1860 0 0 {name=MHNC L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6420 1890 0 1 {name=l455 lab=NCAS}
C {devices/lab_pin.sym} 6380 1860 0 0 {name=l456 lab=PCAS}
C {devices/lab_pin.sym} 6420 1830 0 1 {name=l457 lab=NCC}
C {devices/lab_pin.sym} 6420 1860 0 1 {name=l458 lab=VDD}
T {cascode of MPNC} 6530 1850 0 0 0.2 0.2 {}
T {Cascode bias} 7200 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7300 60 0 0 {name=MHD L=4 W=0.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7320 90 0 1 {name=l459 lab=PCAS}
C {devices/lab_pin.sym} 7280 60 0 0 {name=l460 lab=PCAS}
C {devices/lab_pin.sym} 7320 30 0 1 {name=l461 lab=VDD}
C {devices/lab_pin.sym} 7320 60 0 1 {name=l462 lab=VDD}
T {PCAS diode, W/L 0.18 sets the mirrors V_SD 0.25 V at -40 C, 0.44 V at 125 C (tt, 1.62 V)} 7430 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7300 260 0 0 {name=MNHD L=16 W=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 230 0 1 {name=l463 lab=PCAS}
C {devices/lab_pin.sym} 7280 260 0 0 {name=l464 lab=NB}
C {devices/lab_pin.sym} 7320 290 0 1 {name=l465 lab=VSS}
C {devices/lab_pin.sym} 7320 260 0 1 {name=l466 lab=VSS}
T {2 units of 4/16, m = mult = 2, 1.1 uA PTAT into MHD} 7430 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7300 460 0 0 {name=MPNC L=12 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7320 490 0 1 {name=l467 lab=NCC}
C {devices/lab_pin.sym} 7280 460 0 0 {name=l468 lab=PG}
C {devices/lab_pin.sym} 7320 430 0 1 {name=l469 lab=VDD}
C {devices/lab_pin.sym} 7320 460 0 1 {name=l470 lab=VDD}
T {PTAT unit, 1.15 uA into MNCD, own instance} 7430 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7300 660 0 0 {name=MNCD L=12 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7320 630 0 1 {name=l471 lab=NCAS}
C {devices/lab_pin.sym} 7280 660 0 0 {name=l472 lab=NCAS}
C {devices/lab_pin.sym} 7320 690 0 1 {name=l473 lab=VSS}
C {devices/lab_pin.sym} 7320 660 0 1 {name=l474 lab=VSS}
T {NCAS diode, L=12 W=0.5 puts NAC near 0.4 V cold, 0.65 V hot} 7430 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7300 860 0 0 {name=MNAC L=2 W=20 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 7320 830 0 1 {name=l475 lab=SUM}
C {devices/lab_pin.sym} 7280 860 0 0 {name=l476 lab=NCAS}
C {devices/lab_pin.sym} 7320 890 0 1 {name=l477 lab=NAC}
C {devices/lab_pin.sym} 7320 860 0 1 {name=l478 lab=VSS}
T {folded cascode: holds NAC, so MNA and MKB no longer follow VDD} 7430 850 0 0 0.2 0.2 {}
