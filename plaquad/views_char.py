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
  clock      minimum period (write a, write b, read a, read b at period P, CLK high P/2),
             minimum CLK high and CLK low width.
  leakage    idle (all inputs 0, SLEEP 0) and sleep (SLEEP 1, VRET 1.0 V, after the rail settles):
             total current from VDD and VRET.
"""
from __future__ import annotations

import inspect
import json
import math
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import bench_macro as bm
from . import ngspice
from .bench_periphery import Wave, at, cross, pwl

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "views" / "char"
NB = bm.NB

# Liberty corner -> (model section, temperature C, VDD, seed corner of bench_macro)
LIB_CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.80, "tt"),
    "ss_125C_1v62": ("ss", 125, 1.62, "ss"),
    "ff_n40C_1v98": ("ff", -40, 1.98, "ff"),
    "ff_085C_1v98": ("ff", 85, 1.98, "ff"),      # leakage only
}
T_CYC = 6.0e-9
T_SET = 1.0e-9          # nominal: inputs change 1 ns before the CLK rise, held to the next change
T_PRE = 2.5e-9          # a setup trial puts the wrong value on the pin this long before the rise
TR_IN = 50e-12          # input edge (0-100 %) of every pin not under test
# CLK transition 20-80 % (NLDM index_1). The largest is below the slowest edge that works: at tt
# a CLK edge of 0.45 ns (20-80 %) started no access at all (the input latches close, the control
# never launches; build/views/char/probe_slew), and 0.3 ns failed the same way once in the NLDM
# run (a read after two 0.12 ns reads). The Liberty limits CLK's max_transition to SLEW[-1].
SLEW = (0.02e-9, 0.08e-9, 0.2e-9)
LOAD = (0.002e-12, 0.015e-12, 0.06e-12)   # DOUT load (NLDM index_2)
C_DOUT = bm.C_DOUT
INPUTS = ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(NB)] + ["SLEEP"]

# search ranges (s) and points per round; (safe end first)
RANGES = {"setup": (2.0e-9, -0.9e-9), "hold": (2.0e-9, -0.9e-9),
          "sleep_setup": (5.0e-9, -1.0e-9), "sleep_hold": (2.0e-9, -4.0e-9),
          "period": (6.0e-9, 1.5e-9), "high": (3.0e-9, 0.1e-9), "low": (3.0e-9, 0.1e-9)}
K_POINTS = 5
ROUNDS = 3
T_SLEEP = 35e-9         # each SLEEP setup trial sleeps this long first (VDDA settles to VRET: 16-30 ns)


def bits(d: int) -> list[int]:
    return [(d >> b) & 1 for b in range(NB)]


def addr(row: int, a4: int) -> int:
    return row | (a4 << 4)


# ---- cycles ------------------------------------------------------------------------------------
def cyc(op, row=0, a4=0, data=0, period=T_CYC, high=None, slew=None, test=None, exp_dout=None, exp_word=None,
        gap_after=0.0):
    """op 'r' / 'w' / 'n' (CE 0). test = (pin group, 'setup'|'hold', offset, right, wrong) moves
    the group's edge to tc - offset (setup) or tc + offset (hold). exp_dout: word expected on DOUT
    before the next rise; exp_word: word expected in (row, a4) at the end of the cycle."""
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


def stimulus(cycles: list[dict], vdd: float, t0: float, extra_events=()) -> tuple[list[str], list[float], float]:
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
        pts, cur = [(0.0, 0.0)], 0
        for te, lvl, ramp in sorted(ev[p]):
            if lvl != cur:
                a = max(te, pts[-1][0] + 1e-13)
                pts += [(a, vdd * cur), (a + ramp, vdd * lvl)]
                cur = lvl
        lines.append(pwl(f"V{p.lower()}", p, pts))
    return lines, tcs, t


def deck(corner: str, lib: Path, path: Path, cycles: list[dict], mem0: dict, dout0: int, extra_events=(),
         loads=None, extra: float = 0.0, words=(), t0: float = 2e-9) -> tuple[Path, list[float]]:
    model, temp, vdd, seed = LIB_CORNERS[corner]
    if hasattr(bm, "macro_head"):        # bench_macro's model set-up (shared size-class models)
        L, _, inc = bm.macro_head(seed, f"plaquad characterisation {corner}", lib, section=model)
        L[2], L[3] = f".temp {temp}", f"Vdd VDD 0 {vdd}"
    else:
        L, inc = [f"* plaquad characterisation {corner}", ngspice.model_lib(model), f".temp {temp}",
                  f"Vdd VDD 0 {vdd}"], lib
    L += [bm.OPTIONS, f".include {inc}", f"Vret VRET 0 dc {bm.V_RET}"]
    st, tcs, tend = stimulus(cycles, vdd, t0, extra_events)
    L += st
    L.append("xdut " + " ".join("0" if p == "VSS" else p for p in bm.pin_order(lib)) + " plaquad")
    loads = loads or [C_DOUT] * NB
    L += [f"Cdout{b} DOUT{b} 0 {loads[b]:.4e}" for b in range(NB)]
    from .bench_periphery import ic_lines
    L += ic_lines([f"v({k})={x:.5g}" for k, x in bm.init_state(seed, lib, mem0, bits(dout0), vdd).items()])
    sv = ["v(clk)", "v(sleep)", "v(xdut.vdda)", "i(vdd)", "i(vret)"] + [f"i(v{p.lower()})" for p in INPUTS]
    sv += [f"v(dout{b})" for b in range(NB)]
    for r, a4 in sorted(set(words)):
        for b in range(NB):
            rr, cc = bm.cell_of(r, a4, b)
            sv += [f"v({bm.cell_node(rr, cc, 'i1')})", f"v({bm.cell_node(rr, cc, 'i2')})"]
    L += [".control", "set filetype=binary", "save " + " ".join(sv),
          f"tran 10p {tend + extra:.4e} 0 {bm.TMAX} uic", f"write {path.stem}.raw", "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path, tcs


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
    w = Wave(raw)
    t = w.t
    out = []
    for c, tc in zip(cycles, tcs):
        te = tc + c["period"]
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
def trials(group: str, kind: str, offsets: list[float]) -> tuple[list[dict], dict, list[int], list[tuple]]:
    """Cycles (two per offset, both switching directions), preloaded words, first DOUT, trial index
    of every cycle (None = not a trial)."""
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
                cycles.append(cyc("r", *rt, test=(group, kind, off, addr(*rt), addr(*wr)), exp_dout=d))
                d0 = 0xAA if d0 is None else d0
            elif group == "DIN":
                rw = (i % 16, i // 16)
                d = 0x55 if j == 0 else 0xAA
                words[rw] = d ^ 0xFF
                cycles.append(cyc("w", *rw, data=d, test=(group, kind, off, d, d ^ 0xFF), exp_word=d))
            elif group == "WE":
                rw = (i % 16, i // 16)
                d = 0x55 if k % 2 == 0 else 0xAA
                if j == 0:        # intended write
                    words[rw] = d ^ 0xFF
                    cycles.append(cyc("w", *rw, data=d, test=(group, kind, off, 1, 0), exp_word=d))
                else:             # intended read; a spurious write would store ~d
                    words[rw] = d
                    c = cyc("r", *rw, test=(group, kind, off, 0, 1), exp_dout=d, exp_word=d)
                    c["data"] = d ^ 0xFF
                    cycles.append(c)
                    d0 = d ^ 0xFF if d0 is None else d0
            elif group == "CE":
                rw = (i % 16, i // 16)
                d = 0x55 if j == 0 else 0xAA
                words[rw] = d ^ 0xFF
                if j == 0:        # intended write
                    cycles.append(cyc("w", *rw, data=d, test=(group, kind, off, 1, 0), exp_word=d))
                else:             # intended no access (WE 1, DIN d on the pins): the word must stay
                    c = cyc("w", *rw, data=d, test=(group, kind, off, 0, 1), exp_word=d ^ 0xFF)
                    c["clk"] = True
                    cycles.append(c)
            else:
                raise ValueError(group)
            idx.append(k)
    return cycles, words, idx, (d0 if d0 is not None else 0)


def clock_trials(kind: str, values: list[float]):
    """period P: write a, write b, read a, read b at period P (CLK high P/2); low w: the same at
    CLK high 3 ns, CLK low w; high w: write a, read a with CLK high w, period 6 ns."""
    cycles, words, idx = [], {}, []
    for k, v in enumerate(values):
        a, b = (k, 0), (k, 1)
        if kind in ("period", "low"):
            d = 0x55
            words[a], words[b] = d ^ 0xFF, d
            per, hi = (v, v / 2) if kind == "period" else (T_CYC / 2 + v, T_CYC / 2)
            cs = [cyc("w", *a, data=d, period=per, high=hi, exp_word=d),
                  cyc("w", *b, data=d ^ 0xFF, period=per, high=hi, exp_word=d ^ 0xFF),
                  cyc("r", *a, period=per, high=hi, exp_dout=d, exp_word=d),
                  cyc("r", *b, period=per, high=hi, exp_dout=d ^ 0xFF, exp_word=d ^ 0xFF)]
            d0 = 0xAA
        else:
            d = 0x55 if k % 2 == 0 else 0xAA
            words[a] = d ^ 0xFF
            cs = [cyc("w", *a, data=d, high=v, exp_word=d), cyc("r", *a, high=v, exp_dout=d, exp_word=d)]
            d0 = 0xAA
        cycles += cs
        idx += [k] * len(cs)
    return cycles, words, idx, d0


def cycle_times(cycles, t0):
    out, t = [], t0
    for c in cycles:
        out.append(t)
        t += c["period"] + c["gap_after"]
    return out


def sleep_trials(kind: str, offsets: list[float], t0: float):
    """sleep_setup s: SLEEP high for T_SLEEP, falls s before the CLK rise of a read.
    sleep_hold h: SLEEP rises h after the CLK rise of a read (and falls 10 ns later).
    Each read's word (and DOUT) must be right; the next trial follows the wake."""
    cycles, words, idx, ev = [], {}, [], []
    s_max = max(RANGES["sleep_setup"])
    for k, off in enumerate(offsets):
        rw = (k, 0)
        d = 0x55 if k % 2 == 0 else 0xAA
        words[rw] = d
        gap = (T_SLEEP + s_max + 2e-9) if kind == "sleep_setup" else 14e-9
        cycles.append(cyc("r", *rw, exp_dout=d, exp_word=d, gap_after=gap))
        idx.append(k)
    tcs = cycle_times(cycles, t0)
    for tc, off in zip(tcs, offsets):
        if kind == "sleep_setup":
            ev += [("SLEEP", tc - off - T_SLEEP, 1), ("SLEEP", tc - off, 0)]
        else:
            ev += [("SLEEP", tc + off, 1), ("SLEEP", tc + off + 10e-9, 0)]
    return cycles, words, idx, 0xAA, ev


# ---- running ------------------------------------------------------------------------------------
import threading
_SEM = None


def _sim(d: Path) -> float:
    """Simulate a deck unless its raw file is current (stamp = digest of the deck)."""
    import hashlib
    dig = hashlib.sha1(d.read_bytes()).hexdigest()[:16]
    stamp = d.parent / "sim_s.txt"
    if stamp.exists() and stamp.read_text().split()[1] == dig and (d.parent / f"{d.stem}.raw").exists():
        return float(stamp.read_text().split()[0])
    with _SEM:
        t = time.time()
        if "threads" in inspect.signature(ngspice.run).parameters:
            ngspice.run(d, timeout=6 * 3600, threads=getattr(bm, "THREADS", None))
        else:
            ngspice.run(d, timeout=6 * 3600)
        dt = time.time() - t
    stamp.write_text(f"{dt:.1f} {dig}\n")
    return dt


def _log(corner, msg):
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / corner / "log.txt", "a") as fh:
        fh.write(time.strftime("%H:%M:%S ") + msg + "\n")


def search(corner: str, lib: Path, name: str, kind: str, group: str | None = None, k_points=K_POINTS,
           rounds=None) -> dict:
    """Multi-point bisection from the safe (large) end. Returns the smallest offset/width at
    which every trial from the safe end passed, with the bracket it was narrowed to."""
    rounds = rounds or ROUNDS
    safe, risky = RANGES[kind if kind in RANGES else "setup"]
    pts = list(np.linspace(safe, risky, k_points))
    passed, failed, hist, sims = None, None, [], []
    for rnd in range(rounds):
        t0 = 4e-9
        ev = ()
        if kind in ("setup", "hold"):
            cycles, words, idx, d0 = trials(group, kind, pts)
        elif kind in ("period", "high", "low"):
            cycles, words, idx, d0 = clock_trials(kind, pts)
        else:
            t0 = 4e-9 + T_SLEEP + max(RANGES["sleep_setup"]) + 1e-9
            cycles, words, idx, d0, ev = sleep_trials(kind, pts, t0)
        mem = mem_with(words)
        d, tcs = deck(corner, lib, OUT / corner / f"{name}_r{rnd}" / "char.sp", cycles, mem, d0, ev,
                      words=list(words), t0=t0)
        sims.append(_sim(d))
        res = check(d.parent / "char.raw", corner, cycles, tcs)
        ok_k = [all(r["ok"] for r, j in zip(res, idx) if j == k) for k in range(len(pts))]
        why = {k: [w for r, j in zip(res, idx) if j == k for w in r["why"]] for k in range(len(pts))}
        hist.append(dict(points=[float(x) for x in pts], ok=ok_k, why={str(k): v for k, v in why.items() if v}))
        _log(corner, f"{name} round {rnd}: " + " ".join(f"{x * 1e9:.3f}:{'P' if o else 'F'}" for x, o in zip(pts, ok_k)))
        first_fail = next((k for k, o in enumerate(ok_k) if not o), None)
        if first_fail == 0 and passed is None:
            return dict(name=name, value=None, error="fails at the safe end of the range", history=hist, sim_s=sims)
        if first_fail is None:
            passed = pts[-1]
            if failed is None:      # the whole range passes: the figure is bounded by the range end
                return dict(name=name, value=float(passed), bounded=True, history=hist, sim_s=sims)
        else:
            passed = pts[first_fail - 1] if first_fail > 0 else passed
            failed = pts[first_fail]
        pts = list(np.linspace(passed, failed, k_points + 2)[1:-1])
    return dict(name=name, value=float(passed), fail_at=float(failed), bounded=False, history=hist, sim_s=sims)


def nldm_run(corner: str, lib: Path) -> dict:
    """One run: for each CLK slew a read making every DOUT fall and one making it rise (bits carry
    the three loads), a repeated read (energy without DOUT switching), two writes, an idle CLK
    edge (CE 0), then pin-capacitance edges with no CLK."""
    vdd = LIB_CORNERS[corner][2]
    A, B, W = (0, 0), (15, 1), (1, 0)
    words = {A: 0x00, B: 0xFF, W: 0x00}
    cycles = []
    for s in SLEW:
        cycles += [cyc("r", *A, slew=s, exp_dout=0x00), cyc("r", *B, slew=s, exp_dout=0xFF)]
    cycles += [cyc("r", *B, exp_dout=0xFF, exp_word=0xFF), cyc("w", *W, data=0xFF, exp_word=0xFF),
               cyc("w", *W, data=0x00, exp_word=0x00), cyc("n")]
    cycles[-1]["clk"] = True
    loads = [LOAD[b % 3] for b in range(NB)]
    t0 = 4e-9
    tcs = cycle_times(cycles, t0)
    t_cap = tcs[-1] + T_CYC + 1e-9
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
    w = Wave(d.parent / "char.raw")
    t = w.t
    out = dict(sim_s=sim, errors=errors, slews=list(SLEW), loads=list(LOAD))
    tabs = {k: [[None] * 3 for _ in range(3)] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for si in range(3):
        for ci, rising in ((2 * si, False), (2 * si + 1, True)):
            tc = tcs[ci]
            for li in range(3):
                dl, tr = [], []
                for b in [b for b in range(NB) if b % 3 == li]:
                    y = w(f"v(dout{b})")
                    t50 = cross(t, y, vdd / 2, rising, tc, tc + T_CYC)
                    lo = cross(t, y, 0.2 * vdd if rising else 0.8 * vdd, rising, tc, tc + T_CYC)
                    hi = cross(t, y, 0.8 * vdd if rising else 0.2 * vdd, rising, tc, tc + T_CYC)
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
    tn = tcs[9]
    p_idle = energy(t_cap - 0.9e-9, t_cap - 0.1e-9) / 0.8e-9      # static power, no edge
    for name, ci in (("e_read", 6), ("e_write1", 7), ("e_write0", 8), ("e_idle_clk", 9)):
        a = tcs[ci] - 0.3e-9
        out[name] = energy(a, a + T_CYC) - p_idle * T_CYC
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
    for te in (tcs[9], tcs[9] + T_CYC / 2):
        m = (t >= te - 0.1e-9) & (t <= te + 0.5e-9)
        qs.append(abs(float(np.trapezoid(w("i(vclk)")[m], t[m]))))
    caps["CLK"] = max(qs) / vdd
    out["pin_cap"] = caps
    return out


def leakage_run(corner: str, lib: Path, t_idle=20e-9, t_sleep=200e-9) -> dict:
    """All inputs 0; idle for t_idle, then SLEEP for t_sleep: mean supply current over the last
    5 ns of idle and the last 40 ns of sleep, from VDD and from VRET (source convention: >0 = the
    rail delivers)."""
    vdd = LIB_CORNERS[corner][2]
    t0 = t_idle
    ev = [("SLEEP", t0, 1)]
    d, _ = deck(corner, lib, OUT / corner / "leak" / "char.sp", [], mem_with({}), 0, ev, extra=t0 + t_sleep, t0=0.0)
    sim = _sim(d)
    w = Wave(d.parent / "char.raw")
    t = w.t
    ivdd, iret = -w("i(vdd)"), -w("i(vret)")

    def mean(y, a, b):
        m = (t >= a) & (t <= b)
        return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    r = dict(sim_s=sim)
    r["idle_vdd"], r["idle_vret"] = mean(ivdd, t0 - 5e-9, t0 - 0.1e-9), mean(iret, t0 - 5e-9, t0 - 0.1e-9)
    te = t0 + t_sleep
    r["sleep_vdd"], r["sleep_vret"] = mean(ivdd, te - 40e-9, te), mean(iret, te - 40e-9, te)
    r["sleep_vdda"] = mean(w("v(xdut.vdda)"), te - 40e-9, te)
    r["p_idle"] = vdd * r["idle_vdd"] + bm.V_RET * r["idle_vret"]
    r["p_sleep"] = vdd * r["sleep_vdd"] + bm.V_RET * r["sleep_vret"]
    return r


SEARCHES = [(f"{g.lower()}_{k}", k, g) for g in ("ADDR", "DIN", "WE", "CE") for k in ("setup", "hold")] + \
    [("sleep_setup", "sleep_setup", None), ("sleep_hold", "sleep_hold", None),
     ("min_period", "period", None), ("min_high", "high", None), ("min_low", "low", None)]


def frozen_library() -> Path:
    """A copy of bench_macro's macro netlist under a name fixed by its content, so that every run
    of a characterisation uses one netlist even while the schematics are being edited."""
    import hashlib
    src = bm.library(None)
    key = hashlib.sha1(src.read_bytes()).hexdigest()[:12]
    dst = OUT / "net" / f"plaquad_{key}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    if not dst.exists():
        shutil.copy(src, dst)
    return dst


def characterize(corner: str, jobs: int = 2, lib: Path | None = None, only=None, leakage_only=False) -> dict:
    """Everything for one Liberty corner -> build/views/char/<corner>/char.json."""
    global _SEM
    if _SEM is None:
        _SEM = threading.Semaphore(jobs)
    lib = Path(lib).resolve() if lib else frozen_library()
    if hasattr(bm, "GOOD_LIB"):
        bm.GOOD_LIB = lib           # the seed operating point of this very netlist
    bm.seed_op(LIB_CORNERS[corner][3], lib)
    (OUT / corner).mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    tasks = {"leakage": lambda: leakage_run(corner, lib)}
    if not leakage_only:
        tasks["nldm"] = lambda: nldm_run(corner, lib)
        for name, kind, g in SEARCHES:
            if only is None or name in only:
                tasks[name] = (lambda n=name, k=kind, gg=g: search(corner, lib, n, k, gg))
    out = {}
    with ThreadPoolExecutor(max_workers=len(tasks)) as ex:
        futs = {k: ex.submit(f) for k, f in tasks.items()}
        for k, f in futs.items():
            try:
                out[k] = f.result()
            except Exception as e:       # recorded: the Liberty writer refuses an incomplete set
                out[k] = dict(error=repr(e)[:2000])
            _log(corner, f"{k} done")
    out["corner"] = corner
    out["conditions"] = dict(zip(("model", "temp", "vdd"), LIB_CORNERS[corner][:3]))
    out["netlist"] = str(lib.relative_to(ROOT))
    out["wall_s"] = time.time() - t0
    out["rounds"], out["k_points"] = ROUNDS, K_POINTS
    path = OUT / corner / "char.json"
    old = json.loads(path.read_text()) if path.exists() else {}
    old.update(out)
    path.write_text(json.dumps(old, indent=1))
    return old


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("corners", nargs="+", choices=list(LIB_CORNERS))
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, over all corners")
    ap.add_argument("--only", nargs="*")
    ap.add_argument("--leakage-only", action="store_true")
    ap.add_argument("--lib", type=Path, help="a frozen netlist (build/views/char/net/plaquad_<hash>.spice)")
    ap.add_argument("--rounds", type=int, default=ROUNDS)
    a = ap.parse_args()
    ROUNDS = a.rounds
    _SEM = threading.Semaphore(a.jobs)
    with ThreadPoolExecutor(max_workers=len(a.corners)) as ex:      # corners share the job limit
        list(ex.map(lambda c: characterize(c, a.jobs, lib=a.lib, only=a.only,
                                           leakage_only=a.leakage_only or c in ("ff_085C_1v98",)), a.corners))
