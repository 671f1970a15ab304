"""Strike in sleep (issue 12 item 4): the recovery matrix and the critical charge of QCCM12T with
its supply at the 1.0 V retention level, at the process and temperature of tt, ss and ff.

Same bench as the awake strike (plaquad/benches/strike.py: double-exponential bulk130 current on every
node and node pair, both stored values, 50 fC; WL low, bitlines at the cell supply), only the
supply is VRET = 1.0 V. In the macro's sleep the bitlines are not precharged; with WL low the
access devices are off, so the bitline level only sets their leakage.
The row `strike_tolerant_fail_sleep` counts single-node strikes on the nodes the fixed table
(spec/recovery_expected.csv) marks tolerant that do not recover. Qcrit per node at 1.0 V goes to
reports/strike_sleep.md, beside the 6T at the same supply (compared only). Both run on the
schematic and on the extracted QCCM12T (Magic R+C), the row's sign-off view.
"""
from __future__ import annotations

import argparse
import math
import time
from pathlib import Path

from plaquad.flow import netlist
from plaquad.flow import ngspice
from plaquad.benches import strike
from plaquad.benches.bench_strike import load_expected, mismatches, tolerant_fails
from plaquad.defs.cell_defs import STORAGE
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
WORK = BUILD_ROOT / "strike_sleep"
REPORT = ROOT / "reports" / "strike_sleep.md"
RESULTS = BUILD_ROOT / "results" / "strike_sleep.csv"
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


def run_qcrit(net: dict, corners=CORNERS, cells=CELLS, jobs: int = 2, rel: float = 0.01,
              work: Path = WORK / "qcrit") -> list[dict]:
    q = strike.qcrit(cells, [sleep_corner(c) for c in corners], "bulk130", net, work,
                     rel=rel, parallel=jobs)
    for r in q:
        r["corner"] = r["corner"].removesuffix("_ret")
    return q


def weakest(q: list[dict], cell: str, corner: str) -> dict:
    # a missing (NaN) Qcrit sorts first: the weakest node is not known
    return min((r for r in q if r["cell"] == cell and r["corner"] == corner),
               key=lambda r: -math.inf if ri.nan(r["qcrit_fC"]) else r["qcrit_fC"])


def report(out: dict, path: Path = REPORT) -> Path:
    exp = load_expected()
    ab = {"recovered": "R", "flipped": "F", "stuck": "S", "error": "E"}
    f = lambda x: "> 1000" if not ri.nan(x) and math.isinf(x) else ri.fmt(x, "{:.1f}")
    views = [("@pex", "extracted"), ("sch", "schematic")]
    L = [f"# Strike in sleep: QCCM12T at the {V_SLEEP:.1f} V retention supply", "",
         "Written by `python -m plaquad.benches.bench_strike_sleep`. Bench: plaquad/benches/strike.py (bulk130 shape,",
         f"tau_r/tau_f = {strike.SHAPES['bulk130'][0]*1e12:g}/{strike.SHAPES['bulk130'][1]*1e12:g} ps), WL low, "
         f"supply and bitlines at {V_SLEEP:.1f} V; process and temperature of tt (27 C), ss (125 C),",
         "ff (-40 C). R recovered, F flipped, S stuck. Expected = the fixed table of the awake cell.",
         "The row is signed off on the extracted cell (Magic R+C), the schematic is supporting.", "",
         "Wall time (2 ngspice processes): " + "; ".join(
             f"{n} matrix {ri.fmt(out[v]['wall'].get('matrix'), '{:.0f}')} s, "
             f"Qcrit {ri.fmt(out[v]['wall'].get('qcrit'), '{:.0f}')} s" for v, n in views), "",
         "## Recovery matrix at 50 fC (extracted / schematic)", "",
         "| pattern | value | " + " | ".join(CORNERS) + " | expected (awake table) |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    idx = {(v, r["cell"], r["pattern"], r["value"], r["corner"]): r["result"] for v, _ in views for r in out[v]["rows"]}
    for p in strike.patterns("qccm12t"):
        pat = "+".join(p)
        for val in (1, 0):
            L.append(f"| {pat} | {val} | " + " | ".join(
                "/".join(ab.get(idx.get((v, "qccm12t", pat, val, c), ""), "-") for v, _ in views) for c in CORNERS)
                + f" | {exp.get(('qccm12t', pat, val), '?')} |")
    for v, n in views:
        tf, bad = out[v]["tolerant_fails"], out[v]["mismatches"]
        L += ["", f"{n}: strike_tolerant_fail_sleep = " + ", ".join(f"{c} {tf.get(c, 'n/a')}" for c in CORNERS)
              + f"; differences from the awake table (pairs included): {len(bad)}"] + [f"- {b}" for b in bad]
    L += ["", f"## Critical charge at {V_SLEEP:.1f} V (single node, fC; ladder search to 1 %)", "",
          "| view | cell | node | value | " + " | ".join(CORNERS) + " |", "|---|---|---|---|" + "---|" * len(CORNERS)]
    for v, n in views:
        qi = {(r["cell"], r["node"], r["value"], r["corner"]): r["qcrit_fC"] for r in out[v]["qcrit"]}
        for cell in CELLS:
            for node in STORAGE[cell]:
                for val in (1, 0):
                    if (cell, node, val, CORNERS[0]) in qi:
                        L.append(f"| {n} | {cell} | {node} | {val} | " +
                                 " | ".join(f(qi.get((cell, node, val, c), math.nan)) for c in CORNERS) + " |")
    L += ["", "## Weak node per corner at 1.0 V", "", "| view | cell | " + " | ".join(CORNERS) + " |",
          "|---|---|" + "---|" * len(CORNERS)]
    for v, n in views:
        for cell in CELLS:
            if any(r["cell"] == cell for r in out[v]["qcrit"]):
                w = [weakest(out[v]["qcrit"], cell, c) for c in CORNERS
                     if any(r["cell"] == cell and r["corner"] == c for r in out[v]["qcrit"])]
                L.append(f"| {n} | {cell} | " + " | ".join(f"{f(r['qcrit_fC'])} ({r['node']}={r['value']})" for r in w) + " |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan("\n".join(L) + "\n"))
    return path


REPORT_INPUT = "strike_sleep"


def write_reports(out: dict, folder: Path = REPORT.parent) -> list[Path]:
    """reports/strike_sleep.md from the saved results (report_input.json): view -> rows, Qcrit, ..."""
    return [report(out, folder / REPORT.name)]


def run(short: bool = False, jobs: int = 2, net: dict | None = None, out_dir: Path = REPORT.parent) -> dict:
    """Schematic (both cells) and the extracted QCCM12T (the row's sign-off view); the full form's
    report into out_dir (reports/)."""
    from plaquad.flow.layout_flow import pex_netlist
    net = net or {c: netlist.cell_netlist(c) for c in CELLS}
    pex = {"qccm12t": pex_netlist("qccm12t").resolve()}
    exp = load_expected()
    out, results = {}, []
    for view, nets, cells in (("", net, CELLS), ("@pex", pex, ["qccm12t"])):
        t = time.time()
        rows = run_matrix(nets, cells=cells, work=WORK / f"matrix{view}", jobs=jobs)
        wall = {"matrix": time.time() - t}
        tf = tolerant_fails(rows, exp)
        results += [("strike_tolerant_fail_sleep", c, tf.get(c, math.nan), BENCH + view) for c in CORNERS]
        t = time.time()
        q = run_qcrit(nets, ["tt"] if short else CORNERS, cells=cells, jobs=jobs, rel=0.05 if short else 0.01,
                      work=WORK / f"qcrit{view}")
        wall["qcrit"] = time.time() - t
        out[view or "sch"] = dict(rows=rows, qcrit=q, tolerant_fails=tf, mismatches=mismatches(rows, exp), wall=wall)
    ngspice.write_results(RESULTS, results)
    if not short:
        ri.save(REPORT_INPUT, "bench_strike_sleep", out, "python -m plaquad.benches.bench_strike_sleep")
        write_reports(out, out_dir)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--short", action="store_true")
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(REPORT.parent), help="report: the folder written")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
        return 0
    r = run(a.short, a.jobs)
    for v, x in r.items():
        print(v, "tolerant fails in sleep:", x["tolerant_fails"], "wall", x["wall"])
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
