v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_strike (qccm10t): hold state, EXP current on one storage node, class 7 ns after the strike (0 recovered, 1 flipped, 2 stuck)} 0 -400 0 0 0.3 0.3 {}
C {qccm10t.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=WL}
C {lab_pin.sym} 100 0 2 0 {name=l2 lab=BL}
C {lab_pin.sym} 100 20 2 0 {name=l3 lab=BLN}
C {lab_pin.sym} 100 40 2 0 {name=l4 lab=VDD}
C {lab_pin.sym} 100 60 2 0 {name=l5 lab=0}
C {vsource.sym} 300 200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 300 170 2 0 {name=l6 lab=VDD}
C {lab_pin.sym} 300 230 2 0 {name=l7 lab=0}
C {vsource.sym} 460 200 0 0 {name=Vwl value="0" savecurrent=false}
C {lab_pin.sym} 460 170 2 0 {name=l8 lab=WL}
C {lab_pin.sym} 460 230 2 0 {name=l9 lab=0}
C {vsource.sym} 620 200 0 0 {name=Vbl value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 620 170 2 0 {name=l10 lab=BL}
C {lab_pin.sym} 620 230 2 0 {name=l11 lab=0}
C {vsource.sym} 780 200 0 0 {name=Vbln value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 170 2 0 {name=l12 lab=BLN}
C {lab_pin.sym} 780 230 2 0 {name=l13 lab=0}
C {isource.sym} 1000 200 0 0 {name=Istrike value="EXP(0 \{ipk\} \{td\} \{tau_r\} \{td\} \{tau_f\})"}
C {lab_pin.sym} 1000 170 2 0 {name=l14 lab=x1.I1}
C {lab_pin.sym} 1000 230 2 0 {name=l15 lab=0}
C {sky130_fd_pr/corner.sym} 300 -300 0 0 {name=CORNER only_toplevel=true corner=tt}
C {code_shown.sym} 700 -700 0 0 {name=SETUP only_toplevel=true value="* Strike bench parameters. plaquad/flow/cace_run.py rewrites these lines for each case;
* cace/templates/tb_strike.sch is this sheet with CACE placeholders in their place.
.param vdd=1.8
.param value=1
.param q=50f
.param tau_r=5p
.param tau_f=100p
.param qsearch=0
.temp 27
* storage-node classes (1 = holds the stored value) and the struck node's class
.param cls_I1=1 cls_I2=0 cls_I3=1 cls_I4=0
.param cls_s=\{cls_I1\}
* level of the struck node and the signed peak current (Q = Ipk*(tau_f-tau_r))
.param lvl=\{value*cls_s+(1-value)*(1-cls_s)\}
.param td=1e-09
.param ipk=\{(2*lvl-1)*q/(tau_f-tau_r)\}
.csparam c_vdd=\{vdd\}
.csparam c_value=\{value\}
.csparam c_qsearch=\{qsearch\}
.csparam c_sgn=\{2*lvl-1\}
.csparam c_td=\{td\}
.csparam c_tr=\{tau_r\}
.csparam c_tf=\{tau_f\}
.ic v(x1.I1)=\{vdd*value\} v(x1.I2)=\{vdd*(1-value)\} v(x1.I3)=\{vdd*value\} v(x1.I4)=\{vdd*(1-value)\}
.options method=gear
"}
C {code_shown.sym} 1500 -700 0 0 {name=CONTROL only_toplevel=true value=".control
tran 1p 8.05e-09 0 10p
meas tran f_i1 find v(x1.I1) at=8e-09
meas tran f_i2 find v(x1.I2) at=8e-09
meas tran f_i3 find v(x1.I3) at=8e-09
meas tran f_i4 find v(x1.I4) at=8e-09
let rec = 1
let flp = 1
let lv = c_value
if abs(f_i1 - c_vdd*lv) gt 0.15*c_vdd
  let rec = 0
end
if abs(f_i1 - c_vdd*(1-lv)) gt 0.15*c_vdd
  let flp = 0
end
let lv = (1-c_value)
if abs(f_i2 - c_vdd*lv) gt 0.15*c_vdd
  let rec = 0
end
if abs(f_i2 - c_vdd*(1-lv)) gt 0.15*c_vdd
  let flp = 0
end
let lv = c_value
if abs(f_i3 - c_vdd*lv) gt 0.15*c_vdd
  let rec = 0
end
if abs(f_i3 - c_vdd*(1-lv)) gt 0.15*c_vdd
  let flp = 0
end
let lv = (1-c_value)
if abs(f_i4 - c_vdd*lv) gt 0.15*c_vdd
  let rec = 0
end
if abs(f_i4 - c_vdd*(1-lv)) gt 0.15*c_vdd
  let flp = 0
end
let res = (1-rec)*(2-flp)
set res = $&res
echo RESULT f_i1 $&f_i1
echo RESULT f_i2 $&f_i2
echo RESULT f_i3 $&f_i3
echo RESULT f_i4 $&f_i4
echo RESULT strike_result $res
* critical charge (qsearch=1): same source, geometric bisection on its charge;
* upset = not recovered; 1000 fC means '>= bound'
set qc = -1
if c_qsearch gt 0
  set lo = 5e-16
  set hi = 1e-12
  set qq = $hi
  set k = 0
  set qc = 0
  while $k lt 14
    let ip = c_sgn*$qq/(c_tf-c_tr)
    set ipv = $&ip
    alter @istrike[exp] = [ 0 $ipv $&c_td $&c_tr $&c_td $&c_tf ]
    tran 1p 8.05e-09 0 10p
    meas tran f_i1 find v(x1.I1) at=8e-09
    meas tran f_i2 find v(x1.I2) at=8e-09
    meas tran f_i3 find v(x1.I3) at=8e-09
    meas tran f_i4 find v(x1.I4) at=8e-09
    let rec = 1
    let flp = 1
    let lv = c_value
    if abs(f_i1 - c_vdd*lv) gt 0.15*c_vdd
      let rec = 0
    end
    if abs(f_i1 - c_vdd*(1-lv)) gt 0.15*c_vdd
      let flp = 0
    end
    let lv = (1-c_value)
    if abs(f_i2 - c_vdd*lv) gt 0.15*c_vdd
      let rec = 0
    end
    if abs(f_i2 - c_vdd*(1-lv)) gt 0.15*c_vdd
      let flp = 0
    end
    let lv = c_value
    if abs(f_i3 - c_vdd*lv) gt 0.15*c_vdd
      let rec = 0
    end
    if abs(f_i3 - c_vdd*(1-lv)) gt 0.15*c_vdd
      let flp = 0
    end
    let lv = (1-c_value)
    if abs(f_i4 - c_vdd*lv) gt 0.15*c_vdd
      let rec = 0
    end
    if abs(f_i4 - c_vdd*(1-lv)) gt 0.15*c_vdd
      let flp = 0
    end
    let res = (1-rec)*(2-flp)
    if $k eq 0
      if res eq 0
        set qc = 1000
        break
      end
      set qq = $lo
    else
      if $k eq 1
        if res gt 0
          set qc = 0.5
          break
        end
      else
        if res gt 0
          set hi = $qq
        else
          set lo = $qq
        end
      end
      let qn = sqrt($lo*$hi)
      set qq = $&qn
    end
    let kn = $k + 1
    set k = $&kn
  end
  if $qc eq 0
    let qcv = sqrt($lo*$hi)*1e15
    set qc = $&qcv
  end
end
echo RESULT qcrit_fC $qc
* the data file holds SI units (CACE scales by the datasheet's unit)
let qcc = $qc*1e-15
echo $res $&qcc > tb_strike.data
.endc
"}
