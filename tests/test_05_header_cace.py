"""The CACE datasheet of blocks/header (blocks/header/cace/header.yaml, written by
plaquad/flow/periphery_cace.py): sleep entry, sleep level and wake at -40 / 27 / 125 C over tt/ss/ff
and VDD 1.62 / 1.8 / 1.98 V, each temperature with the array's leakage at that temperature as the
VDDA load (HEADER_LEAK).

* CACE -s schematic passes (exit 0): entry within 1 us (bench_header.ENTRY_MAX_PVT), VDDA in sleep
  within 0.95-1.05 V after the entry, wake within the wake_time limit;
* planted: the same datasheet with the -40 C entry limit at 100 ns (the cold entry takes ~270 ns on
  this load) must make CACE report a spec failure (exit 2), not pass and not error, on that row
  while wake and sleep level of the same run pass. The planted run runs only the -40 C parameter
  (the one whose limit changed).
Both datasheets are staged under the build root (plaquad/flow/cace_run.py: own netlist and run
folders, one ngspice thread); the two CACE runs go side by side when two jobs are allowed (1 ngspice
each, small decks).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plaquad.flow import cace_run, tool_run

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first); its two CACE runs go side by side (two slots)
pytestmark = [pytest.mark.cost(6.0), pytest.mark.procs(2)]

ROOT = Path(__file__).resolve().parents[1]
YAML = ROOT / "blocks/header/cace/header.yaml"


def scratch(tag: str, old: str, new: str) -> Path:
    """The header datasheet with one text change (the first occurrence), staged as any run."""
    txt = YAML.read_text()
    assert old in txt, old
    return cace_run.stage(YAML, tag, txt.replace(old, new, 1))


@pytest.fixture(scope="module")
def runs():
    txt = YAML.read_text()
    # the first parameter is the -40 C one; its entry limit is the first 'value: 1000'
    assert txt.index("sleep_wake_m40:") < txt.index("          value: 1000\n") < txt.index("sleep_wake_27:")
    bad = scratch("tight_entry", "          value: 1000\n", "          value: 100\n")
    with ThreadPoolExecutor(max_workers=tool_run.jobs(2)) as ex:
        good, tight = ex.map(lambda a: cace_run.run_cace(*a, jobs=1), ((YAML, None), (bad, ["sleep_wake_m40"])))
    return good, tight


def test_header_cace_passes(runs):
    good, _ = runs
    assert good["rc"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s and s.count("Pass") == 9, s


def test_header_cace_fails_on_an_entry_limit_it_cannot_meet(runs):
    _, tight = runs
    assert tight["rc"] == 2, tight["log"].read_text()[-3000:]
    assert re.search(r"\| entry .*Fail", tight["summary"]), tight["summary"]
    # only the planted row fails: wake and the sleep level of the same run pass
    for row in ("wake", "vdda_sleep"):
        assert re.search(rf"\| {row} .*Pass", tight["summary"]), (row, tight["summary"])


def test_header_cace_runs_are_staged_with_one_thread(runs):
    """Each run wrote into its own staged folder under the build root, and every ngspice run
    folder holds the .spiceinit with one thread (the run checks it too)."""
    for r, tag in zip(runs, ("committed", "tight_entry")):
        stage = cace_run.stage_dir("header", tag)
        assert stage in r["run"].parents
        assert r["sim_dirs"] and all(stage in d.parents for d in r["sim_dirs"])
        for d in r["sim_dirs"]:
            assert "set num_threads=1" in (d / ".spiceinit").read_text().splitlines()
    assert len(runs[0]["sim_dirs"]) == 27 and len(runs[1]["sim_dirs"]) == 9
