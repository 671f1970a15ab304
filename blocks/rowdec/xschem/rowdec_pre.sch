v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -1120 600 -1120 {}
T {rowdec_pre: 2 -> 4 predecoder} -200 -1100 0 0 0.5 0.5 {}
T {P0 = !A1 !A0, P1 = !A1 A0, P2 = A1 !A0, P3 = A1 A0: NAND2 (series nfets 1.0) + output inverter (1.0/2.0)} -200 -1060 0 0 0.3 0.3 {}
T {each output drives 4 NAND3 inputs of the row drivers (~10 um of gate)} -200 -1032 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MP_I0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -560 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MN_I0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -440 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 220 -590 220 -610 {}
C {lab_pin.sym} 220 -610 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 220 -410 220 -390 {}
C {lab_pin.sym} 220 -390 3 0 {name=l4 sig_type=std_logic lab=VSS}
N 220 -530 220 -500 {}
N 220 -500 220 -470 {}
N 220 -500 260 -500 {}
N 180 -560 180 -500 {}
N 180 -500 180 -440 {}
N 140 -500 180 -500 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -910 0 0 {name=MP_I1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -910 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -790 0 0 {name=MN_I1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -790 2 0 {name=l6 sig_type=std_logic lab=VSS}
N 220 -940 220 -960 {}
C {lab_pin.sym} 220 -960 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 220 -760 220 -740 {}
C {lab_pin.sym} 220 -740 3 0 {name=l8 sig_type=std_logic lab=VSS}
N 220 -880 220 -850 {}
N 220 -850 220 -820 {}
N 220 -850 260 -850 {}
N 180 -910 180 -850 {}
N 180 -850 180 -790 {}
N 140 -850 180 -850 {}
C {ipin.sym} -100 -500 0 0 {name=p9 lab=A0}
N -100 -500 100 -500 {}
N 100 -500 140 -500 {}
C {ipin.sym} -100 -850 0 0 {name=p10 lab=A1}
N -100 -850 100 -850 {}
N 100 -850 140 -850 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -70 0 0 {name=MP_G0_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 720 -100 720 -120 {}
C {lab_pin.sym} 720 -120 1 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MP_G0_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 820 -100 820 -120 {}
C {lab_pin.sym} 820 -120 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 720 -40 820 -40 {}
N 820 -40 900 -40 {}
N 900 -40 900 0 {}
N 900 0 940 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=MN_G0_0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 60 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 900 0 900 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=MN_G0_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 140 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 900 90 900 110 {}
C {lab_pin.sym} 900 90 2 0 {name=l17 sig_type=std_logic lab=G0_s0}
N 900 170 900 190 {}
C {lab_pin.sym} 900 190 3 0 {name=l18 sig_type=std_logic lab=VSS}
N 640 60 680 60 {}
N 680 60 860 60 {}
N 680 -70 680 60 {}
N 640 140 780 140 {}
N 780 140 860 140 {}
N 780 -70 780 140 {}
N 480 60 640 60 {}
N 400 140 640 140 {}
C {lab_pin.sym} 940 0 2 0 {name=l19 sig_type=std_logic lab=P0B}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MP_B0 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -60 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN_B0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 60 2 0 {name=l21 sig_type=std_logic lab=VSS}
N 1020 -90 1020 -110 {}
C {lab_pin.sym} 1020 -110 1 0 {name=l22 sig_type=std_logic lab=VDD}
N 1020 90 1020 110 {}
C {lab_pin.sym} 1020 110 3 0 {name=l23 sig_type=std_logic lab=VSS}
N 1020 -30 1020 0 {}
N 1020 0 1020 30 {}
N 1020 0 1060 0 {}
N 980 -60 980 0 {}
N 980 0 980 60 {}
N 940 0 980 0 {}
N 1060 0 1160 0 {}
C {opin.sym} 1160 0 0 0 {name=p24 lab=P0}
C {sky130_fd_pr/pfet_01v8.sym} 700 290 0 0 {name=MP_G1_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 2 0 {name=l25 sig_type=std_logic lab=VDD}
N 720 260 720 240 {}
C {lab_pin.sym} 720 240 1 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 290 0 0 {name=MP_G1_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 820 260 820 240 {}
C {lab_pin.sym} 820 240 1 0 {name=l28 sig_type=std_logic lab=VDD}
N 720 320 820 320 {}
N 820 320 900 320 {}
N 900 320 900 360 {}
N 900 360 940 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 420 0 0 {name=MN_G1_0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 420 2 0 {name=l29 sig_type=std_logic lab=VSS}
N 900 360 900 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=MN_G1_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 500 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 900 450 900 470 {}
C {lab_pin.sym} 900 450 2 0 {name=l31 sig_type=std_logic lab=G1_s0}
N 900 530 900 550 {}
C {lab_pin.sym} 900 550 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 640 420 680 420 {}
N 680 420 860 420 {}
N 680 290 680 420 {}
N 640 500 780 500 {}
N 780 500 860 500 {}
N 780 290 780 500 {}
N 520 420 640 420 {}
N 400 500 640 500 {}
C {lab_pin.sym} 940 360 2 0 {name=l33 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP_B1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MN_B1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 1020 270 1020 250 {}
C {lab_pin.sym} 1020 250 1 0 {name=l36 sig_type=std_logic lab=VDD}
N 1020 450 1020 470 {}
C {lab_pin.sym} 1020 470 3 0 {name=l37 sig_type=std_logic lab=VSS}
N 1020 330 1020 360 {}
N 1020 360 1020 390 {}
N 1020 360 1060 360 {}
N 980 300 980 360 {}
N 980 360 980 420 {}
N 940 360 980 360 {}
N 1060 360 1160 360 {}
C {opin.sym} 1160 360 0 0 {name=p38 lab=P1}
C {sky130_fd_pr/pfet_01v8.sym} 700 650 0 0 {name=MP_G2_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 650 2 0 {name=l39 sig_type=std_logic lab=VDD}
N 720 620 720 600 {}
C {lab_pin.sym} 720 600 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MP_G2_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 2 0 {name=l41 sig_type=std_logic lab=VDD}
N 820 620 820 600 {}
C {lab_pin.sym} 820 600 1 0 {name=l42 sig_type=std_logic lab=VDD}
N 720 680 820 680 {}
N 820 680 900 680 {}
N 900 680 900 720 {}
N 900 720 940 720 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MN_G2_0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 780 2 0 {name=l43 sig_type=std_logic lab=VSS}
N 900 720 900 750 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 860 0 0 {name=MN_G2_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 860 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 900 810 900 830 {}
C {lab_pin.sym} 900 810 2 0 {name=l45 sig_type=std_logic lab=G2_s0}
N 900 890 900 910 {}
C {lab_pin.sym} 900 910 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 640 780 680 780 {}
N 680 780 860 780 {}
N 680 650 680 780 {}
N 640 860 780 860 {}
N 780 860 860 860 {}
N 780 650 780 860 {}
N 480 780 640 780 {}
N 440 860 640 860 {}
C {lab_pin.sym} 940 720 2 0 {name=l47 sig_type=std_logic lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=MP_B2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 660 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MN_B2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 780 2 0 {name=l49 sig_type=std_logic lab=VSS}
N 1020 630 1020 610 {}
C {lab_pin.sym} 1020 610 1 0 {name=l50 sig_type=std_logic lab=VDD}
N 1020 810 1020 830 {}
C {lab_pin.sym} 1020 830 3 0 {name=l51 sig_type=std_logic lab=VSS}
N 1020 690 1020 720 {}
N 1020 720 1020 750 {}
N 1020 720 1060 720 {}
N 980 660 980 720 {}
N 980 720 980 780 {}
N 940 720 980 720 {}
N 1060 720 1160 720 {}
C {opin.sym} 1160 720 0 0 {name=p52 lab=P2}
C {sky130_fd_pr/pfet_01v8.sym} 700 1010 0 0 {name=MP_G3_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 2 0 {name=l53 sig_type=std_logic lab=VDD}
N 720 980 720 960 {}
C {lab_pin.sym} 720 960 1 0 {name=l54 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1010 0 0 {name=MP_G3_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 2 0 {name=l55 sig_type=std_logic lab=VDD}
N 820 980 820 960 {}
C {lab_pin.sym} 820 960 1 0 {name=l56 sig_type=std_logic lab=VDD}
N 720 1040 820 1040 {}
N 820 1040 900 1040 {}
N 900 1040 900 1080 {}
N 900 1080 940 1080 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1140 0 0 {name=MN_G3_0 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1140 2 0 {name=l57 sig_type=std_logic lab=VSS}
N 900 1080 900 1110 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1220 0 0 {name=MN_G3_1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1220 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 900 1170 900 1190 {}
C {lab_pin.sym} 900 1170 2 0 {name=l59 sig_type=std_logic lab=G3_s0}
N 900 1250 900 1270 {}
C {lab_pin.sym} 900 1270 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 640 1140 680 1140 {}
N 680 1140 860 1140 {}
N 680 1010 680 1140 {}
N 640 1220 780 1220 {}
N 780 1220 860 1220 {}
N 780 1010 780 1220 {}
N 520 1140 640 1140 {}
N 440 1220 640 1220 {}
C {lab_pin.sym} 940 1080 2 0 {name=l61 sig_type=std_logic lab=P3B}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1020 0 0 {name=MP_B3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1140 0 0 {name=MN_B3 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1140 2 0 {name=l63 sig_type=std_logic lab=VSS}
N 1020 990 1020 970 {}
C {lab_pin.sym} 1020 970 1 0 {name=l64 sig_type=std_logic lab=VDD}
N 1020 1170 1020 1190 {}
C {lab_pin.sym} 1020 1190 3 0 {name=l65 sig_type=std_logic lab=VSS}
N 1020 1050 1020 1080 {}
N 1020 1080 1020 1110 {}
N 1020 1080 1060 1080 {}
N 980 1020 980 1080 {}
N 980 1080 980 1140 {}
N 940 1080 980 1080 {}
N 1060 1080 1160 1080 {}
C {opin.sym} 1160 1080 0 0 {name=p66 lab=P3}
N 100 -500 100 -360 {}
N 100 -360 520 -360 {}
N 520 -360 520 420 {}
N 520 420 520 1140 {}
N 260 -500 480 -500 {}
N 480 -500 480 60 {}
N 480 60 480 780 {}
N 100 -850 100 -700 {}
N 100 -700 440 -700 {}
N 440 -700 440 860 {}
N 440 860 440 1220 {}
N 260 -850 400 -850 {}
N 400 -850 400 140 {}
N 400 140 400 500 {}
C {lab_pin.sym} 260 -500 2 0 {name=l67 sig_type=std_logic lab=A0B}
C {lab_pin.sym} 260 -850 2 0 {name=l68 sig_type=std_logic lab=A1B}
C {iopin.sym} -100 -300 0 0 {name=p69 lab=VDD}
C {iopin.sym} -100 -270 0 0 {name=p70 lab=VSS}
