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
