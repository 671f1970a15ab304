"""QCCM12T static margins (issue 9 item 6): read SNM and write margin, 40 fixed-seed mismatch runs
at tt held against spec/spec.csv, the SNM definition checked on the 6T's butterfly, and two
mis-sized devices, each a patch of the schematic applied to a copy of the tree (tests/faults/):
access_N5_3x (access device N5 3x wider -> read SNM fails) and pullup_P1_10x (pull-up P1 10x
wider -> write margin fails; no single device 3x wider fails it - see the sensitivity table of
reports/cell_margins.md - so the write fault is a decimal slip, P1 drawn 4.2 um instead of
0.42 um); access_N6_3x (the BLN-side access device of I4 3x wider -> read SNM fails) is marked
`full` (run by hand, not in CI). ss and ff run in the campaign's full form (python -m
plaquad.benches.bench_margin). About 3 minutes on 2 cores."""
from __future__ import annotations

import pytest

import fault_tree as ft
from plaquad.benches import bench_margin as bm
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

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


# one margin at tt, 40 seeds, on the schematic netlisted in a copy of the tree (the W it holds too)
MARGIN_TT = """
import json
from plaquad.benches import bench_margin as bm
from plaquad.flow.netlist import cell_netlist
net = cell_netlist("qccm12t")
st = bm.measure_one("{kind}", "tt", {nmc}, tag="test_{kind}", net=net)
w = {{ln.split()[0]: next(x[2:] for x in ln.split() if x.startswith("W="))
     for ln in net.read_text().splitlines() if ln.startswith(("XN5 ", "XN6 ", "XP1 "))}}
print(json.dumps({{"n": st["n"], "bad": st["bad"], "m3s": st.get("m3s"), "W": w}}))
"""


@pytest.mark.parametrize("fault,kind,row,device,w", [
    ("access_N5_3x", "rsnm", "read_snm", "XN5", "1.26"),
    ("pullup_P1_10x", "wmargin", "write_margin", "XP1", "4.2"),
    # ran in bench_margin's full form only before it became a patch; ~20 CPU-s, so in CI now
    ("access_N6_3x", "rsnm", "read_snm", "XN6", "1.26")])
def test_planted_mis_sized_device_fails(fault, kind, row, device, w):
    tree = ft.fault_tree(fault, BUILD_ROOT / "fault_trees")
    st = ft.run_py(tree, MARGIN_TT.format(kind=kind, nmc=NMC))
    assert st["W"][device] == w, st["W"]
    assert st["n"] == NMC and not st["bad"], st["bad"]
    assert st["m3s"] * 1e3 < limit(row), f"{fault}: {row} mean-3s {st['m3s']*1e3:.1f} mV still passes"
