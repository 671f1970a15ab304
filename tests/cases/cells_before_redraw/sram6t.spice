.subckt sram6t WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XPU1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPD1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XPU2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPD2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XPG1 BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XPG2 BLN WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
