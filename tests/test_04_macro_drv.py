"""Macro DRV (row drv, sign-off plaquad/tb_drv_array@pex; bench plaquad/benches/bench_macro_drv.py):
short form on the schematic view of the same bench (xschem array + header in sleep, VRET ramped
down, the first-loss detector on all 256 cells), tt, nominal devices, the complement checkerboard
(bench_macro_drv.ONE_PATTERN: cell x_r5_c7 holds 1), 10 mV steps: the array holds below the limit.

Planted fault (tests/faults/array_r5c7_no_p1_sch.patch, applied to a copy of the tree): cell x_r5_c7
of the array schematic drawn without its pull-up P1; the same short form in that copy loses that
cell's data above the limit. One ngspice run of ~10-60 s each.
The same cell without P1 in the array LAYOUT (array_r5c7_no_p1_mag.patch), on the extracted array
+ header at tt: a `full` test (run by hand; the copy extracts the array and the header again).
The full form (extracted, mismatch seeds, tt/ss/ff/worst corner) is the campaign's."""
from __future__ import annotations

import math
import re
import shutil
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro_drv as bd
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[1]
ROW = {r["id"]: r for r in spec_check.load_spec(ROOT / "spec/spec.csv")}["drv"]
CELL = (5, 7)            # the cell the two patches change (it holds 1 in bd.ONE_PATTERN)


def _status(corner, value):
    table, _ = spec_check.check([ROW], {("drv", corner): (value, "test")}, set())
    return [t for t in table if t["corner"] == corner][0]["status"]


@pytest.fixture(scope="module")
def short():
    return bd.run(short=True, jobs=2)


# the short form and the array's schematic netlist in a copy of the tree with the patch applied
NO_P1_SCH = """
import json, re
from plaquad.benches import bench_macro_drv as bd
from plaquad.flow.netlist import cell_netlist
net = cell_netlist("array").read_text()
sub = re.search(r"^\\.subckt qccm12t_nop1 .*?^\\.ends", net, re.M | re.S)
out = bd.run(short=True, jobs=1)
print(json.dumps(dict(run=out["run"], inst=re.findall(r"^x_r5_c7 .*$", net, re.M),
                      sub=sub.group(0) if sub else "", cells=len(re.findall(r"^x_r", net, re.M)))))
"""


def take_bins(tree: Path, name: str) -> None:
    """The kit's bin of each device size class (build/models/bins.json: ngspice on the kit alone,
    cached by class; a class not in it is probed again) copied into the copy's run folder, so
    that the copy does not probe the kit again: the patch touches neither the kit nor
    plaquad/flow/models.py."""
    assert not [f for f in ft.files(name) if f.startswith("plaquad/flow/")], ft.files(name)
    src = BUILD_ROOT / "models" / "bins.json"
    if src.exists():
        (tree / "build" / "models").mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, tree / "build" / "models" / "bins.json")


@pytest.fixture(scope="module")
def no_p1_sch(short):          # after the unpatched short form: its bins.json is there to take
    tree = ft.fault_tree("array_r5c7_no_p1_sch", BUILD_ROOT / "trees")
    take_bins(tree, "array_r5c7_no_p1_sch")
    return ft.run_py(tree, NO_P1_SCH)


def test_signoff_is_the_array_with_its_header_extracted():
    assert ROW["bench"] == bd.BENCH == "plaquad/tb_drv_array@pex"
    assert "qccm12t/tb_drv@pex" in ROW["support_list"]
    assert "wc" in ROW["corner_list"]
    assert bd.stored(*CELL, bd.ONE_PATTERN) == 1


def test_good_array_holds_below_the_limit(short):
    g = short["run"]
    assert not math.isnan(g["drv"])
    assert _status("tt", g["drv"]) == "PASS", g
    assert g["drv"] > bd.V_FLOOR, "the detector saw no loss at all down to the ramp's floor"


def test_missing_pullup_fails_the_row(no_p1_sch):
    """array_r5c7_no_p1_sch: the short form in the patched copy fails the row, first in that cell."""
    f = no_p1_sch["run"]
    assert _status("tt", f["drv"]).startswith("FAIL"), f
    assert tuple(f["cell"]) == CELL, f"first loss in {f['cell']}, not the cell without P1"


def test_patched_schematic_misses_exactly_one_device(no_p1_sch):
    """array_r5c7_no_p1_sch: x_r5_c7 is a qccm12t without XP1 (11 devices), the other 255 cells
    and the array's nets as they were."""
    r, c = CELL
    assert no_p1_sch["inst"] == [f"x_r{r}_c{c} WL{r} BL{c} BLN{c} VDDA VSS qccm12t_nop1"], no_p1_sch["inst"]
    sub = no_p1_sch["sub"]
    assert sub and not re.search(r"^XP1 ", sub, re.M) and len(re.findall(r"^X", sub, re.M)) == 11, sub
    assert no_p1_sch["cells"] == 256


# the extracted tt nominal run of the full form (extracted array + header) in the patched copy
NO_P1_MAG = """
import json, re
from plaquad.benches import bench_macro_drv as bd
from plaquad.flow import layout_flow as lf
devs = [ln for ln in lf.pex_netlist("array").read_text().splitlines()
        if ln.startswith("X") and "sky130_fd_pr__" in ln]
p1 = [ln for ln in devs if re.match(r"X\\S+ (VDDA\\S* x_r5_c7\\.I2\\S* x_r5_c7\\.I1|x_r5_c7\\.I1\\S* x_r5_c7\\.I2\\S* VDDA)\\S* "
                                    r"VDDA\\S* sky130_fd_pr__pfet_01v8 ", ln)]
r = bd.run_jobs([bd.job("pex_tt_nom", "tt", 1.8, 27.0, bd.ONE_PATTERN, 0)], 1)[0]["runs"][0]
print(json.dumps(dict(run=r, devices=len(devs), p1=len(p1))))
"""


# ran in the full form only before it became a patch; ~45 CPU-s (array and header extracted in
# the copy), so in CI now
def test_missing_pullup_extracted_fails_the_row():
    """array_r5c7_no_p1_mag: x_r5_c7 placed as a copy of the cell layout without P1's channel; the
    extracted array has one device less (no pfet VDDA - I1 gated by I2 in that cell) and the
    extracted tt nominal run fails the row, first in that cell."""
    tree = ft.fault_tree("array_r5c7_no_p1_mag", BUILD_ROOT / "trees")
    take_bins(tree, "array_r5c7_no_p1_mag")
    res = ft.run_py(tree, NO_P1_MAG, timeout=3600)
    assert res["devices"] == 256 * 12 - 1 and res["p1"] == 0, res
    f = res["run"]
    assert _status("tt", f["drv"]).startswith("FAIL"), f
    assert tuple(f["cell"]) == CELL, f"first loss in {f['cell']}, not the cell without P1"
