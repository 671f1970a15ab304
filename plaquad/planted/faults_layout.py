"""Planted layout/LVS faults, built only under build/faults/ (never by editing sources).

  n2_gate_i3      schematic netlist copy with N2's gate rewired from I1 to I3 -> LVS must fail
  i1_i4_adjacent  layout copy (Magic Tcl): the I1 column (x < 1.1 um: its access, pull-down and
                  pull-up diffusions with their wiring) moved to the far side of the I4 column,
                  a DRC-legal move -> DRC stays clean, the spacing check must fail
  i2_wire_cut     layout copy: the I2 li1 bus cut in the n-p spacing -> LVS must fail
  bl_bln_short    layout copy: a metal2 bridge from BL to the BLN jumper -> LVS must fail
  li_spacing      layout copy: a small li1 island 0.095 um from the I1 bus -> Magic and KLayout
                  DRC must both fail

    python -m plaquad.planted.faults_layout [fault ...]     builds each fault, runs its check, prints
                                                    CAUGHT / MISSED; exit 1 if one is missed
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check
from plaquad.flow.netlist import ROOT, sch_path, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

CELL = "qccm12t"
FAULTS_DIR = BUILD_ROOT / "faults"


def fault_dir(fault: str) -> Path:
    d = FAULTS_DIR / fault
    d.mkdir(parents=True, exist_ok=True)
    return d


def n2_gate_i3() -> Path:
    """Copy of the LVS netlist of qccm12t with XN2's gate on I3 instead of I1."""
    d = fault_dir("n2_gate_i3")
    src = xschem_netlist(sch_path(CELL), d / "orig", lvs=True)
    txt = src.read_text()
    new, n = re.subn(r"^(XN2\s+\S+\s+)I1(\s)", r"\1I3\2", txt, flags=re.M)
    if n != 1:
        raise RuntimeError("could not find N2 (drain gate source body) in the netlist")
    dst = d / f"{CELL}.spice"
    dst.write_text(new)
    return dst


def _edit_layout(fault: str, tcl: str) -> Path:
    """Load the committed qccm12t.mag, apply `tcl`, save the copy in build/faults/<fault>/."""
    d = fault_dir(fault)
    for f in d.glob("*.mag"):
        f.unlink()
    src = lf.mag_path(CELL)
    script = lf._load(src) + tcl + f"\nsave {d / CELL}\n"
    lf.run_magic(script, d, "make_fault")
    mag = d / f"{CELL}.mag"
    if not mag.exists():
        raise RuntimeError(f"fault {fault}: Magic wrote no layout copy")
    return mag


def i1_i4_adjacent() -> Path:
    w, h = lf.cell_size(lf.mag_path(CELL))
    cut = 1.10   # between the I1 column and the I2 column's bus (and past the BL metal3 jumper end)
    tcl = (f"box -1um -1um {cut}um {h + 1:.3f}um\nselect area\n"
           f"move e {w:.3f}um\n"
           f"property FIXED_BBOX \"{round(cut * 200)} 0 {round((w + cut) * 200)} {round(h * 200)}\"\n")
    return _edit_layout("i1_i4_adjacent", tcl)


def i2_wire_cut() -> Path:
    # the I2 li1 bus (x 1.235..1.405) where it crosses the n-p spacing (y 1.86..2.06), above its label
    return _edit_layout("i2_wire_cut", "box 1.20um 1.86um 1.44um 2.06um\nerase li\n")


def bl_bln_short() -> Path:
    # metal2 from the BL line (x 0.41..0.71) to the BLN jumper (x >= 1.51, y 0.975..1.275)
    return _edit_layout("bl_bln_short", "box 0.60um 0.975um 1.60um 1.275um\npaint m2\n")


def li_spacing() -> Path:
    return _edit_layout("li_spacing", "box 0.40um 1.75um 0.57um 1.92um\npaint li\n")


def run_fault(fault: str) -> dict:
    d = fault_dir(fault)
    if fault == "n2_gate_i3":
        r = lf.lvs(CELL, sch_netlist=n2_gate_i3(), out=d / "lvs")
        return {"fault": fault, "check": "lvs", "caught": not r["pass"], "detail": r["final"]}
    if fault in ("i2_wire_cut", "bl_bln_short"):
        mag = {"i2_wire_cut": i2_wire_cut, "bl_bln_short": bl_bln_short}[fault]()
        r = lf.lvs(CELL, mag=mag, out=d / "lvs")
        return {"fault": fault, "check": "lvs", "caught": not r["pass"], "detail": r["final"]}
    if fault == "i1_i4_adjacent":
        mag = i1_i4_adjacent()
        dr = lf.drc(CELL, mag=mag, out=d / "drc", tile=False)
        sp = spacing_check.check(CELL, d / "drc" / f"{CELL}.gds", None)
        worst = min((r for r in sp["rows"] if r["pair"] == "I1/I4"), key=lambda r: r["distance_um"])
        return {"fault": fault, "check": "spacing", "caught": not sp["pass"], "drc_clean": dr["pass"],
                "detail": f"I1/I4 {worst['distance_um']:.3f} um < {sp['rule_um']} um" if not sp["pass"]
                else "spacing passed", "spacing": sp, "drc": dr}
    if fault == "li_spacing":
        dr = lf.drc(CELL, mag=li_spacing(), out=d / "drc", tile=False)
        m, k = dr["magic"]["cell"]["count"], dr["klayout"]["cell"]["count"]
        return {"fault": fault, "check": "drc", "caught": m > 0 and k > 0,
                "detail": f"magic {m}, klayout {k} errors: {sorted(dr['klayout']['cell']['by_rule'])}"}
    raise KeyError(fault)


FAULTS = ["n2_gate_i3", "i1_i4_adjacent", "i2_wire_cut", "bl_bln_short", "li_spacing"]


def main(argv=None) -> int:
    names = (argv if argv is not None else sys.argv[1:]) or FAULTS
    missed = 0
    for f in names:
        r = run_fault(f)
        extra = f", DRC clean: {r['drc_clean']}" if "drc_clean" in r else ""
        print(f"{f:16s} {r['check']:8s} {'CAUGHT' if r['caught'] else 'MISSED'}  ({r['detail']}{extra})")
        missed += not r["caught"]
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
