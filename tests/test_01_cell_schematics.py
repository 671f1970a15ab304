"""The five cells are hand-drawn xschem schematics (issue 11). Their circuits must stay the ones
netlisted before the redraw: tests/cases/cells_before_redraw/<cell>.spice were written by xschem
from the generated schematics of commit 5cd8fcb (the project's own netlists, kept as inputs).

Two checks, both able to fail:
- netgen LVS of the drawn schematic against the kept netlist: unique match, no property errors;
- device by device (instance name -> terminals, sizes): netgen matches topology only, but the
  benches probe storage nodes by name (x1.I1 ...), so a renamed node must fail too.
The device lists in plaquad/defs/cell_defs.py (data the benches use) are held equal to the drawing.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from plaquad.flow import layout_flow as lf
from plaquad.flow import tool_run
from plaquad.defs.cell_defs import CELLS
from plaquad.flow.netlist import ROOT, cell_netlist, pdk_root
from plaquad.flow.paths import BUILD_ROOT

BEFORE = ROOT / "tests/cases/cells_before_redraw"
WORK = BUILD_ROOT / "cell_schematics"
NAMES = list(CELLS)


def devices(spice: Path) -> dict:
    """instance -> (model, frozenset{d, s}, g, b, W, L, nf); source/drain are interchangeable."""
    out = {}
    for ln in re.sub(r"\n\+", " ", spice.read_text()).splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("X") or len(t) < 6:
            continue
        p = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        out[t[0]] = (t[5], frozenset((t[1], t[3])), t[2], t[4], float(p["W"]), float(p["L"]), int(p["nf"]))
    return out


def netgen(a: Path, b: Path, name: str, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    rep = out / "lvs.out"
    rep.unlink(missing_ok=True)
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    tool_run.run(["netgen", "-batch", "lvs", f"{a} {name}", f"{b} {name}", str(setup), str(rep)], cwd=out)
    assert rep.exists(), "netgen wrote no report"
    return lf.parse_netgen(rep)


def swap_gate(src: Path, dst: Path, inst: str, new_gate: str) -> None:
    """Planted fault: one device's gate moved to another node (N2 from I1 to I3, the brief's)."""
    lines = []
    for ln in src.read_text().splitlines():
        t = ln.split()
        if t and t[0] == inst:
            t[2] = new_gate
            ln = " ".join(t)
        lines.append(ln)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def drawn():
    return {c: cell_netlist(c, lvs=True) for c in NAMES}


@pytest.mark.parametrize("cell", NAMES)
def test_drawn_schematic_matches_netlist_before_redraw(drawn, cell):
    r = netgen(drawn[cell], BEFORE / f"{cell}.spice", cell, WORK / cell)
    assert r["pass"], f"{cell}: {r['reasons']}"
    assert devices(drawn[cell]) == devices(BEFORE / f"{cell}.spice")
    assert lf.subckt_pins(drawn[cell], cell) == lf.subckt_pins(BEFORE / f"{cell}.spice", cell)


@pytest.mark.parametrize("cell", NAMES)
def test_cell_defs_device_list_is_the_drawing(drawn, cell):
    c = CELLS[cell]()
    want = {f"X{f.name}": (f"sky130_fd_pr__{f.kind}fet_01v8", frozenset((f.d, f.s)), f.g, f.b, f.w, f.l, f.nf)
            for f in c.fets}
    assert devices(drawn[cell]) == want


def test_planted_swapped_gate_fails(drawn):
    bad = WORK / "planted" / "qccm12t.spice"
    swap_gate(drawn["qccm12t"], bad, "XN2", "I3")
    r = netgen(bad, BEFORE / "qccm12t.spice", "qccm12t", WORK / "planted")
    assert not r["pass"] and r["final"] != "(no final result)", r
    assert devices(bad) != devices(BEFORE / "qccm12t.spice")


def test_planted_renamed_node_fails_the_device_check(drawn):
    """I2 and I3 swapped by name: the benches would probe the wrong nodes."""
    bad = WORK / "planted" / "qccm12t_renamed.spice"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(re.sub(r"\bI[23]\b", lambda m: {"I2": "I3", "I3": "I2"}[m.group(0)],
                          drawn["qccm12t"].read_text()))
    assert devices(bad) != devices(BEFORE / "qccm12t.spice")
