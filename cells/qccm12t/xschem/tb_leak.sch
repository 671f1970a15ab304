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
C {code_shown.sym} 0 -700 0 0 {name=SETUP only_toplevel=true value="* corner, DUT, bench parameters and initial data: written by plaquad/benches/bench_cell.py
.include bench_setup.spice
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
.endc
"}
