"""Array (blocks/array, 16 x 16 QCCM12T): drawing script, schematic, DRC (Magic hierarchical and
flattened + the kit's KLayout deck), LVS, flattened R+C PEX, the storage-node spacing check over
every abutting pair of cells, and three layout faults, each a patch of tests/faults/ applied to a
copy of the tree (array_bl_bln_short, array_columns_unmirrored, array_no_row_gap) and checked
there.  About 1.5 min on 2 cores; all output under build/array and the copies' own build/."""
from __future__ import annotations

import re

import pytest

import fault_tree as ft
from plaquad.layout import array_flow
from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.6)


@pytest.fixture(scope="module")
def so():
    return array_flow.signoff(jobs=2)


def test_drawing_script_is_the_source():
    r = lf.draw("array")
    assert r["matches_committed"], "blocks/array/mag/array.tcl no longer draws the committed array.mag"


def test_schematic_is_16x16_qccm12t():
    txt = cell_netlist("array").read_text()
    inst = re.findall(r"^(x_r(\d+)_c(\d+))\s+(WL\d+) (BL\d+) (BLN\d+) (\S+) (\S+) qccm12t$", txt, re.M)
    assert len(inst) == 256
    for _, r, c, wl, bl, bln, vdd, vss in inst:
        assert (wl, bl, bln, vdd, vss) == (f"WL{r}", f"BL{c}", f"BLN{c}", "VDDA", "VSS")
    pins = lf.subckt_pins(cell_netlist("array"), "array")
    assert pins == array_flow.PINS and "VDD" not in pins


def test_drc_clean(so):
    d = so["drc"]
    assert set(d["magic"]) == {"cell", "flat"} and set(d["klayout"]) == {"cell"}
    for k, v in d["magic"].items():
        assert v["count"] == 0, (k, v["why"])
    assert d["klayout"]["cell"]["count"] == 0, d["klayout"]["cell"]["by_rule"]
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(lf.out_dir("array", "drc") / "array.gds"))
    insts = [i for i in ly.top_cell().each_inst() if i.cell.name == "qccm12t"]
    assert len(insts) == 256
    # mirrored in X for odd columns, in Y for odd rows: 128 + 128 mirror placements, 64 rotated
    assert sum(i.dcplx_trans.is_mirror() for i in insts) == 128
    assert sum(abs(i.dcplx_trans.angle - 180) < 1e-6 for i in insts) == 128   # h (M90) and 180


def test_lvs_match(so):
    r = so["lvs"]
    assert r["pass"], r["reasons"]
    assert r["final"].startswith("Circuits match uniquely") and not r["property_errors"]
    lay = lf.subckt_pins(lf.out_dir("array", "lvs") / "array_lay.spice", "array")
    assert sorted(lay) == sorted(array_flow.PINS)
    rep = open(r["report"]).read()
    assert re.search(r"Number of devices: 12\s+\|Number of devices: 12", rep)      # qccm12t
    assert re.search(r"Number of devices: 256\s+\|Number of devices: 256", rep)    # array


def test_pex_flat_rc(so):
    p = so["pex"]
    assert p["pass"] and p["flat"] and p["devices"] == 3072
    assert p["pins"] == array_flow.PINS
    c = p["node_cap_fF"]
    # 16 cells of wire on each bit line, 16 on each word line (cell alone: BL ~1.9, WL ~2.2 fF)
    for n in ("BL7", "BLN7", "WL7"):
        assert 16 < c[n] < 80, (n, c[n])
    assert p["resistors"] > 3072 and p["capacitors"] > 3072


def test_spacing_all_neighbours(so):
    s = so["spacing"]
    assert s["instances"] == 256 and s["neighbour_pairs"] > 1800 and not s["missing_nodes"]
    assert s["pass"], spacing_check.report(s)
    assert {r["scope"] for r in s["rows"]} == {"in-cell", "across cells (256 placed)"}


def test_area(so):
    a = so["area"]
    assert a["area_um2"] == pytest.approx(a["w_um"] * a["h_um"], rel=1e-6)
    assert a["cells_area_um2"] < a["area_um2"] < 40000     # brief: macro <= 0.04 mm^2


# each fault's check, run in the copy of the tree the patch was applied to
IN_COPY = {
    # LVS of the committed array (the metal2 bridge BL7-BLN7 in the row-pair gap below row 8)
    "array_bl_bln_short": """
import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("array")
print(json.dumps({"pass": r["pass"], "final": r["final"], "reasons": r["reasons"]}))
""",
    # the spacing check over every neighbour pair on the array GDS (odd columns placed unmirrored)
    "array_columns_unmirrored": """
import json
from plaquad.flow import layout_flow as lf, spacing_check
d = lf.out_dir("array", "gds")
gds = d / "array.gds"
lf.run_magic(lf._load(lf.mag_path("array")) + f"gds write {gds}\\n", d, "gds")
sp = spacing_check.check("qccm12t", gds, gds, block="array")
print(json.dumps({"pass": sp["pass"], "rows": sp["rows"]}))
""",
    # DRC (Magic hierarchical + flattened, KLayout) of the array drawn by the patched array.tcl (G = 0)
    "array_no_row_gap": """
import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
mag = Path(lf.draw("array")["drawn"])
dr = lf.drc("array", mag=mag, out=lf.out_dir("array", "drc"))
print(json.dumps({"pass": dr["pass"], "magic": {k: v["count"] for k, v in dr["magic"].items()},
                  "klayout": dr["klayout"]["cell"]["count"], "rules": sorted(dr["klayout"]["cell"]["by_rule"])}))
""",
}


@pytest.mark.parametrize("fault", sorted(IN_COPY))
def test_planted_fault_caught(fault):
    r = ft.run_py(ft.fault_tree(fault, BUILD_ROOT / "fault_trees"), IN_COPY[fault])
    assert not r["pass"], r
    if fault == "array_bl_bln_short":
        assert not r["final"].startswith("Circuits match uniquely"), r
        assert "cell array: Netlists do not match." in r["reasons"], r
    elif fault == "array_no_row_gap":   # why the array has its row-pair gap: both decks see the abutment
        assert r["magic"]["flat"] > 0 and r["klayout"] > 0, r
        assert "licon.2" in r["rules"], r
    else:
        assert any(row["pair"] == "I1/I4" and not row["pass"] for row in r["rows"]), r
