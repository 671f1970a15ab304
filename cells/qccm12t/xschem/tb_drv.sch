v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_drv: write a value at the corner supply, lower VDD (bitlines follow the supply, WL low), hold, restore, check; per seed a downward sweep of the supply} 0 -300 0 0 0.3 0.3 {}
C {qccm12t.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100.0 0.0 0 0 {name=l3 lab=WL}
C {lab_pin.sym} 100.0 0.0 2 0 {name=l4 lab=BL}
C {lab_pin.sym} 100.0 20.0 2 0 {name=l5 lab=BLN}
C {lab_pin.sym} 100.0 40.0 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 100.0 60.0 2 0 {name=l7 lab=0}
C {vsource.sym} 0 260 0 0 {name=Vshape value="pwl(0 0 \{t1\} 0 \{t1+tr*0.05\} 0.05 \{t1+tr*0.1\} 0.1 \{t1+tr*0.15\} 0.15 \{t1+tr*0.2\} 0.2 \{t1+tr*0.25\} 0.25 \{t1+tr*0.3\} 0.3 \{t1+tr*0.35\} 0.35 \{t1+tr*0.4\} 0.4 \{t1+tr*0.45\} 0.45 \{t1+tr*0.5\} 0.5 \{t1+tr*0.55\} 0.55 \{t1+tr*0.6\} 0.6 \{t1+tr*0.65\} 0.65 \{t1+tr*0.7\} 0.7 \{t1+tr*0.75\} 0.75 \{t1+tr*0.8\} 0.8 \{t1+tr*0.85\} 0.85 \{t1+tr*0.9\} 0.9 \{t1+tr*0.95\} 0.95 \{t1+tr*1\} 1 \{t1+tr+thold\} 1 \{t1+tr+thold+tr*0.05\} 0.95 \{t1+tr+thold+tr*0.1\} 0.9 \{t1+tr+thold+tr*0.15\} 0.85 \{t1+tr+thold+tr*0.2\} 0.8 \{t1+tr+thold+tr*0.25\} 0.75 \{t1+tr+thold+tr*0.3\} 0.7 \{t1+tr+thold+tr*0.35\} 0.65 \{t1+tr+thold+tr*0.4\} 0.6 \{t1+tr+thold+tr*0.45\} 0.55 \{t1+tr+thold+tr*0.5\} 0.5 \{t1+tr+thold+tr*0.55\} 0.45 \{t1+tr+thold+tr*0.6\} 0.4 \{t1+tr+thold+tr*0.65\} 0.35 \{t1+tr+thold+tr*0.7\} 0.3 \{t1+tr+thold+tr*0.75\} 0.25 \{t1+tr+thold+tr*0.8\} 0.2 \{t1+tr+thold+tr*0.85\} 0.15 \{t1+tr+thold+tr*0.9\} 0.1 \{t1+tr+thold+tr*0.95\} 0.05 \{t1+tr+thold+tr*1\} 0)" savecurrent=false}
C {lab_pin.sym} 0 230 2 0 {name=l9 lab=SHAPE}
C {lab_pin.sym} 0 290 2 0 {name=l10 lab=0}
C {vsource.sym} 260 260 0 0 {name=Vret value="dc 0.5" savecurrent=false}
C {lab_pin.sym} 260 230 2 0 {name=l12 lab=RET}
C {lab_pin.sym} 260 290 2 0 {name=l13 lab=0}
C {vsource.sym} 520 260 0 0 {name=Vdat value="dc 1" savecurrent=false}
C {lab_pin.sym} 520 230 2 0 {name=l15 lab=DAT}
C {lab_pin.sym} 520 290 2 0 {name=l16 lab=0}
C {vsource.sym} 780 260 0 0 {name=Vwph value="pwl(0 1 1.5e-9 1 1.6e-9 0)" savecurrent=false}
C {lab_pin.sym} 780 230 2 0 {name=l18 lab=WPH}
C {lab_pin.sym} 780 290 2 0 {name=l19 lab=0}
C {vsource.sym} 1040 260 0 0 {name=Vwl value="pwl(0 0 0.2e-9 0 0.25e-9 \{vdd\} 1.2e-9 \{vdd\} 1.25e-9 0)" savecurrent=false}
C {lab_pin.sym} 1040 230 2 0 {name=l21 lab=WL}
C {lab_pin.sym} 1040 290 2 0 {name=l22 lab=0}
C {bsource.sym} 260 0 0 0 {name=Bvdd VAR=V FUNC="\{vdd\} - (\{vdd\} - v(RET))*v(SHAPE)" m=1}
C {lab_pin.sym} 260 -30 2 0 {name=l24 lab=VDD}
C {lab_pin.sym} 260 30 2 0 {name=l25 lab=0}
C {bsource.sym} 520 0 0 0 {name=Bbl VAR=V FUNC="v(WPH)*\{vdd\}*v(DAT) + (1 - v(WPH))*v(VDD)" m=1}
C {lab_pin.sym} 520 -30 2 0 {name=l27 lab=BL}
C {lab_pin.sym} 520 30 2 0 {name=l28 lab=0}
C {bsource.sym} 780 0 0 0 {name=Bbln VAR=V FUNC="v(WPH)*\{vdd\}*(1 - v(DAT)) + (1 - v(WPH))*v(VDD)" m=1}
C {lab_pin.sym} 780 -30 2 0 {name=l30 lab=BLN}
C {lab_pin.sym} 780 30 2 0 {name=l31 lab=0}
C {code_shown.sym} 0 -700 0 0 {name=SETUP only_toplevel=true value="* corner, DUT, bench parameters and initial data: written by plaquad/benches/bench_cell.py
.include bench_setup.spice
"}
C {code_shown.sym} 900 -1500 0 0 {name=CONTROL only_toplevel=true value=".control
let tol = 0.15*vdd
let tmx = thold/50
let thk = t1 + tr + thold*0.999
let k = 1
dowhile k le nmc
  setseed $&k
  mc_source
  let val = 1
  dowhile val ge 0
    let e1 = val*vdd
    let e3 = e1
    let e2 = vdd - e1
    let e4 = e2
    let v = vtop
    let hi = vtop
    let lo = 0
    let phase = 0
    let ok1 = 0
    let done = 0
    dowhile done lt 0.5
      alter Vdat dc = $&val
      alter Vret dc = $&v
      tran 0.1e-9 $&tstop 0 $&tmx
      meas tran f1 find v(x1.I1) at=$&tchk
      meas tran f2 find v(x1.I2) at=$&tchk
      meas tran f3 find v(x1.I3) at=$&tchk
      meas tran f4 find v(x1.I4) at=$&tchk
      meas tran g1 find v(x1.I1) at=$&thk
      meas tran g2 find v(x1.I2) at=$&thk
      meas tran g3 find v(x1.I3) at=$&thk
      meas tran g4 find v(x1.I4) at=$&thk
      let tolh = htol*v
      let okr = (abs(f1-e1) lt tol) and (abs(f2-e2) lt tol) and (abs(f3-e3) lt tol) and (abs(f4-e4) lt tol)
      let okh = (abs(g1-e1*v/vdd) lt tolh) and (abs(g2-e2*v/vdd) lt tolh) and (abs(g3-e3*v/vdd) lt tolh) and (abs(g4-e4*v/vdd) lt tolh)
      let okt = okr and okh
      set oks = $&okt
      destroy all
      let ok = $oks
      if phase lt 0.5
        let ok1 = ok
        if ok lt 0.5
          let hi = 9.99
          let done = 1
        else
          let phase = 1
          let v = v - vstep
        end
      else
        if phase lt 1.5
          if ok gt 0.5
            let hi = v
            let v = v - vstep
            if v lt vres/2
              let done = 1
            end
          else
            let lo = v
            let phase = 2
            let v = hi - vres
            if v lt lo + vres/2
              let done = 1
            end
          end
        else
          if ok gt 0.5
            let hi = v
            let v = v - vres
            if v lt lo + vres/2
              let done = 1
            end
          else
            let done = 1
          end
        end
      end
    end
    echo MCROW $&k $&val $&ok1 $&hi
    let val = val - 1
  end
  let k = k + 1
end
echo RESULT done 1
.endc
"}
