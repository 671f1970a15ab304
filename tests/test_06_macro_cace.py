"""Release 3: the CACE datasheet of the whole macro (blocks/plaquad/cace/plaquad.yaml, written by
plaquad/flow/plaquad_cace.py), as the cells' CACE datasheets are run in tests/test_01_cell_cace.py.

* the committed datasheet and its xschem testbench template are what the generator writes;
* CACE -s schematic runs the bench (write then read one word on the whole transistor-level
  macro at tt: CACE's own netlist of xschem/plaquad.sch, its transistors on the shared
  size-class models, whose equality with the kit's subckts tests/test_06_macro.py shows class by
  class and on the same two-cycle deck) and passes (exit 0), with read access, write time and
  swing inside the spec rows' limits;
* planted: the same datasheet with a read-access limit below what the macro does must make
  CACE report a spec failure (exit 2), not pass and not error, with the other rows passing; and
  read-access limits 1 % below / above the simulated value must fail / pass.
One simulation: the planted datasheets are judged by CACE on the values that run simulated
(plaquad/flow/cace_run.py `rejudge`: Parameter.evaluate_result and the summary of CACE itself,
the exit code as the CLI derives it). Judging the run's own datasheet that way must give the
run's exit code and table; judging the planted sheet gave the same table as a second CLI run of
it that simulated the macro again (both compared on 2026-12-17). Copies of the run's data file
with a NaN, a text, a missing column or a zero swing must not pass (cace_run.verdict: CACE 2.13
alone passes the NaN and exits 0 on the zero swing).
The run is staged under the build root (plaquad/flow/cace_run.py): 1 ngspice, ~100 MB, one thread.
"""
from __future__ import annotations

import re
import shutil

import pytest

from plaquad.benches import bench_macro as bm
from plaquad.flow import cace_run, models
from plaquad.flow import plaquad_cace as pc
from plaquad.flow.spec_check import load_spec, pick

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first): one CACE run, one ngspice
pytestmark = [pytest.mark.cost(5.9), pytest.mark.procs(1)]

FIGURES = ("read_access", "write_time", "bl_swing", "bits_wrong")
LIM = pick({r["id"]: r for r in load_spec()}["read_access"]["lim"], "tt")
RA_LIMIT = f"        maximum:\n          value: {LIM:g}\n      write_time:"


def test_generated_files_in_sync():
    assert pc.check() == []


def _row(summary: str, name: str) -> list[str]:
    for line in summary.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if any(c == name or c.startswith(name) for c in cells[:3]):
            return cells
    return []


def _table(summary: str) -> list[str]:
    return [l for l in summary.splitlines() if l.startswith("|")]


@pytest.fixture(scope="module")
def good():
    return pc.run_cace(pc.YAML, "schematic", ["access"], jobs=1)


def _ra_limit(tag: str, value: str):
    return pc.scratch_yaml(tag, {RA_LIMIT: RA_LIMIT.replace(f"value: {LIM:g}", f"value: {value}")})


def test_cace_macro_passes(good):
    assert good["rc"] == 0 and good["rc_cace"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s
    for name in FIGURES:
        row = _row(s, name)
        assert row and "Pass" in " ".join(row), (name, s)
    assert set(good["figures"]["access"]) == set(FIGURES)


def test_rejudge_of_the_run_is_the_run(good):
    """CACE's judgement of the run's data against the run's own datasheet: the CLI's exit code
    and the same table, line for line."""
    r = cace_run.rejudge(good["run"], good["staged"], ["access"])
    assert r["rc"] == good["rc"] == 0
    assert _table(r["summary"]) == _table(good["summary"])


def test_cace_macro_fails_on_a_limit_it_cannot_meet(good):
    tight = _ra_limit("tight_access", "0.1")
    r = cace_run.rejudge(good["run"], tight, ["access"])
    assert r["rc"] == 2 and r["rc_cace"] == 2, r
    assert re.search(r"read_access.*Fail", r["summary"])
    # only the planted limit fails: the other rows judged on the same values pass
    for name in FIGURES[1:]:
        assert "Pass" in " ".join(_row(r["summary"], name)), (name, r["summary"])
    assert 0.1e-9 < good["figures"]["access"]["read_access"] < LIM * 1e-9


def test_read_access_limit_just_past(good):
    """The limit 1 % below the simulated read access fails (exit 2), 1 % above passes (exit 0)."""
    ra_ns = good["figures"]["access"]["read_access"] * 1e9
    below = cace_run.rejudge(good["run"], _ra_limit("ra_below", f"{ra_ns * 0.99:.6g}"), ["access"])
    above = cace_run.rejudge(good["run"], _ra_limit("ra_above", f"{ra_ns * 1.01:.6g}"), ["access"])
    assert below["rc"] == 2 and "Fail" in " ".join(_row(below["summary"], "read_access"))
    assert above["rc"] == 0 and "Fail" not in above["summary"]


@pytest.mark.parametrize("case", ["nan", "text", "short", "empty", "zero_swing"])
def test_broken_or_zero_values_never_pass(good, tmp_path, case):
    """A copy of the run's data file with a NaN read access, a text, a missing column, nothing,
    or a zero bitline swing (limit 100 mV): never exit 0."""
    src = next((good["run"] / "parameters" / "access").glob("run_0/*.data"))
    ra, wt, sw, bw = src.read_text().split()
    text = {"nan": f"nan {wt} {sw} {bw}\n", "text": f"{ra} {wt} abc {bw}\n", "short": f"{ra} {wt}\n",
            "empty": "", "zero_swing": f"{ra} {wt} 0 {bw}\n"}[case]
    run = tmp_path / good["run"].name
    d = run / "parameters" / "access" / "run_0"
    shutil.copytree(src.parent, d)
    (d / src.name).write_text(text)
    r = cace_run.rejudge(run, good["staged"], ["access"])
    assert r["rc"] == (2 if case == "zero_swing" else 1), r
    if case in ("nan", "zero_swing"):
        assert r["rc_cace"] == 0          # what CACE 2.13 alone says: the reason for cace_run.verdict


def test_cace_macro_ran_the_whole_macro_on_the_shared_models(good):
    """CACE's DUT netlist is the whole macro (its size classes are the ones tests/test_06_macro.py
    compares with the kit), ngspice read it with its transistors on the shared models and one
    thread, and everything the run wrote is in its staged folder."""
    sh = good["shared"]
    assert sh and good["models"] == "shared"
    net = sh["net"].read_text()
    assert set(models.size_classes(net)) == set(models.size_classes(bm.library(None).read_text()))
    assert len(re.findall(r"^x\S+ .*\bqccm12t\s*$", net, re.M | re.I)) == 256
    assert len(good["sim_dirs"]) == 1
    for d in good["sim_dirs"]:
        tb = (d / "tb_cace_access.spice").read_text()
        assert f".include {sh['files']['tt']}" in tb
        assert "sky130.lib.spice" not in tb
        assert "set num_threads=1" in (d / ".spiceinit").read_text().splitlines()
    stage = good["staged"].parents[1]
    assert stage in good["run"].parents and stage in sh["net"].parents
