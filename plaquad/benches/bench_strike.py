"""Strike campaign for the five cells: recovery matrix at 50 fC, critical charge, and the
spec row strike_tolerant_fail; the matrix is held against the table fixed by the hand
analysis (spec/recovery_expected.csv).
"""
from __future__ import annotations

import csv
import math
import time
from pathlib import Path

from plaquad.flow import netlist
from plaquad.flow import ngspice
from plaquad.benches import strike
from plaquad.benches import report_input as ri
from plaquad.defs.cell_defs import CELLS, STORAGE
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "reports"
EXPECTED = ROOT / "spec/recovery_expected.csv"
CORNERS = ["tt", "ss", "ff"]


def load_expected(path: Path = EXPECTED) -> dict:
    """(cell, pattern, value) -> 'recover' | 'upset' | 'any'; the table applies to every
    corner and to the bulk130 shape at 50 fC."""
    exp = {}
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            if r["expect"] not in ("recover", "upset", "any"):
                raise ValueError(f"{path}: bad expect '{r['expect']}'")
            exp[(r["cell"], r["pattern"], int(r["value"]))] = r["expect"]
    return exp


def mismatches(rows: list[dict], expected: dict, shape: str = "bulk130") -> list[str]:
    bad = []
    seen = set()
    for r in rows:
        if r["shape"] != shape:
            continue
        key = (r["cell"], r["pattern"], r["value"])
        seen.add(key)
        e = expected.get(key)
        if e is None:
            bad.append(f"{key}: not in expected table")
        elif e == "recover" and r["result"] != "recovered":
            bad.append(f"{r['corner']} {key}: expected recover, got {r['result']}")
        elif e == "upset" and r["result"] == "recovered":
            bad.append(f"{r['corner']} {key}: expected upset, got recovered")
        if r["result"] == "error":
            bad.append(f"{r['corner']} {key}: simulation error")
    cells = {r["cell"] for r in rows}
    for k in expected:
        if k[0] in cells and k not in seen:
            bad.append(f"{k}: expected case not simulated")
    return bad


def tolerant_fails(rows: list[dict], expected: dict, cell: str = "qccm12t") -> dict:
    """Per corner: single-node strikes on nodes the table marks tolerant that did not recover."""
    out = {}
    for r in rows:
        if r["cell"] != cell or r["shape"] != "bulk130" or "+" in r["pattern"]:
            continue
        out.setdefault(r["corner"], 0)
        if expected.get((cell, r["pattern"], r["value"])) == "recover" and r["result"] != "recovered":
            out[r["corner"]] += 1
    return out


def write_matrix_report(rows: list[dict], bad: list[str], wall: float, out: Path = REPORTS) -> None:
    out.mkdir(parents=True, exist_ok=True)
    keys = ["cell", "pattern", "value", "corner", "shape", "charge_fC", "result"]
    with open(out / "recovery_matrix.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=keys)
        w.writeheader()
        w.writerows(rows)
    abbrev = {"recovered": "R", "flipped": "F", "stuck": "S", "error": "E"}
    cols = [(c, s) for s in strike.SHAPES for c in CORNERS]
    lines = ["# Recovery matrix at 50 fC", "",
             "R recovered (all nodes within 15 % of their rail 7 ns after the strike), F flipped,",
             "S stuck (anything else). Columns: corner/shape; value = stored bit (Q-class nodes).",
             f"Shapes: bulk130 tau_r/tau_f = {strike.SHAPES['bulk130'][0]*1e12:g}/"
             f"{strike.SHAPES['bulk130'][1]*1e12:g} ps, paper = {strike.SHAPES['paper'][0]*1e12:g}/"
             f"{strike.SHAPES['paper'][1]*1e12:g} ps. Expected table: spec/recovery_expected.csv.", "",
             f"Campaign wall time (matrix, all cells, corners, shapes): {ri.fmt(wall, '{:.1f}')} s.", "",
             "| cell | pattern | value | " + " | ".join(f"{c}/{s}" for c, s in cols) + " | expected |",
             "|---|---|---|" + "---|" * len(cols) + "---|"]
    exp = load_expected()
    idx = {(r["cell"], r["pattern"], r["value"], r["corner"], r["shape"]): r["result"] for r in rows}
    for cell in CELLS:
        for p in strike.patterns(cell):
            pat = "+".join(p)
            for v in (1, 0):
                if (cell, pat, v, "tt", "bulk130") not in idx:
                    continue
                cells_ = [abbrev.get(idx.get((cell, pat, v, c, s), ""), "-") for c, s in cols]
                lines.append(f"| {cell} | {pat} | {v} | " + " | ".join(cells_) +
                             f" | {exp.get((cell, pat, v), '?')} |")
    lines += ["", f"Mismatches against the expected table: {len(bad)}"] + [f"- {b}" for b in bad]
    (out / "recovery_matrix.md").write_text(ri.no_nan("\n".join(lines) + "\n"))
    _heatmap(rows, cols, out)


def _heatmap(rows, cols, out: Path = REPORTS):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    code = {"recovered": 0, "stuck": 1, "flipped": 2, "error": 3}
    labels, data = [], []
    idx = {(r["cell"], r["pattern"], r["value"], r["corner"], r["shape"]): r["result"] for r in rows}
    for cell in ["sram6t", "qccm10t", "qccm12t", "dice"]:
        for p in strike.patterns(cell):
            for v in (1, 0):
                pat = "+".join(p)
                labels.append(f"{cell} {pat} ={v}")
                data.append([code.get(idx.get((cell, pat, v, c, s)), 3) for c, s in cols])
    a = np.array(data)
    fig, ax = plt.subplots(figsize=(4.5, 0.13 * len(labels) + 1))
    cmap = matplotlib.colors.ListedColormap(["#4caf50", "#ffb300", "#e53935", "#757575"])
    ax.imshow(a, aspect="auto", cmap=cmap, vmin=0, vmax=3)
    ax.set_yticks(range(len(labels)), labels, fontsize=5)
    ax.set_xticks(range(len(cols)), [f"{c}\n{s}" for c, s in cols], fontsize=6)
    ax.set_title("50 fC strikes: green recovered, amber stuck, red flipped", fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "recovery_matrix.png", dpi=110)
    plt.close(fig)


def write_qcrit_report(q: list[dict], wall: float, out: Path = REPORTS) -> None:
    out.mkdir(parents=True, exist_ok=True)
    keys = ["corner", "cell", "node", "value", "qcrit_fC", "bound_fC"]
    with open(out / "qcrit.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=keys)
        w.writeheader()
        w.writerows(q)
    fmt = lambda x: f"> {q[0]['bound_fC']:.0f}" if not ri.nan(x) and math.isinf(x) else ri.fmt(x, "{:.2f}")
    corners = sorted({r["corner"] for r in q}, key=CORNERS.index)
    lines = ["# Critical charge (single-node strike, bulk130 shape)", "",
             "Ladder search in log(Q) to 1 %; 'upset' = not recovered (flipped or stuck).",
             f"Upper bound {q[0]['bound_fC']:.0f} fC: a node surviving it is reported as '> bound'.",
             f"Wall time: {ri.fmt(wall, '{:.1f}')} s.", "",
             "| cell | node | value | " + " | ".join(f"Qcrit {c} (fC)" for c in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    idx = {(r["cell"], r["node"], r["value"], r["corner"]): r["qcrit_fC"] for r in q}
    for cell in CELLS:
        for n in STORAGE[cell]:
            for v in (1, 0):
                if (cell, n, v, corners[0]) in idx:
                    lines.append(f"| {cell} | {n} | {v} | " +
                                 " | ".join(fmt(idx.get((cell, n, v, c))) for c in corners) + " |")
    lines += ["", "## Weakest node per cell (the cell's Qcrit) beside the 6T", "",
              "| cell | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for cell in CELLS:
        vals = []
        for c in corners:
            qs = [(idx[(cell, n, v, c)], n, v) for n in STORAGE[cell] for v in (1, 0)
                  if (cell, n, v, c) in idx and not ri.nan(idx[(cell, n, v, c)])]
            if qs:
                m = min(qs)
                vals.append(f"{fmt(m[0])} ({m[1]}={m[2]})")
        if vals:
            lines.append(f"| {cell} | " + " | ".join(vals) + " |")
    (out / "qcrit.md").write_text(ri.no_nan("\n".join(lines) + "\n"))


def write_pex_report(rows: list[dict], bad: list[str], q: list[dict], out: Path = REPORTS) -> None:
    idx = {(r["pattern"], r["value"], r["corner"]): r["result"] for r in rows}
    qi = {(r["node"], r["value"], r["corner"]): r["qcrit_fC"] for r in q}
    f = lambda x: "> 1000" if not ri.nan(x) and math.isinf(x) else ri.fmt(x, "{:.1f}")
    lines = ["# QCCM12T strike matrix and Qcrit on the extracted cell (Magic R+C)", "",
             "Same bench as reports/recovery_matrix.md (bulk130 shape, 50 fC), DUT = the PEX netlist.", "",
             "| pattern | value | tt | ss | ff | expected |", "|---|---|---|---|---|---|"]
    exp = load_expected()
    for p in strike.patterns("qccm12t"):
        pat = "+".join(p)
        for v in (1, 0):
            lines.append(f"| {pat} | {v} | " + " | ".join(idx.get((pat, v, c), "-") for c in CORNERS) +
                         f" | {exp.get(('qccm12t', pat, v))} |")
    lines += ["", f"Mismatches against the fixed table: {len(bad)}"] + [f"- {b}" for b in bad]
    lines += ["", "| node | value | Qcrit tt (fC) | ss | ff |", "|---|---|---|---|---|"]
    for n in STORAGE["qccm12t"]:
        for v in (1, 0):
            lines.append(f"| {n} | {v} | " + " | ".join(f(qi[(n, v, c)]) for c in CORNERS if (n, v, c) in qi) + " |")
    out.mkdir(parents=True, exist_ok=True)
    (out / "recovery_matrix_pex.md").write_text(ri.no_nan("\n".join(lines) + "\n"))


REPORT_INPUT = "strike"


def write_reports(inp: dict, out: Path = REPORTS) -> list[Path]:
    """The three reports from the saved results (report_input.json): matrix, Qcrit, extracted cell."""
    write_matrix_report(inp["rows"], inp["mismatches"], inp["wall_matrix"], out)
    write_qcrit_report(inp["qcrit"], inp["wall_qcrit"], out)
    write_pex_report(inp["rows_pex"], inp["mismatches_pex"], inp["qcrit_pex"], out)
    return [out / n for n in ("recovery_matrix.md", "recovery_matrix.csv", "qcrit.md", "qcrit.csv",
                              "recovery_matrix_pex.md")]


def run(short: bool = False, jobs: int = 8, net: dict | None = None, out: Path = REPORTS) -> dict:
    work = BUILD_ROOT / "strike"
    net = net or {c: netlist.cell_netlist(c) for c in CELLS}
    t = time.time()
    rows = strike.matrix(list(CELLS), CORNERS, list(strike.SHAPES), net, work / "matrix", parallel=jobs)
    wall_m = time.time() - t
    exp = load_expected()
    bad = mismatches(rows, exp)
    t = time.time()
    q = strike.qcrit(list(CELLS), ["tt"] if short else CORNERS, "bulk130", net, work / "qcrit",
                     rel=0.05 if short else 0.01, parallel=jobs)
    wall_q = time.time() - t
    tf = tolerant_fails(rows, exp)
    results = [("strike_tolerant_fail", c, tf.get(c, math.nan), "qccm12t/tb_strike") for c in CORNERS]
    # the same matrix and Qcrit on the extracted QCCM12T (Release 1b): R and C of the layout
    from plaquad.flow import layout_flow
    pex = {"qccm12t": layout_flow.pex_netlist("qccm12t").resolve()}
    rows_x = strike.matrix(["qccm12t"], CORNERS, ["bulk130"], pex, work / "matrix_pex", parallel=jobs)
    bad_x = mismatches(rows_x, exp)
    q_x = strike.qcrit(["qccm12t"], CORNERS, "bulk130", pex, work / "qcrit_pex",
                       rel=0.05 if short else 0.01, parallel=jobs)
    tfx = tolerant_fails(rows_x, exp)
    results += [("strike_tolerant_fail", c, tfx.get(c, math.nan), "qccm12t/tb_strike@pex") for c in CORNERS]
    ngspice.write_results(BUILD_ROOT / "results/strike.csv", results)
    inp = dict(rows=rows, mismatches=bad, wall_matrix=wall_m, qcrit=q, wall_qcrit=wall_q,
               rows_pex=rows_x, mismatches_pex=bad_x, qcrit_pex=q_x)
    ri.save(REPORT_INPUT, "bench_strike", inp, f"python -m plaquad.benches.bench_strike{' --short' if short else ''}")
    # the short (CI) form never replaces the committed reports: it writes them beside its runs
    write_reports(inp, work / "reports" if short and out == REPORTS else out)
    bad += [f"pex: {b}" for b in bad_x]
    print(f"strike: matrix {wall_m:.1f} s, qcrit {wall_q:.1f} s, mismatches {len(bad)}")
    return dict(rows=rows, mismatches=bad, qcrit=q, wall=(wall_m, wall_q))


def main(argv=None) -> int:
    import sys
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:
        return ri.cli(argv[1:], REPORT_INPUT, "bench_strike", write_reports)
    run(short="--short" in argv)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
