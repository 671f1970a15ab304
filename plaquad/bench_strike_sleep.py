"""Strike in sleep (issue 12 item 4): the recovery matrix and the critical charge of QCCM12T with
its supply at the 1.0 V retention level, at the process and temperature of tt, ss and ff.

Same bench as the awake strike (plaquad/strike.py: double-exponential bulk130 current on every
node and node pair, both stored values, 50 fC; WL low, bitlines at the cell supply), only the
supply is VRET = 1.0 V. In the macro's sleep the bitlines are not precharged; with WL low the
access devices are off, so the bitline level only sets their leakage.
The row `strike_tolerant_fail_sleep` counts single-node strikes on the nodes the fixed table
(spec/recovery_expected.csv) marks tolerant that do not recover. Qcrit per node at 1.0 V goes to
reports/strike_sleep.md, beside the 6T at the same supply (compared only).
"""
from __future__ import annotations

import argparse
import math
import time
from pathlib import Path

from . import netlist, ngspice, strike
from .bench_strike import load_expected, mismatches, tolerant_fails
from .cell_defs import STORAGE

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "strike_sleep"
REPORT = ROOT / "reports" / "strike_sleep.md"
RESULTS = ROOT / "build" / "results" / "strike_sleep.csv"
BENCH = "qccm12t/tb_strike_sleep"
V_SLEEP = 1.0
CORNERS = ["tt", "ss", "ff"]
CELLS = ["qccm12t", "sram6t"]


def sleep_corner(corner: str, vdd: float = V_SLEEP) -> str:
    """A corner with the process and temperature of `corner` and the retention supply.
    spec/corners.csv holds only tt27/ff85 at 1.0 V (the leakage rows); strike.deck reads the
    supply from ngspice.CORNERS, so the sleep corners are added there under their own names."""
    name = f"{corner}_ret"
    base = ngspice.CORNERS[corner]
    ngspice.CORNERS.setdefault(name, dict(base, corner=name, vdd=str(vdd)))
    return name


def run_matrix(net: dict, corners=CORNERS, cells=CELLS, work: Path = WORK / "matrix", jobs: int = 2) -> list[dict]:
    rows = strike.matrix(cells, [sleep_corner(c) for c in corners], ["bulk130"], net, work, parallel=jobs)
    for r in rows:
        r["corner"] = r["corner"].removesuffix("_ret")
    return rows


def run_qcrit(net: dict, corners=CORNERS, cells=CELLS, jobs: int = 2, rel: float = 0.01) -> list[dict]:
    q = strike.qcrit(cells, [sleep_corner(c) for c in corners], "bulk130", net, WORK / "qcrit",
                     rel=rel, parallel=jobs)
    for r in q:
        r["corner"] = r["corner"].removesuffix("_ret")
    return q


def weakest(q: list[dict], cell: str, corner: str) -> dict:
    return min((r for r in q if r["cell"] == cell and r["corner"] == corner), key=lambda r: r["qcrit_fC"])


def report(rows: list[dict], q: list[dict], bad: list[str], tf: dict, wall: dict) -> None:
    exp = load_expected()
    idx = {(r["cell"], r["pattern"], r["value"], r["corner"]): r["result"] for r in rows}
    ab = {"recovered": "R", "flipped": "F", "stuck": "S", "error": "E"}
    f = lambda x: "> 1000" if math.isinf(x) else f"{x:.1f}"
    L = [f"# Strike in sleep: QCCM12T at the {V_SLEEP:.1f} V retention supply", "",
         "Written by `python -m plaquad.bench_strike_sleep`. Bench: plaquad/strike.py (bulk130 shape,",
         f"tau_r/tau_f = {strike.SHAPES['bulk130'][0]*1e12:g}/{strike.SHAPES['bulk130'][1]*1e12:g} ps), WL low, "
         f"supply and bitlines at {V_SLEEP:.1f} V; process and temperature of tt (27 C), ss (125 C),",
         "ff (-40 C). R recovered, F flipped, S stuck. Expected = the fixed table of the awake cell.", "",
         f"Wall time: matrix {wall.get('matrix', 0):.0f} s, Qcrit {wall.get('qcrit', 0):.0f} s (2 ngspice processes).", "",
         "## Recovery matrix at 50 fC", "",
         "| pattern | value | " + " | ".join(CORNERS) + " | expected (awake table) |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for p in strike.patterns("qccm12t"):
        pat = "+".join(p)
        for v in (1, 0):
            L.append(f"| {pat} | {v} | " + " | ".join(ab.get(idx.get(("qccm12t", pat, v, c), ""), "-") for c in CORNERS)
                     + f" | {exp.get(('qccm12t', pat, v), '?')} |")
    L += ["", f"strike_tolerant_fail_sleep (tolerant single nodes not recovering): "
          + ", ".join(f"{c} {tf.get(c, 'n/a')}" for c in CORNERS), "",
          f"Differences from the awake table (pairs included, for information): {len(bad)}"] + [f"- {b}" for b in bad]
    L += ["", f"## Critical charge at {V_SLEEP:.1f} V (single node, fC; ladder search to 1 %)", "",
          "| cell | node | value | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    qi = {(r["cell"], r["node"], r["value"], r["corner"]): r["qcrit_fC"] for r in q}
    for cell in CELLS:
        for n in STORAGE[cell]:
            for v in (1, 0):
                if (cell, n, v, CORNERS[0]) in qi:
                    L.append(f"| {cell} | {n} | {v} | " + " | ".join(f(qi.get((cell, n, v, c), math.nan)) for c in CORNERS) + " |")
    L += ["", "## Weak node per corner at 1.0 V", "", "| cell | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for cell in CELLS:
        w = [weakest(q, cell, c) for c in CORNERS]
        L.append(f"| {cell} | " + " | ".join(f"{f(r['qcrit_fC'])} ({r['node']}={r['value']})" for r in w) + " |")
    REPORT.write_text("\n".join(L) + "\n")


def run(short: bool = False, jobs: int = 2, net: dict | None = None) -> dict:
    net = net or {c: netlist.cell_netlist(c) for c in CELLS}
    t = time.time()
    rows = run_matrix(net, jobs=jobs)
    wall = {"matrix": time.time() - t}
    exp = load_expected()
    bad = mismatches(rows, exp)
    tf = tolerant_fails(rows, exp)
    ngspice.write_results(RESULTS, [("strike_tolerant_fail_sleep", c, tf.get(c, math.nan), BENCH) for c in CORNERS])
    t = time.time()
    q = run_qcrit(net, ["tt"] if short else CORNERS, jobs=jobs, rel=0.05 if short else 0.01)
    wall["qcrit"] = time.time() - t
    if not short:
        report(rows, q, bad, tf, wall)
    return dict(rows=rows, qcrit=q, tolerant_fails=tf, mismatches=bad, wall=wall)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--short", action="store_true")
    a = ap.parse_args(argv)
    r = run(a.short, a.jobs)
    print("tolerant fails in sleep:", r["tolerant_fails"], "wall", r["wall"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
