"""Macro layout, part 1: the header and the four I/O glue cells (blocks/header/mag,
blocks/plaquad/mag/pq_*).  Each is drawn by a Magic script written from its LVS netlist
(plaquad/layout/glue_layout.py; the header by plaquad/layout/header_layout.py); checks: the scripts are the
source of the committed .mag, Magic drc(full) 0 and the kit's KLayout deck 0, netgen LVS unique
match without property errors. Their planted faults (tests/faults/, applied to a copy of the
tree) are tested in tests/test_04_glue_header_faults.py.
About 1 min on 2 cores; output under build/<cell>/."""
from __future__ import annotations

import re

import pytest

from plaquad.layout import glue_layout as gl
from plaquad.layout import header_layout as hl
from plaquad.flow import layout_flow as lf

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(5.7)

CELLS = list(gl.CELLS) + ["header"]


def _script(name: str) -> tuple[str, str]:
    """(the writer's script, the writer's command) for a cell of this test."""
    if name == "header":
        return hl.make().tcl(), "python -m plaquad.layout.header_layout"
    return gl.make(name).tcl(gl.CELLS[name][1]), f"python -m plaquad.layout.glue_layout {name}"


@pytest.mark.parametrize("name", CELLS)
def test_script_written_from_netlist_and_draws_committed_mag(name):
    committed = (lf.mag_dir(name) / f"{name}.tcl").read_text()
    script, cmd = _script(name)
    assert script == committed, f"re-run {cmd}"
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
    """The 39.6 um main header (L 0.25) is drawn as 12 fingers of 3.3 um, the retention pfet
    (L 0.18) as 2 of 3 um; netgen adds them and compares W and L (property check)."""
    h = hl.make()
    hdr = [f for f in h.fets if f.name.startswith("MHDR_")]
    ret = [f for f in h.fets if f.name.startswith("MRET_")]
    assert len(hdr) == 12 and sum(f.w for f in hdr) == 39600 and {f.l for f in hdr} == {250}
    assert len(ret) == 2 and sum(f.w for f in ret) == 6000 and {f.l for f in ret} == {180}
    assert {f.l for f in h.fets if f.name.startswith("MN_") or f.name.startswith("MP_")} == {250}
    r = lf.lvs("header")
    rep = open(r["report"]).read()
    assert r["pass"] and "Circuits match uniquely" in rep and not re.search(r"property error", rep, re.I)
    lay = open(r["layout_netlist"]).read()
    assert len(re.findall(r"w=3\.3 l=0\.25", lay)) == 12 and len(re.findall(r"w=3 l=0\.18", lay)) == 2


def test_header_keeps_footprint_and_pins():
    """The macro top places a 24 x 6 um header and lands vias on its SLEEP, VDDA, VRET tracks:
    the L = 0.25 redraw keeps the bounding box, the pin labels and their metal2 tracks."""
    from plaquad.layout import macro_layout as ml
    mc = ml.read_mag("header", lf.mag_path("header"))
    assert mc.bbox == (0, 0, 4800, 1200)
    want = {"SLEEP": (1, (94, 466, 146, 518)), "VDDA": (1, (1614, 634, 1666, 686)),
            "VRET": (1, (4334, 466, 4386, 518)), "VDD": (0, (20, 1124, 80, 1180)), "VSS": (0, (20, 20, 80, 76))}
    got = {n: (li, r) for n, li, r in mc.ports}
    assert got == want
    tracks = {"SLEEP": (83, 464, 397, 520), "VDDA": (1603, 632, 4797, 688), "VRET": (4323, 464, 4637, 520)}
    for n, t in tracks.items():
        fl = ml.flood([q for q in mc.rects[1] if ml._touch(q, want[n][1])] and mc.rects[1], want[n][1])
        assert (min(r[0] for r in fl), min(r[1] for r in fl), max(r[2] for r in fl), max(r[3] for r in fl)) == t, n


# ---------------------------------------------------------------- the whole macro (plaquad)
# blocks/plaquad/mag/plaquad.tcl is written by plaquad/layout/macro_layout.py (floorplan + router) from
# the committed block layouts and the top schematic's instance list; about 5 min on 2 cores.
from pathlib import Path

import fault_tree as ft
from plaquad.benches import bench_macro_layout as bml
from plaquad.flow import paths
from plaquad.layout import macro_layout as ml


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
    assert ml.tcl(res) == committed, "re-run python -m plaquad.layout.macro_layout and draw --install"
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


# ---- faults of the macro top: tests/faults/<name>.patch applied to a copy of the tree ---------------
# each copy checks its patched blocks/plaquad/mag/plaquad.mag with the product's own DRC or LVS
MACRO_TOP_PATCHES = ["macro_dout3_label_missing", "macro_wlen_route_open", "macro_m3_spacing"]
LVS_IN_COPY = """
import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("plaquad")
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons", "report")}))
"""
DRC_IN_COPY = """
import json
from plaquad.flow import layout_flow as lf
r = lf.drc("plaquad")
print(json.dumps({"pass": r["pass"], "magic": r["magic"]["cell"]["count"], "klayout": r["klayout"]["cell"]["count"],
                  "by_rule": r["klayout"]["cell"]["by_rule"]}))
"""


@pytest.mark.parametrize("name", MACRO_TOP_PATCHES)
def test_macro_top_patch_caught(name):
    tree = ft.fault_tree(name, paths.BUILD_ROOT / "fault_trees")
    if name == "macro_m3_spacing":
        r = ft.run_py(tree, DRC_IN_COPY)
        assert not r["pass"] and r["magic"] > 0 and r["klayout"] > 0, r
        assert "m3.2" in r["by_rule"], r["by_rule"]
        return
    r = ft.run_py(tree, LVS_IN_COPY)
    assert not r["pass"], f"{name}: LVS still passes"
    rep = Path(r["report"]).read_text()
    if name == "macro_dout3_label_missing":
        assert "failed pin matching" in r["final"], r["final"]
        assert re.search(r"\(no pin, node is \S*DOUT3\)", rep), "the LVS report does not show DOUT3 without its pin"
    else:
        assert re.search(r"^Net: \S*WLEN\s+\|\(no matching net\)", rep, re.M), "the LVS report shows no WLEN net split"
