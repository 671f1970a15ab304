"""The CACE datasheet of blocks/header (blocks/header/cace/header.yaml, written by
plaquad/flow/periphery_cace.py): sleep entry, sleep level and wake at -40 / 27 / 125 C over tt/ss/ff
and VDD 1.62 / 1.8 / 1.98 V, each temperature with the array's leakage at that temperature as the
VDDA load (HEADER_LEAK).

* CACE -s schematic passes (exit 0): entry within 1 us (bench_header.ENTRY_MAX_PVT), VDDA in sleep
  within 0.95-1.05 V after the entry, wake within the wake_time limit;
* planted: the same datasheet with the -40 C entry limit at 100 ns (the cold entry takes ~270 ns on
  this load) must make CACE report a spec failure (exit 2), not pass and not error, on that row
  while wake and sleep level pass; entry limits 1 % below / above the slowest simulated cold entry
  must fail / pass.
One CACE run simulates (27 ngspice runs, 2 at a time); the planted datasheets are judged by CACE on
the values it simulated (plaquad/flow/cace_run.py `rejudge`), which on the run's own datasheet must
give the run's exit code and table (and on the 100 ns sheet gave the same table as a CLI run of it
that simulated the -40 C parameter again, compared on 2026-12-17). The datasheets are staged under
the build root (own netlist and run folders, one ngspice thread).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from plaquad.flow import cace_run

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first); its CACE run
# runs two ngspice at a time (-j 2: two slots)
pytestmark = [pytest.mark.cost(3.2), pytest.mark.procs(2)]

ROOT = Path(__file__).resolve().parents[1]
YAML = ROOT / "blocks/header/cace/header.yaml"
PARAMS = ["sleep_wake_m40", "sleep_wake_27", "sleep_wake_125"]
M40_ENTRY = "          value: 1000\n"      # the first 'value: 1000': the -40 C parameter's entry limit


def scratch(tag: str, old: str, new: str) -> Path:
    """The header datasheet with one text change (the first occurrence), staged as any run."""
    txt = YAML.read_text()
    assert old in txt, old
    return cace_run.stage(YAML, tag, txt.replace(old, new, 1))


def _table(summary: str) -> list[str]:
    return [l for l in summary.splitlines() if l.startswith("|")]


@pytest.fixture(scope="module")
def good():
    txt = YAML.read_text()
    assert txt.index("sleep_wake_m40:") < txt.index(M40_ENTRY) < txt.index("sleep_wake_27:")
    return cace_run.run_cace(YAML, jobs=2)


def test_header_cace_passes(good):
    assert good["rc"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s and s.count("Pass") == 9, s


def test_rejudge_of_the_run_is_the_run(good):
    r = cace_run.rejudge(good["run"], good["staged"], PARAMS)
    assert r["rc"] == good["rc"] == 0
    assert _table(r["summary"]) == _table(good["summary"])


def test_header_cace_fails_on_an_entry_limit_it_cannot_meet(good):
    r = cace_run.rejudge(good["run"], scratch("tight_entry", M40_ENTRY, "          value: 100\n"),
                         ["sleep_wake_m40"])
    assert r["rc"] == 2, r
    assert re.search(r"\| entry .*Fail", r["summary"]), r["summary"]
    # only the planted row fails: wake and the sleep level judged on the same values pass
    for row in ("wake", "vdda_sleep"):
        assert re.search(rf"\| {row} .*Pass", r["summary"]), (row, r["summary"])


def test_entry_limit_just_past(good):
    """The -40 C entry limit 1 % below the slowest simulated cold entry fails, 1 % above passes."""
    entry = [float(f.read_text().split()[2]) for f in (good["run"] / "parameters/sleep_wake_m40").glob("run_*/*.data")]
    assert len(entry) == 9
    worst_ns = max(entry) * 1e9
    below = cace_run.rejudge(good["run"], scratch("entry_below", M40_ENTRY, f"          value: {worst_ns * 0.99:.6g}\n"),
                             ["sleep_wake_m40"])
    above = cace_run.rejudge(good["run"], scratch("entry_above", M40_ENTRY, f"          value: {worst_ns * 1.01:.6g}\n"),
                             ["sleep_wake_m40"])
    assert below["rc"] == 2 and re.search(r"\| entry .*Fail", below["summary"])
    assert above["rc"] == 0 and "Fail" not in above["summary"]


def test_header_cace_run_is_staged_with_one_thread(good):
    """The run wrote into its own staged folder under the build root, and every ngspice run
    folder holds the .spiceinit with one thread (the run checks it too)."""
    stage = cace_run.stage_dir("header", "committed")
    assert stage in good["run"].parents
    assert len(good["sim_dirs"]) == 27 and all(stage in d.parents for d in good["sim_dirs"])
    for d in good["sim_dirs"]:
        assert "set num_threads=1" in (d / ".spiceinit").read_text().splitlines()
