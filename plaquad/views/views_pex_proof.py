"""Proof that the Liberty harness (plaquad/views/views_char.py) on the extracted macro sees what the
extracted macro bench sees: the corner-word bench of plaquad/benches/bench_macro_pex.py (write the four
corner words with a pattern, read them back; bench_macro.corner_ops) and the same operations as
views_char cycles, both on one frozen extracted netlist, same corner model and temperature (the
bench's: tt 27 C), same initial memory and DOUT. Compared per read: the word on DOUT before the
next CLK rise, and CLK 50 % -> last DOUT bit 50 % (each run's own CLK edge); per write: the word
in the cells at the end of the cycle. Output build/views/pex_proof/<corner>_<pattern>.json.

    python -m plaquad.views.views_pex_proof [--corner tt] [--pattern ckb]
"""
from __future__ import annotations

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_macro_pex as bx
from plaquad.views import views_char as vc
from plaquad.benches.wave import at, cross
from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
OUT = BUILD_ROOT / "views" / "pex_proof"


def _clk_dout(w, tc: float, per: float, vdd: float, prev: list[int], word: int) -> float | None:
    """CLK 50 % rise -> the last DOUT bit that changes crossing 50 % (None: no bit changes)."""
    t = w.t
    t_clk = cross(t, w("v(clk)"), vdd / 2, True, tc - 0.2e-9, tc + 0.2e-9)
    ts = [cross(t, w(f"v(dout{b})"), vdd / 2, bool((word >> b) & 1), tc, tc + per)
          for b in range(bm.NB) if ((word >> b) & 1) != prev[b]]
    return (max(ts) - t_clk) if ts else None


def run(corner: str = "tt", pattern: str = "ckb", lib: Path | None = None) -> dict:
    lib, nm = vc.extracted_library(lib)
    ops = bm.corner_ops(pattern)
    mem0 = bm.initial_memory(ops)
    vdd = float(bm.ngspice.CORNERS[corner]["vdd"])
    per = bm.period(corner)
    out = OUT / f"{corner}_{pattern}"
    save = [bm.cell_of(r, a4, b) for r, a4 in bm.CORNER_WORDS for b in range(bm.NB)]
    # 1. the extracted macro bench, as bench_macro_pex runs it
    with bx.on_extracted(lib, nm, out / "bench"):
        bm.seed_op(corner, lib)
        d_b = bm.deck(corner, lib, out / "bench" / "tb_pattern.sp", ops, mem0, save_cells=save, dout0=[1] * bm.NB)
    # 2. the same operations as views_char cycles (temperature set to the bench's)
    name = f"proof_{corner}"
    vc.LIB_CORNERS[name] = (corner, float(bm.ngspice.CORNERS[corner]["temp"]), vdd, corner)
    cycles = [vc.cyc(o["op"], o["row"], o["a4"], data=o.get("data", 0), period=per) for o in ops]
    vc.NM, bm.GOOD_LIB = nm, lib
    d_v, tcs = vc.deck(name, lib, out / "harness" / "char.sp", cycles, mem0, 0xFF, words=bm.CORNER_WORDS,
                       t0=bm.T0)
    import threading
    vc._SEM = vc._SEM or threading.Semaphore(tool_run.jobs(2))
    with ThreadPoolExecutor(max_workers=tool_run.jobs(2)) as ex:
        f_b = ex.submit(bx._timed, d_b)
        f_v = ex.submit(vc._sim, d_v)
        sim_b, sim_v = f_b.result()[0], f_v.result()
    wb = bx.PexWave(out / "bench" / "tb_pattern.raw")
    wv = vc._wave(out / "harness" / "char.raw")
    rows, prev_b, prev_v = [], [1] * bm.NB, [1] * bm.NB
    for i, (o, tc) in enumerate(zip(ops, tcs)):
        tcb = bm.clk_times(ops, bm.T0, per)[i]
        r = dict(i=i, op=o["op"], row=o["row"], a4=o["a4"])
        if o["op"] == "r":
            exp = sum(mem0[bm.cell_of(o["row"], o["a4"], b)] << b for b in range(bm.NB))
            exp = next((x["data"] for x in ops[:i][::-1] if x["op"] == "w" and (x["row"], x["a4"]) == (o["row"], o["a4"])), exp)
            gb = sum(int(at(wb.t, wb(f"v(dout{b})"), tcb + per - 50e-12) > vdd / 2) << b for b in range(bm.NB))
            gv = sum(int(at(wv.t, wv(f"v(dout{b})"), tc + per - 50e-12) > vdd / 2) << b for b in range(bm.NB))
            r.update(expected=exp, bench=gb, harness=gv,
                     clk_dout_bench=_clk_dout(wb, tcb, per, vdd, prev_b, gb),
                     clk_dout_harness=_clk_dout(wv, tc, per, vdd, prev_v, gv))
            prev_b, prev_v = [(gb >> b) & 1 for b in range(bm.NB)], [(gv >> b) & 1 for b in range(bm.NB)]
        else:
            r.update(expected=o["data"], bench=vc.word_of(wb, wb.t, o["row"], o["a4"], tcb + per - 50e-12),
                     harness=vc.word_of(wv, wv.t, o["row"], o["a4"], tc + per - 50e-12))
        r["same"] = r["bench"] == r["harness"] == r["expected"]
        rows.append(r)
    res = dict(corner=corner, pattern=pattern, netlist=str(lib.relative_to(ROOT)), rows=rows,
               all_same=all(r["same"] for r in rows), sim_s=dict(bench=sim_b, harness=sim_v))
    d = [abs(r["clk_dout_bench"] - r["clk_dout_harness"]) for r in rows
         if r.get("clk_dout_bench") is not None and r.get("clk_dout_harness") is not None
         and not (math.isnan(r["clk_dout_bench"]) or math.isnan(r["clk_dout_harness"]))]
    res["clk_dout_max_diff_s"] = max(d) if d else None
    OUT.mkdir(parents=True, exist_ok=True)
    tmp = OUT / f".{corner}_{pattern}.json.tmp"         # whole or not at all: `make views` copies it
    tmp.write_text(json.dumps(res, indent=1))
    tmp.replace(OUT / f"{corner}_{pattern}.json")
    return res


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--pattern", default="ckb")
    ap.add_argument("--lib", type=Path)
    a = ap.parse_args()
    r = run(a.corner, a.pattern, a.lib.resolve() if a.lib else None)
    for row in r["rows"]:
        print(row)
    print("all same:", r["all_same"], "max CLK->DOUT difference (s):", r["clk_dout_max_diff_s"], r["sim_s"])
