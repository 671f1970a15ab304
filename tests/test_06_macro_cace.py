"""Release 3: the CACE datasheet of the whole macro (blocks/plaquad/cace/plaquad.yaml, written by
plaquad/flow/plaquad_cace.py), as the cells' CACE datasheets are run in tests/test_01_cell_cace.py.

* the committed datasheet and its xschem testbench template are what the generator writes;
* CACE -s schematic runs the bench (write then read one word on the whole transistor-level
  macro at tt) and passes (exit 0), with read access, write time and swing inside the spec rows'
  limits;
* planted: the same datasheet with a read-access limit below what the macro does must make
  CACE report a spec failure (exit 2), not pass and not error.
The two CACE runs go in parallel (2 ngspice; the kit's models, ~3.3 GB each), about 3 min.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from plaquad.flow import plaquad_cace as pc
from plaquad.flow.spec_check import load_spec, pick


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
    with ThreadPoolExecutor(max_workers=2) as ex:
        good, tight = ex.map(lambda y: pc.run_cace(y, "schematic", ["access"], jobs=1, timeout=1500),
                             (pc.YAML, bad))
    return good, tight


def test_cace_macro_passes(runs):
    good, _ = runs
    assert good["rc"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s
    for name in ("read_access", "write_time", "bl_swing", "bits_wrong"):
        row = _row(s, name)
        assert row and "Pass" in " ".join(row), (name, s)


def test_cace_macro_fails_on_a_limit_it_cannot_meet(runs):
    _, tight = runs
    assert tight["rc"] == 2, tight["log"].read_text()[-3000:]
    assert "Fail" in tight["summary"]
    assert re.search(r"read_access.*Fail", tight["summary"])
