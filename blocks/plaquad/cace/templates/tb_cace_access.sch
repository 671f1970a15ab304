v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {plaquad.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l0 lab=CLK}
C {lab_pin.sym} -100 20 0 0 {name=l1 lab=CE}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=WE}
C {lab_pin.sym} -100 60 0 0 {name=l3 lab=A0}
C {lab_pin.sym} -100 80 0 0 {name=l4 lab=A1}
C {lab_pin.sym} -100 100 0 0 {name=l5 lab=A2}
C {lab_pin.sym} -100 120 0 0 {name=l6 lab=A3}
C {lab_pin.sym} -100 140 0 0 {name=l7 lab=A4}
C {lab_pin.sym} -100 160 0 0 {name=l8 lab=DIN0}
C {lab_pin.sym} -100 180 0 0 {name=l9 lab=DIN1}
C {lab_pin.sym} -100 200 0 0 {name=l10 lab=DIN2}
C {lab_pin.sym} -100 220 0 0 {name=l11 lab=DIN3}
C {lab_pin.sym} -100 240 0 0 {name=l12 lab=DIN4}
C {lab_pin.sym} -100 260 0 0 {name=l13 lab=DIN5}
C {lab_pin.sym} -100 280 0 0 {name=l14 lab=DIN6}
C {lab_pin.sym} -100 300 0 0 {name=l15 lab=DIN7}
C {lab_pin.sym} -100 320 0 0 {name=l16 lab=SLEEP}
C {lab_pin.sym} 100 0 2 0 {name=l17 lab=DOUT0}
C {lab_pin.sym} 100 20 2 0 {name=l18 lab=DOUT1}
C {lab_pin.sym} 100 40 2 0 {name=l19 lab=DOUT2}
C {lab_pin.sym} 100 60 2 0 {name=l20 lab=DOUT3}
C {lab_pin.sym} 100 80 2 0 {name=l21 lab=DOUT4}
C {lab_pin.sym} 100 100 2 0 {name=l22 lab=DOUT5}
C {lab_pin.sym} 100 120 2 0 {name=l23 lab=DOUT6}
C {lab_pin.sym} 100 140 2 0 {name=l24 lab=DOUT7}
C {lab_pin.sym} -40 -40 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 0 -40 0 0 {name=l26 lab=VRET}
C {lab_pin.sym} -40 420 0 0 {name=l27 lab=VSS}
C {code_shown.sym} 300 -300 0 0 {name=s1 only_toplevel=false value="* DUT: the CACE netlist of the macro with its transistors on the shared size-class models
* (plaquad/flow/models.py) and their model file, written by plaquad_cace.share_dut
.include CACE\{DUT_path\}.CACE\{corner\}_shared.spice
.temp CACE\{temperature\}
.options method=gear klu
Vdd VDD 0 CACE\{vdd\}
Vss VSS 0 0
Vret VRET 0 CACE\{vret\}
Vsleep SLEEP 0 0
Vce CE 0 CACE\{vdd\}
Vclk CLK 0 PWL(0 0 2n 0 2.05n CACE\{vdd\} 5n CACE\{vdd\} 5.05n 0 8n 0 8.05n CACE\{vdd\} 11n CACE\{vdd\} 11.05n 0)
Vwe WE 0 PWL(0 CACE\{vdd\} 7n CACE\{vdd\} 7.05n 0)
Va0 A0 0 CACE\{vdd\}
Va1 A1 0 CACE\{vdd\}
Va2 A2 0 CACE\{vdd\}
Va3 A3 0 CACE\{vdd\}
Va4 A4 0 CACE\{vdd\}
Vdin0 DIN0 0 CACE\{vdd\}
Vdin1 DIN1 0 0
Vdin2 DIN2 0 CACE\{vdd\}
Vdin3 DIN3 0 0
Vdin4 DIN4 0 CACE\{vdd\}
Vdin5 DIN5 0 0
Vdin6 DIN6 0 CACE\{vdd\}
Vdin7 DIN7 0 0
Cdout0 DOUT0 0 15f
Cdout1 DOUT1 0 15f
Cdout2 DOUT2 0 15f
Cdout3 DOUT3 0 15f
Cdout4 DOUT4 0 15f
Cdout5 DOUT5 0 15f
Cdout6 DOUT6 0 15f
Cdout7 DOUT7 0 15f
* ---- bench wire load (added by plaquad/benches/bench_macro.py to this copy only) ----
Cw_bl0 x1.bl0 0 1.9280e-14
Cw_bln0 x1.bln0 0 2.1456e-14
Cw_bl1 x1.bl1 0 1.9280e-14
Cw_bln1 x1.bln1 0 2.1456e-14
Cw_bl2 x1.bl2 0 1.9280e-14
Cw_bln2 x1.bln2 0 2.1456e-14
Cw_bl3 x1.bl3 0 1.9280e-14
Cw_bln3 x1.bln3 0 2.1456e-14
Cw_bl4 x1.bl4 0 1.9280e-14
Cw_bln4 x1.bln4 0 2.1456e-14
Cw_bl5 x1.bl5 0 1.9280e-14
Cw_bln5 x1.bln5 0 2.1456e-14
Cw_bl6 x1.bl6 0 1.9280e-14
Cw_bln6 x1.bln6 0 2.1456e-14
Cw_bl7 x1.bl7 0 1.9280e-14
Cw_bln7 x1.bln7 0 2.1456e-14
Cw_bl8 x1.bl8 0 1.9280e-14
Cw_bln8 x1.bln8 0 2.1456e-14
Cw_bl9 x1.bl9 0 1.9280e-14
Cw_bln9 x1.bln9 0 2.1456e-14
Cw_bl10 x1.bl10 0 1.9280e-14
Cw_bln10 x1.bln10 0 2.1456e-14
Cw_bl11 x1.bl11 0 1.9280e-14
Cw_bln11 x1.bln11 0 2.1456e-14
Cw_bl12 x1.bl12 0 1.9280e-14
Cw_bln12 x1.bln12 0 2.1456e-14
Cw_bl13 x1.bl13 0 1.9280e-14
Cw_bln13 x1.bln13 0 2.1456e-14
Cw_bl14 x1.bl14 0 1.9280e-14
Cw_bln14 x1.bln14 0 2.1456e-14
Cw_bl15 x1.bl15 0 1.9280e-14
Cw_bln15 x1.bln15 0 2.1456e-14
Cw_wl0 x1.wl0 0 2.4896e-14
Cw_wl1 x1.wl1 0 2.4896e-14
Cw_wl2 x1.wl2 0 2.4896e-14
Cw_wl3 x1.wl3 0 2.4896e-14
Cw_wl4 x1.wl4 0 2.4896e-14
Cw_wl5 x1.wl5 0 2.4896e-14
Cw_wl6 x1.wl6 0 2.4896e-14
Cw_wl7 x1.wl7 0 2.4896e-14
Cw_wl8 x1.wl8 0 2.4896e-14
Cw_wl9 x1.wl9 0 2.4896e-14
Cw_wl10 x1.wl10 0 2.4896e-14
Cw_wl11 x1.wl11 0 2.4896e-14
Cw_wl12 x1.wl12 0 2.4896e-14
Cw_wl13 x1.wl13 0 2.4896e-14
Cw_wl14 x1.wl14 0 2.4896e-14
Cw_wl15 x1.wl15 0 2.4896e-14
Cw_rbl x1.rbl 0 1.9280e-14
Cw_vdda x1.vdda 0 6.0390e-13
Cw_pchb x1.pchb 0 2.2080e-14
Cw_se x1.se 0 2.2080e-14
Cw_wen_drv x1.wen_drv 0 2.2080e-14
Cw_rselb0 x1.rselb0 0 2.2080e-14
Cw_rselb1 x1.rselb1 0 2.2080e-14
Cw_wsel0 x1.wsel0 0 2.2080e-14
Cw_wsel1 x1.wsel1 0 2.2080e-14
Cw_lhold x1.lhold 0 2.2080e-14
Cw_lg x1.lg 0 2.2080e-14
Cw_lgb x1.lgb 0 2.2080e-14
Cw_sain0 x1.sain0 0 2e-15
Cw_sainb0 x1.sainb0 0 2e-15
Cw_sain1 x1.sain1 0 2e-15
Cw_sainb1 x1.sainb1 0 2e-15
Cw_sain2 x1.sain2 0 2e-15
Cw_sainb2 x1.sainb2 0 2e-15
Cw_sain3 x1.sain3 0 2e-15
Cw_sainb3 x1.sainb3 0 2e-15
Cw_sain4 x1.sain4 0 2e-15
Cw_sainb4 x1.sainb4 0 2e-15
Cw_sain5 x1.sain5 0 2e-15
Cw_sainb5 x1.sainb5 0 2e-15
Cw_sain6 x1.sain6 0 2e-15
Cw_sainb6 x1.sainb6 0 2e-15
Cw_sain7 x1.sain7 0 2e-15
Cw_sainb7 x1.sainb7 0 2e-15
.ic v(x1.xarr.x_r15_c1.i1)=0 v(x1.xarr.x_r15_c1.i2)=CACE\{vdd\} v(x1.xarr.x_r15_c1.i3)=0 v(x1.xarr.x_r15_c1.i4)=CACE\{vdd\} v(x1.xol0.q)=0 v(x1.xol0.qb)=CACE\{vdd\}
.ic v(x1.xarr.x_r15_c3.i1)=CACE\{vdd\} v(x1.xarr.x_r15_c3.i2)=0 v(x1.xarr.x_r15_c3.i3)=CACE\{vdd\} v(x1.xarr.x_r15_c3.i4)=0 v(x1.xol1.q)=CACE\{vdd\} v(x1.xol1.qb)=0
.ic v(x1.xarr.x_r15_c5.i1)=0 v(x1.xarr.x_r15_c5.i2)=CACE\{vdd\} v(x1.xarr.x_r15_c5.i3)=0 v(x1.xarr.x_r15_c5.i4)=CACE\{vdd\} v(x1.xol2.q)=0 v(x1.xol2.qb)=CACE\{vdd\}
.ic v(x1.xarr.x_r15_c7.i1)=CACE\{vdd\} v(x1.xarr.x_r15_c7.i2)=0 v(x1.xarr.x_r15_c7.i3)=CACE\{vdd\} v(x1.xarr.x_r15_c7.i4)=0 v(x1.xol3.q)=CACE\{vdd\} v(x1.xol3.qb)=0
.ic v(x1.xarr.x_r15_c9.i1)=0 v(x1.xarr.x_r15_c9.i2)=CACE\{vdd\} v(x1.xarr.x_r15_c9.i3)=0 v(x1.xarr.x_r15_c9.i4)=CACE\{vdd\} v(x1.xol4.q)=0 v(x1.xol4.qb)=CACE\{vdd\}
.ic v(x1.xarr.x_r15_c11.i1)=CACE\{vdd\} v(x1.xarr.x_r15_c11.i2)=0 v(x1.xarr.x_r15_c11.i3)=CACE\{vdd\} v(x1.xarr.x_r15_c11.i4)=0 v(x1.xol5.q)=CACE\{vdd\} v(x1.xol5.qb)=0
.ic v(x1.xarr.x_r15_c13.i1)=0 v(x1.xarr.x_r15_c13.i2)=CACE\{vdd\} v(x1.xarr.x_r15_c13.i3)=0 v(x1.xarr.x_r15_c13.i4)=CACE\{vdd\} v(x1.xol6.q)=0 v(x1.xol6.qb)=CACE\{vdd\}
.ic v(x1.xarr.x_r15_c15.i1)=CACE\{vdd\} v(x1.xarr.x_r15_c15.i2)=0 v(x1.xarr.x_r15_c15.i3)=CACE\{vdd\} v(x1.xarr.x_r15_c15.i4)=0 v(x1.xol7.q)=CACE\{vdd\} v(x1.xol7.qb)=0
.ic v(x1.xctl.act)=0 v(x1.xctl.actb)=CACE\{vdd\} v(x1.xctl.sb)=CACE\{vdd\} v(x1.xctl.actd)=0 v(x1.xctl.pchn)=CACE\{vdd\} v(x1.xctl.pchi)=0
.ic v(x1.xctl.wln)=CACE\{vdd\} v(x1.xctl.lwe)=0 v(x1.xctl.werb)=CACE\{vdd\} v(x1.xctl.wer)=0 v(x1.xctl.done)=0 v(x1.xctl.x1)=CACE\{vdd\}
.ic v(x1.xctl.x2)=CACE\{vdd\} v(x1.xctl.donew)=0 v(x1.xctl.seqb)=CACE\{vdd\} v(x1.xctl.rwl)=0 v(x1.xctl.wdn)=CACE\{vdd\} v(x1.xctl.clkdb)=CACE\{vdd\}
.ic v(x1.xarr.x_r0_c0.i1)=0 v(x1.xarr.x_r0_c1.i1)=0 v(x1.xarr.x_r0_c2.i1)=0 v(x1.xarr.x_r0_c3.i1)=0 v(x1.xarr.x_r0_c4.i1)=0 v(x1.xarr.x_r0_c5.i1)=0
.ic v(x1.xarr.x_r0_c6.i1)=0 v(x1.xarr.x_r0_c7.i1)=0 v(x1.xarr.x_r0_c8.i1)=0 v(x1.xarr.x_r0_c9.i1)=0 v(x1.xarr.x_r0_c10.i1)=0 v(x1.xarr.x_r0_c11.i1)=0
.ic v(x1.xarr.x_r0_c12.i1)=0 v(x1.xarr.x_r0_c13.i1)=0 v(x1.xarr.x_r0_c14.i1)=0 v(x1.xarr.x_r0_c15.i1)=0 v(x1.xarr.x_r1_c0.i1)=0 v(x1.xarr.x_r1_c1.i1)=0
.ic v(x1.xarr.x_r1_c2.i1)=0 v(x1.xarr.x_r1_c3.i1)=0 v(x1.xarr.x_r1_c4.i1)=0 v(x1.xarr.x_r1_c5.i1)=0 v(x1.xarr.x_r1_c6.i1)=0 v(x1.xarr.x_r1_c7.i1)=0
.ic v(x1.xarr.x_r1_c8.i1)=0 v(x1.xarr.x_r1_c9.i1)=0 v(x1.xarr.x_r1_c10.i1)=0 v(x1.xarr.x_r1_c11.i1)=0 v(x1.xarr.x_r1_c12.i1)=0 v(x1.xarr.x_r1_c13.i1)=0
.ic v(x1.xarr.x_r1_c14.i1)=0 v(x1.xarr.x_r1_c15.i1)=0 v(x1.xarr.x_r2_c0.i1)=0 v(x1.xarr.x_r2_c1.i1)=0 v(x1.xarr.x_r2_c2.i1)=0 v(x1.xarr.x_r2_c3.i1)=0
.ic v(x1.xarr.x_r2_c4.i1)=0 v(x1.xarr.x_r2_c5.i1)=0 v(x1.xarr.x_r2_c6.i1)=0 v(x1.xarr.x_r2_c7.i1)=0 v(x1.xarr.x_r2_c8.i1)=0 v(x1.xarr.x_r2_c9.i1)=0
.ic v(x1.xarr.x_r2_c10.i1)=0 v(x1.xarr.x_r2_c11.i1)=0 v(x1.xarr.x_r2_c12.i1)=0 v(x1.xarr.x_r2_c13.i1)=0 v(x1.xarr.x_r2_c14.i1)=0 v(x1.xarr.x_r2_c15.i1)=0
.ic v(x1.xarr.x_r3_c0.i1)=0 v(x1.xarr.x_r3_c1.i1)=0 v(x1.xarr.x_r3_c2.i1)=0 v(x1.xarr.x_r3_c3.i1)=0 v(x1.xarr.x_r3_c4.i1)=0 v(x1.xarr.x_r3_c5.i1)=0
.ic v(x1.xarr.x_r3_c6.i1)=0 v(x1.xarr.x_r3_c7.i1)=0 v(x1.xarr.x_r3_c8.i1)=0 v(x1.xarr.x_r3_c9.i1)=0 v(x1.xarr.x_r3_c10.i1)=0 v(x1.xarr.x_r3_c11.i1)=0
.ic v(x1.xarr.x_r3_c12.i1)=0 v(x1.xarr.x_r3_c13.i1)=0 v(x1.xarr.x_r3_c14.i1)=0 v(x1.xarr.x_r3_c15.i1)=0 v(x1.xarr.x_r4_c0.i1)=0 v(x1.xarr.x_r4_c1.i1)=0
.ic v(x1.xarr.x_r4_c2.i1)=0 v(x1.xarr.x_r4_c3.i1)=0 v(x1.xarr.x_r4_c4.i1)=0 v(x1.xarr.x_r4_c5.i1)=0 v(x1.xarr.x_r4_c6.i1)=0 v(x1.xarr.x_r4_c7.i1)=0
.ic v(x1.xarr.x_r4_c8.i1)=0 v(x1.xarr.x_r4_c9.i1)=0 v(x1.xarr.x_r4_c10.i1)=0 v(x1.xarr.x_r4_c11.i1)=0 v(x1.xarr.x_r4_c12.i1)=0 v(x1.xarr.x_r4_c13.i1)=0
.ic v(x1.xarr.x_r4_c14.i1)=0 v(x1.xarr.x_r4_c15.i1)=0 v(x1.xarr.x_r5_c0.i1)=0 v(x1.xarr.x_r5_c1.i1)=0 v(x1.xarr.x_r5_c2.i1)=0 v(x1.xarr.x_r5_c3.i1)=0
.ic v(x1.xarr.x_r5_c4.i1)=0 v(x1.xarr.x_r5_c5.i1)=0 v(x1.xarr.x_r5_c6.i1)=0 v(x1.xarr.x_r5_c7.i1)=0 v(x1.xarr.x_r5_c8.i1)=0 v(x1.xarr.x_r5_c9.i1)=0
.ic v(x1.xarr.x_r5_c10.i1)=0 v(x1.xarr.x_r5_c11.i1)=0 v(x1.xarr.x_r5_c12.i1)=0 v(x1.xarr.x_r5_c13.i1)=0 v(x1.xarr.x_r5_c14.i1)=0 v(x1.xarr.x_r5_c15.i1)=0
.ic v(x1.xarr.x_r6_c0.i1)=0 v(x1.xarr.x_r6_c1.i1)=0 v(x1.xarr.x_r6_c2.i1)=0 v(x1.xarr.x_r6_c3.i1)=0 v(x1.xarr.x_r6_c4.i1)=0 v(x1.xarr.x_r6_c5.i1)=0
.ic v(x1.xarr.x_r6_c6.i1)=0 v(x1.xarr.x_r6_c7.i1)=0 v(x1.xarr.x_r6_c8.i1)=0 v(x1.xarr.x_r6_c9.i1)=0 v(x1.xarr.x_r6_c10.i1)=0 v(x1.xarr.x_r6_c11.i1)=0
.ic v(x1.xarr.x_r6_c12.i1)=0 v(x1.xarr.x_r6_c13.i1)=0 v(x1.xarr.x_r6_c14.i1)=0 v(x1.xarr.x_r6_c15.i1)=0 v(x1.xarr.x_r7_c0.i1)=0 v(x1.xarr.x_r7_c1.i1)=0
.ic v(x1.xarr.x_r7_c2.i1)=0 v(x1.xarr.x_r7_c3.i1)=0 v(x1.xarr.x_r7_c4.i1)=0 v(x1.xarr.x_r7_c5.i1)=0 v(x1.xarr.x_r7_c6.i1)=0 v(x1.xarr.x_r7_c7.i1)=0
.ic v(x1.xarr.x_r7_c8.i1)=0 v(x1.xarr.x_r7_c9.i1)=0 v(x1.xarr.x_r7_c10.i1)=0 v(x1.xarr.x_r7_c11.i1)=0 v(x1.xarr.x_r7_c12.i1)=0 v(x1.xarr.x_r7_c13.i1)=0
.ic v(x1.xarr.x_r7_c14.i1)=0 v(x1.xarr.x_r7_c15.i1)=0 v(x1.xarr.x_r8_c0.i1)=0 v(x1.xarr.x_r8_c1.i1)=0 v(x1.xarr.x_r8_c2.i1)=0 v(x1.xarr.x_r8_c3.i1)=0
.ic v(x1.xarr.x_r8_c4.i1)=0 v(x1.xarr.x_r8_c5.i1)=0 v(x1.xarr.x_r8_c6.i1)=0 v(x1.xarr.x_r8_c7.i1)=0 v(x1.xarr.x_r8_c8.i1)=0 v(x1.xarr.x_r8_c9.i1)=0
.ic v(x1.xarr.x_r8_c10.i1)=0 v(x1.xarr.x_r8_c11.i1)=0 v(x1.xarr.x_r8_c12.i1)=0 v(x1.xarr.x_r8_c13.i1)=0 v(x1.xarr.x_r8_c14.i1)=0 v(x1.xarr.x_r8_c15.i1)=0
.ic v(x1.xarr.x_r9_c0.i1)=0 v(x1.xarr.x_r9_c1.i1)=0 v(x1.xarr.x_r9_c2.i1)=0 v(x1.xarr.x_r9_c3.i1)=0 v(x1.xarr.x_r9_c4.i1)=0 v(x1.xarr.x_r9_c5.i1)=0
.ic v(x1.xarr.x_r9_c6.i1)=0 v(x1.xarr.x_r9_c7.i1)=0 v(x1.xarr.x_r9_c8.i1)=0 v(x1.xarr.x_r9_c9.i1)=0 v(x1.xarr.x_r9_c10.i1)=0 v(x1.xarr.x_r9_c11.i1)=0
.ic v(x1.xarr.x_r9_c12.i1)=0 v(x1.xarr.x_r9_c13.i1)=0 v(x1.xarr.x_r9_c14.i1)=0 v(x1.xarr.x_r9_c15.i1)=0 v(x1.xarr.x_r10_c0.i1)=0 v(x1.xarr.x_r10_c1.i1)=0
.ic v(x1.xarr.x_r10_c2.i1)=0 v(x1.xarr.x_r10_c3.i1)=0 v(x1.xarr.x_r10_c4.i1)=0 v(x1.xarr.x_r10_c5.i1)=0 v(x1.xarr.x_r10_c6.i1)=0 v(x1.xarr.x_r10_c7.i1)=0
.ic v(x1.xarr.x_r10_c8.i1)=0 v(x1.xarr.x_r10_c9.i1)=0 v(x1.xarr.x_r10_c10.i1)=0 v(x1.xarr.x_r10_c11.i1)=0 v(x1.xarr.x_r10_c12.i1)=0 v(x1.xarr.x_r10_c13.i1)=0
.ic v(x1.xarr.x_r10_c14.i1)=0 v(x1.xarr.x_r10_c15.i1)=0 v(x1.xarr.x_r11_c0.i1)=0 v(x1.xarr.x_r11_c1.i1)=0 v(x1.xarr.x_r11_c2.i1)=0 v(x1.xarr.x_r11_c3.i1)=0
.ic v(x1.xarr.x_r11_c4.i1)=0 v(x1.xarr.x_r11_c5.i1)=0 v(x1.xarr.x_r11_c6.i1)=0 v(x1.xarr.x_r11_c7.i1)=0 v(x1.xarr.x_r11_c8.i1)=0 v(x1.xarr.x_r11_c9.i1)=0
.ic v(x1.xarr.x_r11_c10.i1)=0 v(x1.xarr.x_r11_c11.i1)=0 v(x1.xarr.x_r11_c12.i1)=0 v(x1.xarr.x_r11_c13.i1)=0 v(x1.xarr.x_r11_c14.i1)=0 v(x1.xarr.x_r11_c15.i1)=0
.ic v(x1.xarr.x_r12_c0.i1)=0 v(x1.xarr.x_r12_c1.i1)=0 v(x1.xarr.x_r12_c2.i1)=0 v(x1.xarr.x_r12_c3.i1)=0 v(x1.xarr.x_r12_c4.i1)=0 v(x1.xarr.x_r12_c5.i1)=0
.ic v(x1.xarr.x_r12_c6.i1)=0 v(x1.xarr.x_r12_c7.i1)=0 v(x1.xarr.x_r12_c8.i1)=0 v(x1.xarr.x_r12_c9.i1)=0 v(x1.xarr.x_r12_c10.i1)=0 v(x1.xarr.x_r12_c11.i1)=0
.ic v(x1.xarr.x_r12_c12.i1)=0 v(x1.xarr.x_r12_c13.i1)=0 v(x1.xarr.x_r12_c14.i1)=0 v(x1.xarr.x_r12_c15.i1)=0 v(x1.xarr.x_r13_c0.i1)=0 v(x1.xarr.x_r13_c1.i1)=0
.ic v(x1.xarr.x_r13_c2.i1)=0 v(x1.xarr.x_r13_c3.i1)=0 v(x1.xarr.x_r13_c4.i1)=0 v(x1.xarr.x_r13_c5.i1)=0 v(x1.xarr.x_r13_c6.i1)=0 v(x1.xarr.x_r13_c7.i1)=0
.ic v(x1.xarr.x_r13_c8.i1)=0 v(x1.xarr.x_r13_c9.i1)=0 v(x1.xarr.x_r13_c10.i1)=0 v(x1.xarr.x_r13_c11.i1)=0 v(x1.xarr.x_r13_c12.i1)=0 v(x1.xarr.x_r13_c13.i1)=0
.ic v(x1.xarr.x_r13_c14.i1)=0 v(x1.xarr.x_r13_c15.i1)=0 v(x1.xarr.x_r14_c0.i1)=0 v(x1.xarr.x_r14_c1.i1)=0 v(x1.xarr.x_r14_c2.i1)=0 v(x1.xarr.x_r14_c3.i1)=0
.ic v(x1.xarr.x_r14_c4.i1)=0 v(x1.xarr.x_r14_c5.i1)=0 v(x1.xarr.x_r14_c6.i1)=0 v(x1.xarr.x_r14_c7.i1)=0 v(x1.xarr.x_r14_c8.i1)=0 v(x1.xarr.x_r14_c9.i1)=0
.ic v(x1.xarr.x_r14_c10.i1)=0 v(x1.xarr.x_r14_c11.i1)=0 v(x1.xarr.x_r14_c12.i1)=0 v(x1.xarr.x_r14_c13.i1)=0 v(x1.xarr.x_r14_c14.i1)=0 v(x1.xarr.x_r14_c15.i1)=0
.ic v(x1.xarr.x_r15_c0.i1)=0 v(x1.xarr.x_r15_c2.i1)=0 v(x1.xarr.x_r15_c4.i1)=0 v(x1.xarr.x_r15_c6.i1)=0 v(x1.xarr.x_r15_c8.i1)=0 v(x1.xarr.x_r15_c10.i1)=0
.ic v(x1.xarr.x_r15_c12.i1)=0 v(x1.xarr.x_r15_c14.i1)=0
.control
tran 10p 14n 0 200p
let twl1 = 0
let twl2 = 0
meas tran twl1 when v(x1.wl15)='CACE\{vdd\}/2' rise=1
meas tran twl2 when v(x1.wl15)='CACE\{vdd\}/2' rise=2
let w0i1 = 1
meas tran w0i1 when v(x1.xarr.x_r15_c1.i1)='0.9*CACE\{vdd\}' rise=1 td=2n
let w0i2 = 1
meas tran w0i2 when v(x1.xarr.x_r15_c1.i2)='0.1*CACE\{vdd\}' fall=1 td=2n
let w0i3 = 1
meas tran w0i3 when v(x1.xarr.x_r15_c1.i3)='0.9*CACE\{vdd\}' rise=1 td=2n
let w0i4 = 1
meas tran w0i4 when v(x1.xarr.x_r15_c1.i4)='0.1*CACE\{vdd\}' fall=1 td=2n
let w1i1 = 1
meas tran w1i1 when v(x1.xarr.x_r15_c3.i1)='0.1*CACE\{vdd\}' fall=1 td=2n
let w1i2 = 1
meas tran w1i2 when v(x1.xarr.x_r15_c3.i2)='0.9*CACE\{vdd\}' rise=1 td=2n
let w1i3 = 1
meas tran w1i3 when v(x1.xarr.x_r15_c3.i3)='0.1*CACE\{vdd\}' fall=1 td=2n
let w1i4 = 1
meas tran w1i4 when v(x1.xarr.x_r15_c3.i4)='0.9*CACE\{vdd\}' rise=1 td=2n
let w2i1 = 1
meas tran w2i1 when v(x1.xarr.x_r15_c5.i1)='0.9*CACE\{vdd\}' rise=1 td=2n
let w2i2 = 1
meas tran w2i2 when v(x1.xarr.x_r15_c5.i2)='0.1*CACE\{vdd\}' fall=1 td=2n
let w2i3 = 1
meas tran w2i3 when v(x1.xarr.x_r15_c5.i3)='0.9*CACE\{vdd\}' rise=1 td=2n
let w2i4 = 1
meas tran w2i4 when v(x1.xarr.x_r15_c5.i4)='0.1*CACE\{vdd\}' fall=1 td=2n
let w3i1 = 1
meas tran w3i1 when v(x1.xarr.x_r15_c7.i1)='0.1*CACE\{vdd\}' fall=1 td=2n
let w3i2 = 1
meas tran w3i2 when v(x1.xarr.x_r15_c7.i2)='0.9*CACE\{vdd\}' rise=1 td=2n
let w3i3 = 1
meas tran w3i3 when v(x1.xarr.x_r15_c7.i3)='0.1*CACE\{vdd\}' fall=1 td=2n
let w3i4 = 1
meas tran w3i4 when v(x1.xarr.x_r15_c7.i4)='0.9*CACE\{vdd\}' rise=1 td=2n
let w4i1 = 1
meas tran w4i1 when v(x1.xarr.x_r15_c9.i1)='0.9*CACE\{vdd\}' rise=1 td=2n
let w4i2 = 1
meas tran w4i2 when v(x1.xarr.x_r15_c9.i2)='0.1*CACE\{vdd\}' fall=1 td=2n
let w4i3 = 1
meas tran w4i3 when v(x1.xarr.x_r15_c9.i3)='0.9*CACE\{vdd\}' rise=1 td=2n
let w4i4 = 1
meas tran w4i4 when v(x1.xarr.x_r15_c9.i4)='0.1*CACE\{vdd\}' fall=1 td=2n
let w5i1 = 1
meas tran w5i1 when v(x1.xarr.x_r15_c11.i1)='0.1*CACE\{vdd\}' fall=1 td=2n
let w5i2 = 1
meas tran w5i2 when v(x1.xarr.x_r15_c11.i2)='0.9*CACE\{vdd\}' rise=1 td=2n
let w5i3 = 1
meas tran w5i3 when v(x1.xarr.x_r15_c11.i3)='0.1*CACE\{vdd\}' fall=1 td=2n
let w5i4 = 1
meas tran w5i4 when v(x1.xarr.x_r15_c11.i4)='0.9*CACE\{vdd\}' rise=1 td=2n
let w6i1 = 1
meas tran w6i1 when v(x1.xarr.x_r15_c13.i1)='0.9*CACE\{vdd\}' rise=1 td=2n
let w6i2 = 1
meas tran w6i2 when v(x1.xarr.x_r15_c13.i2)='0.1*CACE\{vdd\}' fall=1 td=2n
let w6i3 = 1
meas tran w6i3 when v(x1.xarr.x_r15_c13.i3)='0.9*CACE\{vdd\}' rise=1 td=2n
let w6i4 = 1
meas tran w6i4 when v(x1.xarr.x_r15_c13.i4)='0.1*CACE\{vdd\}' fall=1 td=2n
let w7i1 = 1
meas tran w7i1 when v(x1.xarr.x_r15_c15.i1)='0.1*CACE\{vdd\}' fall=1 td=2n
let w7i2 = 1
meas tran w7i2 when v(x1.xarr.x_r15_c15.i2)='0.9*CACE\{vdd\}' rise=1 td=2n
let w7i3 = 1
meas tran w7i3 when v(x1.xarr.x_r15_c15.i3)='0.1*CACE\{vdd\}' fall=1 td=2n
let w7i4 = 1
meas tran w7i4 when v(x1.xarr.x_r15_c15.i4)='0.9*CACE\{vdd\}' rise=1 td=2n
let dq0 = v(x1.saq0) - v(x1.saqb0)
let db0 = v(x1.bl1) - v(x1.bln1)
let r0 = 1
meas tran r0 when dq0='0.9*CACE\{vdd\}' rise=1 td=8n
let s0 = -1
meas tran s0 find db0 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d0 find v(DOUT0) at=13.9n
let dq1 = v(x1.saqb1) - v(x1.saq1)
let db1 = v(x1.bln3) - v(x1.bl3)
let r1 = 1
meas tran r1 when dq1='0.9*CACE\{vdd\}' rise=1 td=8n
let s1 = -1
meas tran s1 find db1 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d1 find v(DOUT1) at=13.9n
let dq2 = v(x1.saq2) - v(x1.saqb2)
let db2 = v(x1.bl5) - v(x1.bln5)
let r2 = 1
meas tran r2 when dq2='0.9*CACE\{vdd\}' rise=1 td=8n
let s2 = -1
meas tran s2 find db2 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d2 find v(DOUT2) at=13.9n
let dq3 = v(x1.saqb3) - v(x1.saq3)
let db3 = v(x1.bln7) - v(x1.bl7)
let r3 = 1
meas tran r3 when dq3='0.9*CACE\{vdd\}' rise=1 td=8n
let s3 = -1
meas tran s3 find db3 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d3 find v(DOUT3) at=13.9n
let dq4 = v(x1.saq4) - v(x1.saqb4)
let db4 = v(x1.bl9) - v(x1.bln9)
let r4 = 1
meas tran r4 when dq4='0.9*CACE\{vdd\}' rise=1 td=8n
let s4 = -1
meas tran s4 find db4 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d4 find v(DOUT4) at=13.9n
let dq5 = v(x1.saqb5) - v(x1.saq5)
let db5 = v(x1.bln11) - v(x1.bl11)
let r5 = 1
meas tran r5 when dq5='0.9*CACE\{vdd\}' rise=1 td=8n
let s5 = -1
meas tran s5 find db5 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d5 find v(DOUT5) at=13.9n
let dq6 = v(x1.saq6) - v(x1.saqb6)
let db6 = v(x1.bl13) - v(x1.bln13)
let r6 = 1
meas tran r6 when dq6='0.9*CACE\{vdd\}' rise=1 td=8n
let s6 = -1
meas tran s6 find db6 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d6 find v(DOUT6) at=13.9n
let dq7 = v(x1.saqb7) - v(x1.saq7)
let db7 = v(x1.bln15) - v(x1.bl15)
let r7 = 1
meas tran r7 when dq7='0.9*CACE\{vdd\}' rise=1 td=8n
let s7 = -1
meas tran s7 find db7 when v(x1.se)='CACE\{vdd\}/2' rise=1 td=8n
meas tran d7 find v(DOUT7) at=13.9n
let wlast = w0i1
if w0i2 gt wlast
  let wlast = w0i2
end
if w0i3 gt wlast
  let wlast = w0i3
end
if w0i4 gt wlast
  let wlast = w0i4
end
if w1i1 gt wlast
  let wlast = w1i1
end
if w1i2 gt wlast
  let wlast = w1i2
end
if w1i3 gt wlast
  let wlast = w1i3
end
if w1i4 gt wlast
  let wlast = w1i4
end
if w2i1 gt wlast
  let wlast = w2i1
end
if w2i2 gt wlast
  let wlast = w2i2
end
if w2i3 gt wlast
  let wlast = w2i3
end
if w2i4 gt wlast
  let wlast = w2i4
end
if w3i1 gt wlast
  let wlast = w3i1
end
if w3i2 gt wlast
  let wlast = w3i2
end
if w3i3 gt wlast
  let wlast = w3i3
end
if w3i4 gt wlast
  let wlast = w3i4
end
if w4i1 gt wlast
  let wlast = w4i1
end
if w4i2 gt wlast
  let wlast = w4i2
end
if w4i3 gt wlast
  let wlast = w4i3
end
if w4i4 gt wlast
  let wlast = w4i4
end
if w5i1 gt wlast
  let wlast = w5i1
end
if w5i2 gt wlast
  let wlast = w5i2
end
if w5i3 gt wlast
  let wlast = w5i3
end
if w5i4 gt wlast
  let wlast = w5i4
end
if w6i1 gt wlast
  let wlast = w6i1
end
if w6i2 gt wlast
  let wlast = w6i2
end
if w6i3 gt wlast
  let wlast = w6i3
end
if w6i4 gt wlast
  let wlast = w6i4
end
if w7i1 gt wlast
  let wlast = w7i1
end
if w7i2 gt wlast
  let wlast = w7i2
end
if w7i3 gt wlast
  let wlast = w7i3
end
if w7i4 gt wlast
  let wlast = w7i4
end
let rlast = r0
if r1 gt rlast
  let rlast = r1
end
if r2 gt rlast
  let rlast = r2
end
if r3 gt rlast
  let rlast = r3
end
if r4 gt rlast
  let rlast = r4
end
if r5 gt rlast
  let rlast = r5
end
if r6 gt rlast
  let rlast = r6
end
if r7 gt rlast
  let rlast = r7
end
let swing = s0
if s1 lt swing
  let swing = s1
end
if s2 lt swing
  let swing = s2
end
if s3 lt swing
  let swing = s3
end
if s4 lt swing
  let swing = s4
end
if s5 lt swing
  let swing = s5
end
if s6 lt swing
  let swing = s6
end
if s7 lt swing
  let swing = s7
end
let wt = wlast - twl1
let ra = rlast - twl2
let wrong = 0
if d0 lt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d1 gt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d2 lt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d3 gt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d4 lt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d5 gt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d6 lt CACE\{vdd\}/2
  let wrong = wrong + 1
end
if d7 gt CACE\{vdd\}/2
  let wrong = wrong + 1
end
* SI units in the data file (CACE scales to the spec units)
echo $&ra $&wt $&swing $&wrong > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
