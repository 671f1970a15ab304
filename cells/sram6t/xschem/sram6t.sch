v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p0 lab=WL}
C {iopin.sym} -160 -250 0 1 {name=p1 lab=BL}
C {iopin.sym} 520 -250 0 0 {name=p2 lab=BLN}
C {iopin.sym} -100 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 300 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=PU1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=PD1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 -200 -40 -200 {lab=}
N -40 -200 -40 -60 {lab=}
N 260 -60 -40 -60 {lab=}
N -20 200 -40 200 {lab=}
N -40 200 -40 60 {lab=}
N 260 60 -40 60 {lab=}
N 20 -230 20 -300 {lab=}
N 20 -200 130 -200 {lab=}
N 130 -200 130 -300 {lab=}
N 20 230 20 300 {lab=}
N 20 200 130 200 {lab=}
N 130 200 130 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=PU2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=PD2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -200 200 -200 {lab=}
N 200 -200 200 -80 {lab=}
N 20 -80 200 -80 {lab=}
N 220 200 200 200 {lab=}
N 200 200 200 80 {lab=}
N 20 80 200 80 {lab=}
N 260 -230 260 -300 {lab=}
N 260 -200 370 -200 {lab=}
N 370 -200 370 -300 {lab=}
N 260 230 260 300 {lab=}
N 260 200 370 200 {lab=}
N 370 200 370 300 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -90 20 3 0 {name=PG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -60 0 20 0 {lab=}
N -160 0 -120 0 {lab=}
N -90 0 -90 -30 {lab=}
C {lab_pin.sym} -90 -30 2 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 310 20 1 1 {name=PG2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 0 280 0 {lab=}
N 340 0 520 0 {lab=}
N 310 0 310 -30 {lab=}
C {lab_pin.sym} 310 -30 2 0 {name=l2 lab=VSS}
N -200 40 -90 40 {lab=}
N -90 40 310 40 {lab=}
N 20 -170 20 -80 {lab=}
N 20 -80 20 -20 {lab=}
N 20 -20 20 0 {lab=}
N 20 0 20 80 {lab=}
N 20 80 20 170 {lab=}
C {lab_pin.sym} 20 -20 2 0 {name=l3 lab=Q}
N 260 -170 260 -60 {lab=}
N 260 -60 260 -20 {lab=}
N 260 -20 260 0 {lab=}
N 260 0 260 60 {lab=}
N 260 60 260 170 {lab=}
C {lab_pin.sym} 260 -20 2 0 {name=l4 lab=QB}
N -100 -300 20 -300 {lab=}
N 20 -300 130 -300 {lab=}
N 130 -300 260 -300 {lab=}
N 260 -300 370 -300 {lab=}
N -100 300 20 300 {lab=}
N 20 300 130 300 {lab=}
N 130 300 260 300 {lab=}
N 260 300 370 300 {lab=}
N -160 -250 -160 0 {lab=}
N 520 -250 520 0 {lab=}
T {SRAM6T: two cross-coupled inverters (the peer cell)} -200 -460 0 0 0.5 0.5 {}
T {sram6t: storage Q, QB} -200 360 0 0 0.3 0.3 {}
T {sizes (um): pull-up pfet W=0.42, pull-down nfet W=0.65, access nfet W=0.42, all L=0.15} -200 390 0 0 0.3 0.3 {}
