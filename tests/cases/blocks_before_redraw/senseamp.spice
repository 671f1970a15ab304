.subckt senseamp SE INP INN DOUT DOUTB VDD VSS
*.PININFO SE:I INP:I INN:I DOUT:O DOUTB:O VDD:B VSS:B
XMT TAIL SE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8.0 nf=4 m=1
XM2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8.0 nf=4 m=1
XM3 OM OP DP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6.0 nf=3 m=1
XM4 OP OM DN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6.0 nf=3 m=1
XM5 OM OP VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6.0 nf=3 m=1
XM6 OP OM VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6.0 nf=3 m=1
XMR1 OM SE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR2 OP SE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR3 DP SE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR4 DN SE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMOP DOUT OM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMON DOUT OM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMOBP DOUTB OP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 m=1
XMOBN DOUTB OP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
.ends
