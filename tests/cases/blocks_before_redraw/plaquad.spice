.subckt plaquad CLK CE WE A0 A1 A2 A3 A4 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 SLEEP DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6
+ DOUT7 VDD VRET VSS
*.PININFO CLK:I CE:I WE:I A0:I A1:I A2:I A3:I A4:I DIN0:I DIN1:I DIN2:I DIN3:I DIN4:I DIN5:I DIN6:I DIN7:I SLEEP:I DOUT0:O DOUT1:O
*+ DOUT2:O DOUT3:O DOUT4:O DOUT5:O DOUT6:O DOUT7:O VDD:B VRET:B VSS:B
xlc CLK LHOLD LG LGB VDDP VSS pq_latctl
xl_a0 A0 LG LGB AL0 VDDP VSS pq_dlat
xl_a1 A1 LG LGB AL1 VDDP VSS pq_dlat
xl_a2 A2 LG LGB AL2 VDDP VSS pq_dlat
xl_a3 A3 LG LGB AL3 VDDP VSS pq_dlat
xl_a4 A4 LG LGB AL4 VDDP VSS pq_dlat
xl_din0 DIN0 LG LGB DL0 VDDP VSS pq_dlat
xl_din1 DIN1 LG LGB DL1 VDDP VSS pq_dlat
xl_din2 DIN2 LG LGB DL2 VDDP VSS pq_dlat
xl_din3 DIN3 LG LGB DL3 VDDP VSS pq_dlat
xl_din4 DIN4 LG LGB DL4 VDDP VSS pq_dlat
xl_din5 DIN5 LG LGB DL5 VDDP VSS pq_dlat
xl_din6 DIN6 LG LGB DL6 VDDP VSS pq_dlat
xl_din7 DIN7 LG LGB DL7 VDDP VSS pq_dlat
xl_we WE LG LGB WEL VDDP VSS pq_dlat
xl_ce CE LG LGB CEL VDDP VSS pq_dlat
xctl CLK CEL WEL PCHB WLEN SE WEN_DRV LHOLD RBL VDDP VSS control
xdec AL0 AL1 AL2 AL3 WLENG WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS rowdec
xhdr SLEEP VDDA VRET VDD VSS header
xarr WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12
+ BL13 BL14 BL15 BLN0 BLN1 BLN2 BLN3 BLN4 BLN5 BLN6 BLN7 BLN8 BLN9 BLN10 BLN11 BLN12 BLN13 BLN14 BLN15 VDDA VSS array
xcs AL4 WEL RSELB0 RSELB1 WSEL0 WSEL1 VDDP VSS pq_colsel
xcp0 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL0 BL0 BLN0 BL1 BLN1 SAIN0 SAINB0 VDDP VSS colpath
xsa0 SE SAIN0 SAINB0 SAQ0 SAQB0 VDDP VSS senseamp
xol0 SAQ0 SAQB0 DOUT0 VDDP VSS pq_outlat
xcp1 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL1 BL2 BLN2 BL3 BLN3 SAIN1 SAINB1 VDDP VSS colpath
xsa1 SE SAIN1 SAINB1 SAQ1 SAQB1 VDDP VSS senseamp
xol1 SAQ1 SAQB1 DOUT1 VDDP VSS pq_outlat
xcp2 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL2 BL4 BLN4 BL5 BLN5 SAIN2 SAINB2 VDDP VSS colpath
xsa2 SE SAIN2 SAINB2 SAQ2 SAQB2 VDDP VSS senseamp
xol2 SAQ2 SAQB2 DOUT2 VDDP VSS pq_outlat
xcp3 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL3 BL6 BLN6 BL7 BLN7 SAIN3 SAINB3 VDDP VSS colpath
xsa3 SE SAIN3 SAINB3 SAQ3 SAQB3 VDDP VSS senseamp
xol3 SAQ3 SAQB3 DOUT3 VDDP VSS pq_outlat
xcp4 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL4 BL8 BLN8 BL9 BLN9 SAIN4 SAINB4 VDDP VSS colpath
xsa4 SE SAIN4 SAINB4 SAQ4 SAQB4 VDDP VSS senseamp
xol4 SAQ4 SAQB4 DOUT4 VDDP VSS pq_outlat
xcp5 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL5 BL10 BLN10 BL11 BLN11 SAIN5 SAINB5 VDDP VSS colpath
xsa5 SE SAIN5 SAINB5 SAQ5 SAQB5 VDDP VSS senseamp
xol5 SAQ5 SAQB5 DOUT5 VDDP VSS pq_outlat
xcp6 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL6 BL12 BLN12 BL13 BLN13 SAIN6 SAINB6 VDDP VSS colpath
xsa6 SE SAIN6 SAINB6 SAQ6 SAQB6 VDDP VSS senseamp
xol6 SAQ6 SAQB6 DOUT6 VDDP VSS pq_outlat
xcp7 PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DL7 BL14 BLN14 BL15 BLN15 SAIN7 SAINB7 VDDP VSS colpath
xsa7 SE SAIN7 SAINB7 SAQ7 SAQB7 VDDP VSS senseamp
xol7 SAQ7 SAQB7 DOUT7 VDDP VSS pq_outlat
* 2026-12-16 periphery gate: every block but the header on VDDP, the decoder's WLEN through pgate (CHANGES.md)
xpg SLEEP WLEN WLENG DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDDP VDD VSS pgate
.ends

* expanding   symbol:  ../../plaquad/xschem/pq_latctl.sym # of pins=6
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


* expanding   symbol:  ../../plaquad/xschem/pq_dlat.sym # of pins=6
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


* expanding   symbol:  ../../control/xschem/control.sym # of pins=11
* INTENDED CIRCUIT CHANGE (2026-12-16, control fixes; why: blocks/control/README.md,
* tests/cases/blocks_before_redraw/CHANGES.md): in subckt control G2 gains a third input
* DONE (XMN_G2_2 / XMP_G2_2, node G2_s1), CLK delay stages DC1..DC4 L 0.15 -> 0.5,
* XMP_GA_0 W 0.84 -> 2.52, detector XMN_DN W 0.84 -> 1.68, DW0..DW4 L 0.55 -> 0.25. The rest is as netlisted before the redraw.
.subckt control CLK CE WE PCHB WLEN SE WEN_DRV LHOLD RBL VDD VSS
*.PININFO CLK:I CE:I WE:I PCHB:O WLEN:O SE:O WEN_DRV:O LHOLD:O RBL:B VDD:B VSS:B
XMN_DC0 DC_0 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DC0 DC_0 CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DC1 DC_1 DC_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMP_DC1 DC_1 DC_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 m=1
XMN_DC2 DC_2 DC_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMP_DC2 DC_2 DC_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 m=1
XMN_DC3 DC_3 DC_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMP_DC3 DC_3 DC_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 m=1
XMN_DC4 CLKDB DC_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 m=1
XMP_DC4 CLKDB DC_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 m=1
XMN_GS_0 SB CLK GS_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GS_0 SB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GS_1 GS_s0 CLKDB GS_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GS_1 SB CLKDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GS_2 GS_s1 CE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GS_2 SB CE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GA_0 ACT SB GA_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GA_0 ACT SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 m=1
XMN_GA_1 GA_s0 ACTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GA_1 ACT ACTB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_GAB_0 ACTB ACT GAB_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GAB_0 ACTB ACT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GAB_1 GAB_s0 X1 GAB_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GAB_1 ACTB X1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GAB_2 GAB_s1 X2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GAB_2 ACTB X2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_DA0 DA_0 ACT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DA0 DA_0 ACT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DA1 DA_1 DA_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DA1 DA_1 DA_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DA2 DA_2 DA_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DA2 DA_2 DA_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DA3 ACTD DA_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DA3 ACTD DA_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GP_0 PCHN ACT GP_s0 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_GP_0 PCHN ACT VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GP_1 GP_s0 ACTD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_GP_1 PCHN ACTD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_PI PCHI PCHN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_PI PCHI PCHN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_PO PCHB PCHN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=2 m=1
XMP_PO PCHB PCHN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=4 m=1
XMN_LH LHOLD PCHN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_LH LHOLD PCHN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_GW_0 WLN ACT GW_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GW_0 WLN ACT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_GW_1 GW_s0 ACTD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GW_1 WLN ACTD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_WO WLEN WLN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=2 m=1
XMP_WO WLEN WLN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=4 m=1
XMN_TG LWE PCHN WE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_TG LWE PCHI WE VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_FB1 FB_p WERB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_FB2 LWE PCHN FB_p VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_FB2 LWE PCHI FB_n VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_FB1 FB_n WERB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_WR1 WERB LWE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_WR1 WERB LWE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_WR2 WER WERB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_WR2 WER WERB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_RPC RBL PCHI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DN DONE RBL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMP_DN DONE RBL VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_G1_0 X1 DONE G1_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMP_G1_0 X1 DONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_G1_1 G1_s0 WERB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMP_G1_1 X1 WERB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 m=1
XMN_DW DW_in DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_DW DW_in DONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_DW0 DW_0 DW_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DW0 DW_0 DW_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_DW1 DW_1 DW_0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DW1 DW_1 DW_0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_DW2 DW_2 DW_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DW2 DW_2 DW_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_DW3 DW_3 DW_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DW3 DW_3 DW_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_DW4 DONEW DW_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DW4 DONEW DW_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_G2_0 X2 DONEW G2_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_G2_0 X2 DONEW VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G2_1 G2_s0 WER G2_s1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_G2_2 G2_s1 DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_G2_2 X2 DONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_G2_1 X2 WER VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_GE_0 SE X1 GE_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=2 m=1
XMP_GE_0 SE X1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=2 m=1
XMN_GE_1 GE_s0 SEQB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=2 m=1
XMP_GE_1 SE SEQB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4.0 nf=2 m=1
XMN_GEB_0 SEQB SE GEB_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_GEB_0 SEQB SE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GEB_1 GEB_s0 CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP_GEB_1 SEQB CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN_GD_0 WDN PCHI GD_s0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GD_0 WDN PCHI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_GD_1 GD_s0 WER VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMP_GD_1 WDN WER VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMN_WD WEN_DRV WDN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMP_WD WEN_DRV WDN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
xrwl ACT DA_1 VDD RWL VDD VSS rowdec_drv
xr0 RWL RBL VDD VDD VSS qccm12t_rep
xr1 RWL RBL VDD VDD VSS qccm12t_rep
xr2 VSS RBL VDD VDD VSS qccm12t_rep
xr3 VSS RBL VDD VDD VSS qccm12t_rep
xr4 VSS RBL VDD VDD VSS qccm12t_rep
xr5 VSS RBL VDD VDD VSS qccm12t_rep
xr6 VSS RBL VDD VDD VSS qccm12t_rep
xr7 VSS RBL VDD VDD VSS qccm12t_rep
xr8 VSS RBL VDD VDD VSS qccm12t_rep
xr9 VSS RBL VDD VDD VSS qccm12t_rep
xr10 VSS RBL VDD VDD VSS qccm12t_rep
xr11 VSS RBL VDD VDD VSS qccm12t_rep
xr12 VSS RBL VDD VDD VSS qccm12t_rep
xr13 VSS RBL VDD VDD VSS qccm12t_rep
xr14 VSS RBL VDD VDD VSS qccm12t_rep
xr15 VSS RBL VDD VDD VSS qccm12t_rep
.ends


* expanding   symbol:  ../../rowdec/xschem/rowdec.sym # of pins=23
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


* expanding   symbol:  ../../header/xschem/header.sym # of pins=5
* INTENDED CIRCUIT CHANGE (2026-12-16, header at L 0.25; why: blocks/header/README.md,
* tests/cases/blocks_before_redraw/CHANGES.md): L 0.15 -> 0.25 (XMRET 0.18), XMHDR W 24 ->
* W 39.6 (nf 12), XMRET W 4 -> 6, XMN_S2 W 1.0 -> 2.0. Topology and names as netlisted before the redraw.
.subckt header SLEEP VDDA VRET VDD VSS
*.PININFO SLEEP:I VDDA:B VRET:B VDD:B VSS:B
XMN_S1 SLB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_S1 SLB SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_S2 HG SLB VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.0 nf=1 m=1
XMP_S2 HG SLB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 nf=1 m=1
XMN_S3 RG HG VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_S3 RG HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMHDR VDDA HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=39.6 nf=12 m=1
XMRET VDDA RG VRET VDD sky130_fd_pr__pfet_01v8 L=0.18 W=6.0 nf=2 m=1
.ends


* expanding   symbol:  ../../array/xschem/array.sym # of pins=50
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10
+ BL11 BL12 BL13 BL14 BL15 BLN0 BLN1 BLN2 BLN3 BLN4 BLN5 BLN6 BLN7 BLN8 BLN9 BLN10 BLN11 BLN12 BLN13 BLN14 BLN15 VDDA VSS
*.PININFO WL0:I WL1:I WL2:I WL3:I WL4:I WL5:I WL6:I WL7:I WL8:I WL9:I WL10:I WL11:I WL12:I WL13:I WL14:I WL15:I BL0:B BL1:B BL2:B
*+ BL3:B BL4:B BL5:B BL6:B BL7:B BL8:B BL9:B BL10:B BL11:B BL12:B BL13:B BL14:B BL15:B BLN0:B BLN1:B BLN2:B BLN3:B BLN4:B BLN5:B BLN6:B
*+ BLN7:B BLN8:B BLN9:B BLN10:B BLN11:B BLN12:B BLN13:B BLN14:B BLN15:B VDDA:B VSS:B
x_r0_c0 WL0 BL0 BLN0 VDDA VSS qccm12t
x_r0_c1 WL0 BL1 BLN1 VDDA VSS qccm12t
x_r0_c2 WL0 BL2 BLN2 VDDA VSS qccm12t
x_r0_c3 WL0 BL3 BLN3 VDDA VSS qccm12t
x_r0_c4 WL0 BL4 BLN4 VDDA VSS qccm12t
x_r0_c5 WL0 BL5 BLN5 VDDA VSS qccm12t
x_r0_c6 WL0 BL6 BLN6 VDDA VSS qccm12t
x_r0_c7 WL0 BL7 BLN7 VDDA VSS qccm12t
x_r0_c8 WL0 BL8 BLN8 VDDA VSS qccm12t
x_r0_c9 WL0 BL9 BLN9 VDDA VSS qccm12t
x_r0_c10 WL0 BL10 BLN10 VDDA VSS qccm12t
x_r0_c11 WL0 BL11 BLN11 VDDA VSS qccm12t
x_r0_c12 WL0 BL12 BLN12 VDDA VSS qccm12t
x_r0_c13 WL0 BL13 BLN13 VDDA VSS qccm12t
x_r0_c14 WL0 BL14 BLN14 VDDA VSS qccm12t
x_r0_c15 WL0 BL15 BLN15 VDDA VSS qccm12t
x_r1_c0 WL1 BL0 BLN0 VDDA VSS qccm12t
x_r1_c1 WL1 BL1 BLN1 VDDA VSS qccm12t
x_r1_c2 WL1 BL2 BLN2 VDDA VSS qccm12t
x_r1_c3 WL1 BL3 BLN3 VDDA VSS qccm12t
x_r1_c4 WL1 BL4 BLN4 VDDA VSS qccm12t
x_r1_c5 WL1 BL5 BLN5 VDDA VSS qccm12t
x_r1_c6 WL1 BL6 BLN6 VDDA VSS qccm12t
x_r1_c7 WL1 BL7 BLN7 VDDA VSS qccm12t
x_r1_c8 WL1 BL8 BLN8 VDDA VSS qccm12t
x_r1_c9 WL1 BL9 BLN9 VDDA VSS qccm12t
x_r1_c10 WL1 BL10 BLN10 VDDA VSS qccm12t
x_r1_c11 WL1 BL11 BLN11 VDDA VSS qccm12t
x_r1_c12 WL1 BL12 BLN12 VDDA VSS qccm12t
x_r1_c13 WL1 BL13 BLN13 VDDA VSS qccm12t
x_r1_c14 WL1 BL14 BLN14 VDDA VSS qccm12t
x_r1_c15 WL1 BL15 BLN15 VDDA VSS qccm12t
x_r2_c0 WL2 BL0 BLN0 VDDA VSS qccm12t
x_r2_c1 WL2 BL1 BLN1 VDDA VSS qccm12t
x_r2_c2 WL2 BL2 BLN2 VDDA VSS qccm12t
x_r2_c3 WL2 BL3 BLN3 VDDA VSS qccm12t
x_r2_c4 WL2 BL4 BLN4 VDDA VSS qccm12t
x_r2_c5 WL2 BL5 BLN5 VDDA VSS qccm12t
x_r2_c6 WL2 BL6 BLN6 VDDA VSS qccm12t
x_r2_c7 WL2 BL7 BLN7 VDDA VSS qccm12t
x_r2_c8 WL2 BL8 BLN8 VDDA VSS qccm12t
x_r2_c9 WL2 BL9 BLN9 VDDA VSS qccm12t
x_r2_c10 WL2 BL10 BLN10 VDDA VSS qccm12t
x_r2_c11 WL2 BL11 BLN11 VDDA VSS qccm12t
x_r2_c12 WL2 BL12 BLN12 VDDA VSS qccm12t
x_r2_c13 WL2 BL13 BLN13 VDDA VSS qccm12t
x_r2_c14 WL2 BL14 BLN14 VDDA VSS qccm12t
x_r2_c15 WL2 BL15 BLN15 VDDA VSS qccm12t
x_r3_c0 WL3 BL0 BLN0 VDDA VSS qccm12t
x_r3_c1 WL3 BL1 BLN1 VDDA VSS qccm12t
x_r3_c2 WL3 BL2 BLN2 VDDA VSS qccm12t
x_r3_c3 WL3 BL3 BLN3 VDDA VSS qccm12t
x_r3_c4 WL3 BL4 BLN4 VDDA VSS qccm12t
x_r3_c5 WL3 BL5 BLN5 VDDA VSS qccm12t
x_r3_c6 WL3 BL6 BLN6 VDDA VSS qccm12t
x_r3_c7 WL3 BL7 BLN7 VDDA VSS qccm12t
x_r3_c8 WL3 BL8 BLN8 VDDA VSS qccm12t
x_r3_c9 WL3 BL9 BLN9 VDDA VSS qccm12t
x_r3_c10 WL3 BL10 BLN10 VDDA VSS qccm12t
x_r3_c11 WL3 BL11 BLN11 VDDA VSS qccm12t
x_r3_c12 WL3 BL12 BLN12 VDDA VSS qccm12t
x_r3_c13 WL3 BL13 BLN13 VDDA VSS qccm12t
x_r3_c14 WL3 BL14 BLN14 VDDA VSS qccm12t
x_r3_c15 WL3 BL15 BLN15 VDDA VSS qccm12t
x_r4_c0 WL4 BL0 BLN0 VDDA VSS qccm12t
x_r4_c1 WL4 BL1 BLN1 VDDA VSS qccm12t
x_r4_c2 WL4 BL2 BLN2 VDDA VSS qccm12t
x_r4_c3 WL4 BL3 BLN3 VDDA VSS qccm12t
x_r4_c4 WL4 BL4 BLN4 VDDA VSS qccm12t
x_r4_c5 WL4 BL5 BLN5 VDDA VSS qccm12t
x_r4_c6 WL4 BL6 BLN6 VDDA VSS qccm12t
x_r4_c7 WL4 BL7 BLN7 VDDA VSS qccm12t
x_r4_c8 WL4 BL8 BLN8 VDDA VSS qccm12t
x_r4_c9 WL4 BL9 BLN9 VDDA VSS qccm12t
x_r4_c10 WL4 BL10 BLN10 VDDA VSS qccm12t
x_r4_c11 WL4 BL11 BLN11 VDDA VSS qccm12t
x_r4_c12 WL4 BL12 BLN12 VDDA VSS qccm12t
x_r4_c13 WL4 BL13 BLN13 VDDA VSS qccm12t
x_r4_c14 WL4 BL14 BLN14 VDDA VSS qccm12t
x_r4_c15 WL4 BL15 BLN15 VDDA VSS qccm12t
x_r5_c0 WL5 BL0 BLN0 VDDA VSS qccm12t
x_r5_c1 WL5 BL1 BLN1 VDDA VSS qccm12t
x_r5_c2 WL5 BL2 BLN2 VDDA VSS qccm12t
x_r5_c3 WL5 BL3 BLN3 VDDA VSS qccm12t
x_r5_c4 WL5 BL4 BLN4 VDDA VSS qccm12t
x_r5_c5 WL5 BL5 BLN5 VDDA VSS qccm12t
x_r5_c6 WL5 BL6 BLN6 VDDA VSS qccm12t
x_r5_c7 WL5 BL7 BLN7 VDDA VSS qccm12t
x_r5_c8 WL5 BL8 BLN8 VDDA VSS qccm12t
x_r5_c9 WL5 BL9 BLN9 VDDA VSS qccm12t
x_r5_c10 WL5 BL10 BLN10 VDDA VSS qccm12t
x_r5_c11 WL5 BL11 BLN11 VDDA VSS qccm12t
x_r5_c12 WL5 BL12 BLN12 VDDA VSS qccm12t
x_r5_c13 WL5 BL13 BLN13 VDDA VSS qccm12t
x_r5_c14 WL5 BL14 BLN14 VDDA VSS qccm12t
x_r5_c15 WL5 BL15 BLN15 VDDA VSS qccm12t
x_r6_c0 WL6 BL0 BLN0 VDDA VSS qccm12t
x_r6_c1 WL6 BL1 BLN1 VDDA VSS qccm12t
x_r6_c2 WL6 BL2 BLN2 VDDA VSS qccm12t
x_r6_c3 WL6 BL3 BLN3 VDDA VSS qccm12t
x_r6_c4 WL6 BL4 BLN4 VDDA VSS qccm12t
x_r6_c5 WL6 BL5 BLN5 VDDA VSS qccm12t
x_r6_c6 WL6 BL6 BLN6 VDDA VSS qccm12t
x_r6_c7 WL6 BL7 BLN7 VDDA VSS qccm12t
x_r6_c8 WL6 BL8 BLN8 VDDA VSS qccm12t
x_r6_c9 WL6 BL9 BLN9 VDDA VSS qccm12t
x_r6_c10 WL6 BL10 BLN10 VDDA VSS qccm12t
x_r6_c11 WL6 BL11 BLN11 VDDA VSS qccm12t
x_r6_c12 WL6 BL12 BLN12 VDDA VSS qccm12t
x_r6_c13 WL6 BL13 BLN13 VDDA VSS qccm12t
x_r6_c14 WL6 BL14 BLN14 VDDA VSS qccm12t
x_r6_c15 WL6 BL15 BLN15 VDDA VSS qccm12t
x_r7_c0 WL7 BL0 BLN0 VDDA VSS qccm12t
x_r7_c1 WL7 BL1 BLN1 VDDA VSS qccm12t
x_r7_c2 WL7 BL2 BLN2 VDDA VSS qccm12t
x_r7_c3 WL7 BL3 BLN3 VDDA VSS qccm12t
x_r7_c4 WL7 BL4 BLN4 VDDA VSS qccm12t
x_r7_c5 WL7 BL5 BLN5 VDDA VSS qccm12t
x_r7_c6 WL7 BL6 BLN6 VDDA VSS qccm12t
x_r7_c7 WL7 BL7 BLN7 VDDA VSS qccm12t
x_r7_c8 WL7 BL8 BLN8 VDDA VSS qccm12t
x_r7_c9 WL7 BL9 BLN9 VDDA VSS qccm12t
x_r7_c10 WL7 BL10 BLN10 VDDA VSS qccm12t
x_r7_c11 WL7 BL11 BLN11 VDDA VSS qccm12t
x_r7_c12 WL7 BL12 BLN12 VDDA VSS qccm12t
x_r7_c13 WL7 BL13 BLN13 VDDA VSS qccm12t
x_r7_c14 WL7 BL14 BLN14 VDDA VSS qccm12t
x_r7_c15 WL7 BL15 BLN15 VDDA VSS qccm12t
x_r8_c0 WL8 BL0 BLN0 VDDA VSS qccm12t
x_r8_c1 WL8 BL1 BLN1 VDDA VSS qccm12t
x_r8_c2 WL8 BL2 BLN2 VDDA VSS qccm12t
x_r8_c3 WL8 BL3 BLN3 VDDA VSS qccm12t
x_r8_c4 WL8 BL4 BLN4 VDDA VSS qccm12t
x_r8_c5 WL8 BL5 BLN5 VDDA VSS qccm12t
x_r8_c6 WL8 BL6 BLN6 VDDA VSS qccm12t
x_r8_c7 WL8 BL7 BLN7 VDDA VSS qccm12t
x_r8_c8 WL8 BL8 BLN8 VDDA VSS qccm12t
x_r8_c9 WL8 BL9 BLN9 VDDA VSS qccm12t
x_r8_c10 WL8 BL10 BLN10 VDDA VSS qccm12t
x_r8_c11 WL8 BL11 BLN11 VDDA VSS qccm12t
x_r8_c12 WL8 BL12 BLN12 VDDA VSS qccm12t
x_r8_c13 WL8 BL13 BLN13 VDDA VSS qccm12t
x_r8_c14 WL8 BL14 BLN14 VDDA VSS qccm12t
x_r8_c15 WL8 BL15 BLN15 VDDA VSS qccm12t
x_r9_c0 WL9 BL0 BLN0 VDDA VSS qccm12t
x_r9_c1 WL9 BL1 BLN1 VDDA VSS qccm12t
x_r9_c2 WL9 BL2 BLN2 VDDA VSS qccm12t
x_r9_c3 WL9 BL3 BLN3 VDDA VSS qccm12t
x_r9_c4 WL9 BL4 BLN4 VDDA VSS qccm12t
x_r9_c5 WL9 BL5 BLN5 VDDA VSS qccm12t
x_r9_c6 WL9 BL6 BLN6 VDDA VSS qccm12t
x_r9_c7 WL9 BL7 BLN7 VDDA VSS qccm12t
x_r9_c8 WL9 BL8 BLN8 VDDA VSS qccm12t
x_r9_c9 WL9 BL9 BLN9 VDDA VSS qccm12t
x_r9_c10 WL9 BL10 BLN10 VDDA VSS qccm12t
x_r9_c11 WL9 BL11 BLN11 VDDA VSS qccm12t
x_r9_c12 WL9 BL12 BLN12 VDDA VSS qccm12t
x_r9_c13 WL9 BL13 BLN13 VDDA VSS qccm12t
x_r9_c14 WL9 BL14 BLN14 VDDA VSS qccm12t
x_r9_c15 WL9 BL15 BLN15 VDDA VSS qccm12t
x_r10_c0 WL10 BL0 BLN0 VDDA VSS qccm12t
x_r10_c1 WL10 BL1 BLN1 VDDA VSS qccm12t
x_r10_c2 WL10 BL2 BLN2 VDDA VSS qccm12t
x_r10_c3 WL10 BL3 BLN3 VDDA VSS qccm12t
x_r10_c4 WL10 BL4 BLN4 VDDA VSS qccm12t
x_r10_c5 WL10 BL5 BLN5 VDDA VSS qccm12t
x_r10_c6 WL10 BL6 BLN6 VDDA VSS qccm12t
x_r10_c7 WL10 BL7 BLN7 VDDA VSS qccm12t
x_r10_c8 WL10 BL8 BLN8 VDDA VSS qccm12t
x_r10_c9 WL10 BL9 BLN9 VDDA VSS qccm12t
x_r10_c10 WL10 BL10 BLN10 VDDA VSS qccm12t
x_r10_c11 WL10 BL11 BLN11 VDDA VSS qccm12t
x_r10_c12 WL10 BL12 BLN12 VDDA VSS qccm12t
x_r10_c13 WL10 BL13 BLN13 VDDA VSS qccm12t
x_r10_c14 WL10 BL14 BLN14 VDDA VSS qccm12t
x_r10_c15 WL10 BL15 BLN15 VDDA VSS qccm12t
x_r11_c0 WL11 BL0 BLN0 VDDA VSS qccm12t
x_r11_c1 WL11 BL1 BLN1 VDDA VSS qccm12t
x_r11_c2 WL11 BL2 BLN2 VDDA VSS qccm12t
x_r11_c3 WL11 BL3 BLN3 VDDA VSS qccm12t
x_r11_c4 WL11 BL4 BLN4 VDDA VSS qccm12t
x_r11_c5 WL11 BL5 BLN5 VDDA VSS qccm12t
x_r11_c6 WL11 BL6 BLN6 VDDA VSS qccm12t
x_r11_c7 WL11 BL7 BLN7 VDDA VSS qccm12t
x_r11_c8 WL11 BL8 BLN8 VDDA VSS qccm12t
x_r11_c9 WL11 BL9 BLN9 VDDA VSS qccm12t
x_r11_c10 WL11 BL10 BLN10 VDDA VSS qccm12t
x_r11_c11 WL11 BL11 BLN11 VDDA VSS qccm12t
x_r11_c12 WL11 BL12 BLN12 VDDA VSS qccm12t
x_r11_c13 WL11 BL13 BLN13 VDDA VSS qccm12t
x_r11_c14 WL11 BL14 BLN14 VDDA VSS qccm12t
x_r11_c15 WL11 BL15 BLN15 VDDA VSS qccm12t
x_r12_c0 WL12 BL0 BLN0 VDDA VSS qccm12t
x_r12_c1 WL12 BL1 BLN1 VDDA VSS qccm12t
x_r12_c2 WL12 BL2 BLN2 VDDA VSS qccm12t
x_r12_c3 WL12 BL3 BLN3 VDDA VSS qccm12t
x_r12_c4 WL12 BL4 BLN4 VDDA VSS qccm12t
x_r12_c5 WL12 BL5 BLN5 VDDA VSS qccm12t
x_r12_c6 WL12 BL6 BLN6 VDDA VSS qccm12t
x_r12_c7 WL12 BL7 BLN7 VDDA VSS qccm12t
x_r12_c8 WL12 BL8 BLN8 VDDA VSS qccm12t
x_r12_c9 WL12 BL9 BLN9 VDDA VSS qccm12t
x_r12_c10 WL12 BL10 BLN10 VDDA VSS qccm12t
x_r12_c11 WL12 BL11 BLN11 VDDA VSS qccm12t
x_r12_c12 WL12 BL12 BLN12 VDDA VSS qccm12t
x_r12_c13 WL12 BL13 BLN13 VDDA VSS qccm12t
x_r12_c14 WL12 BL14 BLN14 VDDA VSS qccm12t
x_r12_c15 WL12 BL15 BLN15 VDDA VSS qccm12t
x_r13_c0 WL13 BL0 BLN0 VDDA VSS qccm12t
x_r13_c1 WL13 BL1 BLN1 VDDA VSS qccm12t
x_r13_c2 WL13 BL2 BLN2 VDDA VSS qccm12t
x_r13_c3 WL13 BL3 BLN3 VDDA VSS qccm12t
x_r13_c4 WL13 BL4 BLN4 VDDA VSS qccm12t
x_r13_c5 WL13 BL5 BLN5 VDDA VSS qccm12t
x_r13_c6 WL13 BL6 BLN6 VDDA VSS qccm12t
x_r13_c7 WL13 BL7 BLN7 VDDA VSS qccm12t
x_r13_c8 WL13 BL8 BLN8 VDDA VSS qccm12t
x_r13_c9 WL13 BL9 BLN9 VDDA VSS qccm12t
x_r13_c10 WL13 BL10 BLN10 VDDA VSS qccm12t
x_r13_c11 WL13 BL11 BLN11 VDDA VSS qccm12t
x_r13_c12 WL13 BL12 BLN12 VDDA VSS qccm12t
x_r13_c13 WL13 BL13 BLN13 VDDA VSS qccm12t
x_r13_c14 WL13 BL14 BLN14 VDDA VSS qccm12t
x_r13_c15 WL13 BL15 BLN15 VDDA VSS qccm12t
x_r14_c0 WL14 BL0 BLN0 VDDA VSS qccm12t
x_r14_c1 WL14 BL1 BLN1 VDDA VSS qccm12t
x_r14_c2 WL14 BL2 BLN2 VDDA VSS qccm12t
x_r14_c3 WL14 BL3 BLN3 VDDA VSS qccm12t
x_r14_c4 WL14 BL4 BLN4 VDDA VSS qccm12t
x_r14_c5 WL14 BL5 BLN5 VDDA VSS qccm12t
x_r14_c6 WL14 BL6 BLN6 VDDA VSS qccm12t
x_r14_c7 WL14 BL7 BLN7 VDDA VSS qccm12t
x_r14_c8 WL14 BL8 BLN8 VDDA VSS qccm12t
x_r14_c9 WL14 BL9 BLN9 VDDA VSS qccm12t
x_r14_c10 WL14 BL10 BLN10 VDDA VSS qccm12t
x_r14_c11 WL14 BL11 BLN11 VDDA VSS qccm12t
x_r14_c12 WL14 BL12 BLN12 VDDA VSS qccm12t
x_r14_c13 WL14 BL13 BLN13 VDDA VSS qccm12t
x_r14_c14 WL14 BL14 BLN14 VDDA VSS qccm12t
x_r14_c15 WL14 BL15 BLN15 VDDA VSS qccm12t
x_r15_c0 WL15 BL0 BLN0 VDDA VSS qccm12t
x_r15_c1 WL15 BL1 BLN1 VDDA VSS qccm12t
x_r15_c2 WL15 BL2 BLN2 VDDA VSS qccm12t
x_r15_c3 WL15 BL3 BLN3 VDDA VSS qccm12t
x_r15_c4 WL15 BL4 BLN4 VDDA VSS qccm12t
x_r15_c5 WL15 BL5 BLN5 VDDA VSS qccm12t
x_r15_c6 WL15 BL6 BLN6 VDDA VSS qccm12t
x_r15_c7 WL15 BL7 BLN7 VDDA VSS qccm12t
x_r15_c8 WL15 BL8 BLN8 VDDA VSS qccm12t
x_r15_c9 WL15 BL9 BLN9 VDDA VSS qccm12t
x_r15_c10 WL15 BL10 BLN10 VDDA VSS qccm12t
x_r15_c11 WL15 BL11 BLN11 VDDA VSS qccm12t
x_r15_c12 WL15 BL12 BLN12 VDDA VSS qccm12t
x_r15_c13 WL15 BL13 BLN13 VDDA VSS qccm12t
x_r15_c14 WL15 BL14 BLN14 VDDA VSS qccm12t
x_r15_c15 WL15 BL15 BLN15 VDDA VSS qccm12t
.ends


* expanding   symbol:  ../../plaquad/xschem/pq_colsel.sym # of pins=8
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


* expanding   symbol:  ../../colpath/xschem/colpath.sym # of pins=15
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


* expanding   symbol:  ../../senseamp/xschem/senseamp.sym # of pins=7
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


* expanding   symbol:  ../../plaquad/xschem/pq_outlat.sym # of pins=5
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


* expanding   symbol:  ../../control/xschem/qccm12t_rep.sym # of pins=5
.subckt qccm12t_rep WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XP1 I1 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN1 I1 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP2 VDD I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 VDD I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP3 I3 VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3 I3 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP4 VDD I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN4 VDD I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN5 BL WL I1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN6 BLN WL VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN7 BL WL I3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN8 BLN WL VDD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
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


* expanding   symbol:  ../../../cells/qccm12t/xschem/qccm12t.sym # of pins=5
.subckt qccm12t WL BL BLN VDD VSS
*.PININFO WL:I BL:B BLN:B VDD:B VSS:B
XP1 I1 I2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN1 I1 I4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP2 I2 I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN2 I2 I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP3 I3 I2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN3 I3 I4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XP4 I4 I3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN4 I4 I1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XN5 BL WL I1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN6 BLN WL I4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN7 BL WL I3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XN8 BLN WL I2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends


* 2026-12-16 added with the periphery gate (blocks/pgate/xschem/pgate.sch)
.subckt pgate SLEEP WLEN WLENG DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 VDDP VDD VSS
*.PININFO SLEEP:I WLEN:I WLENG:O DOUT0:B DOUT1:B DOUT2:B DOUT3:B DOUT4:B DOUT5:B DOUT6:B DOUT7:B VDDP:B VDD:B VSS:B
XMP_SB SB SLEEP VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_SB SB SLEEP VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_HG HG SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2.0 nf=1 m=1
XMN_HG HG SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.0 nf=1 m=1
XMPG VDDP HG VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=320.0 nf=32 m=1
XMP_D0 VPB VDDP VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMP_D1 VPOK VPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_D0 VPB VDDP VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMN_D1 VPOK VPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMP_DL0 VD0 VPOK VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMN_DL0 VD0 VPOK VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMP_DL1 VD1 VD0 VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMN_DL1 VD1 VD0 VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMP_DL2 VD2 VD1 VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMN_DL2 VD2 VD1 VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMP_DL3 VPOKD VD2 VDD VDD sky130_fd_pr__pfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMN_DL3 VPOKD VD2 VSS VSS sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 m=1
XMP_X_0 SLPX VPOKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMP_X_1 SLPX SB VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_X_0 SLPX VPOKD X_s VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_X_1 X_s SB VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMP_XB SLPXB SLPX VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=0.84 nf=1 m=1
XMN_XB SLPXB SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.42 nf=1 m=1
XMC0 DOUT0 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC1 DOUT1 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC2 DOUT2 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC3 DOUT3 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC4 DOUT4 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC5 DOUT5 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC6 DOUT6 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMC7 DOUT7 SLPX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_W_0 WLNG WLEN VDDP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_W_1 WLNG SLPXB VDDP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMP_WG WLENG WLNG VDDP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8.0 nf=2 m=1
XMN_W_0 WLNG WLEN W_s VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_W_1 W_s SLPXB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2.0 nf=1 m=1
XMN_WG WLENG WLNG VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=2 m=1
.ends
