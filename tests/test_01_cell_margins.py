"""QCCM12T static margins (issue 9 item 6): read SNM and write margin, 40 fixed-seed mismatch runs
at tt held against spec/spec.csv, the SNM definition checked on the 6T's butterfly, and the two
planted faults (access device N5 3x wider -> read SNM fails; pull-up P1 10x wider -> write margin
fails; a 3x wider pull-up does not - see reports/cell_margins.md - so the write fault is a
decimal slip, pull-up P1 drawn 10x wide). ss and ff run in the campaign's full form (python -m plaquad.benches.bench_margin).
About 3 minutes on 2 cores."""
from __future__ import annotations

import pytest

from plaquad.benches import bench_margin as bm
from plaquad.flow import spec_check

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(2.2)

NMC = 40


def limit(row: str) -> float:
    r = next(r for r in spec_check.load_spec() if r["id"] == row)
    # signed off on the extracted cell, the schematic bench (what this test runs) supporting
    assert r["sense"] == "min" and r["runs_needed"] == NMC and r["bench"] == bm.BENCH[row] + "@pex"
    assert bm.BENCH[row] in r["support_list"]
    return spec_check.pick(r["lim"], "tt")


@pytest.fixture(scope="module")
def tt():
    return bm.measure(["tt"], NMC, tag="test_tt")


def test_snm_definition_is_the_butterfly_on_6t():
    r = bm.butterfly_6t()
    assert r["butterfly"] > 0.1, r               # a real butterfly lobe, not a degenerate curve
    assert abs(r["noise_source"] - r["butterfly"]) < 0.005, r


@pytest.mark.parametrize("kind,row", [("rsnm", "read_snm"), ("wmargin", "write_margin")])
def test_margin_meets_limit_at_tt(tt, kind, row):
    st = tt[(kind, "tt")]
    assert st["n"] == NMC and not st["bad"], st["bad"]
    assert st["m3s"] * 1e3 >= limit(row), f"{row} tt mean-3s {st['m3s']*1e3:.1f} mV"
    rid, corner, value, bench, runs = next(r for r in bm.rows(tt) if r[0] == row)
    assert (corner, bench, runs) == ("tt", bm.BENCH[row], NMC) and value == pytest.approx(st["m3s"] * 1e3, abs=0.1)


@pytest.mark.parametrize("fault,row", [("access_N5_3x", "read_snm"), ("pullup_P1_10x", "write_margin")])
def test_planted_mis_sized_device_fails(fault, row):
    kind, scale = bm.FAULTS[fault]
    st = bm.measure_one(kind, "tt", NMC, scale, tag=f"test_{fault}")
    assert st["n"] == NMC and not st["bad"], st["bad"]
    assert st["m3s"] * 1e3 < limit(row), f"{fault}: {row} mean-3s {st['m3s']*1e3:.1f} mV still passes"
