"""Run ngspice decks in build/ with the kit's models and parse `name = value` results."""
from __future__ import annotations

import csv
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.flow.netlist import pdk_root

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {r["corner"]: r for r in csv.DictReader(open(ROOT / "spec/corners.csv"))}


def model_lib(section: str) -> str:
    return f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {section}"


def prepare_dir(d: Path, threads: int | None = None) -> Path:
    """The kit's spinit as .spiceinit; threads: `set num_threads` (BSIM4 loads in parallel,
    bit-identical answers; 2 is the best throughput per core on a shared machine, TOOLCHAIN.md)."""
    d.mkdir(parents=True, exist_ok=True)
    txt = (pdk_root() / "sky130A/libs.tech/combined/spinit").read_text()
    if threads:
        txt += f"\nset num_threads={int(threads)}\n"
    (d / ".spiceinit").write_text(txt)
    return d


def run(deck: Path, timeout: int = 1800, threads: int | None = None) -> str:
    """Run a deck in batch mode in its own folder; return stdout (raises on a crash)."""
    prepare_dir(deck.parent, threads)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                       text=True, timeout=timeout)
    (deck.parent / (deck.stem + ".log")).write_text(r.stdout + r.stderr)
    if r.returncode != 0 and "RESULT" not in r.stdout:
        raise RuntimeError(f"ngspice failed on {deck}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    return r.stdout


def run_many(decks: list[Path], jobs: int = 8) -> list[str]:
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        return list(ex.map(run, decks))


def results(stdout: str, tag: str = "RESULT") -> dict:
    """Lines printed by `echo RESULT name value` in a control script -> {name: float|nan}."""
    out = {}
    for line in stdout.splitlines():
        m = re.match(rf"\s*{tag}\s+(\S+)\s+(\S+)", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = math.nan
    return out


def write_results(path: Path, rows: list[tuple]) -> None:
    """rows of (id, corner, value, bench[, runs]) for the spec checker; `runs` (Monte Carlo
    samples behind the value) is written when any row gives it."""
    # `campaign`: the id of the sign-off campaign that ran this bench (plaquad/flow/campaign.py sets
    # it), so the campaign takes into the committed summary only the rows it produced itself,
    # never a test's short-form rows written into the same folder meanwhile.
    import os
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["id", "corner", "value", "bench", "runs", "campaign"])
        for r in rows:
            v = r[2]
            out = [r[0], r[1], "" if v is None or (isinstance(v, float) and math.isnan(v)) else v, r[3]]
            w.writerow(out + [r[4] if len(r) > 4 and r[4] is not None else "", os.environ.get("PLAQUAD_CAMPAIGN", "")])
