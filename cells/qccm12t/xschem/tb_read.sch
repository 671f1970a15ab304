v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_read: read current into bitlines clamped at VDD (A: cell holds 0, B: holds 1); C: precharged floating bitline pair with 16 cells + wire} 0 -300 0 0 0.3 0.3 {}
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
C {qccm12t.sym} 520 0 0 0 {name=xc}
C {lab_pin.sym} 420.0 0.0 0 0 {name=l15 lab=WL}
C {lab_pin.sym} 620.0 0.0 2 0 {name=l16 lab=BLC}
C {lab_pin.sym} 620.0 20.0 2 0 {name=l17 lab=BLNC}
C {lab_pin.sym} 620.0 40.0 2 0 {name=l18 lab=VDD}
C {lab_pin.sym} 620.0 60.0 2 0 {name=l19 lab=0}
C {vsource.sym} 780 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 -30 2 0 {name=l21 lab=VDD}
C {lab_pin.sym} 780 30 2 0 {name=l22 lab=0}
C {vsource.sym} 1040 0 0 0 {name=Vwl value="pwl(0 0 \{tw\} 0 \{tw+trf\} \{vdd\} \{tw+twl\} \{vdd\} \{tw+twl+trf\} 0)" savecurrent=false}
C {lab_pin.sym} 1040 -30 2 0 {name=l24 lab=WL}
C {lab_pin.sym} 1040 30 2 0 {name=l25 lab=0}
C {vsource.sym} 1300 0 0 0 {name=Vpch value="pwl(0 0 \{tw\} 0 \{tw+trf\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} 1300 -30 2 0 {name=l27 lab=PCHB}
C {lab_pin.sym} 1300 30 2 0 {name=l28 lab=0}
C {vsource.sym} 0 260 0 0 {name=Vbla value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 0 230 2 0 {name=l30 lab=BLA}
C {lab_pin.sym} 0 290 2 0 {name=l31 lab=0}
C {vsource.sym} 260 260 0 0 {name=Vblna value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 260 230 2 0 {name=l33 lab=BLNA}
C {lab_pin.sym} 260 290 2 0 {name=l34 lab=0}
C {vsource.sym} 520 260 0 0 {name=Vblb value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 520 230 2 0 {name=l36 lab=BLB}
C {lab_pin.sym} 520 290 2 0 {name=l37 lab=0}
C {vsource.sym} 780 260 0 0 {name=Vblnb value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} 780 230 2 0 {name=l39 lab=BLNB}
C {lab_pin.sym} 780 290 2 0 {name=l40 lab=0}
C {qccm12t.sym} 0 780 0 0 {name=xdc[14:0]}
C {lab_pin.sym} -100.0 780.0 0 0 {name=l42 lab=0}
C {lab_pin.sym} 100.0 780.0 2 0 {name=l43 lab=BLC}
C {lab_pin.sym} 100.0 800.0 2 0 {name=l44 lab=BLNC}
C {lab_pin.sym} 100.0 820.0 2 0 {name=l45 lab=VDD}
C {lab_pin.sym} 100.0 840.0 2 0 {name=l46 lab=0}
C {capa.sym} 260 780 0 0 {name=CwC m=1 value=\{cwire\}}
C {lab_pin.sym} 260 750 2 0 {name=l48 lab=BLC}
C {lab_pin.sym} 260 810 2 0 {name=l49 lab=0}
C {capa.sym} 520 780 0 0 {name=CwnC m=1 value=\{cwire\}}
C {lab_pin.sym} 520 750 2 0 {name=l51 lab=BLNC}
C {lab_pin.sym} 520 810 2 0 {name=l52 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 780 0 0 {name=PpC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 800 810 2 0 {name=l54 lab=BLC}
C {lab_pin.sym} 760 780 0 0 {name=l55 lab=PCHB}
C {lab_pin.sym} 800 750 2 0 {name=l56 lab=VDD}
C {lab_pin.sym} 800 780 2 0 {name=l57 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=PpnC W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 810 2 0 {name=l59 lab=BLNC}
C {lab_pin.sym} 1020 780 0 0 {name=l60 lab=PCHB}
C {lab_pin.sym} 1060 750 2 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1060 780 2 0 {name=l62 lab=VDD}
C {code_shown.sym} 0 -700 0 0 {name=SETUP only_toplevel=true value="* corner, DUT, bench parameters and initial data: written by plaquad/benches/bench_cell.py
.include bench_setup.spice
"}
C {code_shown.sym} 900 -1100 0 0 {name=CONTROL only_toplevel=true value=".control
let vhalf = vdd/2
tran 2p $&tstop
meas tran twl when v(WL)=$&vhalf rise=1
let t1 = tw + 0.5e-9
let t2 = tw + 1e-9
* clamped bitlines: steady cell read current (xa holds 0 -> BLA, xb holds 1 -> BLNB)
meas tran ia avg i(Vbla) from=$&t1 to=$&t2
meas tran ib avg i(Vblnb) from=$&t1 to=$&t2
* precharged floating bitline pair C (16 cells + wire), xc holds 0
let dblc = v(BLNC) - v(BLC)
meas tran t100 when dblc=0.1 rise=1
let t05 = twl + 0.5e-9
meas tran dv05 find dblc at=$&t05
echo RESULT twl $&twl
echo RESULT ia $&ia
echo RESULT ib $&ib
echo RESULT t100 $&t100
echo RESULT dv05 $&dv05
.endc
"}
