"""Release 1b, cell layouts: DRC (Magic drc(full) + KLayout sky130A_mr.drc, cell and 2x2 mirrored
tile), LVS, PEX drop-in, the charge-sharing spacing check, the area row, and the layout faults:
patches of tests/faults/ applied to a copy of the tree, each checked there by the check that must
catch it. Everything is built under build/ (a couple of minutes on 2 cores)."""
from __future__ import annotations

import csv
import os
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_layout
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import spacing_check
from plaquad.flow.netlist import ROOT, sch_path, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.8)

CELLS = ["qccm12t", "sram6t", "qccm10t"]
OUT = BUILD_ROOT / "bench_layout_signoff"


@pytest.fixture(scope="module")
def signoff():
    """One sign-off run of the cells (what the campaign runs): DRC, LVS, PEX, spacing, area; its
    results and report go into the run folder (OUT), never over the committed reports/cell_area.md."""
    return bench_layout.run(short=True, jobs=2, out=OUT)


def rules() -> dict:
    with open(ROOT / "spec/layout_rules.csv") as fh:
        return {r["rule"]: float(r["value_um"]) for r in csv.DictReader(fh)}


@pytest.mark.parametrize("cell", CELLS)
def test_drawing_script_is_the_source(cell):
    r = lf.draw(cell)
    assert r["matches_committed"], f"{cell}.tcl no longer draws the committed {cell}.mag"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_clean_cell_and_tile(signoff, cell):
    d = signoff[cell]["drc"]
    assert set(d["magic"]) == {"cell", "tile"} and set(d["klayout"]) == {"cell", "tile"}
    for k in ("cell", "tile"):
        assert d["magic"][k]["count"] == 0, d["magic"][k]["why"]
        assert d["klayout"][k]["count"] == 0, d["klayout"][k]["by_rule"]
    tile = OUT / "cells" / cell / "drc" / f"tile_{cell}.gds"
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(tile))
    insts = list(ly.top_cell().each_inst())
    assert len(insts) == 4 and {i.cell.name for i in insts} == {cell}
    assert sum(i.dcplx_trans.is_mirror() for i in insts) == 2   # X- and Y-mirrored copies
    w, h = signoff[cell]["w"], signoff[cell]["h"]
    bnd = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(235, 4))).merged()
    assert bnd.count() == 1                      # the four abutment boxes close without gaps
    assert bnd.bbox().width() * ly.dbu == pytest.approx(2 * w, abs=1e-3)
    assert bnd.bbox().height() * ly.dbu == pytest.approx(2 * h, abs=1e-3)


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(signoff, cell):
    r = signoff[cell]["lvs"]
    assert r["pass"], r["reasons"]
    assert r["devices_layout"] == {"qccm12t": 12, "sram6t": 6, "qccm10t": 10}[cell]


def test_lvs_checker_fails_on_property_error(tmp_path):
    """A schematic copy with N3 at W=0.70 must fail on property errors (netgen still says
    'match' for the topology)."""
    src = xschem_netlist(sch_path("qccm12t"), lf.BUILD / "qccm12t" / "lvs_propfault" / "sch", lvs=True)
    bad = src.parent / "qccm12t_w070.spice"
    txt, n = re.subn(r"^(XN3 .*?)W=0\.65", r"\1W=0.70", src.read_text(), flags=re.M)
    assert n == 1
    bad.write_text(txt)
    r = lf.lvs("qccm12t", sch_netlist=bad, out=lf.BUILD / "qccm12t" / "lvs_propfault")
    assert not r["pass"] and r["property_errors"]


def test_qccm12t_pitch_recorded(signoff):
    ru = rules()
    assert signoff["qccm12t"]["w"] == pytest.approx(ru["qccm12t_cell_width"], abs=1e-3)
    assert signoff["qccm12t"]["h"] == pytest.approx(ru["qccm12t_cell_height"], abs=1e-3)


@pytest.mark.parametrize("cell", ["qccm12t", "qccm10t"])
def test_spacing_check_passes(signoff, cell):
    sp = signoff[cell]["spacing"]
    assert sp["pass"] and not sp["missing_nodes"] and sp["instances"] == 4
    assert sp["rule_um"] == rules()["storage_node_separation_min"]
    scopes = {(r["pair"], r["scope"]) for r in sp["rows"]}
    assert len(scopes) == 6                      # 3 pairs, in-cell and across cells
    for r in sp["rows"]:
        assert sp["rule_um"] <= r["distance_um"] < 10.0


def test_area_row(signoff):
    rows = list(csv.DictReader(open(OUT / "results/cell_area.csv")))
    assert [(r["id"], r["corner"], r["bench"]) for r in rows] == [("cell_area_ratio", "layout", "qccm12t/magic_area")]
    ratio = float(rows[0]["value"])
    assert ratio == pytest.approx(signoff["qccm12t"]["area"] / signoff["sram6t"]["area"], rel=1e-3)
    assert 1.0 < ratio <= 2.5
    rep = (OUT / "cell_area.md").read_text()
    assert f"{ratio:.3f}" in rep and "2.002" in rep
    # no path of this machine (checkout or kit) in the committed report
    assert not [m for m in (str(ROOT), os.environ.get("PDK_ROOT")) if m and m in rep]


def test_pex_is_a_dropin(signoff):
    """The extracted netlist has the schematic's pins in order, R and C, and works in a bench:
    a cell holding 1 on I1/I3 is written to 0 through BL/BLN (tt, 1.8 V)."""
    p = signoff["qccm12t"]["pex"]
    assert p["pass"] and p["devices"] == 12 and p["resistors"] > 10 and p["capacitors"] > 10
    pex = Path(p["netlist"])
    sch = xschem_netlist(sch_path("qccm12t"), lf.BUILD / "qccm12t" / "pex" / "sch", lvs=True)
    assert lf.subckt_pins(pex, "qccm12t") == lf.subckt_pins(sch, "qccm12t")
    d = lf.BUILD / "qccm12t" / "pex" / "smoke"
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "tb_pex_write.spice"
    deck.write_text("\n".join([
        "* PEX drop-in smoke test", ngspice.model_lib("tt"), f".include {pex}",
        "Vdd vdd 0 1.8", "Vwl wl 0 PWL(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0)",
        "Vbl bl 0 0", "Vbln bln 0 1.8",
        "x1 wl bl bln vdd 0 qccm12t",
        ".ic v(x1.I1)=1.8 v(x1.I3)=1.8 v(x1.I2)=0 v(x1.I4)=0",
        ".tran 10p 5n uic", ".control", "run",
        "meas tran i1a find v(x1.I1) at=0.9n", "meas tran i1b find v(x1.I1) at=4.9n",
        "meas tran i2b find v(x1.I2) at=4.9n", "meas tran i3b find v(x1.I3) at=4.9n",
        "meas tran i4b find v(x1.I4) at=4.9n",
        "echo RESULT i1a $&i1a", "echo RESULT i1b $&i1b", "echo RESULT i2b $&i2b",
        "echo RESULT i3b $&i3b", "echo RESULT i4b $&i4b", ".endc", ".end", ""]))
    v = ngspice.results(ngspice.run(deck))
    assert v["i1a"] > 1.6                                  # held before the word line opens
    assert v["i1b"] < 0.2 and v["i3b"] < 0.2               # written
    assert v["i2b"] > 1.6 and v["i4b"] > 1.6


CELL_LVS = """
import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("qccm12t")
print(json.dumps({k: r[k] for k in ("pass", "final", "reasons", "property_errors")}))
"""


def test_fault_n2_gate_rewired_fails_lvs():
    """n2_gate_i3: N2's gate on I3 in the schematic of a copy of the tree, the layout as committed."""
    r = ft.run_py(ft.fault_tree("n2_gate_i3", BUILD_ROOT / "fault_trees"), CELL_LVS)
    assert not r["pass"] and any("Netlists do not match" in x for x in r["reasons"]), r


def test_fault_storage_wire_cut_fails_lvs():
    """i2_wire_cut: I2's li1 bus cut in the n-p spacing, a patch of the committed qccm12t.mag
    applied to a copy of the tree."""
    r = ft.run_py(ft.fault_tree("i2_wire_cut", BUILD_ROOT / "fault_trees"), CELL_LVS)
    assert not r["pass"] and any("Netlists do not match" in x for x in r["reasons"]), r


def test_fault_bl_bln_short_fails_lvs():
    """bl_bln_short: a metal2 bridge from the BL line to the BLN jumper, a patch of the committed
    qccm12t.mag applied to a copy of the tree."""
    r = ft.run_py(ft.fault_tree("bl_bln_short", BUILD_ROOT / "fault_trees"), CELL_LVS)
    assert not r["pass"] and any("Netlists do not match" in x for x in r["reasons"]), r


def test_fault_li_spacing_fails_drc_on_both_decks():
    """li_spacing: a li1 island 0.095 um from the I1 bus (a copy of the tree): Magic's and
    KLayout's DRC of the cell must both count errors."""
    r = ft.run_py(ft.fault_tree("li_spacing", BUILD_ROOT / "fault_trees"), """
import json
from plaquad.flow import layout_flow as lf
dr = lf.drc("qccm12t", tile=False)
print(json.dumps({"pass": dr["pass"], "magic": dr["magic"]["cell"]["count"],
                  "klayout": dr["klayout"]["cell"]["count"], "rules": sorted(dr["klayout"]["cell"]["by_rule"])}))
""")
    assert not r["pass"] and r["magic"] > 0 and r["klayout"] > 0, r
    assert any(x.startswith("li") for x in r["rules"]), r


@pytest.fixture(scope="module")
def i1_i4_adjacent():
    """i1_i4_adjacent: the I1 column of the committed qccm12t.mag moved to the far side of the I4
    column (a DRC-legal move), in a copy of the tree; the cell bench of the campaign
    (bench_layout.run: DRC cell and tile, LVS, PEX, spacing, the area row) run there on it and
    the 6T, and the spec gate on its results."""
    tree = ft.fault_tree("i1_i4_adjacent", BUILD_ROOT / "fault_trees")
    return ft.run_py(tree, """
import csv, json
from plaquad.benches import bench_layout
from plaquad.flow import spec_check
from plaquad.flow.netlist import ROOT
from plaquad.flow.paths import BUILD_ROOT
out = BUILD_ROOT / "bench_layout"
res = bench_layout.run(short=True, jobs=2, cells=["qccm12t", "sram6t"], out=out)
q = res["qccm12t"]
rows = list(csv.DictReader(open(out / "results" / "cell_area.csv")))
spec = [r for r in spec_check.load_spec(ROOT / "spec/spec.csv") if r["id"] == "cell_area_ratio"]
table, ok = spec_check.check(spec, spec_check.load_results(out / "results"), set())
print(json.dumps({"spacing_pass": q["spacing"]["pass"], "spacing_rows": q["spacing"]["rows"],
                  "drc_cell": {t: q["drc"][t]["cell"]["count"] for t in ("magic", "klayout")},
                  "area_rows": rows, "gate_ok": ok, "gate_status": table[0]["status"]}))
""")


def test_fault_i1_i4_adjacent_fails_spacing_only(i1_i4_adjacent):
    r = i1_i4_adjacent
    assert not r["spacing_pass"], r["spacing_rows"]
    assert r["drc_cell"] == {"magic": 0, "klayout": 0}, \
        "the move is meant to be DRC-legal: only the spacing check sees it"
    bad = [x for x in r["spacing_rows"] if not x["pass"]]
    assert any(x["pair"] == "I1/I4" and x["scope"] == "in-cell" for x in bad), bad


def test_area_row_not_written_for_a_failing_layout(i1_i4_adjacent):
    """With the I1/I4 fault in place of the committed QCCM12T the ratio row is left empty,
    and the spec gate reads that as a FAIL."""
    r = i1_i4_adjacent
    assert not r["spacing_pass"]
    assert r["area_rows"][0]["id"] == "cell_area_ratio" and r["area_rows"][0]["value"] == ""
    assert not r["gate_ok"] and r["gate_status"].startswith("FAIL")
