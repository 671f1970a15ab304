v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -500 -440 300 -440 {}
T {colpath: column periphery of one mux pair (two bitline pairs)} -500 -420 0 0 0.5 0.5 {}
T {top: precharge MPC/MPCN + equaliser MEQ (PCHB low); middle: 2:1 read mux, pfets (RSELB low) to SAIN/SAINB;} -500 -380 0 0 0.3 0.3 {}
T {write mux, nfets (WSEL high) from WBL/WBLN; bottom: write driver, WBL = NAND(WEN, !DIN), WBLN = NAND(WEN, DIN)} -500 -352 0 0 0.3 0.3 {}
T {(both write lines at VDD while WEN = 0: no write can happen)} -500 -324 0 0 0.3 0.3 {}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=BL0}
N 0 -100 0 110 {}
N 0 110 0 160 {}
N 0 160 0 250 {}
N 0 250 0 430 {}
C {iopin.sym} 240 -100 0 0 {name=p2 lab=BLN0}
N 240 -100 240 110 {}
N 240 110 240 160 {}
N 240 160 240 250 {}
N 240 250 240 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 60 0 0 {name=MPC0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 60 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 80 30 80 10 {}
C {lab_pin.sym} 80 10 1 0 {name=l4 sig_type=std_logic lab=VDD}
N 80 90 80 110 {}
N 80 110 0 110 {}
C {lab_pin.sym} 40 60 0 0 {name=l5 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MPCN0 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 320 30 320 10 {}
C {lab_pin.sym} 320 10 1 0 {name=l7 sig_type=std_logic lab=VDD}
N 320 90 320 110 {}
N 320 110 240 110 {}
C {lab_pin.sym} 280 60 0 0 {name=l8 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 120 140 1 0 {name=MEQ0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 160 2 0 {name=l9 sig_type=std_logic lab=VDD}
N 90 160 0 160 {}
N 150 160 240 160 {}
N 120 120 120 100 {}
C {lab_pin.sym} 120 100 2 0 {name=l10 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 60 300 0 0 {name=MR0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 300 2 0 {name=l11 sig_type=std_logic lab=VDD}
N 80 270 80 250 {}
N 80 250 0 250 {}
N 80 330 80 350 {}
C {lab_pin.sym} 40 300 0 0 {name=l12 sig_type=std_logic lab=RSELB0}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MRN0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 320 270 320 250 {}
N 320 250 240 250 {}
N 320 330 320 380 {}
C {lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=RSELB0}
C {sky130_fd_pr/nfet_01v8.sym} 60 480 0 0 {name=MW0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 80 480 2 0 {name=l15 sig_type=std_logic lab=VSS}
N 80 450 80 430 {}
N 80 430 0 430 {}
N 80 510 80 560 {}
C {lab_pin.sym} 40 480 0 0 {name=l16 sig_type=std_logic lab=WSEL0}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MWN0 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 480 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 320 450 320 430 {}
N 320 430 240 430 {}
N 320 510 320 600 {}
C {lab_pin.sym} 280 480 0 0 {name=l18 sig_type=std_logic lab=WSEL0}
C {iopin.sym} 600 -100 0 0 {name=p19 lab=BL1}
N 600 -100 600 110 {}
N 600 110 600 160 {}
N 600 160 600 250 {}
N 600 250 600 430 {}
C {iopin.sym} 840 -100 0 0 {name=p20 lab=BLN1}
N 840 -100 840 110 {}
N 840 110 840 160 {}
N 840 160 840 250 {}
N 840 250 840 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 60 0 0 {name=MPC1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 60 2 0 {name=l21 sig_type=std_logic lab=VDD}
N 680 30 680 10 {}
C {lab_pin.sym} 680 10 1 0 {name=l22 sig_type=std_logic lab=VDD}
N 680 90 680 110 {}
N 680 110 600 110 {}
C {lab_pin.sym} 640 60 0 0 {name=l23 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 900 60 0 0 {name=MPCN1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 60 2 0 {name=l24 sig_type=std_logic lab=VDD}
N 920 30 920 10 {}
C {lab_pin.sym} 920 10 1 0 {name=l25 sig_type=std_logic lab=VDD}
N 920 90 920 110 {}
N 920 110 840 110 {}
C {lab_pin.sym} 880 60 0 0 {name=l26 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 720 140 1 0 {name=MEQ1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 2 0 {name=l27 sig_type=std_logic lab=VDD}
N 690 160 600 160 {}
N 750 160 840 160 {}
N 720 120 720 100 {}
C {lab_pin.sym} 720 100 2 0 {name=l28 sig_type=std_logic lab=PCHB}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MR1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 300 2 0 {name=l29 sig_type=std_logic lab=VDD}
N 680 270 680 250 {}
N 680 250 600 250 {}
N 680 330 680 350 {}
C {lab_pin.sym} 640 300 0 0 {name=l30 sig_type=std_logic lab=RSELB1}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRN1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 300 2 0 {name=l31 sig_type=std_logic lab=VDD}
N 920 270 920 250 {}
N 920 250 840 250 {}
N 920 330 920 380 {}
C {lab_pin.sym} 880 300 0 0 {name=l32 sig_type=std_logic lab=RSELB1}
C {sky130_fd_pr/nfet_01v8.sym} 660 480 0 0 {name=MW1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 480 2 0 {name=l33 sig_type=std_logic lab=VSS}
N 680 450 680 430 {}
N 680 430 600 430 {}
N 680 510 680 560 {}
C {lab_pin.sym} 640 480 0 0 {name=l34 sig_type=std_logic lab=WSEL1}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MWN1 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 480 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 920 450 920 430 {}
N 920 430 840 430 {}
N 920 510 920 600 {}
C {lab_pin.sym} 880 480 0 0 {name=l36 sig_type=std_logic lab=WSEL1}
N 80 350 680 350 {}
N 680 350 1100 350 {}
C {opin.sym} 1100 350 0 0 {name=p37 lab=SAIN}
N 320 380 920 380 {}
N 920 380 1100 380 {}
C {opin.sym} 1100 380 0 0 {name=p38 lab=SAINB}
N 80 560 380 560 {}
N 380 560 680 560 {}
C {lab_pin.sym} 80 560 0 0 {name=l39 sig_type=std_logic lab=WBL}
N 320 600 880 600 {}
N 880 600 920 600 {}
C {lab_pin.sym} 320 600 0 0 {name=l40 sig_type=std_logic lab=WBLN}
C {sky130_fd_pr/pfet_01v8.sym} -200 840 0 0 {name=MDP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 840 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -200 960 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 960 2 0 {name=l42 sig_type=std_logic lab=VSS}
N -180 810 -180 790 {}
C {lab_pin.sym} -180 790 1 0 {name=l43 sig_type=std_logic lab=VDD}
N -180 990 -180 1010 {}
C {lab_pin.sym} -180 1010 3 0 {name=l44 sig_type=std_logic lab=VSS}
N -180 870 -180 900 {}
N -180 900 -180 930 {}
N -180 900 -140 900 {}
N -220 840 -220 900 {}
N -220 900 -220 960 {}
N -260 900 -220 900 {}
C {ipin.sym} -400 900 0 0 {name=p45 lab=DIN}
N -400 900 -300 900 {}
N -300 900 -260 900 {}
N -140 900 -100 900 {}
N -100 900 -100 960 {}
N -100 960 40 960 {}
C {lab_pin.sym} -140 900 2 0 {name=l46 sig_type=std_logic lab=DINB}
C {sky130_fd_pr/pfet_01v8.sym} 100 830 0 0 {name=MAP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 830 2 0 {name=l47 sig_type=std_logic lab=VDD}
N 120 800 120 780 {}
C {lab_pin.sym} 120 780 1 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 830 0 0 {name=MAP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 830 2 0 {name=l49 sig_type=std_logic lab=VDD}
N 220 800 220 780 {}
C {lab_pin.sym} 220 780 1 0 {name=l50 sig_type=std_logic lab=VDD}
N 120 860 220 860 {}
N 220 860 300 860 {}
N 300 860 300 900 {}
N 300 900 340 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 960 0 0 {name=MAN1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 960 2 0 {name=l51 sig_type=std_logic lab=VSS}
N 300 900 300 930 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 1040 0 0 {name=MAN2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1040 2 0 {name=l52 sig_type=std_logic lab=VSS}
N 300 990 300 1010 {}
C {lab_pin.sym} 300 990 2 0 {name=l53 sig_type=std_logic lab=WA}
N 300 1070 300 1090 {}
C {lab_pin.sym} 300 1090 3 0 {name=l54 sig_type=std_logic lab=VSS}
N 40 960 80 960 {}
N 80 960 260 960 {}
N 80 830 80 960 {}
N 40 1040 180 1040 {}
N 180 1040 260 1040 {}
N 180 830 180 1040 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 830 0 0 {name=MBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 2 0 {name=l55 sig_type=std_logic lab=VDD}
N 620 800 620 780 {}
C {lab_pin.sym} 620 780 1 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 830 0 0 {name=MBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 2 0 {name=l57 sig_type=std_logic lab=VDD}
N 720 800 720 780 {}
C {lab_pin.sym} 720 780 1 0 {name=l58 sig_type=std_logic lab=VDD}
N 620 860 720 860 {}
N 720 860 800 860 {}
N 800 860 800 900 {}
N 800 900 840 900 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 960 0 0 {name=MBN1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 960 2 0 {name=l59 sig_type=std_logic lab=VSS}
N 800 900 800 930 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MBN2 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1040 2 0 {name=l60 sig_type=std_logic lab=VSS}
N 800 990 800 1010 {}
C {lab_pin.sym} 800 990 2 0 {name=l61 sig_type=std_logic lab=WB}
N 800 1070 800 1090 {}
C {lab_pin.sym} 800 1090 3 0 {name=l62 sig_type=std_logic lab=VSS}
N 540 960 580 960 {}
N 580 960 760 960 {}
N 580 830 580 960 {}
N 540 1040 680 1040 {}
N 680 1040 760 1040 {}
N 680 830 680 1040 {}
N 340 900 380 900 {}
N 380 900 380 560 {}
N 840 900 880 900 {}
N 880 900 880 600 {}
C {ipin.sym} -400 1040 0 0 {name=p63 lab=WEN}
N -400 1040 -20 1040 {}
N -20 1040 40 1040 {}
N -20 1040 -20 1200 {}
N -20 1200 520 1200 {}
N 520 1200 520 1040 {}
N 520 1040 540 1040 {}
N -300 900 -300 1140 {}
N -300 1140 500 1140 {}
N 500 1140 500 960 {}
N 500 960 540 960 {}
C {ipin.sym} -400 60 0 0 {name=p64 lab=PCHB}
C {ipin.sym} -400 100 0 0 {name=p65 lab=RSELB0}
C {ipin.sym} -400 140 0 0 {name=p66 lab=RSELB1}
C {ipin.sym} -400 180 0 0 {name=p67 lab=WSEL0}
C {ipin.sym} -400 220 0 0 {name=p68 lab=WSEL1}
C {iopin.sym} -400 400 0 0 {name=p69 lab=VDD}
C {iopin.sym} -400 430 0 0 {name=p70 lab=VSS}
