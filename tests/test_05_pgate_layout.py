"""Periphery power gate layout (blocks/pgate/mag): the drawing script is the writer's output
(plaquad/layout/pgate_layout.py, from the LVS netlist of pgate.sch) and draws the committed pgate.mag;
Magic drc(full) 0 and the kit's KLayout deck 0; netgen LVS unique, no property errors, the
header's 40 fingers adding up to the schematic's 320 um; R+C PEX with each capacitance once.
Planted faults (copies in build/faults/pgate_*): one via1 strip of a VDDP header column removed
(that column floats: LVS), the HG metal3 jumper removed (header gate open: LVS), a metal2 island
0.07 um beside a VDD strap (both decks). About 1 min on 2 cores."""
from __future__ import annotations

import re

import pytest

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


# ---------------------------------------------------------------- planted faults
def _via_open(t: str) -> str:
    """Every via1 strip of the second header column (a VDDP drain column, fingers 0 and 1) removed:
    its metal1 column no longer reaches the VDDP straps."""
    vias = [m for m in re.finditer(r"^r via1 (\S+) (\S+) (\S+) (\S+)\n", t, re.M)
            if float(m.group(4)) - float(m.group(2)) > 1.0]          # the header's strips (straps 1.55 um)
    xs = sorted({m.group(1) for m in vias}, key=float)
    col = xs[2]                                                      # left tap bar, column 0 (VDD), column 1 (VDDP)
    gone = [m.group(0) for m in vias if m.group(1) == col]
    assert len(gone) == 2, gone
    for g in gone:
        t = t.replace(g, "", 1)
    return t


def _jumper_open(t: str) -> str:
    """The metal3 jumper that carries HG from the logic row to the header gate bar removed."""
    x = pl.build()[2]["jumpers"]["HG"]
    new, n = re.subn(rf"^r m3 {(x - 170) / 1000:.3f} .*\n", "", t, flags=re.M)
    assert n == 1, "HG jumper not found"
    return new


def _m2_spacing(t: str) -> str:
    m = re.search(r"^r m2 (\S+) (\S+) (\S+) (\S+)$", t, re.M)
    x1, y1, x2, y2 = map(float, m.groups())
    return t.replace("property FIXED_BBOX", f"r m2 {x1:.3f} {y2 + 0.07:.3f} {x1 + 0.5:.3f} {y2 + 0.30:.3f}\nproperty FIXED_BBOX", 1)


FAULTS = {"via_open": _via_open, "hg_jumper_open": _jumper_open, "m2_spacing": _m2_spacing}


def draw_fault(fault: str):
    d = BUILD_ROOT / "faults" / f"pgate_{fault}"
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.mag"):
        f.unlink()
    (d / "pgate.tcl").write_text(FAULTS[fault](TCL.read_text()))
    lf.magic("pgate.tcl", d)
    assert (d / "pgate.mag").exists()
    return d / "pgate.mag"


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_fault_caught(fault):
    mag = draw_fault(fault)
    out = lf.out_dir("faults", "pgate_" + fault)
    if fault == "m2_spacing":
        r = lf.drc("pgate", mag=mag, out=out)
        assert r["magic"]["cell"]["count"] > 0 and r["klayout"]["cell"]["count"] > 0
        assert any("m2.2" in k for k in r["klayout"]["cell"]["by_rule"]), r["klayout"]["cell"]["by_rule"]
    else:
        sch = xschem_netlist(lf.sch_of("pgate"), out / "sch", lvs=True)
        r = lf.lvs("pgate", mag=mag, sch_netlist=sch, out=out)
        assert not r["pass"], f"{fault}: LVS still passes"
