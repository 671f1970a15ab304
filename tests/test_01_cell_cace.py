"""Release 1a: the per-cell xschem strike bench (cells/<cell>/xschem/tb_strike.sch), its plain
ngspice runner and its CACE datasheet.

* the committed bench, CACE templates and datasheets are what plaquad/flow/cace_run.py generates;
* the plain runner (xschem netlist of tb_strike.sch, parameters substituted) agrees case by case
  with plaquad/benches/strike.py (an independent deck) and with spec/recovery_expected.csv, and its
  critical-charge search lands inside a bracket that strike.py confirms;
* CACE on a hardened cell passes (exit 0) on a tolerant node set and fails (exit 2) when a
  node the table does not call tolerant is given the 'recovered' spec;
* every CACE run is a staged copy of its datasheet under the build root (plaquad/flow/cace_run.py
  `stage`): outputs only there, ngspice with one thread; two build roots share no file.
"""
import os
from pathlib import Path

import pytest
import yaml

from plaquad.benches import bench_strike
from plaquad.flow import cace_run, tool_run
from plaquad.flow import netlist
from plaquad.benches import strike
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(3.5)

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
    for (corner, _, cs), cls in zip(jobs, strike.simulate(jobs, net, WORK / "ref", parallel=tool_run.jobs(3))):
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


def _tree(d: Path) -> dict:
    return {p: p.stat().st_mtime_ns for p in d.rglob("*")}


def test_cace_passes_on_tolerant_nodes():
    cell = ROOT / "cells/qccm10t"
    before = _tree(cell)
    r = cace_run.run_cace(cell / "cace/qccm10t.yaml", ["strike_tt_v1_tolerant"])
    assert r["rc"] == 0, r["log"]
    assert "Pass" in r["summary"] and "Fail" not in r["summary"]
    # the run wrote nothing into the source tree, all of it into its stage under the build root
    assert _tree(cell) == before
    stage = cace_run.stage_dir("qccm10t", "committed")
    assert BUILD_ROOT in stage.parents and stage in r["run"].parents
    assert r["sim_dirs"] and all(stage in d.parents for d in r["sim_dirs"])
    for d in r["sim_dirs"]:
        assert (d / ".spiceinit").read_text().splitlines()[-1] == "set num_threads=1"
        assert (d / "conditions.yaml").exists() and list(d.glob("*.data"))


def test_staged_sheets_of_two_build_roots_share_no_file(tmp_path):
    """The same datasheet staged for two build roots (two test workers): root points back at the
    cell, every output path and the spiceinit lie inside the own root, none in the other's."""
    src = ROOT / "cells/qccm10t/cace/qccm10t.yaml"
    roots = [tmp_path / "w0", tmp_path / "w1"]
    outs = []
    for b in roots:
        y = cace_run.stage(src, "committed", build_root=b)
        assert b in y.parents and cace_run.is_staged(y)
        d = yaml.safe_load(y.read_text())
        root = (y.parent / d["paths"]["root"]).resolve()
        assert root == (ROOT / "cells/qccm10t").resolve()
        files = {(root / d["paths"][k]).resolve() for k in ("netlist", "runs")}
        files |= {Path(p["tool"]["ngspice"]["spiceinit_path"]) for p in d["parameters"].values()}
        assert all(b.resolve() in f.parents for f in files), files
        ini = Path(d["parameters"]["strike_tt_v1_tolerant"]["tool"]["ngspice"]["spiceinit_path"])
        assert ini.is_absolute() and ini.read_text().splitlines()[-1] == "set num_threads=1"
        # the kit's spinit is in it as it is
        kit = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/spinit").read_text()
        assert ini.read_text().startswith(kit.rstrip("\n"))
        outs.append(files)
    assert not any(a == b or a in b.parents or b in a.parents for a in outs[0] for b in outs[1])
    # the committed sheet is what the generator writes (not touched by staging)
    assert src.read_text() == cace_run.datasheet_yaml("qccm10t")


def test_cace_fails_on_non_tolerant_node():
    """I4 holding 1 is the QCCM weak node (table: 'any'); given the 'recovered' spec, CACE must
    report a spec failure (exit 2), not an error."""
    y = cace_run.scratch_datasheet("qccm10t", "neg_i4", force_tolerant=[("I4", 1)],
                                   corners=["tt"], qcrit=False)
    r = cace_run.run_cace(y, ["strike_tt_v1_tolerant"])
    assert r["rc"] == 2, r["log"]
    assert "Fail" in r["summary"]
