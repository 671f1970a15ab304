v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -540 600 -540 {}
T {pq_outlat: output latch} -200 -520 0 0 0.5 0.5 {}
T {NOR set/reset latch on the sense-amplifier outputs: S (DOUT of the SA) sets, R (DOUTB) resets,} -200 -480 0 0 0.3 0.3 {}
T {S = R = 0 (SE low) holds the last read; DOUT driven by an inverter from QB} -200 -452 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 30 0 0 {name=MN_NS_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 60 20 80 {}
C {lab_pin.sym} 20 80 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 30 0 0 {name=MN_NS_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 120 60 120 80 {}
C {lab_pin.sym} 120 80 3 0 {name=l4 sig_type=std_logic lab=VSS}
N 20 0 120 0 {}
N 120 0 200 0 {}
N 200 0 200 -40 {}
N 200 -40 240 -40 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=MP_NS_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -100 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 200 -40 200 -70 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -180 0 0 {name=MP_NS_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -180 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 200 -130 200 -150 {}
C {lab_pin.sym} 200 -130 2 0 {name=l7 sig_type=std_logic lab=NS_s0}
N 200 -210 200 -230 {}
C {lab_pin.sym} 200 -230 1 0 {name=l8 sig_type=std_logic lab=VDD}
N -60 -100 -20 -100 {}
N -20 -100 160 -100 {}
N -20 30 -20 -100 {}
N -60 -180 80 -180 {}
N 80 -180 160 -180 {}
N 80 30 80 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 530 0 0 {name=MN_NR_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 20 560 20 580 {}
C {lab_pin.sym} 20 580 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 530 0 0 {name=MN_NR_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 2 0 {name=l11 sig_type=std_logic lab=VSS}
N 120 560 120 580 {}
C {lab_pin.sym} 120 580 3 0 {name=l12 sig_type=std_logic lab=VSS}
N 20 500 120 500 {}
N 120 500 200 500 {}
N 200 500 200 460 {}
N 200 460 240 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 400 0 0 {name=MP_NR_0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 2 0 {name=l13 sig_type=std_logic lab=VDD}
N 200 460 200 430 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 320 0 0 {name=MP_NR_1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 320 2 0 {name=l14 sig_type=std_logic lab=VDD}
N 200 370 200 350 {}
C {lab_pin.sym} 200 370 2 0 {name=l15 sig_type=std_logic lab=NR_s0}
N 200 290 200 270 {}
C {lab_pin.sym} 200 270 1 0 {name=l16 sig_type=std_logic lab=VDD}
N -60 400 -20 400 {}
N -20 400 160 400 {}
N -20 530 -20 400 {}
N -60 320 80 320 {}
N 80 320 160 320 {}
N 80 530 80 320 {}
N -200 -100 -60 -100 {}
C {ipin.sym} -200 -100 0 0 {name=p17 lab=S}
N -200 400 -60 400 {}
C {ipin.sym} -200 400 0 0 {name=p18 lab=R}
C {lab_pin.sym} 240 -40 2 0 {name=l19 sig_type=std_logic lab=QB}
C {lab_pin.sym} 240 460 2 0 {name=l20 sig_type=std_logic lab=Q}
N 240 -40 300 -40 {}
N 300 -40 300 200 {}
N 300 200 -120 200 {}
N -120 200 -120 320 {}
N -120 320 -60 320 {}
N 240 460 340 460 {}
N 340 460 340 240 {}
N 340 240 -140 240 {}
N -140 240 -140 -180 {}
N -140 -180 -60 -180 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=MP_O W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -100 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 20 0 0 {name=MN_O W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 20 2 0 {name=l22 sig_type=std_logic lab=VSS}
N 480 -130 480 -150 {}
C {lab_pin.sym} 480 -150 1 0 {name=l23 sig_type=std_logic lab=VDD}
N 480 50 480 70 {}
C {lab_pin.sym} 480 70 3 0 {name=l24 sig_type=std_logic lab=VSS}
N 480 -70 480 -40 {}
N 480 -40 480 -10 {}
N 480 -40 520 -40 {}
N 440 -100 440 -40 {}
N 440 -40 440 20 {}
N 400 -40 440 -40 {}
N 300 -40 400 -40 {}
N 520 -40 640 -40 {}
C {opin.sym} 640 -40 0 0 {name=p25 lab=DOUT}
C {iopin.sym} -200 640 0 0 {name=p26 lab=VDD}
C {iopin.sym} -200 670 0 0 {name=p27 lab=VSS}
