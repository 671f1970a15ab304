v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -300 -920 500 -920 {}
T {control: self-timed read/write control with a replica column} -300 -900 0 0 0.5 0.5 {}
T {1 clock pulse: SB low for 5 inverter delays after CLK rises with CE high.   2 ACT latch: set by SB, reset by X1 (read done) or X2 (write done).} -300 -860 0 0 0.3 0.3 {}
T {3 ACTD = ACT after 4 inverters; PCHB = ACT | ACTD (precharge off first, on last), WLEN = ACT & ACTD (word line on last, off first).} -300 -832 0 0 0.3 0.3 {}
T {4 WE latch: transparent while idle (PCHN = 1), holds during the cycle.   5 replica column: 16 qccm12t_rep on RBL, 2 of them on RWL = ACT & DA_1;} -300 -804 0 0 0.3 0.3 {}
T {the detector inverter DN trips at the replica swing -> DONE.   6 read: DONE -> X1 resets ACT and sets the SE latch (reset while CLK low);} -300 -776 0 0 0.3 0.3 {}
T {write: DONE delayed by the long-L chain DW (L 0.55) -> X2; WEN_DRV = PCHI & WER enables the write drivers for the precharge-off window.} -300 -748 0 0 0.3 0.3 {}
T {1  clock pulse} -300 -300 0 0 0.45 0.45 {layer=7}
C {ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
N -300 0 -120 0 {}
N -120 0 -60 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP_DC0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 2 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_DC0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 20 -90 20 -110 {}
C {lab_pin.sym} 20 -110 1 0 {name=l4 sig_type=std_logic lab=VDD}
N 20 90 20 110 {}
C {lab_pin.sym} 20 110 3 0 {name=l5 sig_type=std_logic lab=VSS}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 60 0 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -60 0 -20 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -60 0 0 {name=MP_DC1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -60 2 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MN_DC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 160 -90 160 -110 {}
C {lab_pin.sym} 160 -110 1 0 {name=l8 sig_type=std_logic lab=VDD}
N 160 90 160 110 {}
C {lab_pin.sym} 160 110 3 0 {name=l9 sig_type=std_logic lab=VSS}
N 160 -30 160 0 {}
N 160 0 160 30 {}
N 160 0 200 0 {}
N 120 -60 120 0 {}
N 120 0 120 60 {}
N 80 0 120 0 {}
N 60 0 80 0 {}
C {lab_pin.sym} 60 0 2 0 {name=l10 sig_type=std_logic lab=DC_0}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MP_DC2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -60 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MN_DC2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 300 -90 300 -110 {}
C {lab_pin.sym} 300 -110 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 300 90 300 110 {}
C {lab_pin.sym} 300 110 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 300 -30 300 0 {}
N 300 0 300 30 {}
N 300 0 340 0 {}
N 260 -60 260 0 {}
N 260 0 260 60 {}
N 220 0 260 0 {}
N 200 0 220 0 {}
C {lab_pin.sym} 200 0 2 0 {name=l15 sig_type=std_logic lab=DC_1}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=MP_DC3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -60 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=MN_DC3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 60 2 0 {name=l17 sig_type=std_logic lab=VSS}
N 440 -90 440 -110 {}
C {lab_pin.sym} 440 -110 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 440 90 440 110 {}
C {lab_pin.sym} 440 110 3 0 {name=l19 sig_type=std_logic lab=VSS}
N 440 -30 440 0 {}
N 440 0 440 30 {}
N 440 0 480 0 {}
N 400 -60 400 0 {}
N 400 0 400 60 {}
N 360 0 400 0 {}
N 340 0 360 0 {}
C {lab_pin.sym} 340 0 2 0 {name=l20 sig_type=std_logic lab=DC_2}
C {sky130_fd_pr/pfet_01v8.sym} 560 -60 0 0 {name=MP_DC4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -60 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=MN_DC4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 60 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 580 -90 580 -110 {}
C {lab_pin.sym} 580 -110 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 580 90 580 110 {}
C {lab_pin.sym} 580 110 3 0 {name=l24 sig_type=std_logic lab=VSS}
N 580 -30 580 0 {}
N 580 0 580 30 {}
N 580 0 620 0 {}
N 540 -60 540 0 {}
N 540 0 540 60 {}
N 500 0 540 0 {}
N 480 0 500 0 {}
C {lab_pin.sym} 480 0 2 0 {name=l25 sig_type=std_logic lab=DC_3}
N 620 0 680 0 {}
N 680 0 680 140 {}
N 680 140 740 140 {}
C {lab_pin.sym} 620 0 2 0 {name=l26 sig_type=std_logic lab=CLKDB}
N -120 0 -120 300 {}
N -120 300 700 300 {}
N 700 300 700 60 {}
N 700 60 740 60 {}
C {ipin.sym} -300 220 0 0 {name=p27 lab=CE}
N -300 220 740 220 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MP_GS_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -70 2 0 {name=l28 sig_type=std_logic lab=VDD}
N 820 -100 820 -120 {}
C {lab_pin.sym} 820 -120 1 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -70 0 0 {name=MP_GS_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 2 0 {name=l30 sig_type=std_logic lab=VDD}
N 920 -100 920 -120 {}
C {lab_pin.sym} 920 -120 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -70 0 0 {name=MP_GS_2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 2 0 {name=l32 sig_type=std_logic lab=VDD}
N 1020 -100 1020 -120 {}
C {lab_pin.sym} 1020 -120 1 0 {name=l33 sig_type=std_logic lab=VDD}
N 820 -40 920 -40 {}
N 920 -40 1020 -40 {}
N 1020 -40 1100 -40 {}
N 1100 -40 1100 0 {}
N 1100 0 1140 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=MN_GS_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 60 2 0 {name=l34 sig_type=std_logic lab=VSS}
N 1100 0 1100 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 140 0 0 {name=MN_GS_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 140 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 1100 90 1100 110 {}
C {lab_pin.sym} 1100 90 2 0 {name=l36 sig_type=std_logic lab=GS_s0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MN_GS_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 220 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 1100 170 1100 190 {}
C {lab_pin.sym} 1100 170 2 0 {name=l38 sig_type=std_logic lab=GS_s1}
N 1100 250 1100 270 {}
C {lab_pin.sym} 1100 270 3 0 {name=l39 sig_type=std_logic lab=VSS}
N 740 60 780 60 {}
N 780 60 1060 60 {}
N 780 -70 780 60 {}
N 740 140 880 140 {}
N 880 140 1060 140 {}
N 880 -70 880 140 {}
N 740 220 980 220 {}
N 980 220 1060 220 {}
N 980 -70 980 220 {}
T {2  ACT latch} 1250 -300 0 0 0.45 0.45 {layer=7}
N 1140 0 1200 0 {}
N 1200 0 1200 60 {}
N 1200 60 1340 60 {}
C {lab_pin.sym} 1140 0 2 0 {name=l40 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -70 0 0 {name=MP_GA_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 2 0 {name=l41 sig_type=std_logic lab=VDD}
N 1420 -100 1420 -120 {}
C {lab_pin.sym} 1420 -120 1 0 {name=l42 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -70 0 0 {name=MP_GA_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -70 2 0 {name=l43 sig_type=std_logic lab=VDD}
N 1520 -100 1520 -120 {}
C {lab_pin.sym} 1520 -120 1 0 {name=l44 sig_type=std_logic lab=VDD}
N 1420 -40 1520 -40 {}
N 1520 -40 1600 -40 {}
N 1600 -40 1600 0 {}
N 1600 0 1640 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 60 0 0 {name=MN_GA_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 60 2 0 {name=l45 sig_type=std_logic lab=VSS}
N 1600 0 1600 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 140 0 0 {name=MN_GA_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 140 2 0 {name=l46 sig_type=std_logic lab=VSS}
N 1600 90 1600 110 {}
C {lab_pin.sym} 1600 90 2 0 {name=l47 sig_type=std_logic lab=GA_s0}
N 1600 170 1600 190 {}
C {lab_pin.sym} 1600 190 3 0 {name=l48 sig_type=std_logic lab=VSS}
N 1340 60 1380 60 {}
N 1380 60 1560 60 {}
N 1380 -70 1380 60 {}
N 1340 140 1480 140 {}
N 1480 140 1560 140 {}
N 1480 -70 1480 140 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=MP_GAB_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 2 0 {name=l49 sig_type=std_logic lab=VDD}
N 1420 420 1420 400 {}
C {lab_pin.sym} 1420 400 1 0 {name=l50 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MP_GAB_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 2 0 {name=l51 sig_type=std_logic lab=VDD}
N 1520 420 1520 400 {}
C {lab_pin.sym} 1520 400 1 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MP_GAB_2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 450 2 0 {name=l53 sig_type=std_logic lab=VDD}
N 1620 420 1620 400 {}
C {lab_pin.sym} 1620 400 1 0 {name=l54 sig_type=std_logic lab=VDD}
N 1420 480 1520 480 {}
N 1520 480 1620 480 {}
N 1620 480 1700 480 {}
N 1700 480 1700 520 {}
N 1700 520 1740 520 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 580 0 0 {name=MN_GAB_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 580 2 0 {name=l55 sig_type=std_logic lab=VSS}
N 1700 520 1700 550 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MN_GAB_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 660 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 1700 610 1700 630 {}
C {lab_pin.sym} 1700 610 2 0 {name=l57 sig_type=std_logic lab=GAB_s0}
C {sky130_fd_pr/nfet_01v8.sym} 1680 740 0 0 {name=MN_GAB_2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 740 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 1700 690 1700 710 {}
C {lab_pin.sym} 1700 690 2 0 {name=l59 sig_type=std_logic lab=GAB_s1}
N 1700 770 1700 790 {}
C {lab_pin.sym} 1700 790 3 0 {name=l60 sig_type=std_logic lab=VSS}
N 1340 580 1380 580 {}
N 1380 580 1660 580 {}
N 1380 450 1380 580 {}
N 1340 660 1480 660 {}
N 1480 660 1660 660 {}
N 1480 450 1480 660 {}
N 1340 740 1580 740 {}
N 1580 740 1660 740 {}
N 1580 450 1580 740 {}
N 1640 0 1680 0 {}
N 1680 0 1680 280 {}
N 1680 280 1300 280 {}
N 1300 280 1300 580 {}
N 1300 580 1340 580 {}
N 1740 520 1780 520 {}
N 1780 520 1780 320 {}
N 1780 320 1280 320 {}
N 1280 320 1280 140 {}
N 1280 140 1340 140 {}
C {lab_pin.sym} 1680 0 2 0 {name=l61 sig_type=std_logic lab=ACT}
C {lab_pin.sym} 1740 520 2 0 {name=l62 sig_type=std_logic lab=ACTB}
N 1340 660 1320 660 {}
C {lab_pin.sym} 1320 660 0 0 {name=l63 sig_type=std_logic lab=X1}
N 1340 740 1320 740 {}
C {lab_pin.sym} 1320 740 0 0 {name=l64 sig_type=std_logic lab=X2}
T {3  ACT delay, precharge and word-line enables} 1900 -300 0 0 0.45 0.45 {layer=7}
N 1680 0 1840 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -60 0 0 {name=MP_DA0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -60 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 60 0 0 {name=MN_DA0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 60 2 0 {name=l66 sig_type=std_logic lab=VSS}
N 1920 -90 1920 -110 {}
C {lab_pin.sym} 1920 -110 1 0 {name=l67 sig_type=std_logic lab=VDD}
N 1920 90 1920 110 {}
C {lab_pin.sym} 1920 110 3 0 {name=l68 sig_type=std_logic lab=VSS}
N 1920 -30 1920 0 {}
N 1920 0 1920 30 {}
N 1920 0 1960 0 {}
N 1880 -60 1880 0 {}
N 1880 0 1880 60 {}
N 1840 0 1880 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -60 0 0 {name=MP_DA1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -60 2 0 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2040 60 0 0 {name=MN_DA1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 60 2 0 {name=l70 sig_type=std_logic lab=VSS}
N 2060 -90 2060 -110 {}
C {lab_pin.sym} 2060 -110 1 0 {name=l71 sig_type=std_logic lab=VDD}
N 2060 90 2060 110 {}
C {lab_pin.sym} 2060 110 3 0 {name=l72 sig_type=std_logic lab=VSS}
N 2060 -30 2060 0 {}
N 2060 0 2060 30 {}
N 2060 0 2100 0 {}
N 2020 -60 2020 0 {}
N 2020 0 2020 60 {}
N 1980 0 2020 0 {}
N 1960 0 1980 0 {}
C {lab_pin.sym} 1960 0 2 0 {name=l73 sig_type=std_logic lab=DA_0}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -60 0 0 {name=MP_DA2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 -60 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2180 60 0 0 {name=MN_DA2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2200 60 2 0 {name=l75 sig_type=std_logic lab=VSS}
N 2200 -90 2200 -110 {}
C {lab_pin.sym} 2200 -110 1 0 {name=l76 sig_type=std_logic lab=VDD}
N 2200 90 2200 110 {}
C {lab_pin.sym} 2200 110 3 0 {name=l77 sig_type=std_logic lab=VSS}
N 2200 -30 2200 0 {}
N 2200 0 2200 30 {}
N 2200 0 2240 0 {}
N 2160 -60 2160 0 {}
N 2160 0 2160 60 {}
N 2120 0 2160 0 {}
N 2100 0 2120 0 {}
C {lab_pin.sym} 2100 0 2 0 {name=l78 sig_type=std_logic lab=DA_1}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -60 0 0 {name=MP_DA3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 -60 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2320 60 0 0 {name=MN_DA3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2340 60 2 0 {name=l80 sig_type=std_logic lab=VSS}
N 2340 -90 2340 -110 {}
C {lab_pin.sym} 2340 -110 1 0 {name=l81 sig_type=std_logic lab=VDD}
N 2340 90 2340 110 {}
C {lab_pin.sym} 2340 110 3 0 {name=l82 sig_type=std_logic lab=VSS}
N 2340 -30 2340 0 {}
N 2340 0 2340 30 {}
N 2340 0 2380 0 {}
N 2300 -60 2300 0 {}
N 2300 0 2300 60 {}
N 2260 0 2300 0 {}
N 2240 0 2260 0 {}
C {lab_pin.sym} 2240 0 2 0 {name=l83 sig_type=std_logic lab=DA_2}
N 2380 0 2440 0 {}
N 2440 0 2440 -140 {}
N 2440 -140 2540 -140 {}
C {lab_pin.sym} 2380 0 2 0 {name=l84 sig_type=std_logic lab=ACTD}
N 2540 -60 2520 -60 {}
C {lab_pin.sym} 2520 -60 0 0 {name=l85 sig_type=std_logic lab=ACT}
C {sky130_fd_pr/nfet_01v8.sym} 2600 70 0 0 {name=MN_GP_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 70 2 0 {name=l86 sig_type=std_logic lab=VSS}
N 2620 100 2620 120 {}
C {lab_pin.sym} 2620 120 3 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 70 0 0 {name=MN_GP_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 70 2 0 {name=l88 sig_type=std_logic lab=VSS}
N 2720 100 2720 120 {}
C {lab_pin.sym} 2720 120 3 0 {name=l89 sig_type=std_logic lab=VSS}
N 2620 40 2720 40 {}
N 2720 40 2800 40 {}
N 2800 40 2800 0 {}
N 2800 0 2840 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -60 0 0 {name=MP_GP_0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 -60 2 0 {name=l90 sig_type=std_logic lab=VDD}
N 2800 0 2800 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -140 0 0 {name=MP_GP_1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 -140 2 0 {name=l91 sig_type=std_logic lab=VDD}
N 2800 -90 2800 -110 {}
C {lab_pin.sym} 2800 -90 2 0 {name=l92 sig_type=std_logic lab=GP_s0}
N 2800 -170 2800 -190 {}
C {lab_pin.sym} 2800 -190 1 0 {name=l93 sig_type=std_logic lab=VDD}
N 2540 -60 2580 -60 {}
N 2580 -60 2760 -60 {}
N 2580 70 2580 -60 {}
N 2540 -140 2680 -140 {}
N 2680 -140 2760 -140 {}
N 2680 70 2680 -140 {}
N 2840 0 2880 0 {}
N 2880 0 2940 0 {}
C {lab_pin.sym} 2840 0 2 0 {name=l94 sig_type=std_logic lab=PCHN}
N 2880 -300 2880 0 {}
N 2880 0 2880 300 {}
N 2880 -300 2940 -300 {}
N 2880 300 2940 300 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -360 0 0 {name=MP_PI W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -360 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -240 0 0 {name=MN_PI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -240 2 0 {name=l96 sig_type=std_logic lab=VSS}
N 3020 -390 3020 -410 {}
C {lab_pin.sym} 3020 -410 1 0 {name=l97 sig_type=std_logic lab=VDD}
N 3020 -210 3020 -190 {}
C {lab_pin.sym} 3020 -190 3 0 {name=l98 sig_type=std_logic lab=VSS}
N 3020 -330 3020 -300 {}
N 3020 -300 3020 -270 {}
N 3020 -300 3060 -300 {}
N 2980 -360 2980 -300 {}
N 2980 -300 2980 -240 {}
N 2940 -300 2980 -300 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -60 0 0 {name=MP_PO W=4.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -60 2 0 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 60 0 0 {name=MN_PO W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 60 2 0 {name=l100 sig_type=std_logic lab=VSS}
N 3020 -90 3020 -110 {}
C {lab_pin.sym} 3020 -110 1 0 {name=l101 sig_type=std_logic lab=VDD}
N 3020 90 3020 110 {}
C {lab_pin.sym} 3020 110 3 0 {name=l102 sig_type=std_logic lab=VSS}
N 3020 -30 3020 0 {}
N 3020 0 3020 30 {}
N 3020 0 3060 0 {}
N 2980 -60 2980 0 {}
N 2980 0 2980 60 {}
N 2940 0 2980 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 240 0 0 {name=MP_LH W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 240 2 0 {name=l103 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 360 0 0 {name=MN_LH W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 360 2 0 {name=l104 sig_type=std_logic lab=VSS}
N 3020 210 3020 190 {}
C {lab_pin.sym} 3020 190 1 0 {name=l105 sig_type=std_logic lab=VDD}
N 3020 390 3020 410 {}
C {lab_pin.sym} 3020 410 3 0 {name=l106 sig_type=std_logic lab=VSS}
N 3020 270 3020 300 {}
N 3020 300 3020 330 {}
N 3020 300 3060 300 {}
N 2980 240 2980 300 {}
N 2980 300 2980 360 {}
N 2940 300 2980 300 {}
N 3060 -300 3120 -300 {}
C {lab_pin.sym} 3120 -300 2 0 {name=l107 sig_type=std_logic lab=PCHI}
N 3060 0 3300 0 {}
C {opin.sym} 3300 0 0 0 {name=p108 lab=PCHB}
N 3060 300 3300 300 {}
C {opin.sym} 3300 300 0 0 {name=p109 lab=LHOLD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 570 0 0 {name=MP_GW_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 2 0 {name=l110 sig_type=std_logic lab=VDD}
N 2620 540 2620 520 {}
C {lab_pin.sym} 2620 520 1 0 {name=l111 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2700 570 0 0 {name=MP_GW_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 570 2 0 {name=l112 sig_type=std_logic lab=VDD}
N 2720 540 2720 520 {}
C {lab_pin.sym} 2720 520 1 0 {name=l113 sig_type=std_logic lab=VDD}
N 2620 600 2720 600 {}
N 2720 600 2800 600 {}
N 2800 600 2800 640 {}
N 2800 640 2840 640 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 700 0 0 {name=MN_GW_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 700 2 0 {name=l114 sig_type=std_logic lab=VSS}
N 2800 640 2800 670 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 780 0 0 {name=MN_GW_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2800 780 2 0 {name=l115 sig_type=std_logic lab=VSS}
N 2800 730 2800 750 {}
C {lab_pin.sym} 2800 730 2 0 {name=l116 sig_type=std_logic lab=GW_s0}
N 2800 810 2800 830 {}
C {lab_pin.sym} 2800 830 3 0 {name=l117 sig_type=std_logic lab=VSS}
N 2540 700 2580 700 {}
N 2580 700 2760 700 {}
N 2580 570 2580 700 {}
N 2540 780 2680 780 {}
N 2680 780 2760 780 {}
N 2680 570 2680 780 {}
N 2540 700 2520 700 {}
C {lab_pin.sym} 2520 700 0 0 {name=l118 sig_type=std_logic lab=ACT}
N 2540 780 2520 780 {}
C {lab_pin.sym} 2520 780 0 0 {name=l119 sig_type=std_logic lab=ACTD}
N 2840 640 2940 640 {}
C {lab_pin.sym} 2840 640 2 0 {name=l120 sig_type=std_logic lab=WLN}
C {sky130_fd_pr/pfet_01v8.sym} 3000 580 0 0 {name=MP_WO W=4.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 580 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 700 0 0 {name=MN_WO W=2.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 700 2 0 {name=l122 sig_type=std_logic lab=VSS}
N 3020 550 3020 530 {}
C {lab_pin.sym} 3020 530 1 0 {name=l123 sig_type=std_logic lab=VDD}
N 3020 730 3020 750 {}
C {lab_pin.sym} 3020 750 3 0 {name=l124 sig_type=std_logic lab=VSS}
N 3020 610 3020 640 {}
N 3020 640 3020 670 {}
N 3020 640 3060 640 {}
N 2980 580 2980 640 {}
N 2980 640 2980 700 {}
N 2940 640 2980 640 {}
N 3060 640 3300 640 {}
C {opin.sym} 3300 640 0 0 {name=p125 lab=WLEN}
T {4  WE latch (open while idle)} -300 1000 0 0 0.45 0.45 {layer=7}
C {sky130_fd_pr/pfet_01v8.sym} 0 1230 3 1 {name=MP_TG W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1370 1 1 {name=MN_TG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 1350 0 0 {name=l127 sig_type=std_logic lab=VSS}
N -30 1250 -30 1300 {}
N -30 1300 -30 1350 {}
N 30 1250 30 1300 {}
N 30 1300 30 1350 {}
N 0 1210 0 1190 {}
C {lab_pin.sym} 0 1190 2 0 {name=l128 sig_type=std_logic lab=PCHI}
N 0 1390 0 1410 {}
C {lab_pin.sym} 0 1410 2 0 {name=l129 sig_type=std_logic lab=PCHN}
C {ipin.sym} -300 1300 0 0 {name=p130 lab=WE}
N -300 1300 -30 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MP_WR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1240 2 0 {name=l131 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1360 0 0 {name=MN_WR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1360 2 0 {name=l132 sig_type=std_logic lab=VSS}
N 220 1210 220 1190 {}
C {lab_pin.sym} 220 1190 1 0 {name=l133 sig_type=std_logic lab=VDD}
N 220 1390 220 1410 {}
C {lab_pin.sym} 220 1410 3 0 {name=l134 sig_type=std_logic lab=VSS}
N 220 1270 220 1300 {}
N 220 1300 220 1330 {}
N 220 1300 260 1300 {}
N 180 1240 180 1300 {}
N 180 1300 180 1360 {}
N 140 1300 180 1300 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1240 0 0 {name=MP_WR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1240 2 0 {name=l135 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1360 0 0 {name=MN_WR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1360 2 0 {name=l136 sig_type=std_logic lab=VSS}
N 440 1210 440 1190 {}
C {lab_pin.sym} 440 1190 1 0 {name=l137 sig_type=std_logic lab=VDD}
N 440 1390 440 1410 {}
C {lab_pin.sym} 440 1410 3 0 {name=l138 sig_type=std_logic lab=VSS}
N 440 1270 440 1300 {}
N 440 1300 440 1330 {}
N 440 1300 480 1300 {}
N 400 1240 400 1300 {}
N 400 1300 400 1360 {}
N 360 1300 400 1300 {}
N 30 1300 80 1300 {}
N 80 1300 140 1300 {}
C {lab_pin.sym} 80 1300 2 0 {name=l139 sig_type=std_logic lab=LWE}
N 260 1300 300 1300 {}
N 300 1300 360 1300 {}
C {lab_pin.sym} 260 1300 2 0 {name=l140 sig_type=std_logic lab=WERB}
N 480 1300 560 1300 {}
C {lab_pin.sym} 560 1300 2 0 {name=l141 sig_type=std_logic lab=WER}
C {sky130_fd_pr/pfet_01v8.sym} 200 1520 0 1 {name=MP_FB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1520 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 1 {name=MP_FB2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1600 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 1 {name=MN_FB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1780 0 1 {name=MN_FB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1780 0 0 {name=l145 sig_type=std_logic lab=VSS}
N 180 1490 180 1470 {}
C {lab_pin.sym} 180 1470 1 0 {name=l146 sig_type=std_logic lab=VDD}
N 180 1550 180 1570 {}
C {lab_pin.sym} 180 1550 0 0 {name=l147 sig_type=std_logic lab=FB_p}
N 180 1630 180 1650 {}
N 180 1650 180 1670 {}
N 180 1730 180 1750 {}
C {lab_pin.sym} 180 1730 0 0 {name=l148 sig_type=std_logic lab=FB_n}
N 180 1810 180 1830 {}
C {lab_pin.sym} 180 1830 3 0 {name=l149 sig_type=std_logic lab=VSS}
N 180 1650 80 1650 {}
N 80 1650 80 1300 {}
N 220 1520 300 1520 {}
N 220 1780 300 1780 {}
N 300 1300 300 1520 {}
N 300 1520 300 1780 {}
N 220 1600 240 1600 {}
C {lab_pin.sym} 240 1600 2 0 {name=l150 sig_type=std_logic lab=PCHN}
N 220 1700 240 1700 {}
C {lab_pin.sym} 240 1700 2 0 {name=l151 sig_type=std_logic lab=PCHI}
T {5  replica column: 16 replica cells on RBL, 2 driven by RWL (rest WL = VSS); detector DN} 1000 1000 0 0 0.45 0.45 {layer=7}
C {../../rowdec/xschem/rowdec_drv.sym} 1200 1300 0 0 {name=xrwl }
N 1100.0 1300.0 1080.0 1300.0 {}
C {lab_pin.sym} 1080.0 1300.0 0 0 {name=l152 sig_type=std_logic lab=ACT}
N 1100.0 1320.0 1080.0 1320.0 {}
C {lab_pin.sym} 1080.0 1320.0 0 0 {name=l153 sig_type=std_logic lab=DA_1}
N 1100.0 1340.0 1080.0 1340.0 {}
C {lab_pin.sym} 1080.0 1340.0 0 0 {name=l154 sig_type=std_logic lab=VDD}
N 1160.0 1260.0 1160.0 1240.0 {}
C {lab_pin.sym} 1160.0 1240.0 1 0 {name=l155 sig_type=std_logic lab=VDD}
N 1160.0 1440.0 1160.0 1460.0 {}
C {lab_pin.sym} 1160.0 1460.0 3 0 {name=l156 sig_type=std_logic lab=VSS}
N 1300.0 1300.0 1360.0 1300.0 {}
C {lab_pin.sym} 1360.0 1300.0 2 0 {name=l157 sig_type=std_logic lab=RWL}
T {RWL = ACT & DA_1 (a copy of the row driver)} 1100 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1580 1340 0 0 {name=MP_RPC W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 1340 2 0 {name=l158 sig_type=std_logic lab=VDD}
N 1600 1310 1600 1290 {}
C {lab_pin.sym} 1600 1290 1 0 {name=l159 sig_type=std_logic lab=VDD}
N 1600 1370 1600 1400 {}
C {lab_pin.sym} 1560 1340 0 0 {name=l160 sig_type=std_logic lab=PCHI}
C {iopin.sym} 1500 1400 0 0 {name=p161 lab=RBL}
C {../../control/xschem/qccm12t_rep.sym} 1800 1500 0 0 {name=xr0 }
N 1760.0 1460.0 1760.0 1400 {}
N 1800.0 1460.0 1800.0 1440.0 {}
C {lab_pin.sym} 1800.0 1440.0 1 0 {name=l162 sig_type=std_logic lab=VDD}
N 1840.0 1460.0 1840.0 1440.0 {}
C {lab_pin.sym} 1840.0 1440.0 1 0 {name=l163 sig_type=std_logic lab=VDD}
N 1760.0 1580.0 1760.0 1600.0 {}
C {lab_pin.sym} 1760.0 1600.0 3 0 {name=l164 sig_type=std_logic lab=VSS}
N 1700.0 1500.0 1680.0 1500.0 {}
C {lab_pin.sym} 1680.0 1500.0 0 0 {name=l165 sig_type=std_logic lab=RWL}
C {../../control/xschem/qccm12t_rep.sym} 2020 1500 0 0 {name=xr1 }
N 1980.0 1460.0 1980.0 1400 {}
N 2020.0 1460.0 2020.0 1440.0 {}
C {lab_pin.sym} 2020.0 1440.0 1 0 {name=l166 sig_type=std_logic lab=VDD}
N 2060.0 1460.0 2060.0 1440.0 {}
C {lab_pin.sym} 2060.0 1440.0 1 0 {name=l167 sig_type=std_logic lab=VDD}
N 1980.0 1580.0 1980.0 1600.0 {}
C {lab_pin.sym} 1980.0 1600.0 3 0 {name=l168 sig_type=std_logic lab=VSS}
N 1920.0 1500.0 1900.0 1500.0 {}
C {lab_pin.sym} 1900.0 1500.0 0 0 {name=l169 sig_type=std_logic lab=RWL}
C {../../control/xschem/qccm12t_rep.sym} 2240 1500 0 0 {name=xr2 }
N 2200.0 1460.0 2200.0 1400 {}
N 2240.0 1460.0 2240.0 1440.0 {}
C {lab_pin.sym} 2240.0 1440.0 1 0 {name=l170 sig_type=std_logic lab=VDD}
N 2280.0 1460.0 2280.0 1440.0 {}
C {lab_pin.sym} 2280.0 1440.0 1 0 {name=l171 sig_type=std_logic lab=VDD}
N 2200.0 1580.0 2200.0 1600.0 {}
C {lab_pin.sym} 2200.0 1600.0 3 0 {name=l172 sig_type=std_logic lab=VSS}
N 2140.0 1500.0 2120.0 1500.0 {}
N 2120.0 1500.0 2120.0 1530.0 {}
C {lab_pin.sym} 2120.0 1530.0 3 0 {name=l173 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 2460 1500 0 0 {name=xr3 }
N 2420.0 1460.0 2420.0 1400 {}
N 2460.0 1460.0 2460.0 1440.0 {}
C {lab_pin.sym} 2460.0 1440.0 1 0 {name=l174 sig_type=std_logic lab=VDD}
N 2500.0 1460.0 2500.0 1440.0 {}
C {lab_pin.sym} 2500.0 1440.0 1 0 {name=l175 sig_type=std_logic lab=VDD}
N 2420.0 1580.0 2420.0 1600.0 {}
C {lab_pin.sym} 2420.0 1600.0 3 0 {name=l176 sig_type=std_logic lab=VSS}
N 2360.0 1500.0 2340.0 1500.0 {}
N 2340.0 1500.0 2340.0 1530.0 {}
C {lab_pin.sym} 2340.0 1530.0 3 0 {name=l177 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 2680 1500 0 0 {name=xr4 }
N 2640.0 1460.0 2640.0 1400 {}
N 2680.0 1460.0 2680.0 1440.0 {}
C {lab_pin.sym} 2680.0 1440.0 1 0 {name=l178 sig_type=std_logic lab=VDD}
N 2720.0 1460.0 2720.0 1440.0 {}
C {lab_pin.sym} 2720.0 1440.0 1 0 {name=l179 sig_type=std_logic lab=VDD}
N 2640.0 1580.0 2640.0 1600.0 {}
C {lab_pin.sym} 2640.0 1600.0 3 0 {name=l180 sig_type=std_logic lab=VSS}
N 2580.0 1500.0 2560.0 1500.0 {}
N 2560.0 1500.0 2560.0 1530.0 {}
C {lab_pin.sym} 2560.0 1530.0 3 0 {name=l181 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 2900 1500 0 0 {name=xr5 }
N 2860.0 1460.0 2860.0 1400 {}
N 2900.0 1460.0 2900.0 1440.0 {}
C {lab_pin.sym} 2900.0 1440.0 1 0 {name=l182 sig_type=std_logic lab=VDD}
N 2940.0 1460.0 2940.0 1440.0 {}
C {lab_pin.sym} 2940.0 1440.0 1 0 {name=l183 sig_type=std_logic lab=VDD}
N 2860.0 1580.0 2860.0 1600.0 {}
C {lab_pin.sym} 2860.0 1600.0 3 0 {name=l184 sig_type=std_logic lab=VSS}
N 2800.0 1500.0 2780.0 1500.0 {}
N 2780.0 1500.0 2780.0 1530.0 {}
C {lab_pin.sym} 2780.0 1530.0 3 0 {name=l185 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 3120 1500 0 0 {name=xr6 }
N 3080.0 1460.0 3080.0 1400 {}
N 3120.0 1460.0 3120.0 1440.0 {}
C {lab_pin.sym} 3120.0 1440.0 1 0 {name=l186 sig_type=std_logic lab=VDD}
N 3160.0 1460.0 3160.0 1440.0 {}
C {lab_pin.sym} 3160.0 1440.0 1 0 {name=l187 sig_type=std_logic lab=VDD}
N 3080.0 1580.0 3080.0 1600.0 {}
C {lab_pin.sym} 3080.0 1600.0 3 0 {name=l188 sig_type=std_logic lab=VSS}
N 3020.0 1500.0 3000.0 1500.0 {}
N 3000.0 1500.0 3000.0 1530.0 {}
C {lab_pin.sym} 3000.0 1530.0 3 0 {name=l189 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 3340 1500 0 0 {name=xr7 }
N 3300.0 1460.0 3300.0 1400 {}
N 3340.0 1460.0 3340.0 1440.0 {}
C {lab_pin.sym} 3340.0 1440.0 1 0 {name=l190 sig_type=std_logic lab=VDD}
N 3380.0 1460.0 3380.0 1440.0 {}
C {lab_pin.sym} 3380.0 1440.0 1 0 {name=l191 sig_type=std_logic lab=VDD}
N 3300.0 1580.0 3300.0 1600.0 {}
C {lab_pin.sym} 3300.0 1600.0 3 0 {name=l192 sig_type=std_logic lab=VSS}
N 3240.0 1500.0 3220.0 1500.0 {}
N 3220.0 1500.0 3220.0 1530.0 {}
C {lab_pin.sym} 3220.0 1530.0 3 0 {name=l193 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 3560 1500 0 0 {name=xr8 }
N 3520.0 1460.0 3520.0 1400 {}
N 3560.0 1460.0 3560.0 1440.0 {}
C {lab_pin.sym} 3560.0 1440.0 1 0 {name=l194 sig_type=std_logic lab=VDD}
N 3600.0 1460.0 3600.0 1440.0 {}
C {lab_pin.sym} 3600.0 1440.0 1 0 {name=l195 sig_type=std_logic lab=VDD}
N 3520.0 1580.0 3520.0 1600.0 {}
C {lab_pin.sym} 3520.0 1600.0 3 0 {name=l196 sig_type=std_logic lab=VSS}
N 3460.0 1500.0 3440.0 1500.0 {}
N 3440.0 1500.0 3440.0 1530.0 {}
C {lab_pin.sym} 3440.0 1530.0 3 0 {name=l197 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 3780 1500 0 0 {name=xr9 }
N 3740.0 1460.0 3740.0 1400 {}
N 3780.0 1460.0 3780.0 1440.0 {}
C {lab_pin.sym} 3780.0 1440.0 1 0 {name=l198 sig_type=std_logic lab=VDD}
N 3820.0 1460.0 3820.0 1440.0 {}
C {lab_pin.sym} 3820.0 1440.0 1 0 {name=l199 sig_type=std_logic lab=VDD}
N 3740.0 1580.0 3740.0 1600.0 {}
C {lab_pin.sym} 3740.0 1600.0 3 0 {name=l200 sig_type=std_logic lab=VSS}
N 3680.0 1500.0 3660.0 1500.0 {}
N 3660.0 1500.0 3660.0 1530.0 {}
C {lab_pin.sym} 3660.0 1530.0 3 0 {name=l201 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 4000 1500 0 0 {name=xr10 }
N 3960.0 1460.0 3960.0 1400 {}
N 4000.0 1460.0 4000.0 1440.0 {}
C {lab_pin.sym} 4000.0 1440.0 1 0 {name=l202 sig_type=std_logic lab=VDD}
N 4040.0 1460.0 4040.0 1440.0 {}
C {lab_pin.sym} 4040.0 1440.0 1 0 {name=l203 sig_type=std_logic lab=VDD}
N 3960.0 1580.0 3960.0 1600.0 {}
C {lab_pin.sym} 3960.0 1600.0 3 0 {name=l204 sig_type=std_logic lab=VSS}
N 3900.0 1500.0 3880.0 1500.0 {}
N 3880.0 1500.0 3880.0 1530.0 {}
C {lab_pin.sym} 3880.0 1530.0 3 0 {name=l205 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 4220 1500 0 0 {name=xr11 }
N 4180.0 1460.0 4180.0 1400 {}
N 4220.0 1460.0 4220.0 1440.0 {}
C {lab_pin.sym} 4220.0 1440.0 1 0 {name=l206 sig_type=std_logic lab=VDD}
N 4260.0 1460.0 4260.0 1440.0 {}
C {lab_pin.sym} 4260.0 1440.0 1 0 {name=l207 sig_type=std_logic lab=VDD}
N 4180.0 1580.0 4180.0 1600.0 {}
C {lab_pin.sym} 4180.0 1600.0 3 0 {name=l208 sig_type=std_logic lab=VSS}
N 4120.0 1500.0 4100.0 1500.0 {}
N 4100.0 1500.0 4100.0 1530.0 {}
C {lab_pin.sym} 4100.0 1530.0 3 0 {name=l209 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 4440 1500 0 0 {name=xr12 }
N 4400.0 1460.0 4400.0 1400 {}
N 4440.0 1460.0 4440.0 1440.0 {}
C {lab_pin.sym} 4440.0 1440.0 1 0 {name=l210 sig_type=std_logic lab=VDD}
N 4480.0 1460.0 4480.0 1440.0 {}
C {lab_pin.sym} 4480.0 1440.0 1 0 {name=l211 sig_type=std_logic lab=VDD}
N 4400.0 1580.0 4400.0 1600.0 {}
C {lab_pin.sym} 4400.0 1600.0 3 0 {name=l212 sig_type=std_logic lab=VSS}
N 4340.0 1500.0 4320.0 1500.0 {}
N 4320.0 1500.0 4320.0 1530.0 {}
C {lab_pin.sym} 4320.0 1530.0 3 0 {name=l213 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 4660 1500 0 0 {name=xr13 }
N 4620.0 1460.0 4620.0 1400 {}
N 4660.0 1460.0 4660.0 1440.0 {}
C {lab_pin.sym} 4660.0 1440.0 1 0 {name=l214 sig_type=std_logic lab=VDD}
N 4700.0 1460.0 4700.0 1440.0 {}
C {lab_pin.sym} 4700.0 1440.0 1 0 {name=l215 sig_type=std_logic lab=VDD}
N 4620.0 1580.0 4620.0 1600.0 {}
C {lab_pin.sym} 4620.0 1600.0 3 0 {name=l216 sig_type=std_logic lab=VSS}
N 4560.0 1500.0 4540.0 1500.0 {}
N 4540.0 1500.0 4540.0 1530.0 {}
C {lab_pin.sym} 4540.0 1530.0 3 0 {name=l217 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 4880 1500 0 0 {name=xr14 }
N 4840.0 1460.0 4840.0 1400 {}
N 4880.0 1460.0 4880.0 1440.0 {}
C {lab_pin.sym} 4880.0 1440.0 1 0 {name=l218 sig_type=std_logic lab=VDD}
N 4920.0 1460.0 4920.0 1440.0 {}
C {lab_pin.sym} 4920.0 1440.0 1 0 {name=l219 sig_type=std_logic lab=VDD}
N 4840.0 1580.0 4840.0 1600.0 {}
C {lab_pin.sym} 4840.0 1600.0 3 0 {name=l220 sig_type=std_logic lab=VSS}
N 4780.0 1500.0 4760.0 1500.0 {}
N 4760.0 1500.0 4760.0 1530.0 {}
C {lab_pin.sym} 4760.0 1530.0 3 0 {name=l221 sig_type=std_logic lab=VSS}
C {../../control/xschem/qccm12t_rep.sym} 5100 1500 0 0 {name=xr15 }
N 5060.0 1460.0 5060.0 1400 {}
N 5100.0 1460.0 5100.0 1440.0 {}
C {lab_pin.sym} 5100.0 1440.0 1 0 {name=l222 sig_type=std_logic lab=VDD}
N 5140.0 1460.0 5140.0 1440.0 {}
C {lab_pin.sym} 5140.0 1440.0 1 0 {name=l223 sig_type=std_logic lab=VDD}
N 5060.0 1580.0 5060.0 1600.0 {}
C {lab_pin.sym} 5060.0 1600.0 3 0 {name=l224 sig_type=std_logic lab=VSS}
N 5000.0 1500.0 4980.0 1500.0 {}
N 4980.0 1500.0 4980.0 1530.0 {}
C {lab_pin.sym} 4980.0 1530.0 3 0 {name=l225 sig_type=std_logic lab=VSS}
N 1500 1400 1600 1400 {}
N 1600 1400 1760.0 1400 {}
N 1760.0 1400 1980.0 1400 {}
N 1980.0 1400 2200.0 1400 {}
N 2200.0 1400 2420.0 1400 {}
N 2420.0 1400 2640.0 1400 {}
N 2640.0 1400 2860.0 1400 {}
N 2860.0 1400 3080.0 1400 {}
N 3080.0 1400 3300.0 1400 {}
N 3300.0 1400 3520.0 1400 {}
N 3520.0 1400 3740.0 1400 {}
N 3740.0 1400 3960.0 1400 {}
N 3960.0 1400 4180.0 1400 {}
N 4180.0 1400 4400.0 1400 {}
N 4400.0 1400 4620.0 1400 {}
N 4620.0 1400 4840.0 1400 {}
N 4840.0 1400 5060.0 1400 {}
N 5060.0 1400 5320 1400 {}
C {sky130_fd_pr/pfet_01v8.sym} 5380 1340 0 0 {name=MP_DN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 1340 2 0 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5380 1460 0 0 {name=MN_DN W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5400 1460 2 0 {name=l227 sig_type=std_logic lab=VSS}
N 5400 1310 5400 1290 {}
C {lab_pin.sym} 5400 1290 1 0 {name=l228 sig_type=std_logic lab=VDD}
N 5400 1490 5400 1510 {}
C {lab_pin.sym} 5400 1510 3 0 {name=l229 sig_type=std_logic lab=VSS}
N 5400 1370 5400 1400 {}
N 5400 1400 5400 1430 {}
N 5400 1400 5440 1400 {}
N 5360 1340 5360 1400 {}
N 5360 1400 5360 1460 {}
N 5320 1400 5360 1400 {}
N 5440 1400 5520 1400 {}
C {lab_pin.sym} 5520 1400 2 0 {name=l230 sig_type=std_logic lab=DONE}
T {6  read done: X1 resets ACT and sets SE;  write done: DONE after the DW chain -> X2;  write-driver enable} -300 2000 0 0 0.45 0.45 {layer=7}
C {sky130_fd_pr/pfet_01v8.sym} 200 2230 0 0 {name=MP_G1_0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2230 2 0 {name=l231 sig_type=std_logic lab=VDD}
N 220 2200 220 2180 {}
C {lab_pin.sym} 220 2180 1 0 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 2230 0 0 {name=MP_G1_1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 2230 2 0 {name=l233 sig_type=std_logic lab=VDD}
N 320 2200 320 2180 {}
C {lab_pin.sym} 320 2180 1 0 {name=l234 sig_type=std_logic lab=VDD}
N 220 2260 320 2260 {}
N 320 2260 400 2260 {}
N 400 2260 400 2300 {}
N 400 2300 440 2300 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 2360 0 0 {name=MN_G1_0 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2360 2 0 {name=l235 sig_type=std_logic lab=VSS}
N 400 2300 400 2330 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 2440 0 0 {name=MN_G1_1 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 2440 2 0 {name=l236 sig_type=std_logic lab=VSS}
N 400 2390 400 2410 {}
C {lab_pin.sym} 400 2390 2 0 {name=l237 sig_type=std_logic lab=G1_s0}
N 400 2470 400 2490 {}
C {lab_pin.sym} 400 2490 3 0 {name=l238 sig_type=std_logic lab=VSS}
N 140 2360 180 2360 {}
N 180 2360 360 2360 {}
N 180 2230 180 2360 {}
N 140 2440 280 2440 {}
N 280 2440 360 2440 {}
N 280 2230 280 2440 {}
N 140 2360 120 2360 {}
C {lab_pin.sym} 120 2360 0 0 {name=l239 sig_type=std_logic lab=DONE}
N 140 2440 120 2440 {}
C {lab_pin.sym} 120 2440 0 0 {name=l240 sig_type=std_logic lab=WERB}
N 440 2300 500 2300 {}
N 500 2300 500 2360 {}
N 500 2360 640 2360 {}
C {lab_pin.sym} 440 2300 2 0 {name=l241 sig_type=std_logic lab=X1}
C {sky130_fd_pr/pfet_01v8.sym} 700 2230 0 0 {name=MP_GE_0 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2230 2 0 {name=l242 sig_type=std_logic lab=VDD}
N 720 2200 720 2180 {}
C {lab_pin.sym} 720 2180 1 0 {name=l243 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 2230 0 0 {name=MP_GE_1 W=4.0 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2230 2 0 {name=l244 sig_type=std_logic lab=VDD}
N 820 2200 820 2180 {}
C {lab_pin.sym} 820 2180 1 0 {name=l245 sig_type=std_logic lab=VDD}
N 720 2260 820 2260 {}
N 820 2260 900 2260 {}
N 900 2260 900 2300 {}
N 900 2300 940 2300 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2360 0 0 {name=MN_GE_0 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2360 2 0 {name=l246 sig_type=std_logic lab=VSS}
N 900 2300 900 2330 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2440 0 0 {name=MN_GE_1 W=4.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2440 2 0 {name=l247 sig_type=std_logic lab=VSS}
N 900 2390 900 2410 {}
C {lab_pin.sym} 900 2390 2 0 {name=l248 sig_type=std_logic lab=GE_s0}
N 900 2470 900 2490 {}
C {lab_pin.sym} 900 2490 3 0 {name=l249 sig_type=std_logic lab=VSS}
N 640 2360 680 2360 {}
N 680 2360 860 2360 {}
N 680 2230 680 2360 {}
N 640 2440 780 2440 {}
N 780 2440 860 2440 {}
N 780 2230 780 2440 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2690 0 0 {name=MP_GEB_0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2690 2 0 {name=l250 sig_type=std_logic lab=VDD}
N 720 2660 720 2640 {}
C {lab_pin.sym} 720 2640 1 0 {name=l251 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 2690 0 0 {name=MP_GEB_1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2690 2 0 {name=l252 sig_type=std_logic lab=VDD}
N 820 2660 820 2640 {}
C {lab_pin.sym} 820 2640 1 0 {name=l253 sig_type=std_logic lab=VDD}
N 720 2720 820 2720 {}
N 820 2720 900 2720 {}
N 900 2720 900 2760 {}
N 900 2760 940 2760 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2820 0 0 {name=MN_GEB_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2820 2 0 {name=l254 sig_type=std_logic lab=VSS}
N 900 2760 900 2790 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2900 0 0 {name=MN_GEB_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 2900 2 0 {name=l255 sig_type=std_logic lab=VSS}
N 900 2850 900 2870 {}
C {lab_pin.sym} 900 2850 2 0 {name=l256 sig_type=std_logic lab=GEB_s0}
N 900 2930 900 2950 {}
C {lab_pin.sym} 900 2950 3 0 {name=l257 sig_type=std_logic lab=VSS}
N 640 2820 680 2820 {}
N 680 2820 860 2820 {}
N 680 2690 680 2820 {}
N 640 2900 780 2900 {}
N 780 2900 860 2900 {}
N 780 2690 780 2900 {}
N 940 2300 1000 2300 {}
N 1000 2300 1300 2300 {}
C {opin.sym} 1300 2300 0 0 {name=p258 lab=SE}
N 1000 2300 1000 2600 {}
N 1000 2600 600 2600 {}
N 600 2600 600 2820 {}
N 600 2820 640 2820 {}
N 940 2760 1060 2760 {}
N 1060 2760 1060 2560 {}
N 1060 2560 580 2560 {}
N 580 2560 580 2440 {}
N 580 2440 640 2440 {}
C {lab_pin.sym} 940 2760 2 0 {name=l259 sig_type=std_logic lab=SEQB}
N 640 2900 620 2900 {}
C {lab_pin.sym} 620 2900 0 0 {name=l260 sig_type=std_logic lab=CLK}
N 1440 2300 1420 2300 {}
C {lab_pin.sym} 1420 2300 0 0 {name=l261 sig_type=std_logic lab=DONE}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2240 0 0 {name=MP_DW W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2240 2 0 {name=l262 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2360 0 0 {name=MN_DW W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 2360 2 0 {name=l263 sig_type=std_logic lab=VSS}
N 1520 2210 1520 2190 {}
C {lab_pin.sym} 1520 2190 1 0 {name=l264 sig_type=std_logic lab=VDD}
N 1520 2390 1520 2410 {}
C {lab_pin.sym} 1520 2410 3 0 {name=l265 sig_type=std_logic lab=VSS}
N 1520 2270 1520 2300 {}
N 1520 2300 1520 2330 {}
N 1520 2300 1560 2300 {}
N 1480 2240 1480 2300 {}
N 1480 2300 1480 2360 {}
N 1440 2300 1480 2300 {}
N 1560 2300 1580 2300 {}
C {lab_pin.sym} 1560 2300 2 0 {name=l266 sig_type=std_logic lab=DW_in}
C {sky130_fd_pr/pfet_01v8.sym} 1640 2240 0 0 {name=MP_DW0 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2240 2 0 {name=l267 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1640 2360 0 0 {name=MN_DW0 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 2360 2 0 {name=l268 sig_type=std_logic lab=VSS}
N 1660 2210 1660 2190 {}
C {lab_pin.sym} 1660 2190 1 0 {name=l269 sig_type=std_logic lab=VDD}
N 1660 2390 1660 2410 {}
C {lab_pin.sym} 1660 2410 3 0 {name=l270 sig_type=std_logic lab=VSS}
N 1660 2270 1660 2300 {}
N 1660 2300 1660 2330 {}
N 1660 2300 1700 2300 {}
N 1620 2240 1620 2300 {}
N 1620 2300 1620 2360 {}
N 1580 2300 1620 2300 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2240 0 0 {name=MP_DW1 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2240 2 0 {name=l271 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2360 0 0 {name=MN_DW1 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 2360 2 0 {name=l272 sig_type=std_logic lab=VSS}
N 1800 2210 1800 2190 {}
C {lab_pin.sym} 1800 2190 1 0 {name=l273 sig_type=std_logic lab=VDD}
N 1800 2390 1800 2410 {}
C {lab_pin.sym} 1800 2410 3 0 {name=l274 sig_type=std_logic lab=VSS}
N 1800 2270 1800 2300 {}
N 1800 2300 1800 2330 {}
N 1800 2300 1840 2300 {}
N 1760 2240 1760 2300 {}
N 1760 2300 1760 2360 {}
N 1720 2300 1760 2300 {}
N 1700 2300 1720 2300 {}
C {lab_pin.sym} 1700 2300 2 0 {name=l275 sig_type=std_logic lab=DW_0}
C {sky130_fd_pr/pfet_01v8.sym} 1920 2240 0 0 {name=MP_DW2 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2240 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2360 0 0 {name=MN_DW2 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 2360 2 0 {name=l277 sig_type=std_logic lab=VSS}
N 1940 2210 1940 2190 {}
C {lab_pin.sym} 1940 2190 1 0 {name=l278 sig_type=std_logic lab=VDD}
N 1940 2390 1940 2410 {}
C {lab_pin.sym} 1940 2410 3 0 {name=l279 sig_type=std_logic lab=VSS}
N 1940 2270 1940 2300 {}
N 1940 2300 1940 2330 {}
N 1940 2300 1980 2300 {}
N 1900 2240 1900 2300 {}
N 1900 2300 1900 2360 {}
N 1860 2300 1900 2300 {}
N 1840 2300 1860 2300 {}
C {lab_pin.sym} 1840 2300 2 0 {name=l280 sig_type=std_logic lab=DW_1}
C {sky130_fd_pr/pfet_01v8.sym} 2060 2240 0 0 {name=MP_DW3 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2240 2 0 {name=l281 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2060 2360 0 0 {name=MN_DW3 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 2360 2 0 {name=l282 sig_type=std_logic lab=VSS}
N 2080 2210 2080 2190 {}
C {lab_pin.sym} 2080 2190 1 0 {name=l283 sig_type=std_logic lab=VDD}
N 2080 2390 2080 2410 {}
C {lab_pin.sym} 2080 2410 3 0 {name=l284 sig_type=std_logic lab=VSS}
N 2080 2270 2080 2300 {}
N 2080 2300 2080 2330 {}
N 2080 2300 2120 2300 {}
N 2040 2240 2040 2300 {}
N 2040 2300 2040 2360 {}
N 2000 2300 2040 2300 {}
N 1980 2300 2000 2300 {}
C {lab_pin.sym} 1980 2300 2 0 {name=l285 sig_type=std_logic lab=DW_2}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2240 0 0 {name=MP_DW4 W=0.84 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2240 2 0 {name=l286 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2360 0 0 {name=MN_DW4 W=0.42 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2360 2 0 {name=l287 sig_type=std_logic lab=VSS}
N 2220 2210 2220 2190 {}
C {lab_pin.sym} 2220 2190 1 0 {name=l288 sig_type=std_logic lab=VDD}
N 2220 2390 2220 2410 {}
C {lab_pin.sym} 2220 2410 3 0 {name=l289 sig_type=std_logic lab=VSS}
N 2220 2270 2220 2300 {}
N 2220 2300 2220 2330 {}
N 2220 2300 2260 2300 {}
N 2180 2240 2180 2300 {}
N 2180 2300 2180 2360 {}
N 2140 2300 2180 2300 {}
N 2120 2300 2140 2300 {}
C {lab_pin.sym} 2120 2300 2 0 {name=l290 sig_type=std_logic lab=DW_3}
N 2260 2300 2300 2300 {}
N 2300 2300 2300 2360 {}
N 2300 2360 2340 2360 {}
C {lab_pin.sym} 2260 2300 2 0 {name=l291 sig_type=std_logic lab=DONEW}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2230 0 0 {name=MP_G2_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2230 2 0 {name=l292 sig_type=std_logic lab=VDD}
N 2420 2200 2420 2180 {}
C {lab_pin.sym} 2420 2180 1 0 {name=l293 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 2230 0 0 {name=MP_G2_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 2230 2 0 {name=l294 sig_type=std_logic lab=VDD}
N 2520 2200 2520 2180 {}
C {lab_pin.sym} 2520 2180 1 0 {name=l295 sig_type=std_logic lab=VDD}
N 2420 2260 2520 2260 {}
N 2520 2260 2600 2260 {}
N 2600 2260 2600 2300 {}
N 2600 2300 2640 2300 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2360 0 0 {name=MN_G2_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2360 2 0 {name=l296 sig_type=std_logic lab=VSS}
N 2600 2300 2600 2330 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 2440 0 0 {name=MN_G2_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 2440 2 0 {name=l297 sig_type=std_logic lab=VSS}
N 2600 2390 2600 2410 {}
C {lab_pin.sym} 2600 2390 2 0 {name=l298 sig_type=std_logic lab=G2_s0}
N 2600 2470 2600 2490 {}
C {lab_pin.sym} 2600 2490 3 0 {name=l299 sig_type=std_logic lab=VSS}
N 2340 2360 2380 2360 {}
N 2380 2360 2560 2360 {}
N 2380 2230 2380 2360 {}
N 2340 2440 2480 2440 {}
N 2480 2440 2560 2440 {}
N 2480 2230 2480 2440 {}
N 2340 2440 2320 2440 {}
C {lab_pin.sym} 2320 2440 0 0 {name=l300 sig_type=std_logic lab=WER}
N 2640 2300 2700 2300 {}
C {lab_pin.sym} 2700 2300 2 0 {name=l301 sig_type=std_logic lab=X2}
C {sky130_fd_pr/pfet_01v8.sym} 2900 2230 0 0 {name=MP_GD_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 2230 2 0 {name=l302 sig_type=std_logic lab=VDD}
N 2920 2200 2920 2180 {}
C {lab_pin.sym} 2920 2180 1 0 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2230 0 0 {name=MP_GD_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 2230 2 0 {name=l304 sig_type=std_logic lab=VDD}
N 3020 2200 3020 2180 {}
C {lab_pin.sym} 3020 2180 1 0 {name=l305 sig_type=std_logic lab=VDD}
N 2920 2260 3020 2260 {}
N 3020 2260 3100 2260 {}
N 3100 2260 3100 2300 {}
N 3100 2300 3140 2300 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2360 0 0 {name=MN_GD_0 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 2360 2 0 {name=l306 sig_type=std_logic lab=VSS}
N 3100 2300 3100 2330 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2440 0 0 {name=MN_GD_1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 2440 2 0 {name=l307 sig_type=std_logic lab=VSS}
N 3100 2390 3100 2410 {}
C {lab_pin.sym} 3100 2390 2 0 {name=l308 sig_type=std_logic lab=GD_s0}
N 3100 2470 3100 2490 {}
C {lab_pin.sym} 3100 2490 3 0 {name=l309 sig_type=std_logic lab=VSS}
N 2840 2360 2880 2360 {}
N 2880 2360 3060 2360 {}
N 2880 2230 2880 2360 {}
N 2840 2440 2980 2440 {}
N 2980 2440 3060 2440 {}
N 2980 2230 2980 2440 {}
N 2840 2360 2820 2360 {}
C {lab_pin.sym} 2820 2360 0 0 {name=l310 sig_type=std_logic lab=PCHI}
N 2840 2440 2820 2440 {}
C {lab_pin.sym} 2820 2440 0 0 {name=l311 sig_type=std_logic lab=WER}
C {lab_pin.sym} 3140 2300 2 0 {name=l312 sig_type=std_logic lab=WDN}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2240 0 0 {name=MP_WD W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2240 2 0 {name=l313 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2360 0 0 {name=MN_WD W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 2360 2 0 {name=l314 sig_type=std_logic lab=VSS}
N 3220 2210 3220 2190 {}
C {lab_pin.sym} 3220 2190 1 0 {name=l315 sig_type=std_logic lab=VDD}
N 3220 2390 3220 2410 {}
C {lab_pin.sym} 3220 2410 3 0 {name=l316 sig_type=std_logic lab=VSS}
N 3220 2270 3220 2300 {}
N 3220 2300 3220 2330 {}
N 3220 2300 3260 2300 {}
N 3180 2240 3180 2300 {}
N 3180 2300 3180 2360 {}
N 3140 2300 3180 2300 {}
N 3260 2300 3400 2300 {}
C {opin.sym} 3400 2300 0 0 {name=p317 lab=WEN_DRV}
C {iopin.sym} -300 600 0 0 {name=p318 lab=VDD}
C {iopin.sym} -300 630 0 0 {name=p319 lab=VSS}
