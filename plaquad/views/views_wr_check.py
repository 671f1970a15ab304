"""Write then read back the same word in the next cycle, awake, at a given clock period (CLK high
half of it), on the extracted macro: the pattern the first form of the min_period trial (write a,
write b, read a, read b) did not contain - there a word is read back two cycles after its write and
the read that follows a write is of the other column pair (A4 differs). views_char.CLOCK_TRIAL now
contains it (and a read of another row right after a write); this stays as a quick probe.

Cycles from the awake idle state (views_char.deck), far word (15, A4 1) = 0x55 at the start:
write 0xAA, read (expect 0xAA), write 0x55, read (expect 0x55). DOUT before each next rise and
the stored word are checked (views_char.check). Result: build/views/wr_check/<corner>_<ps>.json.

  python -m plaquad.views.views_wr_check tt_025C_1v80 --period 5.2125 --jobs 3
  (--period omitted: the committed record's min_period, views/char/<corner>.json)
"""
from __future__ import annotations

import json
import threading
from pathlib import Path

from plaquad.flow import tool_run
from plaquad.views import views_char as vc
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
OUT = BUILD_ROOT / "views" / "wr_check"
WORD = (15, 1)


def cycles_of(per: float) -> list[dict]:
    return [vc.cyc("w", *WORD, data=0xAA, period=per, exp_word=0xAA),
            vc.cyc("r", *WORD, period=per, exp_dout=0xAA, exp_word=0xAA),
            vc.cyc("w", *WORD, data=0x55, period=per, exp_word=0x55),
            vc.cyc("r", *WORD, period=per, exp_dout=0x55, exp_word=0x55)]


def run(corner: str, lib: Path, per: float) -> dict:
    from plaquad.benches import bench_macro as bm
    vc._CTX.corner = corner
    with vc._SEM:
        bm.seed_op(vc.LIB_CORNERS[corner][3], lib)
    cs = cycles_of(per)
    d, tcs = vc.deck(corner, lib, vc.OUT / corner / f"wr_check_p{per * 1e12:.0f}" / "char.sp", cs,
                     vc.mem_with({WORD: 0x55}), 0x55, words=[WORD], t0=4e-9)
    sim = vc._sim(d)
    res = vc.check(d.parent / "char.raw", corner, cs, tcs)
    out = dict(corner=corner, period=per, netlist=str(lib.relative_to(ROOT)),
               view="extracted" if vc.NM is not None else "schematic", sim_s=sim,
               cycles=[dict(op=c["op"], ok=r["ok"], why=r["why"]) for c, r in zip(cs, res)],
               ok=all(r["ok"] for r in res))
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{corner}_{per * 1e12:.0f}ps.json").write_text(json.dumps(out, indent=1))
    return out


if __name__ == "__main__":
    import argparse
    from plaquad.benches import bench_macro as bm
    ap = argparse.ArgumentParser()
    ap.add_argument("corner", choices=[c for c in vc.LIB_CORNERS if c != "ff_085C_1v98"])
    ap.add_argument("--period", type=float, help="ns (default: the record's min_period)")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--slots", type=Path)
    a = ap.parse_args()
    lib, vc.NM = vc.extracted_library()
    bm.GOOD_LIB = lib
    n = tool_run.jobs(a.jobs)
    vc._SEM = vc._FileSlots(a.slots, n) if a.slots else threading.Semaphore(n)
    per = a.period * 1e-9 if a.period else json.loads((ROOT / "views" / "char" / f"{a.corner}.json").read_text())["min_period"]["value"]
    r = run(a.corner, lib, per)
    print(r["corner"], f"period {per * 1e9:.4f} ns", "PASS" if r["ok"] else "FAIL", [c["why"] for c in r["cycles"]])
