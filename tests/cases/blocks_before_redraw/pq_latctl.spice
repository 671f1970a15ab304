.subckt pq_latctl CLK LHOLD G GB VDD VSS
*.PININFO CLK:I LHOLD:I G:O GB:O VDD:B VSS:B
XMP_N_0 H CLK N_s0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_N_0 H CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_N_1 N_s0 LHOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_N_1 H LHOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_B1 GB H VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B1 GB H VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_B2 G GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_B2 G GB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
.ends
