"""Release 2c, supply IR drop on the extracted macro (reports/macro_ir.md, plaquad/benches/bench_macro_ir.py):
one write + read of the corner word (row 15, A4 1) at tt on the R+C-extracted macro with the supply
pieces of the probed stages saved; every probed stage's local supply, during its own switching,
must stay within LIMIT_FRAC (10 %) of VDD (the limit's hand analysis is in the report). The same run
on a copy of the netlist with one rail segment of the row-15 WL driver's supply cut to a thin strip
(x30) must fail that check. About 3-4 min on 2 cores (two extracted runs of ~1.5 min side by side,
topology + seeds ~1 min if not cached). Everything under build/plaquad/ir_bench/.
"""
from __future__ import annotations

import re

import pytest

from plaquad.benches import bench_macro_ir as ir
from plaquad.flow import ngspice

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(7.3), pytest.mark.usefixtures("extracted_macro")]


@pytest.fixture(scope="module")
def short():
    return ir.run(("tt",), jobs=2, short=True, ideal=False, fault=True, report=False)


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


def test_planted_thin_rail_fails_the_limit(short):
    f = short["fault"]
    assert f["stage"] == "WL15 driver" and f["scale"] >= 10
    # the cut is a rail segment, not a device's own contact branch
    assert not re.search(r"\.t\d+$", f["a"]) and not re.search(r"\.t\d+$", f["b"])
    bad = ir.check(_one(short, "fault"))
    assert bad, "the thin-strip rail was not caught by the IR limit"
    assert any("WL15 driver" in b for b in bad), bad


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
