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
