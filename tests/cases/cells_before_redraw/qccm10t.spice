.subckt qccm10t WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XP1 I1 I2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN1 I1 I4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP2 I2 I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 I2 I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP3 I3 I2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3 I3 I4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP4 I4 I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN4 I4 I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN5 BL WL I1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN6 BLN WL I4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
