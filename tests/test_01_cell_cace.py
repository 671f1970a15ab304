"""Release 1a: the per-cell xschem strike bench (cells/<cell>/xschem/tb_strike.sch), its plain
ngspice runner and its CACE datasheet.

* the committed bench, CACE templates and datasheets are what plaquad/flow/cace_run.py generates;
* the plain runner (xschem netlist of tb_strike.sch, parameters substituted) agrees case by case
  with plaquad/benches/strike.py (an independent deck) and with spec/recovery_expected.csv, and its
  critical-charge search lands inside a bracket that strike.py confirms;
* CACE on a hardened cell passes (exit 0) on a tolerant node set and fails (exit 2) when a
  node the table does not call tolerant is given the 'recovered' spec.
"""
from pathlib import Path

import pytest

from plaquad.benches import bench_strike
from plaquad.flow import cace_run
from plaquad.flow import netlist
from plaquad.benches import strike
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[1]
WORK = BUILD_ROOT / "test_cace"

# (cell, node, value, corner)
CASES = [
    ("qccm12t", "I4", 1, "tt"),    # the weak node: flips at 50 fC
    ("qccm12t", "I1", 1, "tt"),    # tolerant: recovers
    ("qccm12t", "I2", 0, "ss"),    # tolerant: recovers
    ("sram6t", "Q", 1, "tt"),      # the 6T flips
    ("sram6t", "QB", 1, "ff"),     # the 6T recovers here (ff), 'any' in the table
    ("qccm10t", "I4", 1, "ff"),    # weak node, recovers at ff only
    ("dice", "B", 0, "ss"),
    ("dnu16t", "E", 1, "tt"),
]


def test_generated_files_in_sync():
    assert cace_run.check() == []


@pytest.fixture(scope="module")
def plain():
    cases = [cace_run.StrikeCase(c, n, v, 50e-15, corner) for c, n, v, corner in CASES]
    return cace_run.run_cases(cases, jobs=3)


@pytest.fixture(scope="module")
def reference():
    """The same cases through plaquad/benches/strike.py (one deck per corner)."""
    cells = sorted({c for c, *_ in CASES})
    net = {c: netlist.cell_netlist(c) for c in cells}
    jobs = []
    for corner in sorted({k[3] for k in CASES}):
        cs = [strike.Case(c, (n,), v, 50e-15) for c, n, v, k in CASES if k == corner]
        jobs.append((corner, "bulk130", cs))
    out = {}
    for (corner, _, cs), cls in zip(jobs, strike.simulate(jobs, net, WORK / "ref", parallel=3)):
        for c, r in zip(cs, cls):
            out[(c.cell, c.nodes[0], c.value, corner)] = r
    return out


def test_plain_runner_agrees_with_strike_py(plain, reference):
    got = {(r["case"].cell, r["case"].node, r["case"].value, r["case"].corner): r["result"] for r in plain}
    assert got == reference
    assert all(r["result"] != "error" for r in plain)
    # the data file written for CACE carries the same class
    assert all(int(float(r["datafile"][0])) == int(r["code"]) for r in plain)


def test_plain_runner_against_fixed_table(plain):
    exp = bench_strike.load_expected()
    got = {(r["case"].cell, r["case"].node, r["case"].value, r["case"].corner): r["result"] for r in plain}
    assert got[("qccm12t", "I4", 1, "tt")] == "flipped"
    assert got[("qccm12t", "I1", 1, "tt")] == "recovered"
    assert got[("sram6t", "Q", 1, "tt")] == "flipped"
    for (cell, node, value, corner), res in got.items():
        e = exp[(cell, node, value)]
        if e == "recover":
            assert res == "recovered", (cell, node, value, corner)
        elif e == "upset":
            assert res != "recovered", (cell, node, value, corner)


def test_qcrit_search_bracketed_by_strike_py():
    """Qcrit from the bench's own search; strike.py must see recovery 2 % below, upset 2 % above."""
    cases = [cace_run.StrikeCase("sram6t", "Q", 1, 50e-15, "tt", qsearch=True),
             cace_run.StrikeCase("qccm12t", "I4", 1, 50e-15, "tt", qsearch=True),
             cace_run.StrikeCase("qccm12t", "I3", 1, 50e-15, "tt", qsearch=True)]
    res = cace_run.run_cases(cases, jobs=3)
    q6, q12, q12t = (r["qcrit_fC"] for r in res)
    assert 1 < q6 < 50 and q6 < q12 < 50
    assert q12t == float("inf")          # tolerant node survives the 1 pC bound
    net = {c: netlist.cell_netlist(c) for c in ("sram6t", "qccm12t")}
    probe = [strike.Case("sram6t", ("Q",), 1, q6 * 0.98e-15), strike.Case("sram6t", ("Q",), 1, q6 * 1.02e-15),
             strike.Case("qccm12t", ("I4",), 1, q12 * 0.98e-15), strike.Case("qccm12t", ("I4",), 1, q12 * 1.02e-15)]
    cls = strike.simulate([("tt", "bulk130", probe)], net, WORK / "qprobe", parallel=1)[0]
    assert cls[0] == "recovered" and cls[1] != "recovered"
    assert cls[2] == "recovered" and cls[3] != "recovered"


def test_cace_passes_on_tolerant_nodes():
    r = cace_run.run_cace(ROOT / "cells/qccm10t/cace/qccm10t.yaml", ["strike_tt_v1_tolerant"])
    assert r["rc"] == 0, r["log"]
    assert "Pass" in r["summary"] and "Fail" not in r["summary"]


def test_cace_fails_on_non_tolerant_node():
    """I4 holding 1 is the QCCM weak node (table: 'any'); given the 'recovered' spec, CACE must
    report a spec failure (exit 2), not an error."""
    y = cace_run.scratch_datasheet("qccm10t", "neg_i4", force_tolerant=[("I4", 1)],
                                   corners=["tt"], qcrit=False)
    r = cace_run.run_cace(y, ["strike_tt_v1_tolerant"])
    assert r["rc"] == 2, r["log"]
    assert "Fail" in r["summary"]
