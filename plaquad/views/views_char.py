"""Liberty characterisation harness: the transistor-level macro (bench_macro's netlist copy with
its bench wire load; the extracted macro later through the same `lib` argument) simulated with
ngspice, one process per run, at most `jobs` runs at once.

A run is a list of cycles. Every cycle is a complete access (or an idle edge) whose outcome is
checked on the waveforms: DOUT just before the next CLK rise against the expected word, and the
stored word (I1 vs I2 of each of its eight cells) at the end of the cycle. A timing search puts
several trials (one offset each, tested in both switching directions) into one run and narrows
the bracket run after run ("multi-point bisection": each round splits the bracket into K+1
parts; K = 1 is plain bisection). Trials are ordered from the safe end to the risky end, so a
failing trial that leaves the macro in a bad state can only make a riskier trial fail: the
reported figure is the last offset at which every trial from the safe end passed (conservative).

What is measured (per Liberty corner, results in build/views/char/<corner>/char.json):
  nldm       CLK -> DOUT delay (CLK 50 % -> DOUT 50 %) and DOUT transition (20-80 %, /0.6 to the
             full swing is NOT applied: Liberty slew thresholds 20/80 are declared as such) for
             3 CLK slews x 3 DOUT loads, rising and falling DOUT; read and write energy of one
             cycle (VDD and VRET charge x supply, DOUT load energy excluded by reading a word
             equal to the one on DOUT); input pin capacitance (charge from each pin's source over
             an isolated edge / VDD).
  setup/hold ADDR (all 5 bits switch together), DIN (all 8), WE, CE, SLEEP vs CLK rise.
  clock      minimum period (CLOCK_TRIAL: write a, write b, read a, read b, then write c and its
             read-back at once, write c again and a read of b in another row, at period P, CLK
             high P/2), minimum CLK low and CLK high width (the same trial).
  leakage    idle (all inputs 0, SLEEP 0) and sleep (SLEEP 1, VRET 1.0 V, after the rail settles):
             total current from VDD and VRET.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.benches.wave import Wave, at, cross, pwl
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
OUT = BUILD_ROOT / "views" / "char"
NB = bm.NB

# Liberty corner -> (model section, temperature C, VDD, seed corner of bench_macro)
LIB_CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80, "tt"),
    "ss_125C_1v62": ("ss", 125, 1.62, "ss"),
    "ff_n40C_1v98": ("ff", -40, 1.98, "ff"),
    "ff_085C_1v98": ("ff", 85, 1.98, "ff"),      # leakage only
}
T_CYC = 6.0e-9          # trial clock period at tt and ff; per corner: period() (8 ns at ss)
T_SET = 1.0e-9          # nominal: inputs change 1 ns before the CLK rise, held to the next change
T_PRE = 2.5e-9          # a setup trial puts the wrong value on the pin this long before the rise
TR_IN = 50e-12          # input edge (0-100 %) of every pin not under test
# CLK transition 20-80 % (NLDM index_1). The Liberty limits CLK's max_transition to SLEW[-1].
# Before control fix d610b16 a 0.45 ns edge started no access at tt on the schematic macro; on the
# extracted macro after it, slew_probe reads and writes right with 0.30 / 0.45 / 0.70 / 1.00 ns
# edges at tt, ss and ff (views/char/<corner>.json clk_slew_probe). SLEW is not extended to them:
# the setup/hold, recovery and clock-width figures are scalar constraints searched with a
# 0.03 ns CLK edge (TR_IN 0-100 %), and an edge slower than the NLDM's would need them re-searched
# at that edge (views/README.md 'Known limits').
SLEW = (0.02e-9, 0.08e-9, 0.2e-9)
LOAD = (0.002e-12, 0.015e-12, 0.06e-12)   # DOUT load (NLDM index_2)
C_DOUT = bm.C_DOUT
INPUTS = ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(NB)] + ["SLEEP"]

K_POINTS = 1             # trials per search round (plain bisection, see search())
ROUNDS = 5               # rounds: bracket = range span / 2 ** 5
T_WAKE0 = 1.5e-9        # recovery runs: SLEEP released this long after the start (settled sleep state)
T_SL_HOLD = 5e-9        # sleep-hold trials: SLEEP stays high this long (SLPX and WLENG act at once)
T_WAKE_NEXT = 12e-9     # sleep-hold trials: next access this long after the release (awake again: SLPX
                        # falls 2.3-5.0 ns after a release from a settled sleep on the schematic,
                        # blocks/pgate/README.md; after 5 ns of sleep VDDP has hardly dropped)
NM = None               # bench_macro_pex.NameMap when the decks run on the extracted macro (--pex)


def period(corner: str) -> float:
    """Trial clock period: the macro bench's period at the corner (spec/corners.csv t_cyc_ns: 6 ns tt
    and ff, 8 ns ss, blocks/control/README.md 'Cycle time at ss'); every trial not about the clock
    runs at it."""
    return bm.period(LIB_CORNERS[corner][3])


# setup/hold ranges widened at ss: on the extracted macro at tt the DIN hold already lies above
# 0.7 ns (of the 1.2 ns range end), and ss delays are ~1.5x tt's (NLDM CLK->DOUT 4.2-5.0 vs
# 2.8-3.3 ns), so 1.2 ns could fail outright at ss
RANGE_SCALE = {"ss": 1.6}
# minimum period search from 1.25 P at ss: the interior-point bisection never tries the range end
# itself, and at ss the macro needs about the bench's 8 ns (spec/open_items.csv ss_cycle; at tt
# 5.1 ns already failed against the 6 ns bench period)
PERIOD_SAFE = {"ss": 1.25}


def ranges(corner: str, kind: str) -> tuple[float, float]:
    """Search range (safe end, risky end) in s. The safe end is a setting the macro is known to
    work at (a search whose trials all fail reports an error); the span sets the resolution
    (span / (K_POINTS + 1) ** rounds).
      setup/hold   1.2 .. -0.8 ns (x RANGE_SCALE: 1.6 at ss); the macro benches change inputs 1 ns
                   before CLK, hold to the next cycle; the schematic macro's figures were -0.07 .. 0.35 ns
      sleep_setup  SLEEP fall -> CLK rise, from the settled sleep state: 1.5 P .. 0 (the periphery
                   must come up from 0 V; SLPX falls 2.3-5.0 ns after the release on the schematic);
                   the first access and the ones after it at P (follow_period)
      sleep_hold   CLK rise -> SLEEP rise during a write: 0.75 P .. 0 (the write's word line is
                   cut by WLENG as soon as SLEEP rises)
      period       P .. 0.4 P (P = the bench period the macro benches pass at; 1.25 P at ss)
      high / low   min(3 ns, P/2) .. 0.1 ns / P/2 .. 0.1 ns (the other phase P/2)"""
    P = period(corner)
    f = RANGE_SCALE.get(LIB_CORNERS[corner][0], 1.0)
    return {"setup": (f * 1.2e-9, f * -0.8e-9), "hold": (f * 1.2e-9, f * -0.8e-9),
            "sleep_setup": (1.5 * P, 0.0), "sleep_hold": (0.75 * P, 0.0),
            "period": (PERIOD_SAFE.get(LIB_CORNERS[corner][0], 1.0) * P, 0.4 * P), "high": (min(3e-9, P / 2), 0.1e-9), "low": (P / 2, 0.1e-9)}[kind]


def bits(d: int) -> list[int]:
    return [(d >> b) & 1 for b in range(NB)]


def addr(row: int, a4: int) -> int:
    return row | (a4 << 4)


# ---- cycles ------------------------------------------------------------------------------------
def cyc(op, row=0, a4=0, data=0, period=T_CYC, high=None, slew=None, test=None, exp_dout=None, exp_word=None,
        gap_after=0.0):
    """op 'r' / 'w' / 'n' (CE 0). test = (pin group, 'setup'|'hold', offset, right, wrong) moves
    the group's edge to tc - offset (setup) or tc + offset (hold). exp_dout: word expected on DOUT
    before the next rise; exp_word: word expected in (row, a4) at the end of the cycle (or at
    tc + c['t_check'] if the cycle sets it)."""
    return dict(op=op, row=row, a4=a4, data=data, period=period, high=high if high is not None else period / 2,
                slew=slew, test=test, exp_dout=exp_dout, exp_word=exp_word, gap_after=gap_after)


def nominal(c: dict) -> dict:
    """Pin levels the cycle wants at its CLK rise."""
    v = {"CE": int(c["op"] in "rw"), "WE": int(c["op"] == "w"), "ADDR": addr(c["row"], c["a4"]),
         "DIN": c["data"]}      # a read's data is 0 unless a trial wants a spurious write to show
    if c.get("ce") is not None:
        v["CE"] = c["ce"]
    if c.get("we") is not None:
        v["WE"] = c["we"]
    return v


def group_pins(g: str) -> list[str]:
    return {"ADDR": [f"A{i}" for i in range(5)], "DIN": [f"DIN{b}" for b in range(NB)], "WE": ["WE"],
            "CE": ["CE"], "SLEEP": ["SLEEP"]}[g]


def group_levels(g: str, value: int) -> dict:
    return {p: (value >> k) & 1 for k, p in enumerate(group_pins(g))}


def stimulus(cycles: list[dict], vdd: float, t0: float, extra_events=(), init=None) -> tuple[list[str], list[float], float]:
    """PWL sources of every input; init: pin -> level at t = 0 (default 0)."""
    init = init or {}
    ev = {p: [] for p in INPUTS}        # pin -> [(t, level, ramp)]
    clk = ev["CLK"]
    tcs, t = [], t0
    for c in cycles:
        tc = t
        tcs.append(tc)
        ramp = (c["slew"] / 0.6) if c["slew"] else TR_IN
        if c["op"] != "n" or c.get("clk", False):
            clk += [(tc - ramp / 2, 1, ramp), (tc - ramp / 2 + c["high"], 0, ramp)]
        lv = nominal(c)
        test = c["test"]
        for g in ("CE", "WE", "ADDR", "DIN"):
            levels = group_levels(g, lv[g])
            if test and test[0] == g:
                _, kind, off, right, wrong = test
                r, w = group_levels(g, right), group_levels(g, wrong)
                for p in group_pins(g):
                    if kind == "setup":
                        ev[p] += [(tc - T_PRE, w[p], TR_IN), (tc - off, r[p], TR_IN)]
                    else:
                        ev[p] += [(tc - T_SET, r[p], TR_IN), (tc + off, w[p], TR_IN)]
            else:
                for p, x in levels.items():
                    ev[p].append((tc - T_SET, x, TR_IN))
        t = tc + c["period"] + c["gap_after"]
    for p, te, lvl in extra_events:        # SLEEP, pin-capacitance edges
        ev[p].append((te, lvl, TR_IN))
    lines = []
    for p in INPUTS:
        cur = init.get(p, 0)
        pts = [(0.0, vdd * cur)]
        for te, lvl, ramp in sorted(ev[p]):
            if lvl != cur:
                a = max(te, pts[-1][0] + 1e-13)
                pts += [(a, vdd * cur), (a + ramp, vdd * lvl)]
                cur = lvl
        lines.append(pwl(f"V{p.lower()}", p, pts))
    return lines, tcs, t


def deck(corner: str, lib: Path, path: Path, cycles: list[dict], mem0: dict, dout0: int, extra_events=(),
         loads=None, extra: float = 0.0, words=(), t0: float = 2e-9, state: dict | None = None,
         init: dict | None = None, dc: dict | None = None, saves=(), tmax: str = bm.TMAX) -> tuple[Path, list[float]]:
    """state: initial node voltages instead of the awake idle state (bench_macro.init_state), e.g.
    the settled sleep state; init: input levels at t = 0; dc: inputs held at a DC level (pin ->
    level) instead of a PWL source. On the extracted macro (NM set) the deck is rewritten to its
    node names (bench_macro_pex.rewrite_deck) and read back under the schematic names (_wave)."""
    model, temp, vdd, seed = LIB_CORNERS[corner]
    if hasattr(bm, "macro_head"):        # bench_macro's model set-up (shared size-class models)
        L, _, inc = bm.macro_head(seed, f"plaquad characterisation {corner}", lib, section=model)
        L[2], L[3] = f".temp {temp}", f"Vdd VDD 0 {vdd}"
    else:
        L, inc = [f"* plaquad characterisation {corner}", ngspice.model_lib(model), f".temp {temp}",
                  f"Vdd VDD 0 {vdd}"], lib
    L += [bm.OPTIONS, f".include {inc}", f"Vret VRET 0 dc {bm.V_RET}"]
    st, tcs, tend = stimulus(cycles, vdd, t0, extra_events, init)
    for pin, lvl in (dc or {}).items():      # a PWL would start at 0 and ramp: a glitch on a settled state
        st = [f"V{pin.lower()} {pin} 0 dc {vdd * lvl}" if x.startswith(f"V{pin.lower()} ") else x for x in st]
    L += st
    L.append("xdut " + " ".join("0" if p == "VSS" else p for p in bm.pin_order(lib)) + " plaquad")
    loads = loads or [C_DOUT] * NB
    L += [f"Cdout{b} DOUT{b} 0 {loads[b]:.4e}" for b in range(NB)]
    from plaquad.benches.wave import ic_lines
    if state is None:
        state = bm.init_state(seed, lib, mem0, bits(dout0), vdd)
    L += ic_lines([f"v({k})={x:.5g}" for k, x in state.items()])
    sv = ["v(clk)", "v(sleep)", "v(xdut.vdda)", "i(vdd)", "i(vret)"] + [f"i(v{p.lower()})" for p in INPUTS]
    sv += [f"v(dout{b})" for b in range(NB)] + list(saves)
    for r, a4 in sorted(set(words)):
        for b in range(NB):
            rr, cc = bm.cell_of(r, a4, b)
            sv += [f"v({bm.cell_node(rr, cc, 'i1')})", f"v({bm.cell_node(rr, cc, 'i2')})"]
    L += [".control", "set filetype=binary", "save " + " ".join(sv),
          f"tran 10p {tend + extra:.4e} 0 {tmax} uic", f"write {path.stem}.raw", "echo RESULT done 1", ".endc", ".end"]
    ngspice.prepare_dir(path.parent)          # one thread, also for a deck only read back
    path.write_text("\n".join(L) + "\n")
    if NM is not None:
        from plaquad.benches.bench_macro_pex import rewrite_deck
        rewrite_deck(path, NM)
    return path, tcs


def _wave(raw: Path):
    """A raw file read under the schematic's node names (on the extracted macro: PexWave, through
    the vmap.json rewrite_deck wrote beside the deck)."""
    if NM is not None:
        from plaquad.benches.bench_macro_pex import PexWave
        return PexWave(raw)
    return Wave(raw)


def mem_with(words: dict) -> dict:
    """Every cell at a fixed pseudo-random value (bench_macro.initial_memory's), the given words set."""
    mem = bm.initial_memory([])
    for (r, a4), d in words.items():
        for b, v in enumerate(bits(d)):
            mem[bm.cell_of(r, a4, b)] = v
    return mem


def word_of(w: Wave, t, r, a4, when) -> int | None:
    d = 0
    for b in range(NB):
        rr, cc = bm.cell_of(r, a4, b)
        a, c = at(t, w(f"v({bm.cell_node(rr, cc, 'i1')})"), when), at(t, w(f"v({bm.cell_node(rr, cc, 'i2')})"), when)
        if abs(a - c) < 0.3:          # not resolved
            return None
        d |= int(a > c) << b
    return d


def check(raw: Path, corner: str, cycles, tcs) -> list[dict]:
    vdd = LIB_CORNERS[corner][2]
    w = _wave(raw)
    t = w.t
    out = []
    for c, tc in zip(cycles, tcs):
        te = tc + (c.get("t_check") or c["period"])     # t_check: a later check (after a sleep)
        r = dict(ok=True, why=[])
        if c["exp_dout"] is not None:
            got = sum(int(at(t, w(f"v(dout{b})"), te - 50e-12) > vdd / 2) << b for b in range(NB))
            r["dout"] = got
            if got != c["exp_dout"]:
                r["ok"] = False
                r["why"].append(f"DOUT {got:#04x} != {c['exp_dout']:#04x}")
        if c["exp_word"] is not None:
            got = word_of(w, t, c["row"], c["a4"], te - 50e-12)
            r["word"] = got
            if got != c["exp_word"]:
                r["ok"] = False
                r["why"].append(f"word r{c['row']} A4={c['a4']} = {got} != {c['exp_word']:#04x}")
        out.append(r)
    return out


# ---- searches: trials for one offset -------------------------------------------------------------
def trials(group: str, kind: str, offsets: list[float], per: float = T_CYC):
    """Cycles (two per offset, both switching directions), preloaded words, trial index of every
    cycle, first DOUT; every cycle at period `per`."""
    cycles, words, idx = [], {}, []
    d0 = None
    for k, off in enumerate(offsets):
        for j in range(2):
            i = 2 * k + j
            if group == "ADDR":
                # j=0: right (k,0), wrong (15-k,1); j=1: right (15-k,1), wrong (k,0): every bit both ways
                rt, wr = ((k, 0), (15 - k, 1)) if j == 0 else ((15 - k, 1), (k, 0))
                d = 0x55 if j == 0 else 0xAA
                words[rt], words[wr] = d, d ^ 0xFF
                cycles.append(cyc("r", *rt, period=per, test=(group, kind, off, addr(*rt), addr(*wr)), exp_dout=d))
                d0 = 0xAA if d0 is None else d0
            elif group == "DIN":
                rw = (i % 16, i // 16)
                d = 0x55 if j == 0 else 0xAA
                words[rw] = d ^ 0xFF
                cycles.append(cyc("w", *rw, data=d, period=per, test=(group, kind, off, d, d ^ 0xFF), exp_word=d))
            elif group == "WE":
                rw = (i % 16, i // 16)
                d = 0x55 if k % 2 == 0 else 0xAA
                if j == 0:        # intended write
                    words[rw] = d ^ 0xFF
                    cycles.append(cyc("w", *rw, data=d, period=per, test=(group, kind, off, 1, 0), exp_word=d))
                else:             # intended read; a spurious write would store ~d
                    words[rw] = d
                    c = cyc("r", *rw, period=per, test=(group, kind, off, 0, 1), exp_dout=d, exp_word=d)
                    c["data"] = d ^ 0xFF
                    cycles.append(c)
                    d0 = d ^ 0xFF if d0 is None else d0
            elif group == "CE":
                rw = (i % 16, i // 16)
                d = 0x55 if j == 0 else 0xAA
                words[rw] = d ^ 0xFF
                if j == 0:        # intended write
                    cycles.append(cyc("w", *rw, data=d, period=per, test=(group, kind, off, 1, 0), exp_word=d))
                else:             # intended no access (WE 1, DIN d on the pins): the word must stay
                    c = cyc("w", *rw, data=d, period=per, test=(group, kind, off, 0, 1), exp_word=d ^ 0xFF)
                    c["clk"] = True
                    cycles.append(c)
            else:
                raise ValueError(group)
            idx.append(k)
    return cycles, words, idx, (d0 if d0 is not None else 0)


# The clock trial of the min_period / min CLK low / min CLK high searches (CLOCK_TRIAL names it in
# the search record; the Liberty writer refuses a clock record without it). Its first four cycles
# are the first form of the period / low trial (write a, write b, read a, read b: two writes back
# to back, a read right after a write of the other column pair of the same row, read after read
# with DOUT toggling every bit); that form never read a word in the cycle right after a write of
# the same columns, and at tt on the extracted macro a write then a read-back of the same word at
# its min period (5.213 ns) read the OLD word (spec/open_items.csv min_period_wr,
# plaquad/views/views_wr_check.py). The last four cycles add: write c -> read c at once (the same
# word; the old word is its complement), and write c -> read b (another row on the same column
# pair: the bitlines just written are the ones read). The first form of the high trial was write
# a, read a, which the new trial's write c, read c contains. Both first forms are kept as patches
# that tests/test_07_views_clock.py applies to a copy of the tree to show what they miss.
# a = (k, 0), b = (k, 1), c = (15 - k, 1): c is the far corner for k = 0; every write flips all
# eight bits of its word and every read's DOUT is the complement of the one before it.
from plaquad.views.views_liberty import CLOCK_TRIAL     # noqa: E402 (the writer checks it)


def clock_trials(kind: str, values: list[float], per: float = T_CYC):
    """CLOCK_TRIAL per value: period P: at period P, CLK high P/2; low w: at period per/2 + w, CLK
    high per/2; high w: at period per, CLK high w."""
    if kind not in ("period", "low", "high"):
        raise ValueError(kind)
    cycles, words, idx = [], {}, []
    for k, v in enumerate(values):
        a, b, c = (k, 0), (k, 1), (15 - k, 1)
        d = 0x55
        words[a], words[b], words[c] = d ^ 0xFF, d, d ^ 0xFF
        p_, hi = {"period": (v, v / 2), "low": (per / 2 + v, per / 2), "high": (per, v)}[kind]
        cs = [cyc("w", *a, data=d, period=p_, high=hi, exp_word=d),
              cyc("w", *b, data=d ^ 0xFF, period=p_, high=hi, exp_word=d ^ 0xFF),
              cyc("r", *a, period=p_, high=hi, exp_dout=d, exp_word=d),
              cyc("r", *b, period=p_, high=hi, exp_dout=d ^ 0xFF, exp_word=d ^ 0xFF)]
        cs += [cyc("w", *c, data=d, period=p_, high=hi, exp_word=d),
               cyc("r", *c, period=p_, high=hi, exp_dout=d, exp_word=d),
               cyc("w", *c, data=d ^ 0xFF, period=p_, high=hi, exp_word=d ^ 0xFF),
               cyc("r", *b, period=p_, high=hi, exp_dout=d ^ 0xFF, exp_word=d ^ 0xFF)]
        cycles += cs
        idx += [k] * len(cs)
    return cycles, words, idx, 0xAA


def cycle_times(cycles, t0):
    out, t = [], t0
    for c in cycles:
        out.append(t)
        t += c["period"] + c["gap_after"]
    return out


def sleep_hold_search(offsets: list[float], per: float, h_max: float, t0: float):
    """sleep_hold h: SLEEP rises h after the CLK rise of a write and stays high T_SL_HOLD; the word
    must hold the written data after the wake (checked on the cells just before the next trial,
    T_WAKE_NEXT after the release). Why a write and not a read: in the gated macro SLEEP clamps
    DOUT to 0 and cuts the word line through WLENG at once, so a read's data is gone by design;
    what an access started before SLEEP must still do is finish its write (and disturb nothing).
    The data alternates 0x55 / 0xAA over its complement: every trial flips 4 cells each way."""
    cycles, words, idx, ev = [], {}, [], []
    span = h_max + T_SL_HOLD + T_WAKE_NEXT          # CLK rise -> next trial's CLK rise
    for k, h in enumerate(offsets):
        rw = (k, 0)
        d = 0x55 if k % 2 == 0 else 0xAA
        words[rw] = d ^ 0xFF
        c = cyc("w", *rw, data=d, period=per, exp_word=d, gap_after=span - per)
        c["t_check"] = span
        cycles.append(c)
        idx.append(k)
    for tc, h in zip(cycle_times(cycles, t0), offsets):
        ev += [("SLEEP", tc + h, 1), ("SLEEP", tc + h + T_SL_HOLD, 0)]
    return cycles, words, idx, 0xAA, ev


RECOVERY_WORD = (15, 1)     # the far corner from the row decoder and the column periphery
RECOVERY_NEXT = (0, 0)      # the second read of the 'r' trial: the near corner, DOUT toggles every bit
# A recovery trial's accesses after the first run at the corner's trial period (the bench period:
# 6 ns tt/ff, 8 ns ss), not at the characterised min_period: the recovery searches ran while the
# clock trial's first form gave a tt min_period (5.21 ns) at which a read that follows a write was
# wrong even awake, and a search there measured that, not the wake (plaquad/views/views_wr_check.py).
def follow_period(corner: str) -> float:
    return period(corner)


def recovery_run(corner: str, lib: Path, name: str, rnd: int, k: int, s: float, variant: str) -> tuple[bool, list, float]:
    """sleep_setup (recovery) s: one run from the settled sleep state (bench_sleep.sleep_state: the
    array on VRET, VDDP and the periphery at 0 V, the state a long sleep converges to; a short sleep
    inside a run would leave VDDP charged and the wake would look faster than it is). SLEEP falls
    at T_WAKE0, the first access's CLK rises s later and more accesses follow, all at the trial
    period pf (follow_period: the bench period, CLK high pf/2). variant 'r': read the far word, then the near one
    holding its complement (DOUT and the cells checked); 'w': write the complement into the far
    word, read the near word (0x55), read the far word back (the cells at the end of each cycle,
    DOUT of the reads). The first form of this trial had the first access alone: it proved
    nothing of the access after it, which a late first access (pgate holds WLENG until SLPX falls)
    could spoil."""
    from plaquad.benches import bench_sleep as bs
    vdd = LIB_CORNERS[corner][2]
    pf = follow_period(corner)
    A, B = RECOVERY_WORD, RECOVERY_NEXT
    if variant == "r":
        words = {A: 0x55, B: 0xAA}
        cycles = [cyc("r", *A, period=pf, exp_dout=0x55, exp_word=0x55),
                  cyc("r", *B, period=pf, exp_dout=0xAA, exp_word=0xAA)]
    else:
        words = {A: 0x55, B: 0x55}
        cycles = [cyc("w", *A, data=0xAA, period=pf, exp_word=0xAA),
                  cyc("r", *B, period=pf, exp_dout=0x55, exp_word=0x55),
                  cyc("r", *A, period=pf, exp_dout=0xAA, exp_word=0xAA)]
    mem = mem_with(words)
    tc = T_WAKE0 + s
    d, tcs = deck(corner, lib, OUT / corner / f"{name}_r{rnd}_k{k}{variant}" / "char.sp", cycles, mem, 0,
                  [("SLEEP", T_WAKE0, 0)], words=list(words), t0=tc, init={"SLEEP": 1},
                  state=bs.sleep_state(LIB_CORNERS[corner][3], mem, vdd))
    if NM is not None:
        dropped = json.loads((d.parent / "vmap.json").read_text())["ic_dropped"]
        if dropped:
            raise RuntimeError(f"sleep state not set on the extracted macro for {dropped[:8]}")
    sim = _sim(d)
    res = check(d.parent / "char.raw", corner, cycles, tcs)
    return all(r["ok"] for r in res), [w for r in res for w in r["why"]], sim


# ---- running ------------------------------------------------------------------------------------
import threading
_SEM = None      # ngspice runs at once: tool_run.jobs(jobs) slots; the thread pools below only wait on it
PRIORITY = ["tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98", "ff_085C_1v98"]
_CTX = threading.local()    # the corner a thread works for (inherited by hand into sub-threads)


class _FileSlots:
    """At most n ngspice runs at once over every process that uses the same folder: a run holds an
    exclusive flock on one of DIR/slot<i>.lock (released by the kernel if the process dies)."""

    def __init__(self, folder: Path, n: int):
        self.folder, self.n, self.local = Path(folder), n, threading.local()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cv, self.waiting, self.seq = threading.Condition(), [], 0
        self.released = 0.0

    def __enter__(self):
        """Waiting runs of this process take a free slot in PRIORITY order of their corner (then
        first come), so that corners finish one after the other rather than all at the end."""
        import fcntl
        import heapq
        corner = getattr(_CTX, "corner", None)
        with self.cv:
            self.seq += 1
            me = (PRIORITY.index(corner) if corner in PRIORITY else len(PRIORITY), self.seq)
            heapq.heappush(self.waiting, me)
        while True:
            with self.cv:
                first = self.waiting[0] == me
            # a process that just released a slot lets the other processes' waiting runs (which
            # poll every 2 s) take it first: without this, a process whose next round is ready at
            # once kept both slots round after round
            if first and time.time() - self.released < 2.5:
                time.sleep(2.5 - (time.time() - self.released))
                continue
            if first:
                for i in range(self.n):
                    fh = open(self.folder / f"slot{i}.lock", "w")
                    try:
                        fcntl.flock(fh, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        fh.close()
                        continue
                    self.local.fh = fh
                    with self.cv:
                        heapq.heappop(self.waiting)
                    return self
            time.sleep(2 if first else 0.5)

    def __exit__(self, *exc):
        self.local.fh.close()
        self.released = time.time()


def _sim(d: Path) -> float:
    """Simulate a deck unless its raw file is current (stamp = digest of the deck)."""
    import hashlib
    dig = hashlib.sha1(d.read_bytes()).hexdigest()[:16]
    stamp = d.parent / "sim_s.txt"
    if stamp.exists() and stamp.read_text().split()[1] == dig and (d.parent / f"{d.stem}.raw").exists():
        return float(stamp.read_text().split()[0])
    with _SEM:
        t = time.time()
        ngspice.run(d)
        dt = time.time() - t
    stamp.write_text(f"{dt:.1f} {dig}\n")
    return dt


def _log(corner, msg):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / corner / "log.txt", "a") as fh:
        fh.write(time.strftime("%H:%M:%S ") + msg + "\n")


def _round(corner: str, lib: Path, name: str, kind: str, group: str | None, rnd: int, pts: list[float]):
    """Run one round's trials; returns (ok per point, reasons per point, ngspice seconds)."""
    per = period(corner)
    if kind == "sleep_setup":        # one run per point and variant, from the settled sleep state
        from concurrent.futures import ThreadPoolExecutor
        jobs = [(k, s, v) for k, s in enumerate(pts) for v in ("r", "w")]
        def one(j):
            _CTX.corner = corner
            return recovery_run(corner, lib, name, rnd, *j)
        with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
            res = list(ex.map(one, jobs))
        ok = [all(r[0] for (k, _, _), r in zip(jobs, res) if k == kk) for kk in range(len(pts))]
        why = {kk: [f"{v}: {w}" for (k, _, v), r in zip(jobs, res) if k == kk for w in r[1]] for kk in range(len(pts))}
        return ok, why, sum(r[2] for r in res)
    t0, ev = 4e-9, ()
    if kind in ("setup", "hold"):
        cycles, words, idx, d0 = trials(group, kind, pts, per)
    elif kind in ("period", "high", "low"):
        cycles, words, idx, d0 = clock_trials(kind, pts, per)
    elif kind == "sleep_hold":
        cycles, words, idx, d0, ev = sleep_hold_search(pts, per, ranges(corner, kind)[0], t0)
    else:
        raise ValueError(kind)
    d, tcs = deck(corner, lib, OUT / corner / f"{name}_r{rnd}" / "char.sp", cycles, mem_with(words), d0, ev,
                  words=list(words), t0=t0)
    sim = _sim(d)
    res = check(d.parent / "char.raw", corner, cycles, tcs)
    ok = [all(r["ok"] for r, j in zip(res, idx) if j == k) for k in range(len(pts))]
    why = {k: [w for r, j in zip(res, idx) if j == k for w in r["why"]] for k in range(len(pts))}
    return ok, why, sim


# --range NAME SAFE RISKY (ns): a search over a narrower range than ranges(). Used to re-run a clock
# search with a longer trial whose first cycles are the old trial's: on the same netlist every
# offset at which the old trial failed fails the new one too (same stimulus and state up to there),
# so its first failing offset is a natural risky end. The risky end is never tested itself
# (interior points only): a true figure beyond it (e.g. on another extraction) shows as
# '(range end)', a bound from the safe side, never an optimistic one.
RANGE_OVERRIDE: dict[tuple[str, str], tuple[float, float]] = {}
RANGE_OVERRIDE_NOTE = ("range narrowed (views_char --range): risky end = a failing offset of the "
                       "previous search whose trial is the first cycles of this one")


def search(corner: str, lib: Path, name: str, kind: str, group: str | None = None, k_points=None,
           rounds=None) -> dict:
    """Multi-point bisection of the range (safe end, risky end): each round tests k_points offsets
    inside the current bracket, equally spaced, ordered from the safe end (k = 1: plain bisection);
    the bracket becomes (last passing point before the first failure, first failing point). The
    figure is the last TESTED offset at which every trial from the safe end passed (conservative by
    at most the final bracket, span / (k + 1) ** rounds); no passing trial at all = an error (the
    macro fails even near the safe end); no failing trial = a bound near the risky end ('bounded').
    Why interior points only: a run costs its simulated time, and on the extracted macro every
    trial counts (~30 s of ngspice per simulated ns); plain bisection gives the finest bracket per
    trial."""
    k_points = k_points or K_POINTS
    rounds = rounds or ROUNDS
    safe, risky = RANGE_OVERRIDE.get((corner, name), ranges(corner, kind))
    hi, lo = safe, risky            # bracket (safe side, risky side)
    passed, failed, hist, sims = None, None, [], []
    for rnd in range(rounds):
        pts = list(np.linspace(hi, lo, k_points + 2)[1:-1])
        ok_k, why, sim = _round(corner, lib, name, kind, group, rnd, pts)
        sims.append(sim)
        hist.append(dict(points=[float(x) for x in pts], ok=ok_k, why={str(k): v for k, v in why.items() if v}))
        _log(corner, f"{name} round {rnd}: " + " ".join(f"{x * 1e9:.3f}:{'P' if o else 'F'}" for x, o in zip(pts, ok_k)))
        first_fail = next((k for k, o in enumerate(ok_k) if not o), None)
        if first_fail is None:
            hi = passed = pts[-1]
        else:
            if first_fail > 0:
                hi = passed = pts[first_fail - 1]
            lo = failed = pts[first_fail]
    out = dict(name=name, range=[safe, risky], k_points=k_points, rounds=rounds, history=hist, sim_s=sims)
    if (corner, name) in RANGE_OVERRIDE:
        out["range_note"] = RANGE_OVERRIDE_NOTE
    if kind in ("period", "low", "high"):
        out["trial"] = CLOCK_TRIAL
    if kind == "sleep_setup":
        out["follow_period"] = follow_period(corner)
    if passed is None:
        return out | dict(value=None, error=f"no trial passed (closest to the safe end: {failed * 1e9:.3f} ns)")
    return out | dict(value=float(passed), fail_at=None if failed is None else float(failed), bounded=failed is None,
                      resolution=float(abs(hi - lo)))


def nldm_run(corner: str, lib: Path) -> dict:
    """One run: for each CLK slew a read making every DOUT fall and one making it rise (bits carry
    the three loads), a repeated read (energy without DOUT switching), two writes, an idle CLK
    edge (CE 0), then pin-capacitance edges with no CLK. Cycles at the corner's period."""
    vdd = LIB_CORNERS[corner][2]
    per = period(corner)
    A, B, W = (0, 0), (15, 1), (1, 0)
    words = {A: 0x00, B: 0xFF, W: 0x00}
    cycles = []
    for s in SLEW:
        cycles += [cyc("r", *A, period=per, slew=s, exp_dout=0x00), cyc("r", *B, period=per, slew=s, exp_dout=0xFF)]
    cycles += [cyc("r", *B, period=per, exp_dout=0xFF, exp_word=0xFF), cyc("w", *W, period=per, data=0xFF, exp_word=0xFF),
               cyc("w", *W, period=per, data=0x00, exp_word=0x00), cyc("n", period=per)]
    cycles[-1]["clk"] = True
    loads = [LOAD[b % 3] for b in range(NB)]
    t0 = 4e-9
    tcs = cycle_times(cycles, t0)
    t_cap = tcs[-1] + per + 1e-9
    pins = [p for p in INPUTS if p != "CLK"]
    ev = []
    for k, p in enumerate(pins):
        ev += [(p, t_cap + k * 0.6e-9, 1), (p, t_cap + (len(pins) + 1) * 0.6e-9 + k * 0.6e-9, 0)]
    extra = 2 * (len(pins) + 2) * 0.6e-9 + 2e-9
    d, tcs = deck(corner, lib, OUT / corner / "nldm" / "char.sp", cycles, mem_with(words), 0xFF, ev,
                  loads=loads, extra=extra, words=list(words), t0=t0)
    sim = _sim(d)
    res = check(d.parent / "char.raw", corner, cycles, tcs)
    errors = [f"cycle {i}: {w}" for i, r in enumerate(res) for w in r["why"]]
    w = _wave(d.parent / "char.raw")
    t = w.t
    out = dict(sim_s=sim, errors=errors, slews=list(SLEW), loads=list(LOAD), period=per)
    tabs = {k: [[None] * 3 for _ in range(3)] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for si in range(3):
        for ci, rising in ((2 * si, False), (2 * si + 1, True)):
            tc = tcs[ci]
            for li in range(3):
                dl, tr = [], []
                for b in [b for b in range(NB) if b % 3 == li]:
                    y = w(f"v(dout{b})")
                    t50 = cross(t, y, vdd / 2, rising, tc, tc + per)
                    lo = cross(t, y, 0.2 * vdd if rising else 0.8 * vdd, rising, tc, tc + per)
                    hi = cross(t, y, 0.8 * vdd if rising else 0.2 * vdd, rising, tc, tc + per)
                    dl.append(t50 - tc)
                    tr.append(hi - lo)
                key = "rise" if rising else "fall"
                tabs[f"cell_{key}"][si][li] = max(dl)
                tabs[f"{key}_transition"][si][li] = max(tr)
    out.update(tabs)
    isup = -w("i(vdd)") * vdd - w("i(vret)") * bm.V_RET

    def energy(a, b):
        m = (t >= a) & (t <= b)
        return float(np.trapezoid(isup[m], t[m]))
    p_idle = energy(t_cap - 0.9e-9, t_cap - 0.1e-9) / 0.8e-9      # static power, no edge
    for name, ci in (("e_read", 6), ("e_write1", 7), ("e_write0", 8), ("e_idle_clk", 9)):
        a = tcs[ci] - 0.3e-9
        out[name] = energy(a, a + per) - p_idle * per
    out["e_write"] = max(out["e_write1"], out["e_write0"])
    out["p_static_awake"] = p_idle
    caps = {}
    for k, p in enumerate(pins):
        qs = []
        for te in (t_cap + k * 0.6e-9, t_cap + (len(pins) + 1) * 0.6e-9 + k * 0.6e-9):
            m = (t >= te - 0.02e-9) & (t <= te + 0.5e-9)
            qs.append(abs(float(np.trapezoid(w(f"i(v{p.lower()})")[m], t[m]))))
        caps[p] = max(qs) / vdd
    # CLK: the idle edge (CE 0), rise and fall
    qs = []
    for te in (tcs[9], tcs[9] + per / 2):
        m = (t >= te - 0.1e-9) & (t <= te + 0.5e-9)
        qs.append(abs(float(np.trapezoid(w("i(vclk)")[m], t[m]))))
    caps["CLK"] = max(qs) / vdd
    out["pin_cap"] = caps
    return out


PROBE_SLEWS = (0.3e-9, 0.45e-9, 0.7e-9, 1.0e-9)     # CLK 20-80 % beyond the NLDM's largest


def slew_probe(corner: str, lib: Path, slews=PROBE_SLEWS) -> dict:
    """Slower CLK edges than the NLDM's (which the Liberty caps with max_transition): for each slew,
    slowest last, a write of a word with that CLK edge (cells checked) and a read of it (DOUT
    checked; the data alternate so DOUT toggles). Reports every slew's outcome; the first failure
    may leave the macro in a bad state, so only the slews before it are proven."""
    per = period(corner)
    cycles, words, idx = [], {}, []
    for k, sl in enumerate(slews):
        d = 0x55 if k % 2 == 0 else 0xAA
        words[(k, 0)] = d ^ 0xFF
        cycles += [cyc("w", k, 0, data=d, period=per, slew=sl, exp_word=d),
                   cyc("r", k, 0, period=per, slew=sl, exp_dout=d, exp_word=d)]
        idx += [k, k]
    d, tcs = deck(corner, lib, OUT / corner / "clk_slew" / "char.sp", cycles, mem_with(words), 0xAA,
                  words=list(words), t0=4e-9)
    sim = _sim(d)
    res = check(d.parent / "char.raw", corner, cycles, tcs)
    ok = [all(r["ok"] for r, j in zip(res, idx) if j == k) for k in range(len(slews))]
    first_fail = next((k for k, o in enumerate(ok) if not o), None)
    return dict(slews=list(slews), ok=ok, why=[w for r in res for w in r["why"]], sim_s=sim,
                works_up_to=(slews[first_fail - 1] if first_fail else (None if first_fail == 0 else slews[-1])))


T_LEAK_IDLE = 20e-9     # awake idle run
T_LEAK_SLEEP = 2e-6     # sleep run from the settled sleep state: the start (an uic state is not a DC
                        # solution) lifts VDDA ~18 mV above VRET, which then settles with a time constant
                        # of ~50 ns at tt; after 300 ns VRET still sank 3 nA (measured), so 2 us
TMAX_LEAK = "2n"        # largest step of the sleep run: nothing switches there


def leakage_run(corner: str, lib: Path) -> dict:
    """Supply currents with every input at 0 (source convention: > 0 = the rail delivers).
    idle: SLEEP 0, from the awake idle state, mean over the last 5 ns of T_LEAK_IDLE.
    sleep: SLEEP 1 held at DC, from the settled sleep state (bench_sleep.sleep_state: the array on
    VRET, VDDP and the periphery at 0 V: VDDP takes milliseconds to collapse through nA of leakage,
    a transient from the awake state would measure a half-charged periphery), mean over the last
    third of T_LEAK_SLEEP; the drift against the middle third is recorded. Powers count each rail
    by its magnitude (a rail that sinks current is no credit)."""
    from plaquad.benches import bench_sleep as bs
    vdd = LIB_CORNERS[corner][2]
    mem = mem_with({})
    d_i, _ = deck(corner, lib, OUT / corner / "leak_idle" / "char.sp", [], mem, 0, (), extra=T_LEAK_IDLE, t0=0.0)
    d_s, _ = deck(corner, lib, OUT / corner / "leak_sleep" / "char.sp", [], mem, 0, (), extra=T_LEAK_SLEEP, t0=0.0,
                  state=bs.sleep_state(LIB_CORNERS[corner][3], mem, vdd), dc={"SLEEP": 1},
                  saves=["v(xdut.vddp)"], tmax=TMAX_LEAK)
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        sim = sum(ex.map(_sim, (d_i, d_s)))

    def mean(w, y, a, b):
        t = w.t
        m = (t >= a) & (t <= b)
        return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    wi, ws = _wave(d_i.parent / "char.raw"), _wave(d_s.parent / "char.raw")
    r = dict(sim_s=sim)
    te = T_LEAK_IDLE
    r["idle_vdd"], r["idle_vret"] = mean(wi, -wi("i(vdd)"), te - 5e-9, te), mean(wi, -wi("i(vret)"), te - 5e-9, te)
    te = T_LEAK_SLEEP
    r["sleep_vdd"], r["sleep_vret"] = (mean(ws, -ws("i(vdd)"), 2 * te / 3, te), mean(ws, -ws("i(vret)"), 2 * te / 3, te))
    mid = abs(mean(ws, -ws("i(vdd)"), te / 3, 2 * te / 3)) + abs(mean(ws, -ws("i(vret)"), te / 3, 2 * te / 3))
    r["sleep_drift"] = abs(r["sleep_vdd"]) + abs(r["sleep_vret"]) - mid
    r["sleep_pins"] = mean(ws, sum(np.abs(ws(f"i(v{p.lower()})")) for p in INPUTS), 2 * te / 3, te)
    r["sleep_vdda"] = mean(ws, ws("v(xdut.vdda)"), 2 * te / 3, te)
    r["sleep_vddp"] = mean(ws, ws("v(xdut.vddp)"), 2 * te / 3, te)
    r["p_idle"] = vdd * abs(r["idle_vdd"]) + bm.V_RET * abs(r["idle_vret"])
    r["p_sleep"] = vdd * abs(r["sleep_vdd"]) + bm.V_RET * abs(r["sleep_vret"])
    return r


SEARCHES = [(f"{g.lower()}_{k}", k, g) for g in ("ADDR", "DIN", "WE", "CE") for k in ("setup", "hold")] + \
    [("sleep_setup", "sleep_setup", None), ("sleep_hold", "sleep_hold", None),
     ("min_period", "period", None), ("min_high", "high", None), ("min_low", "low", None)]


def _frozen(src: Path, stem: str) -> Path:
    """A copy of a netlist under a name fixed by its content (build/views/char/net/), so that every
    run of a characterisation uses one netlist even while the design is being edited."""
    import hashlib
    key = hashlib.sha1(src.read_bytes()).hexdigest()[:12]
    dst = OUT / "net" / f"{stem}_{key}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    if not dst.exists():
        shutil.copy(src, dst)
    return dst


def frozen_library() -> Path:
    """The schematic macro: bench_macro's netlist (xschem + bench wire load), frozen."""
    return _frozen(bm.library(None), "plaquad")


def extracted_library(lib: Path | None = None):
    """The R+C extracted macro (make pex BLOCK=plaquad, bench_macro_pex.fixed_netlist), frozen,
    and its name map (schematic node names -> extracted pieces; with the array header's unlabelled
    internal nets, bench_sleep.pex_setup). lib: an already frozen copy."""
    from plaquad.benches import bench_sleep as bs
    src, nm = bs.pex_setup(lib)
    return (lib or _frozen(src, "plaquad_pex")), nm


def characterize(corner: str, jobs: int = 2, lib: Path | None = None, only=None, leakage_only=False,
                 leakage=True, nldm=True, slew=False) -> dict:
    """Everything for one Liberty corner -> build/views/char/<corner>/char.json (merged into what
    is there: timing and leakage may come from separate runs, each record names its netlist)."""
    global _SEM
    if _SEM is None:
        _SEM = threading.Semaphore(tool_run.jobs(jobs))
    lib = Path(lib).resolve() if lib else frozen_library()
    view = "extracted" if NM is not None else "schematic"
    if hasattr(bm, "GOOD_LIB"):
        bm.GOOD_LIB = lib           # the seed operating point of this very netlist
    _CTX.corner = corner
    with _SEM:                      # an ngspice run too (when not cached): inside the budget
        bm.seed_op(LIB_CORNERS[corner][3], lib)
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    tasks = {"leakage": lambda: leakage_run(corner, lib)} if (leakage or leakage_only) else {}
    if not leakage_only:
        if nldm:
            tasks["nldm"] = lambda: nldm_run(corner, lib)
        if slew:
            tasks["clk_slew_probe"] = lambda: slew_probe(corner, lib)
        for name, kind, g in SEARCHES:
            if only is None or name in only:
                tasks[name] = (lambda n=name, k=kind, gg=g: search(corner, lib, n, k, gg))
    out = {}
    def in_corner(f):
        def g():
            _CTX.corner = corner
            return f()
        return g
    with ThreadPoolExecutor(max_workers=len(tasks)) as ex:
        futs = {k: ex.submit(in_corner(f)) for k, f in tasks.items()}
        for k, f in futs.items():
            try:
                out[k] = f.result()
            except Exception as e:       # recorded: the Liberty writer refuses an incomplete set
                out[k] = dict(error=repr(e)[:2000])
            out[k]["netlist"], out[k]["view"] = str(lib.relative_to(ROOT)), view
            _log(corner, f"{k} done")
    out["corner"] = corner
    out["conditions"] = dict(zip(("model", "temp", "vdd"), LIB_CORNERS[corner][:3]))
    searched = [n for n, _, _ in SEARCHES if n in tasks]
    if searched and only is not None:               # some searches re-run: the record's others stay
        out["wall_s_" + "_".join(searched)] = time.time() - t0
    elif searched:
        out["netlist"], out["view"] = str(lib.relative_to(ROOT)), view
        out["wall_s"] = time.time() - t0            # wall time of the searches' process
        out["rounds"], out["k_points"] = ROUNDS, K_POINTS
    else:                                           # a separate run (NLDM, leakage, slew probe)
        out["wall_s_" + "_".join(tasks)] = time.time() - t0
    path = OUT / corner / "char.json"
    import fcntl
    with _JSON_LOCK, open(path.with_suffix(".lock"), "w") as lk:   # timing and leakage may run as two processes
        fcntl.flock(lk, fcntl.LOCK_EX)
        old = json.loads(path.read_text()) if path.exists() else {}
        old.update(out)
        # whole or not at all: `make views` reads this record (a stopped run leaves the last one)
        tmp = path.with_name(f".char.{os.getpid()}.tmp")
        tmp.write_text(json.dumps(old, indent=1))
        tmp.replace(path)
    return old


_JSON_LOCK = threading.Lock()


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="+", choices=list(LIB_CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, over all corners")
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--leakage-only", action="store_true")
    ap.add_argument("--no-leakage", action="store_true", help="timing only (leakage run separately)")
    ap.add_argument("--pex", action="store_true", help="the R+C extracted macro (make pex BLOCK=plaquad)")
    ap.add_argument("--lib", type=Path, help="a frozen netlist (build/views/char/net/plaquad[_pex]_<hash>.spice)")
    ap.add_argument("--rounds", type=int, default=ROUNDS)
    ap.add_argument("--slots", type=Path, help="share the --jobs budget with other runs through lock files here")
    ap.add_argument("--no-nldm", action="store_true", help="searches only (NLDM run separately)")
    ap.add_argument("--slew-probe", action="store_true", help="also: CLK edges slower than the NLDM's (slew_probe)")
    ap.add_argument("--range", nargs=4, action="append", default=[], metavar=("CORNER", "NAME", "SAFE_NS", "RISKY_NS"),
                    help="search NAME at CORNER over SAFE..RISKY ns instead of ranges()")
    a = ap.parse_args()
    ROUNDS = a.rounds
    for c_, n_, s_, r_ in a.range:
        RANGE_OVERRIDE[(c_, n_)] = (float(s_) * 1e-9, float(r_) * 1e-9)
    lib = a.lib.resolve() if a.lib else None
    if a.pex:
        lib, NM = extracted_library(lib)
    _SEM = _FileSlots(a.slots, tool_run.jobs(a.jobs)) if a.slots else threading.Semaphore(tool_run.jobs(a.jobs))
    with ThreadPoolExecutor(max_workers=len(a.corners)) as ex:      # corners share the job limit
        list(ex.map(lambda c: characterize(c, a.jobs, lib=lib, only=a.only, leakage=not a.no_leakage,
                                           nldm=not a.no_nldm, slew=a.slew_probe,
                                           leakage_only=a.leakage_only or c in ("ff_085C_1v98",)), a.corners))
