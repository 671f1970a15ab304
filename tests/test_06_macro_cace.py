"""Release 3: the CACE datasheet of the whole macro (blocks/plaquad/cace/plaquad.yaml, written by
plaquad/flow/plaquad_cace.py), as the cells' CACE datasheets are run in tests/test_01_cell_cace.py.

* the committed datasheet and its xschem testbench template are what the generator writes;
* CACE -s schematic runs the bench (write then read one word on the whole transistor-level
  macro at tt: CACE's own netlist of xschem/plaquad.sch, its transistors on the shared
  size-class models, whose equality with the kit's subckts tests/test_06_macro.py shows class by
  class and on the same two-cycle deck) and passes (exit 0), with read access, write time and
  swing inside the spec rows' limits;
* planted: the same datasheet with a read-access limit below what the macro does must make
  CACE report a spec failure (exit 2), not pass and not error; it simulated the same figures.
Both runs are staged under the build root (plaquad/flow/cace_run.py) and run side by side when
two jobs are allowed (1 ngspice each, ~100 MB, one thread).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from plaquad.benches import bench_macro as bm
from plaquad.flow import models, tool_run
from plaquad.flow import plaquad_cace as pc
from plaquad.flow.spec_check import load_spec, pick

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first); its two CACE runs go side by side (two slots)
pytestmark = [pytest.mark.cost(9.0), pytest.mark.procs(2)]

FIGURES = ("read_access", "write_time", "bl_swing", "bits_wrong")


def test_generated_files_in_sync():
    assert pc.check() == []


def _row(summary: str, name: str) -> list[str]:
    for line in summary.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if any(c == name or c.startswith(name) for c in cells[:3]):
            return cells
    return []


@pytest.fixture(scope="module")
def runs():
    lim = pick({r["id"]: r for r in load_spec()}["read_access"]["lim"], "tt")
    bad = pc.scratch_yaml("tight_access", {f"        maximum:\n          value: {lim:g}\n      write_time:":
                                           "        maximum:\n          value: 0.1\n      write_time:"})
    with ThreadPoolExecutor(max_workers=tool_run.jobs(2)) as ex:
        good, tight = ex.map(lambda y: pc.run_cace(y, "schematic", ["access"], jobs=1), (pc.YAML, bad))
    return good, tight


def test_cace_macro_passes(runs):
    good, _ = runs
    assert good["rc"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s
    for name in FIGURES:
        row = _row(s, name)
        assert row and "Pass" in " ".join(row), (name, s)


def test_cace_macro_fails_on_a_limit_it_cannot_meet(runs):
    good, tight = runs
    assert tight["rc"] == 2, tight["log"].read_text()[-3000:]
    assert "Fail" in tight["summary"]
    assert re.search(r"read_access.*Fail", tight["summary"])
    # the other rows of the same run still pass: only the planted limit fails
    for name in FIGURES[1:]:
        assert "Pass" in " ".join(_row(tight["summary"], name)), (name, tight["summary"])
    # the same circuit was simulated: the figures CACE judged are the good run's
    assert set(tight["figures"]["access"]) == set(FIGURES)
    assert tight["figures"]["access"] == good["figures"]["access"]
    assert 0.1e-9 < tight["figures"]["access"]["read_access"]


def test_cace_macro_ran_the_whole_macro_on_the_shared_models(runs):
    """CACE's DUT netlist is the whole macro (its size classes are the ones tests/test_06_macro.py
    compares with the kit), ngspice read it with its transistors on the shared models and one
    thread, and everything the runs wrote is in their staged folders."""
    for r in runs:
        sh = r["shared"]
        assert sh and r["models"] == "shared"
        net = sh["net"].read_text()
        assert set(models.size_classes(net)) == set(models.size_classes(bm.library(None).read_text()))
        assert len(re.findall(r"^x\S+ .*\bqccm12t\s*$", net, re.M | re.I)) == 256
        assert r["sim_dirs"], "no ngspice run folder"
        for d in r["sim_dirs"]:
            tb = (d / "tb_cace_access.spice").read_text()
            assert f".include {sh['files']['tt']}" in tb
            assert "sky130.lib.spice" not in tb
            assert "set num_threads=1" in (d / ".spiceinit").read_text().splitlines()
        stage = r["staged"].parents[1]
        assert stage in r["run"].parents and stage in sh["net"].parents
