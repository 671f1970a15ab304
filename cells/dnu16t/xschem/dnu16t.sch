v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 40 0 0 {name=p0 lab=WL}
C {iopin.sym} -160 -250 0 1 {name=p1 lab=BL}
C {iopin.sym} 1960 -250 0 0 {name=p2 lab=BLN}
C {iopin.sym} -100 -300 0 1 {name=p3 lab=VDD}
C {iopin.sym} -100 300 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=P1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=N1 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -20 -200 -40 -200 {lab=}
N -40 -200 -40 -60 {lab=}
N 740 -60 -40 -60 {lab=}
N -20 200 -40 200 {lab=}
N -40 200 -40 60 {lab=}
N 1220 60 -40 60 {lab=}
N 20 -230 20 -300 {lab=}
N 20 -200 130 -200 {lab=}
N 130 -200 130 -300 {lab=}
N 20 230 20 300 {lab=}
N 20 200 130 200 {lab=}
N 130 200 130 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=P2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=N2 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 -200 200 -200 {lab=}
N 200 -200 200 -72 {lab=}
N 980 -72 200 -72 {lab=}
N 220 200 200 200 {lab=}
N 200 200 200 72 {lab=}
N 20 72 200 72 {lab=}
N 260 -230 260 -300 {lab=}
N 260 -200 370 -200 {lab=}
N 370 -200 370 -300 {lab=}
N 260 230 260 300 {lab=}
N 260 200 370 200 {lab=}
N 370 200 370 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=P3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=N3 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 -200 440 -200 {lab=}
N 440 -200 440 -84 {lab=}
N 1700 -84 440 -84 {lab=}
N 460 200 440 200 {lab=}
N 440 200 440 84 {lab=}
N 260 84 440 84 {lab=}
N 500 -230 500 -300 {lab=}
N 500 -200 610 -200 {lab=}
N 610 -200 610 -300 {lab=}
N 500 230 500 300 {lab=}
N 500 200 610 200 {lab=}
N 610 200 610 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 720 -200 0 0 {name=P4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=N4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 700 -200 680 -200 {lab=}
N 680 -200 680 -96 {lab=}
N 1460 -96 680 -96 {lab=}
N 700 200 680 200 {lab=}
N 680 200 680 96 {lab=}
N 500 96 680 96 {lab=}
N 740 -230 740 -300 {lab=}
N 740 -200 850 -200 {lab=}
N 850 -200 850 -300 {lab=}
N 740 230 740 300 {lab=}
N 740 200 850 200 {lab=}
N 850 200 850 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 960 -200 0 0 {name=P5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=N5 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 940 -200 920 -200 {lab=}
N 920 -200 920 -108 {lab=}
N 1220 -108 920 -108 {lab=}
N 940 200 920 200 {lab=}
N 920 200 920 108 {lab=}
N 740 108 920 108 {lab=}
N 980 -230 980 -300 {lab=}
N 980 -200 1090 -200 {lab=}
N 1090 -200 1090 -300 {lab=}
N 980 230 980 300 {lab=}
N 980 200 1090 200 {lab=}
N 1090 200 1090 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=P6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=N6 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1180 -200 1160 -200 {lab=}
N 1160 -200 1160 -120 {lab=}
N 500 -120 1160 -120 {lab=}
N 1180 200 1160 200 {lab=}
N 1160 200 1160 120 {lab=}
N 1460 120 1160 120 {lab=}
N 1220 -230 1220 -300 {lab=}
N 1220 -200 1330 -200 {lab=}
N 1330 -200 1330 -300 {lab=}
N 1220 230 1220 300 {lab=}
N 1220 200 1330 200 {lab=}
N 1330 200 1330 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=P7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=N7 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 -200 1400 -200 {lab=}
N 1400 -200 1400 -132 {lab=}
N 260 -132 1400 -132 {lab=}
N 1420 200 1400 200 {lab=}
N 1400 200 1400 132 {lab=}
N 1700 132 1400 132 {lab=}
N 1460 -230 1460 -300 {lab=}
N 1460 -200 1570 -200 {lab=}
N 1570 -200 1570 -300 {lab=}
N 1460 230 1460 300 {lab=}
N 1460 200 1570 200 {lab=}
N 1570 200 1570 300 {lab=}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -200 0 0 {name=P8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=N8 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1660 -200 1640 -200 {lab=}
N 1640 -200 1640 -144 {lab=}
N 20 -144 1640 -144 {lab=}
N 1660 200 1640 200 {lab=}
N 1640 200 1640 144 {lab=}
N 980 144 1640 144 {lab=}
N 1700 -230 1700 -300 {lab=}
N 1700 -200 1810 -200 {lab=}
N 1810 -200 1810 -300 {lab=}
N 1700 230 1700 300 {lab=}
N 1700 200 1810 200 {lab=}
N 1810 200 1810 300 {lab=}
C {sky130_fd_pr/nfet_01v8.sym} -90 20 3 0 {name=N9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -60 0 20 0 {lab=}
N -160 0 -120 0 {lab=}
N -90 0 -90 -30 {lab=}
C {lab_pin.sym} -90 -30 2 0 {name=l1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 310 20 1 1 {name=N10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 260 0 280 0 {lab=}
N 340 0 360 0 {lab=}
C {lab_pin.sym} 360 0 2 0 {name=l2 lab=BLN}
N 310 0 310 -30 {lab=}
C {lab_pin.sym} 310 -30 2 0 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1030 20 1 1 {name=N11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 0 1000 0 {lab=}
N 1060 0 1080 0 {lab=}
C {lab_pin.sym} 1080 0 2 0 {name=l4 lab=BL}
N 1030 0 1030 -30 {lab=}
C {lab_pin.sym} 1030 -30 2 0 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1270 20 1 1 {name=N12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 0 1240 0 {lab=}
N 1300 0 1320 0 {lab=}
C {lab_pin.sym} 1320 0 2 0 {name=l6 lab=BLN}
N 1270 0 1270 -30 {lab=}
C {lab_pin.sym} 1270 -30 2 0 {name=l7 lab=VSS}
N -200 40 -90 40 {lab=}
N -90 40 310 40 {lab=}
N 310 40 1030 40 {lab=}
N 1030 40 1270 40 {lab=}
N 20 -170 20 -144 {lab=}
N 20 -144 20 -20 {lab=}
N 20 -20 20 0 {lab=}
N 20 0 20 72 {lab=}
N 20 72 20 170 {lab=}
C {lab_pin.sym} 20 -20 2 0 {name=l8 lab=A}
N 260 -170 260 -132 {lab=}
N 260 -132 260 -20 {lab=}
N 260 -20 260 0 {lab=}
N 260 0 260 84 {lab=}
N 260 84 260 170 {lab=}
C {lab_pin.sym} 260 -20 2 0 {name=l9 lab=B}
N 500 -170 500 -120 {lab=}
N 500 -120 500 -20 {lab=}
N 500 -20 500 96 {lab=}
N 500 96 500 170 {lab=}
C {lab_pin.sym} 500 -20 2 0 {name=l10 lab=C}
N 740 -170 740 -60 {lab=}
N 740 -60 740 -20 {lab=}
N 740 -20 740 108 {lab=}
N 740 108 740 170 {lab=}
C {lab_pin.sym} 740 -20 2 0 {name=l11 lab=D}
N 980 -170 980 -72 {lab=}
N 980 -72 980 -20 {lab=}
N 980 -20 980 0 {lab=}
N 980 0 980 144 {lab=}
N 980 144 980 170 {lab=}
C {lab_pin.sym} 980 -20 2 0 {name=l12 lab=E}
N 1220 -170 1220 -108 {lab=}
N 1220 -108 1220 -20 {lab=}
N 1220 -20 1220 0 {lab=}
N 1220 0 1220 60 {lab=}
N 1220 60 1220 170 {lab=}
C {lab_pin.sym} 1220 -20 2 0 {name=l13 lab=F}
N 1460 -170 1460 -96 {lab=}
N 1460 -96 1460 -20 {lab=}
N 1460 -20 1460 120 {lab=}
N 1460 120 1460 170 {lab=}
C {lab_pin.sym} 1460 -20 2 0 {name=l14 lab=G}
N 1700 -170 1700 -84 {lab=}
N 1700 -84 1700 -20 {lab=}
N 1700 -20 1700 132 {lab=}
N 1700 132 1700 170 {lab=}
C {lab_pin.sym} 1700 -20 2 0 {name=l15 lab=H}
N -100 -300 20 -300 {lab=}
N 20 -300 130 -300 {lab=}
N 130 -300 260 -300 {lab=}
N 260 -300 370 -300 {lab=}
N 370 -300 500 -300 {lab=}
N 500 -300 610 -300 {lab=}
N 610 -300 740 -300 {lab=}
N 740 -300 850 -300 {lab=}
N 850 -300 980 -300 {lab=}
N 980 -300 1090 -300 {lab=}
N 1090 -300 1220 -300 {lab=}
N 1220 -300 1330 -300 {lab=}
N 1330 -300 1460 -300 {lab=}
N 1460 -300 1570 -300 {lab=}
N 1570 -300 1700 -300 {lab=}
N 1700 -300 1810 -300 {lab=}
N -100 300 20 300 {lab=}
N 20 300 130 300 {lab=}
N 130 300 260 300 {lab=}
N 260 300 370 300 {lab=}
N 370 300 500 300 {lab=}
N 500 300 610 300 {lab=}
N 610 300 740 300 {lab=}
N 740 300 850 300 {lab=}
N 850 300 980 300 {lab=}
N 980 300 1090 300 {lab=}
N 1090 300 1220 300 {lab=}
N 1220 300 1330 300 {lab=}
N 1330 300 1460 300 {lab=}
N 1460 300 1570 300 {lab=}
N 1570 300 1700 300 {lab=}
N 1700 300 1810 300 {lab=}
N -160 -250 -160 0 {lab=}
N 1960 -250 1960 0 {lab=}
T {DNU16T: eight nodes A..H, each a pfet/nfet pair gated by nodes of the other class} -200 -460 0 0 0.5 0.5 {}
T {dnu16t: storage A, C, E, G hold Q; B, D, F, H hold QN; gate map from docs/hand_analysis.md section 1.4} -200 360 0 0 0.3 0.3 {}
T {read-out: A, E to BL; B, F to BLN} -200 390 0 0 0.3 0.3 {}
T {sizes (um): pull-up pfet W=0.42, pull-down nfet W=0.65, access nfet W=0.42, all L=0.15} -200 420 0 0 0.3 0.3 {}
