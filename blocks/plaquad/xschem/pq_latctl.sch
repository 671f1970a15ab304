v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -440 600 -440 {}
T {pq_latctl: input-latch enable} -200 -420 0 0 0.5 0.5 {}
T {G = !(CLK | LHOLD): the input latches are open only while CLK is low and no access runs} -200 -380 0 0 0.3 0.3 {}
T {closes on the CLK rise (every input captured on that edge); buffers drive 15 latches} -200 -352 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MN_N_0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 2 0 {name=l1 sig_type=std_logic lab=VSS}
N 20 100 20 120 {}
C {lab_pin.sym} 20 120 3 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 70 0 0 {name=MN_N_1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 2 0 {name=l3 sig_type=std_logic lab=VSS}
N 120 100 120 120 {}
C {lab_pin.sym} 120 120 3 0 {name=l4 sig_type=std_logic lab=VSS}
N 20 40 120 40 {}
N 120 40 200 40 {}
N 200 40 200 0 {}
N 200 0 240 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -60 0 0 {name=MP_N_0 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -60 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 200 0 200 -30 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -140 0 0 {name=MP_N_1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 -140 2 0 {name=l6 sig_type=std_logic lab=VDD}
N 200 -90 200 -110 {}
C {lab_pin.sym} 200 -90 2 0 {name=l7 sig_type=std_logic lab=N_s0}
N 200 -170 200 -190 {}
C {lab_pin.sym} 200 -190 1 0 {name=l8 sig_type=std_logic lab=VDD}
N -60 -60 -20 -60 {}
N -20 -60 160 -60 {}
N -20 70 -20 -60 {}
N -60 -140 80 -140 {}
N 80 -140 160 -140 {}
N 80 70 80 -140 {}
N -200 -60 -60 -60 {}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=CLK}
N -200 -140 -60 -140 {}
C {ipin.sym} -200 -140 0 0 {name=p10 lab=LHOLD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP_B1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -60 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN_B1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 320 -90 320 -110 {}
C {lab_pin.sym} 320 -110 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 320 90 320 110 {}
C {lab_pin.sym} 320 110 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 0 360 0 {}
N 280 -60 280 0 {}
N 280 0 280 60 {}
N 240 0 280 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -60 0 0 {name=MP_B2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -60 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=MN_B2 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 60 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 480 -90 480 -110 {}
C {lab_pin.sym} 480 -110 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 480 90 480 110 {}
C {lab_pin.sym} 480 110 3 0 {name=l18 sig_type=std_logic lab=VSS}
N 480 -30 480 0 {}
N 480 0 480 30 {}
N 480 0 520 0 {}
N 440 -60 440 0 {}
N 440 0 440 60 {}
N 400 0 440 0 {}
C {lab_pin.sym} 240 0 2 0 {name=l19 sig_type=std_logic lab=H}
N 360 0 380 0 {}
N 380 0 400 0 {}
C {lab_pin.sym} 360 0 2 0 {name=l20 sig_type=std_logic lab=GB}
N 380 0 380 200 {}
N 380 200 640 200 {}
C {opin.sym} 640 200 0 0 {name=p21 lab=GB}
N 520 0 640 0 {}
C {opin.sym} 640 0 0 0 {name=p22 lab=G}
C {iopin.sym} -200 260 0 0 {name=p23 lab=VDD}
C {iopin.sym} -200 290 0 0 {name=p24 lab=VSS}
