"""R+C extraction counts each capacitance once (plaquad/flow/pex_caps.py, layout_flow.pex).

Magic's extresist puts every coupling capacitor on the net again as capacitance to substrate
while ext2spice keeps the coupling; on nets it renames it loses the substrate cap, and on some
nets its split goes negative.  Here: a two-wire layout of known geometry (drawn in build/), the
QCCM12T cell and the row decoder (which had negative caps) through the flow's recipe, and the
two-wire layout and the row decoder through Magic's own recipe (tests/faults/pex_magic_recipe.patch,
the flow's extraction as it was before the rewrite, applied to a copy of the tree), which the check
must catch. About 15 s; output under build/test_02_pex_honest/ and the copy's own build/."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.flow import layout_flow as lf
from plaquad.flow import pex_caps

OUT = lf.BUILD / "test_02_pex_honest"

# Two parallel metal1 wires 20 um long, 0.14 um wide, 0.14 um apart (internal units 5 nm),
# each ending on a gate (extresist splits only nets between devices and ports), ports A and B.
TWO_WIRE = """drc off
snap internal
cellname create twowire
load twowire
box 0 0 4000 28
paint metal1
box 0 56 4000 84
paint metal1
box 4000 -200 4068 28
paint metal1
box 4000 -200 4068 -132
paint li
paint poly
box 4017 -183 4051 -149
paint mcon
paint pc
box 4017 -400 4051 -200
paint poly
box 3950 -350 4120 -280
paint ndiff
box 4000 56 4068 284
paint metal1
box 4000 216 4068 284
paint li
paint poly
box 4017 233 4051 267
paint mcon
paint pc
box 4017 284 4051 484
paint poly
box 3950 360 4120 430
paint ndiff
box 0 0 28 28
label A w metal1
port make 1
box 0 56 28 84
label B w metal1
port make 2
save twowire
quit -noprompt
"""


def two_wire_rc(d: Path) -> tuple[str, str]:
    """The two-wire layout drawn in d and extracted there by layout_flow.extract_rc:
    (R+C text, C-only text)."""
    d.mkdir(parents=True)
    lf.run_magic(TWO_WIRE, d, "draw")
    o = d / "rc"
    o.mkdir()
    raw, c_only = o / "rc.spice", o / "c.spice"
    lf.extract_rc(f"load {d / 'twowire'}\nselect top cell\n", "twowire", o, raw, c_only)
    return raw.read_text(), c_only.read_text()


# in the copy: the same two-wire extraction (this module, imported from the copy's tests/) and the
# row decoder's pex verdict
IN_COPY = """
import json, sys
sys.path.insert(0, "tests")
from test_02_pex_honest import two_wire_rc
from plaquad.flow import layout_flow as lf
rc = two_wire_rc(lf.BUILD / "two_wire")
r = lf.pex("rowdec", out=lf.BUILD / "rowdec_magic")
print(json.dumps({"magic": rc, "rowdec_magic": {k: r[k] for k in ("pass", "negative_caps", "vs_c_only", "problems")}}))
"""


@pytest.fixture(scope="module")
def two_wire():
    """{recipe: (R+C text, C-only text)} of the two-wire layout: 'once' by the flow in this
    checkout, 'magic' in a copy of the tree with pex_magic_recipe applied (Magic's own ext2spice
    netlist after extresist), where the row decoder is extracted too ('rowdec_magic': the pex
    verdict)."""
    if OUT.exists():
        shutil.rmtree(OUT)
    res = {"once": two_wire_rc(OUT / "two_wire")}
    r = ft.run_py(ft.fault_tree("pex_magic_recipe", OUT / "fault_trees"), IN_COPY)
    return res | {"magic": tuple(r["magic"]), "rowdec_magic": r["rowdec_magic"]}


# ground: the untapped substrate under the wires is the region net w_0_n400 (C-only netlist)
# or, split by extresist, ngspice node 0
GND = {"0", "VSUBS", "w_0_n400"}


def _pair(spice, a, b):
    return sum(v for x, y, v in pex_caps.caps(spice)
               if {pex_caps.net_of_piece(x), pex_caps.net_of_piece(y)} == {a, b})


def test_two_wire_once(two_wire):
    rc, c = two_wire["once"]
    tc, tr = pex_caps.totals(c, GND), pex_caps.totals(rc, GND)
    # the C-only extraction of this geometry: ~1.2 fF to substrate and ~2.3 fF A-B coupling per wire
    assert 0.8 < tc["ground"]["A"] < 2.0 and 1.5 < _pair(c, "A", "B") < 3.5
    for n in ("A", "B"):
        assert tr["ground"][n] == pytest.approx(tc["ground"][n], rel=1e-3)
    assert _pair(rc, "A", "B") == pytest.approx(_pair(c, "A", "B"), rel=1e-3)
    assert any(ln.startswith("R") for ln in rc.splitlines())      # the R network is still there
    assert pex_caps.check(rc, c, GND, lf.PEX_C_TOL)["problems"] == []


def test_two_wire_magic_recipe_double_counts(two_wire):
    """pex_magic_recipe: Magic's own ext2spice output. A's ground C is substrate + coupling while
    the coupling is written too; the check must say so."""
    rc, c = two_wire["magic"]
    tc, tr = pex_caps.totals(c, GND), pex_caps.totals(rc, GND)
    assert tr["ground"]["A"] == pytest.approx(tc["ground"]["A"] + _pair(c, "A", "B"), rel=0.01)
    assert _pair(rc, "A", "B") == pytest.approx(_pair(c, "A", "B"), rel=1e-3)
    probs = pex_caps.check(rc, c, GND, lf.PEX_C_TOL)["problems"]
    assert any(p.startswith("total C") for p in probs)


@pytest.mark.parametrize("block", ["qccm12t", "rowdec"])
def test_block_once(block):
    r = lf.pex(block)
    assert r["problems"] == [] and r["negative_caps"] == [] and r["pass"]
    assert r["vs_c_only"]["total_ratio"] == pytest.approx(1.0, abs=lf.PEX_C_TOL)


def test_rowdec_magic_recipe_caught(two_wire):
    """pex_magic_recipe on a real block: the row decoder through Magic's own recipe had negative
    caps (predecoder P1..P3) and about twice the C; pex must fail it for both reasons."""
    r = two_wire["rowdec_magic"]
    assert not r["pass"]
    assert r["negative_caps"] and min(v for _, _, v in r["negative_caps"]) < -1.0
    assert r["vs_c_only"]["total_ratio"] > 1.5
    assert any("negative" in p for p in r["problems"]) and any(p.startswith("total C") for p in r["problems"])
