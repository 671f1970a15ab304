"""Release 2b, precharge recovery of the whole schematic macro (plaquad/tb_precharge) at tt/ss/ff
after a full-swing write and after a read, with its two planted faults. (Split from
test_06_macro.py so that it runs on another worker.)"""
from __future__ import annotations

import pytest

from plaquad.benches import bench_precharge as bpc

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(3.2)

# ---- precharge recovery (plaquad/tb_precharge) ---------------------------------------------------
@pytest.fixture(scope="module")
def precharge():
    return bpc.run(jobs=2, report=False)


def test_precharge_time_passes_at_three_corners(precharge):
    for r in precharge["results"]:
        vdd = float(ngspice_corners()[r["corner"]]["vdd"])
        assert r["ok"], (r["corner"], r["errors"])
        assert r["accesses"][0]["bl_low_at_end"] < 0.1 * vdd      # the write really pulled a bitline down
        v, s = precharge["status"][("precharge_time", r["corner"])]
        assert s.startswith("PASS"), (r["corner"], v, s)


def test_precharge_fault_open_caught(precharge):
    """Planted: the precharge pfets never switch on: the bitlines are not restored -> FAIL."""
    v, s = precharge["fault_status"][("pch_open", "ss")]
    assert not s.startswith("PASS"), (v, s)


def test_precharge_min_pfet_seen(precharge):
    """Planted: precharge pfets at the minimum width. The bench must see the weaker restore
    (slower after the full-swing write than the drawn 1.26 um); whether the row fails is the
    cycle budget's call (reports/macro_precharge.md)."""
    bad = [r for r in precharge["faults"] if r["fault"] == "pch_pfet_min"][0]
    good = [r for r in precharge["results"] if r["corner"] == bad["corner"]][0]
    assert bad["write_rec"] > 1.5 * good["write_rec"], (bad["write_rec"], good["write_rec"])


def ngspice_corners():
    from plaquad.flow import ngspice
    return ngspice.CORNERS


