"""The one runner for external tools (plaquad/flow/tool_run.py): a hang guard raises TimedOut and
kills the tool's whole process group, the process cap PLAQUAD_JOBS, one thread a ngspice run
(ngspice.prepare_dir), and a scan of the sources for tools started any other way."""
from __future__ import annotations

import ast
import os
import re
import signal
import time
from pathlib import Path

import pytest

from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.netlist import pdk_root

ROOT = Path(__file__).resolve().parents[1]


# ---- (a) the hang guard is a failure, never a result ------------------------------------------
def test_guard_raises_timed_out():
    t0 = time.time()
    with pytest.raises(tool_run.TimedOut, match="timed out"):
        tool_run.run(["sleep", "5"], guard=0.5)
    assert time.time() - t0 < 4
    assert issubclass(tool_run.TimedOut, RuntimeError)


def test_guard_kills_what_a_wrapper_started():
    # `sh` stands for a wrapper (/usr/bin/time ngspice, the magic shell script): the process it
    # started must not outlive the guard
    with pytest.raises(tool_run.TimedOut) as e:
        tool_run.run(["sh", "-c", "sleep 30 & echo PID $!; wait"], guard=0.5)
    pid = int(re.search(r"PID (\d+)", str(e.value)).group(1))
    for _ in range(50):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except FileNotFoundError:
            break
        if state in ("Z", "X"):       # killed (a zombie until its new parent reaps it)
            break
        time.sleep(0.1)
    else:
        pytest.fail(f"process {pid} started by the timed-out command is still running")


def test_exit_status_and_output_are_the_callers():
    r = tool_run.run(["sh", "-c", "echo out; echo err >&2; exit 3"])
    assert (r.returncode, r.stdout, r.stderr) == (3, "out\n", "err\n")
    assert tool_run.run(["cat"], input="abc").stdout == "abc"


# ---- (c) processes at once ----------------------------------------------------------------------
def test_jobs_cap(monkeypatch):
    monkeypatch.setenv("PLAQUAD_JOBS", "1")
    assert tool_run.max_jobs() == 1 and tool_run.jobs(8) == 1 and tool_run.jobs() == 1
    monkeypatch.setenv("PLAQUAD_JOBS", "3")
    assert tool_run.jobs(2) == 2 and tool_run.jobs(8) == 3 and tool_run.jobs(None) == 3
    monkeypatch.delenv("PLAQUAD_JOBS")
    assert tool_run.max_jobs() == (os.cpu_count() or 1) == tool_run.jobs()
    monkeypatch.setenv("PLAQUAD_JOBS", "0")
    with pytest.raises(ValueError):
        tool_run.max_jobs()
    with pytest.raises(ValueError):
        tool_run.jobs(2)


def test_run_many_holds_the_cap(monkeypatch, tmp_path):
    """run_many starts at most tool_run.jobs(jobs) decks at once, whatever `jobs` asks."""
    import threading
    live, peak, lock = [0], [0], threading.Lock()

    def fake_run(deck):
        with lock:
            live[0] += 1
            peak[0] = max(peak[0], live[0])
        time.sleep(0.05)
        with lock:
            live[0] -= 1
        return deck.name
    monkeypatch.setattr(ngspice, "run", fake_run)
    decks = [tmp_path / f"d{i}.sp" for i in range(8)]
    monkeypatch.setenv("PLAQUAD_JOBS", "2")
    assert ngspice.run_many(decks, jobs=8) == [d.name for d in decks]
    assert peak[0] == 2
    peak[0] = 0
    monkeypatch.setenv("PLAQUAD_JOBS", "1")
    ngspice.run_many(decks)
    assert peak[0] == 1


def test_ngspice_guard_never_below_the_sim_guard():
    assert ngspice.guard(None) == tool_run.GUARD_SIM
    assert ngspice.guard(300) == tool_run.GUARD_SIM
    assert ngspice.guard(tool_run.GUARD_SIM + 1) == tool_run.GUARD_SIM + 1


# ---- (b), (d) one thread a ngspice run ---------------------------------------------------------
def test_prepare_dir_writes_one_thread(tmp_path):
    d = ngspice.prepare_dir(tmp_path / "run")
    txt = (d / ".spiceinit").read_text()
    assert "set num_threads=1" in txt.splitlines()
    kit = (pdk_root() / "sky130A/libs.tech/combined/spinit").read_text()
    assert txt.startswith(kit.rstrip("\n"))         # the kit's spinit (code models, options) kept


def test_ngspice_run_reports_one_thread(tmp_path):
    """A resistor divider through ngspice.run: the answer, and ngspice's own num_threads = 1
    (empty, so no RESULT value, when the .spiceinit does not set it)."""
    deck = tmp_path / "div" / "div.sp"
    deck.parent.mkdir()
    deck.write_text("\n".join([
        "* divider", "V1 a 0 1", "R1 a b 1k", "R2 b 0 3k",
        ".control", "op", "echo RESULT vb $&v(b)", "echo RESULT nthreads $num_threads", ".endc", ".end", ""]))
    out = ngspice.run(deck)
    res = ngspice.results(out)
    assert res.get("vb") == pytest.approx(0.75, abs=1e-9), out[-2000:]
    assert res.get("nthreads") == 1, out[-2000:]
    assert (deck.parent / "div.log").exists()


# ---- (e) no tool is started any other way ------------------------------------------------------
RUNNER = "plaquad/flow/tool_run.py"
# moved in the CACE change (each starts `cace` through subprocess today)
CACE_FILES: dict = {}     # every CACE file starts CACE through tool_run (cace_run.stage / run_cace)
SPAWN = {("subprocess", n) for n in ("run", "Popen", "call", "check_call", "check_output", "getoutput",
                                      "getstatusoutput")} | \
        {("os", n) for n in ("system", "popen", "spawnl", "spawnlp", "spawnv", "spawnvp", "execv", "execvp",
                             "execl", "execlp", "posix_spawn", "posix_spawnp")}


def _sources() -> list[Path]:
    return sorted((ROOT / "plaquad").rglob("*.py")) + sorted((ROOT / "tests").glob("*.py"))


def _own_python(node: ast.Call) -> bool:
    """subprocess.run([sys.executable, ...]): the project's own Python, not an external tool."""
    a = node.args[0] if node.args else None
    return (isinstance(a, (ast.List, ast.Tuple)) and a.elts and isinstance(a.elts[0], ast.Attribute)
            and isinstance(a.elts[0].value, ast.Name) and a.elts[0].value.id == "sys"
            and a.elts[0].attr == "executable")


def _strings(node: ast.AST) -> list[str]:
    return [n.value for n in ast.walk(node) if isinstance(n, ast.Constant) and isinstance(n.value, str)]


# files that name a .spiceinit without writing one for a run: the writer itself, the checker that
# reads them, and the suite test that plants bad ones in a scratch folder
SPICEINIT_READERS = {"plaquad/flow/ngspice.py", "plaquad/flow/threads_check.py", "tests/test_00_suite.py",
                     # the CACE tests read the .spiceinit CACE copied into each run folder
                     "tests/test_01_cell_cace.py", "tests/test_01_cell_figures.py",
                     "tests/test_05_header_cace.py", "tests/test_06_macro_cace.py",
                     # cace_run checks the one-thread line in every CACE run folder after the run
                     "plaquad/flow/cace_run.py"}


def scan(path: Path, rel: str) -> list[str]:
    bad = []
    tree = ast.parse(path.read_text(), str(path))
    for node in ast.walk(tree):
        where = f"{rel}:{getattr(node, 'lineno', 0)}"
        if isinstance(node, (ast.List, ast.Tuple)) and node.elts and isinstance(node.elts[0], ast.Constant) \
                and node.elts[0].value == "timeout":
            bad.append(f"{where}: a `timeout` command prefix (the hang guard is tool_run's)")
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and re.match(r"timeout\s+\d+\s+\w", node.value):
            bad.append(f"{where}: a `timeout N` shell prefix")
        if isinstance(node, ast.ImportFrom) and node.module == "subprocess" and \
                any(("subprocess", a.name) in SPAWN for a in node.names):
            bad.append(f"{where}: imports a process starter from subprocess")
        if isinstance(node, ast.Call):
            f = node.func
            if isinstance(f, ast.Attribute) and isinstance(f.value, ast.Name) and (f.value.id, f.attr) in SPAWN \
                    and not _own_python(node):
                bad.append(f"{where}: {f.value.id}.{f.attr} starts a process outside tool_run.run")
            # ngspice only through plaquad.flow.ngspice (its folder prepared: one thread)
            if isinstance(f, ast.Attribute) and f.attr == "run" and isinstance(f.value, ast.Name) \
                    and f.value.id == "tool_run" and rel != "plaquad/flow/ngspice.py" \
                    and node.args and "ngspice" in _strings(node.args[0]):
                bad.append(f"{where}: ngspice started outside plaquad.flow.ngspice (launch/run)")
        if isinstance(node, ast.Constant) and isinstance(node.value, str) \
                and re.search(r"(^|/)\.spiceinit$", node.value) and rel not in SPICEINIT_READERS:
            bad.append(f"{where}: a .spiceinit written outside ngspice.prepare_dir")
    return bad


def test_no_tool_started_outside_the_runner():
    bad = []
    for p in _sources():
        rel = p.relative_to(ROOT).as_posix()
        if rel == RUNNER or rel in CACE_FILES or rel == "tests/test_00_tool_run.py":   # this file: the planted cases
            continue
        bad += scan(p, rel)
    assert not bad, "\n".join(bad)


def test_scan_catches_each_way(tmp_path):
    """The scan itself: each way of starting a tool around the runner is caught."""
    cases = {
        "a": 'import subprocess\nsubprocess.run(["ngspice", "-b", "x.sp"])\n',
        "b": 'import subprocess\ncmd = ["magic", "-dnull"]\nsubprocess.run(cmd, timeout=10)\n',
        "c": 'from plaquad.flow import tool_run\ntool_run.run(["timeout", "120", "magic", "x.tcl"])\n',
        "d": 'from subprocess import Popen\n',
        "e": 'import os\nos.system("klayout -b -r x.drc")\n',
        "f": 'from plaquad.flow import tool_run\ntool_run.run(["ngspice", "-b", "x.sp"], cwd=".")\n',
        "g": 'from pathlib import Path\n(Path("d") / ".spiceinit").write_text("")\n',
        "h": 'CMD = "timeout 300 netgen -batch lvs"\n',
    }
    for k, src in cases.items():
        p = tmp_path / f"{k}.py"
        p.write_text(src)
        assert scan(p, f"plaquad/{k}.py"), (k, src)
    ok = tmp_path / "ok.py"
    ok.write_text('import subprocess, sys\nfrom plaquad.flow import tool_run\n'
                  'subprocess.run([sys.executable, "-m", "plaquad.flow.spec_check", "open"])\n'
                  'tool_run.run(["netgen", "-batch", "lvs"], guard=tool_run.GUARD_LAYOUT)\n')
    assert scan(ok, "tests/ok.py") == []


@pytest.mark.parametrize("sig", [signal.SIGINT, signal.SIGTERM])
def test_a_stop_kills_the_tools_that_pool_threads_wait_on(tmp_path, sig):
    """SIGINT (Ctrl-C) or SIGTERM to a campaign-like process running tools from a thread pool:
    every running tool's process group is killed at once, the queued ones never start, and the
    process ends as the signal ends it (before, the pool's threads were joined at exit, each
    waiting for its tool and then starting the next). The child restores Python's own SIGINT
    handler first, as an interactive shell gives it: a test worker's children inherit SIGINT
    ignored."""
    import subprocess, sys
    pids = tmp_path / "pids"
    prog = (
        "import signal\n"
        "signal.signal(signal.SIGINT, signal.default_int_handler)\n"
        "from concurrent.futures import ThreadPoolExecutor\n"
        "from plaquad.flow import tool_run\n"
        "def one(i):\n"
        f"    return tool_run.run(['sh', '-c', 'echo $$ >> {pids}; sleep 60'])\n"
        "with ThreadPoolExecutor(2) as ex:\n"
        "    list(ex.map(one, range(6)))\n")
    p = subprocess.Popen([sys.executable, "-c", prog], env=dict(os.environ, PYTHONPATH=str(ROOT)),
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for _ in range(600):                                  # both pool threads have started their tool
        if pids.exists() and len(pids.read_text().split()) == 2:
            break
        time.sleep(0.05)
    started = pids.read_text().split() if pids.exists() else []
    t0 = time.time()
    p.send_signal(sig)
    try:
        out, err = p.communicate(timeout=30)
    except subprocess.TimeoutExpired:
        p.kill()                                          # clean up what this test started
        for pid in (pids.read_text().split() if pids.exists() else []):
            try:
                os.killpg(int(pid), signal.SIGKILL)
            except ProcessLookupError:
                pass
        p.communicate()
        pytest.fail("30 s after the signal the process still waited for its tools")
    assert len(started) == 2, started
    assert time.time() - t0 < 20, "the stop waited for the tools"
    if sig == signal.SIGINT:
        assert p.returncode != 0 and "KeyboardInterrupt" in err, err[-2000:]
    else:
        assert p.returncode == -signal.SIGTERM, (p.returncode, err[-2000:])
    time.sleep(0.2)
    assert len(pids.read_text().split()) == 2, "a queued tool started after the stop"
    for pid in started:                                   # every tool started is gone
        assert not os.path.exists(f"/proc/{pid}") or "zombie" in open(f"/proc/{pid}/status").read().lower(), pid
