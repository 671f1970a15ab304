"""The control block's own bench (tb_replica of plaquad/benches/bench_periphery.py: control + rowdec + a
real column + colpath + senseamp, read 0 / write 1 / read 1) run twice per corner: with the
schematic control (+ the bench's lumped replica bit-line C) and with the R+C-extracted control
layout (build/control/pex/control_pex.spice, whose replica column and RBL wiring are the
layout's own, so the lumped RBL capacitor is dropped), with the coupling capacitance that
Magic's extresist counts twice taken out once (see decoupled()).  Everything else in the bench is the
same schematic netlist.  Output: build/control/pex_bench/summary.md and a dict per corner.

    python -m plaquad.benches.control_pex_bench [corner ...]     (default tt ss ff; ~1 min a run)
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from plaquad.benches import bench_periphery as bp
from plaquad.flow import netlist
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice

OUT = lf.BUILD / "control" / "pex_bench"


def decoupled(txt: str) -> str:
    """The extracted netlist without the capacitors that Magic's extresist adds a second time.

    extresist moves every coupling capacitor of a net onto the net's resistor-network nodes as
    capacitance to substrate, and ext2spice still writes the coupling capacitor as well (Magic
    issue #550, RTimothyEdwards/magic; seen here: on ACT the rnode capacitors sum to exactly the
    net's coupling total in control_flat.ext, 12.19 fF, next to the same 12.19 fF of coupling
    and the 1.95 fF node-to-substrate).  Dropping the rnode-to-VSS (substrate) capacitors leaves
    node-to-substrate + coupling, i.e. the totals of the plain extraction."""
    out = []
    for ln in txt.splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s", ln)
        if m and ((m.group(2) == "VSS" and re.search(r"\.[tn]\d+$", m.group(1)))
                  or (m.group(1) == "VSS" and re.search(r"\.[tn]\d+$", m.group(2)))):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def _lib(extracted: bool) -> Path:
    """The periphery library with control replaced by its extracted netlist (extracted=True)."""
    lib = bp.library()
    if not extracted:
        return lib
    txt = lib.read_text()
    body = [b for n, b in netlist.subckts(txt) if n != "control"]
    pex = decoupled(lf.pex_netlist("control").read_text())
    out = OUT / "lib_control_pex.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("* periphery library, control from its extracted layout\n" + "\n".join(body)
                   + "\n" + pex + "\n")
    return out


def deck(corner: str, value: int, extracted: bool) -> Path:
    tag = "pex" if extracted else "sch"
    path = OUT / f"{tag}_{corner}_v{value}" / "tb_replica.sp"
    # extracted: RBL's wiring is in the netlist; 1e-18 keeps the bench's capacitor card
    bp.replica_deck(corner, _lib(extracted), path, value, rbl_scale=1e-6 if extracted else 1.0)
    if extracted:   # the layout has no names for the control's internal nets: do not save them
        txt = path.read_text()
        txt = re.sub(r" v\(xctl\.[^)]*\)", "", txt)
        path.write_text(txt)
    return path


def run(corners=("tt", "ss", "ff"), values=(0, 1), jobs: int = 2) -> dict:
    jobs_ = [(c, v, x) for c in corners for v in values for x in (False, True)]
    decks = [deck(c, v, x) for c, v, x in jobs_]
    ngspice.run_many(decks, jobs)
    res = {}
    for d, (c, v, x) in zip(decks, jobs_):
        try:
            m = bp.replica_measure(d.parent / "tb_replica.raw", c, v)
        except Exception as e:  # a missing waveform is a failed run, reported as such
            m = {"error": str(e), "cycles": [], "swing": math.nan}
        res[(c, v, "pex" if x else "sch")] = m
    write_summary(res, corners, values)
    return res


def _fmt(x, k=1e3, nd=0):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * k:.{nd}f}"


def write_summary(res: dict, corners, values) -> Path:
    L = ["# control: schematic vs extracted layout in tb_replica", "",
         "Per corner and stored value: bit-line differential at SE (mV, worst of the two reads), "
         "WL -> SA valid (ps, worst read), write WL pulse minus write time (ps), all cycles in order "
         "(PCHB before WL, WL off before PCHB), reads and write correct.", "",
         "| corner | value | view | swing mV | WL->valid ps | write margin ps | order | reads/write ok |",
         "|---|---|---|---|---|---|---|---|"]
    for c in corners:
        for v in values:
            for view in ("sch", "pex"):
                m = res[(c, v, view)]
                cy = m.get("cycles", [])
                reads = [x for x in cy if x["kind"] == "read"]
                wr = [x for x in cy if x["kind"] == "write"]
                acc = max((x["access_wl"] for x in reads), default=math.nan)
                wm = min((x["write_margin"] for x in wr), default=math.nan)
                order = all(x["order_ok"] for x in cy) if cy else False
                ok = bool(cy) and all(x.get("read_ok", True) and x.get("write_ok", True) for x in cy)
                L.append(f"| {c} | {v} | {view} | {_fmt(m['swing'])} | {_fmt(acc, 1e12)} | "
                         f"{_fmt(wm, 1e12)} | {order} | {ok} |")
    p = OUT / "summary.md"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("\n".join(L) + "\n")
    return p


def main(argv=None) -> int:
    corners = tuple((argv if argv is not None else sys.argv[1:]) or ("tt", "ss", "ff"))
    run(corners)
    print((OUT / "summary.md").read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
