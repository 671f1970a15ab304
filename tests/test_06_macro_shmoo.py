"""Release 3: the shmoo of the macro's minimum clock period (plaquad/benches/bench_shmoo.py, committed
reports/macro_shmoo.csv|md|png). CI runs the short form, one point (tt, 1.80 V): the committed
minimum period passes the write/read pattern and the committed failing period just below it
fails again, so the committed figure is what the tree gives and the pass/fail check is shown
failing (the planted fault is the too-short clock). Two ngspice runs in parallel, about 1.5 min.
"""
from __future__ import annotations

import math

import pytest

from plaquad.benches import bench_shmoo as bs

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(3.5)


def test_committed_shmoo_is_complete():
    tab = bs.load_csv()
    # every point simulated, or not simulated with the reason on the one open list
    assert set(tab) | set(bs.UNRESOLVED) == {(p, v) for p in bs.PROCESS for v in bs.VDDS}
    assert not set(tab) & set(bs.UNRESOLVED)
    assert bs.unlisted_left_out() == [], "a shmoo point left out without an open item"
    for (p, v), e in tab.items():
        assert not math.isnan(e["min_period_ns"]), (p, v)
        ok = {round(per, 2) for per, good, _ in e["trials"] if good}
        bad = {round(per, 2) for per, good, _ in e["trials"] if not good}
        m = round(e["min_period_ns"], 2)
        assert m in ok, (p, v)
        # the bracket closed: a failing trial within one step below the minimum
        assert any(0 < m - b <= bs.RES * 1e9 + 1e-6 for b in bad), (p, v)


def test_point_left_out_without_open_item_is_caught():
    """planted: a left-out point whose open item is not on the list"""
    assert bs.unlisted_left_out({("ss", 1.62): "shmoo_not_listed"}) == ["shmoo_not_listed"]


@pytest.fixture(scope="module")
def short():
    return bs.run(short=True, jobs=2)


def test_short_point_reproduces_the_committed_minimum(short):
    assert short["at_min"]["ok"], short["at_min"]["errors"]
    assert short["at_min"]["read_access"] > 0 and short["at_min"]["write_time"] > 0


def test_committed_failing_period_fails_again(short):
    assert not short["below"]["ok"]
    assert short["below"]["errors"]
