"""Row decoder layout (blocks/rowdec/mag): the drawing scripts are the source of the committed
.mag files; Magic drc(full) 0 (hierarchical and flattened) and the kit's KLayout deck 0 for
rowdec and its sub-cells; netgen LVS unique match without property errors; the WL drivers are
pitch-matched to the array (placed as the top level will, every WL<r> is one net with the
array's WL<r>, both DRC decks clean on the pair); planted faults, each a patch of tests/faults/
applied to a copy of the tree (a WL open, two WL pins swapped, the block placed 0.30 um off the
array rows), must fail the same LVS or abutment check run in the copy.  About 1.5 min on 2 cores;
output under build/rowdec*/ and build/faults/rowdec_*/."""
from __future__ import annotations

from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.flow import layout_flow as lf
from plaquad.flow.paths import BUILD_ROOT
from plaquad.layout import rowdec_layout as rl

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.4)

CELLS = ["rowdec_drv", "rowdec_pre", "rowdec"]


@pytest.mark.parametrize("name", CELLS)
def test_script_draws_committed_mag(name):
    r = lf.draw(name)
    assert r["matches_committed"], f"{name}.tcl no longer draws the committed {name}.mag"


@pytest.mark.parametrize("name", CELLS)
def test_drc_clean(name):
    r = lf.drc(name)
    assert r["pass"], (r["magic"], r["klayout"])
    assert r["magic"]["cell"]["count"] == 0 and r["klayout"]["cell"]["count"] == 0
    if name == "rowdec":
        assert r["magic"]["flat"]["count"] == 0


def test_drv_is_one_array_row_high():
    # the drivers stack exactly like the array rows only if the cell is 3.485 um high
    assert lf.cell_size(lf.mag_path("rowdec_drv"))[1] == pytest.approx(3.485)
    w, h = lf.cell_size(lf.mag_path("rowdec"))
    ax1, ay1, ax2, ay2 = lf.mag_bbox(lf.mag_path("array"))
    assert h == pytest.approx(ay2 - ay1)


@pytest.mark.parametrize("name", CELLS)
def test_lvs_unique_match(name):
    r = lf.lvs(name)
    assert r["pass"], r["reasons"]
    assert not r["property_errors"] and r["mismatches"] == 0
    sch = lf.subckt_pins(Path(r["schematic_netlist"]), name)
    lay = lf.subckt_pins(Path(r["layout_netlist"]), name)
    assert sorted(sch) == sorted(lay)


def test_abuts_array_wl_pins():
    r = rl.abut()
    assert r["wl_joined"] == list(range(16)), r
    assert r["drc_pass"], r["drc"]


# what runs in the patched copy: the LVS of the committed (or, for a patched drawing script, the
# drawn) rowdec, or the abutment check without its DRC part (the WL nets are what it judges here)
LVS = """import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("rowdec")
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons")}))
"""
DRAWN_LVS = """import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
r = lf.lvs("rowdec", mag=Path(lf.draw("rowdec")["drawn"]))
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons")}))
"""
ABUT = """import json
from plaquad.layout import rowdec_layout as rl
r = rl.abut(drc=False)
print(json.dumps({"pass": r["wl_ok"], "wl_joined": r["wl_joined"]}))
"""
FAULTS = {"rowdec_wl_open": DRAWN_LVS, "rowdec_wl_swap": LVS, "rowdec_abut_shift": ABUT}


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_caught(name):
    r = ft.run_py(ft.fault_tree(name, BUILD_ROOT / "faults"), FAULTS[name])
    assert not r["pass"], f"{name}: not caught ({r})"
    if name == "rowdec_abut_shift":
        assert len(r["wl_joined"]) < 16, r
    else:
        assert not r["final"].startswith("Circuits match uniquely"), r
