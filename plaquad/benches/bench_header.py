"""Benches of blocks/header on its own and its share of the macro's sleep current.

  tb_header_sleep  the header alone, asleep (SLEEP = VDD), DC operating point at tt 27 C, ff 85 C
                   and ff -40 C with the periphery's full VDD and VRET = 1.0 V, two loads on VDDA:
                   'open' (nothing but the header on VDDA: VRET must sink whatever the off main
                   pfet and the drain junctions push into VDDA; the sign of the VRET current) and
                   'held' (VDDA held at 1.0 V by a bench source: the current the header itself
                   delivers into VDDA, which a real array at VRET would see as a credit or a load).
  tb_wake          wake time, sleep level and the IR drop of a read and of the worst write (8
                   columns) with the real 16 x 16 QCCM12T array on VDDA: bench_periphery.run_wake
                   (the same bench as the gate's supporting wake_time row).
  macro sleep      the whole macro (periphery gated) asleep at tt 27 C, ff 85 C and ff -40 C:
                   bench_sleep.current_job; the VRET current there says whether the rail sources
                   or sinks with the real array and periphery.

`python -m plaquad.benches.bench_header [--no-macro] [--jobs N]` writes reports/header.md. Ideal elements
are bench sources only; the header is the xschem netlist of blocks/header/xschem/header.sch.
"""
from __future__ import annotations

import math
import time
from pathlib import Path

from plaquad.flow import models
from plaquad.flow import ngspice
from plaquad.benches import bench_periphery as bp
from plaquad.benches import wave
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "header_bench"
# corner -> (model section, temperature, VDD of the always-on supply). The header sits on the
# periphery's full VDD in sleep; only VRET (and so the array) is at 1.0 V.
SLEEP_CORNERS = {"tt27": ("tt", 27, 1.8), "ff85": ("ff", 85, 1.98), "ffm40": ("ff", -40, 1.98),
                 # the slowest sleep entry of the PVT grid (entry_pvt): the retention pfet at |Vgs| = VRET
                 # with the most reverse body bias (body at VDD = 1.98 V) and the ss threshold at -40 C
                 "ssm40": ("ss", -40, 1.98)}
V_RET = 1.0
# Largest rise of VRET one sleep entry may cause on a supply that only sources (design choice: 5 % of
# the 1.0 V retention level; the macro datasheet sizes the VRET decoupling from it, sec_vret)
VRET_RISE_MAX = 0.05


REUSE = False        # --reuse: a deck whose text (and included netlist) is unchanged since its last run is not re-simulated


def _run(decks: list[Path], jobs: int) -> list[str]:
    """ngspice.run_many, or with REUSE the stdout kept from an earlier run of the identical deck."""
    import hashlib
    import re

    def digest(d: Path) -> str:
        txt = d.read_text()
        inc = [Path(x) for x in re.findall(r"^\.include\s+(\S+)", txt, re.M)]
        return hashlib.sha256((txt + "".join(i.read_text() for i in inc if i.exists())).encode()).hexdigest()
    todo = [d for d in decks if not (REUSE and d.with_suffix(".stdout").exists()
                                     and d.with_suffix(".digest").exists()
                                     and d.with_suffix(".digest").read_text() == digest(d))]
    for d, o in zip(todo, ngspice.run_many(todo, jobs)):
        d.with_suffix(".stdout").write_text(o)
        d.with_suffix(".digest").write_text(digest(d))
    return [d.with_suffix(".stdout").read_text() for d in decks]


def sleep_deck(corner: str, lib: Path, load: str, path: Path) -> Path:
    model, temp, vdd = SLEEP_CORNERS[corner]
    L = [f"* tb_header_sleep {corner} {load}", ngspice.model_lib(model), f".temp {temp}", f".include {lib}",
         f"Vdd VDD 0 {vdd}", f"Vsl SLEEP 0 {vdd}", f"Vret VRET 0 {V_RET}"]
    if load == "held":
        L.append(f"Vva VDDA 0 {V_RET}")
    L += ["xh SLEEP VDDA VRET VDD 0 header", ".nodeset v(VDDA)=1.0", ".control", "op",
          # currents out of each bench source's + terminal (ngspice reports i(V) into it)
          "let ivdd = -i(Vdd)", "let iret = -i(Vret)", "let va = v(VDDA)",
          "echo RESULT i_vdd $&ivdd", "echo RESULT i_vret $&iret", "echo RESULT vdda $&va"]
    if load == "held":
        L += ["let iva = i(Vva)", "echo RESULT i_into_vdda $&iva"]
    L += [".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def header_sleep(corners=tuple(SLEEP_CORNERS), jobs: int = 2, lib: Path | None = None, tag: str = "good") -> dict:
    """{(corner, load): {i_vdd, i_vret, vdda[, i_into_vdda]}} in A / V. i_vret > 0: VRET sources;
    i_into_vdda > 0: the header pushes current into the held VDDA node (from VDD)."""
    lib = lib or bp.library(blocks=("header",))
    keys, decks = [], []
    for c in corners:
        for load in ("open", "held"):
            keys.append((c, load))
            decks.append(sleep_deck(c, lib, load, BUILD / f"tb_header_sleep_{tag}_{c}_{load}" / "tb.sp"))
    outs = _run(decks, jobs)
    return {k: ngspice.measurements(o, ["i_vdd", "i_vret", "vdda"] + (["i_into_vdda"] if k[1] == "held" else []), d)
            for k, d, o in zip(keys, decks, outs)}


# ---- tb_sleep_entry: header + 16 x 16 array, from the active state into a long sleep ---------
T_ENTRY = 5e-9
ENTRY_PROBES = (0.05e-6, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6)      # s after SLEEP rises
ENTRY_ARRAY_CORNERS = ("ffm40", "ssm40")


def entry_deck(corner: str, lib: Path, path: Path, tstop: float = 1.2e-6, c_dec: float | None = None) -> Path:
    """The array (checkerboard) starts at the active VDD, SLEEP rises at T_ENTRY and stays; the
    bitlines are held precharged at VDD (bench pfets, as the idle ungated macro holds them), all
    WLs low. i(VRET) against time: how long the rail sinks after a sleep entry (vret_sink).
    c_dec: VRET from a supply that only sources (bench elements: the ideal 1.0 V source behind a
    near-ideal diode, ~4 mV forward at the nA the array draws, fA reverse) with c_dec of decoupling
    on VRET: how far the entry charge lifts the rail (the datasheet's decoupling requirement)."""
    model, temp, vdd = SLEEP_CORNERS[corner]
    vret = [f"Vret VRET 0 dc {V_RET}"] if c_dec is None else [
        f"Vret VREG 0 dc {V_RET}", "Dreg VREG VRET dsrc", ".model dsrc D(is=1e-15 n=0.01)",
        f"Cdec VRET 0 {c_dec:.4e}"]
    # the header, 256 cells and the bench's precharge pfets on the shared size-class models
    # (plaquad/flow/models.py, same answers as the kit's subckts): with a private BSIM4 model per
    # transistor the deck held 2.4 GB and took > 30 min on a loaded machine
    bench_pfets = [f"Xp{b} {b} PCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15"
                   for c in range(16) for b in (f"BL{c}", f"BLN{c}")]
    net, mfile = models.shared_deck_lib(lib.read_text() + "\n" + "\n".join(bench_pfets) + "\n", model)
    path.parent.mkdir(parents=True, exist_ok=True)
    (path.parent / "dut.spice").write_text(net)
    L = [f"* tb_sleep_entry {corner}", f".include {mfile}", f".temp {temp}", f"Vdd VDD 0 {vdd}",
         f".include {path.parent / 'dut.spice'}", ".options klu", *vret, f"Vddh VDDH 0 dc {vdd}",
          wave.pwl("Vsl", "SLEEP", wave.edges([(0, 0), (T_ENTRY, 1)], vdd)),
          "xh SLEEP VDDA VRET VDDH 0 header", f"Cvdda VDDA 0 {bp.loads()['c_vdda']:.4e}", "Vwl WLOFF 0 dc 0",
          "Vpch PCH 0 dc 0"]
    ics = []
    for c in range(16):
        for b in (f"BL{c}", f"BLN{c}"):
            L.append(f"Cb{b} {b} 0 {bp.loads()['c_bl']:.4e}")
        for r in range(16):
            L.append(f"xa{r}_{c} WLOFF BL{c} BLN{c} VDDA 0 qccm12t")
            ics += bp.ic_cell(f"xa{r}_{c}", (r + c) & 1, vdd)
    ics += [f"v(VDDA)={vdd}"] + [f"v(BL{c})={vdd}" for c in range(16)] + [f"v(BLN{c})={vdd}" for c in range(16)]
    if c_dec is not None:
        ics.append(f"v(VRET)={V_RET}")
    L += wave.ic_lines(ics)
    probes = " ".join(f"v(xa0_{c}.i{k})" for c in (0, 1) for k in (1, 2, 3, 4))
    sv = f"v(SLEEP) v(VDDA) v(VRET) i(Vddh) i(Vret) i(Vdd) v(xh.hg) v(xh.rg) {probes}"
    L += [".control", "set filetype=binary", f"save {sv}", f"tran 100p {tstop:.4e} uic",
          f"write {path.stem}.raw {sv}",
          "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def entry_measure(raw: Path) -> dict:
    """i(VRET) (A, > 0: VRET sources) averaged over +-10 % around each ENTRY_PROBES time, VDDA there;
    'q': the net charge through VRET from the SLEEP rise to the last probe (C, < 0: sunk), 'peak': the
    largest sink current, 'until': the last time VRET sinks more than 1 nA on a 20 ns average (s after
    the rise). Averages are over time (the charge through VRET), the solver's steps are uneven."""
    import numpy as np
    w = wave.Wave(raw)
    t, iret, va = w.t, -w("i(vret)"), w("v(vdda)")
    # the run has no maximum step (a long, quiet sleep): resample on a uniform 0.5 ns grid so that
    # averages are over time, not over the unevenly spaced solver points
    tu = np.arange(T_ENTRY, min(t[-1], T_ENTRY + ENTRY_PROBES[-1] * 1.1), 0.5e-9)
    q_cum = np.concatenate([[0.0], np.cumsum(np.diff(t) * (iret[1:] + iret[:-1]) / 2)])
    iu, vu, qu = np.interp(tu, t, iret), np.interp(tu, t, va), np.interp(tu, t, q_cum)
    out = {}
    for tp in ENTRY_PROBES:
        a, b = T_ENTRY + 0.9 * tp, T_ENTRY + 1.1 * tp
        if t[-1] < b:
            continue
        m = (tu >= a) & (tu <= b)
        out[tp] = ((np.interp(b, t, q_cum) - np.interp(a, t, q_cum)) / (b - a), float(np.mean(vu[m])))
    out["q"] = float(np.interp(T_ENTRY + ENTRY_PROBES[-1], t, q_cum) - np.interp(T_ENTRY, t, q_cum))
    # entry with the real array as the load: SLEEP rise to VDDA within 50 mV of VRET (last crossing)
    above = np.nonzero((t >= T_ENTRY) & (va > V_RET + 0.05))[0]
    out["t_entry"] = float(t[above[-1] + 1] - T_ENTRY) if len(above) and above[-1] + 1 < len(t) else math.nan
    out["peak"] = float(iret[(t >= T_ENTRY) & (t <= T_ENTRY + ENTRY_PROBES[-1])].min())
    # 'until': the last time the 20 ns running mean of i(VRET) is below -1 nA
    k = int(20e-9 / 0.5e-9)
    ma = (qu[k:] - qu[:-k]) / (tu[k:] - tu[:-k])
    sink = np.nonzero(ma < -1e-9)[0]
    out["until"] = float(tu[sink[-1] + k // 2] - T_ENTRY) if len(sink) else 0.0
    vr = w("v(vret)")
    out["vret_rise"] = float(vr[t >= T_ENTRY].max() - V_RET)
    # the probed cells (row 0, columns 0 and 1: checkerboard 0 and 1) still hold at the end of the run
    held = True
    for c in (0, 1):
        val = (0 + c) & 1
        ends = [float(w(f"v(xa0_{c}.i{k})")[-1]) for k in (1, 2, 3, 4)]
        mid = float(va[-1]) / 2
        want = [val, 1 - val, val, 1 - val]          # i1, i2, i3, i4 (bench_periphery.ic_cell)
        held &= all((e > mid) == bool(x) for e, x in zip(ends, want))
    out["held"] = held
    return out


def sleep_entry(corners=("ffm40",), lib: Path | None = None, jobs: int = 1, tag: str = "good",
                tstop: float = 1.2e-6, c_dec: float | None = None) -> dict:
    lib = lib or bp.library(blocks=("qccm12t", "header"))
    decks = [entry_deck(c, lib, BUILD / f"tb_sleep_entry_{tag}_{c}" / "tb.sp", tstop, c_dec) for c in corners]
    _run(decks, jobs)
    return {c: entry_measure(d.parent / "tb.raw") for c, d in zip(corners, decks)}


def leak_deck(corner: str, lib: Path, path: Path, asleep: bool) -> Path:
    """DC: the header + the 16 x 16 array (checkerboard, .nodeset), bitlines precharged, WLs low;
    awake (SLEEP = 0: the array at VDD through MHDR) or asleep (VDDA on VRET)."""
    model, temp, vdd = corner if isinstance(corner, tuple) else SLEEP_CORNERS[corner]
    L = [f"* tb_array_leak {corner} {'asleep' if asleep else 'awake'}", ngspice.model_lib(model), f".temp {temp}",
         f"Vdd VDD 0 {vdd}", f".include {lib}", f"Vret VRET 0 dc {V_RET}", f"Vddh VDDH 0 dc {vdd}",
         f"Vsl SLEEP 0 dc {vdd if asleep else 0}", "xh SLEEP VDDA VRET VDDH 0 header", "Vwl WLOFF 0 dc 0"]
    ns = []
    for c in range(16):
        L += [f"Vb{c} BL{c} VDD 0", f"Vbn{c} BLN{c} VDD 0"]
        for r in range(16):
            L.append(f"xa{r}_{c} WLOFF BL{c} BLN{c} VDDA 0 qccm12t")
            ns += bp.ic_cell(f"xa{r}_{c}", (r + c) & 1, V_RET if asleep else vdd)
    L += [l.replace(".ic ", ".nodeset ", 1) for l in wave.ic_lines(ns)]
    L += [".control", "op", "let iva = -i(Vddh) - i(Vret)", "let va = v(VDDA)",
          "echo RESULT i_array $&iva", "echo RESULT vdda $&va", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# the array's leakage at every process and temperature of the header's CACE grid (its load resistor
# per temperature, plaquad/flow/periphery_cace.py HEADER_LEAK) and at the slow-entry corners
LEAK_POINTS = ("ffm40", "ssm40", ("tt", -40, 1.8), ("tt", 27, 1.8), ("tt", 125, 1.8), ("ss", 27, 1.62),
               ("ss", 125, 1.62), ("ff", 27, 1.98), ("ff", 85, 1.98), ("ff", 125, 1.98))


def array_leak(corners=("ffm40", "ssm40"), lib: Path | None = None, jobs: int = 1) -> dict:
    """{corner: {awake, asleep}}: the current the 256-cell array (and the header) draws from VDD and
    VRET together, awake (VDDA = VDD) and asleep (VDDA = VRET), A. The cost of a sleep entry that has
    not finished is at most (awake - asleep) x t_entry (ENTRY_MAX_PVT's hand analysis)."""
    lib = lib or bp.library(blocks=("qccm12t", "header"))
    keys = [(c, a) for c in corners for a in (False, True)]
    name = lambda c: "_".join(map(str, c)) if isinstance(c, tuple) else c
    decks = [leak_deck(c, lib, BUILD / f"tb_array_leak_{name(c)}_{'asleep' if a else 'awake'}" / "tb.sp", a)
             for c, a in keys]
    outs = _run(decks, jobs)
    res = {}
    for (c, a), o in zip(keys, outs):
        r = ngspice.measurements(o, ["i_array", "vdda"])
        res.setdefault(c, {})["asleep" if a else "awake"] = r["i_array"]
        if a:
            res[c]["vdda_asleep"] = r["vdda"]
    return res


# ---- the L = 0.15 drawing (or any revision) through the same benches -----------------------------
def rev_header(rev: str) -> Path:
    """The simulation netlist of blocks/header/xschem/header.sch as of git revision `rev`
    (netlisted from a copy in build/), to put the earlier drawing through the same benches."""
    from plaquad.flow import netlist, tool_run
    d = BUILD / f"rev_{rev}"
    d.mkdir(parents=True, exist_ok=True)
    for f in ("header.sch", "header.sym"):
        r = tool_run.run(["git", "show", f"{rev}:blocks/header/xschem/{f}"], cwd=ROOT)
        if r.returncode != 0:
            raise RuntimeError(f"git show {rev}:blocks/header/xschem/{f} failed: {r.stderr[-1000:]}")
        (d / f).write_text(r.stdout)
    return netlist.xschem_netlist(d / "header.sch", d / "net")


def with_header(lib: Path, header_net: Path, out: Path) -> Path:
    """A copy of netlist `lib` whose header subckt is the one in `header_net`."""
    import re
    from plaquad.flow import netlist
    new = dict(netlist.subckts(header_net.read_text()))["header"]
    txt = lib.read_text()
    txt2, n = re.subn(r"^\.subckt header .*?^\.ends\s*$", lambda m: new.rstrip(), txt, count=1, flags=re.M | re.S | re.I)
    if n != 1:
        raise RuntimeError(f"no header subckt in {lib}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(txt2)
    return out


# ---- tb_wake through bench_periphery's deck, for any header netlist ----------------------------------
def wake(corners=("tt", "ss", "ff"), lib: Path | None = None, jobs: int = 1, tag: str = "good") -> list[dict]:
    """bench_periphery's tb_wake (full 16 x 16 array): wake, sleep level and entry, IR drops."""
    lib = lib or bp.library(blocks=("qccm12t", "header"))
    decks = [bp.wake_deck(c, lib, BUILD / f"tb_wake_{tag}_{c}" / "tb_wake.sp") for c in corners]
    _run(decks, jobs)
    return [bp.wake_measure(d.parent / "tb_wake.raw", c) for d, c in zip(decks, corners)]


# ---- retention pfet length: on-resistance at |Vgs| = VRET, entry on 3 pF, active-mode reverse leak ---
RET_OPTIONS = ((0.15, 4.0), (0.18, 6.0), (0.18, 12.0), (0.25, 6.0), (0.25, 12.0))
C_ENTRY = 3e-12          # VDDA wiring (2.2 pF) + some of the array's node capacitance: a lumped load


def mret_study(jobs: int = 2) -> dict:
    """{(corner, L, W): {r_on, i_rev, t_entry}}: r_on = R at |Vds| = 20 mV with the gate at 0, the
    source at VRET + 20 mV and the body at VDD (the sleep state); i_rev = the off current from VDDA
    (= VDD) into VRET in the active state (gate and body at VDD); t_entry = SLEEP rise to VDDA within
    50 mV of VRET, the header alone with C_ENTRY on VDDA (a device variant of this schematic)."""
    import re
    base = bp.library(blocks=("header",)).read_text()
    decks, keys = [], []
    for c, (model, temp, vdd) in SLEEP_CORNERS.items():
        L = [f"* retention pfet options {c}", ngspice.model_lib(model), f".temp {temp}", f"Vb b 0 {vdd}", "Vg g 0 0",
             f"Vs s 0 {V_RET + 0.02}", f"Vd d 0 {V_RET}", f"Va a 0 {vdd}"]
        for k, (l, w) in enumerate(RET_OPTIONS):
            L += [f"Vm{k} s s{k} 0", f"Xon{k} d g s{k} b sky130_fd_pr__pfet_01v8 W={w} L={l} nf=2",
                  f"Vo{k} a a{k} 0", f"Xoff{k} d b a{k} b sky130_fd_pr__pfet_01v8 W={w} L={l} nf=2"]
        L += [".control", "op"] + [f"echo RESULT ron_{k} $&i(vm{k})" for k in range(len(RET_OPTIONS))]
        L += [f"echo RESULT irev_{k} $&i(vo{k})" for k in range(len(RET_OPTIONS))] + [".endc", ".end"]
        d = BUILD / "mret_study" / f"iv_{c}.sp"
        d.parent.mkdir(parents=True, exist_ok=True)
        d.write_text("\n".join(L) + "\n")
        decks.append(d)
        keys.append(("iv", c))
        for k, (l, w) in enumerate(RET_OPTIONS):
            txt, n = re.subn(r"^(XMRET .*?) L=\S+ W=\S+ nf=\S+", rf"\1 L={l} W={w} nf=2", base, count=1, flags=re.M)
            if n != 1:
                raise RuntimeError("XMRET not found in the header netlist")
            lib = BUILD / "mret_study" / f"header_L{l}_W{w}.spice"
            lib.write_text(txt)
            d = BUILD / "mret_study" / f"entry_{c}_{k}" / "e.sp"
            d.parent.mkdir(parents=True, exist_ok=True)
            d.write_text("\n".join([f"* entry {c} MRET L {l} W {w}", ngspice.model_lib(model), f".temp {temp}",
                                    f".include {lib}", f"Vdd VDD 0 {vdd}", f"Vret VRET 0 {V_RET}",
                                    wave.pwl("Vsl", "SLEEP", wave.edges([(0, 0), (T_ENTRY, 1)], vdd)),
                                    "xh SLEEP VDDA VRET VDD 0 header", f"Cva VDDA 0 {C_ENTRY}", f".ic v(VDDA)={vdd}",
                                    ".control", f"tran 50p {T_PVT_STOP * 1e9:g}n uic", f"meas tran t50 when v(VDDA)={V_RET + 0.05} fall=1",
                                    "echo RESULT t50 $&t50", "meas tran va300 find v(VDDA) at=300n",
                                    "echo RESULT va300 $&va300", "echo RESULT done 1", ".endc", ".end"]) + "\n")
            decks.append(d)
            keys.append(("entry", c, k))
    outs = _run(decks, jobs)
    res = {}
    for key, o in zip(keys, outs):
        r = ngspice.results(o)
        if key[0] == "iv":
            for k, (l, w) in enumerate(RET_OPTIONS):
                e = res.setdefault((key[1], l, w), {})
                e["r_on"] = 0.02 / abs(r[f"ron_{k}"])
                e["i_rev"] = abs(r[f"irev_{k}"])
        else:
            _, c, k = key
            l, w = RET_OPTIONS[k]
            e = res.setdefault((c, l, w), {})
            e["t_entry"] = r.get("t50", math.nan) - T_ENTRY
            e["va300"] = r.get("va300", math.nan)
    return res


# ---- the whole macro asleep (periphery gated) -----------------------------------------------------------
MACRO_CORNERS = {"tt27": "tt27", "ff85": "ff85", "ffm40": "ff"}    # SLEEP_CORNERS key -> bench_sleep corner


def macro_sleep(header_net: Path | None = None, tag: str = "good", jobs: int = 1) -> dict:
    """bench_sleep's tb_sleep_current on the committed top (periphery gated by blocks/pgate) with
    this header or, given header_net, with that one in a copy of the netlist: {corner: result dict}."""
    from plaquad.benches import bench_macro as bm
    from plaquad.benches import bench_sleep as bs
    lib = bs.library()
    if header_net is not None:
        lib = with_header(lib, header_net, BUILD / "net" / f"plaquad_{tag}.spice")
    todo = [bs.current_job(bc, lib, f"hdr_{tag}") for bc in MACRO_CORNERS.values()]
    bm.REUSE = REUSE
    res = bm._run_jobs(todo, jobs)
    return dict(zip(MACRO_CORNERS, res))


# ---- block checks (tests/test_05_header_sleep.py) -------------------------------------------------
# Budget of the header alone asleep, from VDD and into VRET, at every sleep corner. Why 10 nA: the
# row macro_sleep_ff85 allows 1000 nA for the whole macro; the array at VRET takes ~614 nA and the
# gated periphery with its power gate ~234 nA (reports/sleep_candidate.md), so <= ~150 nA is left;
# the always-on header may take a small part of it (1 % of the row), not the 214 nA the L = 0.15
# drawing drew. Hand analysis of this drawing: ~0.04 nA (README 'Sizing').
ALONE_BUDGET = 10e-9
# Sleep entry (header alone, C_ENTRY on VDDA): VDDA within 50 mV of VRET. Why 100 ns: the macro's
# sleep/wake bench (bench_macro tb_sleep_wake) sleeps 200 ns from the active state and reads VDDA
# in sleep at its end; the README promises "tens of ns". 2x margin on the bench's window.
ENTRY_MAX = 100e-9
# ... that reason holds where the macro's benches run: the sleep corners above and the sign-off
# corners of spec/corners.csv (tt 27 C 1.8 V = tt27, ss 125 C 1.62 V, ff -40 C 1.98 V = ffm40).
ENTRY_CORNERS = {**{c: SLEEP_CORNERS[c] for c in ("tt27", "ff85", "ffm40")}, "ss125": ("ss", 125, 1.62)}
# Over the whole PVT grid (tt/ss/ff x -40/27/85/125 C x 1.62/1.8/1.98 V, the CACE datasheet's grid and
# more) the entry is specified per corner (reports/header.md) with one limit, 1 us. Why (hand
# analysis, README 'Sleep entry time'): an entry that has not finished costs neither data nor wake
# (VDDA falls monotonically from VDD to VRET: the cells sit above their retention supply; a wake
# from there is shorter), nor charge into VRET (C_VDDA x (VDD - VRET) whatever the speed; slower
# means a lower peak); it costs the array's leakage at the higher VDDA until the end of the entry,
# and the macro's sleep current reaches its datasheet value only then. The entry is slow only cold
# (MRET near threshold), where that leakage is a few nA (array_leak, ss -40 C 1.98 V: 6.6 nA awake,
# 1.6 nA asleep): 1 us x 5 nA x 1.98 V = 10 fJ, 0.3 % of the ~3.7 pJ every sleep/wake cycle costs
# anyway (VDDA's 1.85 pC recharged from 1.98 V, tb_sleep_entry); hot, where the array leaks ~1 uA,
# the entry takes ~20 ns. The datasheet gives the sleep current after t_entry.
ENTRY_MAX_PVT = 1e-6
PVT_GRID = [(m, t, v) for m in ("tt", "ss", "ff") for t in (-40, 27, 85, 125) for v in (1.62, 1.8, 1.98)]
T_PVT_STOP = 3e-6       # room past ENTRY_MAX_PVT: MRET at L 0.25 (ss -40 C 1.98 V) was seen to enter in ~2.1 us


def check_alone(res: dict) -> list[str]:
    """Failures of header_sleep() results against ALONE_BUDGET (VDD drawn, VRET sunk or sourced)."""
    bad = []
    for (c, load), r in res.items():
        if load != "open":
            continue
        for k in ("i_vdd", "i_vret"):
            v = r.get(k, math.nan)
            if not abs(v) <= ALONE_BUDGET:
                bad.append(f"{c}: {k} {v * 1e9:.3g} nA (budget {ALONE_BUDGET * 1e9:g} nA)")
    return bad


def entry_alone(corners=tuple(ENTRY_CORNERS), lib: Path | None = None, tag: str = "good", jobs: int = 2) -> dict:
    """{corner: SLEEP rise -> VDDA within 50 mV of VRET (s), nan if not within 400 ns}, the header
    alone with C_ENTRY on VDDA. corners: names of ENTRY_CORNERS / SLEEP_CORNERS, or (model, temp,
    vdd) points (entry_pvt)."""
    lib = lib or bp.library(blocks=("header",))
    decks = []
    for c in corners:
        model, temp, vdd = c if isinstance(c, tuple) else {**SLEEP_CORNERS, **ENTRY_CORNERS}[c]
        tstop = T_PVT_STOP if isinstance(c, tuple) else 400e-9
        name = "_".join(map(str, c)) if isinstance(c, tuple) else c
        d = BUILD / f"tb_entry_{tag}_{name}" / "e.sp"
        d.parent.mkdir(parents=True, exist_ok=True)
        d.write_text("\n".join([f"* entry {c} {tag}", ngspice.model_lib(model), f".temp {temp}", f".include {lib}",
                                f"Vdd VDD 0 {vdd}", f"Vret VRET 0 {V_RET}",
                                wave.pwl("Vsl", "SLEEP", wave.edges([(0, 0), (T_ENTRY, 1)], vdd)),
                                "xh SLEEP VDDA VRET VDD 0 header", f"Cva VDDA 0 {C_ENTRY}", f".ic v(VDDA)={vdd}",
                                ".control", f"tran {'50p' if isinstance(c, tuple) else '20p'} {tstop * 1e9:g}n uic",
                                f"meas tran t50 when v(VDDA)={V_RET + 0.05} fall=1",
                                "echo RESULT t50 $&t50", "echo RESULT done 1", ".endc", ".end"]) + "\n")
        decks.append(d)
    outs = _run(decks, jobs)
    return {c: ngspice.results(o).get("t50", math.nan) - T_ENTRY for c, o in zip(corners, outs)}


def check_entry(res: dict, limit: float = ENTRY_MAX) -> list[str]:
    return [f"{c}: sleep entry {t * 1e9:.0f} ns (max {limit * 1e9:g} ns)" if not math.isnan(t)
            else f"{c}: VDDA not within 50 mV of VRET in the run" for c, t in res.items() if not t <= limit]


def entry_pvt(lib: Path | None = None, tag: str = "good", jobs: int = 2) -> dict:
    """{(model, temp, vdd): entry (s)} over PVT_GRID, the header alone with C_ENTRY on VDDA (no
    array leakage: the slow, pessimistic case), runs of T_PVT_STOP."""
    return entry_alone(tuple(PVT_GRID), lib, tag, jobs)


def check_entry_pvt(res: dict) -> list[str]:
    return check_entry(res, ENTRY_MAX_PVT)


# ---- report ---------------------------------------------------------------------------------------
def _na(x, d=3):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e9:.{d}g}"


def _sg(x):
    """nA with its sign spelled out for the VRET rail."""
    if x is None or math.isnan(x):
        return "-"
    return f"{x * 1e9:+.3g} ({'sources' if x > 0 else 'sinks'})"


def write_report(out: dict, path: Path) -> Path:
    rev = out["rev"]
    L = ["# blocks/header: sleep current, VRET sign, wake, IR drop (L = 0.25 redraw)", "",
         f"Written by `python -m plaquad.benches.bench_header` (plaquad/benches/bench_header.py docstring: benches) in "
         f"{out['wall'] / 60:.0f} min. 'now': blocks/header/xschem/header.sch of this tree; '{rev}': the same "
         f"schematic as of git revision {rev} (the L = 0.15 drawing), netlisted from a copy in build/ and put "
         "through the same benches in the same run. Currents are DC operating points unless said otherwise; "
         "a VRET current > 0 means the rail sources.", "",
         "## The header alone, asleep (tb_header_sleep)", "",
         "VDD at the periphery's supply (1.8 V tt 27 C, 1.98 V ff), SLEEP = VDD, VRET = 1.0 V. 'open': only the "
         "header on VDDA (VRET takes back whatever the header pushes into VDDA); 'held': VDDA held at 1.0 V by a "
         "bench source (the current the header pushes into it).", "",
         "| corner | header | VDD (nA) | VRET, VDDA open (nA) | into held VDDA (nA) |", "|---|---|---|---|---|"]
    for c in SLEEP_CORNERS:
        for tag in ("now", rev):
            hs = out["alone"][tag]
            L.append(f"| {c} | {tag} | {_na(hs[(c, 'open')]['i_vdd'])} | {_sg(hs[(c, 'open')]['i_vret'])} | "
                     f"{_na(hs[(c, 'held')]['i_into_vdda'])} |")
    if out.get("macro"):
        L += ["", "## Whole macro asleep, periphery gated (bench_sleep tb_sleep_current)", "",
              "The committed top (periphery on VDDP, gated off by blocks/pgate in sleep), "
              "this header or the earlier one in a copy of the netlist; the run "
              "starts in the settled sleep state, average of the last third of 300 ns. 'header share' = the header "
              "alone's VDD current above. 'drift' = total of the last third minus the middle third: a run whose "
              "start transient has not died out (|drift| comparable to the VRET current) does not give the DC VRET "
              "current (then see the sleep-entry table below).", "",
              "| corner | header | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift (nA) | VDDA (V) | "
              "header share (nA) | cells wrong |", "|---|---|---|---|---|---|---|---|---|---|"]
        for c in MACRO_CORNERS:
            for tag in ("now", rev):
                r = out["macro"][tag][c]
                L.append(f"| {c} | {tag} | {_na(r['i_vdd'], 4)} | {_sg(r['i_vret'])} | {_na(r['i_pins'])} | "
                         f"{_na(r['total'], 4)} | {_na(r['drift'])} | {r['vdda']:.4f} | "
                         f"{_na(out['alone'][tag][(c, 'open')]['i_vdd'])} | {r['cells_wrong']} |")
    for ec in (ENTRY_ARRAY_CORNERS if out.get("entry") else ()):
        model, temp, vdd = SLEEP_CORNERS[ec]
        L += ["", f"## VRET after a sleep entry (tb_sleep_entry, header + 16 x 16 array, {model} {vdd} V {temp} C)", "",
              "The array (checkerboard) at VDD, SLEEP rises and stays high, bitlines held precharged, WLs low. "
              "VRET current averaged (over time) over +-10 % around each time after the SLEEP rise; 'VDDA within "
              "50 mV of VRET' is the entry time with the real array as the load:", "",
              "| time after SLEEP rise | " + " | ".join(f"{t} VRET (nA) / VDDA (V)" for t in out["entry"]) + " |",
              "|---|" + "---|" * len(out["entry"])]
        for tp in ENTRY_PROBES:
            cells = []
            for tag in out["entry"]:
                v = out["entry"][tag].get(ec, {}).get(tp)
                cells.append("-" if v is None else f"{_sg(v[0])} / {v[1]:.4f}")
            L.append(f"| {tp * 1e6:g} us | " + " | ".join(cells) + " |")
        L.append("| VDDA within 50 mV of VRET | " + " | ".join(
            f"{out['entry'][tag][ec]['t_entry'] * 1e9:.0f} ns" for tag in out["entry"]) + " |")
        L.append("| charge into VRET, SLEEP rise to 1 us | " + " | ".join(
            f"{out['entry'][tag][ec]['q'] * 1e12:.2f} pC" for tag in out["entry"]) + " |")
        L.append("| largest sink current | " + " | ".join(
            f"{-out['entry'][tag][ec]['peak'] * 1e3:.2f} mA" for tag in out["entry"]) + " |")
        L.append("| VRET sinks > 1 nA (20 ns mean) until | " + " | ".join(
            f"{out['entry'][tag][ec]['until'] * 1e9:.0f} ns" for tag in out["entry"]) + " |")
    if out.get("pvt"):
        pv = out["pvt"]
        w = max(pv, key=lambda k: pv[k] if not math.isnan(pv[k]) else math.inf)
        L += ["", "## Sleep entry time over PVT (entry_pvt: header alone, "
              f"{C_ENTRY * 1e12:g} pF on VDDA, no array leakage)", "",
              "SLEEP rise (50 %) to VDDA within 50 mV of VRET (1.0 V), header schematic of this tree. This is the "
              "entry time the macro datasheet specifies per corner (the lumped 3 pF is ~1.6x the VDDA charge the "
              "real array takes: the tb_sleep_entry rows above give the real-array figure). Limits: "
              f"{ENTRY_MAX * 1e9:g} ns at the corners the macro's benches run ({', '.join(ENTRY_CORNERS)}: "
              f"{', '.join(f'{c} {t * 1e9:.0f} ns' for c, t in out['entry_corners'].items())}); "
              f"{ENTRY_MAX_PVT * 1e9:g} ns over the whole grid (hand analysis: plaquad/benches/bench_header.py "
              f"ENTRY_MAX_PVT, blocks/header/README.md 'Sleep entry time'). Slowest: {w[0]} {w[1]} C {w[2]} V, "
              f"{pv[w] * 1e9:.0f} ns; check: {'; '.join(out['pvt_check']) or 'PASS'}.", "",
              "| corner | temp (C) | " + " | ".join(f"VDD {v} V (ns)" for v in (1.62, 1.8, 1.98)) + " |", "|---|---|---|---|---|"]
        for m in ("tt", "ss", "ff"):
            for t in (-40, 27, 85, 125):
                L.append(f"| {m} | {t} | " + " | ".join(
                    "-" if math.isnan(pv[(m, t, v)]) else f"{pv[(m, t, v)] * 1e9:.0f}" for v in (1.62, 1.8, 1.98)) + " |")
    if out.get("leak"):
        L += ["", "## Array leakage awake and asleep (tb_array_leak: header + 16 x 16 array, DC)", "",
              "What a sleep entry that has not finished costs: at most (awake - asleep) x the entry time (the array "
              "at a VDDA between VDD and VRET). Current from VDD and VRET together:", "",
              "| corner | awake, VDDA = VDD (nA) | asleep, VDDA = VRET (nA) | difference (nA) | VDDA asleep (V) |",
              "|---|---|---|---|---|"]
        for c, r in out["leak"].items():
            m, t, v = c if isinstance(c, tuple) else SLEEP_CORNERS[c]
            L.append(f"| {m} {t} C {v} V | {_na(r['awake'], 4)} | {_na(r['asleep'], 4)} | "
                     f"{_na(r['awake'] - r['asleep'], 3)} | {r['vdda_asleep']:.4f} |")
    L += ["", "## Wake and IR drop (bench_periphery tb_wake, header + full 16 x 16 array)", "",
          "SLEEP high 5-125 ns, then a read of row 0 and a write of 8 columns of row 0; wake = SLEEP fall 50 % to "
          "VDDA within 5 % of VDD; IR drop = VDD - lowest VDDA in the access (design target <= 2 % of VDD). "
          "'now, extracted': the header's R+C extraction (make pex BLOCK=header) in place of its schematic.", "",
          "| corner | header | VDDA asleep (V) | entry to 1.05 V (ns) | wake (ns) | IR read (mV) / peak (uA) | "
          "IR write (mV) / peak (uA) | IR write / VDD | data held | write after wake |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for tag in out["wake"]:
        for r in out["wake"][tag]:
            vdd = float(ngspice.CORNERS[r["corner"]]["vdd"])
            L.append(f"| {r['corner']} | {tag} | {r['sleep_level']:.3f} | {r['entry'] * 1e9:.1f} | {r['wake'] * 1e9:.2f} | "
                     f"{r['ir_read'] * 1e3:.1f} / {r['i_read_pk'] * 1e6:.0f} | {r['ir_write'] * 1e3:.1f} / "
                     f"{r['i_write_pk'] * 1e6:.0f} | {r['ir_write'] / vdd * 100:.2f} % | {'yes' if r['held'] else 'NO'} | "
                     f"{'yes' if r['wrote'] else 'NO'} |")
    if out.get("mret"):
        L += ["", "## Retention pfet length (mret_study)", "",
              "R: |Vds| = 20 mV, gate 0, source VRET + 20 mV, body at VDD (the sleep state). Reverse leak: the "
              "active state (gate, body, VDDA at VDD; VRET 1.0 V), current into VRET. Entry: the header alone with "
              f"{C_ENTRY * 1e12:g} pF on VDDA, SLEEP rise to VDDA within 50 mV of VRET (runs of {T_PVT_STOP * 1e6:g} us; VDDA at 300 ns if never).", "",
              "| MRET | " + " | ".join(f"{c} R (kohm) / rev. leak (nA) / entry (ns)" for c in SLEEP_CORNERS) + " |",
              "|---|" + "---|" * len(SLEEP_CORNERS)]
        for l, w in RET_OPTIONS:
            cells = []
            for c in SLEEP_CORNERS:
                e = out["mret"][(c, l, w)]
                ent = f"{e['t_entry'] * 1e9:.0f}" if not math.isnan(e["t_entry"]) else f"> 400 ({e['va300']:.3f} V at 300 ns)"
                cells.append(f"{e['r_on'] / 1e3:.1f} / {e['i_rev'] * 1e9:.3g} / {ent}")
            L.append(f"| L {l} W {w} | " + " | ".join(cells) + " |")
    L.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


# ---- tb_vret_supply: the VRET supply the datasheet asks for (open item vret_sink) -------------
def vret_supply(jobs: int = 2, report: Path | None = ROOT / "reports" / "vret_supply.md") -> dict:
    """The sleep entry (tb_sleep_entry, header + real array) at ENTRY_ARRAY_CORNERS twice: VRET on
    an ideal source (the charge it takes back: q), then on a supply that only sources with
    c_dec = largest q / VRET_RISE_MAX on VRET (the decoupling blocks/plaquad's datasheet asks of
    a non-sinking regulator). Check: VRET rises by at most VRET_RISE_MAX and the cells hold."""
    t0 = time.time()
    ent = sleep_entry(ENTRY_ARRAY_CORNERS, jobs=jobs)
    c_dec = max(-r["q"] for r in ent.values()) / VRET_RISE_MAX
    src = sleep_entry(ENTRY_ARRAY_CORNERS, jobs=jobs, tag="src", c_dec=c_dec)
    out = dict(entry=ent, src=src, c_dec=c_dec, wall=time.time() - t0,
               ok=all(r["vret_rise"] <= VRET_RISE_MAX and r["held"] for r in src.values()))
    if report:
        L = ["# VRET from a supply that only sources (tb_vret_supply)", "",
             f"Written by `python -m plaquad.benches.bench_header --vret-supply` in {out['wall'] / 60:.0f} min "
             "(plaquad/benches/bench_header.py vret_supply). The sleep entry of tb_sleep_entry (header + the "
             "16 x 16 array, checkerboard, from the active state; SLEEP rises at 5 ns, run to 1.2 us), first with "
             "VRET on an ideal 1.0 V source (the charge the rail takes back), then with VRET from the ideal source "
             "behind a near-ideal diode (it cannot sink: ~4 mV forward at nA, fA reverse; bench elements) and "
             f"c_dec = largest charge / VRET_RISE_MAX ({VRET_RISE_MAX * 1e3:.0f} mV) on VRET: the decoupling the "
             "macro datasheet asks of a regulator that cannot sink. Rise = highest VRET after the SLEEP rise "
             "minus 1.0 V; held = the probed cells (row 0, columns 0 and 1) hold their data at the end.", "",
             "| corner | charge into VRET, ideal source (pC) | decoupling (pF) | VRET rise (mV) | limit (mV) | "
             "VDDA at the end (V) | cells held | check |", "|---|---|---|---|---|---|---|---|"]
        for ec, r in src.items():
            model, temp, vdd = SLEEP_CORNERS[ec]
            ok = r["vret_rise"] <= VRET_RISE_MAX and r["held"]
            L.append(f"| {model} {temp} C {vdd} V | {ent[ec]['q'] * 1e12:.2f} | {c_dec * 1e12:.1f} | "
                     f"{r['vret_rise'] * 1e3:.1f} | {VRET_RISE_MAX * 1e3:.0f} | {r[ENTRY_PROBES[-1]][1]:.4f} | "
                     f"{'yes' if r['held'] else 'NO'} | {'PASS' if ok else 'FAIL'} |")
        report.write_text("\n".join(L) + "\n")
    return out


def run(rev: str = "69047a2", jobs: int = 1, macro: bool = True, entry: bool = True,
        report: Path | None = ROOT / "reports" / "header.md") -> dict:
    t0 = time.time()
    old = rev_header(rev)
    lib_now = bp.library(blocks=("qccm12t", "header"))
    lib_old = with_header(lib_now, old, BUILD / "net" / f"lib_{rev}.spice")
    hdr_old = with_header(bp.library(blocks=("header",)), old, BUILD / "net" / f"hdr_{rev}.spice")
    out = {"rev": rev}
    out["alone"] = {"now": header_sleep(jobs=max(jobs, 2)), rev: header_sleep(jobs=max(jobs, 2), lib=hdr_old, tag=rev)}
    out["mret"] = mret_study(max(jobs, 2))
    out["pvt"] = entry_pvt(jobs=max(jobs, 2))
    out["pvt_check"] = check_entry_pvt(out["pvt"])
    out["entry_corners"] = entry_alone(jobs=max(jobs, 2))
    out["pvt_check"] += check_entry(out["entry_corners"])
    out["leak"] = array_leak(LEAK_POINTS, jobs=max(jobs, 2))
    out["wake"] = {"now": wake(lib=lib_now, jobs=jobs), rev: wake(lib=lib_old, jobs=jobs, tag=rev)}
    # the extracted header (layout R and C: finger source/drain strips, tracks) in the same bench
    from plaquad.flow import layout_flow as lf
    lib_pex = with_header(lib_now, lf.pex_netlist("header"), BUILD / "net" / "lib_pex.spice")
    out["wake"]["now, extracted"] = wake(lib=lib_pex, jobs=jobs, tag="pex")
    if macro:
        out["macro"] = {"now": macro_sleep(jobs=jobs), rev: macro_sleep(old, rev, jobs)}
    if entry:
        out["entry"] = {"now": sleep_entry(ENTRY_ARRAY_CORNERS, lib=lib_now, jobs=jobs),
                        rev: sleep_entry(ENTRY_ARRAY_CORNERS, lib=lib_old, jobs=jobs, tag=rev)}

    out["wall"] = time.time() - t0
    if report:
        write_report(out, report)
    return out


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--rev", default="69047a2", help="git revision of the earlier header drawing to compare")
    ap.add_argument("--no-macro", action="store_true")
    ap.add_argument("--no-entry", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="do not re-simulate a deck identical to its last run")
    ap.add_argument("--vret-supply", action="store_true", help="only tb_vret_supply (reports/vret_supply.md)")
    a = ap.parse_args()
    REUSE = a.reuse
    if a.vret_supply:
        r = vret_supply(max(a.jobs, 2))
        print(f"reports/vret_supply.md written ({r['wall']:.0f} s): {'PASS' if r['ok'] else 'FAIL'}")
        raise SystemExit(0 if r["ok"] else 1)
    r = run(a.rev, a.jobs, not a.no_macro, not a.no_entry)
    print(f"reports/header.md written ({r['wall']:.0f} s)")
