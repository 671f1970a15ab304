.subckt header SLEEP VDDA VRET VDD VSS
*.PININFO SLEEP:I VDDA:B VRET:B VDD:B VSS:B
XMN_S1 SLB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_S1 SLB SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_S2 HG SLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_S2 HG SLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_S3 RG HG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_S3 RG HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMHDR VDDA HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=24.0 nf=12 m=1
XMRET VDDA RG VRET VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=2 m=1
.ends
