v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -140 -440 660 -440 {}
T {header: power gating of the array supply VDDA} -140 -420 0 0 0.5 0.5 {}
T {SLEEP=0: MHDR on (VDD -> VDDA), MRET off.  SLEEP=1: MHDR off, MRET on (VRET -> VDDA, retention)} -140 -380 0 0 0.3 0.3 {}
T {gate drive: HG = SLEEP after two inverters, RG = !SLEEP after three (MRET turns on after MHDR is off)} -140 -350 0 0 0.3 0.3 {}
T {L = 0.25 um (MRET, on in sleep: 0.18): the L = 0.15 pfet leaks 32 nA/um at ff 85 C, L = 0.25 0.37 pA/um (sizing: README)} -140 -320 0 0 0.3 0.3 {}
C {ipin.sym} -140 0 0 0 {name=p1 lab=SLEEP}
N -140 0 -60 0 {}
C {iopin.sym} -140 180 0 0 {name=p2 lab=VDD}
C {iopin.sym} -140 210 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP_S1 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_S1 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 60 2 0 {name=l5 sig_type=std_logic lab=VSS}
N 20 -90 20 -110 {}
C {lab_pin.sym} 20 -110 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 90 20 110 {}
C {lab_pin.sym} 20 110 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 0 60 0 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -60 0 -20 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 140 -60 0 0 {name=MP_S2 W=2.0 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 -60 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 140 60 0 0 {name=MN_S2 W=2.0 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 60 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 160 -90 160 -110 {}
C {lab_pin.sym} 160 -110 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 160 90 160 110 {}
C {lab_pin.sym} 160 110 3 0 {name=l11 sig_type=std_logic lab=VSS}
N 160 -30 160 0 {}
N 160 0 160 30 {}
N 160 0 200 0 {}
N 120 -60 120 0 {}
N 120 0 120 60 {}
N 80 0 120 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP_S3 W=0.84 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -60 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN_S3 W=0.42 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 60 2 0 {name=l13 sig_type=std_logic lab=VSS}
N 320 -90 320 -110 {}
C {lab_pin.sym} 320 -110 1 0 {name=l14 sig_type=std_logic lab=VDD}
N 320 90 320 110 {}
C {lab_pin.sym} 320 110 3 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 -30 320 0 {}
N 320 0 320 30 {}
N 320 0 360 0 {}
N 280 -60 280 0 {}
N 280 0 280 60 {}
N 240 0 280 0 {}
N 60 0 80 0 {}
C {lab_pin.sym} 60 0 2 0 {name=l16 sig_type=std_logic lab=SLB}
N 200 0 220 0 {}
N 220 0 240 0 {}
C {lab_pin.sym} 200 0 2 0 {name=l17 sig_type=std_logic lab=HG}
N 220 0 220 -240 {}
N 220 -240 540 -240 {}
N 360 0 700 0 {}
C {lab_pin.sym} 360 0 2 0 {name=l18 sig_type=std_logic lab=RG}
N 700 0 700 -240 {}
N 700 -240 740 -240 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=MHDR W=39.6 L=0.25 nf=12 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -240 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 760 -240 0 0 {name=MRET W=6.0 L=0.18 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -240 2 0 {name=l20 sig_type=std_logic lab=VDD}
N 580 -270 580 -290 {}
C {lab_pin.sym} 580 -290 1 0 {name=l21 sig_type=std_logic lab=VDD}
N 780 -270 780 -300 {}
N 780 -300 880 -300 {}
C {iopin.sym} 880 -300 0 0 {name=p22 lab=VRET}
N 580 -210 580 -160 {}
N 580 -160 780 -160 {}
N 780 -210 780 -160 {}
N 780 -160 880 -160 {}
C {iopin.sym} 880 -160 0 0 {name=p23 lab=VDDA}
T {VDDA: array supply} 590 -140 0 0 0.25 0.25 {}
