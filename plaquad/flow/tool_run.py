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
from pathlib import Path

# hang guards (seconds), by the kind of run, each >= 10x the longest normal run of its kind
GUARD_SHORT = 1800        # netlisting, drawing a block, small Magic/netgen/STA/Icarus/OpenROAD runs (s..2 min)
GUARD_LAYOUT = 4 * 3600   # DRC, extraction, LVS and drawing of the whole macro (KLayout DRC 103 s,
                          # netgen 187 s, pex 44-98 s on a shared 8-core machine: reports/macro_layout.md)
GUARD_SIM = 24 * 3600     # an ngspice deck or a CACE run (the full extracted-macro decks: up to 88 min
                          # on a loaded 8-core machine, reports/macro_pex.md; 2-3 h on a loaded 2-core one)


class TimedOut(RuntimeError):
    """A run stopped by its hang guard: a failure, never a result."""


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
    leaves no simulator or layout process running behind it."""
    p = subprocess.Popen(cmd, cwd=cwd, env=env, text=True, start_new_session=True,
                         stdin=subprocess.PIPE if input is not None else subprocess.DEVNULL,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE)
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
