"""The test suite's set-up, shared by every test file (`make test`: pytest-xdist, one worker a
core, `--dist loadscope` so that a module's fixtures run once, on one worker).

* One run folder a worker: build/tests/<worker>/ (gw0, gw1, ... under pytest-xdist; `main`
  without it). PLAQUAD_BUILD is set here, before any plaquad module is imported
  (plaquad/flow/paths.py reads it), so every bench, netlist, deck and results file of a worker
  lands in its own folder. The controller empties build/tests/ before the workers start: no run
  reads an earlier run's files.
* Slots (tests/suite_slots.py): the cores are slots shared by all workers. A test holds one, or
  as many as its `procs(N)` mark declares; PLAQUAD_JOBS tells the product how many processes it
  may start at once (plaquad/flow/tool_run.max_jobs), so the processes of all workers together
  stay at the core count.
* CPU: the CPU time of each test (user + sys of its worker and of the tools it ran, set-up and
  tear-down included, so a module fixture counts in the test that first used it) is printed at
  the end, the 20 largest and the total, and written to build/tests/cpu.csv.
* One thread a ngspice run: at the end every `.spiceinit` and every deck written under
  build/tests/ must carry `set num_threads=1` (plaquad/flow/threads_check.py); one that does not
  fails the run.
* Heavy modules first: modules are handed to workers in the order of their `cost` mark
  (largest first; measured CPU minutes of a CI run, written beside the mark), the rest in file
  order, so that the longest modules do not start last.
"""
from __future__ import annotations

import csv
import os
import resource
import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# PLAQUAD_TESTS_BUILD: another tree of run folders (tests/test_00_suite.py runs the suite's
# set-up on a probe inside the suite without touching the suite's own folders)
TESTS_BUILD = Path(os.environ.get("PLAQUAD_TESTS_BUILD") or ROOT / "build" / "tests").resolve()
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
RUN_DIR = TESTS_BUILD / WORKER
os.environ["PLAQUAD_BUILD"] = str(RUN_DIR)     # before any plaquad import (paths.BUILD_ROOT)
sys.path.insert(0, str(Path(__file__).resolve().parent))

from suite_slots import Slots, cores, largest  # noqa: E402

_IS_CONTROLLER = "PYTEST_XDIST_WORKER" not in os.environ


def pytest_configure(config):
    config.addinivalue_line("markers", "procs(n): the test runs n processes (ngspice, Magic, "
                            "KLayout) at once; it holds n of the suite's slots")
    config.addinivalue_line("markers", "cost(minutes): the module's CPU minutes in CI; heavy "
                            "modules are started first")
    config.addinivalue_line("markers", "full: a planted fault whose catcher is a full-form run "
                            "(hours of simulation): run by `make faults`, not by `make test`")
    if _IS_CONTROLLER:
        # a fresh tree of run folders: nothing of an earlier run is read or checked
        if TESTS_BUILD.exists():
            shutil.rmtree(TESTS_BUILD)
        TESTS_BUILD.mkdir(parents=True)
        config._plaquad_cpu = []
        config._plaquad_t0 = time.time()
    config._plaquad_slots = Slots(TESTS_BUILD / "slots", cores())


@pytest.fixture(scope="session")
def extracted_macro():
    """The macro's R+C extraction (Magic, ~1 CPU-minute), made once for the whole run: the first
    worker that needs it extracts it into its own run folder and publishes a copy under
    build/tests/shared/; every other worker copies that into its own run folder (mtimes kept, so
    layout_flow.pex_netlist takes it as fresh), so each still reads only files of its own. Used by
    the modules that simulate the extracted macro (`usefixtures("extracted_macro")`);
    tests/test_04_macro_layout.py extracts on its own (it checks the extraction)."""
    import fcntl
    from plaquad.flow import layout_flow as lf
    mine = lf.BUILD / "plaquad" / "pex"
    shared = TESTS_BUILD / "shared" / "plaquad_pex"
    shared.parent.mkdir(parents=True, exist_ok=True)
    with open(shared.parent / "plaquad_pex.lock", "a") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        try:
            if shared.is_dir():
                if not mine.exists():
                    shutil.copytree(shared, mine)
            else:
                lf.pex_netlist("plaquad")
                tmp = shared.with_name(f"plaquad_pex.{WORKER}.tmp")
                shutil.copytree(mine, tmp)
                tmp.rename(shared)
        finally:
            fcntl.flock(lk, fcntl.LOCK_UN)
    return lf.pex_netlist("plaquad")       # the copy: fresh, so nothing is extracted again


def _cost(item) -> float:
    m = item.get_closest_marker("cost")
    return float(m.args[0]) if m else 0.0


def pytest_collection_modifyitems(session, config, items):
    # stable sort by module cost, largest first; every worker collects and sorts the same way
    items.sort(key=lambda it: -_cost(it))


def _procs(item) -> int:
    m = item.get_closest_marker("procs")
    return int(m.args[0]) if m else 1


def _cpu() -> float:
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    slots = item.config._plaquad_slots
    n = slots.acquire(_procs(item))
    os.environ["PLAQUAD_JOBS"] = str(n)
    item._plaquad_cpu0 = _cpu()
    try:
        yield
    finally:
        slots.release()
        os.environ.pop("PLAQUAD_JOBS", None)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if call.when == "teardown" and hasattr(item, "_plaquad_cpu0"):
        rep.user_properties.append(("cpu_s", round(_cpu() - item._plaquad_cpu0, 3)))
        rep.user_properties.append(("worker", WORKER))


def pytest_runtest_logreport(report):
    if report.when != "teardown":
        return
    cfg = _config_ref.get("config")
    if cfg is None or not hasattr(cfg, "_plaquad_cpu"):
        return
    props = dict(report.user_properties)
    if "cpu_s" in props:
        cfg._plaquad_cpu.append((report.nodeid, float(props["cpu_s"]), props.get("worker", "")))


_config_ref: dict = {}


@pytest.hookimpl(tryfirst=True)
def pytest_sessionstart(session):
    _config_ref["config"] = session.config


def pytest_sessionfinish(session, exitstatus):
    if not _IS_CONTROLLER:
        return
    from plaquad.flow import threads_check
    bad, n = threads_check.offenders(TESTS_BUILD)
    session.config._plaquad_threads = (bad, n)
    if bad:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not _IS_CONTROLLER or not hasattr(config, "_plaquad_cpu"):
        return
    tr = terminalreporter
    rows = largest(config._plaquad_cpu, len(config._plaquad_cpu))
    total = sum(r[1] for r in rows)
    wall = time.time() - config._plaquad_t0
    with open(TESTS_BUILD / "cpu.csv", "w", newline="") as fh:
        w = csv.writer(fh)                 # quoted: a test id may hold commas (its parameters)
        w.writerow(["test", "cpu_s", "worker"])
        w.writerows([r[0], f"{r[1]:.3f}", r[2]] for r in rows)
    tr.write_sep("=", "CPU time per test (user+sys, the tools it ran included): 20 largest")
    for nodeid, s, w in rows[:20]:
        tr.write_line(f"{s / 60:8.2f} min  {nodeid}  [{w}]")
    tr.write_line(f"tests' CPU total {total / 60:.1f} min over {len(rows)} tests; wall {wall / 60:.1f} min; "
                  f"{cores()} slots")
    bad, n = getattr(config, "_plaquad_threads", ([], 0))
    tr.write_sep("=", f"one thread a ngspice run: {n} decks and .spiceinit files checked, "
                      f"{len(bad)} without 'set num_threads=1'")
    for b in bad[:50]:
        tr.write_line("FAIL " + b)
