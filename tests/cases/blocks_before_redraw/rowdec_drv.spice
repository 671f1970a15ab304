.subckt rowdec_drv PA PB EN WL VDD VSS
*.PININFO PA:I PB:I EN:I WL:O VDD:B VSS:B
XMN_G_0 WLB EN G_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMP_G_0 WLB EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMN_G_1 G_s0 PA G_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMP_G_1 WLB PA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMN_G_2 G_s1 PB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMP_G_2 WLB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMN_DRV WL WLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=2 m=1
XMP_DRV WL WLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6.0 nf=4 m=1
.ends
