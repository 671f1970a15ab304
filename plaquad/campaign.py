"""The main job: run every bench (full or short form) at its corners, write reports and the
results CSVs, then hold everything against the spec table.

Each bench module exposes `run(short: bool, jobs: int) -> None` writing build/results/<name>.csv
(rows id,corner,value,bench) and its reports; add a new bench to BENCHES, nothing else.
"""
from __future__ import annotations

import argparse
import importlib
import sys
import time
from pathlib import Path

from . import spec_check

ROOT = Path(__file__).resolve().parents[1]

# (owner block/cell, module) in bottom-up order: cell, column, array, periphery, macro
BENCHES = [
    ("cells", "plaquad.bench_strike"),
    ("cells", "plaquad.bench_layout"),
    ("qccm12t", "plaquad.bench_cell"),
    ("colpath", "plaquad.bench_column"),
    ("periphery", "plaquad.bench_periphery"),
    ("plaquad", "plaquad.bench_macro"),
]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--short", action="store_true", help="CI form (fewer seeds/corners where stated)")
    ap.add_argument("--only", help="run only the benches of this block or cell")
    a = ap.parse_args(argv)
    timing = []
    for owner, mod in BENCHES:
        if a.only and a.only not in (owner, mod.rsplit(".", 1)[-1]) and a.only not in mod:
            continue
        t = time.time()
        importlib.import_module(mod).run(short=a.short, jobs=a.jobs)
        timing.append((mod, time.time() - t))
    for mod, dt in timing:
        print(f"{mod}: {dt:.1f} s")
    return spec_check.main(["--report", str(ROOT / "reports/spec_check.md")])


if __name__ == "__main__":
    sys.exit(main())
