.subckt dnu16t WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XP1 A D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN1 A F VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP2 B E VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP3 C H VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3 C B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP4 D G VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN4 D C VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP5 E F VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN5 E D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP6 F C VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN6 F G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP7 G B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN7 G H VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP8 H A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN8 H E VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN9 BL WL A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN10 BLN WL B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN11 BL WL E VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN12 BLN WL F VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
