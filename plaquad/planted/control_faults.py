"""Planted faults on the control block layout, built only under build/faults/control_<fault>/.

  rep_wl_tie_open   the metal1 tie of replica row 2's word line to its VSS rail erased: that
                    idle replica cell's access gates float -> LVS must fail
  rbl_open          the replica bit line (metal2) cut across the row-pair gap between rows 7
                    and 8: the lower 8 replica cells (with the two RWL cells) leave RBL -> LVS
                    must fail
  detector_wide     the layout written with the RBL detector nfet (XMN_DN) 2.00 um instead of
                    1.68 um (the writer fed a mis-sized netlist) -> LVS property error
  m2_spacing        a metal2 island 0.07 um right of the VSS strap -> Magic and KLayout DRC fail

    python -m plaquad.planted.control_faults [fault ...]    CAUGHT / MISSED per fault; exit 1 if missed
"""
from __future__ import annotations

import re
import shutil
import sys
from pathlib import Path

from plaquad.layout import control_layout as cl
from plaquad.flow import layout_flow as lf
from plaquad.flow.netlist import ROOT, cell_netlist
from plaquad.flow.paths import BUILD_ROOT

NAME = "control"
FAULTS = ["rep_wl_tie_open", "rbl_open", "detector_wide", "m2_spacing"]


def fault_dir(fault: str) -> Path:
    d = BUILD_ROOT / "faults" / f"control_{fault}"
    d.mkdir(parents=True, exist_ok=True)
    return d


def _edit(fault: str, tcl: str) -> Path:
    """Committed control.mag + `tcl` edits (top-cell paint only), saved in the fault folder."""
    d = fault_dir(fault)
    for f in d.glob("*.mag"):
        f.unlink()
    # locking off: another process (e.g. a macro-level run) may have control.mag open, and a
    # read-only (locked) load could not be saved under the fault name
    script = "locking off\n" + lf._load(lf.mag_path(NAME)) + tcl + f"\nsave {d / NAME}\n"
    lf.run_magic(script, d, "make_fault")
    mag = d / f"{NAME}.mag"
    if not mag.exists():
        raise RuntimeError(f"fault {fault}: Magic wrote no layout copy")
    return mag


def rep_wl_tie_open() -> Path:
    # row 2 (unmirrored): WL strap y 7.700..7.930, VSS rail 8.230..8.460; the tie is the metal1
    # x 4.60..4.95 between them.  Erase only the part between strap and rail.
    y0 = cl.rowy0(2)
    y1, y2 = y0 + cl.WLY[1] + 0.02, y0 + cl.VSSY[0] - 0.02
    return _edit("rep_wl_tie_open", f"box {cl.CW:.3f}um {y1:.3f}um {cl.CW + 0.35:.3f}um {y2:.3f}um\nerase m1\n")


def rbl_open() -> Path:
    y2 = cl.rowy0(8)
    y1 = y2 - cl.G
    return _edit("rbl_open", f"box {cl.BLX[0] - 0.05:.3f}um {y1 + 0.02:.3f}um {cl.BLX[1] + 0.05:.3f}um "
                             f"{y2 - 0.02:.3f}um\nerase m2\n")


def m2_spacing() -> Path:
    x = cl.SB[1] + 0.07
    return _edit("m2_spacing", f"box {x:.3f}um 20um {x + 0.15:.3f}um 20.3um\npaint m2\n")


def detector_wide() -> Path:
    """Run the writer on a netlist copy with XMN_DN W=2.0 (drawn 1.68) and draw it; LVS is then run against
    the true schematic netlist."""
    d = fault_dir("detector_wide")
    src = cell_netlist(NAME, lvs=True).read_text()
    bad, n = re.subn(r"^(XMN_DN\s.*\sW=)1\.68(\s)", r"\g<1>2.0\2", src, flags=re.M)
    if n != 1:
        raise RuntimeError("XMN_DN W=1.68 not found in the control netlist")
    net = d / "control_bad.spice"
    net.write_text(bad)
    o, insts, labels, info = cl.layout(net)
    tcl = d / "control.tcl"
    cl.write_tcl(o, insts, labels, info, tcl)
    # the drawing script finds qccm12t_rep through `addpath $here`: give it the cell beside it
    shutil.copy(lf.mag_dir(NAME) / "qccm12t_rep.mag", d / "qccm12t_rep.mag")
    for f in ("control.mag",):
        (d / f).unlink(missing_ok=True)
    r = lf.magic(tcl, d)
    (d / "draw.log").write_text(r.stdout + r.stderr)
    mag = d / "control.mag"
    if not mag.exists():
        raise RuntimeError("detector_wide: the drawing script wrote no control.mag")
    return mag


def run_fault(fault: str) -> dict:
    d = fault_dir(fault)
    if fault in ("rep_wl_tie_open", "rbl_open", "detector_wide"):
        mag = {"rep_wl_tie_open": rep_wl_tie_open, "rbl_open": rbl_open,
               "detector_wide": detector_wide}[fault]()
        r = lf.lvs(NAME, mag=mag, out=d / "lvs")
        return {"fault": fault, "check": "lvs", "caught": not r["pass"], "lvs": r,
                "detail": "; ".join(r["reasons"]) or r["final"]}
    if fault == "m2_spacing":
        dr = lf.drc(NAME, mag=m2_spacing(), out=d / "drc", tile=False)
        m, k = dr["magic"]["cell"]["count"], dr["klayout"]["cell"]["count"]
        return {"fault": fault, "check": "drc", "caught": m > 0 and k > 0, "drc": dr,
                "detail": f"magic {m}, klayout {k}: {sorted(dr['klayout']['cell']['by_rule'])}"}
    raise KeyError(fault)


def main(argv=None) -> int:
    names = (argv if argv is not None else sys.argv[1:]) or FAULTS
    ok = True
    for f in names:
        r = run_fault(f)
        ok &= r["caught"]
        print(f"{f:16s} {r['check']:4s} {'CAUGHT' if r['caught'] else 'MISSED'}  {r['detail']}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
