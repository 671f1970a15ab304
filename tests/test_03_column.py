"""Release 2a, the column: short benches at tt/ss/ff (read access, bitline swing, write through
mux + write driver, offset Monte Carlo, read-disturb Monte Carlo) and the planted sense-amp
fault. Limits come from spec/spec.csv; nothing here re-types a limit."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from plaquad.benches import bench_column as bc
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(10.3)

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec_check.load_spec(ROOT / "spec/spec.csv")
ROW = {r["id"]: r for r in SPEC}
COLUMN_ROWS = ["read_access", "bl_swing", "write_time", "sense_offset_3sigma", "read_disturb_flips"]


@pytest.fixture(scope="module")
def summary():
    # short form: 10 fixed seeds, reduced disturb-corner search; the committed report is not
    # rewritten by the test (report=False), the gate's CSV is.
    return bc.run(short=True, jobs=2, fault=True, report=False)


def _status(rid, corner, value):
    res = {(rid, corner): (value, "test")}
    table, ok = spec_check.check([ROW[rid]], res, set())
    return [t for t in table if t["corner"] == corner][0]["status"]


@pytest.mark.parametrize("rid", COLUMN_ROWS)
def test_row_passes_at_three_corners(summary, rid):
    got = {(r[0], r[1]): r[2] for r in bc.rows(summary)}
    for corner in bc.SPEC_CORNERS:
        assert corner in ROW[rid]["corner_list"]
        v = got[(rid, corner)]
        assert v is not None and not math.isnan(v), f"{rid} {corner}: no measurement"
        assert _status(rid, corner, v) == "PASS", f"{rid} {corner} = {v}"


def test_results_csv_written(summary):
    res = spec_check.load_results(BUILD_ROOT / "results")
    for rid in COLUMN_ROWS:
        for corner in bc.SPEC_CORNERS:
            assert (rid, corner) in res


def test_reads_resolve_to_stored_value(summary):
    for (corner, d), r in summary["read"].items():
        assert r["correct"], f"SA read wrong value {d} at {corner}"
        assert r["flips"] == 0 and r["unclear"] == 0
        # the bitline differential develops from the read cell, not from a stuck line
        assert 0 < r["t100_ps"] < bc.T_SE_DELAY * 1e12


def test_write_flips_all_four_nodes(summary):
    for (corner, d), w in summary["write"].items():
        assert w["target_ok"], f"write {d} at {corner}: target cell not at the new value"
        assert all(not math.isnan(t) and t > 0 for t in w["t90_ns"]), w
        assert w["others_disturbed"] == 0, f"write at {corner} disturbed other cells"


def test_monte_carlo_is_live(summary):
    # mismatch really varies the sense amp, every seed converged inside the bisection range
    for corner in bc.SPEC_CORNERS:
        o = summary["offset"][corner]
        assert o["n"] == summary["seeds"] == bc.SEEDS_SHORT
        assert o["sigma_mV"] > 1.0
        assert o["max_abs_mV"] < bc.OFFSET_BOUND * 1e3 * 0.99
    for key, x in summary["disturb"].items():
        assert x["runs"] == summary["seeds"], key
        assert x["wrong_reads"] == 0, key


def test_read_disturb_flips_held_at_every_corner_and_the_worst(summary):
    # the flip count itself (the gate row), at tt/ss/ff and at the searched worst corner (wc)
    for key, x in summary["disturb"].items():
        assert x["flips"] == 0 and x["unclear"] == 0, f"read disturb at {key}: {x}"
    got = {(r[0], r[1]): r for r in bc.rows(summary)}
    wc = got[("read_disturb_flips", "wc")]
    assert wc[2] == 0 and wc[4] == summary["seeds"]
    assert "wc" in ROW["read_disturb_flips"]["corner_list"]


def test_disturb_worst_corner_found(summary):
    wc = summary["disturb_wc"]
    assert len(wc["search"]) == len(bc.DISTURB_SEARCH_SHORT)
    assert wc["margin_V"] == min(r["margin_V"] for r in wc["search"]) > 0
    assert ("wc:" + wc["label"], 0) in summary["disturb"]


def test_planted_fault_sa_input_doubled_fails_offset_row(summary):
    good = summary["offset"]["tt"]["row_mV"]
    bad = summary["offset"]["fault:tt"]["row_mV"]
    assert _status("sense_offset_3sigma", "tt", good) == "PASS"
    assert _status("sense_offset_3sigma", "tt", bad).startswith("FAIL"), bad
    # the fault is a copy in build/, the source netlist is untouched
    import re
    f = bc.faulty_senseamp()
    assert BUILD_ROOT in f.parents
    w = lambda text: float(re.search(r"^XM1 .*?\bW=([0-9.]+)", text, re.M).group(1))
    src = bc.cell_netlist("senseamp").read_text()
    assert w(f.read_text()) == 2 * w(src)
