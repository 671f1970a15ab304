"""Periphery power gate layout (blocks/pgate/mag): the drawing script is the writer's output
(plaquad/layout/pgate_layout.py, from the LVS netlist of pgate.sch) and draws the committed pgate.mag;
Magic drc(full) 0 and the kit's KLayout deck 0; netgen LVS unique, no property errors, the
header's 40 fingers adding up to the schematic's 320 um; R+C PEX with each capacitance once.
Planted faults, each a patch of pgate's drawing script (tests/faults/pgate_*.patch) applied to a copy
of the tree and drawn there: the via1 strips of a VDDP header column removed (that column floats:
LVS), the HG metal3 jumper removed (header gate open: LVS), a metal2 island 0.07 um from a metal2
track (both decks). About 1 min on 2 cores."""
from __future__ import annotations

import pytest

import fault_tree as ft
from plaquad.flow import layout_flow as lf
from plaquad.layout import pgate_layout as pl
from plaquad.flow.netlist import ROOT, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

TCL = ROOT / "blocks/pgate/mag/pgate.tcl"


def test_writer_writes_the_committed_script_and_it_draws_the_committed_mag():
    assert pl.script() == TCL.read_text(), "run python -m plaquad.layout.pgate_layout, then layout_flow draw pgate --install"
    assert lf.draw("pgate")["matches_committed"]


def test_header_is_the_schematic_device():
    """40 fingers x 8 um at L 0.25 are the schematic's MPG (W 320, L 0.25); netgen adds them."""
    out, pins, info = pl.build()
    x1, y1, x2, y2 = info["header"]
    assert (y2 - y1) == pl.HDR_WF and pl.HDR_NF * pl.HDR_WF == 320000 and pl.HDR_L == 250
    gates = [r for r in out.rects if r[0] == "poly" and r[4] - r[2] > pl.HDR_WF]
    assert len(gates) == pl.HDR_NF


def test_drc_clean():
    r = lf.drc("pgate", jobs=2)
    assert r["magic"]["cell"]["count"] == 0, r["magic"]["cell"]["why"]
    assert r["klayout"]["cell"]["count"] == 0, r["klayout"]["cell"]["by_rule"]


def test_lvs_unique_no_property_errors():
    r = lf.lvs("pgate")
    assert r["pass"], r["reasons"]
    rep = open(r["report"]).read()
    assert "Property errors were found" not in rep
    assert sorted(lf.subckt_pins(lf.Path(r["layout_netlist"]), "pgate")) == \
        sorted(lf.subckt_pins(lf.Path(r["schematic_netlist"]), "pgate"))
    # the extraction holds the header as 40 fingers of 8 um at L 0.25
    lay = lf.Path(r["layout_netlist"]).read_text()
    mpg = [ln for ln in lay.splitlines() if ln.startswith("X") and "pfet" in ln and " w=8" in ln.lower()]
    assert len(mpg) == pl.HDR_NF, len(mpg)


def test_pex_capacitance_once():
    p = lf.pex("pgate")
    assert p["pass"], p["problems"]
    assert p["resistors"] > 100 and p["capacitors"] > 100


# ---------------------------------------------------------------- planted faults (tests/faults/)
# the copy's drawing script (the patched one) drawn, then the check of the committed layout
LVS = """import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
r = lf.lvs("pgate", mag=Path(lf.draw("pgate")["drawn"]))
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons")}))
"""
DRC = """import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
r = lf.drc("pgate", mag=Path(lf.draw("pgate")["drawn"]))
m, k = r["magic"]["cell"], r["klayout"]["cell"]
print(json.dumps({"pass": r["pass"], "magic": m["count"], "klayout": k["count"], "klayout_rules": sorted(k["by_rule"])}))
"""
FAULTS = {"pgate_via_open": LVS, "pgate_hg_jumper_open": LVS, "pgate_m2_spacing": DRC}


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_caught(name):
    r = ft.run_py(ft.fault_tree(name, BUILD_ROOT / "faults"), FAULTS[name])
    assert not r["pass"], f"{name}: not caught ({r})"
    if FAULTS[name] is DRC:
        assert r["magic"] > 0 and r["klayout"] > 0, r
        assert any("m2.2" in k for k in r["klayout_rules"]), r
