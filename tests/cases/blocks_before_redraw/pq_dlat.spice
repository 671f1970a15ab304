.subckt pq_dlat D G GB Q VDD VSS
*.PININFO D:I G:I GB:I Q:O VDD:B VSS:B
XMN_TG X G D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_TG X GB D VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_I1 QB X VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_I1 QB X VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_K1 K_p QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_K2 X G K_p VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_K2 X GB K_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_K1 K_n QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_O Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_O Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
.ends
