"""Release 2c, supply IR drop on the extracted macro (reports/macro_ir.md, plaquad/benches/bench_macro_ir.py):
one write + read of the corner word (row 15, A4 1) at tt on the R+C-extracted macro with the supply
pieces of the probed stages saved; every probed stage's local supply, during its own switching,
must stay within LIMIT_FRAC (10 %) of VDD (the limit's hand analysis is in the report).

Planted fault (tests/faults/wl15_vss_contact_x30.patch, applied to a copy of the tree): the netlist
the runs simulate has the supply resistor of the row-15 WL driver whose 30x costs that driver most
(its VSS contact stack) at 30x; the same run in that copy must fail that check at the WL15 driver.
About 6.5 CPU-min, one run after the other: the unpatched run ~4 min (the macro's extraction, its
topology, seeds and a ~2-3 min extracted run), the patched copy ~2.5 min (it takes the extraction
and the kit's bins from the unpatched run). Everything under build/plaquad/ir_bench/ (the copy's
under its own build/; the copy is trees/wl15_vss_contact_x30/ in the worker's run folder).
"""
from __future__ import annotations

import re
import shutil

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro_ir as ir
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(6.4), pytest.mark.usefixtures("extracted_macro")]


@pytest.fixture(scope="module")
def short():
    return ir.run(("tt",), jobs=2, short=True, ideal=False, report=False)


X30 = "wl15_vss_contact_x30"
# the CI short form in the patched copy: the check's verdict, the worst stage, what the patch changed
X30_RUN = """
import json
from plaquad.benches import bench_macro_ir as ir
out = ir.run(("tt",), jobs=2, short=True, ideal=False, report=False)
r = next(x for x in out["results"] if x["tag"] == "extracted")
k, w = ir.worst(r)
print(json.dumps(dict(bad=ir.check(r), worst=k, droop=w["droop_sw"], x30=out["netlist"].get("x30"))))
"""


@pytest.fixture(scope="module")
def x30(short):            # after the unpatched run: its kit bins are there to take
    tree = ft.fault_tree(X30, BUILD_ROOT / "trees")
    # the copy takes this worker's macro extraction (files and mtimes as they are, so that
    # layout_flow.pex_netlist in the copy finds it fresh): the patch changes one file, the IR
    # bench, which the extraction (Magic on the committed .mag files) never reads
    assert ft.files(X30) == ["plaquad/benches/bench_macro_ir.py"], ft.files(X30)
    shutil.copytree(lf.pex_netlist("plaquad").parent, tree / "build" / "plaquad" / "pex")
    # and its kit bins of the device size classes (build/models/bins.json: ngspice on the kit alone,
    # cached by class; a class not in it is probed again), made by the unpatched run
    if (BUILD_ROOT / "models" / "bins.json").exists():
        (tree / "build" / "models").mkdir(parents=True, exist_ok=True)
        shutil.copy2(BUILD_ROOT / "models" / "bins.json", tree / "build" / "models" / "bins.json")
    return ft.run_py(tree, X30_RUN)


def _one(short, tag):
    return next(r for r in short["results"] if r["tag"] == tag)


def test_probes_cover_the_critical_paths_and_every_block(short):
    p = short["probes"]
    for k in ("WL0 driver", "WL15 driver", "WL15 NAND (WLB)", "SE driver", "WLEN driver", "PCHB driver", "WEN_DRV driver"):
        assert k in p, k
    for stem in ("write driver WBL", "write driver WBLN", "SA OM", "SA out SAQ", "DOUT driver"):
        assert sum(1 for k in p if re.fullmatch(re.escape(stem) + r" b\d( \(.*\))?", k)) == 8, stem
    blocks = {v["block"] for v in _one(short, "extracted")["droop"]["stages"].values()}
    for b in ("rowdec", "colpath", "senseamp", "control", "array", "outlat (DOUT drivers)", "dlat (input latches)", "pgate"):
        assert b in blocks, b


def test_local_supply_within_limit_at_tt(short):
    good = _one(short, "extracted")
    vdd = float(ngspice.CORNERS["tt"]["vdd"])
    assert good["figures"]["ok"], good["figures"]["errors"]
    k, w = ir.worst(good)
    # the worst stage did switch in this run and its droop is a real figure
    assert w["switching"] and 0 < w["droop_sw"] < vdd
    assert ir.check(good) == [], ir.check(good)
    assert w["droop_sw"] <= ir.LIMIT_FRAC * vdd


def test_wl15_supply_contact_x30_fails_the_limit(x30):
    """wl15_vss_contact_x30: the check fails, at the WL15 driver."""
    f = x30["x30"]
    assert f and f["stage"] == "WL15 driver" and f["scale"] >= 10, f
    # the resistor is on the rail, not a device's own contact branch
    assert not re.search(r"\.t\d+$", f["a"]) and not re.search(r"\.t\d+$", f["b"]), f
    assert x30["bad"], f"the x30 supply resistor was not caught by the IR limit (worst {x30['worst']})"
    assert any("WL15 driver" in b for b in x30["bad"]), x30["bad"]


def test_ideal_rails_netlist_shorts_only_supply_resistors(short):
    """The 'ideal rails' copy removes exactly the supply nets' resistors and nothing else."""
    prep = ir.prepare()
    topo = prep["topo"]
    out = ir.ideal_netlist(prep["lib"], ir.OUT / "ideal" / "plaquad_pex_ideal.spice", topo=topo)
    sup = {topo.rails[r] for r in ("VDD", "VSS", "VDDP", "VDDA", "VRET") if topo.rails.get(r)}
    n_sup = sum(1 for a, b, _ in topo.res if topo.comp.get(a) in sup)
    n_all = len(topo.res)
    n_left = sum(1 for ln in out.read_text().splitlines() if ln.startswith("R"))
    assert n_sup > 1000 and n_left == n_all - n_sup
    n_dev = sum(1 for ln in out.read_text().splitlines() if ln.startswith("X"))
    assert n_dev == len(topo.devs)
