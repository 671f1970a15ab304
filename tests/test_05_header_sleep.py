"""blocks/header asleep and entering sleep (the L = 0.25 redraw): the header alone, DC at tt 27 C,
ff 85 C, ff -40 C and ss -40 C (VDD current and VRET current within
plaquad.benches.bench_header.ALONE_BUDGET), and its sleep entry on a lumped VDDA load: within
ENTRY_MAX at the corners the macro's benches run (ENTRY_CORNERS) and within ENTRY_MAX_PVT over the
whole PVT grid (entry_pvt: tt/ss/ff x -40/27/85/125 C x 1.62/1.8/1.98 V; slowest ss -40 C 1.98 V).
Planted faults, patches of header.sch (tests/faults/header_*.patch) applied to a copy of the tree,
where the same bench runs: the main pfet and inverters back at L = 0.15 must fail the budget; the
retention pfet at L = 0.25 must fail both entry limits.
About 2 min, 2 ngspice processes (small decks). The whole-array and whole-macro figures are in
reports/header.md (python -m plaquad.benches.bench_header)."""
from __future__ import annotations

import pytest

import fault_tree as ft
from plaquad.benches import bench_header as bh
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(8.8)


@pytest.fixture(scope="module")
def alone():
    return bh.header_sleep(jobs=2)


def test_header_alone_asleep_within_budget(alone):
    assert bh.check_alone(alone) == []
    for c in bh.SLEEP_CORNERS:
        r = alone[(c, "open")]
        assert 0 < r["i_vdd"] and abs(r["vdda"] - bh.V_RET) < 0.01, (c, r)
        # nothing but the header on VDDA: VRET takes back what the header pushes into it
        assert r["i_vret"] < 0 and abs(alone[(c, "held")]["i_into_vdda"]) <= abs(r["i_vret"]) * 1.01, (c, r)


def test_planted_l015_header_fails_budget():
    tree = ft.fault_tree("header_l015", BUILD_ROOT / "faults")
    bad = ft.run_py(tree, "import json\nfrom plaquad.benches import bench_header as bh\n"
                          "print(json.dumps(bh.check_alone(bh.header_sleep(('ff85',), jobs=2))))")
    assert any(b.startswith("ff85: i_vdd") for b in bad) and any(b.startswith("ff85: i_vret") for b in bad), bad


def test_sleep_entry_within_limit():
    res = bh.entry_alone(jobs=2)
    assert bh.check_entry(res) == [], res
    assert all(0 < t for t in res.values()), res


@pytest.fixture(scope="module")
def mret_tree():
    return ft.fault_tree("header_mret_l025", BUILD_ROOT / "faults")


def test_planted_long_retention_pfet_fails_entry(mret_tree):
    r = ft.run_py(mret_tree, "import json\nfrom plaquad.benches import bench_header as bh\n"
                             "res = bh.entry_alone(('ffm40',), jobs=1)\n"
                             "print(json.dumps({'bad': bh.check_entry(res), 'entry': res['ffm40']}))")
    assert r["bad"], r


def test_sleep_entry_over_pvt_within_limit():
    res = bh.entry_pvt(jobs=2)
    assert len(res) == len(bh.PVT_GRID) == 36
    assert bh.check_entry_pvt(res) == [], res
    # the slowest point is the cold ss corner at the highest VDD (MRET's body at VDD: most reverse bias)
    assert max(res, key=res.get) == ("ss", -40, 1.98), max(res, key=res.get)


def test_planted_long_retention_pfet_fails_pvt_entry(mret_tree):
    """The same patch (header_mret_l025) against ENTRY_MAX_PVT at the slowest point of the grid."""
    r = ft.run_py(mret_tree, "import json\nfrom plaquad.benches import bench_header as bh\n"
                             "res = bh.entry_alone((('ss', -40, 1.98),), jobs=1)\n"
                             "print(json.dumps({'bad': bh.check_entry_pvt(res), 'entry': list(res.values())[0]}))")
    assert r["bad"], r
