"""Waveforms and stimulus shared by every bench: raw-file readers (Wave through spicelib,
RawWave memory-mapped with numpy for the large sleep runs), crossings and samples (cross, at,
window), PWL sources (pwl, edges) and initial-condition lines (ic_lines)."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


# ---- raw files ---------------------------------------------------------------------------
class Wave:
    def __init__(self, raw: Path):
        from spicelib import RawRead
        r = RawRead(str(raw), verbose=False)
        self.t = np.abs(np.real(r.get_trace("time").get_wave()))
        self._r = r
        self.names = {n.lower(): n for n in r.get_trace_names()}

    def __call__(self, name: str) -> np.ndarray:
        return np.real(self._r.get_trace(self.names[name.lower()]).get_wave())


class RawWave:
    """A binary ngspice transient raw file read with numpy alone (memory-mapped): spicelib held
    11.8 GB for the 170 MB raw of one sleep run (2100 vectors) and was OOM-killed here."""
    def __init__(self, raw: Path):
        data = raw.read_bytes()
        k = data.index(b"Binary:\n")
        head = data[:k].decode(errors="replace").splitlines()
        nv = int(next(l.split(":")[1] for l in head if l.startswith("No. Variables")))
        npt = int(next(l.split(":")[1] for l in head if l.startswith("No. Points")))
        i0 = head.index("Variables:") + 1
        names = [head[i0 + j].split("\t")[2].lower() for j in range(nv)]
        if any("complex" in l.lower() for l in head if l.startswith("Flags")):
            raise ValueError("complex raw file")
        if len(data) < k + 8 + nv * npt * 8:
            raise ValueError(f"{raw}: truncated raw file ({len(data)} bytes; {npt} points of {nv} vectors "
                             f"need {k + 8 + nv * npt * 8})")
        self._m = np.frombuffer(data, dtype="<f8", count=nv * npt, offset=k + 8).reshape(npt, nv)
        self._i = {n: j for j, n in enumerate(names)}
        self.names = {n: n for n in names}
        self.t = np.abs(self._m[:, 0])

    def __call__(self, name: str) -> np.ndarray:
        return self._m[:, self._i[name.lower()]]


def cross(t, y, level, rising=True, after=0.0, before=math.inf) -> float:
    """First crossing of `level` in the given direction inside (after, before); nan if none."""
    m = (t >= after) & (t <= before)
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return math.nan
    tt, yy = t[idx], y[idx]
    s = (yy >= level) if rising else (yy <= level)
    for i in range(1, len(s)):
        if s[i] and not s[i - 1]:
            y0, y1 = yy[i - 1], yy[i]
            return float(tt[i - 1] + (level - y0) * (tt[i] - tt[i - 1]) / (y1 - y0))
    return math.nan


def at(t, y, when) -> float:
    return float(np.interp(when, t, y)) if not math.isnan(when) else math.nan


def window(t, y, a, b):
    m = (t >= a) & (t <= b)
    return y[m]


def pwl(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    pts = list(pts) + [(max(1e-6, pts[-1][0] + 1e-9), pts[-1][1])]   # hold the last level past the stop time
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in pts) + ")"


def edges(levels: list[tuple[float, int]], vdd: float, tr=50e-12) -> list[tuple[float, float]]:
    """[(t_change, new_level)] -> PWL points with tr edges, starting at level of the first."""
    pts = [(0.0, vdd * levels[0][1])]
    cur = levels[0][1]
    for t, lv in levels[1:]:
        if lv != cur:
            pts += [(t, vdd * cur), (t + tr, vdd * lv)]
            cur = lv
    return pts


def ic_lines(ics: list[str]) -> list[str]:
    return [".ic " + " ".join(ics[i:i + 8]) for i in range(0, len(ics), 8)]
