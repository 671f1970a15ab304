"""Shmoo: the minimum clock period of the whole schematic macro over VDD x process corner.

Each point is a process corner at its spec temperature (spec/corners.csv: tt 27 C, ss 125 C,
ff -40 C) at one of three supplies (1.62 / 1.80 / 1.98 V). The device under test is the macro
bench of plaquad/benches/bench_macro.py as it stands: the xschem netlist of blocks/plaquad/xschem/plaquad.sch
with the bench wire load, shared size-class models, the initial state from a cached operating
point (one per corner and supply). Only the clock period changes.

Pattern (10 cycles, CLK high half the period, inputs 1 ns before each rise as in bench_macro):
write the four corner words (checkerboard: every bit of every word flips), read them back starting
with the word just written (read right after a full-swing write on the same bitlines), then write
one word again and read it (write after read, read after write, same column). A period PASSES
when bench_macro.measure() finds no error: every read right on the DOUT pins 50 ps before the
next CLK rise with every SA valid, every written cell's four nodes at 90 % of their new rail
inside the cycle, no other word line above 20 % of VDD, no SE in a write, every saved cell right
at the end.

Search per point: the bench's 6 ns period first (must pass; else 8 ns), then bisection towards
P_LO on a 10 ps grid down to a bracket of RES. Bisection assumes that pass/fail is monotonic in
the period, which it is not exactly near the edge (tt 1.80 V: 2.15 ns passed between failures at
2.13 and 2.16 ns): so the periods VERIFY above the bracket's passing end are simulated too, and a
failure there restarts the bisection above it. The figure is the smallest period from which every
simulated longer period passed; every simulated period is kept and plotted.

Starting state (START = 'op'): the deck's initial values (bench_macro.init_state: the cached DC
seed for the periphery, the array contents, the output latches, the control at idle) are held as
.ic in a DC operating point that ngspice solves before the transient, instead of `tran ... uic`.
With uic ngspice starts every node the deck does not name at 0 V, and .ic cannot name the 12,546
BSIM4 body-network nodes (#body/#dbody/#sbody: rbodymod=1 in the kit's models): every pfet's body
started up to VDD below its n-well, charged within 0.1 ps and kicked the pfet-driven nodes through
their junction capacitance up to 0.8 V above VDD (at tt 1.62 V the header's SLB 2.41 V, the pgate's
WLNG 2.03 V, at 0.1 ps). At tt 1.62 V 27 C the Newton iteration on the body of the header's XMP_S1
then failed step after step (one accepted point had it at -281 V): 151 accepted points, 7,272
iterations and 75 s of ngspice took the run from 0.1000 to 0.1009 ps, hence the 30-50 min spent
in the first 2 ns; at tt 1.80 V the same start reached 2 ns in 67 points (301 iterations, 3 s).
Held in an operating point the body nodes start at their bias, nothing is kicked, and tt 1.62 V
reaches 2 ns in 43 points. At the first CLK rise (tt 1.80 V) the two starts differ only in the
middle node of four output latches' pfet stacks, which a pfet discharges towards Q = 0 in
subthreshold (0.63 V from uic, which first kicked it to 1.89 V, against 0.54 V); every other node
is within 0.3 mV. start_check(): the committed bracket periods of tt 1.80 V,
ff 1.98 V and ss 1.62 V, and of tt 1.62 V (uic 28 min a run, op 1-2 min), from both starts give
the same pass/fail and CLK->DOUT within 4 ps (reports/macro_shmoo_start.csv, shown in
reports/macro_shmoo.md). Cost: the operating point takes
~10 s at tt; at ff 1.98 V -40 C it falls back to gmin stepping, 1.5-4.5 min on the loaded machine
(.nodeset instead of .ic was no faster there).

Outputs: reports/macro_shmoo.png (pass/fail of every simulated period over VDD, one panel per
corner, the minimum marked), reports/macro_shmoo.md, reports/macro_shmoo.csv (the figures and
every trial). Short form (CI): one point (tt, 1.80 V), two runs: the committed minimum period
must pass and the committed failing period just below it must fail.

The extracted macro is NOT used here: it fails at ss at the 6 ns cycle (control timing, on the
open list); this shmoo is the schematic macro's and says so.
"""
from __future__ import annotations

import csv
import math
import re
import threading
import time
from contextlib import contextmanager
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "shmoo"
REPORT = ROOT / "reports" / "macro_shmoo.md"
PNG = ROOT / "reports" / "macro_shmoo.png"
CSV = ROOT / "reports" / "macro_shmoo.csv"
START_CSV = ROOT / "reports" / "macro_shmoo_start.csv"   # start_check(): the same periods from both starts

PROCESS = ("tt", "ss", "ff")
VDDS = (1.62, 1.80, 1.98)
P_START = 6.0e-9        # the bench's cycle: every corner passes there at its nominal supply
P_MAX = 8.0e-9          # tried when P_START fails
P_LO = 1.5e-9           # lower end of the search (assumed failing; simulated if the search reaches it)
RES = 0.05e-9           # bracket width at which the bisection stops
GRID = 10e-12           # periods are rounded to this grid (decks and stamps stay reusable)
VERIFY = (0.05e-9, 0.1e-9, 0.2e-9, 0.4e-9)   # above the bisection's minimum, also simulated (monotonicity)
SHORT_POINT = ("tt", 1.80)
# start_check(): one point per process, and tt 1.62 V (its two uic runs take ~28 min each: the crawl)
START_CHECK_POINTS = (("tt", 1.62), ("tt", 1.80), ("ff", 1.98), ("ss", 1.62))
START = "op"     # the deck's initial state held in a DC operating point first (docstring: why not uic)
# points this shmoo does not simulate, each with the open item (spec/open_items.csv) that says why
UNRESOLVED: dict = {}


def unlisted_left_out(unresolved: dict | None = None) -> list[str]:
    """Open-item ids of left-out points that spec/open_items.csv does not hold (must be empty)."""
    from plaquad.flow.spec_check import load_open
    listed = {it["id"] for it in load_open()}
    return sorted(set((UNRESOLVED if unresolved is None else unresolved).values()) - listed)


def point_corner(process: str, vdd: float) -> str:
    """A corner name bench_macro understands for (process, vdd): registered in ngspice.CORNERS
    (this process only) with the process's model and spec temperature and the given supply, so
    deck heads, measurement thresholds and the cached operating point all follow the supply."""
    base = ngspice.CORNERS[process]
    if abs(float(base["vdd"]) - vdd) < 1e-9:
        return process
    name = f"{process}_{int(round(vdd * 100))}"
    ngspice.CORNERS.setdefault(name, dict(corner=name, model=base["model"], vdd=f"{vdd:g}", temp=base["temp"]))
    return name


def ops() -> list[dict]:
    W = [(0, 0), (0, 1), (15, 0), (15, 1)]
    out = [dict(op="w", row=r, a4=c, data=bm.pattern_data("ckb", r, c)) for r, c in W]
    # first read: the word written last (its bitline pair was just swung fully); DOUT toggles on every read
    out += [dict(op="r", row=r, a4=c) for r, c in ((15, 1), (15, 0), (0, 0), (0, 1))]
    out += [dict(op="w", row=0, a4=1, data=bm.pattern_data("ckb", 0, 0)), dict(op="r", row=0, a4=1)]
    return out


def _dout0(o: list[dict]) -> list[int]:
    first = next(x for x in o if x["op"] == "r")
    return [1 - (bm.pattern_data("ckb", first["row"], first["a4"]) >> b & 1) for b in range(bm.NB)]


# bench_macro takes every corner's clock period from bench_macro.period(), which returns
# PERIOD_OVERRIDE when set (as bench_macro_pex does for its diagnostic runs): deck writing and
# measuring set it under one lock; simulations run outside it. (Setting bm.T_CYC, as this module
# did before period() existed, silently simulated every trial at the corner's own 6 / 8 ns: the
# CI check of the committed failing period caught it.)
_LOCK = threading.Lock()


@contextmanager
def _period(p: float):
    with _LOCK:
        old = bm.PERIOD_OVERRIDE
        bm.PERIOD_OVERRIDE = p
        try:
            yield
        finally:
            bm.PERIOD_OVERRIDE = old


def _grid(p: float) -> float:
    return round(p / GRID) * GRID


def trial(corner: str, lib: Path, p: float, tag: str = "good", start: str | None = None) -> dict:
    """Simulate the pattern at period p; pass = bench_macro.measure() found no error.
    start: bench_macro.deck's start ('op' or 'uic'); None = START."""
    o = ops()
    mem0 = bm.initial_memory(o)
    cells = sorted({bm.cell_of(x["row"], x["a4"], b) for x in o for b in range(bm.NB)})
    d = BUILD / tag / corner / f"p{round(p * 1e12):05d}" / "tb_shmoo.sp"
    with _period(p):
        bm.deck(corner, lib, d, o, mem0, save_cells=cells, dout0=_dout0(o), start=start or START)
    t = time.time()
    stamp = d.parent / "sim_s.txt"
    dig = bm._digest(d)
    if stamp.exists() and stamp.read_text().split()[1] == dig and (d.parent / "tb_shmoo.raw").exists():
        sim_s = float(stamp.read_text().split()[0])      # this exact deck ran already: measure only
    else:
        bm.simulate(d)             # SimFailed on a failed run; drops the stamp first
        sim_s = time.time() - t
        stamp.write_text(f"{sim_s:.1f} {dig}\n")
    with _period(p):
        r = bm.measure(d.parent / "tb_shmoo.raw", corner, o, mem0)
    return dict(period=p, ok=r["ok"], errors=r["errors"], read_access=r["read_access"],
                write_time=r["write_time"], bl_swing=r["bl_swing"], clk_dout=r["clk_dout"], sim_s=sim_s,
                start=start or START)


def search(process: str, vdd: float, lib: Path) -> dict:
    corner = point_corner(process, vdd)
    if (process, vdd) in UNRESOLVED:
        return dict(process=process, vdd=vdd, corner=corner, min_period=math.nan, fail_below=math.nan,
                    bound=f"not run: open item {UNRESOLVED[(process, vdd)]}", trials=[])
    bm.seed_op(corner, lib)
    trials, seen = [], {}

    def tr(p):
        p = _grid(p)
        if p not in seen:
            x = trial(corner, lib, p)
            trials.append(x)
            seen[p] = x["ok"]
        return seen[p]
    hi = None
    for p in (P_START, P_MAX):
        if tr(p):
            hi = _grid(p)
            break
    if hi is None:
        return dict(process=process, vdd=vdd, corner=corner, min_period=math.nan, fail_below=math.nan,
                    bound=f"> {P_MAX * 1e9:g} ns", trials=trials)
    lo = P_LO if hi == _grid(P_START) else _grid(P_START)
    bound = ""
    while True:
        while hi - lo > RES + 1e-15:
            mid = _grid((hi + lo) / 2)
            if tr(mid):
                hi = mid
            else:
                lo = mid
        if lo == _grid(P_LO) and _grid(P_LO) not in seen and tr(P_LO):   # bottom of the range reached
            hi, bound = _grid(P_LO), f"<= {P_LO * 1e9:g} ns (range end)"
        # bisection assumes pass/fail is monotonic in the period: periods just above the minimum are
        # simulated too; a failure there moves the bracket above it and the search goes on
        bad = [q for q in (hi + d for d in VERIFY) if not tr(q)]
        if not bad:
            break
        lo = _grid(max(bad))
        hi = min(q for q, ok in seen.items() if ok and q > lo)
    fails = [q for q, ok in seen.items() if not ok and q < hi]
    return dict(process=process, vdd=vdd, corner=corner, min_period=hi,
                fail_below=max(fails) if fails else math.nan, bound=bound, trials=trials)


# ---- outputs ------------------------------------------------------------------------------------
def write_csv(points: list[dict], path: Path = CSV) -> None:
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["process", "temp_C", "vdd", "period_ns", "pass", "read_access_ns", "write_time_ns",
                    "bl_swing_mV", "clk_dout_ns", "first_error", "sim_s", "min_period_ns", "start"])
        for pt in points:
            for x in sorted(pt["trials"], key=lambda x: x["period"]):
                f = lambda v, s, n: "" if v is None or (isinstance(v, float) and math.isnan(v)) else round(v * s, n)
                w.writerow([pt["process"], ngspice.CORNERS[pt["process"]]["temp"], f"{pt['vdd']:.2f}",
                            f"{x['period'] * 1e9:.2f}", int(x["ok"]), f(x["read_access"], 1e9, 4),
                            f(x["write_time"], 1e9, 4), f(x["bl_swing"], 1e3, 1), f(x["clk_dout"], 1e9, 4),
                            (x["errors"][0] if x["errors"] else "")[:120], f"{x['sim_s']:.0f}",
                            "" if math.isnan(pt["min_period"]) else f"{pt['min_period'] * 1e9:.2f}", x["start"]])


def load_csv(path: Path = CSV) -> dict:
    """(process, vdd) -> dict(min_period_ns (nan if none), trials [(period_ns, pass)], temp_C)."""
    out = {}
    if not path.exists():
        return out
    for r in csv.DictReader(open(path, newline="")):
        k = (r["process"], float(r["vdd"]))
        e = out.setdefault(k, dict(min_period_ns=float(r["min_period_ns"]) if r["min_period_ns"] else math.nan,
                                   trials=[], temp_C=r["temp_C"]))
        e["trials"].append((float(r["period_ns"]), r["pass"] == "1", r))
    return out


def plot(points: dict, path: Path = PNG) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, len(PROCESS), figsize=(10, 3.6), sharey=True)
    for ax, pr in zip(axs, PROCESS):
        mins = []
        for v in VDDS:
            e = points.get((pr, v))
            if not e:
                continue
            for p, ok, _ in e["trials"]:
                ax.plot(v, p, "o" if ok else "x", color="tab:green" if ok else "tab:red", ms=6)
            mins.append((v, e["min_period_ns"]))
        ok_m = [(v, m) for v, m in mins if not math.isnan(m)]
        if ok_m:
            ax.plot(*zip(*ok_m), "-", color="k", lw=1.2)
            for v, m in ok_m:
                ax.annotate(f"{m:.2f}", (v, m), textcoords="offset points", xytext=(6, -10), fontsize=8)
        nom = float(ngspice.CORNERS[pr]["vdd"])       # the spec corner's own supply
        for v, m in ok_m:
            if abs(v - nom) < 1e-6:
                ax.plot(v, m, "o", ms=13, mfc="none", mec="k", lw=1)
        ax.axhline(bm.T_CYC * 1e9, color="grey", ls="--", lw=0.8)
        temp = ngspice.CORNERS[pr]["temp"]
        ax.set_title(f"{pr}, {temp} C")
        ax.set_xlabel("VDD (V)")
        ax.set_xticks(VDDS)
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("clock period (ns)")
    axs[0].plot([], [], "o", color="tab:green", label="pass")
    axs[0].plot([], [], "x", color="tab:red", label="fail")
    axs[0].plot([], [], "-", color="k", label="minimum period")
    axs[0].plot([], [], "o", ms=10, mfc="none", mec="k", label="spec corner (its VDD)")
    axs[0].plot([], [], "--", color="grey", lw=0.8, label="bench cycle 6 ns")
    axs[0].legend(fontsize=7, loc="center right")
    fig.suptitle("Plaquad minimum clock period (write/read corner words), SCHEMATIC macro + bench wire load; "
                 "the extracted macro fails at ss at 6 ns (open list)", fontsize=8.5)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def failure_summary(points: dict) -> str:
    """What failed at the failing periods (first error of each), and which cycles of the pattern."""
    kinds = {"a read wrong or not resolved": ": read ", "a write incomplete": "did not flip",
             "an unselected WL up": "unselected WL", "SE in a write": "SE fired", "a cell wrong at the end": "saved cells"}
    errs = [r["first_error"] for e in points.values() for _, ok, r in e["trials"] if not ok]
    count = {k: sum(1 for x in errs if pat in x) for k, pat in kinds.items()}
    out = (f"First error of the {len(errs)} failing periods: " + ", ".join(f"{n} {k}" for k, n in count.items() if n)
           + (f", {len(errs) - sum(count.values())} other" if len(errs) > sum(count.values()) else "") + ".")
    o = ops()
    cyc = {}
    for x in errs:
        m = re.match(r"cycle (\d+): read", x)
        if m:
            cyc[int(m.group(1))] = cyc.get(int(m.group(1)), 0) + 1
    if cyc:
        out += (" The wrong reads by cycle of the pattern: " + ", ".join(
            f"cycle {k} ({'read right after a write' if k and o[k - 1]['op'] == 'w' else 'read after a read'}): {n}"
            for k, n in sorted(cyc.items())) + ".")
    return out


def write_report(points: dict, wall: float, jobs: int, path: Path = REPORT, start_rows: list | None = None) -> None:
    L = ["# Shmoo: minimum clock period of the macro over VDD and corner", "",
         "Written by `python -m plaquad.benches.bench_shmoo` (plaquad/benches/bench_shmoo.py; method in its docstring). "
         "Device: the **schematic** macro (xschem netlist of blocks/plaquad/xschem/plaquad.sch + the bench "
         "wire load of plaquad/benches/bench_macro.py, shared size-class models). The extracted macro fails at ss at "
         "the 6 ns cycle (control timing, on the open list: reports/macro_pex.md), so these periods are not "
         "the extracted macro's.", "",
         f"Pattern: write the four corner words (checkerboard, every bit flips), read them back (first the "
         f"word just written), write one word again and read it; 10 cycles, CLK high half the period, inputs "
         f"1 ns before each rise. Pass = every read right on DOUT 50 ps before the next rise, every write "
         f"complete (4 nodes at 90 %) inside its cycle, no stray WL or SE. Bisection to {RES * 1e9:g} ns on a "
         f"{GRID * 1e12:g} ps grid, then the periods " + ", ".join(f"+{d * 1e9:g}" for d in VERIFY) +
         " ns above the minimum simulated too (pass/fail is not exactly monotonic at the edge); the minimum is "
         "the smallest period from which every simulated longer period passed.", "",
         start_note(points), "",
         "![shmoo](macro_shmoo.png)", "",
         "## Minimum period (ns)", "",
         "| process (temperature) | " + " | ".join(f"VDD {v:.2f} V" for v in VDDS) + " |",
         "|---|" + "---|" * len(VDDS)]
    for pr in PROCESS:
        cells = []
        for v in VDDS:
            e = points.get((pr, v))
            if not e:
                cells.append(f"not run (open item {UNRESOLVED[(pr, v)]})" if (pr, v) in UNRESOLVED else "not run")
                continue
            m = e["min_period_ns"]
            fails = [p for p, ok, _ in e["trials"] if not ok and (math.isnan(m) or p < m)]
            cells.append("fails at 8 ns" if math.isnan(m) else
                         f"**{m:.2f}**" + (f" (fails {max(fails):.2f})" if fails else " (range end)"))
        L.append(f"| {pr} ({ngspice.CORNERS[pr]['temp']} C) | " + " | ".join(cells) + " |")
    L += ["", failure_summary(points)]
    sec = start_section(rows=start_rows, table=points)
    L += [""] + sec if sec else []
    L += ["", "## Every simulated period", "",
          "| process | VDD | period ns | result | read access ns | write ns | swing mV | CLK->DOUT ns | first error | ngspice s |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for pr in PROCESS:
        for v in VDDS:
            for p, ok, r in sorted((points.get((pr, v)) or {}).get("trials", []), key=lambda x: x[0]):
                L.append(f"| {pr} | {v:.2f} | {p:.2f} | {'pass' if ok else 'FAIL'} | {r['read_access_ns'] or '-'} | "
                         f"{r['write_time_ns'] or '-'} | {r['bl_swing_mV'] or '-'} | {r['clk_dout_ns'] or '-'} | "
                         f"{r['first_error'] or '-'} | {r['sim_s']} |")
    nsim = sum(float(r["sim_s"]) for e in points.values() for _, _, r in e["trials"])
    L += ["", f"{sum(len(e['trials']) for e in points.values())} simulated periods, {nsim / 60:.0f} ngspice-min "
          f"in all (the last column). Wall time of the run that wrote this: "
          f"{'-' if wall is None or math.isnan(wall) else f'{wall / 60:.1f}'} min with {jobs} "
          "ngspice processes on the shared 8-core machine (a deck already simulated on the same netlist is "
          "re-measured, not re-run).", ""]
    path.write_text(ri.no_nan("\n".join(L)))


def committed_bracket(process: str, vdd: float) -> tuple[float, float]:
    """(minimum period, the largest period below it that failed) of the committed shmoo."""
    e = load_csv().get((process, vdd))
    if not e or math.isnan(e["min_period_ns"]):
        raise RuntimeError(f"reports/macro_shmoo.csv has no minimum period for {process} {vdd} V")
    m = e["min_period_ns"]
    fails = [p for p, ok, _ in e["trials"] if not ok and p < m]
    if not fails:
        raise RuntimeError(f"reports/macro_shmoo.csv has no failing period below {m} ns at {process} {vdd} V")
    return m * 1e-9, max(fails) * 1e-9


def short_check(jobs: int = 2) -> dict:
    """CI: at SHORT_POINT the committed minimum period passes and the committed failing period
    just below it fails again (the same decks: a changed circuit moves them)."""
    from concurrent.futures import ThreadPoolExecutor
    pr, v = SHORT_POINT
    lib = bm.library(None)
    bm.GOOD_LIB = lib
    corner = point_corner(pr, v)
    bm.seed_op(corner, lib)
    pmin, pfail = committed_bracket(pr, v)
    with ThreadPoolExecutor(max_workers=tool_run.jobs(min(2, jobs))) as ex:
        at_min, below = ex.map(lambda p: trial(corner, lib, _grid(p)), (pmin, pfail))
    return dict(process=pr, vdd=v, min_period=pmin, fail_period=pfail, at_min=at_min, below=below)


def start_check(points=START_CHECK_POINTS, jobs: int = 2, path: Path = START_CSV) -> list[dict]:
    """The committed bracket of each point (its minimum period and the failing period below it)
    simulated from both starting states, 'uic' (how the committed shmoo was run at first)
    and 'op' (START): same pass/fail and figures within the run-to-run jitter, or the start moved
    a figure. Written to reports/macro_shmoo_start.csv; write_report() shows it."""
    from concurrent.futures import ThreadPoolExecutor
    lib = bm.library(None)
    bm.GOOD_LIB = lib
    todo = []
    for pr, v in points:
        corner = point_corner(pr, v)
        bm.seed_op(corner, lib)
        for p in committed_bracket(pr, v):
            todo += [(pr, v, corner, _grid(p), st) for st in ("uic", "op")]

    def one(j):
        pr, v, corner, p, st = j
        return dict(trial(corner, lib, p, tag=f"start_{st}", start=st), process=pr, vdd=v)
    with ThreadPoolExecutor(max_workers=tool_run.jobs(min(2, jobs))) as ex:
        res = list(ex.map(one, todo))
    f = lambda v, sc, n: "" if v is None or (isinstance(v, float) and math.isnan(v)) else round(v * sc, n)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["process", "vdd", "period_ns", "start", "pass", "read_access_ns", "write_time_ns",
                    "bl_swing_mV", "clk_dout_ns", "first_error", "sim_s"])
        for x in res:
            w.writerow([x["process"], f"{x['vdd']:.2f}", f"{x['period'] * 1e9:.2f}", x["start"], int(x["ok"]),
                        f(x["read_access"], 1e9, 4), f(x["write_time"], 1e9, 4), f(x["bl_swing"], 1e3, 1),
                        f(x["clk_dout"], 1e9, 4), (x["errors"][0] if x["errors"] else "")[:120], f"{x['sim_s']:.0f}"])
    return res


def start_note(points: dict) -> str:
    """Which starting state each point's trials were simulated from (the csv's start column)."""
    by = {}
    for (pr, v), e in sorted(points.items(), key=lambda kv: (PROCESS.index(kv[0][0]), kv[0][1])):
        for st in sorted({r.get("start") or "uic" for _, _, r in e["trials"]}):
            by.setdefault(st, []).append(f"{pr} {v:.2f} V")
    txt = {"op": "the deck's initial state held in a DC operating point (bench START = 'op')",
           "uic": "`tran ... uic` (the bench's first form)"}
    return ("Starting state of the trials: " + "; ".join(f"{txt.get(st, st)}: {', '.join(pts)}" for st, pts in by.items())
            + ". Why the start changed and what it moves: 'Starting state' below.")


def start_section(path: Path = START_CSV, rows: list | None = None, table: dict | None = None) -> list[str]:
    """Report lines: the start_check() table (op against uic at the same period), if it was run
    (rows: its CSV rows; table: load_csv() of the shmoo they are compared with)."""
    if rows is None:
        if not path.exists():
            return []
        rows = list(csv.DictReader(open(path, newline="")))
    if not rows:
        return []
    by = {(r["process"], r["vdd"], r["period_ns"], r["start"]): r for r in rows}
    L = ["## Starting state", "",
         "The bench starts every trial from the deck's initial state held in a DC operating point (`START = 'op'`; "
         "the docstring says why `tran ... uic` crawled at tt 1.62 V: the BSIM4 body nodes, which `.ic` cannot "
         "name, started at 0 V). The committed bracket of one point per process, and of tt 1.62 V, simulated from both starts "
         "(`python -m plaquad.benches.bench_shmoo --start-check`, reports/macro_shmoo_start.csv); "
         "differences op - uic:", "",
         "| process | VDD | period ns | pass uic / op | read access ps | write ps | swing mV | CLK->DOUT ps | ngspice s uic / op |",
         "|---|---|---|---|---|---|---|---|---|"]
    d = lambda a, b, sc: "-" if not a or not b else f"{(float(b) - float(a)) * sc:+.1f}"
    for (pr, v, per, st), r in by.items():
        if st != "uic" or (pr, v, per, "op") not in by:
            continue
        o = by[(pr, v, per, "op")]
        L.append(f"| {pr} | {v} | {per} | {'pass' if r['pass'] == '1' else 'FAIL'} / {'pass' if o['pass'] == '1' else 'FAIL'} | "
                 f"{d(r['read_access_ns'], o['read_access_ns'], 1e3)} | {d(r['write_time_ns'], o['write_time_ns'], 1e3)} | "
                 f"{d(r['bl_swing_mV'], o['bl_swing_mV'], 1)} | {d(r['clk_dout_ns'], o['clk_dout_ns'], 1e3)} | "
                 f"{r['sim_s']} / {o['sim_s']} |")
    # the uic runs against the committed rows of the same periods that were run with uic too
    com = {(k[0], f"{k[1]:.2f}", f"{per:.2f}"): r for k, e in (load_csv() if table is None else table).items()
           for per, _, r in e["trials"]
           if (r.get("start") or "uic") == "uic"}
    keys = ("pass", "read_access_ns", "write_time_ns", "bl_swing_mV", "clk_dout_ns")
    uic = [r for r in rows if r["start"] == "uic" and (r["process"], r["vdd"], r["period_ns"]) in com]
    same = [r for r in uic if all(r[k] == com[(r["process"], r["vdd"], r["period_ns"])][k] for k in keys)]
    if uic:
        L += ["", f"The uic runs reproduce the committed uic rows of the same periods: {len(same)} of {len(uic)} "
              "with pass/fail and all four figures equal."]
    return L


def run(short: bool = False, jobs: int = 2, points=None) -> dict:
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    if short:
        return short_check(jobs)
    lib = bm.library(None)
    bm.GOOD_LIB = lib
    todo = points or [(pr, v) for pr in PROCESS for v in VDDS]
    with ThreadPoolExecutor(max_workers=tool_run.jobs(min(jobs, bm._mem_jobs()))) as ex:
        res = list(ex.map(lambda pv: search(pv[0], pv[1], lib), todo))
    tmp = BUILD / "shmoo_new.csv"
    tmp.parent.mkdir(parents=True, exist_ok=True)
    write_csv(res, tmp)
    rows = list(csv.DictReader(open(tmp, newline="")))
    if points and CSV.exists():          # a partial run (--point) keeps the committed rows of the other points
        done = {(p, round(v, 2)) for p, v in todo}
        old = [r for r in csv.DictReader(open(CSV, newline="")) if (r["process"], round(float(r["vdd"]), 2)) not in done]
        for r in old:       # rows from before the start column were all run with `tran ... uic`
            if not r.get("start"):
                r["start"] = "uic"
        rows += old
    inp = dict(rows=rows, wall=time.time() - t0, jobs=jobs,
               start_rows=list(csv.DictReader(open(START_CSV, newline=""))) if START_CSV.exists() else [])
    ri.save(REPORT_INPUT, "bench_shmoo", inp, "python -m plaquad.benches.bench_shmoo")
    write_reports(inp)
    return dict(points=res, wall=time.time() - t0)


REPORT_INPUT = "plaquad/shmoo_report"


def write_rows(rows: list[dict], path: Path = CSV) -> Path:
    """reports/macro_shmoo.csv: every trial (write_csv's rows, merged with a partial run's committed ones)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0].keys()))
        w.writeheader()
        w.writerows(sorted(rows, key=lambda r: (PROCESS.index(r["process"]), float(r["vdd"]), float(r["period_ns"]))))
    return path


def write_reports(inp: dict, out: Path = REPORT.parent) -> list[Path]:
    """macro_shmoo.csv, .png and .md from the saved results (report_input.json: the CSV rows, the
    start-check rows it quotes, wall time, jobs)."""
    csv_p = write_rows(inp["rows"], out / CSV.name)
    table = load_csv(csv_p)
    plot(table, out / PNG.name)
    write_report(table, inp["wall"], inp["jobs"], out / REPORT.name, start_rows=inp.get("start_rows"))
    return [out / REPORT.name, csv_p, out / PNG.name]


if __name__ == "__main__":
    import argparse
    import sys
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_shmoo", write_reports))
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--point", action="append", help="process:vdd, e.g. tt:1.8 (repeatable); default all nine")
    ap.add_argument("--start-check", action="store_true", help="the committed brackets from both starts (START_CSV)")
    a = ap.parse_args()
    pts = [(p.split(":")[0], float(p.split(":")[1])) for p in a.point] if a.point else None
    if a.start_check:
        for x in start_check(jobs=a.jobs):
            print(f"{x['process']} {x['vdd']:.2f} V {x['period'] * 1e9:.2f} ns {x['start']}: {'pass' if x['ok'] else 'FAIL'}")
        raise SystemExit(0)
    r = run(a.short, a.jobs, pts)
    if a.short:
        print(f"{r['process']} {r['vdd']} V: {r['min_period'] * 1e9:.2f} ns -> {'pass' if r['at_min']['ok'] else 'FAIL'}; "
              f"{r['fail_period'] * 1e9:.2f} ns -> {'pass' if r['below']['ok'] else 'FAIL'}")
