.subckt colpath PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN DIN BL0 BLN0 BL1 BLN1 SAIN SAINB VDD VSS
*.PININFO PCHB:I RSELB0:I RSELB1:I WSEL0:I WSEL1:I WEN:I DIN:I BL0:B BLN0:B BL1:B BLN1:B SAIN:O SAINB:O VDD:B VSS:B
XMPC0 BL0 PCHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMPCN0 BLN0 PCHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMEQ0 BL0 PCHB BLN0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPC1 BL1 PCHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMPCN1 BLN1 PCHB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMEQ1 BL1 PCHB BLN1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMR0 SAIN RSELB0 BL0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMRN0 SAINB RSELB0 BLN0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMR1 SAIN RSELB1 BL1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMRN1 SAINB RSELB1 BLN1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMW0 BL0 WSEL0 WBL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMWN0 BLN0 WSEL0 WBLN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMW1 BL1 WSEL1 WBL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMWN1 BLN1 WSEL1 WBLN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 m=1
XMDP DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMDN DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMAP1 WBL WEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMAP2 WBL DINB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMAN1 WBL DINB WA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMAN2 WA WEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMBP1 WBLN WEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMBP2 WBLN DIN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMBN1 WBLN DIN WB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMBN2 WB WEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
.ends
