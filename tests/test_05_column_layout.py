"""Column periphery layout (issue 10, items 1 and 6): colpath and senseamp drawn at the 9.2 um
column-pair pitch.  Drawing scripts, DRC (Magic drc(full) + the kit's KLayout deck), LVS with
device sizes, PEX, the 8 + 8 blocks abutted under the 16x16 array (DRC of the assembly and a
connectivity check of every abutted pin), and the planted layout faults.  About 2-3 min on
2 cores; all output under build/colpath, build/senseamp, build/column_row, build/faults/."""
from __future__ import annotations

import re

import pytest

from plaquad.layout import column_layout as cl
from plaquad.flow import layout_flow as lf
from plaquad.flow.netlist import cell_netlist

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


@pytest.mark.parametrize("fault", cl.FAULTS)
def test_planted_fault_caught(fault):
    r = cl.run_fault(fault)
    assert r["caught"], r["detail"]
    if fault == "sa_input_missized":     # the sizes, not the topology, must be what fails
        assert r["lvs"]["final"].startswith("Circuits match uniquely") and r["lvs"]["property_errors"]
    if fault == "cp_m1_spacing":
        assert "m1.2" in r["drc"]["klayout"]["cell"]["by_rule"]
    if fault == "cp_pch_pfet_min":       # netgen names the mis-sized width (its mirror-symmetric pins
        # may then pair the other way round, hence 'failed pin matching' beside the property error)
        txt = (cl.FAULTS_DIR / fault / "lvs" / "lvs_report.txt").read_text()
        assert "circuit1: 0.42" in txt and "circuit2: 1.26" in txt, txt[-1500:]
