"""Sense-amp input offset on the EXTRACTED sense amp: the sign-off bench of `sense_offset_3sigma`
(`senseamp/tb_offset@pex`).

Same deck as the schematic bench `senseamp/tb_offset` (blocks/senseamp/xschem/tb_offset.spice,
filled by bench_column.offset_deck: input common mode VDD - 0.1 V, per seed `setseed k` +
`mc_source` on the *_mm model section, 10-step bisection over +-100 mV), the DUT being the Magic
R+C extraction of blocks/senseamp/mag/senseamp.mag (`make pex BLOCK=senseamp`). Fixed seeds 1..40
at tt / ss / ff; row value |mean| + 3 sigma (mV). The schematic senseamp runs in the same decks
with the same seeds for the report (its gate row is written by bench_column, support).

    PYTHONPATH=. build/venv/bin/python -m plaquad.benches.bench_offset_pex [--short] [--jobs 2]

Full form: 40 seeds x (tt, ss, ff) extracted + the same on the schematic (6 decks, 2 at a time).
Short form (CI, tests/test_05_sense_offset_pex.py): 10 seeds, tt, extracted.
"""
from __future__ import annotations

import argparse
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.benches import bench_column as bc
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
WORK = BUILD_ROOT / "senseamp" / "bench_pex"
RESULTS = BUILD_ROOT / "results" / "offset_pex.csv"
REPORT = ROOT / "reports" / "sense_offset_pex.md"
HIST = ROOT / "reports" / "sense_offset_pex_hist.png"
BENCH = "senseamp/tb_offset@pex"
CORNERS = ["tt", "ss", "ff"]
SEEDS_FULL, SEEDS_SHORT = 40, 10
MAX_JOBS = 2            # ngspice processes at once (shared machine)


def _run(deck: Path) -> tuple[list[float], float]:
    t0 = time.time()
    out = ngspice.run(deck)
    return bc.offsets(out), time.time() - t0


def run(short: bool = False, jobs: int = 2, report: bool = True,
        schematic: bool | None = None) -> dict:
    t0 = time.time()
    seeds = SEEDS_SHORT if short else SEEDS_FULL
    corners = ["tt"] if short else CORNERS
    schematic = (not short) if schematic is None else schematic
    if WORK.exists():
        shutil.rmtree(WORK)
    views = {"pex": lf.pex_netlist("senseamp")}
    if schematic:
        views["sch"] = cell_netlist("senseamp")
    tasks = {}
    for v, net in views.items():
        for c in corners:
            tasks[(v, c)] = bc.offset_deck(WORK / f"{v}_{c}" / "tb.sp", bc.corner(c), seeds, net)
    keys = sorted(tasks, key=lambda k: (k[0] == "sch", k[1] != "ss"))    # the long extracted ss first
    with ThreadPoolExecutor(tool_run.jobs(min(jobs, MAX_JOBS))) as ex:
        outs = dict(zip(keys, ex.map(lambda k: _run(tasks[k]), keys)))
    res = {}
    for (v, c), (offs, dt) in outs.items():
        st = bc.offset_stats(offs) if offs else dict(n=0, row_mV=math.nan)
        res[(v, c)] = dict(offsets=offs, run_s=dt, **st)
    s = dict(res=res, seeds=seeds, corners=corners, short=short, wall_s=time.time() - t0)
    ngspice.write_results(RESULTS, rows(s))
    if report and not short:
        ri.save(REPORT_INPUT, "bench_offset_pex", s, "python -m plaquad.benches.bench_offset_pex")
        write_report(s)
    return s


REPORT_INPUT = "senseamp_offset_pex"


def write_reports(s: dict, out: Path) -> list[Path]:
    """reports/sense_offset_pex.md (+ histogram) from the saved results (report_input.json)."""
    return write_report(s, out)


def rows(s: dict) -> list[tuple]:
    out = []
    for c in s["corners"]:
        o = s["res"][("pex", c)]
        out.append(("sense_offset_3sigma", c, o["row_mV"] if o["n"] >= s["seeds"] else math.nan, BENCH, o["n"]))
    return out


# ---- report ----------------------------------------------------------------------------------
def _plot(s: dict, png: Path = HIST) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    from plaquad.flow.spec_check import load_spec, pick
    lim = pick({r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}["sense_offset_3sigma"]["lim"], "tt")
    fig, ax = plt.subplots(figsize=(7, 3.6))
    allv = [x * 1e3 for o in s["res"].values() for x in o.get("offsets", []) if not math.isnan(x)] + [-35.0, 35.0]
    bins = np.arange(2 * math.floor(min(allv) / 2) - 2, 2 * math.ceil(max(allv) / 2) + 4, 2.0)
    for (v, c), o in sorted(s["res"].items()):
        if v == "sch" and c != "tt":
            continue
        lab = {"pex": f"extracted {c}", "sch": f"schematic {c}"}[v]
        ax.hist([x * 1e3 for x in o.get("offsets", []) if not math.isnan(x)], bins=bins, histtype="step", lw=1.5, label=lab,
                ls="--" if v == "sch" else "-")
    ax.axvline(lim, color="k", ls=":", label=f"limit +-{lim:g} mV")
    ax.axvline(-lim, color="k", ls=":")
    ax.set_xlabel("sense-amp input offset (mV)")
    ax.set_ylabel("seeds")
    ax.set_title(f"StrongARM offset, {s['seeds']} fixed seeds per corner (*_mm), extracted senseamp")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)


def write_report(s: dict, out: Path = REPORT.parent) -> list[Path]:
    from plaquad.flow.spec_check import load_spec, pick
    lim = {c: pick({r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}["sense_offset_3sigma"]["lim"], c)
           for c in CORNERS}
    f = lambda x, p=1: "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{p}f}"
    L = ["# Sense-amp offset on the extracted sense amp (sign-off of `sense_offset_3sigma`)", "",
         "Written by `python -m plaquad.benches.bench_offset_pex` (the campaign's full form). Deck: "
         "`blocks/senseamp/xschem/tb_offset.spice` filled by `bench_column.offset_deck`, the same deck as the "
         "schematic bench; DUT = the Magic R+C extraction of `blocks/senseamp/mag/senseamp.mag` "
         "(`make pex BLOCK=senseamp`). Input common mode VDD - 0.1 V; per seed k = 1..N `setseed k` + "
         "`mc_source` (local mismatch, `*_mm` sections), a 10-step bisection of INP - INN over +-100 mV "
         "(0.2 mV), decision DOUT > DOUTB 2.1 ns after SE; KLU solver, only DOUT/DOUTB saved. "
         "Row value = |mean| + 3 sigma (a systematic offset counts). The schematic senseamp runs in "
         "the same decks with the same seeds (its gate row `senseamp/tb_offset` is written by "
         "bench_column and is shown as support).", "",
         f"| corner | extracted: abs(mean)+3 sigma mV | mean mV | sigma mV | max abs mV | seeds | limit mV | "
         f"schematic, same deck: abs(mean)+3 sigma mV | mean | sigma | ngspice s extracted / schematic |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in s["corners"]:
        o, h = s["res"][("pex", c)], s["res"].get(("sch", c), {})
        L.append(f"| {c} | **{f(o['row_mV'])}** | {f(o.get('mean_mV'), 2)} | {f(o.get('sigma_mV'), 2)} | "
                 f"{f(o.get('max_abs_mV'))} | {o['n']} | {lim[c]:g} | {f(h.get('row_mV'))} | "
                 f"{f(h.get('mean_mV'), 2)} | {f(h.get('sigma_mV'), 2)} | {f(o.get('run_s'), 0)} / "
                 f"{f(h.get('run_s'), 0)} |")
    L += ["", f"![offset histograms]({HIST.name})", "",
          f"Wall time of this run: {f(s.get('wall_s'), 0)} s ({len(s['res'])} decks, {MAX_JOBS} at a time, "
          "one thread each, on the shared 8-core machine)."]
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT.name).write_text(ri.no_nan("\n".join(L) + "\n"))
    _plot(s, out / HIST.name)
    return [out / REPORT.name, out / HIST.name]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(REPORT.parent), help="report: the folder written")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
        return 0
    s = run(short=a.short, jobs=a.jobs)
    for r in rows(s):
        print(*r)
    for k, o in sorted(s["res"].items()):
        print(k, f"{o['row_mV']:.2f} mV  n {o['n']}  {o['run_s']:.0f} s")
    print(f"wall {s['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
