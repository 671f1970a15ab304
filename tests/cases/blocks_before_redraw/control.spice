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

