v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {colpath.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -140 0 0 0 {name=l0 lab=PCHB}
C {lab_pin.sym} -140 20 0 0 {name=l1 lab=RSELB0}
C {lab_pin.sym} -140 40 0 0 {name=l2 lab=RSELB1}
C {lab_pin.sym} -140 60 0 0 {name=l3 lab=WSEL0}
C {lab_pin.sym} -140 80 0 0 {name=l4 lab=WSEL1}
C {lab_pin.sym} -140 100 0 0 {name=l5 lab=WEN}
C {lab_pin.sym} -140 120 0 0 {name=l6 lab=DIN}
C {lab_pin.sym} -80 -40 0 0 {name=l7 lab=BL0}
C {lab_pin.sym} -40 -40 0 0 {name=l8 lab=BLN0}
C {lab_pin.sym} 0 -40 0 0 {name=l9 lab=BL1}
C {lab_pin.sym} 40 -40 2 0 {name=l10 lab=BLN1}
C {lab_pin.sym} 140 0 2 0 {name=l11 lab=SAIN}
C {lab_pin.sym} 140 20 2 0 {name=l12 lab=SAINB}
C {lab_pin.sym} 80 -40 2 0 {name=l13 lab=VDD}
C {lab_pin.sym} -80 220 0 0 {name=l14 lab=VSS}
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
Vpchb PCHB 0 PWL(0 0 1n 0 1.05n CACE\{vdd\} 3n CACE\{vdd\} 3.05n 0)
Vrs0 RSELB0 0 CACE\{vdd\}
Vrs1 RSELB1 0 CACE\{vdd\}
Vws0 WSEL0 0 PWL(0 0 1.1n 0 1.15n CACE\{vdd\} 2.9n CACE\{vdd\} 2.95n 0)
Vws1 WSEL1 0 0
Vwen WEN 0 PWL(0 0 1.1n 0 1.15n CACE\{vdd\} 2.9n CACE\{vdd\} 2.95n 0)
Vdin DIN 0 0
Cb0 BL0 0 CACE\{cbl\}f
Cb1 BLN0 0 CACE\{cbl\}f
Cb2 BL1 0 CACE\{cbl\}f
Cb3 BLN1 0 CACE\{cbl\}f
.control
tran 5p 5n
meas tran tw when v(WSEL0)='CACE\{vdd\}/2' rise=1
meas tran tf when v(BL0)='0.1*CACE\{vdd\}' fall=1
meas tran tp when v(PCHB)='CACE\{vdd\}/2' fall=1
meas tran tr when v(BL0)='0.9*CACE\{vdd\}' rise=1
meas tran vh find v(BLN0) at=2.8n
let wr = tf - tw
let pc = tr - tp
let hold = vh/CACE\{vdd\}
echo $&wr $&pc $&hold > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
