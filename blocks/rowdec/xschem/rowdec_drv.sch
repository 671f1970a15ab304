v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -420 600 -420 {}
T {rowdec_drv: one row of the decoder} -200 -400 0 0 0.5 0.5 {}
T {WL = PA & PB & EN: NAND3 (EN on top of the stack: it arrives last) and the word-line driver} -200 -360 0 0 0.3 0.3 {}
T {driver Wp 6 (nf 4) / Wn 3 (nf 2): load 16 cells x 4 access gates + ~72 um of word line (README)} -200 -332 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=MP_G_0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 2 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 -100 20 -120 {}
C {lab_pin.sym} 20 -120 1 0 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -70 0 0 {name=MP_G_1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -70 2 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 -100 120 -120 {}
C {lab_pin.sym} 120 -120 1 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -70 0 0 {name=MP_G_2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 2 0 {name=l5 sig_type=std_logic lab=VDD}
N 220 -100 220 -120 {}
C {lab_pin.sym} 220 -120 1 0 {name=l6 sig_type=std_logic lab=VDD}
N 20 -40 120 -40 {}
N 120 -40 220 -40 {}
N 220 -40 300 -40 {}
N 300 -40 300 0 {}
N 300 0 340 0 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MN_G_0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 60 2 0 {name=l7 sig_type=std_logic lab=VSS}
N 300 0 300 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 140 0 0 {name=MN_G_1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 140 2 0 {name=l8 sig_type=std_logic lab=VSS}
N 300 90 300 110 {}
C {lab_pin.sym} 300 90 2 0 {name=l9 sig_type=std_logic lab=G_s0}
C {sky130_fd_pr/nfet_01v8.sym} 280 220 0 0 {name=MN_G_2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 220 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 300 170 300 190 {}
C {lab_pin.sym} 300 170 2 0 {name=l11 sig_type=std_logic lab=G_s1}
N 300 250 300 270 {}
C {lab_pin.sym} 300 270 3 0 {name=l12 sig_type=std_logic lab=VSS}
N -60 60 -20 60 {}
N -20 60 260 60 {}
N -20 -70 -20 60 {}
N -60 140 80 140 {}
N 80 140 260 140 {}
N 80 -70 80 140 {}
N -60 220 180 220 {}
N 180 220 260 220 {}
N 180 -70 180 220 {}
N -200 60 -60 60 {}
C {ipin.sym} -200 60 0 0 {name=p13 lab=EN}
N -200 140 -60 140 {}
C {ipin.sym} -200 140 0 0 {name=p14 lab=PA}
N -200 220 -60 220 {}
C {ipin.sym} -200 220 0 0 {name=p15 lab=PB}
C {lab_pin.sym} 340 0 2 0 {name=l16 sig_type=std_logic lab=WLB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=MP_DRV W=6.0 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -60 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=MN_DRV W=3.0 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 60 2 0 {name=l18 sig_type=std_logic lab=VSS}
N 420 -90 420 -110 {}
C {lab_pin.sym} 420 -110 1 0 {name=l19 sig_type=std_logic lab=VDD}
N 420 90 420 110 {}
C {lab_pin.sym} 420 110 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 420 -30 420 0 {}
N 420 0 420 30 {}
N 420 0 460 0 {}
N 380 -60 380 0 {}
N 380 0 380 60 {}
N 340 0 380 0 {}
N 460 0 580 0 {}
C {opin.sym} 580 0 0 0 {name=p21 lab=WL}
C {iopin.sym} -200 360 0 0 {name=p22 lab=VDD}
C {iopin.sym} -200 390 0 0 {name=p23 lab=VSS}
