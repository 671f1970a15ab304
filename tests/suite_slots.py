"""Slots shared by the test suite's workers: one lock file a core under build/tests/slots/.

A test holds one slot, or as many as its `procs(N)` mark declares (the ngspice, Magic or KLayout
processes it runs at once), for its whole run, set-up and tear-down included. Acquiring goes
through a turnstile lock, so a test waiting for several slots is served before later ones and
two waiting tests never hold part of what the other needs (no deadlock): it takes the slots one
by one while only running tests, which never wait for a slot, hold the rest.
"""
from __future__ import annotations

import fcntl
import os
import time
from pathlib import Path

POLL_S = 0.25     # how often a waiting test looks for a free slot (waiting is not a verdict)


def largest(rows: list[tuple], n: int) -> list[tuple]:
    """The n rows with the largest CPU time (second field), largest first, whatever their order."""
    return sorted(rows, key=lambda r: r[1], reverse=True)[:n]


def cores() -> int:
    """The slot count: PLAQUAD_CORES when set, else the cores this process may run on."""
    v = os.environ.get("PLAQUAD_CORES")
    if v:
        return max(1, int(v))
    return len(os.sched_getaffinity(0))


class Slots:
    def __init__(self, folder: Path, n: int):
        self.dir = Path(folder)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.n = n
        self.held: list = []

    def _try(self, i: int):
        f = open(self.dir / f"slot{i}", "a")
        try:
            fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return f
        except BlockingIOError:
            f.close()
            return None

    def acquire(self, k: int, block: bool = True) -> int:
        """Take k slots (at most n); returns how many were taken (k, or 0 when block=False and
        they were not all free)."""
        assert not self.held, "slots already held"
        k = max(1, min(int(k), self.n))
        with open(self.dir / "turnstile", "a") as t:
            fcntl.flock(t, fcntl.LOCK_EX)
            try:
                while len(self.held) < k:
                    taken = {i for i, _ in self.held}
                    got = None
                    for i in range(self.n):
                        if i not in taken:
                            f = self._try(i)
                            if f:
                                got = (i, f)
                                break
                    if got:
                        self.held.append(got)
                    elif not block:
                        self.release()
                        return 0
                    else:
                        time.sleep(POLL_S)
            finally:
                fcntl.flock(t, fcntl.LOCK_UN)
        return k

    def release(self) -> None:
        for _, f in self.held:
            fcntl.flock(f, fcntl.LOCK_UN)
            f.close()
        self.held = []
