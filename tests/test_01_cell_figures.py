"""Release 1b cell figures of QCCM12T at schematic level (plaquad/benches/bench_cell.py), short form:
write time, read current, read disturb (10 fixed-seed mismatch runs), sleep leakage of the
256-cell array at tt27/ff85, data-retention voltage (10 seeds), at tt, ss and ff.

* every spec row the benches own is measured and within the limit of spec/spec.csv;
* the figures behave physically (corner ordering) so a broken bench cannot pass by accident;
* the read-disturb check is shown to fail on a cell with oversized access devices (the patch
  tests/faults/access_4um.patch, applied to a copy of the tree);
* the committed benches/CACE files are what the generator draws, and CACE runs the write and
  leakage parameters on tt with exit 0 and the same numbers as the plain runner.
"""
import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_cell
from plaquad.flow import cace_run
from plaquad.flow import ngspice, tool_run
from plaquad.flow.spec_check import load_spec, pick
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(7.2)

ROOT = Path(__file__).resolve().parents[1]
SPEC = {r["id"]: r for r in load_spec(ROOT / "spec" / "spec.csv")}
OWN_ROWS = {"write_time", "read_disturb_flips", "drv", "retention_1v0_fails",
            "sleep_leak_tt27", "sleep_leak_ff85"}
JOBS = tool_run.jobs(3)


@pytest.fixture(scope="module")
def res():
    return bench_cell.run(short=True, jobs=JOBS)


def test_generated_files_in_sync():
    assert bench_cell.check() == []


def test_every_owned_row_measured_and_within_limit(res):
    rows = bench_cell.spec_rows(res)
    got = {(r[0], r[1]): r[2] for r in rows}
    for rid in OWN_ROWS:
        # `wc` (the searched worst read-disturb corner) is measured by the column bench, which
        # signs read_disturb_flips off; the cell bench measures the named corners
        for c in [c for c in SPEC[rid]["corner_list"] if c != "wc"]:
            assert (rid, c) in got, f"{rid} at {c} not measured"
            v = got[(rid, c)]
            assert v is not None and not math.isnan(v), f"{rid} at {c}: no result"
            lim = pick(SPEC[rid]["lim"], c)
            ok = v <= lim if SPEC[rid]["sense"] == "max" else v >= lim
            assert ok, f"{rid} at {c}: {v} against limit {lim}"
    # and the CSVs for the gate were written
    for b in ("write", "read_disturb", "drv", "leak"):
        assert (BUILD_ROOT / "results" / f"qccm12t_tb_{b}.csv").exists()


def test_figures_are_physical(res):
    w = {c: res["write"][c]["write"] for c in ("tt", "ss", "ff")}
    assert w["ff"] < w["tt"] < w["ss"]
    for c in w:   # 10 %/90 % settles after the 50 % crossings
        assert res["write"][c]["write_50"] < res["write"][c]["write"]
    ir = {c: res["read"][c]["iread"] for c in ("tt", "ss", "ff")}
    assert ir["ss"] < ir["tt"] < ir["ff"] and 10e-6 < ir["tt"] < 1e-3
    lk = res["leak"]
    assert 0 < lk["tt27"]["array"] < lk["ff85"]["array"]
    # 256 cells simulated: the array is ~256 x the mean single cell
    assert 200 < lk["tt27"]["array"] / lk["tt27"]["cell_avg"] < 320
    for c in ("tt", "ss", "ff"):
        d = res["read_disturb"][c]
        assert d["runs"] == bench_cell.NMC_SHORT
        assert 0.05 < d["bump_max"] < 0.5 * float(ngspice.CORNERS[c]["vdd"])
        assert len(set(d["bumps"])) > 1            # mismatch really varies between seeds
        dv = res["drv"][c]
        assert dv["runs"] == bench_cell.NMC_SHORT
        assert 0.05 < dv["drv"] <= 1.0 and len(set(dv["per_run"])) > 1


# the read-disturb bench at tt, 3 seeds, on the schematic netlisted in a copy of the tree
DISTURB_TT = """
import json
from plaquad.benches import bench_cell
from plaquad.flow import ngspice
from plaquad.flow.netlist import cell_netlist
dut = cell_netlist("qccm12t")
r = bench_cell.disturb_run("tt", 3, dut=dut, tag="sch")
d = bench_cell.disturb_parse(ngspice.run(bench_cell.prepare(r)), 1.8, 3)
print(json.dumps({"wide": dut.read_text().count(" W=4 "), "runs": d["runs"], "flips": d["flips"]}))
"""


def test_disturb_check_fails_on_oversized_access():
    """access_4um: the four access devices at W = 4 um against 0.65 um pull-downs (a copy of the
    tree): the read-disturb count must go above 0 (the cell's own 0.42 um gives 0, test above)."""
    tree = ft.fault_tree("access_4um", BUILD_ROOT / "fault_trees")
    d = ft.run_py(tree, DISTURB_TT)
    assert d["wide"] == 4, d
    assert d["runs"] == 3 and d["flips"] > 0, d


def test_cace_write_and_leak_tt(res):
    yaml = ROOT / "cells" / "qccm12t" / "cace" / "qccm12t.yaml"
    r = cace_run.run_cace(yaml, ["write_time_tt", "sleep_leak_tt27"], jobs=2)
    assert r["rc"] == 0, r["log"]
    assert len(r["sim_dirs"]) == 2 and all(
        "set num_threads=1" in (d / ".spiceinit").read_text().splitlines() for d in r["sim_dirs"])
    m = re.search(r"\|\s*write_time\s*\|.*?\|\s*([\d.]+) ns\s*\|\s*Pass", r["summary"])
    assert m and abs(float(m.group(1)) - res["write"]["tt"]["write"] * 1e9) < 0.01
    m = re.search(r"\|\s*array_leak\s*\|.*?\|\s*([\d.]+) nA\s*\|\s*Pass", r["summary"])
    assert m and abs(float(m.group(1)) - res["leak"]["tt27"]["array"] * 1e9) < 0.01
