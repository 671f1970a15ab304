v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -1170 600 -1170 {}
T {pq_colsel: column select} -200 -1150 0 0 0.5 0.5 {}
T {A4 = 0 selects pair 0 of every colpath, A4 = 1 pair 1; WE is the captured write enable.} -200 -1110 0 0 0.3 0.3 {}
T {RSELB<c> = !(sel_c & !WE): read mux (pfet, active low) on while idle and in a read, off in a write cycle} -200 -1082 0 0 0.3 0.3 {}
T {WSEL<c> = sel_c & WE: write mux on for the whole write cycle (the write itself is timed by WEN_DRV in the colpath)} -200 -1054 0 0 0.3 0.3 {}
T {select drivers 2/4 um: 8 colpaths x 2 mux gates per line} -200 -1026 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MP_IA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -560 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=MN_IA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -910 0 0 {name=MP_IW W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -910 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -790 0 0 {name=MN_IW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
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
C {ipin.sym} -100 -500 0 0 {name=p9 lab=A4}
N -100 -500 100 -500 {}
N 100 -500 140 -500 {}
C {ipin.sym} -100 -850 0 0 {name=p10 lab=WE}
N -100 -850 100 -850 {}
N 100 -850 140 -850 {}
C {lab_pin.sym} 260 -500 2 0 {name=l11 sig_type=std_logic lab=A4B}
C {lab_pin.sym} 260 -850 2 0 {name=l12 sig_type=std_logic lab=WRB}
C {sky130_fd_pr/pfet_01v8.sym} 700 -70 0 0 {name=MP_R0_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -70 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 720 -100 720 -120 {}
C {lab_pin.sym} 720 -120 1 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MP_R0_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 2 0 {name=l15 sig_type=std_logic lab=VDD}
N 820 -100 820 -120 {}
C {lab_pin.sym} 820 -120 1 0 {name=l16 sig_type=std_logic lab=VDD}
N 720 -40 820 -40 {}
N 820 -40 900 -40 {}
N 900 -40 900 0 {}
N 900 0 940 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 60 0 0 {name=MN_R0_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 60 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 900 0 900 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 140 0 0 {name=MN_R0_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 140 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 900 90 900 110 {}
C {lab_pin.sym} 900 90 2 0 {name=l19 sig_type=std_logic lab=R0_s0}
N 900 170 900 190 {}
C {lab_pin.sym} 900 190 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 640 60 680 60 {}
N 680 60 860 60 {}
N 680 -70 680 60 {}
N 640 140 780 140 {}
N 780 140 860 140 {}
N 780 -70 780 140 {}
N 440 60 640 60 {}
N 520 140 640 140 {}
C {lab_pin.sym} 940 0 2 0 {name=l21 sig_type=std_logic lab=RS0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MP_R0a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -60 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MN_R0a W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 60 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 1020 -90 1020 -110 {}
C {lab_pin.sym} 1020 -110 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 1020 90 1020 110 {}
C {lab_pin.sym} 1020 110 3 0 {name=l25 sig_type=std_logic lab=VSS}
N 1020 -30 1020 0 {}
N 1020 0 1020 30 {}
N 1020 0 1060 0 {}
N 980 -60 980 0 {}
N 980 0 980 60 {}
N 940 0 980 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -60 0 0 {name=MP_R0b W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -60 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=MN_R0b W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 60 2 0 {name=l27 sig_type=std_logic lab=VSS}
N 1160 -90 1160 -110 {}
C {lab_pin.sym} 1160 -110 1 0 {name=l28 sig_type=std_logic lab=VDD}
N 1160 90 1160 110 {}
C {lab_pin.sym} 1160 110 3 0 {name=l29 sig_type=std_logic lab=VSS}
N 1160 -30 1160 0 {}
N 1160 0 1160 30 {}
N 1160 0 1200 0 {}
N 1120 -60 1120 0 {}
N 1120 0 1120 60 {}
N 1080 0 1120 0 {}
N 1060 0 1080 0 {}
C {lab_pin.sym} 1060 0 2 0 {name=l30 sig_type=std_logic lab=RSI0}
N 1200 0 1300 0 {}
C {opin.sym} 1300 0 0 0 {name=p31 lab=RSELB0}
C {sky130_fd_pr/pfet_01v8.sym} 700 290 0 0 {name=MP_W0_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 290 2 0 {name=l32 sig_type=std_logic lab=VDD}
N 720 260 720 240 {}
C {lab_pin.sym} 720 240 1 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 290 0 0 {name=MP_W0_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 2 0 {name=l34 sig_type=std_logic lab=VDD}
N 820 260 820 240 {}
C {lab_pin.sym} 820 240 1 0 {name=l35 sig_type=std_logic lab=VDD}
N 720 320 820 320 {}
N 820 320 900 320 {}
N 900 320 900 360 {}
N 900 360 940 360 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 420 0 0 {name=MN_W0_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 420 2 0 {name=l36 sig_type=std_logic lab=VSS}
N 900 360 900 390 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 500 0 0 {name=MN_W0_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 500 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 900 450 900 470 {}
C {lab_pin.sym} 900 450 2 0 {name=l38 sig_type=std_logic lab=W0_s0}
N 900 530 900 550 {}
C {lab_pin.sym} 900 550 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 640 420 680 420 {}
N 680 420 860 420 {}
N 680 290 680 420 {}
N 640 500 780 500 {}
N 780 500 860 500 {}
N 780 290 780 500 {}
N 480 420 640 420 {}
N 440 500 640 500 {}
C {lab_pin.sym} 940 360 2 0 {name=l40 sig_type=std_logic lab=WS0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP_W0a W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 300 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=MN_W0a W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 2 0 {name=l42 sig_type=std_logic lab=VSS}
N 1020 270 1020 250 {}
C {lab_pin.sym} 1020 250 1 0 {name=l43 sig_type=std_logic lab=VDD}
N 1020 450 1020 470 {}
C {lab_pin.sym} 1020 470 3 0 {name=l44 sig_type=std_logic lab=VSS}
N 1020 330 1020 360 {}
N 1020 360 1020 390 {}
N 1020 360 1060 360 {}
N 980 300 980 360 {}
N 980 360 980 420 {}
N 940 360 980 360 {}
N 1060 360 1300 360 {}
C {opin.sym} 1300 360 0 0 {name=p45 lab=WSEL0}
C {sky130_fd_pr/pfet_01v8.sym} 700 650 0 0 {name=MP_R1_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 650 2 0 {name=l46 sig_type=std_logic lab=VDD}
N 720 620 720 600 {}
C {lab_pin.sym} 720 600 1 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 650 0 0 {name=MP_R1_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 650 2 0 {name=l48 sig_type=std_logic lab=VDD}
N 820 620 820 600 {}
C {lab_pin.sym} 820 600 1 0 {name=l49 sig_type=std_logic lab=VDD}
N 720 680 820 680 {}
N 820 680 900 680 {}
N 900 680 900 720 {}
N 900 720 940 720 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MN_R1_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 780 2 0 {name=l50 sig_type=std_logic lab=VSS}
N 900 720 900 750 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 860 0 0 {name=MN_R1_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 860 2 0 {name=l51 sig_type=std_logic lab=VSS}
N 900 810 900 830 {}
C {lab_pin.sym} 900 810 2 0 {name=l52 sig_type=std_logic lab=R1_s0}
N 900 890 900 910 {}
C {lab_pin.sym} 900 910 3 0 {name=l53 sig_type=std_logic lab=VSS}
N 640 780 680 780 {}
N 680 780 860 780 {}
N 680 650 680 780 {}
N 640 860 780 860 {}
N 780 860 860 860 {}
N 780 650 780 860 {}
N 400 780 640 780 {}
N 520 860 640 860 {}
C {lab_pin.sym} 940 720 2 0 {name=l54 sig_type=std_logic lab=RS1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 660 0 0 {name=MP_R1a W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 660 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=MN_R1a W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 780 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 1020 630 1020 610 {}
C {lab_pin.sym} 1020 610 1 0 {name=l57 sig_type=std_logic lab=VDD}
N 1020 810 1020 830 {}
C {lab_pin.sym} 1020 830 3 0 {name=l58 sig_type=std_logic lab=VSS}
N 1020 690 1020 720 {}
N 1020 720 1020 750 {}
N 1020 720 1060 720 {}
N 980 660 980 720 {}
N 980 720 980 780 {}
N 940 720 980 720 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 660 0 0 {name=MP_R1b W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 660 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 780 0 0 {name=MN_R1b W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 780 2 0 {name=l60 sig_type=std_logic lab=VSS}
N 1160 630 1160 610 {}
C {lab_pin.sym} 1160 610 1 0 {name=l61 sig_type=std_logic lab=VDD}
N 1160 810 1160 830 {}
C {lab_pin.sym} 1160 830 3 0 {name=l62 sig_type=std_logic lab=VSS}
N 1160 690 1160 720 {}
N 1160 720 1160 750 {}
N 1160 720 1200 720 {}
N 1120 660 1120 720 {}
N 1120 720 1120 780 {}
N 1080 720 1120 720 {}
N 1060 720 1080 720 {}
C {lab_pin.sym} 1060 720 2 0 {name=l63 sig_type=std_logic lab=RSI1}
N 1200 720 1300 720 {}
C {opin.sym} 1300 720 0 0 {name=p64 lab=RSELB1}
C {sky130_fd_pr/pfet_01v8.sym} 700 1010 0 0 {name=MP_W1_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1010 2 0 {name=l65 sig_type=std_logic lab=VDD}
N 720 980 720 960 {}
C {lab_pin.sym} 720 960 1 0 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1010 0 0 {name=MP_W1_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1010 2 0 {name=l67 sig_type=std_logic lab=VDD}
N 820 980 820 960 {}
C {lab_pin.sym} 820 960 1 0 {name=l68 sig_type=std_logic lab=VDD}
N 720 1040 820 1040 {}
N 820 1040 900 1040 {}
N 900 1040 900 1080 {}
N 900 1080 940 1080 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1140 0 0 {name=MN_W1_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1140 2 0 {name=l69 sig_type=std_logic lab=VSS}
N 900 1080 900 1110 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1220 0 0 {name=MN_W1_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 1220 2 0 {name=l70 sig_type=std_logic lab=VSS}
N 900 1170 900 1190 {}
C {lab_pin.sym} 900 1170 2 0 {name=l71 sig_type=std_logic lab=W1_s0}
N 900 1250 900 1270 {}
C {lab_pin.sym} 900 1270 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 640 1140 680 1140 {}
N 680 1140 860 1140 {}
N 680 1010 680 1140 {}
N 640 1220 780 1220 {}
N 780 1220 860 1220 {}
N 780 1010 780 1220 {}
N 480 1140 640 1140 {}
N 400 1220 640 1220 {}
C {lab_pin.sym} 940 1080 2 0 {name=l73 sig_type=std_logic lab=WS1}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1020 0 0 {name=MP_W1a W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1020 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1140 0 0 {name=MN_W1a W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1140 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 1020 990 1020 970 {}
C {lab_pin.sym} 1020 970 1 0 {name=l76 sig_type=std_logic lab=VDD}
N 1020 1170 1020 1190 {}
C {lab_pin.sym} 1020 1190 3 0 {name=l77 sig_type=std_logic lab=VSS}
N 1020 1050 1020 1080 {}
N 1020 1080 1020 1110 {}
N 1020 1080 1060 1080 {}
N 980 1020 980 1080 {}
N 980 1080 980 1140 {}
N 940 1080 980 1080 {}
N 1060 1080 1300 1080 {}
C {opin.sym} 1300 1080 0 0 {name=p78 lab=WSEL1}
N 100 -500 100 -360 {}
N 100 -360 400 -360 {}
N 400 -360 400 780 {}
N 400 780 400 1220 {}
N 260 -500 440 -500 {}
N 440 -500 440 60 {}
N 440 60 440 500 {}
N 100 -850 100 -700 {}
N 100 -700 480 -700 {}
N 480 -700 480 420 {}
N 480 420 480 1140 {}
N 260 -850 520 -850 {}
N 520 -850 520 140 {}
N 520 140 520 860 {}
C {iopin.sym} -100 -300 0 0 {name=p79 lab=VDD}
C {iopin.sym} -100 -270 0 0 {name=p80 lab=VSS}
