"""tb_precharge: bitline precharge recovery on the whole macro (issue 9 item 6, row precharge_time).

Three accesses at the bench's minimum cycle (bench_macro.period(): 6 ns at tt/ff, 8 ns at ss) on the whole schematic
macro (shared models): (0) write word (row 0, A4 0) = 0x00, every bit flipping, so the write
driver pulls BL of every accessed pair to 0 V: BL0 is low when the access ends and the
precharge has the full swing to restore; (1) read the same word back; (2) read word (row 1,
A4 0), the next access after the read.

The accesses are GAP = 2 cycles apart (an idle cycle after each) so that each restore is seen
to its end; the budget is computed for the minimum cycle (next CLK one period later).

precharge_time (ns) = for accesses 0 and 1: from the end of the access to the moment after which both bitlines of every accessed pair stay within 50 mV of VDD (both ways:
a line kicked above VDD by the sense amp's release counts as not yet restored); the worst of
the 8 pairs and of the two accesses. The one-sided time (only the lower bound) is reported beside.
End of the access = the later of the selected WL's 50 % fall and, in a read, SE's 50 % fall:
the control drops PCHB (starts the precharge) only after the WL is off, and in a read the sense
amp, released when SE falls with CLK, kicks the bitlines (through the read mux) above VDD; both
belong to the access, and the next one starts with the next CLK rise. The run is void (empty value = FAIL) if BL of a written
0 is not below 10 % VDD at the WL fall (the precharge would not have been exercised), if any
read returns a wrong word, or if a bitline has not recovered within the next cycle.
The limit is derived by hand in blocks/colpath/README.md ("Precharge" section).
"""
from __future__ import annotations

import sys
import math
import time
from pathlib import Path

import numpy as np

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.benches.wave import Wave, at, cross
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BENCH = "plaquad/tb_precharge"
V_WITHIN = 0.050        # "back": both bitlines within 50 mV of VDD
WORD, NEXT = (0, 0), (1, 0)


GAP = 2     # accesses every GAP cycles: an idle cycle after each, so the restore is seen to its end
            # (at the minimum cycle the next WL would cut it off); the budget is computed for 1 cycle


def ops(corner: str = "tt") -> list[dict]:
    o = [dict(op="w", row=WORD[0], a4=WORD[1], data=0x00), dict(op="r", row=WORD[0], a4=WORD[1]),
         dict(op="r", row=NEXT[0], a4=NEXT[1])]
    for i, x in enumerate(o):
        x["t"] = bm.T0 + GAP * i * bm.period(corner)
    return o


def deck(corner: str, lib: Path, path: Path) -> tuple[Path, dict]:
    o = ops(corner)
    mem0 = bm.initial_memory(o)
    d = bm.deck(corner, lib, path, o, mem0, save_cells=[bm.cell_of(*WORD, b) for b in range(bm.NB)],
                dout0=[1] * bm.NB)
    return d, mem0


def recovery(t, bl, bln, vdd, t0, t1, two_sided: bool = True) -> float:
    """Time after t0 from which both lines stay within V_WITHIN of VDD up to t1 (two_sided: also
    not above VDD + V_WITHIN; else only the lower bound); nan if they never do."""
    m = (t >= t0) & (t <= t1)
    tt = t[m]
    dev = np.maximum(np.abs(bl[m] - vdd), np.abs(bln[m] - vdd)) if two_sided else \
        np.maximum(vdd - np.minimum(bl[m], bln[m]), 0.0)
    bad = np.nonzero(dev > V_WITHIN)[0]
    if len(bad) == 0:
        return 0.0
    k = bad[-1]
    if k == len(tt) - 1:
        return math.nan
    y0, y1 = dev[k], dev[k + 1]
    tx = tt[k] + (y0 - V_WITHIN) * (tt[k + 1] - tt[k]) / (y0 - y1)
    return float(tx - t0)


def measure(raw: Path, corner: str, mem0: dict) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    o = ops(corner)
    p = bm.period(corner)
    base = bm.measure(raw, corner, o, mem0)          # the macro bench's own checks (reads, write, WL)
    w = Wave(raw)
    t = w.t
    tcs = bm.clk_times(o, t_cyc=p)
    acc, errors = [], list(base["errors"])
    for i in (0, 1):
        r, a4 = o[i]["row"], o[i]["a4"]
        wl = w(f"v(xdut.wl{r})")
        t_on = cross(t, wl, vdd / 2, True, tcs[i], tcs[i] + p)
        t_wl_off = cross(t, wl, vdd / 2, False, t_on, tcs[i] + p) if not math.isnan(t_on) else math.nan
        se = w("v(xdut.se)")
        t_se_on = cross(t, se, vdd / 2, True, tcs[i], tcs[i] + p)
        t_se_off = cross(t, se, vdd / 2, False, t_se_on, tcs[i] + p) if not math.isnan(t_se_on) else math.nan
        if o[i]["op"] == "r" and math.isnan(t_se_off):
            errors.append(f"access {i}: SE did not fire and fall in the read")
        t_off = max(t_wl_off, t_se_off) if o[i]["op"] == "r" else t_wl_off
        nr, na = o[i + 1]["row"], o[i + 1]["a4"]
        t_next = cross(t, w(f"v(xdut.wl{nr})"), vdd / 2, True, tcs[i + 1], tcs[i + 1] + p)
        # at the minimum cycle the next CLK would come one period after this one, its WL as late after it
        budget = p - (t_off - tcs[i]) + (t_next - tcs[i + 1])
        recs, recs1, bl_low = [], [], []
        for b in range(bm.NB):
            col = 2 * b + a4
            bl, bln = w(f"v(xdut.bl{col})"), w(f"v(xdut.bln{col})")
            bl_low.append(min(at(t, bl, t_wl_off), at(t, bln, t_wl_off)))
            # searched up to the next WL rise (GAP cycles later), so a slow restore still gets a number
            recs.append(recovery(t, bl, bln, vdd, t_off, t_next) if not math.isnan(t_off) else math.nan)
            recs1.append(recovery(t, bl, bln, vdd, t_off, t_next, False) if not math.isnan(t_off) else math.nan)
        nanmax = lambda xs: max(xs) if not any(math.isnan(x) for x in xs) else math.nan
        a = dict(op=o[i]["op"], t_wl_off=t_wl_off, t_end=t_off, t_se_off=t_se_off, t_next_wl=t_next, budget=budget, rec=recs,
                 worst=nanmax(recs), worst_low=nanmax(recs1), bl_low_at_end=max(bl_low),
                 bl_max=max(float(np.max(w(f"v(xdut.{n}{2 * b + a4})")[(t >= t_off) & (t <= t_next)]))
                            for b in range(bm.NB) for n in ("bl", "bln")))
        if i == 0 and not (a["bl_low_at_end"] < 0.1 * vdd):
            errors.append(f"write: a bitline of the written pair is at {a['bl_low_at_end']:.2f} V at the WL fall (not full swing)")
        if math.isnan(a["worst"]):
            errors.append(f"access {i}: a bitline did not recover before the next WL ({GAP} cycles later)")
        elif a["worst"] > budget:
            errors.append(f"access {i}: restore {a['worst'] * 1e9:.2f} ns exceeds the minimum-cycle budget {budget * 1e9:.2f} ns")
        acc.append(a)
    worst = max(a["worst"] for a in acc) if not errors else math.nan
    return dict(corner=corner, accesses=acc, errors=errors, ok=not errors, precharge_time=worst,
                write_rec=acc[0]["worst"], read_rec=acc[1]["worst"],
                write_rec_low=acc[0]["worst_low"], read_rec_low=acc[1]["worst_low"],
                budget=min(a["budget"] for a in acc))


def job(corner: str):
    lib = bm.GOOD_LIB or bm.library()
    d, mem0 = deck(corner, lib, bm.BUILD / f"tb_precharge_{corner}" / "tb_pattern.sp")
    return d, lambda: measure(d.parent / "tb_pattern.raw", corner, mem0)


def rows(res: list[dict]) -> list[tuple]:
    return [("precharge_time", r["corner"], round(r["precharge_time"] * 1e9, 4) if not math.isnan(r["precharge_time"])
             else math.nan, BENCH) for r in res]


def run(short: bool = False, jobs: int = 2, corners=bm.CORNERS, report: bool = True,
        netlist: Path | None = None) -> dict:
    """short and full: tt, ss, ff (or `corners`) on the schematic macro, or on `netlist`."""
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    bm.GOOD_LIB = Path(netlist) if netlist else bm.library()    # e.g. the extracted macro
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        list(ex.map(bm.seed_op, sorted(set(corners))))
    res = bm._run_jobs([job(c) for c in corners], jobs)
    rw = rows(res)
    ngspice.write_results(BUILD_ROOT / "results" / "macro_precharge.csv", rw)
    out = dict(results=res, rows=rw, wall=time.time() - t0, short=short, status=bm.gate_status(rw))
    if report:
        ri.save(REPORT_INPUT, "bench_precharge", out, "python -m plaquad.benches.bench_precharge")
        write_reports(out)
    return out


REPORT_INPUT = "plaquad/precharge_report"


def write_reports(out: dict, folder: Path = ROOT / "reports") -> list[Path]:
    """reports/macro_precharge.md from the saved results (report_input.json)."""
    from plaquad.benches import macro_report
    return [macro_report.write_precharge(out, folder / "macro_precharge.md")]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:              # rewrite the reports from the saved results
        return ri.cli(argv[1:], REPORT_INPUT, "bench_precharge", write_reports)
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("cmd", nargs="?", default="run", choices=["run"])
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    run(a.short, a.jobs)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
