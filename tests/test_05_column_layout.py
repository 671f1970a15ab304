"""Column periphery layout (issue 10, items 1 and 6): colpath and senseamp drawn at the 9.2 um
column-pair pitch.  Drawing scripts, DRC (Magic drc(full) + the kit's KLayout deck), LVS with
device sizes, PEX, the 8 + 8 blocks abutted under the 16x16 array (DRC of the assembly and a
connectivity check of every abutted pin), and the layout faults of tests/faults/ (each patch
applied to a copy of the tree, where the check that must catch it fails).  About 2-3 min on
2 cores; all output under build/colpath, build/senseamp, build/column_row, build/fault_trees/."""
from __future__ import annotations

import re

import pytest

import fault_tree as ft
from plaquad.layout import column_layout as cl
from plaquad.flow import layout_flow as lf
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.6)

DEVICES = {"colpath": 24, "senseamp": 15}          # schematic devices
FINGERS = {"colpath": 24, "senseamp": 29}          # layout devices (senseamp: multi-finger)


@pytest.fixture(scope="module")
def so():
    return {b: cl.signoff(b) for b in cl.BLOCKS}


@pytest.fixture(scope="module")
def row():
    return cl.row()


@pytest.mark.parametrize("block", cl.BLOCKS)
def test_drawing_script_is_the_source(block):
    r = lf.draw(block)
    assert r["matches_committed"], f"{block}.tcl no longer draws the committed {block}.mag"


@pytest.mark.parametrize("block", cl.BLOCKS)
def test_pitch(block):
    w, h = lf.cell_size(lf.mag_path(block))
    assert w == pytest.approx(cl.PAIR, abs=1e-9), "must abut at the column-pair pitch"
    assert 5 < h < 30


@pytest.mark.parametrize("block", cl.BLOCKS)
def test_drc_clean(so, block):
    d = so[block]["drc"]
    assert set(d["magic"]) == {"cell"} and set(d["klayout"]) == {"cell"}
    assert d["magic"]["cell"]["count"] == 0, d["magic"]["cell"]["why"]
    assert d["klayout"]["cell"]["count"] == 0, d["klayout"]["cell"]["by_rule"]


@pytest.mark.parametrize("block", cl.BLOCKS)
def test_lvs_unique_match_with_sizes(so, block):
    r = so[block]["lvs"]
    assert r["pass"], r["reasons"]
    assert not r["property_errors"] and r["mismatches"] == 0
    assert r["devices_layout"] == FINGERS[block]
    rep = open(r["report"]).read()
    n = DEVICES[block]
    assert re.search(rf"Number of devices: {n}\s+\|Number of devices: {n}", rep)
    lay = lf.subckt_pins(lf.out_dir(block, "lvs") / f"{block}_lay.spice", block)
    assert sorted(lay) == sorted(lf.subckt_pins(cell_netlist(block), block))


@pytest.mark.parametrize("block", cl.BLOCKS)
def test_pex(so, block):
    p = so[block]["pex"]
    assert p["pass"] and p["devices"] == FINGERS[block]
    assert p["pins"] == lf.subckt_pins(cell_netlist(block), block)
    assert all(v > 0 for k, v in p["node_cap_fF"].items() if k in p["pins"])


def test_row_under_array(row):
    """8 colpaths + 8 senseamps abutted under the array: DRC clean, and every bit line,
    SAIN/SAINB and rail connected by abutment alone."""
    d = row["drc"]
    assert d["pass"], (d["magic"], {k: v["by_rule"] for k, v in d["klayout"].items()})
    assert set(d["magic"]) == {"cell", "flat"}
    c = row["connectivity"]
    assert c["pass"], c["errors"]
    assert c["instances"] == 17 and c["bitline_nets"] == 32


# ------------------------------------------------------------------ faults, each in a patched copy
def _in_copy(name: str, code: str) -> dict:
    """tests/faults/<name>.patch applied to a copy of the tree; `code` runs there (its own run
    folder) and sets `r`, a dict printed as the JSON result."""
    tree = ft.fault_tree(name, BUILD_ROOT / "fault_trees")
    return ft.run_py(tree, "import json\nfrom plaquad.flow import layout_flow as lf\n"
                           "from plaquad.layout import column_layout as cl\n" + code
                     + "\nprint(json.dumps(r, default=str))\n")


LVS = """l = lf.lvs("{block}")
r = {{k: l[k] for k in ("pass", "final", "property_errors", "mismatches", "reasons")}}
r["report"] = open(l["report"]).read()
"""


def test_senseamp_input_missized_fails_lvs():
    """M1's first finger 0.20 um wider: the topology still matches, the sizes fail LVS."""
    r = _in_copy("senseamp_input_missized", LVS.format(block="senseamp"))
    assert not r["pass"], r["reasons"]
    assert r["final"].startswith("Circuits match uniquely") and r["property_errors"], r["final"]


def test_cp_bl_bln_short_fails_lvs():
    r = _in_copy("cp_bl_bln_short", LVS.format(block="colpath"))
    assert not r["pass"], r["final"]
    assert not r["final"].startswith("Circuits match uniquely"), r["final"]


def test_cp_m1_spacing_fails_drc():
    r = _in_copy("cp_m1_spacing", """d = lf.drc("colpath", tile=False, jobs=2)
r = {"pass": d["pass"], "magic": d["magic"]["cell"]["count"], "klayout": d["klayout"]["cell"]["count"],
     "rules": sorted(d["klayout"]["cell"]["by_rule"])}
""")
    assert not r["pass"] and r["magic"] > 0 and r["klayout"] > 0, r
    assert "m1.2" in r["rules"], r


def test_column_row_misaligned_fails_connectivity():
    """colpath 3 and senseamp 3 placed 0.46 um off their pair: the abutted pins of pair 3 break."""
    r = _in_copy("column_row_misaligned", 'r = cl.row(drc=False)["connectivity"]')
    assert not r["pass"], r
    assert any(e.startswith("colpath 3 ") for e in r["errors"]), r["errors"][:5]


def test_cp_pch_pfet_min_fails_lvs():
    """MPC0 at 0.42 um (drawing script and .mag): netgen names the mis-sized width (its
    mirror-symmetric pins may then pair the other way round, hence 'failed pin matching' beside
    the property error)."""
    r = _in_copy("cp_pch_pfet_min", LVS.format(block="colpath"))
    assert not r["pass"] and r["property_errors"], r["final"]
    assert "circuit1: 0.42" in r["report"] and "circuit2: 1.26" in r["report"], r["report"][-1500:]
