"""Cell figures of QCCM12T (and the 6T peer): write time, read current, read disturb (Monte
Carlo), leakage (cell and 256-cell array) and data-retention voltage (Monte Carlo).

The benches are xschem testbenches `cells/qccm12t/xschem/tb_<bench>.sch` that instantiate the
cell symbol and carry their own ngspice control script (a code block). They are netlisted with
`netlist.xschem_netlist(subckt=False)` into build/; this runner then
  * removes the cell's .subckt that xschem expands into the bench netlist and `.include`s the
    DUT netlist given as a parameter instead (schematic netlist today, the extracted
    build/qccm12t/pex/qccm12t_pex.spice later: same .subckt pins WL BL BLN VDD VSS),
  * renames the cell instances to the DUT's subckt name (so the same bench runs the 6T peer),
  * maps the storage-node names used by the control script (I1..I4) onto the DUT's nodes,
  * writes `bench_setup.spice` beside the deck: model section, temperature, the bench
    parameters (.param and .csparam, so the control script sees them) and the initial data
    (.ic) of every cell instance.
Corners come from spec/corners.csv; Monte Carlo runs use the `<model>_mm` sections with the
fixed seeds 1..N in one ngspice process (`setseed k` + `mc_source`).

`python -m plaquad.benches.bench_cell draw` redraws the bench schematics (they are the source);
`python -m plaquad.benches.bench_cell [--short] [--jobs N] [--dut PATH]` runs everything.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from plaquad.flow import ngspice
from plaquad.defs.cell_defs import STORAGE
from plaquad.flow.netlist import cell_netlist, xschem_netlist
from plaquad.flow.xsch import sym_pins
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
XDIR = ROOT / "cells" / "qccm12t" / "xschem"
BUILD = BUILD_ROOT / "cellfig"
RESULTS = BUILD_ROOT / "results"

# ---------------------------------------------------------------------------------------------
# Bench constants (stated in reports/cell_figures.md)
# ---------------------------------------------------------------------------------------------
ROWS = 16                  # cells on a bitline (the DUT + 15 dummies with WL low)
CWIRE = 8e-15              # bitline wire capacitance estimate: 16 rows x ~3 um pitch x ~0.15 fF/um
W_DRV, W_MUX, W_PCH = 1.0, 1.0, 1.0   # bench write driver nfet, column-mux nfet, precharge pfet (um)
T_WL, T_RF, T_WLW = 1e-9, 50e-12, 2e-9   # WL rise start, edge time, WL width (write/read benches)
T_DIST = 5e-9              # WL on-time in the read-disturb bench
T_HOLD = 1e-1              # DRV: time spent at the lowered supply (states settle: see report)
H_TOL = 0.25               # DRV: at the end of the hold every node within 25 % of its rail
T_RAMP = 10e-6             # DRV: supply ramp time down and up (quasi-static)
N_SEG = 20                 # DRV: pwl segments per ramp (time-step control)
V_RES = 0.01               # DRV resolution (V): fine steps of the downward sweep
V_STEP = 0.1               # DRV coarse steps of the downward sweep (V)
V_SLEEP = 1.0              # sleep supply of the spec (retention_1v0_fails)
N_ARRAY = 256
NMC_FULL, NMC_SHORT = 40, 10
SPEC_CORNERS = ["tt", "ss", "ff"]
EXTRA_DISTURB = ("fs", "sf", "ff125", "ss_m40")   # read-disturb corner search (report only)
LEAK_CORNERS = ["tt", "ss", "ff", "tt27", "ff85"]

# storage-node names used in the control scripts -> node of the DUT
NODE_MAP = {
    "qccm12t": {f"I{i}": f"I{i}" for i in range(1, 5)},
    "qccm10t": {f"I{i}": f"I{i}" for i in range(1, 5)},
    "sram6t": {"I1": "Q", "I3": "Q", "I2": "QB", "I4": "QB"},
}


# informational corners beyond spec/corners.csv (read-disturb corner search)
EXTRA_CORNERS = {"fs": dict(corner="fs", model="fs", vdd="1.8", temp="27"),
                 "sf": dict(corner="sf", model="sf", vdd="1.8", temp="27"),
                 "ff125": dict(corner="ff125", model="ff", vdd="1.98", temp="125"),
                 "ss_m40": dict(corner="ss_m40", model="ss", vdd="1.62", temp="-40")}


def corner(c: str) -> dict:
    return ngspice.CORNERS.get(c) or EXTRA_CORNERS[c]


def level(cell: str, node: str, value: int) -> int:
    return value if STORAGE[cell][node] else 1 - value


# ---------------------------------------------------------------------------------------------
# Bench schematics (drawn once; the .sch files are the committed source)
# ---------------------------------------------------------------------------------------------
DEV = {"v": "vsource.sym", "c": "capa.sym", "n": "sky130_fd_pr/nfet_01v8.sym",
       "p": "sky130_fd_pr/pfet_01v8.sym"}
TWO_PIN = {"p": (0, -30), "m": (0, 30)}
FET = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
       "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}
HDR = "v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def _esc(s: str) -> str:
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


class Sheet:
    """Grid placement with a net label on every pin (the style of plaquad/flow/xsch.py)."""

    def __init__(self, title: str):
        self.out = [HDR, f"T {{{_esc(title)}}} 0 -300 0 0 0.3 0.3 {{}}\n"]
        self.cols: dict = {}
        self.insts: list = []
        self.cell_pins = sym_pins(XDIR / "qccm12t.sym")

    def _xy(self, row: int):
        n = self.cols.get(row, 0)
        self.cols[row] = n + 1
        return 260 * n, row * 260

    def _lab(self, x, y, net, right=True):
        self.out.append(f"C {{lab_pin.sym}} {x} {y} {'2 0' if right else '0 0'} "
                        f"{{name=l{len(self.out)} lab={net}}}\n")

    def src(self, name, p, m, value, row=0):
        x, y = self._xy(row)
        self.out.append(f"C {{{DEV['v']}}} {x} {y} 0 0 {{name={name} value=\"{_esc(value)}\" "
                        f"savecurrent=false}}\n")
        self._lab(x, y - 30, p)
        self._lab(x, y + 30, m)

    def bsrc(self, name, p, m, expr, row=0):
        x, y = self._xy(row)
        self.out.append(f"C {{bsource.sym}} {x} {y} 0 0 {{name={name} VAR=V "
                        f"FUNC=\"{_esc(expr)}\" m=1}}\n")
        self._lab(x, y - 30, p)
        self._lab(x, y + 30, m)

    def cap(self, name, p, m, value, row=0):
        x, y = self._xy(row)
        self.out.append(f"C {{{DEV['c']}}} {x} {y} 0 0 {{name={name} m=1 value={_esc(value)}}}\n")
        self._lab(x, y - 30, p)
        self._lab(x, y + 30, m)

    def fet(self, name, kind, d, g, s, b, w, row=0):
        x, y = self._xy(row)
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.out.append(f"C {{{DEV[kind]}}} {x} {y} 0 0 {{name={name} W={w} L=0.15 nf=1 mult=1 "
                        f"model={model} spiceprefix=X}}\n")
        for pin, net in (("D", d), ("G", g), ("S", s), ("B", b)):
            px, py = FET[kind][pin]
            self._lab(x + px, y + py, net, right=pin != "G")

    def cell(self, name, wl, bl, bln, vdd, vss="0", row=0):
        m = re.match(r"(\w+)\[(\d+):(\d+)\]$", name)
        if m:   # a vector instance, netlisted by xschem from the high index down
            hi, lo = int(m.group(2)), int(m.group(3))
            self.insts += [f"{m.group(1)}[{k}]" for k in range(hi, lo - 1, -1)]
        else:
            self.insts.append(name)
        x, y = self._xy(row)
        self.out.append(f"C {{qccm12t.sym}} {x} {y} 0 0 {{name={name}}}\n")
        for pin, net in zip(("WL", "BL", "BLN", "VDD", "VSS"), (wl, bl, bln, vdd, vss)):
            px, py = self.cell_pins[pin]
            self._lab(x + px, y + py, net, right=px > 0)

    def code(self, name, text, x=0, y=-900):
        self.out.append(f"C {{code_shown.sym}} {x} {y} 0 0 {{name={name} only_toplevel=true "
                        f"value=\"{_esc(text)}\"}}\n")

    def text(self) -> str:
        return "".join(self.out)

    def write(self, path: Path):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())


SETUP = "* corner, DUT, bench parameters and initial data: written by plaquad/benches/bench_cell.py\n" \
        ".include bench_setup.spice\n"
WL_PWL = "pwl(0 0 {tw} 0 {tw+trf} {vdd} {tw+twl} {vdd} {tw+twl+trf} 0)"
PCH_PWL = "pwl(0 0 {tw} 0 {tw+trf} {vdd} {tw+twl+0.2e-9} {vdd} {tw+twl+0.2e-9+trf} 0)"


def _column(s: Sheet, c: str, dut_row: int, pch: bool, drivers: tuple | None,
            pch_gates: tuple = ("PCHB", "PCHB")):
    """A bitline pair BL<c>/BLN<c> with ROWS-1 dummy cells (WL low), wire capacitance, an
    optional precharge pair (gate nets for BL and BLN) and optional write drivers (gate nets
    for BL and BLN)."""
    bl, bln = f"BL{c}", f"BLN{c}"
    s.cell(f"xd{c.lower()}[{ROWS - 2}:0]", "0", bl, bln, "VDD", row=dut_row)
    s.cap(f"Cw{c}", bl, "0", "{cwire}", row=dut_row)
    s.cap(f"Cwn{c}", bln, "0", "{cwire}", row=dut_row)
    if pch:
        s.fet(f"Pp{c}", "p", bl, pch_gates[0], "VDD", "VDD", W_PCH, row=dut_row)
        s.fet(f"Ppn{c}", "p", bln, pch_gates[1], "VDD", "VDD", W_PCH, row=dut_row)
    if drivers:
        for side, net, g in (("", bl, drivers[0]), ("n", bln, drivers[1])):
            mid = f"WM{side}{c}"
            s.fet(f"Nm{side}{c}", "n", net, "VDD", mid, "0", W_MUX, row=dut_row + 1)
            s.fet(f"Nd{side}{c}", "n", mid, g, "0", "0", W_DRV, row=dut_row + 1)


CTRL_WRITE = """.control
let vhalf = vdd/2
let vlo = 0.1*vdd
let vhi = 0.9*vdd
tran 2p $&tstop
meas tran twl when v(WL)=$&vhalf rise=1
* column A: cell xa holds 1 (I1=I3=1), BL pulled low -> writes 0
meas tran a1 when v(xa.I1)=$&vlo fall=1
meas tran a3 when v(xa.I3)=$&vlo fall=1
meas tran a2 when v(xa.I2)=$&vhi rise=1
meas tran a4 when v(xa.I4)=$&vhi rise=1
meas tran ha1 when v(xa.I1)=$&vhalf fall=1
meas tran ha3 when v(xa.I3)=$&vhalf fall=1
meas tran ha2 when v(xa.I2)=$&vhalf rise=1
meas tran ha4 when v(xa.I4)=$&vhalf rise=1
* column B: cell xb holds 0, BLN pulled low -> writes 1
meas tran b1 when v(xb.I1)=$&vhi rise=1
meas tran b3 when v(xb.I3)=$&vhi rise=1
meas tran b2 when v(xb.I2)=$&vlo fall=1
meas tran b4 when v(xb.I4)=$&vlo fall=1
meas tran hb1 when v(xb.I1)=$&vhalf rise=1
meas tran hb3 when v(xb.I3)=$&vhalf rise=1
meas tran hb2 when v(xb.I2)=$&vhalf fall=1
meas tran hb4 when v(xb.I4)=$&vhalf fall=1
meas tran blmin min v(BLA)
let tfin = tstop - 10p
meas tran fa1 find v(xa.I1) at=$&tfin
meas tran fa2 find v(xa.I2) at=$&tfin
meas tran fa3 find v(xa.I3) at=$&tfin
meas tran fa4 find v(xa.I4) at=$&tfin
meas tran fb1 find v(xb.I1) at=$&tfin
meas tran fb2 find v(xb.I2) at=$&tfin
meas tran fb3 find v(xb.I3) at=$&tfin
meas tran fb4 find v(xb.I4) at=$&tfin
echo RESULT twl $&twl
echo RESULT a1 $&a1
echo RESULT a2 $&a2
echo RESULT a3 $&a3
echo RESULT a4 $&a4
echo RESULT ha1 $&ha1
echo RESULT ha2 $&ha2
echo RESULT ha3 $&ha3
echo RESULT ha4 $&ha4
echo RESULT b1 $&b1
echo RESULT b2 $&b2
echo RESULT b3 $&b3
echo RESULT b4 $&b4
echo RESULT hb1 $&hb1
echo RESULT hb2 $&hb2
echo RESULT hb3 $&hb3
echo RESULT hb4 $&hb4
echo RESULT blmin $&blmin
echo RESULT fa1 $&fa1
echo RESULT fa2 $&fa2
echo RESULT fa3 $&fa3
echo RESULT fa4 $&fa4
echo RESULT fb1 $&fb1
echo RESULT fb2 $&fb2
echo RESULT fb3 $&fb3
echo RESULT fb4 $&fb4
wrdata write_wave.txt v(WL) v(BLA) v(BLNA) v(xa.I1) v(xa.I2) v(xa.I3) v(xa.I4)
.endc
"""

CTRL_READ = """.control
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
"""

CTRL_DISTURB = """.control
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
"""

CTRL_LEAK = """.control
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
"""

# DRV: for each seed and each value: write the value at the corner supply (ideal bitline drive),
# lower VDD (with the bitlines, which sit at the supply in sleep) to v, hold, check that every
# storage node is within htol of its rail at the end of the hold (the static state: at -40 C
# a lost node drifts for milliseconds), restore slowly, check all nodes within 15 %. First v = vtop (1.0 V: retention_1v0_fails), then down in vstep steps to the
# first failure, then from the last pass down in vres steps: the result is the lowest supply
# reached from vtop without a failure (a lucky pass below a failure is not counted: far below
# the DRV a cell 'restores' to its preferred state whatever it held).
CTRL_DRV = """.control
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
"""


def sheet_write(setup: str, ctrl: str) -> "Sheet":
    s = Sheet("tb_write: write 0 on column A (BL pulled), write 1 on column B (BLN pulled); "
              "16 cells + wire per bitline; write driver = mux nfet + driver nfet on the low line, "
              "the high line held by its 1 um pfet (hold_high=1) or left floating (hold_high=0)")
    s.cell("xa", "WL", "BLA", "BLNA", "VDD", row=0)
    s.cell("xb", "WL", "BLB", "BLNB", "VDD", row=0)
    s.src("Vdd", "VDD", "0", "{vdd}", row=0)
    s.src("Vwl", "WL", "0", WL_PWL, row=0)
    s.src("Vpch", "PCHB", "0", PCH_PWL, row=0)
    s.src("Vwen", "WEN", "0", PCH_PWL, row=0)
    s.bsrc("Bhold", "PCHH", "0", "v(PCHB)*(1 - {hold_high})", row=0)
    _column(s, "A", 2, True, ("WEN", "0"), ("PCHB", "PCHH"))
    _column(s, "B", 4, True, ("0", "WEN"), ("PCHH", "PCHB"))
    s.code("SETUP", setup, 0, -700)
    s.code("CONTROL", ctrl, 900, -1400)
    return s


def sheet_read(setup: str, ctrl: str) -> "Sheet":
    s = Sheet("tb_read: read current into bitlines clamped at VDD (A: cell holds 0, B: holds 1); "
              "C: precharged floating bitline pair with 16 cells + wire")
    s.cell("xa", "WL", "BLA", "BLNA", "VDD", row=0)
    s.cell("xb", "WL", "BLB", "BLNB", "VDD", row=0)
    s.cell("xc", "WL", "BLC", "BLNC", "VDD", row=0)
    s.src("Vdd", "VDD", "0", "{vdd}", row=0)
    s.src("Vwl", "WL", "0", WL_PWL, row=0)
    s.src("Vpch", "PCHB", "0", "pwl(0 0 {tw} 0 {tw+trf} {vdd})", row=0)
    for c in "AB":
        s.src(f"Vbl{c.lower()}", f"BL{c}", "0", "{vdd}", row=1)
        s.src(f"Vbln{c.lower()}", f"BLN{c}", "0", "{vdd}", row=1)
    _column(s, "C", 3, True, None)
    s.code("SETUP", setup, 0, -700)
    s.code("CONTROL", ctrl, 900, -1100)
    return s


def sheet_read_disturb(setup: str, ctrl: str) -> "Sheet":
    s = Sheet("tb_read_disturb: both bitlines held at VDD, WL on for tdist; xa holds 0, xb holds 1; "
              "nmc fixed-seed mismatch runs")
    s.cell("xa", "WL", "BL", "BLN", "VDD", row=0)
    s.cell("xb", "WL", "BL", "BLN", "VDD", row=0)
    s.src("Vdd", "VDD", "0", "{vdd}", row=0)
    s.src("Vbl", "BL", "0", "{vdd}", row=0)
    s.src("Vbln", "BLN", "0", "{vdd}", row=0)
    s.src("Vwls", "WLS", "0", "pwl(0 0 {tw} 0 {tw+trf} 1 {tw+tdist} 1 {tw+tdist+trf} 0)", row=1)
    s.src("Vwla", "WLA", "0", "dc {vdd}", row=1)
    s.bsrc("Bwl", "WL", "0", "v(WLS)*v(WLA)", row=1)
    s.code("SETUP", setup, 0, -700)
    s.code("CONTROL", ctrl, 900, -1100)
    return s


def sheet_leak(setup: str, ctrl: str) -> "Sheet":
    s = Sheet("tb_leak: 16x16 = 256 cells (checkerboard data) with WL low and bitlines at the "
              "supply; single cells x0 (holds 0) and x1 (holds 1) on their own supplies")
    s.cell(f"xarr[{N_ARRAY - 1}:0]", "0", "BLA", "BLNA", "VDDA", row=0)
    s.cell("x0", "0", "BL0", "BLN0", "VDD0", row=0)
    s.cell("x1", "0", "BL1", "BLN1", "VDD1", row=0)
    for sfx in ("a", "0", "1"):
        S = sfx.upper()
        s.src(f"Vdd{sfx}", f"VDD{S}", "0", "{vdd}", row=1)
        s.src(f"Vbl{sfx}", f"BL{S}", "0", "{vdd}", row=1)
        s.src(f"Vbln{sfx}", f"BLN{S}", "0", "{vdd}", row=1)
    s.code("SETUP", setup, 0, -700)
    s.code("CONTROL", ctrl, 900, -1100)
    return s


def sheet_drv(setup: str, ctrl: str) -> "Sheet":
    s = Sheet("tb_drv: write a value at the corner supply, lower VDD (bitlines follow the supply, WL "
              "low), hold, restore, check; per seed a downward sweep of the supply")
    s.cell("x1", "WL", "BL", "BLN", "VDD", row=0)
    # ramps drawn in N_SEG segments: the corners are breakpoints, which keep the time step
    # short on the ramps while it grows freely during the long hold
    down = " ".join(f"{{t1+tr*{k / N_SEG:g}}} {k / N_SEG:g}" for k in range(1, N_SEG + 1))
    up = " ".join(f"{{t1+tr+thold+tr*{k / N_SEG:g}}} {1 - k / N_SEG:g}" for k in range(1, N_SEG + 1))
    s.src("Vshape", "SHAPE", "0", f"pwl(0 0 {{t1}} 0 {down} {{t1+tr+thold}} 1 {up})", row=1)
    s.src("Vret", "RET", "0", "dc 0.5", row=1)
    s.src("Vdat", "DAT", "0", "dc 1", row=1)
    s.src("Vwph", "WPH", "0", "pwl(0 1 1.5e-9 1 1.6e-9 0)", row=1)
    s.src("Vwl", "WL", "0", "pwl(0 0 0.2e-9 0 0.25e-9 {vdd} 1.2e-9 {vdd} 1.25e-9 0)", row=1)
    s.bsrc("Bvdd", "VDD", "0", "{vdd} - ({vdd} - v(RET))*v(SHAPE)", row=0)
    s.bsrc("Bbl", "BL", "0", "v(WPH)*{vdd}*v(DAT) + (1 - v(WPH))*v(VDD)", row=0)
    s.bsrc("Bbln", "BLN", "0", "v(WPH)*{vdd}*(1 - v(DAT)) + (1 - v(WPH))*v(VDD)", row=0)
    s.code("SETUP", setup, 0, -700)
    s.code("CONTROL", ctrl, 900, -1500)
    return s


SHEETS = {"write": (sheet_write, CTRL_WRITE), "read": (sheet_read, CTRL_READ),
          "read_disturb": (sheet_read_disturb, CTRL_DISTURB), "leak": (sheet_leak, CTRL_LEAK),
          "drv": (sheet_drv, CTRL_DRV)}


def rendered() -> dict:
    """path -> text of every file this module draws (benches, CACE templates, datasheet)."""
    out = {XDIR / f"tb_{name}.sch": fn(SETUP, ctrl).text() for name, (fn, ctrl) in SHEETS.items()}
    out.update(cace_rendered())
    return out


def draw() -> None:
    """(Re)draw the five bench schematics and the CACE templates and datasheet."""
    for path, text in rendered().items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def check() -> list[Path]:
    """Committed files that differ from the generator (empty list = in sync). For the datasheet
    only this module's part is compared (the strike part follows plaquad/flow/cace_run.py)."""
    bad = []
    for p, t in rendered().items():
        if p.name == "qccm12t.yaml":
            own = t[:t.index("  strike_")] if "  strike_" in t else t
            if not p.exists() or not p.read_text().startswith(own):
                bad.append(p)
        elif not p.exists() or p.read_text() != t:
            bad.append(p)
    return bad


# ---------------------------------------------------------------------------------------------
# Netlisting and deck preparation
# ---------------------------------------------------------------------------------------------
_NET_CACHE: dict = {}


def bench_netlist(bench: str) -> str:
    if bench not in _NET_CACHE:
        out = BUILD / "net" / f"pid{os.getpid()}"
        ngspice.prepare_dir(out)      # a testbench deck: one thread, even where it is only read
        p = xschem_netlist(XDIR / f"tb_{bench}.sch", out, subckt=False)
        _NET_CACHE[bench] = p.read_text()
    return _NET_CACHE[bench]


def adapt(text: str, subckt: str, nodes: dict) -> str:
    """Drop the cell subckt that xschem expanded, rename cell instances, map node names."""
    text = re.sub(r"(?ims)^\.subckt\s+qccm12t\b.*?^\.ends\b[^\n]*\n", "", text)
    text = re.sub(r"(?im)^(x\S+(?:\s+\S+){5})\s+qccm12t\s*$", rf"\1 {subckt}", text)
    if nodes:
        text = re.sub(r"(?i)\b(x[a-z0-9_\[\]]*)\.(I[1-4])\b",
                      lambda m: f"{m.group(1)}.{nodes[m.group(2).upper()]}", text)
    return text


def cell_instances(text: str) -> list[str]:
    return re.findall(r"(?im)^(x\S+)(?:\s+\S+){5}\s+\S+\s*$", text)


@dataclass
class Run:
    bench: str
    corner: str           # row of spec/corners.csv
    cell: str = "qccm12t"
    dut: Path | None = None
    mc: bool = False
    params: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)   # instance -> stored value (0/1)
    tag: str = "sch"

    @property
    def dir(self) -> Path:
        extra = "_mm" if self.mc else ""
        suffix = "".join(f"_{k}{v}" for k, v in sorted(self.params.items()) if k in ("seed", "vdd"))
        suffix += self.params.get("variant", "")
        return BUILD / self.tag / self.cell / f"{self.bench}_{self.corner}{extra}{suffix}"


def prepare(r: Run) -> Path:
    c = corner(r.corner)
    dut = Path(r.dut).resolve() if r.dut else cell_netlist(r.cell)
    text = adapt(bench_netlist(r.bench), r.cell, NODE_MAP.get(r.cell, {}))
    insts = cell_instances(text)
    p = dict(vdd=float(c["vdd"]))
    p.update(r.params)
    vdd = p["vdd"]
    lines = [f"* {r.bench} {r.corner} {r.cell} {dut.name}",
             ngspice.model_lib(c["model"] + ("_mm" if r.mc else "")),
             f".include {dut}", f".temp {c['temp']}", ".options method=gear"]
    if r.bench in ("drv", "leak") and not r.params.get("default_gmin"):
        # pA-level currents: the default gmin (1e-12 S on every node) and abstol (1 pA) would
        # be as large as the subthreshold currents being measured
        lines.append(".options gmin=1e-15 abstol=1e-15")
    for k, v in p.items():
        if isinstance(v, str):
            continue
        lines.append(f".param {k}={v:.12g}")
        lines.append(f".csparam {k}={{{k}}}")
    lines += ic_lines(insts, r.data, r.cell, f"{vdd:.6g}")
    d = r.dir
    ngspice.prepare_dir(d)
    (d / "bench_setup.spice").write_text("\n".join(lines) + "\n")
    deck = d / f"tb_{r.bench}.spice"
    deck.write_text(text)
    return deck


def ic_lines(insts: list, data: dict, cell: str, vdd: str) -> list[str]:
    """.ic of every storage node of every cell instance; data: instance -> value, '*' default,
    otherwise alternating 1/0 down the instance list."""
    ics = []
    for i, inst in enumerate(insts):
        val = data.get(inst, data.get("*"))
        val = i % 2 if val is None else val
        for n in STORAGE[cell]:
            ics.append(f"v({inst}.{n})={vdd if level(cell, n, val) else 0}")
    return [".ic " + " ".join(ics[i:i + 6]) for i in range(0, len(ics), 6)]


def mcrows(out: str) -> list[list[float]]:
    rows = []
    for line in out.splitlines():
        if line.startswith("MCROW"):
            vals = []
            for t in line.split()[1:]:
                try:
                    vals.append(float(t))
                except ValueError:
                    vals.append(math.nan)
            rows.append(vals)
    return rows


# ---------------------------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------------------------
def base_params() -> dict:
    return dict(tw=T_WL, trf=T_RF, twl=T_WLW, cwire=CWIRE)


def write_run(corner, cell="qccm12t", dut=None, tag="sch", hold_high=1, cwire=None) -> Run:
    p = base_params()
    p["hold_high"] = hold_high
    if cwire is not None:
        p["cwire"] = cwire
    p["tstop"] = T_WL + T_WLW + 1.5e-9
    data = {"xa": 1, "xb": 0, "*": None}
    return Run("write", corner, cell, dut, False, p, data, tag)


def write_parse(res: dict, vdd: float) -> dict:
    twl = res.get("twl", math.nan)
    a = [res.get(f"a{i}", math.nan) for i in range(1, 5)]
    b = [res.get(f"b{i}", math.nan) for i in range(1, 5)]
    ha = [res.get(f"ha{i}", math.nan) for i in range(1, 5)]
    hb = [res.get(f"hb{i}", math.nan) for i in range(1, 5)]
    fa = [res.get(f"fa{i}", math.nan) for i in range(1, 5)]
    fb = [res.get(f"fb{i}", math.nan) for i in range(1, 5)]
    # final state must be the written one (within 15 % of the rails)
    ok_a = all(abs(v - e * vdd) < 0.15 * vdd for v, e in zip(fa, (0, 1, 0, 1)))
    ok_b = all(abs(v - e * vdd) < 0.15 * vdd for v, e in zip(fb, (1, 0, 1, 0)))

    def worst(ts, ok):
        return max(ts) - twl if ok and not any(math.isnan(t) for t in ts + [twl]) else math.nan

    w0, w1 = worst(a, ok_a), worst(b, ok_b)
    h0, h1 = worst(ha, ok_a), worst(hb, ok_b)
    tw = max(w0, w1) if not (math.isnan(w0) or math.isnan(w1)) else math.nan
    return dict(write0=w0, write1=w1, write=tw, write0_50=h0, write1_50=h1,
                write_50=max(h0, h1) if not (math.isnan(h0) or math.isnan(h1)) else math.nan,
                bl_min=res.get("blmin", math.nan))


def read_run(corner, cell="qccm12t", dut=None, tag="sch", cwire=None) -> Run:
    p = base_params()
    if cwire is not None:
        p["cwire"] = cwire
    p["tstop"] = T_WL + T_WLW + 0.5e-9
    data = {"xa": 0, "xb": 1, "xc": 0, "*": 1}     # dummies on column C hold 1 (leak on BLN)
    return Run("read", corner, cell, dut, False, p, data, tag)


def read_parse(res: dict, vdd: float) -> dict:
    ia, ib = -res.get("ia", math.nan), -res.get("ib", math.nan)
    return dict(iread0=ia, iread1=ib, iread=min(ia, ib), t100=res.get("t100", math.nan) -
                res.get("twl", math.nan), dv05=res.get("dv05", math.nan))


def disturb_run(corner, nmc, cell="qccm12t", dut=None, tag="sch", nboost=0) -> Run:
    p = dict(tw=0.5e-9, trf=T_RF, tdist=T_DIST, nmc=nmc, nboost=nboost)
    p["tstop"] = p["tw"] + T_DIST + 1e-9
    return Run("read_disturb", corner, cell, dut, True, p, {"xa": 0, "xb": 1}, tag)


def disturb_parse(out: str, vdd: float, nmc: int) -> dict:
    rows = mcrows(out)
    exp = [0, 1, 0, 1, 1, 0, 1, 0]     # xa holds 0 (I1..I4 = 0 1 0 1), xb holds 1
    flips, bumps, valid = 0, [], 0
    for r in rows:
        if len(r) != 13 or any(math.isnan(x) for x in r):
            continue
        valid += 1
        bumps.append(max(r[1:5]))
        if any(abs(v - e * vdd) >= 0.15 * vdd for v, e in zip(r[5:], exp)):
            flips += 1
    n = len(rows)
    ok = valid == nmc
    boost = []
    for line in out.splitlines():
        if line.startswith("BOOST"):
            try:
                boost.append(float(line.split()[2]))
            except (IndexError, ValueError):
                boost.append(math.nan)
    return dict(flips=flips if ok else math.nan, runs=valid, bump_max=max(bumps) if bumps else math.nan,
                bump_mean=sum(bumps) / len(bumps) if bumps else math.nan, bumps=bumps, nrows=n,
                boost=boost, boost_min=min(boost) if boost else math.nan)


def leak_run(corner, cell="qccm12t", dut=None, tag="sch", seed=0) -> Run:
    p = dict(domc=1 if seed else 0, seed=seed)
    data = {"x0": 0, "x1": 1}
    # checkerboard over the 16x16 array (instance xarr[k], row k // 16, column k % 16)
    for k in range(N_ARRAY):
        data[f"xarr[{k}]"] = (k // 16 + k % 16) % 2
    return Run("leak", corner, cell, dut, bool(seed), p, data, tag)


def leak_parse(res: dict) -> dict:
    g = lambda k: -res.get(k, math.nan)
    arr = g("iarr") + g("iarrbl") + g("iarrbln")
    c0 = g("i0") + g("i0bl") + g("i0bln")
    c1 = g("i1") + g("i1bl") + g("i1bln")
    return dict(array=arr, array_vdd=g("iarr"), array_bl=g("iarrbl") + g("iarrbln"),
                cell0=c0, cell1=c1, cell_avg=(c0 + c1) / 2)


def drv_run(corner, nmc, cell="qccm12t", dut=None, tag="sch", thold=T_HOLD, tramp=T_RAMP) -> Run:
    p = dict(nmc=nmc, thold=thold, vtop=V_SLEEP, vres=V_RES, vstep=V_STEP, t1=2e-9, tr=tramp,
             htol=H_TOL)
    # ngspice prints $&x with 7 digits: stop a little beyond the check instant
    p["tchk"] = p["t1"] + 2 * tramp + thold + 20e-9
    p["tstop"] = p["tchk"] * (1 + 1e-5) + 20e-9
    return Run("drv", corner, cell, dut, True, p, {"x1": 0}, tag)


def drv_parse(out: str, nmc: int) -> dict:
    per = {}
    for r in mcrows(out):
        if len(r) != 4:
            continue
        k, val, ok1, hi = int(r[0]), int(r[1]), r[2], r[3]
        per.setdefault(k, {})[val] = (ok1, hi)
    complete = [k for k in range(1, nmc + 1) if len(per.get(k, {})) == 2]
    if len(complete) != nmc:
        return dict(drv=math.nan, fails_1v0=math.nan, per_run=[], runs=len(complete))
    drvs = [max(per[k][0][1], per[k][1][1]) for k in complete]
    fails = sum(1 for k in complete if min(per[k][0][0], per[k][1][0]) < 0.5)
    return dict(drv=max(drvs), fails_1v0=fails, per_run=drvs, runs=len(complete),
                drv_by_value={v: [per[k][v][1] for k in complete] for v in (0, 1)})


# ---------------------------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------------------------
def simulate(runs: list[Run], jobs: int) -> list[str]:
    decks = [prepare(r) for r in runs]
    return ngspice.run_many(decks, max(1, jobs))


def figures(cell="qccm12t", short=False, jobs=3, dut=None, tag="sch", corners=None,
            benches=("write", "read", "read_disturb", "leak", "drv"), nmc=None,
            extra_disturb=(), leak_corners=None, boost=False, leak_mc=False,
            cwire=None) -> dict:
    """Run the benches (one ngspice process per bench and corner, `jobs` at a time); return
    {bench: {corner: parsed figures}}. Keys 'leak_mm' hold the 256-cell array with local
    mismatch (seed 1) when leak_mc; 'read_disturb' runs carry the WL-boost margin when boost."""
    corners = list(corners or SPEC_CORNERS)
    nmc = nmc or (NMC_SHORT if short else NMC_FULL)
    leak_corners = leak_corners or (["tt27", "ff85"] if short else LEAK_CORNERS)
    runs, keys = [], []
    for b in benches:
        if b == "write":
            for c in corners:
                runs.append(write_run(c, cell, dut, tag, cwire=cwire)); keys.append((b, c))
        elif b == "read":
            for c in corners:
                runs.append(read_run(c, cell, dut, tag, cwire=cwire)); keys.append((b, c))
        elif b == "read_disturb":
            for c in corners + [c for c in extra_disturb if c not in corners]:
                runs.append(disturb_run(c, nmc, cell, dut, tag, nboost=nmc if boost else 0))
                keys.append((b, c))
        elif b == "leak":
            for c in leak_corners:
                runs.append(leak_run(c, cell, dut, tag)); keys.append((b, c))
                if leak_mc and c in ("tt27", "ff85"):
                    runs.append(leak_run(c, cell, dut, tag, seed=1)); keys.append(("leak_mm", c))
        elif b == "drv":
            for c in corners:
                runs.append(drv_run(c, nmc, cell, dut, tag)); keys.append((b, c))
    # longest first (DRV, then the disturb Monte Carlo, then the 256-cell array)
    rank = {"drv": 0, "read_disturb": 1, "leak": 2}
    order = sorted(range(len(runs)), key=lambda i: rank.get(runs[i].bench, 3))
    t0 = time.time()
    outs = simulate([runs[i] for i in order], jobs)
    res: dict = {"_wall": time.time() - t0, "_nmc": nmc, "_cell": cell,
                 "_dirs": {keys[i]: runs[i].dir for i in range(len(runs))}}
    for i, out in zip(order, outs):
        b, c = keys[i]
        vdd = float(corner(c)["vdd"])
        if b == "write":
            v = write_parse(ngspice.results(out), vdd)
        elif b == "read":
            v = read_parse(ngspice.results(out), vdd)
        elif b == "read_disturb":
            v = disturb_parse(out, vdd, nmc)
        elif b.startswith("leak"):
            v = leak_parse(ngspice.results(out))
        else:
            v = drv_parse(out, nmc)
        res.setdefault(b, {})[c] = v
    return res


# ---------------------------------------------------------------------------------------------
# CACE templates (cells/qccm12t/cace/templates): the same bench drawings, with CACE placeholders
# for corner/supply/temperature/DUT and a line that writes the figure for CACE to read
# ---------------------------------------------------------------------------------------------
CACE_DIR = ROOT / "cells" / "qccm12t" / "cace"
# values in SI units (CACE scales them to the unit of the spec entry)
CACE_DATA = {
    "write": """let vh = vdd/2
let okf = (fa1 lt vh) and (fa2 gt vh) and (fa3 lt vh) and (fa4 gt vh) and (fb1 gt vh) and (fb2 lt vh) and (fb3 gt vh) and (fb4 lt vh)
compose tall values $&a1 $&a2 $&a3 $&a4 $&b1 $&b2 $&b3 $&b4
let wt = vecmax(tall) - twl
if okf lt 0.5
  let wt = 1
end
echo $&wt > CACE{simpath}/CACE{filename}_CACE{N}.data
""",
    "leak": """let arr = -(iarr + iarrbl + iarrbln)
let cell = -(i0 + i0bl + i0bln + i1 + i1bl + i1bln)*0.5
echo $&arr $&cell > CACE{simpath}/CACE{filename}_CACE{N}.data
""",
}


def cace_setup(run: "Run", insts: list) -> str:
    lines = ["* written by plaquad/benches/bench_cell.py (draw_cace)",
             ngspice.cace_model_lib(),
             ".include CACE{DUT_path}", ".temp CACE{temperature}", ".options method=gear"]
    if run.bench in ("drv", "leak"):
        lines.append(".options gmin=1e-15 abstol=1e-15")
    lines += [".param vdd=CACE{vdd}", ".csparam vdd={vdd}"]
    for k, v in run.params.items():
        if not isinstance(v, str):
            lines += [f".param {k}={v:.12g}", f".csparam {k}={{{k}}}"]
    lines += ic_lines(insts, run.data, run.cell, "CACE{vdd}")
    return "\n".join(lines) + "\n"


def _cace_param(name, display, desc, template, variables, specs, corner) -> str:
    c = ngspice.CORNERS[corner]
    out = [f"  {name}:", f"    display: {display}", f"    description: {desc}", "    spec:"]
    for var, unit, sense, val in specs:
        out += [f"      {var}:", f"        display: {var}", f"        unit: {unit}",
                f"        {sense}:", f"          value: {val}"]
    out += ["    tool:", "      ngspice:", f"        template: {template}", "        format: ascii",
            "        suffix: .data", f"        variables: [{', '.join(variables)}]",
            "    conditions:",
            "      corner:", f"        enumerate: [{c['model']}]",
            "      vdd:", f"        enumerate: [{float(c['vdd']):g}]",
            "      temperature:", f"        enumerate: [{float(c['temp']):g}]"]
    return "\n".join(out) + "\n"


def datasheet_yaml() -> str:
    """cells/qccm12t/cace/qccm12t.yaml: the write and leakage benches of this module, limits
    read from spec/spec.csv, plus the strike parameters generated by plaquad/flow/cace_run.py."""
    from plaquad.flow.cace_run import SHAPES as _SH, strike_params_yaml
    from plaquad.flow.spec_check import load_spec
    spec = {r["id"]: r for r in load_spec(ROOT / "spec" / "spec.csv")}
    lim = lambda rid, c: spec[rid]["lim"].get(c, spec[rid]["lim"].get("all"))
    head = f"""# CACE datasheet of qccm12t. Generated by `python -m plaquad.benches.bench_cell draw` (write and
# leakage benches, limits read from spec/spec.csv) and plaquad/flow/cace_run.py (strike part).
name: qccm12t
description: QCCM12T radiation-hardened bit cell (Plaquad), cell figures and particle strike
PDK: sky130A
cace_format: 5.2

authorship:
  designer: Plaquad
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  templates: cace/templates
  scripts: cace/scripts
  netlist: ../../build/cace/qccm12t/netlist
  runs: ../../build/cace/qccm12t/runs

pins:
  WL:
    description: word line
    type: signal
    direction: input
  BL:
    description: bit line (I1 and I3 through N5 and N7)
    type: signal
    direction: inout
  BLN:
    description: complementary bit line (I4 and I2 through N6 and N8)
    type: signal
    direction: inout
  VDD:
    description: cell supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    typical: tt
  vdd:
    display: VDD
    unit: V
    typical: 1.8
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  charge:
    display: Strike charge
    description: collected charge of the double-exponential pulse
    unit: fC
    typical: 50
  tau_r:
    display: Rise time constant
    unit: ps
    typical: {_SH['bulk130'][0] * 1e12:g}
  tau_f:
    display: Fall time constant
    unit: ps
    typical: {_SH['bulk130'][1] * 1e12:g}

parameters:
"""
    parts = []
    for c in SPEC_CORNERS:
        parts.append(_cace_param(
            f"write_time_{c}", f"Write time {c}",
            f"WL rise (50 %) to all four nodes within 10 % of their new rail, worst of both "
            f"directions; 16-cell bitline, bench write driver (tb_write), {c}",
            "tb_write.sch", ["write_time"], [("write_time", "ns", "maximum", lim("write_time", c))], c))
    for c, rid in (("tt27", "sleep_leak_tt27"), ("ff85", "sleep_leak_ff85")):
        parts.append(_cace_param(
            f"sleep_leak_{c}", f"Array sleep leakage {c}",
            f"256 cells (checkerboard), WL low, bitlines at the 1.0 V sleep supply; current from "
            f"VDD and both bitlines (tb_leak), {c}",
            "tb_leak.sch", ["array_leak", "cell_leak"],
            [("array_leak", "nA", "maximum", lim(rid, c)), ("cell_leak", "pA", "maximum", "any")], c))
    parts.append(_cace_param(
        "cell_leak_tt", "Cell leakage tt 1.8 V", "one cell (average of both values) and the "
        "256-cell array at 1.8 V, 27 C (compared only)", "tb_leak.sch", ["array_leak", "cell_leak"],
        [("array_leak", "nA", "maximum", "any"), ("cell_leak", "pA", "maximum", "any")], "tt"))
    return head + "".join(parts) + strike_params_yaml("qccm12t")


def cace_rendered() -> dict:
    out = {CACE_DIR / "qccm12t.yaml": datasheet_yaml()}
    for bench, run in (("write", write_run("tt")), ("leak", leak_run("tt"))):
        fn, ctrl = SHEETS[bench]
        probe = fn("", "")                       # instance list of the drawing
        ctrl_c = ctrl.replace(".endc", CACE_DATA[bench] + ".endc")
        if bench == "write":                     # no waveform dump under CACE
            ctrl_c = "\n".join(l for l in ctrl_c.splitlines() if not l.startswith("wrdata")) + "\n"
        out[CACE_DIR / "templates" / f"tb_{bench}.sch"] = fn(cace_setup(run, probe.insts), ctrl_c).text()
    return out


def spec_rows(res: dict, cell: str = "qccm12t", tag: str = "sch") -> list[tuple]:
    rows = []
    b = lambda x: f"{cell}/tb_{x}" + ("" if tag == "sch" else f"@{tag}")
    for c, v in res.get("write", {}).items():
        rows.append(("write_time", c, v["write"] * 1e9, b("write")))
    for c, v in res.get("read_disturb", {}).items():
        if c in SPEC_CORNERS:
            rows.append(("read_disturb_flips", c, v["flips"], b("read_disturb")))
    for c, v in res.get("drv", {}).items():
        rows.append(("drv", c, v["drv"], b("drv")))
        rows.append(("retention_1v0_fails", c, v["fails_1v0"], b("drv")))
    for c, v in res.get("leak", {}).items():
        if c == "tt27":
            rows.append(("sleep_leak_tt27", c, v["array"] * 1e9, b("leak")))
        if c == "ff85":
            rows.append(("sleep_leak_ff85", c, v["array"] * 1e9, b("leak")))
    return rows


def write_csvs(res: dict, cell="qccm12t", tag="sch") -> list[Path]:
    """One CSV per bench under build/results (rows id,corner,value,bench)."""
    rows = spec_rows(res, cell, tag)
    paths = []
    for bench in sorted({r[3] for r in rows}):
        p = RESULTS / f"{bench.replace('/', '_').replace('@', '_')}.csv"
        ngspice.write_results(p, [r for r in rows if r[3] == bench])
        paths.append(p)
    return paths


# ---------------------------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------------------------
REPORT = ROOT / "reports" / "cell_figures.md"
FIG = ROOT / "reports" / "cell_figures.png"


def _f(x, fmt="{:.3g}"):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return fmt.format(x)


def _mean(xs):
    xs = [x for x in xs if not math.isnan(x)]
    return sum(xs) / len(xs) if xs else math.nan


def _wave(d: Path):
    import numpy as np
    a = np.loadtxt(d / "write_wave.txt")
    return a[:, 0], a[:, 1::2]


WAVE_WINDOW = (0.8e-9, 2.2e-9)      # the write waveform plotted (and kept in the report input)
WAVE_POINTS = 300


def wave_numbers(res: dict) -> dict:
    """The numbers the report reads off the write waveforms (write_wave.txt in build/), so that
    the report input needs no file of build/: per corner the minimum of the high bitline BLN
    during the 1->0 write, and the tt waveform in the plotted window, thinned to WAVE_POINTS."""
    import numpy as np
    out = {"bln_min": {}}
    for (b, c), d in res["_dirs"].items():
        if b == "write":
            out["bln_min"][c] = float(_wave(d)[1][:, 2].min())
    t, v = _wave(res["_dirs"][("write", "tt")])
    keep = np.flatnonzero((t >= WAVE_WINDOW[0]) & (t <= WAVE_WINDOW[1]))
    keep = keep[np.linspace(0, len(keep) - 1, min(WAVE_POINTS, len(keep))).astype(int)] if len(keep) else keep
    out["t"] = [float(f"{x:.4g}") for x in t[keep]]
    out["v"] = [[round(float(x), 3) for x in v[i, :7]] for i in keep]
    return out


def report_input(res: dict, peer: dict) -> dict:
    """The full form's results as its report reads them (plain data, no build/ paths)."""
    res = dict(res)
    res["_wave"] = ri.optional("bench_cell write waveforms", wave_numbers, res) or {}
    st = dict(res["_studies"])
    fl = {}
    for c, d in st["floating"].items():
        d = dict(d)
        dd = d.pop("dir")
        fl[c] = d | {"bln_min": ri.optional(f"bench_cell floating-bitline minimum {c}",
                                            lambda: float(_wave(dd)[1][:, 2].min()))}
    res["_studies"] = st | {"floating": fl}
    res.pop("_dirs", None)
    return dict(res=res, peer={k: v for k, v in peer.items() if k != "_dirs"})


def plot(res: dict, peer: dict, path: Path = FIG) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(1, 3, figsize=(13, 3.6), dpi=90)
    wv = res.get("_wave", {})
    if wv.get("t"):
        import numpy as np
        t, v = np.array(wv["t"]), np.array(wv["v"])
        for k, lab in enumerate(["WL", "BL", "BLN", "I1", "I2", "I3", "I4"]):
            ax[0].plot(t * 1e9, v[:, k], lw=1.6 if k >= 3 else 1.0, ls="-" if k >= 3 else "--",
                       label=lab)
    ax[0].set(xlim=(0.8, 2.2), xlabel="time (ns)", ylabel="V",
              title=f"QCCM12T write 1->0, tt: {_f(res['write']['tt']['write'] * 1e9, '{:.2f}')} ns")
    ax[0].legend(fontsize=7, ncol=2)
    bins = [0.0 + 0.02 * k for k in range(0, 31)]
    for c in SPEC_CORNERS:
        ax[1].hist([x for x in res["drv"][c].get("per_run", []) if not math.isnan(x)], bins=bins,
                   histtype="step", lw=1.5, label=f"QCCM12T {c}")
    ax[1].hist([x for x in peer["drv"]["ss"].get("per_run", []) if not math.isnan(x)], bins=bins,
               histtype="stepfilled", alpha=0.3, label="6T ss")
    ax[1].axvline(pick_limit("drv", "tt"), color="k", ls=":", label="limit")
    ax[1].set(xlabel="DRV per MC run (V)", ylabel="runs", xlim=(0, 1.0),
              title=f"data-retention voltage, {res['_nmc']} seeds")
    ax[1].legend(fontsize=7)
    cs = [c for c in res["read_disturb"]]
    ax[2].bar(range(len(cs)), [res["read_disturb"][c]["boost_min"] for c in cs], color="tab:blue",
              label="QCCM12T")   # a NaN bar is left empty
    pc = [c for c in cs if c in peer["read_disturb"]]
    ax[2].bar([cs.index(c) + 0.3 for c in pc], [peer["read_disturb"][c]["boost_min"] for c in pc],
              width=0.3, color="tab:orange", label="6T")
    ax[2].set_xticks(range(len(cs)), cs, fontsize=8)
    ax[2].set(ylabel="WL level at first flip (x VDD)", ylim=(1, 2.1),
              title="read-disturb margin (min over seeds)")
    ax[2].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def pick_limit(rid: str, c: str) -> float:
    from plaquad.flow.spec_check import load_spec, pick
    for r in load_spec(ROOT / "spec" / "spec.csv"):
        if r["id"] == rid:
            return pick(r["lim"], c)
    raise KeyError(rid)


def spec_table(res: dict) -> list[str]:
    from plaquad.flow.spec_check import load_spec, pick
    spec = {r["id"]: r for r in load_spec(ROOT / "spec" / "spec.csv")}
    out = ["| row | corner | measured | limit | brief | margin | unit | status |",
           "|---|---|---|---|---|---|---|---|"]
    for rid, c, val, _ in spec_rows(res):
        r = spec[rid]
        lim, brief = pick(r["lim"], c), pick(r["brief"], c)
        if val is None or (isinstance(val, float) and math.isnan(val)):
            st, m = "FAIL (no result)", math.nan
        elif lim is None or (isinstance(lim, float) and math.isnan(lim)):
            st, m = "FAIL (no limit)", math.nan
        else:
            m = lim - val if r["sense"] == "max" else val - lim
            st = "PASS" if m >= 0 else "FAIL"     # a NaN limit or margin compares False: FAIL
        out.append(f"| {rid} | {c} | {_f(val, '{:.4g}')} | {_f(lim, '{:g}')} | {_f(brief, '{:g}')} | {_f(m, '{:.4g}')} | "
                   f"{r['unit']} | {st} |")
    return out


def write_report(res: dict, peer: dict, out: Path = REPORT.parent) -> list[Path]:
    """reports/cell_figures.md (+ PNG) from report_input()'s res and peer (no file of build/ read)."""
    out.mkdir(parents=True, exist_ok=True)
    plot(res, peer, out / FIG.name)
    nmc = res["_nmc"]
    st = res["_studies"]
    L = ["# QCCM12T cell figures (schematic level), with the 6T peer",
         "",
         "Generated by `python -m plaquad.benches.bench_cell` (full form; `make` runs it through the campaign). "
         "Every number below comes from the ngspice runs of that command: the xschem benches "
         "`cells/qccm12t/xschem/tb_{write,read,read_disturb,leak,drv}.sch` netlisted into build/, "
         "DUT = `build/qccm12t/net/qccm12t.spice` (the xschem netlist of the cell). "
         f"Monte Carlo: local mismatch (`<corner>_mm` sections), fixed seeds 1..{nmc}, one ngspice "
         "process per bench and corner (`setseed k` + `mc_source`). Wall time of this run "
         f"(QCCM12T + 6T, 3 processes in parallel): {_f(res.get('_total_wall'), '{:.0f}')} s.",
         "",
         "Corners (spec/corners.csv): tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V -40 C; "
         "tt27 and ff85 at 1.0 V for the sleep leakage.",
         "",
         "## Spec rows (QCCM12T, schematic)",
         ""] + spec_table(res) + [""]
    # ------------------------------------------------------------------ per-corner table
    L += ["## QCCM12T per corner", "",
          "| figure | " + " | ".join(SPEC_CORNERS) + " |", "|---" * (len(SPEC_CORNERS) + 1) + "|"]

    def row(name, fn):
        L.append(f"| {name} | " + " | ".join(fn(c) for c in SPEC_CORNERS) + " |")

    w, rd, di, dv, lk = res["write"], res["read"], res["read_disturb"], res["drv"], res["leak"]
    row("write time, WL 50 % to last node within 10 % of its rail (ns), worst direction",
        lambda c: _f(w[c]["write"] * 1e9))
    row("write time to last node crossing 50 % (ns)", lambda c: _f(w[c]["write_50"] * 1e9))
    row("high bitline (BLN, held by its 1 um pfet) during the 1->0 write: minimum (V)",
        lambda c: _f(res.get("_wave", {}).get("bln_min", {}).get(c), "{:.2f}"))
    fl = st["floating"]
    row("write time with the high line left floating instead (ns, report only)",
        lambda c: _f(fl[c]["write"] * 1e9))
    row("... floating high bitline minimum during that write (V)",
        lambda c: _f(fl[c].get("bln_min"), "{:.2f}"))
    row("read current into a bitline clamped at VDD (uA), min of both values",
        lambda c: _f(rd[c]["iread"] * 1e6))
    row("WL 50 % to 100 mV differential on a precharged 16-cell bitline (ps)",
        lambda c: _f(rd[c]["t100"] * 1e12))
    row(f"read disturb: runs with a flipped node / runs (x2 cells each)",
        lambda c: f"{_f(di[c]['flips'], '{:g}')} / {di[c]['runs']}")
    row("read disturb: highest 0-node bump over the MC runs (mV)", lambda c: _f(di[c]["bump_max"] * 1e3, "{:.0f}"))
    row("read disturb margin: WL level at the first flip, min over seeds (x VDD)",
        lambda c: _f(di[c]["boost_min"], "{:.2f}"))
    row("DRV, worst MC run (V)", lambda c: _f(dv[c]["drv"], "{:.2f}"))
    row("DRV, mean of the MC runs (V)", lambda c: _f(_mean(dv[c]["per_run"]), "{:.3f}"))
    row("MC runs losing data at a 1.0 V supply", lambda c: _f(dv[c]["fails_1v0"], "{:g}"))
    row("cell leakage at the corner supply (pA), mean of both values", lambda c: _f(lk[c]["cell_avg"] * 1e12))
    L.append("")
    # ------------------------------------------------------------------ leakage
    L += ["## Leakage", "",
          "Hold condition: WL low, BL and BLN held at the supply (precharged at the sleep supply), "
          "checkerboard data in the 256-cell array (16x16 instances simulated, not 256x one cell). "
          "The array figure is the current drawn from VDD plus both bitline supplies. "
          "`.options gmin=1e-15 abstol=1e-15`: with ngspice's default gmin (1 pS on every node) "
          f"and abstol (1 pA) the tt27 array figure is {_f(st['leak_default_gmin']['array'] * 1e9)} nA "
          f"instead of {_f(lk['tt27']['array'] * 1e9)} nA: the difference is gmin current, not the cell. "
          "The mismatch column is one sample of the 256 cells with local mismatch (tt_mm / ff_mm, "
          "seed 1): the exponential dependence on Vt puts the leakage of a real array a few % above "
          "the nominal figure that the spec row reports (the corner of spec/corners.csv); both "
          "are inside the limit.",
          "",
          "| corner | VDD (V) | T (C) | cell, stored 0 (pA) | cell, stored 1 (pA) | array 256 (nA) | of which bitlines (nA) | array with mismatch, seed 1 (nA) | 6T cell (pA) | 6T array (nA) |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c in LEAK_CORNERS:
        k = corner(c)
        mm = res.get("leak_mm", {}).get(c)
        pk = peer["leak"].get(c)
        L.append(f"| {c} | {k['vdd']} | {k['temp']} | {_f(lk[c]['cell0'] * 1e12)} | {_f(lk[c]['cell1'] * 1e12)} | "
                 f"{_f(lk[c]['array'] * 1e9)} | {_f(lk[c]['array_bl'] * 1e9)} | "
                 f"{_f(mm['array'] * 1e9) if mm else '-'} | {_f(pk['cell_avg'] * 1e12) if pk else '-'} | "
                 f"{_f(pk['array'] * 1e9) if pk else '-'} |")
    L.append("")
    # ------------------------------------------------------------------ disturb corners
    cs = list(di)
    worst = min(cs, key=lambda c: (di[c]["boost_min"], -di[c]["bump_max"]))
    worst_spec = min(SPEC_CORNERS, key=lambda c: (di[c]["boost_min"], -di[c]["bump_max"]))
    L += ["## Read disturb: which corner is worst", "",
          f"Bench: both bitlines held at VDD by ideal sources for the whole WL pulse ({T_DIST * 1e9:g} ns), "
          "i.e. a read that never lets the bitline fall (worse than a real precharged bitline, "
          "which discharges on the 0 side). Two cells per run (one holding 0, one holding 1), "
          f"{nmc} seeds. Flip = any storage node more than 15 % of VDD away from its rail after "
          "the WL falls. The margin column raises the WL level in steps of 5 % of VDD (same "
          "seeds) until a node flips: it measures how far the access devices may be "
          "strengthened relative to the pull-downs before a read destroys the data.",
          "",
          "| corner | VDD | T | runs with a flip | max bump (mV) | mean bump (mV) | max bump / VDD | WL level at first flip, min (x VDD) | 6T flips | 6T max bump (mV) | 6T WL level at first flip (x VDD) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cs:
        k = corner(c)
        d = di[c]
        pd = peer["read_disturb"].get(c)
        L.append(f"| {c} | {k['vdd']} | {k['temp']} | {_f(d['flips'], '{:g}')}/{d['runs']} | "
                 f"{_f(d['bump_max'] * 1e3, '{:.0f}')} | {_f(d['bump_mean'] * 1e3, '{:.0f}')} | "
                 f"{_f(d['bump_max'] / float(k['vdd']), '{:.3f}')} | {_f(d['boost_min'], '{:.2f}')} | "
                 + (f"{_f(pd['flips'], '{:g}')}/{pd['runs']} | {_f(pd['bump_max'] * 1e3, '{:.0f}')} | "
                    f"{_f(pd['boost_min'], '{:.2f}')} |" if pd else "- | - | - |"))
    L += ["", f"Worst corner by the margin (lowest WL level at the first flip): **{worst}** "
          f"({di[worst]['boost_min']:.2f} x VDD); among the spec corners: **{worst_spec}** "
          f"({di[worst_spec]['boost_min']:.2f} x VDD). (fs, sf at 1.8 V 27 C; ff125 = ff 1.98 V "
          "125 C; ss_m40 = ss 1.62 V -40 C: informational corners outside spec/corners.csv.)", ""]
    L += disturb_discussion(res, peer, worst_spec)
    # ------------------------------------------------------------------ DRV
    L += ["## Data-retention voltage", "",
          "Per seed and per stored value: write the value at the corner supply through the "
          "access devices (ideal bitline drive), ramp VDD (and the bitlines, which sit at the "
          f"supply in sleep; WL low) down in {T_RAMP * 1e6:g} us to the test level, hold "
          f"{T_HOLD * 1e3:g} ms, ramp back up in {T_RAMP * 1e6:g} us, wait 20 ns. Pass = every "
          f"storage node within {H_TOL * 100:g} % of its rail at the end of the hold AND within "
          "15 % of its rail after the restore. First test at 1.0 V (the sleep supply: "
          f"retention_1v0_fails), then down in {V_STEP * 1e3:g} mV steps to the first failure and "
          f"back up in {V_RES * 1e3:g} mV steps; the DRV of a run is the lowest supply reached from "
          "1.0 V without a failure, worst of the two values. The spec row is the worst run.",
          "",
          "| corner | DRV worst run (V) | mean (V) | worst run, stored 1 (V) | worst run, stored 0 (V) | runs failing at 1.0 V | 6T DRV worst (V) | 6T mean (V) | 6T fails at 1.0 V |",
          "|---|---|---|---|---|---|---|---|---|"]
    for c in SPEC_CORNERS:
        d, pd = dv[c], peer["drv"][c]
        L.append(f"| {c} | {_f(d['drv'], '{:.2f}')} | {_f(_mean(d['per_run']), '{:.3f}')} | "
                 f"{_f(_worst(d, 1), '{:.2f}')} | {_f(_worst(d, 0), '{:.2f}')} | "
                 f"{_f(d['fails_1v0'], '{:g}')} | {_f(pd['drv'], '{:.2f}')} | "
                 f"{_f(_mean(pd['per_run']), '{:.3f}')} | {_f(pd['fails_1v0'], '{:g}')} |")
    L += [""] + drv_discussion(res, peer)
    # ------------------------------------------------------------------ 6T write/read
    pw, pr = peer["write"], peer["read"]
    L += ["## 6T peer, write and read (same benches, same bitline and driver)", "",
          "| figure | " + " | ".join(SPEC_CORNERS) + " |", "|---" * (len(SPEC_CORNERS) + 1) + "|"]
    L.append("| 6T write time, 10 %/90 % (ns) | " + " | ".join(_f(pw[c]["write"] * 1e9) for c in SPEC_CORNERS) + " |")
    L.append("| QCCM12T / 6T write time | " + " | ".join(_f(w[c]["write"] / pw[c]["write"]) for c in SPEC_CORNERS) + " |")
    L.append("| 6T read current (uA) | " + " | ".join(_f(pr[c]["iread"] * 1e6) for c in SPEC_CORNERS) + " |")
    L.append("| QCCM12T / 6T read current | " + " | ".join(_f(rd[c]["iread"] / pr[c]["iread"]) for c in SPEC_CORNERS) + " |")
    L += ["", "![write waveform, DRV histogram, read-disturb margin](cell_figures.png)", ""]
    L += BENCH_NOTES
    (out / REPORT.name).write_text(ri.no_nan("\n".join(L) + "\n"))
    return [out / REPORT.name, out / FIG.name]


def _worst(d: dict, value: int) -> float:
    """The worst run's DRV for one stored value (NaN when the Monte Carlo was incomplete)."""
    xs = [x for x in d.get("drv_by_value", {}).get(value, []) if not math.isnan(x)]
    return max(xs) if xs else math.nan


def disturb_discussion(res: dict, peer: dict, worst_spec: str) -> list[str]:
    di = res["read_disturb"]
    ratio = {c: di[c]["bump_max"] / float(corner(c)["vdd"]) for c in SPEC_CORNERS}
    ex = ", ".join(f"{c} {di[c]['bump_max'] / float(corner(c)['vdd']):.3f} x VDD"
                   for c in ("sf", "ff125") if c in di)
    acc = res["_studies"]["access"]
    first_w = min([w for w, d in acc.items() if d["flips"] and d["flips"] > 0] or [math.nan])
    bs = [di[c]["boost_min"] for c in di if not math.isnan(di[c]["boost_min"])]
    lo_b, hi_b = (_f((min(bs) - 1) * 100, "{:.0f}"), _f((max(bs) - 1) * 100, "{:.0f}")) if bs else ("-", "-")
    return [
        f"Why {worst_spec} among the spec corners: in a read the 0-nodes I1 and I3 are pulled up "
        "through N5/N7 against N1/N3 (gates on the 1-node I4). That is a ratio of two nfets, "
        "so the bump is a nearly fixed fraction of the supply "
        f"({min(ratio.values()):.3f}-{max(ratio.values()):.3f} x VDD at tt/ss/ff), while the "
        "voltage at which the bump starts to act (the threshold of N2/N4, gated by I1, and "
        "the gate drive lost by P2/P4, gated by I3) does not scale with the supply. The corner "
        "with the highest supply (ff, 1.98 V) therefore has the largest bump and the smallest "
        "margin; at ss (1.62 V) the bump is smallest. Outside the spec set the margin is lower "
        "still at sf and at ff 125 C: slow or hot nfets (higher Vt at sf, lower mobility at "
        "125 C) lose more of the pull-down's linear-region conductance than of the saturated "
        f"access current, so the bump fraction rises ({ex}). No run flips at any "
        f"corner with the nominal WL; the first flips need the WL {lo_b}-{hi_b} % above VDD. The "
        "QCCM12T is as read-stable as the 6T with the same beta ratio (same margin within one "
        "5 % step): the interlock does not add read stability, because both 0-nodes of a class "
        "are disturbed together through their own access devices.",
        "",
        "Sizing margin of the access devices (tt, seeds 1-%d, copies of the cell netlist in "
        "build/ with the four access devices widened; the cell's are 0.42 um against 0.65 um "
        "pull-downs):" % NMC_SHORT,
        "",
        "| access W (um) | access / pull-down W | runs with a flip | max bump (mV) |",
        "|---|---|---|---|",
    ] + [f"| {w:g} | {w / 0.65:.2f} | {_f(d['flips'], '{:g}')}/{d['runs']} | "
         f"{_f(d['bump_max'] * 1e3, '{:.0f}')} |" for w, d in res["_studies"]["access"].items()] + [
        "",
        f"The first flips need access devices {first_w / 0.65:.1f} times as wide as the "
        "pull-downs (the cell's own ratio is 0.42/0.65 = 0.65): a wide read-stability margin. A likely reason is that "
        "during a read the 1-nodes I2/I4 are also tied to the high BLN through their own "
        "access devices, which counteracts N2/N4 when the I1 bump turns them on.",
        "",
    ]


def drv_discussion(res: dict, peer: dict) -> list[str]:
    dv, st = res["drv"], res["_studies"]["hold"]
    hold_rows = ["| corner | " + " | ".join(f"hold {th * 1e3:g} ms" for th in HOLD_STUDY) + " |",
                 "|---" * (len(HOLD_STUDY) + 1) + "|"]
    for c in ("ff", "ss"):
        hold_rows.append(f"| {c} (worst of seeds 1-5, V) | " +
                         " | ".join(_f(st[(c, th)]["drv"], "{:.2f}") for th in HOLD_STUDY) + " |")
    worst = max(SPEC_CORNERS, key=lambda c: dv[c]["drv"])
    return [
        f"Worst corner for retention: {worst} ({dv[worst]['drv']:.2f} V). At 125 C the "
        "subthreshold swing is a third wider and the off currents are orders of magnitude "
        "larger, so the cross-coupled inverters need more supply to keep a loop gain above 1; "
        "at -40 C (ff) the lowest supply suffices. Every run holds both values at the 1.0 V "
        f"sleep supply with {1.0 - max(dv[c]['drv'] for c in SPEC_CORNERS):.2f} V to spare. The "
        "QCCM12T's DRV is " + ", ".join(f"{(dv[c]['drv'] - peer['drv'][c]['drv']) * 1e3:+.0f} mV"
        for c in SPEC_CORNERS) + " against the 6T's (tt, ss, ff): plausibly because each of its "
        "four half-inverters takes its pfet and nfet gates from different nodes, so the "
        "weaker of the interlocked loops sets the limit.",
        "",
        "Method checks (same bench, first 5 seeds): the hold time matters at -40 C, where "
        "subthreshold currents of fA-pA move a node over milliseconds (a 0-node drifting up to "
        "the supply while the other three hold is the typical failure); at 125 C the state "
        "settles within 1 ms. 100 ms is used:",
        "",
    ] + hold_rows + [
        "",
        "A restore-only check (nodes after the supply comes back) was not enough: below the "
        "DRV a cell whose state is lost restores to its mismatch-preferred value, which passes "
        "for one of the two values at random. Hence the end-of-hold check and the sweep from "
        "1.0 V downward that stops at the first failure (a bisection gave non-monotonic "
        "results for that reason). The ramps are drawn as 20-segment PWLs: with the long hold "
        "the time step otherwise grows to fractions of the ramp and spurious flips appear on "
        "the restore.",
        "",
    ]
BENCH_NOTES = [
    "## Benches and how to run them", "",
    f"* **Write** (`tb_write.sch`): per column the DUT plus {ROWS - 1} dummy cells (WL low, "
    "alternating data) on BL/BLN and a wire capacitance of "
    f"{CWIRE * 1e15:g} fF per bitline (16 rows x ~3 um pitch x ~0.15 fF/um; to be replaced by the "
    "extracted value). Bench write driver: per bitline a column-mux nfet "
    f"(W {W_MUX:g} um, gate at VDD) in series with a driver nfet (W {W_DRV:g} um), L 0.15 um; "
    f"precharge pfets W {W_PCH:g} um. Precharge releases, the driver fires and WL rises at the "
    f"same instant ({T_RF * 1e12:g} ps edges); the high line keeps its precharge pfet on "
    "(the driver holds it at VDD through 1 um of pfet, as the column's differential write "
    "driver in blocks/colpath does). Left floating instead, the cell's read current on the "
    "1 side pulls it far down and the write slows (report-only rows in the table). "
    "Write time = WL 50 % to the last of I1..I4 within 10 % of its new rail; both directions "
    "(column A writes 1->0 by BL, column B 0->1 by BLN), worst reported; the final state "
    "after WL falls is checked.",
    "* **Read current** (`tb_read.sch`): WL high, bitlines clamped at VDD by 0 V-referenced "
    "ideal sources: the current drawn by the cell (both access paths of the 0 side: N5+N7 or "
    "N6+N8) at 0.5-1 ns after the WL rise. Also a precharged, floating 16-cell bitline pair "
    "(dummies holding the opposite value, i.e. leaking on the reference side): WL 50 % to "
    "100 mV differential.",
    "* **Read disturb** (`tb_read_disturb.sch`), **leakage** (`tb_leak.sch`), **DRV** "
    "(`tb_drv.sch`): described above.",
    "* Each bench carries its ngspice control script; `plaquad/benches/bench_cell.py` netlists it with "
    "xschem (subckt=False), drops the cell subckt xschem expands, `.include`s the DUT netlist "
    "given as a parameter and writes `bench_setup.spice` (model section, temperature, "
    "parameters, initial data). The same benches run the extracted cell: "
    "`python -m plaquad.benches.bench_cell --dut build/qccm12t/pex/qccm12t_pex.spice --tag pex` "
    "(rows to `build/results/qccm12t_tb_*_pex.csv`), and the 6T with `figures('sram6t')` "
    "(storage nodes Q/QB mapped onto I1..I4).",
    "* Full form: `build/venv/bin/python -m plaquad.benches.bench_cell` (this report); short form "
    f"({NMC_SHORT} seeds, leakage at tt27/ff85 only): `--short`, run by "
    "`tests/test_01_cell_figures.py`. CACE: `cace cells/qccm12t/cace/qccm12t.yaml -s schematic "
    "-p write_time_tt sleep_leak_tt27 ...` (templates in `cells/qccm12t/cace/templates/`, drawn "
    "by `python -m plaquad.benches.bench_cell draw`).",
]


HOLD_STUDY = (1e-3, 1e-2, 1e-1)


def method_studies(jobs: int) -> dict:
    """Checks of the bench method, reported beside the figures: DRV against the hold time
    (5 seeds, ff and ss) and the tt27 array leakage with ngspice's default gmin/abstol."""
    runs = []
    for c in ("ff", "ss"):
        for th in HOLD_STUDY:
            r = drv_run(c, 5, thold=th)
            r.params["variant"] = f"_hold{th:g}"
            runs.append(r)
    g = leak_run("tt27")
    g.params.update(default_gmin=1, variant="_default_gmin")
    runs.append(g)
    for c in SPEC_CORNERS:
        r = write_run(c, hold_high=0)
        r.params["variant"] = "_floating_high"
        runs.append(r)
    acc = []
    for w in ACCESS_STUDY:
        r = disturb_run("tt", NMC_SHORT, dut=wide_access_netlist(w), tag="sch")
        r.params["variant"] = f"_access{w:g}"
        runs.append(r)
        acc.append(w)
    outs = simulate(runs, jobs)
    nh, nc = 2 * len(HOLD_STUDY), len(SPEC_CORNERS)
    hold = {(r.corner, r.params["thold"]): drv_parse(o, 5) for r, o in zip(runs[:nh], outs[:nh])}
    floating = {r.corner: write_parse(ngspice.results(o), float(corner(r.corner)["vdd"])) | {"dir": r.dir}
                for r, o in zip(runs[nh + 1:nh + 1 + nc], outs[nh + 1:nh + 1 + nc])}
    access = {w: disturb_parse(o, 1.8, NMC_SHORT) for w, o in zip(acc, outs[nh + 1 + nc:])}
    return dict(hold=hold, leak_default_gmin=leak_parse(ngspice.results(outs[nh])), access=access,
                floating=floating)


ACCESS_STUDY = (1.0, 2.0, 4.0)


def wide_access_netlist(w: float) -> Path:
    """A copy of the schematic netlist (in build/) with the four access devices N5-N8 at W=w um
    (the cell's own is 0.42): the access sizing study, how wide they may be before a read flips
    the cell."""
    src = cell_netlist("qccm12t").read_text()
    bad, n = re.subn(r"(?m)^(XN[5-8] .* L=0\.15 W=)0\.42\b", rf"\g<1>{w:g}", src)
    if n != 4:
        raise RuntimeError("access devices N5-N8 not found in the cell netlist")
    p = BUILD / "access_study" / f"qccm12t_access{w:g}.spice"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(bad)
    return p


def run(short: bool = False, jobs: int = 3, dut: str | None = None, tag: str = "sch",
        cwire: float | None = None) -> dict:
    """Campaign entry: QCCM12T figures at the spec corners -> build/results/qccm12t_tb_*.csv.
    The full schematic form also runs the 6T peer and writes reports/cell_figures.md (+ PNG);
    `dut`/`tag` re-run the same benches on another netlist (e.g. the extracted one, tag 'pex',
    whose rows go to build/results/qccm12t_tb_*_pex.csv). With an extracted DUT the bitline
    wire capacitance defaults to 0: each extracted cell carries its share of the bitline metal."""
    t0 = time.time()
    if cwire is None and dut:
        cwire = 0.0
    res = figures("qccm12t", short=short, jobs=jobs, dut=dut, tag=tag, boost=not short,
                  leak_mc=not short, extra_disturb=() if short else EXTRA_DISTURB, cwire=cwire)
    write_csvs(res, "qccm12t", tag)
    if not short and tag == "sch":
        peer = figures("sram6t", short=False, jobs=jobs, tag=tag, boost=True)
        res["_studies"] = method_studies(jobs)
        res["_total_wall"] = time.time() - t0
        inp = report_input(res, peer)       # saved first: `report` rewrites the report from it
        ri.save(REPORT_INPUT, "bench_cell", inp, "python -m plaquad.benches.bench_cell")
        write_reports(inp)
    return res


REPORT_INPUT = "cellfig"


def write_reports(inp: dict, out: Path = REPORT.parent) -> list[Path]:
    """The full form's report from its saved input (report_input(): {"res", "peer"})."""
    return write_report(inp["res"], inp["peer"], out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "draw", "report"])
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--dut", help="DUT netlist (.subckt qccm12t WL BL BLN VDD VSS), e.g. the PEX one")
    ap.add_argument("--tag", default="sch", help="'pex' for the extracted re-run")
    ap.add_argument("--cwire-ff", type=float, help="bitline wire capacitance per line (fF); "
                    f"default {CWIRE * 1e15:g} (schematic DUT), 0 with --dut")
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(REPORT.parent), help="report: the folder written")
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        draw()
        return 0
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
        return 0
    run(short=a.short, jobs=a.jobs, dut=a.dut, tag=a.tag,
        cwire=None if a.cwire_ff is None else a.cwire_ff * 1e-15)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
