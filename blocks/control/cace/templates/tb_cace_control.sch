v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {control.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -110 0 0 0 {name=l0 lab=CLK}
C {lab_pin.sym} -110 20 0 0 {name=l1 lab=CE}
C {lab_pin.sym} -110 40 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 110 0 2 0 {name=l3 lab=PCHB}
C {lab_pin.sym} 110 20 2 0 {name=l4 lab=WLEN}
C {lab_pin.sym} 110 40 2 0 {name=l5 lab=SE}
C {lab_pin.sym} 110 60 2 0 {name=l6 lab=WEN_DRV}
C {lab_pin.sym} 110 80 2 0 {name=l7 lab=LHOLD}
C {lab_pin.sym} 110 100 2 0 {name=l8 lab=RBL}
C {lab_pin.sym} -50 -40 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -50 200 0 0 {name=l10 lab=VSS}
C {code_shown.sym} 300 -300 0 0 {name=s1 only_toplevel=false value="* kit section CACE\{corner\}: the switches and files nfet_01v8 / pfet_01v8 read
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
Vdd VDD 0 CACE\{vdd\}
Vss VSS 0 0
Vce CE 0 CACE\{vdd\}
Vclk CLK 0 PWL(0 0 2n 0 2.05n CACE\{vdd\} 7n CACE\{vdd\} 7.05n 0 12n 0 12.05n CACE\{vdd\} 17n CACE\{vdd\} 17.05n 0 1u 0)
Vwe WE 0 PWL(0 0 11n 0 11.05n CACE\{vdd\} 16n CACE\{vdd\} 16.05n 0 1u 0)
Crbl RBL 0 CACE\{crbl\}f
Cp PCHB 0 CACE\{cout\}f
Cs SE 0 CACE\{cout\}f
Cw WEN_DRV 0 CACE\{cout\}f
Cl LHOLD 0 CACE\{cout\}f
Ce WLEN 0 CACE\{cwlen\}f
.control
tran 5p 20n 0 20p
meas tran tclk when v(CLK)='CACE\{vdd\}/2' rise=1
meas tran twr when v(WLEN)='CACE\{vdd\}/2' rise=1
meas tran twf when v(WLEN)='CACE\{vdd\}/2' fall=1
meas tran tse when v(SE)='CACE\{vdd\}/2' rise=1
meas tran tpr when v(PCHB)='CACE\{vdd\}/2' rise=1
meas tran tw2r when v(WLEN)='CACE\{vdd\}/2' rise=2
meas tran tw2f when v(WLEN)='CACE\{vdd\}/2' fall=2
meas tran sew max v(SE) from=12n to=17n
let clk2wl = (twr - tclk)
let wl2se = (tse - twr)
let wpulse = (tw2f - tw2r)
let order = (twr - tpr)
let sefrac = sew/CACE\{vdd\}
echo $&clk2wl $&wl2se $&wpulse $&order $&sefrac > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
