"""The suite's own set-up (tests/conftest.py, tests/suite_slots.py, plaquad/flow/threads_check.py):
slots shared by the workers, the one-thread check over the decks a run writes, and the CPU
record of each test. The set-up itself is run on a probe (tests/cases/suite_probe/) in a pytest
of its own, on a scratch tree of run folders."""
from __future__ import annotations

import csv
import os
import shutil
import subprocess
import sys
from pathlib import Path

from plaquad.flow import threads_check
from suite_slots import Slots, largest

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "tests/cases/suite_probe/probe_suite.py"


def test_slots_are_shared_and_bounded(tmp_path):
    a, b = Slots(tmp_path, 3), Slots(tmp_path, 3)
    assert a.acquire(2) == 2
    assert b.acquire(2, block=False) == 0          # only one is free
    assert b.held == []                            # a refused take keeps nothing
    assert b.acquire(1, block=False) == 1
    c = Slots(tmp_path, 3)
    assert c.acquire(1, block=False) == 0          # all three are taken
    a.release()
    assert c.acquire(2, block=False) == 2
    b.release()
    c.release()
    assert Slots(tmp_path, 3).acquire(5) == 3      # a test declaring more takes all there are


def test_largest_cpu_first_in_either_order():
    a, b, c = ("t::a", 1.2, "gw0"), ("t::b", 1.5, "gw1"), ("t::c", 0.3, "gw0")
    assert largest([a, b, c], 2) == [b, a]
    assert largest([c, b, a], 2) == [b, a]
    assert largest([b, a], 1) == [b] and largest([a, b], 1) == [b]


def _deck(d: Path, name="tb.sp", body=".control\ntran 1n 10n\n.endc\n") -> Path:
    d.mkdir(parents=True, exist_ok=True)
    p = d / name
    p.write_text("* deck\nR1 a 0 1k\n" + body + ".end\n")
    return p


def test_threads_check_finds_each_kind(tmp_path):
    ok = tmp_path / "ok"
    _deck(ok)
    (ok / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    own = tmp_path / "own"
    _deck(own, body=".control\nset num_threads=1\nop\n.endc\n")
    net = tmp_path / "net"
    (net.mkdir())
    (net / "lib.spice").write_text(".subckt inv a y vdd vss\n.ends\n")     # a netlist, not a deck
    assert threads_check.offenders(tmp_path) == ([], 3)
    # each kind of offender alone
    for kind in ("no_init", "two", "deck_card"):
        d = tmp_path / kind
        if kind == "no_init":
            _deck(d)
        elif kind == "two":
            _deck(d)
            (d / ".spiceinit").write_text("set num_threads=2\n")
        else:
            _deck(d, body=".tran 1n 10n\n")
        bad, _ = threads_check.offenders(tmp_path)
        assert bad and all(str(d) in b for b in bad), (kind, bad)
        shutil.rmtree(d)


def test_threads_check_reads_only_the_build_of_a_copied_checkout(tmp_path):
    """A test's copy of the checkout (make views, make short on a copy): its committed sources
    (CACE templates, bench netlists: not runs) are not read; its build/ is, fully."""
    tree = tmp_path / "tree"
    (tree / "plaquad" / "flow").mkdir(parents=True)
    (tree / "plaquad" / "flow" / "threads_check.py").write_text("")
    (tree / "Makefile").write_text("")
    _deck(tree / "blocks" / "colpath" / "xschem")              # a template: not a run
    assert threads_check.offenders(tmp_path) == ([], 0)
    _deck(tree / "build" / "colpath" / "run1")                 # a run in the copy's build/
    bad, n = threads_check.offenders(tmp_path)
    assert n == 1 and len(bad) == 1 and "build/colpath/run1" in bad[0], bad
    (tree / "Makefile").unlink()                                # not a checkout: everything is read
    bad, n = threads_check.offenders(tmp_path)
    assert n == 2 and len(bad) == 2, bad
    shutil.rmtree(tree)         # the planted decks must not reach the suite's own end-of-run check


def _probe(tmp_path: Path, threads: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PLAQUAD_TESTS_BUILD=str(tmp_path / "runs"), PROBE_THREADS=threads,
               PLAQUAD_CORES="2")
    env.pop("PYTEST_XDIST_WORKER", None)
    env.pop("PLAQUAD_JOBS", None)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "-p", "no:xdist", str(PROBE)], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)


def test_probe_cpu_is_recorded_and_one_thread_passes(tmp_path):
    r = _probe(tmp_path, "1")
    assert r.returncode == 0, r.stdout[-3000:] + r.stderr[-2000:]
    rows = {r["test"]: float(r["cpu_s"]) for r in csv.DictReader(open(tmp_path / "runs/cpu.csv", newline=""))}
    burn = [v for k, v in rows.items() if k.endswith("test_probe_burns_cpu")]
    assert burn and 1.0 <= burn[0] < 10, rows
    assert "2 decks and .spiceinit files checked, 0 without" in r.stdout, r.stdout[-2000:]


def test_probe_with_two_threads_fails_the_run(tmp_path):
    r = _probe(tmp_path, "2")
    assert r.returncode != 0, r.stdout[-3000:]
    assert "without 'set num_threads=1'" in r.stdout and "FAIL " in r.stdout, r.stdout[-3000:]
    # the planted two-thread folder sits under this run's build/tests/ too: gone once it has failed
    # the probe's run, so the suite's own check sees only what the suite wrote
    shutil.rmtree(tmp_path / "runs")
