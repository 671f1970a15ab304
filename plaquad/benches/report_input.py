"""A bench's results as the input of its report writer, saved before the writer runs.

The full form of a bench simulates for minutes to hours and then writes its report. So that a
writer that crashes never costs the simulation, each bench saves what its writer reads as
`BUILD_ROOT/<folder>/report_input.json` first, and its `report` entry rewrites the report from that
file (`python -m plaquad.benches.<bench> report [--input FILE] [--out DIR]`). The test suite runs
every writer on a recorded input (tests/cases/report_inputs/<bench>.json,
tests/test_08_report_writers.py).

The file is plain JSON: {"bench", "recorded_by", "data"}. The few Python types results hold that
JSON lacks are written as tagged objects and restored on load: a tuple {"__tuple__": [...]}, a set
{"__set__": [...]}, a dict whose keys are not all strings {"__items__": [[key, value], ...]}.
NaN and infinity are written as JSON's NaN / Infinity (Python's json reads them back).
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
RECORDED = ROOT / "tests" / "cases" / "report_inputs"


def encode(x, strict: bool = False):
    """Results -> JSON-able (tuples, sets, non-string keys tagged; numpy numbers as Python's).
    Anything else is written as its text (strict: a TypeError): saving must not stop a campaign."""
    e = lambda v: encode(v, strict)
    if isinstance(x, dict):
        if all(isinstance(k, str) for k in x):
            return {k: e(v) for k, v in x.items()}
        return {"__items__": [[e(k), e(v)] for k, v in x.items()]}
    if isinstance(x, tuple):
        return {"__tuple__": [e(v) for v in x]}
    if isinstance(x, (set, frozenset)):
        return {"__set__": sorted((e(v) for v in x), key=repr)}
    if isinstance(x, list):
        return [e(v) for v in x]
    if isinstance(x, Path):
        return str(x)
    if x is None or isinstance(x, (str, bool, int, float)):
        return x
    if hasattr(x, "tolist"):                # numpy scalar or array
        return e(x.tolist())
    if strict:
        raise TypeError(f"report input: a {type(x).__name__} is not a plain result ({x!r:.80})")
    return repr(x)


def optional(what: str, fn, *args, **kw):
    """A part of the report input read off files of the run (a thinned waveform for a plot): on any
    error it is left out, said on stdout, and the writer goes without that plot or figure ('-'),
    so that a missing or unreadable raw file never costs the results of the run."""
    try:
        return fn(*args, **kw)
    except Exception as ex:        # noqa: BLE001 - the report's optional part only; the rows are written already
        print(f"report input: {what} left out ({type(ex).__name__}: {ex})"[:400], flush=True)
        return None


def decode(x):
    if isinstance(x, dict):
        if set(x) == {"__tuple__"}:
            return tuple(decode(v) for v in x["__tuple__"])
        if set(x) == {"__set__"}:
            return {decode(v) for v in x["__set__"]}
        if set(x) == {"__items__"}:
            return {decode(k): decode(v) for k, v in x["__items__"]}
        return {k: decode(v) for k, v in x.items()}
    if isinstance(x, list):
        return [decode(v) for v in x]
    return x


def path_of(folder: str) -> Path:
    """Where a bench saves its report input: BUILD_ROOT/<folder>/report_input.json."""
    return BUILD_ROOT / folder / "report_input.json"


def save(folder: str, bench: str, data, recorded_by: str = "") -> Path:
    """Write the report input (before the writer runs); returns the file."""
    p = path_of(folder)
    p.parent.mkdir(parents=True, exist_ok=True)
    doc = {"bench": bench, "recorded_by": recorded_by or f"the full form of {bench} (campaign)",
           "data": encode(data)}
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(doc, indent=1, allow_nan=True) + "\n")
    tmp.replace(p)
    return p


def load(path: Path) -> tuple[dict, object]:
    """(header, data) of a report input file; the header holds bench and recorded_by."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"report input {path} does not exist: run the bench's full form first "
                                "(it saves the file before it writes the report)")
    doc = json.loads(path.read_text())
    missing = {"bench", "data"} - set(doc)
    if missing:
        raise ValueError(f"report input {path}: no {', '.join(sorted(missing))} field")
    return {k: v for k, v in doc.items() if k != "data"}, decode(doc["data"])


def recorded(bench: str) -> Path:
    """The recorded input of a bench module (short name, e.g. 'bench_cell') in tests/cases."""
    return RECORDED / f"{bench}.json"


def nan(x) -> bool:
    return x is None or (isinstance(x, float) and math.isnan(x))


def fmt(x, spec: str = "{:.3g}", missing: str = "-") -> str:
    """A figure for a report table: '-' for None or NaN (a writer never crashes on a missing figure)."""
    if nan(x):
        return missing
    try:
        return spec.format(x)
    except (TypeError, ValueError):
        return str(x)


def cli(argv, folder: str, bench: str, write) -> int:
    """The `report` subcommand shared by the benches: write(data, out_dir) from the saved input."""
    import argparse
    ap = argparse.ArgumentParser(prog=f"python -m plaquad.benches.{bench} report")
    ap.add_argument("--input", default=str(path_of(folder)), help="report input JSON (default: the last run's)")
    ap.add_argument("--out", default=str(REPORTS), help="folder the reports are written to")
    a = ap.parse_args(argv)
    _, data = load(Path(a.input))
    for p in write(data, Path(a.out)) or []:
        print(f"written {p}")
    return 0


def thin_wrdata(path: Path, points: int = 60, window: tuple | None = None) -> dict:
    """A waveform a writer plots, small enough for the report input: an ngspice `wrdata` file
    (columns t v t v ...) thinned to `points` samples (in `window` (s) if given), 4 digits.
    Returns {"t": [...], "v": [[v1, v2, ...] per sample]}."""
    import numpy as np
    a = np.loadtxt(path)
    t = a[:, 0]
    keep = np.arange(len(t)) if window is None else np.flatnonzero((t >= window[0]) & (t <= window[1]))
    if len(keep) > points:
        keep = keep[np.linspace(0, len(keep) - 1, points).astype(int)]
    return {"t": [float(f"{x:.5g}") for x in t[keep]],
            "v": [[float(f"{x:.4g}") for x in a[i, 1::2]] for i in keep]}


_NAN = re.compile(r"(?<![\w.])[+-]?nan(?![\w(])")


def no_nan(text: str) -> str:
    """A report's text with every figure that formatted as 'nan' (a measurement that did not come)
    printed as '-', as the tables print a missing figure."""
    return _NAN.sub("-", text)
