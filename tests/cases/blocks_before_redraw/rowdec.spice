.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
*.PININFO A0:I A1:I A2:I A3:I WLEN:I WL0:O WL1:O WL2:O WL3:O WL4:O WL5:O WL6:O WL7:O WL8:O WL9:O WL10:O WL11:O WL12:O WL13:O
*+ WL14:O WL15:O VDD:B VSS:B
xpa A0 A1 PA0 PA1 PA2 PA3 VDD VSS rowdec_pre
xpb A2 A3 PB0 PB1 PB2 PB3 VDD VSS rowdec_pre
xd0 PA0 PB0 WLEN WL0 VDD VSS rowdec_drv
xd1 PA1 PB0 WLEN WL1 VDD VSS rowdec_drv
xd2 PA2 PB0 WLEN WL2 VDD VSS rowdec_drv
xd3 PA3 PB0 WLEN WL3 VDD VSS rowdec_drv
xd4 PA0 PB1 WLEN WL4 VDD VSS rowdec_drv
xd5 PA1 PB1 WLEN WL5 VDD VSS rowdec_drv
xd6 PA2 PB1 WLEN WL6 VDD VSS rowdec_drv
xd7 PA3 PB1 WLEN WL7 VDD VSS rowdec_drv
xd8 PA0 PB2 WLEN WL8 VDD VSS rowdec_drv
xd9 PA1 PB2 WLEN WL9 VDD VSS rowdec_drv
xd10 PA2 PB2 WLEN WL10 VDD VSS rowdec_drv
xd11 PA3 PB2 WLEN WL11 VDD VSS rowdec_drv
xd12 PA0 PB3 WLEN WL12 VDD VSS rowdec_drv
xd13 PA1 PB3 WLEN WL13 VDD VSS rowdec_drv
xd14 PA2 PB3 WLEN WL14 VDD VSS rowdec_drv
xd15 PA3 PB3 WLEN WL15 VDD VSS rowdec_drv
.ends

* expanding   symbol:  ../../rowdec/xschem/rowdec_pre.sym # of pins=8
.subckt rowdec_pre A0 A1 P0 P1 P2 P3 VDD VSS
*.PININFO A0:I A1:I P0:O P1:O P2:O P3:O VDD:B VSS:B
XMN_I0 A0B A0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_I0 A0B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_I1 A1B A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_I1 A1B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G0_0 P0B A0B G0_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G0_0 P0B A0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G0_1 G0_s0 A1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G0_1 P0B A1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_B0 P0 P0B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B0 P0 P0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_G1_0 P1B A0 G1_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G1_0 P1B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G1_1 G1_s0 A1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G1_1 P1B A1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_B1 P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B1 P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_G2_0 P2B A0B G2_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G2_0 P2B A0B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G2_1 G2_s0 A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G2_1 P2B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_B2 P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B2 P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_G3_0 P3B A0 G3_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G3_0 P3B A0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G3_1 G3_s0 A1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_G3_1 P3B A1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_B3 P3 P3B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B3 P3 P3B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
.ends


* expanding   symbol:  ../../rowdec/xschem/rowdec_drv.sym # of pins=6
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

