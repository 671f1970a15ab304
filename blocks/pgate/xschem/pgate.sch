v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pgate: periphery power gate (VDD -> VDDP), wake interlock and DOUT clamps} -140 -520 0 0 0.5 0.5 {}
T {Always-on logic at L = 0.25 (low leakage). MPG 320/0.25 nf 32: VDDP for every periphery block.} -140 -470 0 0 0.3 0.3 {}
T {SLPX = SLEEP, held after wake until VDDP is up + 4 long-L delays: clamps DOUT0..7 to VSS,} -140 -444 0 0 0.3 0.3 {}
T {and holds WLENG = WLEN & !SLPX low so a control that powers up mid-cycle raises no word line.} -140 -418 0 0 0.3 0.3 {}
L 4 -140 -530 1900 -530 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=SLEEP}
N -300 0 -260 0 {}
C {lab_pin.sym} -260 0 2 0 {name=l1 sig_type=std_logic lab=SLEEP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=WLEN}
N -300 30 -260 30 {}
C {lab_pin.sym} -260 30 2 0 {name=l2 sig_type=std_logic lab=WLEN}
C {opin.sym} -300 60 0 0 {name=p2 lab=WLENG}
N -300 60 -260 60 {}
C {lab_pin.sym} -260 60 2 0 {name=l3 sig_type=std_logic lab=WLENG}
C {iopin.sym} -300 90 0 0 {name=p3 lab=DOUT0}
N -300 90 -260 90 {}
C {lab_pin.sym} -260 90 2 0 {name=l4 sig_type=std_logic lab=DOUT0}
C {iopin.sym} -300 120 0 0 {name=p4 lab=DOUT1}
N -300 120 -260 120 {}
C {lab_pin.sym} -260 120 2 0 {name=l5 sig_type=std_logic lab=DOUT1}
C {iopin.sym} -300 150 0 0 {name=p5 lab=DOUT2}
N -300 150 -260 150 {}
C {lab_pin.sym} -260 150 2 0 {name=l6 sig_type=std_logic lab=DOUT2}
C {iopin.sym} -300 180 0 0 {name=p6 lab=DOUT3}
N -300 180 -260 180 {}
C {lab_pin.sym} -260 180 2 0 {name=l7 sig_type=std_logic lab=DOUT3}
C {iopin.sym} -300 210 0 0 {name=p7 lab=DOUT4}
N -300 210 -260 210 {}
C {lab_pin.sym} -260 210 2 0 {name=l8 sig_type=std_logic lab=DOUT4}
C {iopin.sym} -300 240 0 0 {name=p8 lab=DOUT5}
N -300 240 -260 240 {}
C {lab_pin.sym} -260 240 2 0 {name=l9 sig_type=std_logic lab=DOUT5}
C {iopin.sym} -300 270 0 0 {name=p9 lab=DOUT6}
N -300 270 -260 270 {}
C {lab_pin.sym} -260 270 2 0 {name=l10 sig_type=std_logic lab=DOUT6}
C {iopin.sym} -300 300 0 0 {name=p10 lab=DOUT7}
N -300 300 -260 300 {}
C {lab_pin.sym} -260 300 2 0 {name=l11 sig_type=std_logic lab=DOUT7}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VDDP}
N -300 330 -260 330 {}
C {lab_pin.sym} -260 330 2 0 {name=l12 sig_type=std_logic lab=VDDP}
C {iopin.sym} -300 360 0 0 {name=p12 lab=VDD}
N -300 360 -260 360 {}
C {lab_pin.sym} -260 360 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 390 0 0 {name=p13 lab=VSS}
N -300 390 -260 390 {}
C {lab_pin.sym} -260 390 2 0 {name=l14 sig_type=std_logic lab=VSS}
T {SB = !SLEEP} -40 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP_SB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -190 20 -210 {}
C {lab_pin.sym} 20 -210 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 20 -130 20 -110 {}
C {lab_pin.sym} 20 -110 3 0 {name=l16 sig_type=std_logic lab=SB}
N -20 -160 -40 -160 {}
C {lab_pin.sym} -40 -160 0 0 {name=l17 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 -160 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN_SB W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 90 20 70 {}
C {lab_pin.sym} 20 70 1 0 {name=l19 sig_type=std_logic lab=SB}
N 20 150 20 170 {}
C {lab_pin.sym} 20 170 3 0 {name=l20 sig_type=std_logic lab=VSS}
N -20 120 -40 120 {}
C {lab_pin.sym} -40 120 0 0 {name=l21 sig_type=std_logic lab=SLEEP}
C {lab_pin.sym} 20 120 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {HG = !SB (header gate)} 160 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MP_HG W=2.0 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 220 -190 220 -210 {}
C {lab_pin.sym} 220 -210 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 220 -130 220 -110 {}
C {lab_pin.sym} 220 -110 3 0 {name=l24 sig_type=std_logic lab=HG}
N 180 -160 160 -160 {}
C {lab_pin.sym} 160 -160 0 0 {name=l25 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 -160 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MN_HG W=2.0 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 90 220 70 {}
C {lab_pin.sym} 220 70 1 0 {name=l27 sig_type=std_logic lab=HG}
N 220 150 220 170 {}
C {lab_pin.sym} 220 170 3 0 {name=l28 sig_type=std_logic lab=VSS}
N 180 120 160 120 {}
C {lab_pin.sym} 160 120 0 0 {name=l29 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 120 2 0 {name=l30 sig_type=std_logic lab=VSS}
T {periphery header VDD -> VDDP} 360 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MPG W=320.0 L=0.25 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
N 420 -190 420 -210 {}
C {lab_pin.sym} 420 -210 1 0 {name=l31 sig_type=std_logic lab=VDD}
N 420 -130 420 -110 {}
C {lab_pin.sym} 420 -110 3 0 {name=l32 sig_type=std_logic lab=VDDP}
N 380 -160 360 -160 {}
C {lab_pin.sym} 360 -160 0 0 {name=l33 sig_type=std_logic lab=HG}
C {lab_pin.sym} 420 -160 2 0 {name=l34 sig_type=std_logic lab=VDD}
T {VDDP detector} 560 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MP_D0 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -190 620 -210 {}
C {lab_pin.sym} 620 -210 1 0 {name=l35 sig_type=std_logic lab=VDD}
N 620 -130 620 -110 {}
C {lab_pin.sym} 620 -110 3 0 {name=l36 sig_type=std_logic lab=VPB}
N 580 -160 560 -160 {}
C {lab_pin.sym} 560 -160 0 0 {name=l37 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 -160 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 740 -160 0 0 {name=MP_D1 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 760 -190 760 -210 {}
C {lab_pin.sym} 760 -210 1 0 {name=l39 sig_type=std_logic lab=VDD}
N 760 -130 760 -110 {}
C {lab_pin.sym} 760 -110 3 0 {name=l40 sig_type=std_logic lab=VPOK}
N 720 -160 700 -160 {}
C {lab_pin.sym} 700 -160 0 0 {name=l41 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 760 -160 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN_D0 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 90 620 70 {}
C {lab_pin.sym} 620 70 1 0 {name=l43 sig_type=std_logic lab=VPB}
N 620 150 620 170 {}
C {lab_pin.sym} 620 170 3 0 {name=l44 sig_type=std_logic lab=VSS}
N 580 120 560 120 {}
C {lab_pin.sym} 560 120 0 0 {name=l45 sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 620 120 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=MN_D1 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 760 90 760 70 {}
C {lab_pin.sym} 760 70 1 0 {name=l47 sig_type=std_logic lab=VPOK}
N 760 150 760 170 {}
C {lab_pin.sym} 760 170 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 720 120 700 120 {}
C {lab_pin.sym} 700 120 0 0 {name=l49 sig_type=std_logic lab=VPB}
C {lab_pin.sym} 760 120 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {delay 0} 900 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -160 0 0 {name=MP_DL0 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 960 -190 960 -210 {}
C {lab_pin.sym} 960 -210 1 0 {name=l51 sig_type=std_logic lab=VDD}
N 960 -130 960 -110 {}
C {lab_pin.sym} 960 -110 3 0 {name=l52 sig_type=std_logic lab=VD0}
N 920 -160 900 -160 {}
C {lab_pin.sym} 900 -160 0 0 {name=l53 sig_type=std_logic lab=VPOK}
C {lab_pin.sym} 960 -160 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 120 0 0 {name=MN_DL0 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 90 960 70 {}
C {lab_pin.sym} 960 70 1 0 {name=l55 sig_type=std_logic lab=VD0}
N 960 150 960 170 {}
C {lab_pin.sym} 960 170 3 0 {name=l56 sig_type=std_logic lab=VSS}
N 920 120 900 120 {}
C {lab_pin.sym} 900 120 0 0 {name=l57 sig_type=std_logic lab=VPOK}
C {lab_pin.sym} 960 120 2 0 {name=l58 sig_type=std_logic lab=VSS}
T {delay 1} 1100 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -160 0 0 {name=MP_DL1 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1160 -190 1160 -210 {}
C {lab_pin.sym} 1160 -210 1 0 {name=l59 sig_type=std_logic lab=VDD}
N 1160 -130 1160 -110 {}
C {lab_pin.sym} 1160 -110 3 0 {name=l60 sig_type=std_logic lab=VD1}
N 1120 -160 1100 -160 {}
C {lab_pin.sym} 1100 -160 0 0 {name=l61 sig_type=std_logic lab=VD0}
C {lab_pin.sym} 1160 -160 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 120 0 0 {name=MN_DL1 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1160 90 1160 70 {}
C {lab_pin.sym} 1160 70 1 0 {name=l63 sig_type=std_logic lab=VD1}
N 1160 150 1160 170 {}
C {lab_pin.sym} 1160 170 3 0 {name=l64 sig_type=std_logic lab=VSS}
N 1120 120 1100 120 {}
C {lab_pin.sym} 1100 120 0 0 {name=l65 sig_type=std_logic lab=VD0}
C {lab_pin.sym} 1160 120 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {delay 2} 1300 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -160 0 0 {name=MP_DL2 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1360 -190 1360 -210 {}
C {lab_pin.sym} 1360 -210 1 0 {name=l67 sig_type=std_logic lab=VDD}
N 1360 -130 1360 -110 {}
C {lab_pin.sym} 1360 -110 3 0 {name=l68 sig_type=std_logic lab=VD2}
N 1320 -160 1300 -160 {}
C {lab_pin.sym} 1300 -160 0 0 {name=l69 sig_type=std_logic lab=VD1}
C {lab_pin.sym} 1360 -160 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 120 0 0 {name=MN_DL2 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1360 90 1360 70 {}
C {lab_pin.sym} 1360 70 1 0 {name=l71 sig_type=std_logic lab=VD2}
N 1360 150 1360 170 {}
C {lab_pin.sym} 1360 170 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 1320 120 1300 120 {}
C {lab_pin.sym} 1300 120 0 0 {name=l73 sig_type=std_logic lab=VD1}
C {lab_pin.sym} 1360 120 2 0 {name=l74 sig_type=std_logic lab=VSS}
T {delay 3} 1500 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -160 0 0 {name=MP_DL3 W=0.42 L=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1560 -190 1560 -210 {}
C {lab_pin.sym} 1560 -210 1 0 {name=l75 sig_type=std_logic lab=VDD}
N 1560 -130 1560 -110 {}
C {lab_pin.sym} 1560 -110 3 0 {name=l76 sig_type=std_logic lab=VPOKD}
N 1520 -160 1500 -160 {}
C {lab_pin.sym} 1500 -160 0 0 {name=l77 sig_type=std_logic lab=VD2}
C {lab_pin.sym} 1560 -160 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 120 0 0 {name=MN_DL3 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 90 1560 70 {}
C {lab_pin.sym} 1560 70 1 0 {name=l79 sig_type=std_logic lab=VPOKD}
N 1560 150 1560 170 {}
C {lab_pin.sym} 1560 170 3 0 {name=l80 sig_type=std_logic lab=VSS}
N 1520 120 1500 120 {}
C {lab_pin.sym} 1500 120 0 0 {name=l81 sig_type=std_logic lab=VD2}
C {lab_pin.sym} 1560 120 2 0 {name=l82 sig_type=std_logic lab=VSS}
T {SLPX = !(SB & VPOKD)} 1700 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -160 0 0 {name=MP_X_0 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1760 -190 1760 -210 {}
C {lab_pin.sym} 1760 -210 1 0 {name=l83 sig_type=std_logic lab=VDD}
N 1760 -130 1760 -110 {}
C {lab_pin.sym} 1760 -110 3 0 {name=l84 sig_type=std_logic lab=SLPX}
N 1720 -160 1700 -160 {}
C {lab_pin.sym} 1700 -160 0 0 {name=l85 sig_type=std_logic lab=VPOKD}
C {lab_pin.sym} 1760 -160 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -160 0 0 {name=MP_X_1 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -190 1900 -210 {}
C {lab_pin.sym} 1900 -210 1 0 {name=l87 sig_type=std_logic lab=VDD}
N 1900 -130 1900 -110 {}
C {lab_pin.sym} 1900 -110 3 0 {name=l88 sig_type=std_logic lab=SLPX}
N 1860 -160 1840 -160 {}
C {lab_pin.sym} 1840 -160 0 0 {name=l89 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1900 -160 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 120 0 0 {name=MN_X_0 W=0.84 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1760 90 1760 70 {}
C {lab_pin.sym} 1760 70 1 0 {name=l91 sig_type=std_logic lab=SLPX}
N 1760 150 1760 170 {}
C {lab_pin.sym} 1760 170 3 0 {name=l92 sig_type=std_logic lab=X_s}
N 1720 120 1700 120 {}
C {lab_pin.sym} 1700 120 0 0 {name=l93 sig_type=std_logic lab=VPOKD}
C {lab_pin.sym} 1760 120 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 120 0 0 {name=MN_X_1 W=0.84 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 90 1900 70 {}
C {lab_pin.sym} 1900 70 1 0 {name=l95 sig_type=std_logic lab=X_s}
N 1900 150 1900 170 {}
C {lab_pin.sym} 1900 170 3 0 {name=l96 sig_type=std_logic lab=VSS}
N 1860 120 1840 120 {}
C {lab_pin.sym} 1840 120 0 0 {name=l97 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1900 120 2 0 {name=l98 sig_type=std_logic lab=VSS}
T {SLPXB} 2040 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -160 0 0 {name=MP_XB W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2100 -190 2100 -210 {}
C {lab_pin.sym} 2100 -210 1 0 {name=l99 sig_type=std_logic lab=VDD}
N 2100 -130 2100 -110 {}
C {lab_pin.sym} 2100 -110 3 0 {name=l100 sig_type=std_logic lab=SLPXB}
N 2060 -160 2040 -160 {}
C {lab_pin.sym} 2040 -160 0 0 {name=l101 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2100 -160 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2080 120 0 0 {name=MN_XB W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2100 90 2100 70 {}
C {lab_pin.sym} 2100 70 1 0 {name=l103 sig_type=std_logic lab=SLPXB}
N 2100 150 2100 170 {}
C {lab_pin.sym} 2100 170 3 0 {name=l104 sig_type=std_logic lab=VSS}
N 2060 120 2040 120 {}
C {lab_pin.sym} 2040 120 0 0 {name=l105 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2100 120 2 0 {name=l106 sig_type=std_logic lab=VSS}
T {DOUT clamps} 2240 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 120 0 0 {name=MC0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 90 2300 70 {}
C {lab_pin.sym} 2300 70 1 0 {name=l107 sig_type=std_logic lab=DOUT0}
N 2300 150 2300 170 {}
C {lab_pin.sym} 2300 170 3 0 {name=l108 sig_type=std_logic lab=VSS}
N 2260 120 2240 120 {}
C {lab_pin.sym} 2240 120 0 0 {name=l109 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2300 120 2 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 120 0 0 {name=MC1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2440 90 2440 70 {}
C {lab_pin.sym} 2440 70 1 0 {name=l111 sig_type=std_logic lab=DOUT1}
N 2440 150 2440 170 {}
C {lab_pin.sym} 2440 170 3 0 {name=l112 sig_type=std_logic lab=VSS}
N 2400 120 2380 120 {}
C {lab_pin.sym} 2380 120 0 0 {name=l113 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2440 120 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 120 0 0 {name=MC2 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2580 90 2580 70 {}
C {lab_pin.sym} 2580 70 1 0 {name=l115 sig_type=std_logic lab=DOUT2}
N 2580 150 2580 170 {}
C {lab_pin.sym} 2580 170 3 0 {name=l116 sig_type=std_logic lab=VSS}
N 2540 120 2520 120 {}
C {lab_pin.sym} 2520 120 0 0 {name=l117 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2580 120 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=MC3 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2720 90 2720 70 {}
C {lab_pin.sym} 2720 70 1 0 {name=l119 sig_type=std_logic lab=DOUT3}
N 2720 150 2720 170 {}
C {lab_pin.sym} 2720 170 3 0 {name=l120 sig_type=std_logic lab=VSS}
N 2680 120 2660 120 {}
C {lab_pin.sym} 2660 120 0 0 {name=l121 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2720 120 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2840 120 0 0 {name=MC4 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2860 90 2860 70 {}
C {lab_pin.sym} 2860 70 1 0 {name=l123 sig_type=std_logic lab=DOUT4}
N 2860 150 2860 170 {}
C {lab_pin.sym} 2860 170 3 0 {name=l124 sig_type=std_logic lab=VSS}
N 2820 120 2800 120 {}
C {lab_pin.sym} 2800 120 0 0 {name=l125 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 2860 120 2 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 120 0 0 {name=MC5 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3000 90 3000 70 {}
C {lab_pin.sym} 3000 70 1 0 {name=l127 sig_type=std_logic lab=DOUT5}
N 3000 150 3000 170 {}
C {lab_pin.sym} 3000 170 3 0 {name=l128 sig_type=std_logic lab=VSS}
N 2960 120 2940 120 {}
C {lab_pin.sym} 2940 120 0 0 {name=l129 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 3000 120 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3120 120 0 0 {name=MC6 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3140 90 3140 70 {}
C {lab_pin.sym} 3140 70 1 0 {name=l131 sig_type=std_logic lab=DOUT6}
N 3140 150 3140 170 {}
C {lab_pin.sym} 3140 170 3 0 {name=l132 sig_type=std_logic lab=VSS}
N 3100 120 3080 120 {}
C {lab_pin.sym} 3080 120 0 0 {name=l133 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 3140 120 2 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3260 120 0 0 {name=MC7 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3280 90 3280 70 {}
C {lab_pin.sym} 3280 70 1 0 {name=l135 sig_type=std_logic lab=DOUT7}
N 3280 150 3280 170 {}
C {lab_pin.sym} 3280 170 3 0 {name=l136 sig_type=std_logic lab=VSS}
N 3240 120 3220 120 {}
C {lab_pin.sym} 3220 120 0 0 {name=l137 sig_type=std_logic lab=SLPX}
C {lab_pin.sym} 3280 120 2 0 {name=l138 sig_type=std_logic lab=VSS}
T {WLENG = WLEN & SLPXB (VDDP)} 3420 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3460 -160 0 0 {name=MP_W_0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3480 -190 3480 -210 {}
C {lab_pin.sym} 3480 -210 1 0 {name=l139 sig_type=std_logic lab=VDDP}
N 3480 -130 3480 -110 {}
C {lab_pin.sym} 3480 -110 3 0 {name=l140 sig_type=std_logic lab=WLNG}
N 3440 -160 3420 -160 {}
C {lab_pin.sym} 3420 -160 0 0 {name=l141 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3480 -160 2 0 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -160 0 0 {name=MP_W_1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 3620 -190 3620 -210 {}
C {lab_pin.sym} 3620 -210 1 0 {name=l143 sig_type=std_logic lab=VDDP}
N 3620 -130 3620 -110 {}
C {lab_pin.sym} 3620 -110 3 0 {name=l144 sig_type=std_logic lab=WLNG}
N 3580 -160 3560 -160 {}
C {lab_pin.sym} 3560 -160 0 0 {name=l145 sig_type=std_logic lab=SLPXB}
C {lab_pin.sym} 3620 -160 2 0 {name=l146 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3740 -160 0 0 {name=MP_WG W=8.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
N 3760 -190 3760 -210 {}
C {lab_pin.sym} 3760 -210 1 0 {name=l147 sig_type=std_logic lab=VDDP}
N 3760 -130 3760 -110 {}
C {lab_pin.sym} 3760 -110 3 0 {name=l148 sig_type=std_logic lab=WLENG}
N 3720 -160 3700 -160 {}
C {lab_pin.sym} 3700 -160 0 0 {name=l149 sig_type=std_logic lab=WLNG}
C {lab_pin.sym} 3760 -160 2 0 {name=l150 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3460 120 0 0 {name=MN_W_0 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3480 90 3480 70 {}
C {lab_pin.sym} 3480 70 1 0 {name=l151 sig_type=std_logic lab=WLNG}
N 3480 150 3480 170 {}
C {lab_pin.sym} 3480 170 3 0 {name=l152 sig_type=std_logic lab=W_s}
N 3440 120 3420 120 {}
C {lab_pin.sym} 3420 120 0 0 {name=l153 sig_type=std_logic lab=WLEN}
C {lab_pin.sym} 3480 120 2 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MN_W_1 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 3620 90 3620 70 {}
C {lab_pin.sym} 3620 70 1 0 {name=l155 sig_type=std_logic lab=W_s}
N 3620 150 3620 170 {}
C {lab_pin.sym} 3620 170 3 0 {name=l156 sig_type=std_logic lab=VSS}
N 3580 120 3560 120 {}
C {lab_pin.sym} 3560 120 0 0 {name=l157 sig_type=std_logic lab=SLPXB}
C {lab_pin.sym} 3620 120 2 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3740 120 0 0 {name=MN_WG W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 3760 90 3760 70 {}
C {lab_pin.sym} 3760 70 1 0 {name=l159 sig_type=std_logic lab=WLENG}
N 3760 150 3760 170 {}
C {lab_pin.sym} 3760 170 3 0 {name=l160 sig_type=std_logic lab=VSS}
N 3720 120 3700 120 {}
C {lab_pin.sym} 3700 120 0 0 {name=l161 sig_type=std_logic lab=WLNG}
C {lab_pin.sym} 3760 120 2 0 {name=l162 sig_type=std_logic lab=VSS}
