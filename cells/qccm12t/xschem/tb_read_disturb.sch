v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_read_disturb: both bitlines held at VDD, WL on for tdist; xa holds 0, xb holds 1; nmc fixed-seed mismatch runs} 0 -300 0 0 0.3 0.3 {}
C {qccm12t.sym} 0 0 0 0 {name=xa}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 100.0 0.0 2 0 {name=l4 lab=BL}
C {lab_pin.sym} 100.0 20.0 2 0 {name=l5 lab=BLN}
C {lab_pin.sym} 100.0 40.0 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 100.0 60.0 2 0 {name=l7 lab=0}
C {qccm12t.sym} 260 0 0 0 {name=xb}
C {lab_pin.sym} 160.0 0.0 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 360.0 0.0 2 0 {name=l10 lab=BL}
C {lab_pin.sym} 360.0 20.0 2 0 {name=l11 lab=BLN}
C {lab_pin.sym} 360.0 40.0 2 0 {name=l12 lab=VDD}
C {lab_pin.sym} 360.0 60.0 2 0 {name=l13 lab=0}
C {vsource.sym} 520 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 520 -30 2 0 {name=l15 lab=VDD}
C {lab_pin.sym} 520 30 2 0 {name=l16 lab=0}
C {vsource.sym} 780 0 0 0 {name=Vbl value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 -30 2 0 {name=l18 lab=BL}
C {lab_pin.sym} 780 30 2 0 {name=l19 lab=0}
C {vsource.sym} 1040 0 0 0 {name=Vbln value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 1040 -30 2 0 {name=l21 lab=BLN}
C {lab_pin.sym} 1040 30 2 0 {name=l22 lab=0}
C {vsource.sym} 0 260 0 0 {name=Vwls value="pwl(0 0 \{tw\} 0 \{tw+trf\} 1 \{tw+tdist\} 1 \{tw+tdist+trf\} 0)" savecurrent=false}
C {lab_pin.sym} 0 230 2 0 {name=l24 lab=WLS}
C {lab_pin.sym} 0 290 2 0 {name=l25 lab=0}
C {vsource.sym} 260 260 0 0 {name=Vwla value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} 260 230 2 0 {name=l27 lab=WLA}
C {lab_pin.sym} 260 290 2 0 {name=l28 lab=0}
C {bsource.sym} 520 260 0 0 {name=Bwl VAR=V FUNC="v(WLS)*v(WLA)" m=1}
C {lab_pin.sym} 520 230 2 0 {name=l30 lab=WL}
C {lab_pin.sym} 520 290 2 0 {name=l31 lab=0}
C {code_shown.sym} 0 -700 0 0 {name=SETUP only_toplevel=true value="* corner, DUT, bench parameters and initial data: written by plaquad/benches/bench_cell.py
.include bench_setup.spice
"}
C {code_shown.sym} 900 -1100 0 0 {name=CONTROL only_toplevel=true value=".control
let twoff = tw + tdist
let tchk = tstop - 10e-12
let k = 1
dowhile k le nmc
  setseed $&k
  mc_source
  tran 5p $&tstop
  meas tran ba1 max v(xa.I1) from=$&tw to=$&twoff
  meas tran ba3 max v(xa.I3) from=$&tw to=$&twoff
  meas tran bb2 max v(xb.I2) from=$&tw to=$&twoff
  meas tran bb4 max v(xb.I4) from=$&tw to=$&twoff
  meas tran fa1 find v(xa.I1) at=$&tchk
  meas tran fa2 find v(xa.I2) at=$&tchk
  meas tran fa3 find v(xa.I3) at=$&tchk
  meas tran fa4 find v(xa.I4) at=$&tchk
  meas tran fb1 find v(xb.I1) at=$&tchk
  meas tran fb2 find v(xb.I2) at=$&tchk
  meas tran fb3 find v(xb.I3) at=$&tchk
  meas tran fb4 find v(xb.I4) at=$&tchk
  echo MCROW $&k $&ba1 $&ba3 $&bb2 $&bb4 $&fa1 $&fa2 $&fa3 $&fa4 $&fb1 $&fb2 $&fb3 $&fb4
  destroy all
  let k = k + 1
end
* disturb margin: raise the WL level in steps of 5 % of VDD until a node flips
let tolv = 0.5*vdd
let k = 1
while k le nboost
  setseed $&k
  mc_source
  let a = 1.0
  let fl = 0
  dowhile fl lt 0.5
    let amp = a*vdd
    alter Vwla dc = $&amp
    tran 5p $&tstop
    meas tran fa1 find v(xa.I1) at=$&tchk
    meas tran fa2 find v(xa.I2) at=$&tchk
    meas tran fa3 find v(xa.I3) at=$&tchk
    meas tran fa4 find v(xa.I4) at=$&tchk
    meas tran fb1 find v(xb.I1) at=$&tchk
    meas tran fb2 find v(xb.I2) at=$&tchk
    meas tran fb3 find v(xb.I3) at=$&tchk
    meas tran fb4 find v(xb.I4) at=$&tchk
    let bad = (fa1 gt tolv) or (fa2 lt tolv) or (fa3 gt tolv) or (fa4 lt tolv) or (fb1 lt tolv) or (fb2 gt tolv) or (fb3 lt tolv) or (fb4 gt tolv)
    set bs = $&bad
    destroy all
    let fl = $bs
    if fl lt 0.5
      let a = a + 0.05
      if a gt 2.001
        let fl = 1
      end
    end
  end
  echo BOOST $&k $&a
  let k = k + 1
end
echo RESULT done 1
.endc
"}
