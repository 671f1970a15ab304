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
import subprocess
from pathlib import Path

# hang guards (seconds), by the kind of run; the normal times are a few seconds to minutes
GUARD_SHORT = 1800        # netlisting, drawing, small Magic/netgen/KLayout/STA/Icarus runs
GUARD_LAYOUT = 4 * 3600   # extraction and DRC of the whole macro
GUARD_SIM = 8 * 3600      # an ngspice deck or a CACE run (the full extracted-macro decks: 1-2 h)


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
    after N s') when the hang guard is reached. The caller judges the exit status."""
    try:
        return subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=guard,
                              env=env, input=input)
    except subprocess.TimeoutExpired as e:
        tail = (e.stdout or b"")[-2000:]
        if isinstance(tail, bytes):
            tail = tail.decode(errors="replace")
        raise TimedOut(f"{Path(cmd[0]).name} timed out after {guard:g} s (hang guard) in {cwd}: "
                       f"{' '.join(map(str, cmd))}\n{tail}") from None
