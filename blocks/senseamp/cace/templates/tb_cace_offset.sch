v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {senseamp.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l0 lab=SE}
C {lab_pin.sym} -100 20 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -100 40 0 0 {name=l2 lab=INN}
C {lab_pin.sym} 100 0 2 0 {name=l3 lab=DOUT}
C {lab_pin.sym} 100 20 2 0 {name=l4 lab=DOUTB}
C {lab_pin.sym} -40 -40 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -40 140 0 0 {name=l6 lab=VSS}
C {code_shown.sym} 300 -300 0 0 {name=s1 only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}_mm
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
Vdd VDD 0 CACE\{vdd\}
Vss VSS 0 0
Vcm cm 0 'CACE\{vdd\}-0.1'
Vp INP cm dc 0
Vn cm INN dc 0
Vse SE 0 PULSE(0 CACE\{vdd\} 0.3n 50p 50p 10n 20n)
Cl1 DOUT 0 10f
Cl2 DOUTB 0 10f
.control
let k = 1
let s1 = 0
let s2 = 0
dowhile k <= CACE\{seeds\}
  setseed $&k
  mc_source
  set lo = -0.1
  set hi = 0.1
  let it = 0
  dowhile it < 10
    let mid = ($lo + $hi)/2
    let h = mid/2
    alter vp dc = $&h
    alter vn dc = $&h
    tran 5p 2.5n
    meas tran va find v(DOUT) at=2.4n
    meas tran vb find v(DOUTB) at=2.4n
    if va > vb
      set hi = $&mid
    else
      set lo = $&mid
    end
    let it = it + 1
  end
  let off = ($lo + $hi)/2
  let s1 = s1 + off
  let s2 = s2 + off*off
  let k = k + 1
end
let n = CACE\{seeds\}
let mu = s1 / n
let sd = sqrt((s2 - n*mu*mu)/(n-1))
let row = abs(mu) + 3*sd
let mum = mu
let sdm = sd
echo $&row $&mum $&sdm > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
