"""The main job: run every bench (full or short form) at its corners, write reports and the
results CSVs, then hold everything against the spec table.

Each bench module exposes `run(short: bool, jobs: int) -> None` writing build/results/<name>.csv
(rows id,corner,value,bench) and its reports; add a new bench to BENCHES, nothing else.
"""
from __future__ import annotations

import argparse
import csv
import importlib
import os
import sys
import time
from pathlib import Path

from plaquad.flow import provenance
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]

# (owner block/cell, module) in bottom-up order: cell, column, array, periphery, macro
BENCHES = [
    ("cells", "plaquad.benches.bench_strike"),
    ("cells", "plaquad.benches.bench_layout"),
    ("qccm12t", "plaquad.benches.bench_cell"),
    ("qccm12t", "plaquad.benches.bench_margin"),
    ("qccm12t", "plaquad.benches.bench_strike_sleep"),
    ("colpath", "plaquad.benches.bench_column"),
    ("senseamp", "plaquad.benches.bench_offset_pex"),     # sense offset on the extracted senseamp (sign-off)
    ("periphery", "plaquad.benches.bench_periphery"),
    ("plaquad", "plaquad.benches.bench_macro"),
    ("plaquad", "plaquad.benches.bench_precharge"),
    ("plaquad", "plaquad.benches.bench_read_mc"),
    ("plaquad", "plaquad.benches.bench_macro_layout"),
    ("plaquad", "plaquad.benches.bench_macro_pex"),       # the macro benches on the extracted layout (after its PEX)
    ("plaquad", "plaquad.benches.bench_macro_ir"),        # supply IR drop under switching, extracted macro (no gate row)
    ("plaquad", "plaquad.benches.bench_sleep"),
    ("plaquad", "plaquad.benches.bench_macro_drv"),       # macro DRV: extracted array + header, VRET ramp
    ("plaquad", "plaquad.benches.bench_timing"),          # the datasheet's timing diagram (one write, one read)
    ("plaquad", "plaquad.benches.bench_shmoo"),           # minimum period over VDD x corner (schematic macro)
]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--short", action="store_true", help="CI form (fewer seeds/corners where stated)")
    ap.add_argument("--only", help="run only these benches: comma-separated owners (cells, qccm12t, colpath, "
                    "periphery, plaquad) or module names (bench_macro, ...)")
    a = ap.parse_args(argv)
    timing, t_all = [], time.time()
    os.environ["PLAQUAD_CAMPAIGN"] = campaign_id = f"{os.getpid()}-{int(t_all)}"
    for owner, mod in BENCHES:
        if a.only and not set(a.only.split(",")) & {owner, mod.rsplit(".", 1)[-1]}:
            continue
        t = time.time()
        importlib.import_module(mod).run(short=a.short, jobs=a.jobs)
        if not a.short:     # CI's short forms (fewer seeds) never replace sign-off figures
            merge(stamp(RESULTS, campaign_id))
        timing.append((mod, time.time() - t))
    for mod, dt in timing:
        print(f"{mod}: {dt:.1f} s")
    print(f"campaign wall time: {time.time() - t_all:.0f} s")
    rc = spec_check.main(["--report", str(ROOT / "reports/spec_check.md"), "--readme", str(ROOT / "README.md")])
    # the macro datasheet is written with the gate table (as `make spec` does)
    from plaquad.benches import datasheet
    return datasheet.main([]) or rc


RESULTS = BUILD_ROOT / "results"
FIELDS = ["id", "corner", "value", "bench", "runs", "digest"]


def stamp(folder: Path, campaign_id: str) -> list[dict]:
    """Rows this campaign's benches wrote (their `campaign` column), each stamped with the digest
    of the circuit it was measured on (plaquad/flow/provenance.py), taken now, right after the run."""
    rows = []
    for f in sorted(folder.glob("*.csv")):
        for r in csv.DictReader(open(f, newline="")):
            if r.get("campaign") != campaign_id:
                continue
            rows.append(dict(id=r["id"], corner=r["corner"], value=r["value"], bench=r.get("bench") or f.stem,
                             runs=r.get("runs") or "", digest=provenance.digest(r.get("bench") or f.stem)))
    return rows


def merge(new: list[dict], summary: Path = spec_check.SUMMARY) -> None:
    """The committed summary keeps the latest row per (id, corner, bench). Several partial
    campaigns (`--only`) may run at once: the read-modify-write is done under a file lock."""
    import fcntl
    summary.parent.mkdir(parents=True, exist_ok=True)
    with open(summary.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        _merge(new, summary)


def _merge(new: list[dict], summary: Path) -> None:
    old = list(csv.DictReader(open(summary, newline=""))) if summary.exists() else []
    keep = {(r["id"], r["corner"], r["bench"]): r for r in old}
    keep.update({(r["id"], r["corner"], r["bench"]): r for r in new})
    tmp = summary.with_suffix(".tmp")
    with open(tmp, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=FIELDS)
        w.writeheader()
        for k in sorted(keep):
            w.writerow({c: keep[k].get(c, "") for c in FIELDS})
    tmp.replace(summary)


if __name__ == "__main__":
    sys.exit(main())
