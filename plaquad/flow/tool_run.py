"""One way to start an external tool (ngspice, Magic, netgen, KLayout, xschem, CACE, OpenROAD,
OpenSTA, Icarus, Verilator): bounded by counts inside the run (simulated time, Newton iterations,
bisection rounds, seeds), with a wall-clock guard that is only a hang guard.

A run that reaches its hang guard raises TimedOut, whose message says "timed out": it is never
read as a result, a pass or a zero. A guard is set far above the run's normal time on a busy
2-core machine (at least 10x), so that load alone never changes a verdict; the count limits
decide how long a run is.

The number of processes a caller may start at once (ngspice decks side by side, KLayout
threads) is max_jobs(): the test suite sets PLAQUAD_JOBS for each test to the slots it holds
(tests/conftest.py); elsewhere it is the machine's core count.
"""
from __future__ import annotations

import os
import signal
import subprocess
import threading
from pathlib import Path

# hang guards (seconds), by the kind of run, each >= 10x the longest normal run of its kind
GUARD_SHORT = 1800        # netlisting, drawing a block, small Magic/netgen/STA/Icarus/OpenROAD runs (s..2 min)
GUARD_LAYOUT = 4 * 3600   # DRC, extraction, LVS and drawing of the whole macro (KLayout DRC 103 s,
                          # netgen 187 s, pex 44-98 s on a shared 8-core machine: reports/macro_layout.md)
GUARD_SIM = 24 * 3600     # an ngspice deck or a CACE run (the full extracted-macro decks: up to 88 min
                          # on a loaded 8-core machine, reports/macro_pex.md; 2-3 h on a loaded 2-core one)


class TimedOut(RuntimeError):
    """A run stopped by its hang guard: a failure, never a result."""


class Stopped(RuntimeError):
    """The process was told to stop (SIGINT or SIGTERM): no new tool starts, running ones are
    killed; never a result."""


# every tool running now (its process group), so that a stop reaches the ones that worker
# threads wait on: a pool's threads are joined at exit, and each would otherwise wait for its
# tool to finish, then start the queued ones
_LIVE: set[subprocess.Popen] = set()
_LOCK = threading.Lock()
_STOPPING = threading.Event()


def stop_all() -> int:
    """Refuse every later start and kill the process group of every tool running now; returns
    how many were killed."""
    _STOPPING.set()
    with _LOCK:
        live = list(_LIVE)
    for p in live:
        _kill_group(p)
    return len(live)


def _on_signal(signum, frame, previous):
    stop_all()
    if callable(previous):
        return previous(signum, frame)
    signal.signal(signum, signal.SIG_DFL)        # the default action (end the process) as before
    os.kill(os.getpid(), signum)


def _install_stop_handlers() -> None:
    """On SIGINT / SIGTERM first kill the running tools, then do what the signal did before
    (KeyboardInterrupt, or the default end). Installed once, from the main thread only (Python
    allows no other), and only over the default handlers: a test runner's own handler is kept."""
    if threading.current_thread() is not threading.main_thread():
        return
    for sig in (signal.SIGINT, signal.SIGTERM):
        prev = signal.getsignal(sig)
        if getattr(prev, "_plaquad_stop", False) or prev not in (signal.default_int_handler, signal.SIG_DFL):
            continue
        def h(signum, frame, _prev=prev):
            return _on_signal(signum, frame, _prev)
        h._plaquad_stop = True
        signal.signal(sig, h)


_install_stop_handlers()        # at import (the main thread, as a rule): pool threads start the tools


def max_jobs() -> int:
    """Processes this process may run at once (PLAQUAD_JOBS when set, else the core count)."""
    v = os.environ.get("PLAQUAD_JOBS")
    if v:
        n = int(v)
        if n < 1:
            raise ValueError(f"PLAQUAD_JOBS={v}: must be >= 1")
        return n
    return os.cpu_count() or 1


def jobs(wanted: int | None = None) -> int:
    """`wanted` processes at once, never more than max_jobs()."""
    cap = max_jobs()
    return max(1, min(int(wanted), cap)) if wanted else cap


def run(cmd: list[str], *, cwd: Path | str | None = None, guard: float = GUARD_SHORT,
        env: dict | None = None, input: str | None = None) -> subprocess.CompletedProcess:
    """subprocess.run with text output captured; raises TimedOut (message: '<tool> timed out
    after N s') when the hang guard is reached. The caller judges the exit status.

    The tool runs in its own process group, and the whole group is killed at the guard (or when
    the caller is interrupted): a wrapper (`/usr/bin/time ngspice`, the `magic` shell script)
    leaves no simulator or layout process running behind it. After a stop (SIGINT/SIGTERM, see
    _install_stop_handlers) every running tool's group is killed and no new one starts (Stopped)."""
    _install_stop_handlers()
    if _STOPPING.is_set():
        raise Stopped(f"not started after a stop: {' '.join(map(str, cmd))}")
    p = subprocess.Popen(cmd, cwd=cwd, env=env, text=True, start_new_session=True,
                         stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    with _LOCK:
        _LIVE.add(p)
    try:
        out, err = p.communicate(input=input, timeout=guard)
    except subprocess.TimeoutExpired:
        _kill_group(p)
        out, err = _drain(p)
        raise TimedOut(f"{Path(cmd[0]).name} timed out after {guard:g} s (hang guard) in {cwd}: "
                       f"{' '.join(map(str, cmd))}\n{(out or '')[-2000:]}{(err or '')[-2000:]}") from None
    except BaseException:
        _kill_group(p)
        _drain(p)
        raise
    finally:
        with _LOCK:
            _LIVE.discard(p)
    if _STOPPING.is_set():
        raise Stopped(f"{Path(cmd[0]).name} killed by a stop (exit {p.returncode}): {' '.join(map(str, cmd))}")
    return subprocess.CompletedProcess(cmd, p.returncode, out, err)


def _kill_group(p: subprocess.Popen) -> None:
    """SIGKILL to the process group the tool leads (its own: start_new_session)."""
    try:
        os.killpg(p.pid, signal.SIGKILL)
    except (ProcessLookupError, PermissionError):
        p.kill()


def _drain(p: subprocess.Popen) -> tuple[str, str]:
    """What the killed tool had written (a descendant that left the group may hold the pipes: 10 s)."""
    try:
        return p.communicate(timeout=10)
    except subprocess.TimeoutExpired:
        p.kill()
        p.wait()
        return "", ""
