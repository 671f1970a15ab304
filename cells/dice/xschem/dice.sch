v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p0 lab=WL}
C {iopin.sym} -160 -250 0 1 {name=p1 lab=BL}
C {iopin.sym} 1000 -250 0 0 {name=p2 lab=BLN}
C {iopin.sym} -100 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 300 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=P1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 -200 -40 -200 {lab=}
N -40 -200 -40 -60 {lab=}
N 740 -60 -40 -60 {lab=}
N -20 200 -40 200 {lab=}
N -40 200 -40 60 {lab=}
N 260 60 -40 60 {lab=}
N 20 -230 20 -300 {lab=}
N 20 -200 130 -200 {lab=}
N 130 -200 130 -300 {lab=}
N 20 230 20 300 {lab=}
N 20 200 130 200 {lab=}
N 130 200 130 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=P2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -200 200 -200 {lab=}
N 200 -200 200 -80 {lab=}
N 20 -80 200 -80 {lab=}
N 220 200 200 200 {lab=}
N 200 200 200 80 {lab=}
N 500 80 200 80 {lab=}
N 260 -230 260 -300 {lab=}
N 260 -200 370 -200 {lab=}
N 370 -200 370 -300 {lab=}
N 260 230 260 300 {lab=}
N 260 200 370 200 {lab=}
N 370 200 370 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=P3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -200 440 -200 {lab=}
N 440 -200 440 -100 {lab=}
N 260 -100 440 -100 {lab=}
N 460 200 440 200 {lab=}
N 440 200 440 100 {lab=}
N 740 100 440 100 {lab=}
N 500 -230 500 -300 {lab=}
N 500 -200 610 -200 {lab=}
N 610 -200 610 -300 {lab=}
N 500 230 500 300 {lab=}
N 500 200 610 200 {lab=}
N 610 200 610 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=P4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=N4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 700 -200 680 -200 {lab=}
N 680 -200 680 -120 {lab=}
N 500 -120 680 -120 {lab=}
N 700 200 680 200 {lab=}
N 680 200 680 120 {lab=}
N 20 120 680 120 {lab=}
N 740 -230 740 -300 {lab=}
N 740 -200 850 -200 {lab=}
N 850 -200 850 -300 {lab=}
N 740 230 740 300 {lab=}
N 740 200 850 200 {lab=}
N 850 200 850 300 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -90 20 3 0 {name=N5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -60 0 20 0 {lab=}
N -160 0 -120 0 {lab=}
N -90 0 -90 -30 {lab=}
C {lab_pin.sym} -90 -30 2 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 310 20 1 1 {name=N6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 0 280 0 {lab=}
N 340 0 360 0 {lab=}
C {lab_pin.sym} 360 0 2 0 {name=l2 lab=BLN}
N 310 0 310 -30 {lab=}
C {lab_pin.sym} 310 -30 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 20 1 1 {name=N7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 0 520 0 {lab=}
N 580 0 600 0 {lab=}
C {lab_pin.sym} 600 0 2 0 {name=l4 lab=BL}
N 550 0 550 -30 {lab=}
C {lab_pin.sym} 550 -30 2 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 790 20 1 1 {name=N8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 0 760 0 {lab=}
N 820 0 1000 0 {lab=}
N 790 0 790 -30 {lab=}
C {lab_pin.sym} 790 -30 2 0 {name=l6 lab=VSS}
N -200 40 -90 40 {lab=}
N -90 40 310 40 {lab=}
N 310 40 550 40 {lab=}
N 550 40 790 40 {lab=}
N 20 -170 20 -80 {lab=}
N 20 -80 20 -20 {lab=}
N 20 -20 20 0 {lab=}
N 20 0 20 120 {lab=}
N 20 120 20 170 {lab=}
C {lab_pin.sym} 20 -20 2 0 {name=l7 lab=A}
N 260 -170 260 -100 {lab=}
N 260 -100 260 -20 {lab=}
N 260 -20 260 0 {lab=}
N 260 0 260 60 {lab=}
N 260 60 260 170 {lab=}
C {lab_pin.sym} 260 -20 2 0 {name=l8 lab=B}
N 500 -170 500 -120 {lab=}
N 500 -120 500 -20 {lab=}
N 500 -20 500 0 {lab=}
N 500 0 500 80 {lab=}
N 500 80 500 170 {lab=}
C {lab_pin.sym} 500 -20 2 0 {name=l9 lab=C}
N 740 -170 740 -60 {lab=}
N 740 -60 740 -20 {lab=}
N 740 -20 740 0 {lab=}
N 740 0 740 100 {lab=}
N 740 100 740 170 {lab=}
C {lab_pin.sym} 740 -20 2 0 {name=l10 lab=D}
N -100 -300 20 -300 {lab=}
N 20 -300 130 -300 {lab=}
N 130 -300 260 -300 {lab=}
N 260 -300 370 -300 {lab=}
N 370 -300 500 -300 {lab=}
N 500 -300 610 -300 {lab=}
N 610 -300 740 -300 {lab=}
N 740 -300 850 -300 {lab=}
N -100 300 20 300 {lab=}
N 20 300 130 300 {lab=}
N 130 300 260 300 {lab=}
N 260 300 370 300 {lab=}
N 370 300 500 300 {lab=}
N 500 300 610 300 {lab=}
N 610 300 740 300 {lab=}
N 740 300 850 300 {lab=}
N -160 -250 -160 0 {lab=}
N 1000 -250 1000 0 {lab=}
T {DICE: node X has its pfet gated by the previous node, its nfet by the next (A-B-C-D-A)} -200 -460 0 0 0.5 0.5 {}
T {dice: storage A, C hold Q; B, D hold QN} -200 360 0 0 0.3 0.3 {}
T {sizes (um): pull-up pfet W=0.42, pull-down nfet W=0.65, access nfet W=0.42, all L=0.15} -200 390 0 0 0.3 0.3 {}
