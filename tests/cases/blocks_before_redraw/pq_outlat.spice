.subckt pq_outlat S R DOUT VDD VSS
*.PININFO S:I R:I DOUT:O VDD:B VSS:B
XMP_NS_0 QB S NS_s0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_NS_0 QB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_NS_1 NS_s0 Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_NS_1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_NR_0 Q R NR_s0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_NR_0 Q R VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_NR_1 NR_s0 QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_NR_1 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_O DOUT QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_O DOUT QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
.ends
