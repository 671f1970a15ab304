"""Strike in sleep (issue 12 item 4): QCCM12T at the 1.0 V retention supply, tt/ss/ff. The
tolerant nodes of the fixed table must recover from 50 fC (row strike_tolerant_fail_sleep), the
weak node's critical charge is finite and below the awake one, and the brief's fault (N2's gate
rewired from I1 to I3: tests/faults/n2_gate_i3.patch, in a copy of the tree) makes the row fail.
About a minute on 2 cores."""
import math

import pytest

import fault_tree as ft
from plaquad.benches import bench_strike as bs
from plaquad.benches import bench_strike_sleep as ss
from plaquad.flow import netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.3)


@pytest.fixture(scope="module")
def net():
    return {"qccm12t": netlist.cell_netlist("qccm12t")}


def test_tolerant_nodes_recover_in_sleep(net):
    exp = bs.load_expected()
    rows = ss.run_matrix(net, cells=["qccm12t"], work=ss.WORK / "test", jobs=2)
    assert {r["corner"] for r in rows} == set(ss.CORNERS)
    assert all(r["result"] != "error" for r in rows)
    assert bs.tolerant_fails(rows, exp) == {c: 0 for c in ss.CORNERS}


def test_weak_node_qcrit_in_sleep(net):
    q = ss.run_qcrit(net, ["tt"], cells=["qccm12t"], jobs=2, rel=0.05)
    w = ss.weakest(q, "qccm12t", "tt")
    assert (w["node"], w["value"]) in (("I1", 0), ("I4", 1))
    # awake the weak node needs 25-52 fC (hand_analysis 2.x); at 1.0 V much less, but not zero
    assert 1 < w["qcrit_fC"] < 25, w


SLEEP_ROW_TT = """
import json
from plaquad.benches import bench_strike as bs
from plaquad.benches import bench_strike_sleep as ss
from plaquad.flow import netlist
net = netlist.cell_netlist("qccm12t")
rows = ss.run_matrix({"qccm12t": net}, ["tt"], ["qccm12t"], ss.WORK / "test", jobs=1)
print(json.dumps({"gate_of_N2": next(ln.split()[2] for ln in net.read_text().splitlines() if ln.startswith("XN2 ")),
                  "tolerant_fails": bs.tolerant_fails(rows, bs.load_expected())}))
"""


def test_planted_n2_gate_fault_fails_the_sleep_row():
    """n2_gate_i3 in a copy of the tree: tolerant nodes that no longer recover in sleep at tt."""
    tree = ft.fault_tree("n2_gate_i3", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, SLEEP_ROW_TT)
    assert r["gate_of_N2"] == "I3", r
    assert r["tolerant_fails"]["tt"] > 0, r
