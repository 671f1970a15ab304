v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_leak: 16x16 = 256 cells (checkerboard data) with WL low and bitlines at the supply; single cells x0 (holds 0) and x1 (holds 1) on their own supplies} 0 -300 0 0 0.3 0.3 {}
C {qccm12t.sym} 0 0 0 0 {name=xarr[255:0]}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=0}
C {lab_pin.sym} 100.0 0.0 2 0 {name=l4 lab=BLA}
C {lab_pin.sym} 100.0 20.0 2 0 {name=l5 lab=BLNA}
C {lab_pin.sym} 100.0 40.0 2 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 100.0 60.0 2 0 {name=l7 lab=0}
C {qccm12t.sym} 260 0 0 0 {name=x0}
C {lab_pin.sym} 160.0 0.0 0 0 {name=l9 lab=0}
C {lab_pin.sym} 360.0 0.0 2 0 {name=l10 lab=BL0}
C {lab_pin.sym} 360.0 20.0 2 0 {name=l11 lab=BLN0}
C {lab_pin.sym} 360.0 40.0 2 0 {name=l12 lab=VDD0}
C {lab_pin.sym} 360.0 60.0 2 0 {name=l13 lab=0}
C {qccm12t.sym} 520 0 0 0 {name=x1}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l15 lab=0}
C {lab_pin.sym} 620.0 0.0 2 0 {name=l16 lab=BL1}
C {lab_pin.sym} 620.0 20.0 2 0 {name=l17 lab=BLN1}
C {lab_pin.sym} 620.0 40.0 2 0 {name=l18 lab=VDD1}
C {lab_pin.sym} 620.0 60.0 2 0 {name=l19 lab=0}
C {vsource.sym} 0 260 0 0 {name=Vdda value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 230 2 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 0 290 2 0 {name=l22 lab=0}
C {vsource.sym} 260 260 0 0 {name=Vbla value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 260 230 2 0 {name=l24 lab=BLA}
C {lab_pin.sym} 260 290 2 0 {name=l25 lab=0}
C {vsource.sym} 520 260 0 0 {name=Vblna value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 520 230 2 0 {name=l27 lab=BLNA}
C {lab_pin.sym} 520 290 2 0 {name=l28 lab=0}
C {vsource.sym} 780 260 0 0 {name=Vdd0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 230 2 0 {name=l30 lab=VDD0}
C {lab_pin.sym} 780 290 2 0 {name=l31 lab=0}
C {vsource.sym} 1040 260 0 0 {name=Vbl0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1040 230 2 0 {name=l33 lab=BL0}
C {lab_pin.sym} 1040 290 2 0 {name=l34 lab=0}
C {vsource.sym} 1300 260 0 0 {name=Vbln0 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1300 230 2 0 {name=l36 lab=BLN0}
C {lab_pin.sym} 1300 290 2 0 {name=l37 lab=0}
C {vsource.sym} 1560 260 0 0 {name=Vdd1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1560 230 2 0 {name=l39 lab=VDD1}
C {lab_pin.sym} 1560 290 2 0 {name=l40 lab=0}
C {vsource.sym} 1820 260 0 0 {name=Vbl1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1820 230 2 0 {name=l42 lab=BL1}
C {lab_pin.sym} 1820 290 2 0 {name=l43 lab=0}
C {vsource.sym} 2080 260 0 0 {name=Vbln1 value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 2080 230 2 0 {name=l45 lab=BLN1}
C {lab_pin.sym} 2080 290 2 0 {name=l46 lab=0}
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
.options gmin=1e-15 abstol=1e-15
.param vdd=CACE\{vdd\}
.csparam vdd=\{vdd\}
.param domc=0
.csparam domc=\{domc\}
.param seed=0
.csparam seed=\{seed\}
.ic v(xarr[255].I1)=0 v(xarr[255].I2)=CACE\{vdd\} v(xarr[255].I3)=0 v(xarr[255].I4)=CACE\{vdd\} v(xarr[254].I1)=CACE\{vdd\} v(xarr[254].I2)=0
.ic v(xarr[254].I3)=CACE\{vdd\} v(xarr[254].I4)=0 v(xarr[253].I1)=0 v(xarr[253].I2)=CACE\{vdd\} v(xarr[253].I3)=0 v(xarr[253].I4)=CACE\{vdd\}
.ic v(xarr[252].I1)=CACE\{vdd\} v(xarr[252].I2)=0 v(xarr[252].I3)=CACE\{vdd\} v(xarr[252].I4)=0 v(xarr[251].I1)=0 v(xarr[251].I2)=CACE\{vdd\}
.ic v(xarr[251].I3)=0 v(xarr[251].I4)=CACE\{vdd\} v(xarr[250].I1)=CACE\{vdd\} v(xarr[250].I2)=0 v(xarr[250].I3)=CACE\{vdd\} v(xarr[250].I4)=0
.ic v(xarr[249].I1)=0 v(xarr[249].I2)=CACE\{vdd\} v(xarr[249].I3)=0 v(xarr[249].I4)=CACE\{vdd\} v(xarr[248].I1)=CACE\{vdd\} v(xarr[248].I2)=0
.ic v(xarr[248].I3)=CACE\{vdd\} v(xarr[248].I4)=0 v(xarr[247].I1)=0 v(xarr[247].I2)=CACE\{vdd\} v(xarr[247].I3)=0 v(xarr[247].I4)=CACE\{vdd\}
.ic v(xarr[246].I1)=CACE\{vdd\} v(xarr[246].I2)=0 v(xarr[246].I3)=CACE\{vdd\} v(xarr[246].I4)=0 v(xarr[245].I1)=0 v(xarr[245].I2)=CACE\{vdd\}
.ic v(xarr[245].I3)=0 v(xarr[245].I4)=CACE\{vdd\} v(xarr[244].I1)=CACE\{vdd\} v(xarr[244].I2)=0 v(xarr[244].I3)=CACE\{vdd\} v(xarr[244].I4)=0
.ic v(xarr[243].I1)=0 v(xarr[243].I2)=CACE\{vdd\} v(xarr[243].I3)=0 v(xarr[243].I4)=CACE\{vdd\} v(xarr[242].I1)=CACE\{vdd\} v(xarr[242].I2)=0
.ic v(xarr[242].I3)=CACE\{vdd\} v(xarr[242].I4)=0 v(xarr[241].I1)=0 v(xarr[241].I2)=CACE\{vdd\} v(xarr[241].I3)=0 v(xarr[241].I4)=CACE\{vdd\}
.ic v(xarr[240].I1)=CACE\{vdd\} v(xarr[240].I2)=0 v(xarr[240].I3)=CACE\{vdd\} v(xarr[240].I4)=0 v(xarr[239].I1)=CACE\{vdd\} v(xarr[239].I2)=0
.ic v(xarr[239].I3)=CACE\{vdd\} v(xarr[239].I4)=0 v(xarr[238].I1)=0 v(xarr[238].I2)=CACE\{vdd\} v(xarr[238].I3)=0 v(xarr[238].I4)=CACE\{vdd\}
.ic v(xarr[237].I1)=CACE\{vdd\} v(xarr[237].I2)=0 v(xarr[237].I3)=CACE\{vdd\} v(xarr[237].I4)=0 v(xarr[236].I1)=0 v(xarr[236].I2)=CACE\{vdd\}
.ic v(xarr[236].I3)=0 v(xarr[236].I4)=CACE\{vdd\} v(xarr[235].I1)=CACE\{vdd\} v(xarr[235].I2)=0 v(xarr[235].I3)=CACE\{vdd\} v(xarr[235].I4)=0
.ic v(xarr[234].I1)=0 v(xarr[234].I2)=CACE\{vdd\} v(xarr[234].I3)=0 v(xarr[234].I4)=CACE\{vdd\} v(xarr[233].I1)=CACE\{vdd\} v(xarr[233].I2)=0
.ic v(xarr[233].I3)=CACE\{vdd\} v(xarr[233].I4)=0 v(xarr[232].I1)=0 v(xarr[232].I2)=CACE\{vdd\} v(xarr[232].I3)=0 v(xarr[232].I4)=CACE\{vdd\}
.ic v(xarr[231].I1)=CACE\{vdd\} v(xarr[231].I2)=0 v(xarr[231].I3)=CACE\{vdd\} v(xarr[231].I4)=0 v(xarr[230].I1)=0 v(xarr[230].I2)=CACE\{vdd\}
.ic v(xarr[230].I3)=0 v(xarr[230].I4)=CACE\{vdd\} v(xarr[229].I1)=CACE\{vdd\} v(xarr[229].I2)=0 v(xarr[229].I3)=CACE\{vdd\} v(xarr[229].I4)=0
.ic v(xarr[228].I1)=0 v(xarr[228].I2)=CACE\{vdd\} v(xarr[228].I3)=0 v(xarr[228].I4)=CACE\{vdd\} v(xarr[227].I1)=CACE\{vdd\} v(xarr[227].I2)=0
.ic v(xarr[227].I3)=CACE\{vdd\} v(xarr[227].I4)=0 v(xarr[226].I1)=0 v(xarr[226].I2)=CACE\{vdd\} v(xarr[226].I3)=0 v(xarr[226].I4)=CACE\{vdd\}
.ic v(xarr[225].I1)=CACE\{vdd\} v(xarr[225].I2)=0 v(xarr[225].I3)=CACE\{vdd\} v(xarr[225].I4)=0 v(xarr[224].I1)=0 v(xarr[224].I2)=CACE\{vdd\}
.ic v(xarr[224].I3)=0 v(xarr[224].I4)=CACE\{vdd\} v(xarr[223].I1)=0 v(xarr[223].I2)=CACE\{vdd\} v(xarr[223].I3)=0 v(xarr[223].I4)=CACE\{vdd\}
.ic v(xarr[222].I1)=CACE\{vdd\} v(xarr[222].I2)=0 v(xarr[222].I3)=CACE\{vdd\} v(xarr[222].I4)=0 v(xarr[221].I1)=0 v(xarr[221].I2)=CACE\{vdd\}
.ic v(xarr[221].I3)=0 v(xarr[221].I4)=CACE\{vdd\} v(xarr[220].I1)=CACE\{vdd\} v(xarr[220].I2)=0 v(xarr[220].I3)=CACE\{vdd\} v(xarr[220].I4)=0
.ic v(xarr[219].I1)=0 v(xarr[219].I2)=CACE\{vdd\} v(xarr[219].I3)=0 v(xarr[219].I4)=CACE\{vdd\} v(xarr[218].I1)=CACE\{vdd\} v(xarr[218].I2)=0
.ic v(xarr[218].I3)=CACE\{vdd\} v(xarr[218].I4)=0 v(xarr[217].I1)=0 v(xarr[217].I2)=CACE\{vdd\} v(xarr[217].I3)=0 v(xarr[217].I4)=CACE\{vdd\}
.ic v(xarr[216].I1)=CACE\{vdd\} v(xarr[216].I2)=0 v(xarr[216].I3)=CACE\{vdd\} v(xarr[216].I4)=0 v(xarr[215].I1)=0 v(xarr[215].I2)=CACE\{vdd\}
.ic v(xarr[215].I3)=0 v(xarr[215].I4)=CACE\{vdd\} v(xarr[214].I1)=CACE\{vdd\} v(xarr[214].I2)=0 v(xarr[214].I3)=CACE\{vdd\} v(xarr[214].I4)=0
.ic v(xarr[213].I1)=0 v(xarr[213].I2)=CACE\{vdd\} v(xarr[213].I3)=0 v(xarr[213].I4)=CACE\{vdd\} v(xarr[212].I1)=CACE\{vdd\} v(xarr[212].I2)=0
.ic v(xarr[212].I3)=CACE\{vdd\} v(xarr[212].I4)=0 v(xarr[211].I1)=0 v(xarr[211].I2)=CACE\{vdd\} v(xarr[211].I3)=0 v(xarr[211].I4)=CACE\{vdd\}
.ic v(xarr[210].I1)=CACE\{vdd\} v(xarr[210].I2)=0 v(xarr[210].I3)=CACE\{vdd\} v(xarr[210].I4)=0 v(xarr[209].I1)=0 v(xarr[209].I2)=CACE\{vdd\}
.ic v(xarr[209].I3)=0 v(xarr[209].I4)=CACE\{vdd\} v(xarr[208].I1)=CACE\{vdd\} v(xarr[208].I2)=0 v(xarr[208].I3)=CACE\{vdd\} v(xarr[208].I4)=0
.ic v(xarr[207].I1)=CACE\{vdd\} v(xarr[207].I2)=0 v(xarr[207].I3)=CACE\{vdd\} v(xarr[207].I4)=0 v(xarr[206].I1)=0 v(xarr[206].I2)=CACE\{vdd\}
.ic v(xarr[206].I3)=0 v(xarr[206].I4)=CACE\{vdd\} v(xarr[205].I1)=CACE\{vdd\} v(xarr[205].I2)=0 v(xarr[205].I3)=CACE\{vdd\} v(xarr[205].I4)=0
.ic v(xarr[204].I1)=0 v(xarr[204].I2)=CACE\{vdd\} v(xarr[204].I3)=0 v(xarr[204].I4)=CACE\{vdd\} v(xarr[203].I1)=CACE\{vdd\} v(xarr[203].I2)=0
.ic v(xarr[203].I3)=CACE\{vdd\} v(xarr[203].I4)=0 v(xarr[202].I1)=0 v(xarr[202].I2)=CACE\{vdd\} v(xarr[202].I3)=0 v(xarr[202].I4)=CACE\{vdd\}
.ic v(xarr[201].I1)=CACE\{vdd\} v(xarr[201].I2)=0 v(xarr[201].I3)=CACE\{vdd\} v(xarr[201].I4)=0 v(xarr[200].I1)=0 v(xarr[200].I2)=CACE\{vdd\}
.ic v(xarr[200].I3)=0 v(xarr[200].I4)=CACE\{vdd\} v(xarr[199].I1)=CACE\{vdd\} v(xarr[199].I2)=0 v(xarr[199].I3)=CACE\{vdd\} v(xarr[199].I4)=0
.ic v(xarr[198].I1)=0 v(xarr[198].I2)=CACE\{vdd\} v(xarr[198].I3)=0 v(xarr[198].I4)=CACE\{vdd\} v(xarr[197].I1)=CACE\{vdd\} v(xarr[197].I2)=0
.ic v(xarr[197].I3)=CACE\{vdd\} v(xarr[197].I4)=0 v(xarr[196].I1)=0 v(xarr[196].I2)=CACE\{vdd\} v(xarr[196].I3)=0 v(xarr[196].I4)=CACE\{vdd\}
.ic v(xarr[195].I1)=CACE\{vdd\} v(xarr[195].I2)=0 v(xarr[195].I3)=CACE\{vdd\} v(xarr[195].I4)=0 v(xarr[194].I1)=0 v(xarr[194].I2)=CACE\{vdd\}
.ic v(xarr[194].I3)=0 v(xarr[194].I4)=CACE\{vdd\} v(xarr[193].I1)=CACE\{vdd\} v(xarr[193].I2)=0 v(xarr[193].I3)=CACE\{vdd\} v(xarr[193].I4)=0
.ic v(xarr[192].I1)=0 v(xarr[192].I2)=CACE\{vdd\} v(xarr[192].I3)=0 v(xarr[192].I4)=CACE\{vdd\} v(xarr[191].I1)=0 v(xarr[191].I2)=CACE\{vdd\}
.ic v(xarr[191].I3)=0 v(xarr[191].I4)=CACE\{vdd\} v(xarr[190].I1)=CACE\{vdd\} v(xarr[190].I2)=0 v(xarr[190].I3)=CACE\{vdd\} v(xarr[190].I4)=0
.ic v(xarr[189].I1)=0 v(xarr[189].I2)=CACE\{vdd\} v(xarr[189].I3)=0 v(xarr[189].I4)=CACE\{vdd\} v(xarr[188].I1)=CACE\{vdd\} v(xarr[188].I2)=0
.ic v(xarr[188].I3)=CACE\{vdd\} v(xarr[188].I4)=0 v(xarr[187].I1)=0 v(xarr[187].I2)=CACE\{vdd\} v(xarr[187].I3)=0 v(xarr[187].I4)=CACE\{vdd\}
.ic v(xarr[186].I1)=CACE\{vdd\} v(xarr[186].I2)=0 v(xarr[186].I3)=CACE\{vdd\} v(xarr[186].I4)=0 v(xarr[185].I1)=0 v(xarr[185].I2)=CACE\{vdd\}
.ic v(xarr[185].I3)=0 v(xarr[185].I4)=CACE\{vdd\} v(xarr[184].I1)=CACE\{vdd\} v(xarr[184].I2)=0 v(xarr[184].I3)=CACE\{vdd\} v(xarr[184].I4)=0
.ic v(xarr[183].I1)=0 v(xarr[183].I2)=CACE\{vdd\} v(xarr[183].I3)=0 v(xarr[183].I4)=CACE\{vdd\} v(xarr[182].I1)=CACE\{vdd\} v(xarr[182].I2)=0
.ic v(xarr[182].I3)=CACE\{vdd\} v(xarr[182].I4)=0 v(xarr[181].I1)=0 v(xarr[181].I2)=CACE\{vdd\} v(xarr[181].I3)=0 v(xarr[181].I4)=CACE\{vdd\}
.ic v(xarr[180].I1)=CACE\{vdd\} v(xarr[180].I2)=0 v(xarr[180].I3)=CACE\{vdd\} v(xarr[180].I4)=0 v(xarr[179].I1)=0 v(xarr[179].I2)=CACE\{vdd\}
.ic v(xarr[179].I3)=0 v(xarr[179].I4)=CACE\{vdd\} v(xarr[178].I1)=CACE\{vdd\} v(xarr[178].I2)=0 v(xarr[178].I3)=CACE\{vdd\} v(xarr[178].I4)=0
.ic v(xarr[177].I1)=0 v(xarr[177].I2)=CACE\{vdd\} v(xarr[177].I3)=0 v(xarr[177].I4)=CACE\{vdd\} v(xarr[176].I1)=CACE\{vdd\} v(xarr[176].I2)=0
.ic v(xarr[176].I3)=CACE\{vdd\} v(xarr[176].I4)=0 v(xarr[175].I1)=CACE\{vdd\} v(xarr[175].I2)=0 v(xarr[175].I3)=CACE\{vdd\} v(xarr[175].I4)=0
.ic v(xarr[174].I1)=0 v(xarr[174].I2)=CACE\{vdd\} v(xarr[174].I3)=0 v(xarr[174].I4)=CACE\{vdd\} v(xarr[173].I1)=CACE\{vdd\} v(xarr[173].I2)=0
.ic v(xarr[173].I3)=CACE\{vdd\} v(xarr[173].I4)=0 v(xarr[172].I1)=0 v(xarr[172].I2)=CACE\{vdd\} v(xarr[172].I3)=0 v(xarr[172].I4)=CACE\{vdd\}
.ic v(xarr[171].I1)=CACE\{vdd\} v(xarr[171].I2)=0 v(xarr[171].I3)=CACE\{vdd\} v(xarr[171].I4)=0 v(xarr[170].I1)=0 v(xarr[170].I2)=CACE\{vdd\}
.ic v(xarr[170].I3)=0 v(xarr[170].I4)=CACE\{vdd\} v(xarr[169].I1)=CACE\{vdd\} v(xarr[169].I2)=0 v(xarr[169].I3)=CACE\{vdd\} v(xarr[169].I4)=0
.ic v(xarr[168].I1)=0 v(xarr[168].I2)=CACE\{vdd\} v(xarr[168].I3)=0 v(xarr[168].I4)=CACE\{vdd\} v(xarr[167].I1)=CACE\{vdd\} v(xarr[167].I2)=0
.ic v(xarr[167].I3)=CACE\{vdd\} v(xarr[167].I4)=0 v(xarr[166].I1)=0 v(xarr[166].I2)=CACE\{vdd\} v(xarr[166].I3)=0 v(xarr[166].I4)=CACE\{vdd\}
.ic v(xarr[165].I1)=CACE\{vdd\} v(xarr[165].I2)=0 v(xarr[165].I3)=CACE\{vdd\} v(xarr[165].I4)=0 v(xarr[164].I1)=0 v(xarr[164].I2)=CACE\{vdd\}
.ic v(xarr[164].I3)=0 v(xarr[164].I4)=CACE\{vdd\} v(xarr[163].I1)=CACE\{vdd\} v(xarr[163].I2)=0 v(xarr[163].I3)=CACE\{vdd\} v(xarr[163].I4)=0
.ic v(xarr[162].I1)=0 v(xarr[162].I2)=CACE\{vdd\} v(xarr[162].I3)=0 v(xarr[162].I4)=CACE\{vdd\} v(xarr[161].I1)=CACE\{vdd\} v(xarr[161].I2)=0
.ic v(xarr[161].I3)=CACE\{vdd\} v(xarr[161].I4)=0 v(xarr[160].I1)=0 v(xarr[160].I2)=CACE\{vdd\} v(xarr[160].I3)=0 v(xarr[160].I4)=CACE\{vdd\}
.ic v(xarr[159].I1)=0 v(xarr[159].I2)=CACE\{vdd\} v(xarr[159].I3)=0 v(xarr[159].I4)=CACE\{vdd\} v(xarr[158].I1)=CACE\{vdd\} v(xarr[158].I2)=0
.ic v(xarr[158].I3)=CACE\{vdd\} v(xarr[158].I4)=0 v(xarr[157].I1)=0 v(xarr[157].I2)=CACE\{vdd\} v(xarr[157].I3)=0 v(xarr[157].I4)=CACE\{vdd\}
.ic v(xarr[156].I1)=CACE\{vdd\} v(xarr[156].I2)=0 v(xarr[156].I3)=CACE\{vdd\} v(xarr[156].I4)=0 v(xarr[155].I1)=0 v(xarr[155].I2)=CACE\{vdd\}
.ic v(xarr[155].I3)=0 v(xarr[155].I4)=CACE\{vdd\} v(xarr[154].I1)=CACE\{vdd\} v(xarr[154].I2)=0 v(xarr[154].I3)=CACE\{vdd\} v(xarr[154].I4)=0
.ic v(xarr[153].I1)=0 v(xarr[153].I2)=CACE\{vdd\} v(xarr[153].I3)=0 v(xarr[153].I4)=CACE\{vdd\} v(xarr[152].I1)=CACE\{vdd\} v(xarr[152].I2)=0
.ic v(xarr[152].I3)=CACE\{vdd\} v(xarr[152].I4)=0 v(xarr[151].I1)=0 v(xarr[151].I2)=CACE\{vdd\} v(xarr[151].I3)=0 v(xarr[151].I4)=CACE\{vdd\}
.ic v(xarr[150].I1)=CACE\{vdd\} v(xarr[150].I2)=0 v(xarr[150].I3)=CACE\{vdd\} v(xarr[150].I4)=0 v(xarr[149].I1)=0 v(xarr[149].I2)=CACE\{vdd\}
.ic v(xarr[149].I3)=0 v(xarr[149].I4)=CACE\{vdd\} v(xarr[148].I1)=CACE\{vdd\} v(xarr[148].I2)=0 v(xarr[148].I3)=CACE\{vdd\} v(xarr[148].I4)=0
.ic v(xarr[147].I1)=0 v(xarr[147].I2)=CACE\{vdd\} v(xarr[147].I3)=0 v(xarr[147].I4)=CACE\{vdd\} v(xarr[146].I1)=CACE\{vdd\} v(xarr[146].I2)=0
.ic v(xarr[146].I3)=CACE\{vdd\} v(xarr[146].I4)=0 v(xarr[145].I1)=0 v(xarr[145].I2)=CACE\{vdd\} v(xarr[145].I3)=0 v(xarr[145].I4)=CACE\{vdd\}
.ic v(xarr[144].I1)=CACE\{vdd\} v(xarr[144].I2)=0 v(xarr[144].I3)=CACE\{vdd\} v(xarr[144].I4)=0 v(xarr[143].I1)=CACE\{vdd\} v(xarr[143].I2)=0
.ic v(xarr[143].I3)=CACE\{vdd\} v(xarr[143].I4)=0 v(xarr[142].I1)=0 v(xarr[142].I2)=CACE\{vdd\} v(xarr[142].I3)=0 v(xarr[142].I4)=CACE\{vdd\}
.ic v(xarr[141].I1)=CACE\{vdd\} v(xarr[141].I2)=0 v(xarr[141].I3)=CACE\{vdd\} v(xarr[141].I4)=0 v(xarr[140].I1)=0 v(xarr[140].I2)=CACE\{vdd\}
.ic v(xarr[140].I3)=0 v(xarr[140].I4)=CACE\{vdd\} v(xarr[139].I1)=CACE\{vdd\} v(xarr[139].I2)=0 v(xarr[139].I3)=CACE\{vdd\} v(xarr[139].I4)=0
.ic v(xarr[138].I1)=0 v(xarr[138].I2)=CACE\{vdd\} v(xarr[138].I3)=0 v(xarr[138].I4)=CACE\{vdd\} v(xarr[137].I1)=CACE\{vdd\} v(xarr[137].I2)=0
.ic v(xarr[137].I3)=CACE\{vdd\} v(xarr[137].I4)=0 v(xarr[136].I1)=0 v(xarr[136].I2)=CACE\{vdd\} v(xarr[136].I3)=0 v(xarr[136].I4)=CACE\{vdd\}
.ic v(xarr[135].I1)=CACE\{vdd\} v(xarr[135].I2)=0 v(xarr[135].I3)=CACE\{vdd\} v(xarr[135].I4)=0 v(xarr[134].I1)=0 v(xarr[134].I2)=CACE\{vdd\}
.ic v(xarr[134].I3)=0 v(xarr[134].I4)=CACE\{vdd\} v(xarr[133].I1)=CACE\{vdd\} v(xarr[133].I2)=0 v(xarr[133].I3)=CACE\{vdd\} v(xarr[133].I4)=0
.ic v(xarr[132].I1)=0 v(xarr[132].I2)=CACE\{vdd\} v(xarr[132].I3)=0 v(xarr[132].I4)=CACE\{vdd\} v(xarr[131].I1)=CACE\{vdd\} v(xarr[131].I2)=0
.ic v(xarr[131].I3)=CACE\{vdd\} v(xarr[131].I4)=0 v(xarr[130].I1)=0 v(xarr[130].I2)=CACE\{vdd\} v(xarr[130].I3)=0 v(xarr[130].I4)=CACE\{vdd\}
.ic v(xarr[129].I1)=CACE\{vdd\} v(xarr[129].I2)=0 v(xarr[129].I3)=CACE\{vdd\} v(xarr[129].I4)=0 v(xarr[128].I1)=0 v(xarr[128].I2)=CACE\{vdd\}
.ic v(xarr[128].I3)=0 v(xarr[128].I4)=CACE\{vdd\} v(xarr[127].I1)=0 v(xarr[127].I2)=CACE\{vdd\} v(xarr[127].I3)=0 v(xarr[127].I4)=CACE\{vdd\}
.ic v(xarr[126].I1)=CACE\{vdd\} v(xarr[126].I2)=0 v(xarr[126].I3)=CACE\{vdd\} v(xarr[126].I4)=0 v(xarr[125].I1)=0 v(xarr[125].I2)=CACE\{vdd\}
.ic v(xarr[125].I3)=0 v(xarr[125].I4)=CACE\{vdd\} v(xarr[124].I1)=CACE\{vdd\} v(xarr[124].I2)=0 v(xarr[124].I3)=CACE\{vdd\} v(xarr[124].I4)=0
.ic v(xarr[123].I1)=0 v(xarr[123].I2)=CACE\{vdd\} v(xarr[123].I3)=0 v(xarr[123].I4)=CACE\{vdd\} v(xarr[122].I1)=CACE\{vdd\} v(xarr[122].I2)=0
.ic v(xarr[122].I3)=CACE\{vdd\} v(xarr[122].I4)=0 v(xarr[121].I1)=0 v(xarr[121].I2)=CACE\{vdd\} v(xarr[121].I3)=0 v(xarr[121].I4)=CACE\{vdd\}
.ic v(xarr[120].I1)=CACE\{vdd\} v(xarr[120].I2)=0 v(xarr[120].I3)=CACE\{vdd\} v(xarr[120].I4)=0 v(xarr[119].I1)=0 v(xarr[119].I2)=CACE\{vdd\}
.ic v(xarr[119].I3)=0 v(xarr[119].I4)=CACE\{vdd\} v(xarr[118].I1)=CACE\{vdd\} v(xarr[118].I2)=0 v(xarr[118].I3)=CACE\{vdd\} v(xarr[118].I4)=0
.ic v(xarr[117].I1)=0 v(xarr[117].I2)=CACE\{vdd\} v(xarr[117].I3)=0 v(xarr[117].I4)=CACE\{vdd\} v(xarr[116].I1)=CACE\{vdd\} v(xarr[116].I2)=0
.ic v(xarr[116].I3)=CACE\{vdd\} v(xarr[116].I4)=0 v(xarr[115].I1)=0 v(xarr[115].I2)=CACE\{vdd\} v(xarr[115].I3)=0 v(xarr[115].I4)=CACE\{vdd\}
.ic v(xarr[114].I1)=CACE\{vdd\} v(xarr[114].I2)=0 v(xarr[114].I3)=CACE\{vdd\} v(xarr[114].I4)=0 v(xarr[113].I1)=0 v(xarr[113].I2)=CACE\{vdd\}
.ic v(xarr[113].I3)=0 v(xarr[113].I4)=CACE\{vdd\} v(xarr[112].I1)=CACE\{vdd\} v(xarr[112].I2)=0 v(xarr[112].I3)=CACE\{vdd\} v(xarr[112].I4)=0
.ic v(xarr[111].I1)=CACE\{vdd\} v(xarr[111].I2)=0 v(xarr[111].I3)=CACE\{vdd\} v(xarr[111].I4)=0 v(xarr[110].I1)=0 v(xarr[110].I2)=CACE\{vdd\}
.ic v(xarr[110].I3)=0 v(xarr[110].I4)=CACE\{vdd\} v(xarr[109].I1)=CACE\{vdd\} v(xarr[109].I2)=0 v(xarr[109].I3)=CACE\{vdd\} v(xarr[109].I4)=0
.ic v(xarr[108].I1)=0 v(xarr[108].I2)=CACE\{vdd\} v(xarr[108].I3)=0 v(xarr[108].I4)=CACE\{vdd\} v(xarr[107].I1)=CACE\{vdd\} v(xarr[107].I2)=0
.ic v(xarr[107].I3)=CACE\{vdd\} v(xarr[107].I4)=0 v(xarr[106].I1)=0 v(xarr[106].I2)=CACE\{vdd\} v(xarr[106].I3)=0 v(xarr[106].I4)=CACE\{vdd\}
.ic v(xarr[105].I1)=CACE\{vdd\} v(xarr[105].I2)=0 v(xarr[105].I3)=CACE\{vdd\} v(xarr[105].I4)=0 v(xarr[104].I1)=0 v(xarr[104].I2)=CACE\{vdd\}
.ic v(xarr[104].I3)=0 v(xarr[104].I4)=CACE\{vdd\} v(xarr[103].I1)=CACE\{vdd\} v(xarr[103].I2)=0 v(xarr[103].I3)=CACE\{vdd\} v(xarr[103].I4)=0
.ic v(xarr[102].I1)=0 v(xarr[102].I2)=CACE\{vdd\} v(xarr[102].I3)=0 v(xarr[102].I4)=CACE\{vdd\} v(xarr[101].I1)=CACE\{vdd\} v(xarr[101].I2)=0
.ic v(xarr[101].I3)=CACE\{vdd\} v(xarr[101].I4)=0 v(xarr[100].I1)=0 v(xarr[100].I2)=CACE\{vdd\} v(xarr[100].I3)=0 v(xarr[100].I4)=CACE\{vdd\}
.ic v(xarr[99].I1)=CACE\{vdd\} v(xarr[99].I2)=0 v(xarr[99].I3)=CACE\{vdd\} v(xarr[99].I4)=0 v(xarr[98].I1)=0 v(xarr[98].I2)=CACE\{vdd\}
.ic v(xarr[98].I3)=0 v(xarr[98].I4)=CACE\{vdd\} v(xarr[97].I1)=CACE\{vdd\} v(xarr[97].I2)=0 v(xarr[97].I3)=CACE\{vdd\} v(xarr[97].I4)=0
.ic v(xarr[96].I1)=0 v(xarr[96].I2)=CACE\{vdd\} v(xarr[96].I3)=0 v(xarr[96].I4)=CACE\{vdd\} v(xarr[95].I1)=0 v(xarr[95].I2)=CACE\{vdd\}
.ic v(xarr[95].I3)=0 v(xarr[95].I4)=CACE\{vdd\} v(xarr[94].I1)=CACE\{vdd\} v(xarr[94].I2)=0 v(xarr[94].I3)=CACE\{vdd\} v(xarr[94].I4)=0
.ic v(xarr[93].I1)=0 v(xarr[93].I2)=CACE\{vdd\} v(xarr[93].I3)=0 v(xarr[93].I4)=CACE\{vdd\} v(xarr[92].I1)=CACE\{vdd\} v(xarr[92].I2)=0
.ic v(xarr[92].I3)=CACE\{vdd\} v(xarr[92].I4)=0 v(xarr[91].I1)=0 v(xarr[91].I2)=CACE\{vdd\} v(xarr[91].I3)=0 v(xarr[91].I4)=CACE\{vdd\}
.ic v(xarr[90].I1)=CACE\{vdd\} v(xarr[90].I2)=0 v(xarr[90].I3)=CACE\{vdd\} v(xarr[90].I4)=0 v(xarr[89].I1)=0 v(xarr[89].I2)=CACE\{vdd\}
.ic v(xarr[89].I3)=0 v(xarr[89].I4)=CACE\{vdd\} v(xarr[88].I1)=CACE\{vdd\} v(xarr[88].I2)=0 v(xarr[88].I3)=CACE\{vdd\} v(xarr[88].I4)=0
.ic v(xarr[87].I1)=0 v(xarr[87].I2)=CACE\{vdd\} v(xarr[87].I3)=0 v(xarr[87].I4)=CACE\{vdd\} v(xarr[86].I1)=CACE\{vdd\} v(xarr[86].I2)=0
.ic v(xarr[86].I3)=CACE\{vdd\} v(xarr[86].I4)=0 v(xarr[85].I1)=0 v(xarr[85].I2)=CACE\{vdd\} v(xarr[85].I3)=0 v(xarr[85].I4)=CACE\{vdd\}
.ic v(xarr[84].I1)=CACE\{vdd\} v(xarr[84].I2)=0 v(xarr[84].I3)=CACE\{vdd\} v(xarr[84].I4)=0 v(xarr[83].I1)=0 v(xarr[83].I2)=CACE\{vdd\}
.ic v(xarr[83].I3)=0 v(xarr[83].I4)=CACE\{vdd\} v(xarr[82].I1)=CACE\{vdd\} v(xarr[82].I2)=0 v(xarr[82].I3)=CACE\{vdd\} v(xarr[82].I4)=0
.ic v(xarr[81].I1)=0 v(xarr[81].I2)=CACE\{vdd\} v(xarr[81].I3)=0 v(xarr[81].I4)=CACE\{vdd\} v(xarr[80].I1)=CACE\{vdd\} v(xarr[80].I2)=0
.ic v(xarr[80].I3)=CACE\{vdd\} v(xarr[80].I4)=0 v(xarr[79].I1)=CACE\{vdd\} v(xarr[79].I2)=0 v(xarr[79].I3)=CACE\{vdd\} v(xarr[79].I4)=0
.ic v(xarr[78].I1)=0 v(xarr[78].I2)=CACE\{vdd\} v(xarr[78].I3)=0 v(xarr[78].I4)=CACE\{vdd\} v(xarr[77].I1)=CACE\{vdd\} v(xarr[77].I2)=0
.ic v(xarr[77].I3)=CACE\{vdd\} v(xarr[77].I4)=0 v(xarr[76].I1)=0 v(xarr[76].I2)=CACE\{vdd\} v(xarr[76].I3)=0 v(xarr[76].I4)=CACE\{vdd\}
.ic v(xarr[75].I1)=CACE\{vdd\} v(xarr[75].I2)=0 v(xarr[75].I3)=CACE\{vdd\} v(xarr[75].I4)=0 v(xarr[74].I1)=0 v(xarr[74].I2)=CACE\{vdd\}
.ic v(xarr[74].I3)=0 v(xarr[74].I4)=CACE\{vdd\} v(xarr[73].I1)=CACE\{vdd\} v(xarr[73].I2)=0 v(xarr[73].I3)=CACE\{vdd\} v(xarr[73].I4)=0
.ic v(xarr[72].I1)=0 v(xarr[72].I2)=CACE\{vdd\} v(xarr[72].I3)=0 v(xarr[72].I4)=CACE\{vdd\} v(xarr[71].I1)=CACE\{vdd\} v(xarr[71].I2)=0
.ic v(xarr[71].I3)=CACE\{vdd\} v(xarr[71].I4)=0 v(xarr[70].I1)=0 v(xarr[70].I2)=CACE\{vdd\} v(xarr[70].I3)=0 v(xarr[70].I4)=CACE\{vdd\}
.ic v(xarr[69].I1)=CACE\{vdd\} v(xarr[69].I2)=0 v(xarr[69].I3)=CACE\{vdd\} v(xarr[69].I4)=0 v(xarr[68].I1)=0 v(xarr[68].I2)=CACE\{vdd\}
.ic v(xarr[68].I3)=0 v(xarr[68].I4)=CACE\{vdd\} v(xarr[67].I1)=CACE\{vdd\} v(xarr[67].I2)=0 v(xarr[67].I3)=CACE\{vdd\} v(xarr[67].I4)=0
.ic v(xarr[66].I1)=0 v(xarr[66].I2)=CACE\{vdd\} v(xarr[66].I3)=0 v(xarr[66].I4)=CACE\{vdd\} v(xarr[65].I1)=CACE\{vdd\} v(xarr[65].I2)=0
.ic v(xarr[65].I3)=CACE\{vdd\} v(xarr[65].I4)=0 v(xarr[64].I1)=0 v(xarr[64].I2)=CACE\{vdd\} v(xarr[64].I3)=0 v(xarr[64].I4)=CACE\{vdd\}
.ic v(xarr[63].I1)=0 v(xarr[63].I2)=CACE\{vdd\} v(xarr[63].I3)=0 v(xarr[63].I4)=CACE\{vdd\} v(xarr[62].I1)=CACE\{vdd\} v(xarr[62].I2)=0
.ic v(xarr[62].I3)=CACE\{vdd\} v(xarr[62].I4)=0 v(xarr[61].I1)=0 v(xarr[61].I2)=CACE\{vdd\} v(xarr[61].I3)=0 v(xarr[61].I4)=CACE\{vdd\}
.ic v(xarr[60].I1)=CACE\{vdd\} v(xarr[60].I2)=0 v(xarr[60].I3)=CACE\{vdd\} v(xarr[60].I4)=0 v(xarr[59].I1)=0 v(xarr[59].I2)=CACE\{vdd\}
.ic v(xarr[59].I3)=0 v(xarr[59].I4)=CACE\{vdd\} v(xarr[58].I1)=CACE\{vdd\} v(xarr[58].I2)=0 v(xarr[58].I3)=CACE\{vdd\} v(xarr[58].I4)=0
.ic v(xarr[57].I1)=0 v(xarr[57].I2)=CACE\{vdd\} v(xarr[57].I3)=0 v(xarr[57].I4)=CACE\{vdd\} v(xarr[56].I1)=CACE\{vdd\} v(xarr[56].I2)=0
.ic v(xarr[56].I3)=CACE\{vdd\} v(xarr[56].I4)=0 v(xarr[55].I1)=0 v(xarr[55].I2)=CACE\{vdd\} v(xarr[55].I3)=0 v(xarr[55].I4)=CACE\{vdd\}
.ic v(xarr[54].I1)=CACE\{vdd\} v(xarr[54].I2)=0 v(xarr[54].I3)=CACE\{vdd\} v(xarr[54].I4)=0 v(xarr[53].I1)=0 v(xarr[53].I2)=CACE\{vdd\}
.ic v(xarr[53].I3)=0 v(xarr[53].I4)=CACE\{vdd\} v(xarr[52].I1)=CACE\{vdd\} v(xarr[52].I2)=0 v(xarr[52].I3)=CACE\{vdd\} v(xarr[52].I4)=0
.ic v(xarr[51].I1)=0 v(xarr[51].I2)=CACE\{vdd\} v(xarr[51].I3)=0 v(xarr[51].I4)=CACE\{vdd\} v(xarr[50].I1)=CACE\{vdd\} v(xarr[50].I2)=0
.ic v(xarr[50].I3)=CACE\{vdd\} v(xarr[50].I4)=0 v(xarr[49].I1)=0 v(xarr[49].I2)=CACE\{vdd\} v(xarr[49].I3)=0 v(xarr[49].I4)=CACE\{vdd\}
.ic v(xarr[48].I1)=CACE\{vdd\} v(xarr[48].I2)=0 v(xarr[48].I3)=CACE\{vdd\} v(xarr[48].I4)=0 v(xarr[47].I1)=CACE\{vdd\} v(xarr[47].I2)=0
.ic v(xarr[47].I3)=CACE\{vdd\} v(xarr[47].I4)=0 v(xarr[46].I1)=0 v(xarr[46].I2)=CACE\{vdd\} v(xarr[46].I3)=0 v(xarr[46].I4)=CACE\{vdd\}
.ic v(xarr[45].I1)=CACE\{vdd\} v(xarr[45].I2)=0 v(xarr[45].I3)=CACE\{vdd\} v(xarr[45].I4)=0 v(xarr[44].I1)=0 v(xarr[44].I2)=CACE\{vdd\}
.ic v(xarr[44].I3)=0 v(xarr[44].I4)=CACE\{vdd\} v(xarr[43].I1)=CACE\{vdd\} v(xarr[43].I2)=0 v(xarr[43].I3)=CACE\{vdd\} v(xarr[43].I4)=0
.ic v(xarr[42].I1)=0 v(xarr[42].I2)=CACE\{vdd\} v(xarr[42].I3)=0 v(xarr[42].I4)=CACE\{vdd\} v(xarr[41].I1)=CACE\{vdd\} v(xarr[41].I2)=0
.ic v(xarr[41].I3)=CACE\{vdd\} v(xarr[41].I4)=0 v(xarr[40].I1)=0 v(xarr[40].I2)=CACE\{vdd\} v(xarr[40].I3)=0 v(xarr[40].I4)=CACE\{vdd\}
.ic v(xarr[39].I1)=CACE\{vdd\} v(xarr[39].I2)=0 v(xarr[39].I3)=CACE\{vdd\} v(xarr[39].I4)=0 v(xarr[38].I1)=0 v(xarr[38].I2)=CACE\{vdd\}
.ic v(xarr[38].I3)=0 v(xarr[38].I4)=CACE\{vdd\} v(xarr[37].I1)=CACE\{vdd\} v(xarr[37].I2)=0 v(xarr[37].I3)=CACE\{vdd\} v(xarr[37].I4)=0
.ic v(xarr[36].I1)=0 v(xarr[36].I2)=CACE\{vdd\} v(xarr[36].I3)=0 v(xarr[36].I4)=CACE\{vdd\} v(xarr[35].I1)=CACE\{vdd\} v(xarr[35].I2)=0
.ic v(xarr[35].I3)=CACE\{vdd\} v(xarr[35].I4)=0 v(xarr[34].I1)=0 v(xarr[34].I2)=CACE\{vdd\} v(xarr[34].I3)=0 v(xarr[34].I4)=CACE\{vdd\}
.ic v(xarr[33].I1)=CACE\{vdd\} v(xarr[33].I2)=0 v(xarr[33].I3)=CACE\{vdd\} v(xarr[33].I4)=0 v(xarr[32].I1)=0 v(xarr[32].I2)=CACE\{vdd\}
.ic v(xarr[32].I3)=0 v(xarr[32].I4)=CACE\{vdd\} v(xarr[31].I1)=0 v(xarr[31].I2)=CACE\{vdd\} v(xarr[31].I3)=0 v(xarr[31].I4)=CACE\{vdd\}
.ic v(xarr[30].I1)=CACE\{vdd\} v(xarr[30].I2)=0 v(xarr[30].I3)=CACE\{vdd\} v(xarr[30].I4)=0 v(xarr[29].I1)=0 v(xarr[29].I2)=CACE\{vdd\}
.ic v(xarr[29].I3)=0 v(xarr[29].I4)=CACE\{vdd\} v(xarr[28].I1)=CACE\{vdd\} v(xarr[28].I2)=0 v(xarr[28].I3)=CACE\{vdd\} v(xarr[28].I4)=0
.ic v(xarr[27].I1)=0 v(xarr[27].I2)=CACE\{vdd\} v(xarr[27].I3)=0 v(xarr[27].I4)=CACE\{vdd\} v(xarr[26].I1)=CACE\{vdd\} v(xarr[26].I2)=0
.ic v(xarr[26].I3)=CACE\{vdd\} v(xarr[26].I4)=0 v(xarr[25].I1)=0 v(xarr[25].I2)=CACE\{vdd\} v(xarr[25].I3)=0 v(xarr[25].I4)=CACE\{vdd\}
.ic v(xarr[24].I1)=CACE\{vdd\} v(xarr[24].I2)=0 v(xarr[24].I3)=CACE\{vdd\} v(xarr[24].I4)=0 v(xarr[23].I1)=0 v(xarr[23].I2)=CACE\{vdd\}
.ic v(xarr[23].I3)=0 v(xarr[23].I4)=CACE\{vdd\} v(xarr[22].I1)=CACE\{vdd\} v(xarr[22].I2)=0 v(xarr[22].I3)=CACE\{vdd\} v(xarr[22].I4)=0
.ic v(xarr[21].I1)=0 v(xarr[21].I2)=CACE\{vdd\} v(xarr[21].I3)=0 v(xarr[21].I4)=CACE\{vdd\} v(xarr[20].I1)=CACE\{vdd\} v(xarr[20].I2)=0
.ic v(xarr[20].I3)=CACE\{vdd\} v(xarr[20].I4)=0 v(xarr[19].I1)=0 v(xarr[19].I2)=CACE\{vdd\} v(xarr[19].I3)=0 v(xarr[19].I4)=CACE\{vdd\}
.ic v(xarr[18].I1)=CACE\{vdd\} v(xarr[18].I2)=0 v(xarr[18].I3)=CACE\{vdd\} v(xarr[18].I4)=0 v(xarr[17].I1)=0 v(xarr[17].I2)=CACE\{vdd\}
.ic v(xarr[17].I3)=0 v(xarr[17].I4)=CACE\{vdd\} v(xarr[16].I1)=CACE\{vdd\} v(xarr[16].I2)=0 v(xarr[16].I3)=CACE\{vdd\} v(xarr[16].I4)=0
.ic v(xarr[15].I1)=CACE\{vdd\} v(xarr[15].I2)=0 v(xarr[15].I3)=CACE\{vdd\} v(xarr[15].I4)=0 v(xarr[14].I1)=0 v(xarr[14].I2)=CACE\{vdd\}
.ic v(xarr[14].I3)=0 v(xarr[14].I4)=CACE\{vdd\} v(xarr[13].I1)=CACE\{vdd\} v(xarr[13].I2)=0 v(xarr[13].I3)=CACE\{vdd\} v(xarr[13].I4)=0
.ic v(xarr[12].I1)=0 v(xarr[12].I2)=CACE\{vdd\} v(xarr[12].I3)=0 v(xarr[12].I4)=CACE\{vdd\} v(xarr[11].I1)=CACE\{vdd\} v(xarr[11].I2)=0
.ic v(xarr[11].I3)=CACE\{vdd\} v(xarr[11].I4)=0 v(xarr[10].I1)=0 v(xarr[10].I2)=CACE\{vdd\} v(xarr[10].I3)=0 v(xarr[10].I4)=CACE\{vdd\}
.ic v(xarr[9].I1)=CACE\{vdd\} v(xarr[9].I2)=0 v(xarr[9].I3)=CACE\{vdd\} v(xarr[9].I4)=0 v(xarr[8].I1)=0 v(xarr[8].I2)=CACE\{vdd\}
.ic v(xarr[8].I3)=0 v(xarr[8].I4)=CACE\{vdd\} v(xarr[7].I1)=CACE\{vdd\} v(xarr[7].I2)=0 v(xarr[7].I3)=CACE\{vdd\} v(xarr[7].I4)=0
.ic v(xarr[6].I1)=0 v(xarr[6].I2)=CACE\{vdd\} v(xarr[6].I3)=0 v(xarr[6].I4)=CACE\{vdd\} v(xarr[5].I1)=CACE\{vdd\} v(xarr[5].I2)=0
.ic v(xarr[5].I3)=CACE\{vdd\} v(xarr[5].I4)=0 v(xarr[4].I1)=0 v(xarr[4].I2)=CACE\{vdd\} v(xarr[4].I3)=0 v(xarr[4].I4)=CACE\{vdd\}
.ic v(xarr[3].I1)=CACE\{vdd\} v(xarr[3].I2)=0 v(xarr[3].I3)=CACE\{vdd\} v(xarr[3].I4)=0 v(xarr[2].I1)=0 v(xarr[2].I2)=CACE\{vdd\}
.ic v(xarr[2].I3)=0 v(xarr[2].I4)=CACE\{vdd\} v(xarr[1].I1)=CACE\{vdd\} v(xarr[1].I2)=0 v(xarr[1].I3)=CACE\{vdd\} v(xarr[1].I4)=0
.ic v(xarr[0].I1)=0 v(xarr[0].I2)=CACE\{vdd\} v(xarr[0].I3)=0 v(xarr[0].I4)=CACE\{vdd\} v(x0.I1)=0 v(x0.I2)=CACE\{vdd\}
.ic v(x0.I3)=0 v(x0.I4)=CACE\{vdd\} v(x1.I1)=CACE\{vdd\} v(x1.I2)=0 v(x1.I3)=CACE\{vdd\} v(x1.I4)=0
"}
C {code_shown.sym} 900 -1100 0 0 {name=CONTROL only_toplevel=true value=".control
if domc gt 0
  setseed $&seed
  mc_source
end
tran 1e-9 20e-9
meas tran iarr avg i(Vdda) from=15n to=20n
meas tran iarrbl avg i(Vbla) from=15n to=20n
meas tran iarrbln avg i(Vblna) from=15n to=20n
meas tran i0 avg i(Vdd0) from=15n to=20n
meas tran i0bl avg i(Vbl0) from=15n to=20n
meas tran i0bln avg i(Vbln0) from=15n to=20n
meas tran i1 avg i(Vdd1) from=15n to=20n
meas tran i1bl avg i(Vbl1) from=15n to=20n
meas tran i1bln avg i(Vbln1) from=15n to=20n
echo RESULT iarr $&iarr
echo RESULT iarrbl $&iarrbl
echo RESULT iarrbln $&iarrbln
echo RESULT i0 $&i0
echo RESULT i0bl $&i0bl
echo RESULT i0bln $&i0bln
echo RESULT i1 $&i1
echo RESULT i1bl $&i1bl
echo RESULT i1bln $&i1bln
let arr = -(iarr + iarrbl + iarrbln)
let cell = -(i0 + i0bl + i0bln + i1 + i1bl + i1bln)*0.5
echo $&arr $&cell > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
