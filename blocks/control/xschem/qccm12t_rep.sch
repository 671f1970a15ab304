v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -440 600 -440 {}
T {qccm12t_rep: replica cell} -200 -420 0 0 0.5 0.5 {}
T {the QCCM12T (same devices, same sizes) with its QN nodes I2, I4 tied to VDD: I1 = I3 = 0 for good,} -200 -380 0 0 0.3 0.3 {}
T {so on WL it discharges BL through N5 and N7 exactly like a real cell reading a 0 (BLN side: N6, N8 to VDD)} -200 -352 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=P1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -100 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 180 100 0 0 {name=N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 100 2 0 {name=l2 sig_type=std_logic lab=VSS}
N 200 -130 200 -150 {}
C {lab_pin.sym} 200 -150 1 0 {name=l3 sig_type=std_logic lab=VDD}
N 200 130 200 150 {}
C {lab_pin.sym} 200 150 3 0 {name=l4 sig_type=std_logic lab=VSS}
N 200 -70 200 0 {}
N 200 0 200 70 {}
C {lab_pin.sym} 200 0 2 0 {name=l5 sig_type=std_logic lab=I1}
N 160 -100 140 -100 {}
C {lab_pin.sym} 140 -100 0 0 {name=l6 sig_type=std_logic lab=VDD}
N 160 100 140 100 {}
C {lab_pin.sym} 140 100 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 -100 0 0 {name=P2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -100 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 380 100 0 0 {name=N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 100 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 400 -130 400 -150 {}
C {lab_pin.sym} 400 -150 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 400 130 400 150 {}
C {lab_pin.sym} 400 150 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 400 -70 400 0 {}
N 400 0 400 70 {}
C {lab_pin.sym} 400 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
N 360 -100 340 -100 {}
C {lab_pin.sym} 340 -100 0 0 {name=l13 sig_type=std_logic lab=I3}
N 360 100 340 100 {}
C {lab_pin.sym} 340 100 0 0 {name=l14 sig_type=std_logic lab=I1}
C {sky130_fd_pr/pfet_01v8.sym} 580 -100 0 0 {name=P3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -100 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 100 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 600 -130 600 -150 {}
C {lab_pin.sym} 600 -150 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 600 130 600 150 {}
C {lab_pin.sym} 600 150 3 0 {name=l18 sig_type=std_logic lab=VSS}
N 600 -70 600 0 {}
N 600 0 600 70 {}
C {lab_pin.sym} 600 0 2 0 {name=l19 sig_type=std_logic lab=I3}
N 560 -100 540 -100 {}
C {lab_pin.sym} 540 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 560 100 540 100 {}
C {lab_pin.sym} 540 100 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 -100 0 0 {name=P4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 -100 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 100 0 0 {name=N4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 100 2 0 {name=l23 sig_type=std_logic lab=VSS}
N 800 -130 800 -150 {}
C {lab_pin.sym} 800 -150 1 0 {name=l24 sig_type=std_logic lab=VDD}
N 800 130 800 150 {}
C {lab_pin.sym} 800 150 3 0 {name=l25 sig_type=std_logic lab=VSS}
N 800 -70 800 0 {}
N 800 0 800 70 {}
C {lab_pin.sym} 800 0 2 0 {name=l26 sig_type=std_logic lab=VDD}
N 760 -100 740 -100 {}
C {lab_pin.sym} 740 -100 0 0 {name=l27 sig_type=std_logic lab=I3}
N 760 100 740 100 {}
C {lab_pin.sym} 740 100 0 0 {name=l28 sig_type=std_logic lab=I1}
T {I2 = VDD} 380 -40 0 0 0.25 0.25 {}
T {I4 = VDD} 780 -40 0 0 0.25 0.25 {}
C {iopin.sym} 0 -260 0 0 {name=p29 lab=BL}
N 0 -260 0 0 {}
C {iopin.sym} 1000 -260 0 0 {name=p30 lab=BLN}
N 1000 -260 1000 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 20 3 0 {name=N5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 0 2 0 {name=l31 sig_type=std_logic lab=VSS}
N 0 0 70 0 {}
N 130 0 200 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 20 3 0 {name=N7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 0 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 0 0 0 {name=l33 sig_type=std_logic lab=BL}
N 530 0 600 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 20 1 1 {name=N6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l34 sig_type=std_logic lab=VSS}
N 930 0 1000 0 {}
N 870 0 800 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 20 3 0 {name=N8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 0 0 0 {name=l36 sig_type=std_logic lab=BLN}
N 330 0 400 0 {}
C {ipin.sym} -200 240 0 0 {name=p37 lab=WL}
N -200 240 100 240 {}
N 100 240 300 240 {}
N 300 240 500 240 {}
N 500 240 900 240 {}
N 100 40 100 240 {}
N 300 40 300 240 {}
N 500 40 500 240 {}
N 900 40 900 240 {}
C {iopin.sym} -200 300 0 0 {name=p38 lab=VDD}
C {iopin.sym} -200 330 0 0 {name=p39 lab=VSS}
