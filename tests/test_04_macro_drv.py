"""Macro DRV (row drv, sign-off plaquad/tb_drv_array@pex; bench plaquad/benches/bench_macro_drv.py):
short form on the schematic view of the same bench (xschem array + header in sleep, VRET ramped
down, the first-loss detector on all 256 cells), tt, nominal devices, the pattern in which the
faulty cell holds 1, 10 mV steps: the good array holds below the limit; the planted fault (one
cell without its pull-up P1) raises the macro DRV above it. Two ngspice runs of ~10-60 s.
The full form (extracted, mismatch seeds, tt/ss/ff/worst corner) is the campaign's."""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from plaquad.benches import bench_macro_drv as bd
from plaquad.flow import spec_check

ROOT = Path(__file__).resolve().parents[1]
ROW = {r["id"]: r for r in spec_check.load_spec(ROOT / "spec/spec.csv")}["drv"]


def _status(corner, value):
    table, _ = spec_check.check([ROW], {("drv", corner): (value, "test")}, set())
    return [t for t in table if t["corner"] == corner][0]["status"]


@pytest.fixture(scope="module")
def short():
    return bd.run(short=True, jobs=2)


def test_signoff_is_the_array_with_its_header_extracted():
    assert ROW["bench"] == bd.BENCH == "plaquad/tb_drv_array@pex"
    assert "qccm12t/tb_drv@pex" in ROW["support_list"]
    assert "wc" in ROW["corner_list"]


def test_fault_netlist_misses_exactly_one_device():
    import re
    from plaquad.flow.netlist import cell_netlist
    good = cell_netlist("array").read_text()
    bad = bd.fault_array(view="sch").read_text()
    r, c = bd.FAULT_CELL
    assert re.search(rf"^x_r{r}_c{c} .* qccm12t_nop1$", bad, re.M)
    sub = re.search(r"^\.subckt qccm12t_nop1 .*?^\.ends", bad, re.M | re.S).group(0)
    assert not re.search(r"^XP1 ", sub, re.M) and len(re.findall(r"^X", sub, re.M)) == 11
    assert len(re.findall(r"^x_r", good, re.M)) == len(re.findall(r"^x_r", bad, re.M)) == 256


def test_good_array_holds_below_the_limit(short):
    g = short["good"]
    assert not math.isnan(g["drv"])
    assert _status("tt", g["drv"]) == "PASS", g
    assert g["drv"] > bd.V_FLOOR, "the detector saw no loss at all down to the ramp's floor"


def test_missing_pullup_fails_the_row(short):
    f = short["fault"]
    assert _status("tt", f["drv"]).startswith("FAIL"), f
    assert tuple(f["cell"]) == bd.FAULT_CELL, f"first loss in {f['cell']}, not the faulty cell"
