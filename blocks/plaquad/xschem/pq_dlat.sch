v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -440 600 -440 {}
T {pq_dlat: D latch} -200 -420 0 0 0.5 0.5 {}
T {transparent while G=1 (GB=0): D passes the transmission gate to X; Q = D after two inversions} -200 -380 0 0 0.3 0.3 {}
T {holds while G=0: the clocked inverter (MP_K1/MP_K2/MN_K2/MN_K1) closes the loop QB -> X} -200 -352 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 3 1 {name=MP_TG W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 1 1 {name=MN_TG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 50 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -30 -50 -30 0 {}
N -30 0 -30 50 {}
N 30 -50 30 0 {}
N 30 0 30 50 {}
N 0 -90 0 -110 {}
C {lab_pin.sym} 0 -110 2 0 {name=l3 sig_type=std_logic lab=GB}
N 0 90 0 110 {}
C {lab_pin.sym} 0 110 2 0 {name=l4 sig_type=std_logic lab=G}
N -200 0 -30 0 {}
C {ipin.sym} -200 0 0 0 {name=p5 lab=D}
C {ipin.sym} -200 120 0 0 {name=p6 lab=G}
C {ipin.sym} -200 150 0 0 {name=p7 lab=GB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=MP_I1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MN_I1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 60 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 220 -90 220 -110 {}
C {lab_pin.sym} 220 -110 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 220 90 220 110 {}
C {lab_pin.sym} 220 110 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 220 -30 220 0 {}
N 220 0 220 30 {}
N 220 0 260 0 {}
N 180 -60 180 0 {}
N 180 0 180 60 {}
N 140 0 180 0 {}
N 30 0 80 0 {}
N 80 0 140 0 {}
C {lab_pin.sym} 80 0 2 0 {name=l12 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -60 0 0 {name=MP_O W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -60 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 60 0 0 {name=MN_O W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 60 2 0 {name=l14 sig_type=std_logic lab=VSS}
N 440 -90 440 -110 {}
C {lab_pin.sym} 440 -110 1 0 {name=l15 sig_type=std_logic lab=VDD}
N 440 90 440 110 {}
C {lab_pin.sym} 440 110 3 0 {name=l16 sig_type=std_logic lab=VSS}
N 440 -30 440 0 {}
N 440 0 440 30 {}
N 440 0 480 0 {}
N 400 -60 400 0 {}
N 400 0 400 60 {}
N 360 0 400 0 {}
N 260 0 300 0 {}
N 300 0 360 0 {}
C {lab_pin.sym} 260 0 2 0 {name=l17 sig_type=std_logic lab=QB}
N 480 0 600 0 {}
C {opin.sym} 600 0 0 0 {name=p18 lab=Q}
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 1 {name=MP_K1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 220 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 1 {name=MP_K2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 1 {name=MN_K2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 1 {name=MN_K1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 480 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 180 190 180 170 {}
C {lab_pin.sym} 180 170 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 180 250 180 270 {}
C {lab_pin.sym} 180 250 0 0 {name=l24 sig_type=std_logic lab=K_p}
N 180 330 180 350 {}
N 180 350 180 370 {}
N 180 430 180 450 {}
C {lab_pin.sym} 180 430 0 0 {name=l25 sig_type=std_logic lab=K_n}
N 180 510 180 530 {}
C {lab_pin.sym} 180 530 3 0 {name=l26 sig_type=std_logic lab=VSS}
N 180 350 80 350 {}
N 80 350 80 0 {}
N 220 220 300 220 {}
N 220 480 300 480 {}
N 300 0 300 220 {}
N 300 220 300 480 {}
N 220 300 240 300 {}
C {lab_pin.sym} 240 300 2 0 {name=l27 sig_type=std_logic lab=G}
N 220 400 240 400 {}
C {lab_pin.sym} 240 400 2 0 {name=l28 sig_type=std_logic lab=GB}
C {iopin.sym} -200 260 0 0 {name=p29 lab=VDD}
C {iopin.sym} -200 290 0 0 {name=p30 lab=VSS}
