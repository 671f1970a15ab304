.subckt dice WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XP1 A D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 B C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP3 C B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3 C D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP4 D C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN4 D A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN5 BL WL A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN6 BLN WL B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN7 BL WL C VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN8 BLN WL D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
