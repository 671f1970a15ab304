v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {rowdec.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l0 lab=A0}
C {lab_pin.sym} -100 20 0 0 {name=l1 lab=A1}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=A2}
C {lab_pin.sym} -100 60 0 0 {name=l3 lab=A3}
C {lab_pin.sym} -100 80 0 0 {name=l4 lab=WLEN}
C {lab_pin.sym} 100 0 2 0 {name=l5 lab=WL0}
C {lab_pin.sym} 100 20 2 0 {name=l6 lab=WL1}
C {lab_pin.sym} 100 40 2 0 {name=l7 lab=WL2}
C {lab_pin.sym} 100 60 2 0 {name=l8 lab=WL3}
C {lab_pin.sym} 100 80 2 0 {name=l9 lab=WL4}
C {lab_pin.sym} 100 100 2 0 {name=l10 lab=WL5}
C {lab_pin.sym} 100 120 2 0 {name=l11 lab=WL6}
C {lab_pin.sym} 100 140 2 0 {name=l12 lab=WL7}
C {lab_pin.sym} 100 160 2 0 {name=l13 lab=WL8}
C {lab_pin.sym} 100 180 2 0 {name=l14 lab=WL9}
C {lab_pin.sym} 100 200 2 0 {name=l15 lab=WL10}
C {lab_pin.sym} 100 220 2 0 {name=l16 lab=WL11}
C {lab_pin.sym} 100 240 2 0 {name=l17 lab=WL12}
C {lab_pin.sym} 100 260 2 0 {name=l18 lab=WL13}
C {lab_pin.sym} 100 280 2 0 {name=l19 lab=WL14}
C {lab_pin.sym} 100 300 2 0 {name=l20 lab=WL15}
C {lab_pin.sym} -40 -40 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -40 400 0 0 {name=l22 lab=VSS}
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
Va0 A0 0 0
Va1 A1 0 0
Va2 A2 0 0
Va3 A3 0 0
Ven WLEN 0 PWL(0 0 1n 0 1.05n CACE\{vdd\} 3n CACE\{vdd\} 3.05n 0 1u 0)
Cl0 WL0 0 CACE\{cwl\}f
Cl1 WL1 0 CACE\{cwl\}f
Cl2 WL2 0 CACE\{cwl\}f
Cl3 WL3 0 CACE\{cwl\}f
Cl4 WL4 0 CACE\{cwl\}f
Cl5 WL5 0 CACE\{cwl\}f
Cl6 WL6 0 CACE\{cwl\}f
Cl7 WL7 0 CACE\{cwl\}f
Cl8 WL8 0 CACE\{cwl\}f
Cl9 WL9 0 CACE\{cwl\}f
Cl10 WL10 0 CACE\{cwl\}f
Cl11 WL11 0 CACE\{cwl\}f
Cl12 WL12 0 CACE\{cwl\}f
Cl13 WL13 0 CACE\{cwl\}f
Cl14 WL14 0 CACE\{cwl\}f
Cl15 WL15 0 CACE\{cwl\}f
.control
tran 2p 5n 0 20p
meas tran ten when v(WLEN)='CACE\{vdd\}/2' rise=1
meas tran twl when v(WL0)='CACE\{vdd\}/2' rise=1
meas tran t10 when v(WL0)='0.1*CACE\{vdd\}' rise=1
meas tran t90 when v(WL0)='0.9*CACE\{vdd\}' rise=1
meas tran m1 max v(WL1) from=0 to=5n
meas tran m2 max v(WL2) from=0 to=5n
meas tran m3 max v(WL3) from=0 to=5n
meas tran m4 max v(WL4) from=0 to=5n
meas tran m5 max v(WL5) from=0 to=5n
meas tran m6 max v(WL6) from=0 to=5n
meas tran m7 max v(WL7) from=0 to=5n
meas tran m8 max v(WL8) from=0 to=5n
meas tran m9 max v(WL9) from=0 to=5n
meas tran m10 max v(WL10) from=0 to=5n
meas tran m11 max v(WL11) from=0 to=5n
meas tran m12 max v(WL12) from=0 to=5n
meas tran m13 max v(WL13) from=0 to=5n
meas tran m14 max v(WL14) from=0 to=5n
meas tran m15 max v(WL15) from=0 to=5n
let dly = (twl - ten)
let rise = (t90 - t10)
let mx = 0
if m1 > mx
  let mx = m1
end
if m2 > mx
  let mx = m2
end
if m3 > mx
  let mx = m3
end
if m4 > mx
  let mx = m4
end
if m5 > mx
  let mx = m5
end
if m6 > mx
  let mx = m6
end
if m7 > mx
  let mx = m7
end
if m8 > mx
  let mx = m8
end
if m9 > mx
  let mx = m9
end
if m10 > mx
  let mx = m10
end
if m11 > mx
  let mx = m11
end
if m12 > mx
  let mx = m12
end
if m13 > mx
  let mx = m13
end
if m14 > mx
  let mx = m14
end
if m15 > mx
  let mx = m15
end
let frac = mx/CACE\{vdd\}
echo $&dly $&rise $&frac > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
