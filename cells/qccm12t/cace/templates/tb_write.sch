v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_write: write 0 on column A (BL pulled), write 1 on column B (BLN pulled); 16 cells + wire per bitline; write driver = mux nfet + driver nfet on the low line, the high line held by its 1 um pfet (hold_high=1) or left floating (hold_high=0)} 0 -300 0 0 0.3 0.3 {}
C {qccm12t.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 100.0 0.0 2 0 {name=l4 lab=BLA}
C {lab_pin.sym} 100.0 20.0 2 0 {name=l5 lab=BLNA}
C {lab_pin.sym} 100.0 40.0 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 100.0 60.0 2 0 {name=l7 lab=0}
C {qccm12t.sym} 260 0 0 0 {name=xb}
C {lab_pin.sym} 160.0 0.0 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 360.0 0.0 2 0 {name=l10 lab=BLB}
C {lab_pin.sym} 360.0 20.0 2 0 {name=l11 lab=BLNB}
C {lab_pin.sym} 360.0 40.0 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 360.0 60.0 2 0 {name=l13 lab=0}
C {vsource.sym} 520 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 520 -30 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 30 2 0 {name=l16 lab=0}
C {vsource.sym} 780 0 0 0 {name=Vwl value="pwl(0 0 \{tw\} 0 \{tw+trf\} \{vdd\} \{tw+twl\} \{vdd\} \{tw+twl+trf\} 0)" savecurrent=false}
C {lab_pin.sym} 780 -30 2 0 {name=l18 lab=WL}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=0}
C {vsource.sym} 1040 0 0 0 {name=Vpch value="pwl(0 0 \{tw\} 0 \{tw+trf\} \{vdd\} \{tw+twl+0.2e-9\} \{vdd\} \{tw+twl+0.2e-9+trf\} 0)" savecurrent=false}
C {lab_pin.sym} 1040 -30 2 0 {name=l21 lab=PCHB}
C {lab_pin.sym} 1040 30 2 0 {name=l22 lab=0}
C {vsource.sym} 1300 0 0 0 {name=Vwen value="pwl(0 0 \{tw\} 0 \{tw+trf\} \{vdd\} \{tw+twl+0.2e-9\} \{vdd\} \{tw+twl+0.2e-9+trf\} 0)" savecurrent=false}
C {lab_pin.sym} 1300 -30 2 0 {name=l24 lab=WEN}
C {lab_pin.sym} 1300 30 2 0 {name=l25 lab=0}
C {bsource.sym} 1560 0 0 0 {name=Bhold VAR=V FUNC="v(PCHB)*(1 - \{hold_high\})" m=1}
C {lab_pin.sym} 1560 -30 2 0 {name=l27 lab=PCHH}
C {lab_pin.sym} 1560 30 2 0 {name=l28 lab=0}
C {qccm12t.sym} 0 520 0 0 {name=xda[14:0]}
C {lab_pin.sym} -100.0 520.0 0 0 {name=l30 lab=0}
C {lab_pin.sym} 100.0 520.0 2 0 {name=l31 lab=BLA}
C {lab_pin.sym} 100.0 540.0 2 0 {name=l32 lab=BLNA}
C {lab_pin.sym} 100.0 560.0 2 0 {name=l33 lab=VDD}
C {lab_pin.sym} 100.0 580.0 2 0 {name=l34 lab=0}
C {capa.sym} 260 520 0 0 {name=CwA m=1 value=\{cwire\}}
C {lab_pin.sym} 260 490 2 0 {name=l36 lab=BLA}
C {lab_pin.sym} 260 550 2 0 {name=l37 lab=0}
C {capa.sym} 520 520 0 0 {name=CwnA m=1 value=\{cwire\}}
C {lab_pin.sym} 520 490 2 0 {name=l39 lab=BLNA}
C {lab_pin.sym} 520 550 2 0 {name=l40 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 520 0 0 {name=PpA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 550 2 0 {name=l42 lab=BLA}
C {lab_pin.sym} 760 520 0 0 {name=l43 lab=PCHB}
C {lab_pin.sym} 800 490 2 0 {name=l44 lab=VDD}
C {lab_pin.sym} 800 520 2 0 {name=l45 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 520 0 0 {name=PpnA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 550 2 0 {name=l47 lab=BLNA}
C {lab_pin.sym} 1020 520 0 0 {name=l48 lab=PCHH}
C {lab_pin.sym} 1060 490 2 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1060 520 2 0 {name=l50 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=NmA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 2 0 {name=l52 lab=BLA}
C {lab_pin.sym} -20 780 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 20 810 2 0 {name=l54 lab=WMA}
C {lab_pin.sym} 20 780 2 0 {name=l55 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 260 780 0 0 {name=NdA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 750 2 0 {name=l57 lab=WMA}
C {lab_pin.sym} 240 780 0 0 {name=l58 lab=WEN}
C {lab_pin.sym} 280 810 2 0 {name=l59 lab=0}
C {lab_pin.sym} 280 780 2 0 {name=l60 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 780 0 0 {name=NmnA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 2 0 {name=l62 lab=BLNA}
C {lab_pin.sym} 500 780 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 540 810 2 0 {name=l64 lab=WMnA}
C {lab_pin.sym} 540 780 2 0 {name=l65 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 780 780 0 0 {name=NdnA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 750 2 0 {name=l67 lab=WMnA}
C {lab_pin.sym} 760 780 0 0 {name=l68 lab=0}
C {lab_pin.sym} 800 810 2 0 {name=l69 lab=0}
C {lab_pin.sym} 800 780 2 0 {name=l70 lab=0}
C {qccm12t.sym} 0 1040 0 0 {name=xdb[14:0]}
C {lab_pin.sym} -100.0 1040.0 0 0 {name=l72 lab=0}
C {lab_pin.sym} 100.0 1040.0 2 0 {name=l73 lab=BLB}
C {lab_pin.sym} 100.0 1060.0 2 0 {name=l74 lab=BLNB}
C {lab_pin.sym} 100.0 1080.0 2 0 {name=l75 lab=VDD}
C {lab_pin.sym} 100.0 1100.0 2 0 {name=l76 lab=0}
C {capa.sym} 260 1040 0 0 {name=CwB m=1 value=\{cwire\}}
C {lab_pin.sym} 260 1010 2 0 {name=l78 lab=BLB}
C {lab_pin.sym} 260 1070 2 0 {name=l79 lab=0}
C {capa.sym} 520 1040 0 0 {name=CwnB m=1 value=\{cwire\}}
C {lab_pin.sym} 520 1010 2 0 {name=l81 lab=BLNB}
C {lab_pin.sym} 520 1070 2 0 {name=l82 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 1040 0 0 {name=PpB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1070 2 0 {name=l84 lab=BLB}
C {lab_pin.sym} 760 1040 0 0 {name=l85 lab=PCHH}
C {lab_pin.sym} 800 1010 2 0 {name=l86 lab=VDD}
C {lab_pin.sym} 800 1040 2 0 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1040 0 0 {name=PpnB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1070 2 0 {name=l89 lab=BLNB}
C {lab_pin.sym} 1020 1040 0 0 {name=l90 lab=PCHB}
C {lab_pin.sym} 1060 1010 2 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 1040 2 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=NmB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 2 0 {name=l94 lab=BLB}
C {lab_pin.sym} -20 1300 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1330 2 0 {name=l96 lab=WMB}
C {lab_pin.sym} 20 1300 2 0 {name=l97 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 260 1300 0 0 {name=NdB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 1270 2 0 {name=l99 lab=WMB}
C {lab_pin.sym} 240 1300 0 0 {name=l100 lab=0}
C {lab_pin.sym} 280 1330 2 0 {name=l101 lab=0}
C {lab_pin.sym} 280 1300 2 0 {name=l102 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 520 1300 0 0 {name=NmnB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1270 2 0 {name=l104 lab=BLNB}
C {lab_pin.sym} 500 1300 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 540 1330 2 0 {name=l106 lab=WMnB}
C {lab_pin.sym} 540 1300 2 0 {name=l107 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 780 1300 0 0 {name=NdnB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 1270 2 0 {name=l109 lab=WMnB}
C {lab_pin.sym} 760 1300 0 0 {name=l110 lab=WEN}
C {lab_pin.sym} 800 1330 2 0 {name=l111 lab=0}
C {lab_pin.sym} 800 1300 2 0 {name=l112 lab=0}
C {code_shown.sym} 0 -700 0 0 {name=SETUP only_toplevel=true value="* written by plaquad/benches/bench_cell.py (draw_cace)
* kit section CACE\{corner\}: the switches and files nfet_01v8 / pfet_01v8 read
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_fet_CACE\{corner\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_res_nom.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_cap_nom.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_global.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/models_fet.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.options method=gear
.param vdd=CACE\{vdd\}
.csparam vdd=\{vdd\}
.param tw=1e-09
.csparam tw=\{tw\}
.param trf=5e-11
.csparam trf=\{trf\}
.param twl=2e-09
.csparam twl=\{twl\}
.param cwire=8e-15
.csparam cwire=\{cwire\}
.param hold_high=1
.csparam hold_high=\{hold_high\}
.param tstop=4.5e-09
.csparam tstop=\{tstop\}
.ic v(xa.I1)=CACE\{vdd\} v(xa.I2)=0 v(xa.I3)=CACE\{vdd\} v(xa.I4)=0 v(xb.I1)=0 v(xb.I2)=CACE\{vdd\}
.ic v(xb.I3)=0 v(xb.I4)=CACE\{vdd\} v(xda[14].I1)=0 v(xda[14].I2)=CACE\{vdd\} v(xda[14].I3)=0 v(xda[14].I4)=CACE\{vdd\}
.ic v(xda[13].I1)=CACE\{vdd\} v(xda[13].I2)=0 v(xda[13].I3)=CACE\{vdd\} v(xda[13].I4)=0 v(xda[12].I1)=0 v(xda[12].I2)=CACE\{vdd\}
.ic v(xda[12].I3)=0 v(xda[12].I4)=CACE\{vdd\} v(xda[11].I1)=CACE\{vdd\} v(xda[11].I2)=0 v(xda[11].I3)=CACE\{vdd\} v(xda[11].I4)=0
.ic v(xda[10].I1)=0 v(xda[10].I2)=CACE\{vdd\} v(xda[10].I3)=0 v(xda[10].I4)=CACE\{vdd\} v(xda[9].I1)=CACE\{vdd\} v(xda[9].I2)=0
.ic v(xda[9].I3)=CACE\{vdd\} v(xda[9].I4)=0 v(xda[8].I1)=0 v(xda[8].I2)=CACE\{vdd\} v(xda[8].I3)=0 v(xda[8].I4)=CACE\{vdd\}
.ic v(xda[7].I1)=CACE\{vdd\} v(xda[7].I2)=0 v(xda[7].I3)=CACE\{vdd\} v(xda[7].I4)=0 v(xda[6].I1)=0 v(xda[6].I2)=CACE\{vdd\}
.ic v(xda[6].I3)=0 v(xda[6].I4)=CACE\{vdd\} v(xda[5].I1)=CACE\{vdd\} v(xda[5].I2)=0 v(xda[5].I3)=CACE\{vdd\} v(xda[5].I4)=0
.ic v(xda[4].I1)=0 v(xda[4].I2)=CACE\{vdd\} v(xda[4].I3)=0 v(xda[4].I4)=CACE\{vdd\} v(xda[3].I1)=CACE\{vdd\} v(xda[3].I2)=0
.ic v(xda[3].I3)=CACE\{vdd\} v(xda[3].I4)=0 v(xda[2].I1)=0 v(xda[2].I2)=CACE\{vdd\} v(xda[2].I3)=0 v(xda[2].I4)=CACE\{vdd\}
.ic v(xda[1].I1)=CACE\{vdd\} v(xda[1].I2)=0 v(xda[1].I3)=CACE\{vdd\} v(xda[1].I4)=0 v(xda[0].I1)=0 v(xda[0].I2)=CACE\{vdd\}
.ic v(xda[0].I3)=0 v(xda[0].I4)=CACE\{vdd\} v(xdb[14].I1)=CACE\{vdd\} v(xdb[14].I2)=0 v(xdb[14].I3)=CACE\{vdd\} v(xdb[14].I4)=0
.ic v(xdb[13].I1)=0 v(xdb[13].I2)=CACE\{vdd\} v(xdb[13].I3)=0 v(xdb[13].I4)=CACE\{vdd\} v(xdb[12].I1)=CACE\{vdd\} v(xdb[12].I2)=0
.ic v(xdb[12].I3)=CACE\{vdd\} v(xdb[12].I4)=0 v(xdb[11].I1)=0 v(xdb[11].I2)=CACE\{vdd\} v(xdb[11].I3)=0 v(xdb[11].I4)=CACE\{vdd\}
.ic v(xdb[10].I1)=CACE\{vdd\} v(xdb[10].I2)=0 v(xdb[10].I3)=CACE\{vdd\} v(xdb[10].I4)=0 v(xdb[9].I1)=0 v(xdb[9].I2)=CACE\{vdd\}
.ic v(xdb[9].I3)=0 v(xdb[9].I4)=CACE\{vdd\} v(xdb[8].I1)=CACE\{vdd\} v(xdb[8].I2)=0 v(xdb[8].I3)=CACE\{vdd\} v(xdb[8].I4)=0
.ic v(xdb[7].I1)=0 v(xdb[7].I2)=CACE\{vdd\} v(xdb[7].I3)=0 v(xdb[7].I4)=CACE\{vdd\} v(xdb[6].I1)=CACE\{vdd\} v(xdb[6].I2)=0
.ic v(xdb[6].I3)=CACE\{vdd\} v(xdb[6].I4)=0 v(xdb[5].I1)=0 v(xdb[5].I2)=CACE\{vdd\} v(xdb[5].I3)=0 v(xdb[5].I4)=CACE\{vdd\}
.ic v(xdb[4].I1)=CACE\{vdd\} v(xdb[4].I2)=0 v(xdb[4].I3)=CACE\{vdd\} v(xdb[4].I4)=0 v(xdb[3].I1)=0 v(xdb[3].I2)=CACE\{vdd\}
.ic v(xdb[3].I3)=0 v(xdb[3].I4)=CACE\{vdd\} v(xdb[2].I1)=CACE\{vdd\} v(xdb[2].I2)=0 v(xdb[2].I3)=CACE\{vdd\} v(xdb[2].I4)=0
.ic v(xdb[1].I1)=0 v(xdb[1].I2)=CACE\{vdd\} v(xdb[1].I3)=0 v(xdb[1].I4)=CACE\{vdd\} v(xdb[0].I1)=CACE\{vdd\} v(xdb[0].I2)=0
.ic v(xdb[0].I3)=CACE\{vdd\} v(xdb[0].I4)=0
"}
C {code_shown.sym} 900 -1400 0 0 {name=CONTROL only_toplevel=true value=".control
let vhalf = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
tran 2p $&tstop
meas tran twl when v(WL)=$&vhalf rise=1
* column A: cell xa holds 1 (I1=I3=1), BL pulled low -> writes 0
meas tran a1 when v(xa.I1)=$&vlo fall=1
meas tran a3 when v(xa.I3)=$&vlo fall=1
meas tran a2 when v(xa.I2)=$&vhi rise=1
meas tran a4 when v(xa.I4)=$&vhi rise=1
meas tran ha1 when v(xa.I1)=$&vhalf fall=1
meas tran ha3 when v(xa.I3)=$&vhalf fall=1
meas tran ha2 when v(xa.I2)=$&vhalf rise=1
meas tran ha4 when v(xa.I4)=$&vhalf rise=1
* column B: cell xb holds 0, BLN pulled low -> writes 1
meas tran b1 when v(xb.I1)=$&vhi rise=1
meas tran b3 when v(xb.I3)=$&vhi rise=1
meas tran b2 when v(xb.I2)=$&vlo fall=1
meas tran b4 when v(xb.I4)=$&vlo fall=1
meas tran hb1 when v(xb.I1)=$&vhalf rise=1
meas tran hb3 when v(xb.I3)=$&vhalf rise=1
meas tran hb2 when v(xb.I2)=$&vhalf fall=1
meas tran hb4 when v(xb.I4)=$&vhalf fall=1
meas tran blmin min v(BLA)
let tfin = tstop - 10p
meas tran fa1 find v(xa.I1) at=$&tfin
meas tran fa2 find v(xa.I2) at=$&tfin
meas tran fa3 find v(xa.I3) at=$&tfin
meas tran fa4 find v(xa.I4) at=$&tfin
meas tran fb1 find v(xb.I1) at=$&tfin
meas tran fb2 find v(xb.I2) at=$&tfin
meas tran fb3 find v(xb.I3) at=$&tfin
meas tran fb4 find v(xb.I4) at=$&tfin
echo RESULT twl $&twl
echo RESULT a1 $&a1
echo RESULT a2 $&a2
echo RESULT a3 $&a3
echo RESULT a4 $&a4
echo RESULT ha1 $&ha1
echo RESULT ha2 $&ha2
echo RESULT ha3 $&ha3
echo RESULT ha4 $&ha4
echo RESULT b1 $&b1
echo RESULT b2 $&b2
echo RESULT b3 $&b3
echo RESULT b4 $&b4
echo RESULT hb1 $&hb1
echo RESULT hb2 $&hb2
echo RESULT hb3 $&hb3
echo RESULT hb4 $&hb4
echo RESULT blmin $&blmin
echo RESULT fa1 $&fa1
echo RESULT fa2 $&fa2
echo RESULT fa3 $&fa3
echo RESULT fa4 $&fa4
echo RESULT fb1 $&fb1
echo RESULT fb2 $&fb2
echo RESULT fb3 $&fb3
echo RESULT fb4 $&fb4
let vh = vdd/2
let okf = (fa1 lt vh) and (fa2 gt vh) and (fa3 lt vh) and (fa4 gt vh) and (fb1 gt vh) and (fb2 lt vh) and (fb3 gt vh) and (fb4 lt vh)
compose tall values $&a1 $&a2 $&a3 $&a4 $&b1 $&b2 $&b3 $&b4
let wt = vecmax(tall) - twl
if okf lt 0.5
  let wt = 1
end
echo $&wt > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
