"""Macro layout, part 1: the header and the four I/O glue cells (blocks/header/mag,
blocks/plaquad/mag/pq_*).  Each is drawn by a Magic script written from its LVS netlist
(plaquad/glue_layout.py); checks: the scripts are the source of the committed .mag, Magic
drc(full) 0 and the kit's KLayout deck 0, netgen LVS unique match without property errors,
and planted faults (pin label missing, a via open, a metal2 spacing cut) that must fail.
About 1 min on 2 cores; output under build/<cell>/ and build/faults/<cell>_<fault>/."""
from __future__ import annotations

import re

import pytest

from plaquad import glue_layout as gl, layout_flow as lf

CELLS = list(gl.CELLS)


@pytest.mark.parametrize("name", CELLS)
def test_script_written_from_netlist_and_draws_committed_mag(name):
    blk = gl.CELLS[name][0]
    committed = (lf.ROOT / "blocks" / blk / "mag" / f"{name}.tcl").read_text()
    assert gl.make(name).tcl(gl.CELLS[name][1]) == committed, f"re-run python -m plaquad.glue_layout {name}"
    r = lf.draw(name)
    assert r["matches_committed"], f"{name}.tcl no longer draws the committed {name}.mag"


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name):
    r = lf.drc(name)
    assert set(r["magic"]) == {"cell"} and set(r["klayout"]) == {"cell"}
    assert r["magic"]["cell"]["count"] == 0, r["magic"]["cell"]["why"]
    assert r["klayout"]["cell"]["count"] == 0, r["klayout"]["cell"]["by_rule"]
    w, h = r["size_um"]
    assert h == pytest.approx(gl.H / 1000) and w > 0


@pytest.mark.parametrize("name", CELLS)
def test_lvs_unique_match(name):
    r = lf.lvs(name)
    assert r["pass"], r["reasons"]
    assert not r["property_errors"] and r["mismatches"] == 0
    sch = lf.subckt_pins(__import__("pathlib").Path(r["schematic_netlist"]), name)
    lay = lf.subckt_pins(__import__("pathlib").Path(r["layout_netlist"]), name)
    assert sorted(sch) == sorted(lay)


def test_header_fingers_add_to_schematic_width():
    """The 24 um main header is drawn as 12 fingers of 2 um; netgen adds them (property check)."""
    c = gl.make("header")
    hdr = [f for f in c.fets if f.name.startswith("XMHDR_")]
    assert len(hdr) == 12 and sum(f.w for f in hdr) == 24000
    rep = open(lf.out_dir("header", "lvs") / "lvs_report.txt").read()
    assert "Circuits match uniquely" in rep and not re.search(r"property error", rep, re.I)


@pytest.mark.parametrize("fault", list(gl.FAULTS))
def test_planted_fault_caught(fault):
    name, mag = gl.draw_fault(fault)
    out = lf.out_dir("faults", fault)
    if fault == "m2_spacing":
        r = lf.drc(name, mag=mag, out=out)
        assert r["magic"]["cell"]["count"] > 0 and r["klayout"]["cell"]["count"] > 0
        assert any("m2.2" in k for k in r["klayout"]["cell"]["by_rule"]), r["klayout"]["cell"]["by_rule"]
    else:
        sch = lf.xschem_netlist(lf.sch_of(name), out / "sch", lvs=True)
        r = lf.lvs(name, mag=mag, sch_netlist=sch, out=out)
        assert not r["pass"], f"{fault}: LVS still passes"
