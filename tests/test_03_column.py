"""Release 2a, the column: short benches at tt/ss/ff (read access, bitline swing, write through
mux + write driver, offset Monte Carlo, read-disturb Monte Carlo), and the sense-amp fault
tests/faults/senseamp_m1_2w.patch applied to a copy of the tree, where the offset row must fail.
Limits come from spec/spec.csv; nothing here re-types a limit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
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
    return bc.run(short=True, jobs=2, report=False)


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


# run in the patched copy: the short form's offset deck at tt on the copy's schematic netlist
OFFSET_IN_COPY = """
import json, re
from plaquad.benches import bench_column as bc
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT
net = cell_netlist("senseamp")
deck = bc.offset_deck(BUILD_ROOT / "offset_tt" / "tb.sp", bc.corner("tt"), bc.SEEDS_SHORT, net)
out = bc.run_deck(deck, expect=bc.expected("offset", 0, bc.SEEDS_SHORT))
w = float(re.search(r"^XM1 .*?\\bW=([0-9.]+)", net.read_text(), re.M).group(1))
print(json.dumps(dict(bc.offset_stats(bc.offsets(out)), xm1_w=w)))
"""


def _xm1_w(text: str) -> float:
    return float(re.search(r"^XM1 .*?\bW=([0-9.]+)", text, re.M).group(1))


def test_senseamp_m1_2w_fails_offset_row(summary):
    """tests/faults/senseamp_m1_2w.patch (M1 at twice its width in senseamp.sch) in a copy of the
    tree: the same offset deck, seeds and row as the short form's tt run fail on it; the
    unpatched senseamp passes (the short form's own tt row)."""
    good = summary["offset"]["tt"]["row_mV"]
    assert _status("sense_offset_3sigma", "tt", good) == "PASS"
    tree = ft.fault_tree("senseamp_m1_2w", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, OFFSET_IN_COPY)
    assert r["xm1_w"] == 2 * _xm1_w(bc.cell_netlist("senseamp").read_text())   # the fault it names
    assert r["n"] == bc.SEEDS_SHORT
    assert _status("sense_offset_3sigma", "tt", r["row_mV"]).startswith("FAIL"), r
