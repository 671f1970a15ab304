"""Control block layout (blocks/control/mag): the drawing scripts are the source, the replica
cell is the QCCM12T drawing with I2/I4 tied to VDD, DRC (Magic drc(full) hierarchical and
flattened + the kit's KLayout deck), LVS (unique, no property errors, pins), R+C PEX, and four
planted faults, each a patch of tests/faults/ applied to a copy of the tree (replica WL tie open,
replica bit line open, detector nfet drawn too wide, metal2 spacing): the same LVS or DRC run in
the copy must fail.  About 1 min on 2 cores; output under build/control and build/faults/control_*."""
from __future__ import annotations

import re

import pytest

import fault_tree as ft
from plaquad.layout import control_layout as cl
from plaquad.flow import layout_flow as lf
from plaquad.flow.netlist import ROOT, cell_netlist, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

PINS = ["CLK", "CE", "WE", "PCHB", "WLEN", "SE", "WEN_DRV", "LHOLD", "RBL", "VDD", "VSS"]


def paint(mag):
    """{layer: sorted rects} of a .mag file."""
    out, layer = {}, None
    for ln in mag.read_text().splitlines():
        m = re.match(r"^<< (\S+) >>$", ln)
        if m:
            layer = m.group(1)
        elif ln.startswith("rect ") and layer:
            out.setdefault(layer, []).append(ln)
    return {k: sorted(v) for k, v in out.items()}


@pytest.fixture(scope="module")
def drc():
    return lf.drc("control", jobs=2)


@pytest.fixture(scope="module")
def lvs():
    return lf.lvs("control")


def test_drawing_script_is_the_source():
    r = lf.draw("control")
    assert r["matches_committed"], "blocks/control/mag/control.tcl no longer draws the committed control.mag"


def test_writer_writes_the_committed_script(tmp_path):
    o, insts, labels, info = cl.layout(cell_netlist("control", lvs=True))
    cl.write_tcl(o, insts, labels, info, tmp_path / "control.tcl")
    assert (tmp_path / "control.tcl").read_text() == (cl.MAGDIR / "control.tcl").read_text(), \
        "plaquad/layout/control_layout.py no longer writes the committed control.tcl (run it, then draw --install)"


def test_replica_cell_is_the_qccm12t_drawing():
    # the replica script reproduces the committed qccm12t_rep.mag, and the REPTIE branch leaves
    # the bit cell itself byte-identical (apart from Magic's timestamp)
    out = lf.out_dir("control", "rep")
    for f in out.glob("*.mag"):
        f.unlink()
    r = lf.magic(cl.MAGDIR / "qccm12t_rep.tcl", out)
    assert r.returncode == 0, (r.stdout[-2000:], r.stderr[-2000:])
    body = lambda p: [ln for ln in p.read_text().splitlines() if not ln.startswith("timestamp")]
    assert body(out / "qccm12t_rep.mag") == body(cl.MAGDIR / "qccm12t_rep.mag")
    assert lf.draw("qccm12t")["matches_committed"]
    # same cell outline and bit-line geometry as the array's cell
    assert lf.cell_size(cl.MAGDIR / "qccm12t_rep.mag") == lf.cell_size(lf.mag_path("qccm12t"))
    rep, cell = paint(cl.MAGDIR / "qccm12t_rep.mag"), paint(lf.mag_path("qccm12t"))
    assert set(rep) == set(cell)
    for layer in cell:   # only li1 differs: the two ties (I2, I4 -> VDD) are added paint
        if layer == "locali":
            assert rep[layer] != cell[layer]
        else:
            assert rep[layer] == cell[layer], layer
    # and it is LVS-clean against its own schematic (I2 = I4 = VDD)
    sch = xschem_netlist(ROOT / "blocks/control/xschem/qccm12t_rep.sch", out / "sch", lvs=True)
    r = lf.lvs("qccm12t_rep", mag=out / "qccm12t_rep.mag", sch_netlist=sch, out=out / "lvs")
    assert r["pass"], r["reasons"]


def test_drc_clean(drc):
    assert set(drc["magic"]) == {"cell", "flat"} and set(drc["klayout"]) == {"cell"}
    for k, v in drc["magic"].items():
        assert v["count"] == 0, (k, v["why"])
    assert drc["klayout"]["cell"]["count"] == 0, drc["klayout"]["cell"]["by_rule"]


def test_replica_column_geometry(drc):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(lf.out_dir("control", "drc") / "control.gds"))
    insts = sorted((i for i in ly.top_cell().each_inst() if i.cell.name == "qccm12t_rep"),
                   key=lambda i: i.dcplx_trans.disp.y)
    assert len(insts) == 16
    for r, i in enumerate(insts):
        t = i.dcplx_trans
        # the array's row pitch: row r at 3.485 r + 0.30 floor(r/2), odd rows mirrored in Y
        y = cl.rowy0(r) + (cl.CH if r % 2 else 0)
        assert abs(t.disp.y - y) < 1e-3 and abs(t.disp.x) < 1e-3
        assert t.is_mirror() == bool(r % 2)


def test_lvs_match(lvs):
    assert lvs["pass"], lvs["reasons"]
    assert lvs["final"].startswith("Circuits match uniquely") and not lvs["property_errors"]
    lay = lf.subckt_pins(lf.out_dir("control", "lvs") / "control_lay.spice", "control")
    assert sorted(lay) == sorted(PINS)
    rep = open(lvs["report"]).read()
    # the replica cell matched as a subcircuit (its parallel devices merged on both sides), 16
    # instances each side; the RWL driver (rowdec_drv) is drawn flat and compared flattened
    assert re.search(r"Circuit 1: qccm12t_rep\s+\|Circuit 2: qccm12t_rep", rep)
    assert re.search(r"qccm12t_rep \(16\)\s+\|qccm12t_rep \(16\)", rep)
    assert "Flattening unmatched subcell rowdec_drv" in rep
    # the two RWL cells and the 14 idle ones (WL on VSS) are wired as in the schematic
    txt = (lf.out_dir("control", "lvs") / "control_lay.spice").read_text()
    reps = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (\S+) qccm12t_rep$", txt, re.M)
    assert len(reps) == 16
    assert sum(wl == "VSS" for wl, *_ in reps) == 14
    assert all(bl == "RBL" and bln == "VDD" for _, bl, bln, *_ in reps)


def test_pex():
    p = lf.pex("control")
    assert p["pass"] and p["flat"] and p["pins"] == PINS
    assert p["devices"] > 16 * 12 + 100          # fingers of the logic + 192 replica devices
    # RBL carries the replica column's 16 cells of bit-line wire (~1.9 fF each) plus the route
    assert 16 * 1.5 < p["node_cap_fF"]["RBL"] < 100


def test_size_and_area(drc):
    w, h = drc["size_um"]
    # beside the array: the replica column is as tall as the array's 16 rows (57.86 um)
    assert 57.86 < h < 62 and w < 40
    assert w * h < 0.04e6


# ---------------------------------------------------------------- planted faults (tests/faults/)
# what runs in the patched copy: the LVS or DRC of the block, as for the committed layout
LVS = """import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("control")
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons")}))
"""
# the writer's script of the copy (its writer is the patched one), drawn, then the same LVS
DRAWN_LVS = """import json
from pathlib import Path
from plaquad.layout import control_layout as cl
from plaquad.flow import layout_flow as lf
from plaquad.flow.netlist import cell_netlist
o, insts, labels, info = cl.layout(cell_netlist("control", lvs=True))
cl.write_tcl(o, insts, labels, info, cl.MAGDIR / "control.tcl")
r = lf.lvs("control", mag=Path(lf.draw("control")["drawn"]))
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons")}))
"""
DRC = """import json
from plaquad.flow import layout_flow as lf
r = lf.drc("control", tile=False)
m, k = r["magic"]["cell"], r["klayout"]["cell"]
print(json.dumps({"pass": r["pass"], "magic": m["count"], "magic_why": m["why"], "klayout": k["count"],
                  "klayout_rules": sorted(k["by_rule"])}))
"""
FAULTS = {"control_rep_wl_tie_open": LVS, "control_rbl_open": LVS, "control_detector_wide": DRAWN_LVS,
          "control_m2_spacing": DRC}


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_caught(name):
    r = ft.run_py(ft.fault_tree(name, BUILD_ROOT / "faults"), FAULTS[name])
    assert not r["pass"], f"{name}: not caught ({r})"
    if name == "control_detector_wide":
        assert r["property_errors"], r
    elif name == "control_m2_spacing":
        assert r["magic"] > 0 and r["klayout"] > 0, r
        assert "m2.2" in r["klayout_rules"], r
        assert any("Metal2 spacing" in w for w in r["magic_why"]), r
    else:
        assert not r["final"].startswith("Circuits match uniquely"), r
