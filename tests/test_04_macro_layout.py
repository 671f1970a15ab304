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


# ---------------------------------------------------------------- the whole macro (plaquad)
# blocks/plaquad/mag/plaquad.tcl is written by plaquad/macro_layout.py (floorplan + router) from
# the committed block layouts and the top schematic's instance list; about 5 min on 2 cores.
from pathlib import Path

from plaquad import bench_macro_layout as bml, macro_layout as ml


@pytest.fixture(scope="module")
def macro():
    return bml.run(out=lf.out_dir("plaquad", "signoff"))


def test_macro_script_is_the_writers_output():
    """Re-running the floorplan and the router gives the committed plaquad.tcl (so a block
    layout changed since then shows here), and that script draws the committed plaquad.mag
    with every block where the router assumed it."""
    res = ml.build(verbose=False)
    assert not res["failed"], res["failed"]
    assert not res["missing"], f"blocks without layout: {res['missing']}"
    committed = (lf.ROOT / "blocks/plaquad/mag/plaquad.tcl").read_text()
    assert ml.tcl(res) == committed, "re-run python -m plaquad.macro_layout and draw --install"
    r = lf.draw("plaquad")
    assert r["matches_committed"]
    assert ml.check_transforms(lf.mag_path("plaquad"), res["placed"]) == []


def test_macro_pins_on_m3_m4_at_the_edge():
    txt = lf.mag_path("plaquad").read_text()
    x1, y1, x2, y2 = (int(v) for v in re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", txt).groups())
    labs = re.findall(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\nport (\d+)", txt, re.M)
    sch = lf.subckt_pins(lf.xschem_netlist(lf.sch_of("plaquad"), lf.out_dir("plaquad", "pins"), lvs=True), "plaquad")
    assert sorted(l[5] for l in labs) == sorted(sch)
    for layer, a, b, c, d, name, _ in labs:
        assert layer in ("metal3", "metal4"), (name, layer)
        a, b, c, d = map(int, (a, b, c, d))
        assert min(a - x1, b - y1, x2 - c, y2 - d) == 0, f"{name} not at the macro edge"


def test_macro_drc_clean(macro):
    d = macro["drc"]
    assert set(d["magic"]) == {"cell", "flat"}
    for k, v in d["magic"].items():
        assert v["count"] == 0, (k, v["why"])
    assert d["klayout"]["cell"]["count"] == 0, d["klayout"]["cell"]["by_rule"]


def test_macro_lvs_whole_down_to_256_cells(macro):
    r = macro["lvs"]
    assert r["pass"], r["reasons"]
    rep = open(r["report"]).read()
    assert re.search(r"Number of devices: 256\s+\|Number of devices: 256", rep)   # array
    assert re.search(r"Number of devices: 12\s+\|Number of devices: 12", rep)     # qccm12t
    # every block compared as its own circuit (no black box of an own cell)
    for blk in ("array", "qccm12t", "rowdec", "colpath", "senseamp", "control", "qccm12t_rep", "header", "pgate",
                "pq_dlat", "pq_latctl", "pq_colsel", "pq_outlat"):
        assert re.search(rf"^Circuit 1: {blk}\s+\|Circuit 2: {blk}\s", rep, re.M), blk
    assert "Property errors were found" not in rep
    boxes = re.findall(r"^Circuit 1 cell (\S+) and Circuit 2 cell \S+ are black boxes", rep, re.M)
    assert boxes and all(b.startswith("sky130_fd_pr__") for b in boxes), boxes   # kit devices only


def test_macro_area(macro):
    a = macro["area"]
    assert a["area_um2"] == pytest.approx(a["w_um"] * a["h_um"], rel=1e-6)
    assert a["blocks_um2"] < a["area_um2"] < 40000          # spec limit 0.04 mm2
    rows = (lf.out_dir("plaquad", "signoff") / "macro_area.csv").read_text().splitlines()
    f = rows[1].split(",")
    assert f[0] == "macro_area" and f[1] == "layout" and f[3] == "plaquad/magic_area", rows
    assert float(rows[1].split(",")[2]) == pytest.approx(a["area_mm2"])
    assert a["blocks"]["array"]["count"] == 1 and a["blocks"]["senseamp"]["count"] == 8
    assert a["blocks"]["pq_dlat"]["count"] == 15 and a["blocks"]["colpath"]["count"] == 8


def test_macro_pex_rc():
    p = lf.pex("plaquad")
    assert p["pass"] and p["flat"]
    assert p["devices"] > 4143          # every schematic device, big ones as several fingers
    assert p["resistors"] > 10000 and p["capacitors"] > 10000


@pytest.mark.parametrize("fault", list(ml.FAULTS))
def test_macro_planted_fault_caught(fault):
    mag = ml.draw_fault(fault)
    out = lf.out_dir("faults", "plaquad_" + fault)
    if fault == "m3_spacing":
        r = lf.drc("plaquad", mag=mag, out=out)
        assert r["magic"]["cell"]["count"] > 0 and r["klayout"]["cell"]["count"] > 0
        assert "m3.2" in r["klayout"]["cell"]["by_rule"], r["klayout"]["cell"]["by_rule"]
    else:
        r = lf.lvs("plaquad", mag=mag, out=out)
        assert not r["pass"], f"{fault}: LVS still passes"
