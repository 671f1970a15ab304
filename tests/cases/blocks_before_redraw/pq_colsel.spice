.subckt pq_colsel A4 WE RSELB0 RSELB1 WSEL0 WSEL1 VDD VSS
*.PININFO A4:I WE:I RSELB0:O RSELB1:O WSEL0:O WSEL1:O VDD:B VSS:B
XMN_IA A4B A4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_IA A4B A4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_IW WRB WE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_IW WRB WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_R0_0 RS0 A4B R0_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_R0_0 RS0 A4B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_R0_1 R0_s0 WRB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_R0_1 RS0 WRB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_R0a RSI0 RS0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP_R0a RSI0 RS0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMN_R0b RSELB0 RSI0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_R0b RSELB0 RSI0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN_W0_0 WS0 WE W0_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_W0_0 WS0 WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_W0_1 W0_s0 A4B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_W0_1 WS0 A4B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_W0a WSEL0 WS0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_W0a WSEL0 WS0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN_R1_0 RS1 A4 R1_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_R1_0 RS1 A4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_R1_1 R1_s0 WRB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_R1_1 RS1 WRB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_R1a RSI1 RS1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP_R1a RSI1 RS1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMN_R1b RSELB1 RSI1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_R1b RSELB1 RSI1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
XMN_W1_0 WS1 WE W1_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_W1_0 WS1 WE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_W1_1 W1_s0 A4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_W1_1 WS1 A4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_W1a WSEL1 WS1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_W1a WSEL1 WS1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=1 m=1
.ends
