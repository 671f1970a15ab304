"""Release 1a: recovery matrix of the five cells held against the fixed table, the brief's
claims on QCCM and DICE, critical charge, and the brief's N2-gate fault (tests/faults/n2_gate_i3.patch,
applied to a copy of the tree) caught by the matrix check."""
import math
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_strike
from plaquad.flow import netlist
from plaquad.benches import strike
from plaquad.defs.cell_defs import CELLS
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(6.1)

ROOT = Path(__file__).resolve().parents[1]
WORK = BUILD_ROOT / "test_strike"


@pytest.fixture(scope="module")
def nets():
    return {c: netlist.cell_netlist(c) for c in CELLS}


@pytest.fixture(scope="module")
def matrix(nets):
    return strike.matrix(list(CELLS), ["tt", "ss", "ff"], ["bulk130"], nets, WORK / "m", parallel=3)


def _res(rows, cell, pat, val, corner="tt"):
    return next(r["result"] for r in rows if (r["cell"], r["pattern"], r["value"], r["corner"]) ==
                (cell, pat, val, corner))


def test_matrix_matches_fixed_table(matrix):
    assert bench_strike.mismatches(matrix, bench_strike.load_expected()) == []


def test_qccm12t_claims(matrix):
    # SEU-hard on the nodes the paper names (I1..I3 holding 1, I2..I4 holding 0)
    assert bench_strike.tolerant_fails(matrix, bench_strike.load_expected()) == {"tt": 0, "ss": 0, "ff": 0}
    for c in ("tt", "ss", "ff"):
        for v in (0, 1):
            assert _res(matrix, "qccm12t", "I2+I3", v, c) == "recovered"
            for p in ("I1+I2", "I3+I4"):
                assert _res(matrix, "qccm12t", p, v, c) != "recovered"


def test_dice_fails_adjacent_pairs(matrix):
    for p in ("A+B", "B+C", "C+D", "A+D"):
        assert any(_res(matrix, "dice", p, v, c) != "recovered" for v in (0, 1) for c in ("tt", "ss", "ff"))


def test_qcrit_6t_below_hardened(nets):
    q = strike.qcrit(["sram6t", "qccm12t"], ["tt"], "bulk130", nets, WORK / "q", rel=0.05, parallel=3)
    six = min(r["qcrit_fC"] for r in q if r["cell"] == "sram6t")
    assert 1 < six < 50
    tol = [r for r in q if r["cell"] == "qccm12t" and (r["node"], r["value"]) not in (("I4", 1), ("I1", 0))]
    assert all(math.isinf(r["qcrit_fC"]) for r in tol)
    weak = min(r["qcrit_fC"] for r in q if r["cell"] == "qccm12t")
    assert weak > six


# the recovery-matrix check of the cell, run in a copy of the tree: the schematic netlisted there
MATRIX_TT = """
import json
from plaquad.benches import bench_strike, strike
from plaquad.flow import netlist
from plaquad.flow.paths import BUILD_ROOT
net = netlist.cell_netlist("qccm12t")
rows = strike.matrix(["qccm12t"], ["tt"], ["bulk130"], {"qccm12t": net}, BUILD_ROOT / "strike", parallel=1)
print(json.dumps({"gate_of_N2": next(ln.split()[2] for ln in net.read_text().splitlines() if ln.startswith("XN2 ")),
                  "rows": len(rows), "mismatches": bench_strike.mismatches(rows, bench_strike.load_expected())}))
"""


def test_planted_n2_gate_fault_caught():
    """n2_gate_i3: N2's gate on I3 instead of I1 in the schematic (a copy of the tree): the
    recovery matrix at tt must differ from the fixed table."""
    tree = ft.fault_tree("n2_gate_i3", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, MATRIX_TT)
    assert r["gate_of_N2"] == "I3" and r["rows"] > 0, r
    assert r["mismatches"], "recovery-matrix check did not catch N2 gate rewired to I3"


def test_extracted_qccm12t_matrix_matches_table():
    from plaquad.flow import layout_flow
    pex = {"qccm12t": layout_flow.pex_netlist("qccm12t").resolve()}
    rows = strike.matrix(["qccm12t"], ["tt", "ss", "ff"], ["bulk130"], pex, WORK / "pex", parallel=3)
    assert bench_strike.mismatches(rows, bench_strike.load_expected()) == []
