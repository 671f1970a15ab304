v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -700 -220 100 -220 {}
T {senseamp: StrongARM latch} -700 -200 0 0 0.5 0.5 {}
T {SE low: MR1-MR4 precharge OM, OP, DP, DN to VDD; both outputs 0.  SE high: MT starts the input pair M1/M2,} -700 -160 0 0 0.3 0.3 {}
T {the cross-coupled M3-M6 regenerate; INP > INN -> OM falls -> DOUT = 1.  Input pair 8/0.5 nf4 and latch 6/0.5 nf3 sized for offset (README)} -700 -132 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -220 380 0 0 {name=M1 W=8.0 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 380 2 0 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -180 260 0 1 {name=M3 W=6.0 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 260 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 140 0 1 {name=M5 W=6.0 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -200 140 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -380 140 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -380 290 0 0 {name=MR3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -360 290 2 0 {name=l5 sig_type=std_logic lab=VDD}
N -200 110 -200 90 {}
C {lab_pin.sym} -200 90 1 0 {name=l6 sig_type=std_logic lab=VDD}
N -200 170 -200 190 {}
N -200 190 -200 200 {}
N -200 200 -200 210 {}
N -200 210 -200 230 {}
C {lab_pin.sym} -200 200 0 0 {name=l7 sig_type=std_logic lab=OM}
N -200 290 -200 320 {}
N -200 320 -200 350 {}
C {lab_pin.sym} -200 320 0 0 {name=l8 sig_type=std_logic lab=DP}
N -360 320 -200 320 {}
N -200 410 -200 440 {}
N -200 440 0 440 {}
N -360 170 -360 200 {}
N -360 200 -200 200 {}
N -360 110 -360 90 {}
C {lab_pin.sym} -360 90 1 0 {name=l9 sig_type=std_logic lab=VDD}
N -360 260 -360 240 {}
C {lab_pin.sym} -360 240 1 0 {name=l10 sig_type=std_logic lab=VDD}
N -400 140 -420 140 {}
C {lab_pin.sym} -420 140 0 0 {name=l11 sig_type=std_logic lab=SE}
N -400 290 -420 290 {}
C {lab_pin.sym} -420 290 0 0 {name=l12 sig_type=std_logic lab=SE}
N -240 380 -460 380 {}
C {ipin.sym} -460 380 0 0 {name=p13 lab=INP}
C {sky130_fd_pr/pfet_01v8.sym} -660 140 0 1 {name=MOP W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 140 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -660 260 0 1 {name=MON W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 260 0 0 {name=l15 sig_type=std_logic lab=VSS}
N -680 170 -680 200 {}
N -680 200 -680 230 {}
N -680 110 -680 90 {}
C {lab_pin.sym} -680 90 1 0 {name=l16 sig_type=std_logic lab=VDD}
N -680 290 -680 310 {}
C {lab_pin.sym} -680 310 3 0 {name=l17 sig_type=std_logic lab=VSS}
N -640 140 -640 200 {}
N -640 200 -640 260 {}
N -360 200 -640 200 {}
N -680 200 -760 200 {}
C {opin.sym} -760 200 0 0 {name=p18 lab=DOUT}
C {sky130_fd_pr/nfet_01v8.sym} 220 380 0 1 {name=M2 W=8.0 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 380 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 260 0 0 {name=M4 W=6.0 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 260 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 180 140 0 0 {name=M6 W=6.0 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 140 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 140 0 1 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 140 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 290 0 1 {name=MR4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 200 110 200 90 {}
C {lab_pin.sym} 200 90 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 200 170 200 190 {}
N 200 190 200 200 {}
N 200 200 200 210 {}
N 200 210 200 230 {}
C {lab_pin.sym} 200 200 2 0 {name=l25 sig_type=std_logic lab=OP}
N 200 290 200 320 {}
N 200 320 200 350 {}
C {lab_pin.sym} 200 320 2 0 {name=l26 sig_type=std_logic lab=DN}
N 360 320 200 320 {}
N 200 410 200 440 {}
N 200 440 0 440 {}
N 360 170 360 200 {}
N 360 200 200 200 {}
N 360 110 360 90 {}
C {lab_pin.sym} 360 90 1 0 {name=l27 sig_type=std_logic lab=VDD}
N 360 260 360 240 {}
C {lab_pin.sym} 360 240 1 0 {name=l28 sig_type=std_logic lab=VDD}
N 400 140 420 140 {}
C {lab_pin.sym} 420 140 2 0 {name=l29 sig_type=std_logic lab=SE}
N 400 290 420 290 {}
C {lab_pin.sym} 420 290 2 0 {name=l30 sig_type=std_logic lab=SE}
N 240 380 460 380 {}
C {ipin.sym} 460 380 0 0 {name=p31 lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 660 140 0 0 {name=MOBP W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 140 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 260 0 0 {name=MOBN W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 260 2 0 {name=l33 sig_type=std_logic lab=VSS}
N 680 170 680 200 {}
N 680 200 680 230 {}
N 680 110 680 90 {}
C {lab_pin.sym} 680 90 1 0 {name=l34 sig_type=std_logic lab=VDD}
N 680 290 680 310 {}
C {lab_pin.sym} 680 310 3 0 {name=l35 sig_type=std_logic lab=VSS}
N 640 140 640 200 {}
N 640 200 640 260 {}
N 360 200 640 200 {}
N 680 200 760 200 {}
C {opin.sym} 760 200 0 0 {name=p36 lab=DOUTB}
N -160 140 -160 210 {}
N -160 210 -160 260 {}
N 160 140 160 190 {}
N 160 190 160 260 {}
N -200 190 160 190 {}
N 200 210 -160 210 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 500 0 0 {name=MT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 500 2 0 {name=l37 sig_type=std_logic lab=VSS}
N 0 440 0 470 {}
C {lab_pin.sym} 0 440 2 0 {name=l38 sig_type=std_logic lab=TAIL}
N 0 530 0 550 {}
C {lab_pin.sym} 0 550 3 0 {name=l39 sig_type=std_logic lab=VSS}
N -40 500 -60 500 {}
C {lab_pin.sym} -60 500 0 0 {name=l40 sig_type=std_logic lab=SE}
C {ipin.sym} -700 500 0 0 {name=p41 lab=SE}
C {iopin.sym} -700 560 0 0 {name=p42 lab=VDD}
C {iopin.sym} -700 590 0 0 {name=p43 lab=VSS}
