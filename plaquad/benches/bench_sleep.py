"""Duty-cycling benches on the whole macro at transistor level (issue 12 items 1-3):

  tb_sleep_current  total current from VDD + VRET (+ every input pin) in steady sleep, SLEEP high,
                    all other inputs at 0, VRET = 1.0 V; rows macro_sleep_tt27 / macro_sleep_ff85
  tb_retention      the array holds a checkerboard (both values in every word, alternating word to
                    word) through sleep at VRET 1.0 V, then every one of the 32 words is read back;
                    row macro_retention_fails = words read wrong (tt ss ff ff85)
  tb_sleep_wake     the same run: SLEEP release -> first read's SA valid and -> first write done
                    (all four nodes of every flipped cell at 90 %), VDD inrush peak at wake, every
                    word line's highest level between SLEEP rise and the first access (a WL glitch
                    on a cell at VRET is a disturb); row wake_write_time

Which macro: the committed top (blocks/plaquad/xschem/plaquad.sch), which runs its periphery on
VDDP behind blocks/pgate, as a schematic (rows <bench>, build/results/sleep.csv, reports/sleep.md)
and, in the full form, also as the R+C-extracted layout (`make pex BLOCK=plaquad`, capacitors as
bench_macro_pex.fixed_netlist gives them; rows <bench>@pex, build/results/sleep_pex.csv,
reports/sleep_pex.md; wake_write_time's sign-off view). On the extracted macro the decks are
bench_macro_pex.rewrite_deck'ed: initial conditions on every piece of a net, probes on one piece;
pgate's internal nets carry layout labels, the array header's (no labels) are found by topology.
`--swing`: the read's bitline swing at SE gated / header only (a study variant with the decoder on
WLEN) / ungated (a study variant with pgate removed), the cost of the gate.

Why the runs start IN sleep: the steady sleep state is set by leakage, and the gated periphery
supply VDDP takes milliseconds to collapse through nA of leakage (C ~ 5 pF), far beyond a
transient. A DC operating point cannot be used either: with nodesets on the 1024 storage nodes
ngspice's gmin and source stepping ended in a wrong state (VDDA 0.92 V, 355 uA at tt, measured).
So the transient starts in the state sleep converges to: cells at their stored values on VDDA =
VRET, header and pgate in their sleep state, every gated node (VDDP, the periphery, the
bitlines) at 0 V; `uic`, no operating point. Bitlines at 0 V are the worst case for the access devices of the
cells' high nodes (full VRET across them; the real bitlines float up to where leakage in equals
leakage out), so the sleep current measured this way is an upper bound. The current is
averaged over the last third of the run, and the drift against the middle third is reported.

Ideal elements are bench sources only. Models: the shared size-class models of plaquad/flow/models.py
through bench_macro.macro_head.
"""
from __future__ import annotations

import json
import sys
import math
import re
import time
from pathlib import Path

import numpy as np

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.benches.wave import RawWave as Wave, at, cross, ic_lines, window
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "plaquad_sleep"
V_RET = bm.V_RET
# corner -> (model corner whose VDD is used, temperature). tt27/ff85 in spec/corners.csv carry
# the 1.0 V of the array's retention rows; the macro's periphery sits on the full VDD.
CORNER = {"tt27": ("tt", 27), "ff85": ("ff", 85), "tt": ("tt", 27), "ss": ("ss", 125), "ff": ("ff", -40)}
SLEEP_CORNERS = ("tt27", "ff85")
RET_CORNERS = ("tt", "ss", "ff", "ff85")
T_I = 300e-9            # sleep-current run length
T_HOLD = 40e-9          # retention run: time asleep (the run starts in the settled sleep state)
T_WAKE_READ = bm.T_FIRST_READ     # first CLK rise after the SLEEP release (bench_macro: why 12 ns)
# V: a word line above this while asleep or waking counts as a disturb. The access nfets' threshold
# is ~0.4-0.5 V; below 0.3 V their current stays subthreshold, 2-3 decades under the on-current.
# Measured with the interlock: 0.07-0.10 V (coupling while VDDP ramps); without it: a full WL.
WL_GLITCH = 0.3


class PexWave(Wave):
    """A raw file of a deck rewritten for the extracted macro (bench_macro_pex.rewrite_deck), read
    under the schematic names (vmap.json beside it)."""
    def __init__(self, raw: Path):
        super().__init__(raw)
        vm = json.loads((Path(raw).parent / "vmap.json").read_text())["vmap"]
        for sname, piece in vm.items():
            if piece.lower() in self._i:
                self._i[sname.lower()] = self._i[piece.lower()]
                self.names[sname.lower()] = sname.lower()     # bench_macro.measure asks `name in w.names`


# ---- netlists ----
NETLIST: Path | None = None     # --netlist: a frozen macro netlist with bench wire load (bench_macro.library output)


def _base() -> Path:
    """The macro netlist with bench wire load: bench_macro.library() (the committed top,
    netlisted from the working tree), or NETLIST when given (a frozen copy, so that a run over
    several corners is not split by an edit of a block in the working tree mid-run)."""
    return NETLIST if NETLIST else bm.library()


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in the macro netlist")
    return m.group(0)


def is_gated(text: str) -> bool:
    """The top instantiates pgate and feeds the decoder from it."""
    top = _subckt(text, "plaquad").replace("\n+", " ")
    return (bool(re.search(r"^x\S*\s.*\spgate\s*$", top, re.M | re.I))
            and bool(re.search(r"^xdec\s.*\sWLENG\s", top, re.M)))


def library() -> Path:
    """The gated macro netlist (with bench wire load) under build/plaquad_sleep/net/; a top
    without the periphery gate is refused."""
    base = _base().read_text()
    if not is_gated(base):
        raise RuntimeError("the macro netlist has no periphery gate (pgate instance, xdec on WLENG)")
    out = BUILD / "net" / "plaquad_good.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != base:
        out.write_text(base)
    return out


# ---- deck -------------------------------------------------------------------------------------
def head(corner: str, title: str, lib: Path) -> tuple[list[str], float, Path]:
    model, temp = CORNER[corner]
    L, vdd, inc = bm.macro_head(model, title, lib)
    L = [f".temp {temp}" if x.startswith(".temp") else x for x in L]
    return L, vdd, inc


def ckb_memory() -> dict:
    """Checkerboard: word (r, A4) holds bm.pattern_data('ckb', r, A4)."""
    mem = {}
    for r in range(bm.NR):
        for a4 in (0, 1):
            for b, v in enumerate(bm.word_bits(bm.pattern_data("ckb", r, a4))):
                mem[bm.cell_of(r, a4, b)] = v
    return mem


def sleep_state(corner: str, mem: dict, vdd: float) -> dict:
    """Initial node voltages of the settled sleep state (module docstring)."""
    st = {}
    for (r, c), v in mem.items():
        for n in ("i1", "i2", "i3", "i4"):
            st[bm.cell_node(r, c, n)] = V_RET if ((n in ("i1", "i3")) == bool(v)) else 0.0
    st.update({"xdut.vdda": V_RET, "xdut.xhdr.slb": 0.0, "xdut.xhdr.hg": vdd, "xdut.xhdr.rg": 0.0})
    st.update({f"xdut.xpg.{n}": vdd for n in ("hg", "vpb", "vd0", "vd2", "slpx")})
    st.update({f"xdut.xpg.{n}": 0.0 for n in ("sb", "vpok", "vd1", "vpokd", "slpxb")})
    st["xdut.vddp"] = 0.0
    return st


def deck(corner: str, lib: Path, path: Path, ops: list[dict], mem: dict, t_wake: float | None,
         tstop: float, nm=None) -> Path:
    """SLEEP high from t = 0 (the run starts asleep), low at t_wake (None: stays asleep)."""
    L, vdd, inc = head(corner, "tb_sleep plaquad macro", lib)
    L += [bm.OPTIONS, f".include {inc}", f"Vret VRET 0 dc {V_RET}"]
    sleep = [(0.0, 1)] + ([(t_wake, 0)] if t_wake is not None else [])
    if ops:
        st, t_end = bm.stimulus(ops, vdd, ops[0]["t"], sleep, t_cyc=bm.period(CORNER[corner][0]))
    else:
        st = [f"V{n.lower()} {n} 0 dc 0" for n in ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)]
              + [f"DIN{b}" for b in range(bm.NB)]] + [f"Vsleep SLEEP 0 dc {vdd}"]
    L += st
    L.append("xdut " + " ".join("0" if p == "VSS" else p for p in bm.pin_order(lib)) + " plaquad")
    L += [f"Cdout{b} DOUT{b} 0 {bm.C_DOUT:.3e}" for b in range(bm.NB)]
    L += ic_lines([f"v({k})={x:.5g}" for k, x in sleep_state(corner, mem, vdd).items()])
    pins = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"din{b}" for b in range(bm.NB)] + ["sleep"]
    sv = ["v(clk)", "v(sleep)", "v(xdut.vdda)", "v(xdut.se)", "v(xdut.pchb)", "v(xdut.wlen)", "i(vdd)", "i(vret)"]
    sv += [f"i(v{p})" for p in pins]
    sv += ["v(xdut.vddp)", "v(xdut.xpg.slpx)", "v(xdut.wleng)", "v(xdut.xctl.act)"]
    sv += [f"v(xdut.wl{r})" for r in range(bm.NR)]
    if ops:
        sv += [f"v(xdut.bl{c})" for c in range(16)] + [f"v(xdut.bln{c})" for c in range(16)]
        sv += [f"v(xdut.saq{b})" for b in range(bm.NB)] + [f"v(xdut.saqb{b})" for b in range(bm.NB)]
        sv += [f"v(dout{b})" for b in range(bm.NB)]
    for (r, c) in sorted(mem):
        sv += [f"v({bm.cell_node(r, c, n)})" for n in ("i1", "i2", "i3", "i4")]
    L += [".control", "set filetype=binary"] + ["save " + " ".join(sv[i:i + 40]) for i in range(0, len(sv), 40)]
    L += [f"tran 10p {tstop:.4e} 0 {bm.TMAX} uic", f"write {path.stem}.raw", "echo RESULT done 1", ".endc", ".end"]
    ngspice.prepare_dir(path.parent)          # one thread, also for a deck only read back
    path.write_text("\n".join(L) + "\n")
    if nm is not None:        # the extracted macro: initial conditions on every piece, probes mapped
        from plaquad.benches.bench_macro_pex import rewrite_deck
        rewrite_deck(path, nm)
        dropped = json.loads((path.parent / "vmap.json").read_text())["ic_dropped"]
        if dropped:
            raise RuntimeError(f"sleep state not set on the extracted macro for {dropped[:8]}")
    return path


# ---- tb_sleep_current ---------------------------------------------------------------------------
def current_job(corner: str, lib: Path, tag: str, nm=None):
    mem = ckb_memory()
    d = deck(corner, lib, BUILD / f"tb_sleep_current_{tag}_{corner}" / "tb_sleep_current.sp", [], mem, None, T_I,
             nm=nm)
    reader = PexWave if nm is not None else Wave

    def fn():
        w = reader(d.parent / "tb_sleep_current.raw")
        t = w.t
        pins = ["clk", "ce", "we"] + [f"a{i}" for i in range(5)] + [f"din{b}" for b in range(bm.NB)] + ["sleep"]
        parts = {"VDD": -w("i(vdd)"), "VRET": -w("i(vret)")}
        pin_abs = sum(np.abs(w(f"i(v{p})")) for p in pins)
        last = lambda y: float(np.mean(window(t, y, 2 * T_I / 3, T_I)))
        mid = lambda y: float(np.mean(window(t, y, T_I / 3, 2 * T_I / 3)))
        i_vdd, i_ret, i_pin = last(parts["VDD"]), last(parts["VRET"]), last(pin_abs)
        # total from all supplies, each counted by its magnitude (a rail that sinks is not a credit)
        tot = abs(i_vdd) + abs(i_ret) + i_pin
        tot_mid = abs(mid(parts["VDD"])) + abs(mid(parts["VRET"])) + mid(pin_abs)
        bad = cells_wrong(w, mem, t[-1], V_RET)
        r = dict(corner=corner, tag=tag, i_vdd=i_vdd, i_vret=i_ret, i_pins=i_pin, total=tot, drift=tot - tot_mid,
                 cells_wrong=bad, vdda=last(w("v(xdut.vdda)")),
                 vddp=last(w("v(xdut.vddp)")),
                 wl_max=max(float(w(f"v(xdut.wl{k})").max()) for k in range(bm.NR)))
        return r
    return d, fn


def cells_wrong(w, mem: dict, when: float, vhi: float) -> int:
    bad = 0
    for (r, c), v in mem.items():
        a = at(w.t, w(f"v({bm.cell_node(r, c, 'i1')})"), when)
        b = at(w.t, w(f"v({bm.cell_node(r, c, 'i2')})"), when)
        if not ((a > 0.8 * vhi and b < 0.2 * vhi) if v else (a < 0.2 * vhi and b > 0.8 * vhi)):
            bad += 1
    return bad


# ---- tb_retention + tb_sleep_wake -------------------------------------------------------------
WRITE_WORD = (5, 1)


def retention_ops(t_wake: float, words=None) -> list[dict]:
    """After the release: read (0, 0) first (wake read), write WRITE_WORD with the complement
    (wake write), then read back `words` (every word by default; WRITE_WORD with its new data)."""
    words = words or [(r, a4) for a4 in (0, 1) for r in range(bm.NR)]
    wr, wc = WRITE_WORD
    ops = [dict(op="r", row=0, a4=0, t=t_wake + T_WAKE_READ),
           dict(op="w", row=wr, a4=wc, data=0xFF ^ bm.pattern_data("ckb", wr, wc))]
    ops += [dict(op="r", row=r, a4=c) for r, c in words if (r, c) != (0, 0)]
    return ops


def retention_job(corner: str, lib: Path, tag: str, words=None, nm=None):
    mem = ckb_memory()
    t_wk = T_HOLD
    ops = retention_ops(t_wk, words)
    per = bm.period(CORNER[corner][0])      # 8 ns at ss (spec/corners.csv t_cyc_ns)
    tstop = bm.clk_times(ops, ops[0]["t"], per)[-1] + per
    d = deck(corner, lib, BUILD / f"tb_retention_{tag}_{corner}" / "tb_retention.sp", ops, mem, t_wk, tstop, nm=nm)
    reader = PexWave if nm is not None else Wave

    def fn():
        model = CORNER[corner][0]
        vdd = float(ngspice.CORNERS[model]["vdd"])
        raw = d.parent / "tb_retention.raw"
        old, bm.Wave = bm.Wave, reader      # bench_macro's measurement on the numpy reader (memory)
        try:
            res = bm.measure(raw, model, ops, mem, ops[0]["t"], t_cyc=per)
        finally:
            bm.Wave = old
        w = reader(raw)
        t = w.t
        t_rel = cross(t, w("v(sleep)"), vdd / 2, False, t_wk - 1e-9)
        reads = [c for c in res["cycles"] if c["op"] == "r"]
        wrong = sum(1 for c in reads if not c["read_ok"])
        first_r = reads[0]
        wcyc = res["cycles"][1]
        wake_read = first_r["t_valid"] - t_rel if first_r["read_ok"] else math.nan
        # the written word's data must also read back right (its read is in the sweep)
        wr_ok = all(c["read_ok"] for c in reads if (c["row"], c["a4"]) == WRITE_WORD)
        wt = wcyc.get("write_time")
        wake_write = (wcyc["t_wl"] + wt - t_rel) if (wt is not None and not math.isnan(wt) and wr_ok) else math.nan
        i_vdd = -w("i(vdd)")
        win = (t >= t_rel) & (t <= ops[0]["t"])
        wl_glitch = max(float(window(t, w(f"v(xdut.wl{k})"), 0, ops[0]["t"]).max()) for k in range(bm.NR))
        r = dict(corner=corner, tag=tag, words=len(reads), wrong_words=wrong, errors=res["errors"],
                 cells_lost_in_sleep=cells_wrong(w, mem, t_rel, V_RET), wake_read=wake_read, wake_write=wake_write,
                 inrush_peak=float(i_vdd[win].max()) if win.any() else math.nan, wl_glitch=wl_glitch,
                 first_access=first_r.get("access", math.nan), first_swing=first_r.get("swing", math.nan),
                 read_access=res["read_access"], bl_swing=res["bl_swing"], write_time=res["write_time"],
                 clk_dout=res["clk_dout"])
        r["vddp_95"] = cross(t, w("v(xdut.vddp)"), 0.95 * vdd, True, t_rel) - t_rel
        r["slpx_fall"] = cross(t, w("v(xdut.xpg.slpx)"), vdd / 2, False, t_rel) - t_rel
        return r
    return d, fn


# ---- the cost of gating in the accesses: the bitline swing at SE ---------------------------------
def ungated_study(text: str, keep_header: bool = False) -> str:
    """STUDY variants (not designs, build/ only) for the swing the gate costs, measured on one
    bench: the committed top with the decoder on WLEN instead of pgate's WLENG and, unless
    keep_header, the periphery straight on VDD with pgate removed (the macro as it was before the
    gate). (ungated - gated) = the whole cost, (ungated - header only) = the header's IR drop,
    (header only - gated) = WLENG's two stages."""
    top = _subckt(text, "plaquad")
    L = []
    for ln in top.replace("\n+", " ").splitlines():
        f = ln.split()
        if f and f[0] == "xpg" and not keep_header:
            continue
        if f and f[0][0] in "xX" and f[0] != "xpg":
            f = [("VDD" if x == "VDDP" and not keep_header else ("WLEN" if x == "WLENG" else x)) for x in f]
            ln = " ".join(f)
        L.append(ln)
    return text.replace(top, "\n".join(L))


SWING_CORNERS = ("tt", "ff")


def swing_cost(corners=SWING_CORNERS, jobs: int = 2) -> list[dict]:
    """tb_pattern of bench_macro (checkerboard corner words: four writes, four reads) on the gated
    macro and on the two study variants of ungated_study (header only: header in, WLEN gate out;
    ungated): the bitline differential at SE and the WL -> SA-valid time of each."""
    variants = {"good": library()}
    for tag, keep in (("header_only_study", True), ("ungated_study", False)):
        p = BUILD / "net" / f"plaquad_{tag}.spice"
        p.write_text(ungated_study(variants["good"].read_text(), keep_header=keep))
        variants[tag] = p
    todo = []
    old = bm.GOOD_LIB
    try:
        for tag, lib in variants.items():
            # the starting operating point is the variant's own (its node names differ)
            bm.GOOD_LIB = lib
            todo += [(tag, bm.pattern_job(c, "ckb", lib, f"swing_{tag}")) for c in corners]
    finally:
        bm.GOOD_LIB = old
    res = bm._run_jobs([j for _, j in todo], jobs)
    out = [dict(variant=tag, corner=r["corner"], bl_swing=r["bl_swing"], read_access=r["read_access"], ok=r["ok"],
                errors=r["errors"], sim_s=r["sim_s"]) for (tag, _), r in zip(todo, res)]
    SWING_JSON.write_text(json.dumps({"netlist": bm._digest(variants["good"]), "runs": out}, indent=1))
    return out


SWING_JSON = BUILD / "swing_cost.json"


def swing_saved() -> list[dict]:
    """The last swing study, if it was run on the netlist the benches use now."""
    if not SWING_JSON.exists():
        return []
    d = json.loads(SWING_JSON.read_text())
    return d["runs"] if d["netlist"] == bm._digest(library()) else []


def swing_lines(sw: list[dict]) -> list[str]:
    by = {(r["variant"], r["corner"]): r for r in sw}
    corners = sorted({r["corner"] for r in sw}, key=lambda c: ("tt", "ss", "ff").index(c))
    L = ["", "Cost of gating in the read (bench_macro tb_pattern, checkerboard corner words, schematic + bench "
         "wire load; `python -m plaquad.benches.bench_sleep --swing`): smallest bitline differential at SE / worst "
         "WL -> SA valid over the four reads; the ungated macro is a study variant (pgate removed, "
         "periphery on VDD, decoder on WLEN), the header-only study variant keeps the header (decoder on WLEN).", "",
         "| corner | gated (committed) | header only (no WLEN gate) | ungated (study) | cost: header IR | cost: WLENG stages | cost: total |",
         "|---|---|---|---|---|---|---|"]
    for c in corners:
        g, n, u = (by.get((v, c)) for v in ("good", "header_only_study", "ungated_study"))
        if not (g and n and u):
            continue
        f = lambda r: f"{r['bl_swing'] * 1e3:.1f} mV / {r['read_access'] * 1e9:.3f} ns" + ("" if r["ok"] else " (READ WRONG)")
        L.append(f"| {c} | {f(g)} | {f(n)} | {f(u)} | {(u['bl_swing'] - n['bl_swing']) * 1e3:.1f} mV | "
                 f"{(n['bl_swing'] - g['bl_swing']) * 1e3:.1f} mV | {(u['bl_swing'] - g['bl_swing']) * 1e3:.1f} mV |")
    return L


# ---- header sizing data: pfet off-current and on-resistance per um against L ---------------------
IV_L = (0.15, 0.25, 0.35, 0.5, 1.0)
IV_CORNERS = {"ss": ("ss", 125, 1.62), "tt": ("tt", 27, 1.8), "ff": ("ff", -40, 1.98),
              "ff85": ("ff", 85, 1.98)}


def pfet_table(jobs: int = 2) -> dict:
    """(corner, L) -> (Ioff per um at Vgs = 0 and |Vds| = VDD, R*W in ohm*um at |Vgs| = VDD and
    |Vds| = 50 mV): the data the header is sized from (blocks/pgate/README.md). One W = 5 um pfet
    per length, kit models."""
    decks = []
    for c, (model, temp, vdd) in IV_CORNERS.items():
        L = [f"* pfet Ioff / Ron per um {c}", ngspice.model_lib(model), f".temp {temp}", f"Vs s 0 {vdd}", f"Vg g 0 {vdd}",
             "Vd d 0 0"]
        for k, l in enumerate(IV_L):
            L += [f"Vm{k} s s{k} 0", f"X{k} d g s{k} s sky130_fd_pr__pfet_01v8 W=5 L={l} nf=1"]
        L += [".control", "op"] + [f"echo RESULT ioff_{k} $&i(vm{k})" for k in range(len(IV_L))]
        L += ["alter vg dc=0", f"alter vd dc={vdd - 0.05:.4f}", "op"]
        L += [f"echo RESULT ion_{k} $&i(vm{k})" for k in range(len(IV_L))] + [".endc", ".end"]
        d = BUILD / "pfet_table" / f"iv_{c}.sp"
        d.parent.mkdir(parents=True, exist_ok=True)
        d.write_text("\n".join(L) + "\n")
        decks.append((c, d))
    outs = ngspice.run_many([d for _, d in decks], jobs)
    tab = {}
    for (c, d), o in zip(decks, outs):
        r = ngspice.measurements(o, [f"{x}_{k}" for x in ("ioff", "ion") for k in range(len(IV_L))], d)
        for k, l in enumerate(IV_L):
            tab[(c, l)] = (abs(r[f"ioff_{k}"]) / 5, 0.05 / abs(r[f"ion_{k}"]) * 5)
    return tab


# ---- entry --------------------------------------------------------------------------------------
def _n0(x) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.0f}"


def _ns(x):
    return round(x * 1e9, 3) if x is not None and not math.isnan(x) else math.nan


def rows_of(cur: list[dict], ret: list[dict], view: str = "") -> list[tuple]:
    """view: "" (schematic) or "@pex" (the extracted macro)."""
    rows = []
    for r in cur:
        v = r["total"] * 1e9 if r["cells_wrong"] == 0 else math.nan     # lost data voids the figure
        rows.append((f"macro_sleep_{r['corner']}", r["corner"], round(v, 3), "plaquad/tb_sleep_current" + view))
    for r in ret:
        rows.append(("macro_retention_fails", r["corner"], r["wrong_words"], "plaquad/tb_retention" + view))
        if r["corner"] in ("tt", "ss", "ff"):
            rows.append(("wake_write_time", r["corner"], _ns(r["wake_write"]), "plaquad/tb_sleep_wake" + view))
    return rows


def pex_setup(lib: Path | None = None):
    """The extracted macro (make pex, bench_macro_pex.fixed_netlist; or `lib`, a frozen copy of
    one) and its name map. The sleep
    state needs the array header's internal nets, which carry no label in its layout: found by
    topology (HG gates the VDD -> VDDA pfets, RG the VRET -> VDDA pfet, SLB drives HG's nfet)."""
    from plaquad.benches import bench_macro_pex as bx
    if lib is None:
        lib, _ = bx.fixed_netlist(out=BUILD / "pex" / "plaquad_pex_fixed.spice")
    nm = bx.NameMap(lib, bm.library(None))
    vdd, vdda, vret, vss = (nm.net_of[n] for n in ("vdd", "xhdr.vdda", "vret", "vss"))

    def gate_of(kind: str, a: str, b: str) -> str:
        g = {gg for dev, d, gg, s_ in nm.devs if kind in dev and {d, s_} == {a, b}}
        if len(g) != 1:
            raise RuntimeError(f"header: {len(g)} gate nets of {kind} between {a} and {b}")
        return g.pop()
    hg = gate_of("pfet", vdd, vdda)
    nm.net_of.update({"xhdr.hg": hg, "xhdr.rg": gate_of("pfet", vret, vdda), "xhdr.slb": gate_of("nfet", hg, vss)})
    return lib, nm


def run(short: bool = False, jobs: int = 2, report: bool = True) -> dict:
    """Campaign entry: the schematic macro, and in the full form also the R+C-extracted macro
    (the sign-off view of wake_write_time is plaquad/tb_sleep_wake@pex)."""
    out = run_view(short, jobs, report=False)
    if not short:
        out["pex_run"] = run_view(False, jobs, report=False, pex=True)
    if report:
        inp = {"sch": report_input(out)} | ({"pex": report_input(out["pex_run"])} if not short else {})
        ri.save(REPORT_INPUT, "bench_sleep", inp, f"python -m plaquad.benches.bench_sleep{' --short' if short else ''}")
        write_reports(inp)
    return out


REPORT_INPUT = "plaquad/sleep_report"


def report_input(out: dict) -> dict:
    """A view's results as write_report reads them; the swing-cost study it quotes (a file of build/)
    taken now, for the schematic view."""
    inp = {k: v for k, v in out.items() if k != "pex_run"}
    if not out.get("pex"):
        inp["swing"] = out.get("swing") or ri.optional("bench_sleep swing study", swing_saved) or []
    return inp


def write_reports(inp: dict, folder: Path = ROOT / "reports") -> list[Path]:
    """reports/sleep.md (schematic) and sleep_pex.md (extracted, full form) from the saved results."""
    out = [write_report(inp["sch"], folder / "sleep.md")]
    if inp.get("pex"):
        out.append(write_report(inp["pex"], folder / "sleep_pex.md"))
    return out


def run_view(short: bool = False, jobs: int = 2, report: bool = True,
             ret_corners=RET_CORNERS, sleep_corners=SLEEP_CORNERS, measure_only: bool = False,
             pex: bool = False) -> dict:
    """short: retention reads the four corner words (+ the written word) instead of all 32.
    measure_only: measure the raw files already in build/ (no simulation).
    pex: the same benches on the R+C-extracted macro; rows as
    <bench>@pex into build/results/sleep_pex.csv, report reports/sleep_pex.md."""
    t0 = time.time()
    lib, nm = pex_setup() if pex else (library(), None)
    tag = "pex" if pex else "good"
    words = [(0, 0), (0, 1), (15, 1), (15, 0), WRITE_WORD] if short else None
    todo = [retention_job(c, lib, tag, words, nm=nm) for c in ret_corners]
    todo += [current_job(c, lib, tag, nm=nm) for c in sleep_corners]
    if measure_only:        # the raw files in build/; simulation time from each run's stamp
        res = []
        for d, fn in todo:
            r = fn()
            st = d.parent / "sim_s.txt"
            r["sim_s"] = float(st.read_text().split()[0]) if st.exists() else math.nan
            res.append(r)
    else:
        res = bm._run_jobs(todo, jobs)
    tab = pfet_table(jobs)
    cur = [r for r in res if "total" in r]
    ret = [r for r in res if "wrong_words" in r]
    rows = rows_of(cur, ret, "@pex" if pex else "")
    ngspice.write_results(BUILD_ROOT / "results" / ("sleep_pex.csv" if pex else "sleep.csv"), rows)
    out = dict(current=cur, retention=ret, rows=rows, pfet=tab, short=short, wall=time.time() - t0, pex=pex)
    if report:
        write_report(out, ROOT / "reports" / "sleep_pex.md" if pex else None)
    return out


def write_report(out: dict, path: Path | None = None) -> Path:
    path = path or ROOT / "reports" / "sleep.md"
    L = [f"# Sleep, retention and wake on the whole macro (periphery gated by pgate{', short form' if out['short'] else ''}"
         f"{', R+C-extracted layout' if out.get('pex') else ''})", "",
         "Written by `python -m plaquad.benches.bench_sleep` (plaquad/benches/bench_sleep.py docstring: method).", "",
         "| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in out["current"]:
        L.append(f"| {r['corner']} | {r['i_vdd'] * 1e9:.2f} | {r['i_vret'] * 1e9:.2f} | {r['i_pins'] * 1e9:.3f} | "
                 f"{r['total'] * 1e9:.2f} | {r['drift'] * 1e9:.2f} | {r['vdda']:.3f} | {r['vddp']:.3f} | "
                 f"{r['cells_wrong']} | {_n0(r.get('sim_s', 0))} |")
    L += ["", "Accesses after the wake (every read and the write of the retention run; the ungated macro's "
          "figures are in reports/macro.md):", "",
          "| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |",
          "|---|---|---|---|---|"]
    for r in out["retention"]:
        L.append(f"| {r['corner']} | {_ns(r.get('read_access'))} | {(r.get('bl_swing') or math.nan) * 1e3:.1f} | "
                 f"{_ns(r.get('write_time'))} | {_ns(r.get('clk_dout'))} |")
    L += ["", "| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in out["retention"]:
        L.append(f"| {r['corner']} {r['tag']} | {r['words']} | {r['wrong_words']} | {r['cells_lost_in_sleep']} | "
                 f"{_ns(r['wake_read'])} | {_ns(r['wake_write'])} | {_ns(r.get('vddp_95', math.nan))} | "
                 f"{_ns(r.get('slpx_fall', math.nan))} | {r['inrush_peak'] * 1e3:.2f} | {r['wl_glitch']:.3f} | "
                 f"{_n0(r.get('sim_s', 0))} |")
    if out.get("pfet"):
        L += ["", "Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, "
              "|Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV", "",
              "| L (um) | " + " | ".join(IV_CORNERS) + " |", "|---|" + "---|" * len(IV_CORNERS)]
        for l in IV_L:
            L.append(f"| {l} | " + " | ".join(f"{out['pfet'][(c, l)][0] * 1e12:.3g} pA / {out['pfet'][(c, l)][1]:.0f} ohm*um"
                                             for c in IV_CORNERS) + " |")
    if not out.get("pex"):
        L += swing_lines(out["swing"] if "swing" in out else swing_saved())
    L += ["", "Rows: " + ", ".join(f"{a} {b} = {c}" for a, b, c, *_ in out["rows"]), ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan("\n".join(L) + "\n"))
    return path


if __name__ == "__main__":
    import argparse
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_sleep", write_reports))
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--only", choices=["current", "retention"])
    ap.add_argument("--reuse", action="store_true", help="re-measure decks whose raw file is current")
    ap.add_argument("--netlist", help="frozen macro netlist with bench wire load (bench_macro.library output)")
    ap.add_argument("--measure-only", action="store_true", help="measure the raw files in build/, simulate nothing")
    ap.add_argument("--swing", action="store_true", help="only the swing-cost study (tt, ff); the next full run reports it")
    ap.add_argument("--pex", action="store_true", help="on the R+C-extracted macro (make pex BLOCK=plaquad)")
    ap.add_argument("--corners", nargs="*", help="retention corners (default tt ss ff ff85)")
    a = ap.parse_args()
    bm.REUSE = a.reuse
    NETLIST = Path(a.netlist).resolve() if a.netlist else None
    if a.swing:
        print("\n".join(swing_lines(swing_cost(jobs=a.jobs))))
        sys.exit(0)
    run_view(a.short, a.jobs,
             ret_corners=() if a.only == "current" else (tuple(a.corners) if a.corners is not None else RET_CORNERS),
             sleep_corners=() if a.only == "retention" else SLEEP_CORNERS, measure_only=a.measure_only, pex=a.pex)
