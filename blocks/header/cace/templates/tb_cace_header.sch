v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {header.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l0 lab=SLEEP}
C {lab_pin.sym} 100 0 2 0 {name=l1 lab=VDDA}
C {lab_pin.sym} 0 -40 0 0 {name=l2 lab=VRET}
C {lab_pin.sym} -40 -40 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -40 100 0 0 {name=l4 lab=VSS}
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
Vret VRET 0 1.0
Vsl SLEEP 0 PWL(0 0 5n 0 5.05n CACE\{vdd\} 2005n CACE\{vdd\} 2005.05n 0 3u 0)
Cva VDDA 0 CACE\{cvdda\}p
Rva VDDA 0 CACE\{rleak\}
.control
tran 50p 2020n 0 0.5n
meas tran tsr when v(SLEEP)='CACE\{vdd\}/2' rise=1
meas tran ten when v(VDDA)=1.05 fall=1
let entry = (ten - tsr)
meas tran vsl avg v(VDDA) from=1900n to=2000n
meas tran tsl when v(SLEEP)='CACE\{vdd\}/2' fall=1
meas tran t95 when v(VDDA)='0.95*CACE\{vdd\}' rise=1 td=2005n
let wake = (t95 - tsl)
echo $&wake $&vsl $&entry > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
