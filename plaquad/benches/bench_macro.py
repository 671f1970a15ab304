"""Macro benches on the whole plaquad schematic at transistor level (every block as drawn, the
16 x 16 QCCM12T array included): tb_pattern (corner words and March C-) and tb_sleep_wake.

The deck is generated here into build/plaquad/ from the xschem netlist of
blocks/plaquad/xschem/plaquad.sch (netlisted headless); the only things the bench adds are
ideal sources, pin loads and the wire capacitances of the long nets (bitlines, word lines,
replica bitline, VDDA, control and mux-select lines), written into a COPY of the plaquad
subckt in build/ (values from bench_periphery.loads(): the extracted QCCM12T layout per cell
and the cell pitch). Waveforms are written as .raw and measured in Python.

Figures (rows for the gate, build/results/macro.csv, bench plaquad/tb_pattern and
plaquad/tb_sleep_wake):
  read_access  selected WL 50 % rise -> last bit of the word SA-valid (|SAQ - SAQB| >= 0.9 VDD
               with the right sign), worst over every read of the run
  write_time   selected WL 50 % rise -> the last of I1..I4 of the last written cell of the word
               at 90 % of its new rail, worst over every write that flips a cell
  bl_swing     the accessed bitline pair's differential, right sign, at SE 50 % (SE as the
               control fires it), smallest over every bit of every read
  wake_time    SLEEP 50 % fall -> SA valid of the first read launched after the release,
               provided that read and every later one return the data written before SLEEP
Also reported: CLK 50 % -> DOUT pin 50 % (bits that change), March C- result, sim times.
"""
from __future__ import annotations

import math
import random
import re
import time
from pathlib import Path

import numpy as np

from plaquad.flow import paths
from plaquad.flow import netlist
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.benches import bench_periphery as bp
from plaquad.benches.wave import Wave, at, cross, edges, ic_lines, pwl, window
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "plaquad"
CORNERS = ("tt", "ss", "ff")
NB, NR = 8, 16
T0 = 2.0e-9            # first CLK rise
T_CYC = 6.0e-9         # clock period at tt and ff (CLK high for the first half); per corner: period()
T_SETUP = 1.0e-9       # inputs change this long before the CLK rise (hold = period - T_SETUP)
PERIOD_OVERRIDE: float | None = None   # diagnostic runs at another period (bench_macro_pex --tcyc-ns)
C_DOUT = 15e-15        # load on each DOUT pin
V_RET = 1.0            # retention rail (brief: data held at a 1.0 V sleep supply)
OPTIONS = ".options method=gear klu"    # KLU: same waveforms as the default sparse solver (checked to 1e-11 at tt), 2.2x faster on the 14k-node macro
TMAX = "200p"          # largest time step: 200p vs 50p changed read access by 0.5 %, swing by 0.8 % (tt)
CORNER_WORDS = [(0, 0), (0, 1), (15, 0), (15, 1)]      # (row, A4): the four corners of the array
PATTERNS = ("ckb", "all0", "all1")


# ---- models: one shared BSIM4 model per size class (plaquad/flow/models.py) ---------------------------
SCHEMATIC_NETLIST: Path | None = None   # a frozen xschem netlist of plaquad to use instead of netlisting the tree
GOOD_LIB: Path | None = None    # the macro netlist under test (None: the schematic's, library(None)); set by run()
SHARED_MODELS = True    # False: the kit's .lib (a private model per transistor, 3.3 GB): kept for the before/after proof
# ngspice runs with one thread (ngspice.prepare_dir): 2 or 4 gave no gain on a shared, loaded machine (reports/macro_speed.md)


def macro_head(corner: str, title: str, lib: Path, section: str | None = None) -> tuple[list[str], float, Path]:
    """Deck head (models, temperature, VDD) and the netlist the deck includes: with SHARED_MODELS
    a copy of `lib` pointed at the shared size classes (build/, beside lib) and the trimmed model
    file of the corner's kit section (or `section`, e.g. 'tt_mc')."""
    L, vdd = bp.corner_head(corner, title)
    if not SHARED_MODELS:
        if section:
            raise ValueError("a Monte Carlo section needs the shared models")
        return L, vdd, lib
    from plaquad.flow import models
    txt, mf = models.shared_deck_lib(lib.read_text(), section or ngspice.CORNERS[corner]["model"])
    out = lib.with_name(lib.stem + "__shared.spice")
    if not out.exists() or out.read_text() != txt:
        out.write_text(txt)
    assert L[1] == ngspice.model_lib(ngspice.CORNERS[corner]["model"]), L[1]   # the kit's models, replaced
    L[1] = f".include {mf}"
    return L, vdd, out


# ---- netlist copy with bench wire loads ----------------------------------------------------------
def _wire_caps() -> list[str]:
    ld = bp.loads()
    wire = 16 * 2 * ld["pitch"]["w"] * bp.C_PER_UM     # a line along the 16-column macro (~2 cell widths a column)
    L = ["* ---- bench wire load (added by plaquad/benches/bench_macro.py to this copy only) ----"]
    for c in range(16):
        L += [f"Cw_bl{c} BL{c} VSS {ld['c_bl']:.4e}", f"Cw_bln{c} BLN{c} VSS {ld['c_bln']:.4e}"]
    for r in range(NR):
        L.append(f"Cw_wl{r} WL{r} VSS {16 * ld['c_wl_seg']:.4e}")
    L += [f"Cw_rbl RBL VSS {ld['c_rbl']:.4e}", f"Cw_vdda VDDA VSS {ld['c_vdda']:.4e}"]
    for n in ("PCHB", "SE", "WEN_DRV", "RSELB0", "RSELB1", "WSEL0", "WSEL1", "LHOLD", "LG", "LGB"):
        L.append(f"Cw_{n.lower()} {n} VSS {wire:.4e}")
    for b in range(NB):
        L += [f"Cw_sain{b} SAIN{b} VSS 2e-15", f"Cw_sainb{b} SAINB{b} VSS 2e-15"]
    return L


def library(study: str | None = None) -> Path:
    """build/plaquad/net/plaquad_<tag>.spice: the xschem netlist of the macro, its top subckt
    with the bench wire load. study 'detn_<W>': the replica detector nfet XMN_DN at another
    width (the sizing study of bench_read_mc), written to its own copy."""
    src = (SCHEMATIC_NETLIST or netlist.cell_netlist("plaquad")).read_text()
    subs = dict(netlist.subckts(src))
    if study is not None:
        m = re.fullmatch(r"detn_(\d+(?:\.\d+)?)", study)
        if not m:
            raise ValueError(f"bench_macro.library: unknown study {study!r} (expected detn_<W um>)")
        subs["control"], n = re.subn(r"^(XMN_DN .*?\bW=)\S+", rf"\g<1>{float(m.group(1)):g}", subs["control"],
                                     count=1, flags=re.M)
        if n != 1:
            raise RuntimeError("detector nfet XMN_DN not found in the control netlist")
    ctl_nets = set(re.findall(r"\S+", subs["control"]))
    missing = [n for n in CONTROL_IDLE if n not in ctl_nets]
    if missing:
        raise RuntimeError(f"control netlist has no net {missing}: update bench_macro.CONTROL_IDLE")
    top = subs["plaquad"].splitlines()
    k = max(i for i, l in enumerate(top) if re.match(r"\s*\.ends", l, re.I))
    top[k:k] = _wire_caps()
    subs["plaquad"] = "\n".join(top)
    out = BUILD / "net" / f"plaquad_{study or 'good'}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* plaquad macro + bench wire load{' (study ' + study + ')' if study else ''}\n"
                   + "\n".join(subs.values()) + "\n")
    return out


def pin_order(lib: Path) -> list[str]:
    txt = lib.read_text()
    m = re.search(r"^\.subckt plaquad (.*?)\n(?!\+)", txt, re.M | re.S)
    return m.group(1).replace("\n+", " ").split()


# ---- operations and stimulus -------------------------------------------------------------------
def word_bits(data: int) -> list[int]:
    return [(data >> b) & 1 for b in range(NB)]


def cell_of(row: int, a4: int, b: int) -> tuple[int, int]:
    return row, 2 * b + a4


def pattern_data(pat: str, row: int, a4: int) -> int:
    if pat == "all0":
        return 0x00
    if pat == "all1":
        return 0xFF
    return 0x55 if (row + a4) % 2 == 0 else 0xAA        # 'ckb': bits alternate in a word and word to word


def corner_ops(pat: str) -> list[dict]:
    """Write the four corner words, then read them back, ordered so DOUT toggles where it can."""
    ops = [dict(op="w", row=r, a4=c, data=pattern_data(pat, r, c)) for r, c in CORNER_WORDS]
    order = [(0, 0), (0, 1), (15, 1), (15, 0)]
    ops += [dict(op="r", row=r, a4=c) for r, c in order]
    return ops


def march_cm_ops(rows=range(NR)) -> list[dict]:
    """March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0) over all words
    (word address = row + 16 * A4; data 0x00 / 0xFF)."""
    words = [(r, c) for c in (0, 1) for r in rows]
    ops = [dict(op="w", row=r, a4=c, data=0x00) for r, c in words]
    elems = [(words, 0x00, 0xFF), (words, 0xFF, 0x00), (words[::-1], 0x00, 0xFF), (words[::-1], 0xFF, 0x00)]
    for ws, rd, wr in elems:
        for r, c in ws:
            ops += [dict(op="r", row=r, a4=c, expect=rd), dict(op="w", row=r, a4=c, data=wr)]
    ops += [dict(op="r", row=r, a4=c, expect=0x00) for r, c in words]
    return ops


def initial_memory(ops: list[dict], seed: int = 1) -> dict:
    """Every cell starts at a fixed pseudo-random value, except that each cell written first by
    the run starts at the complement of that write (so every first write flips its cells)."""
    rnd = random.Random(seed)
    mem = {(r, c): rnd.randint(0, 1) for r in range(NR) for c in range(16)}
    seen = set()
    for o in ops:
        if o["op"] == "w" and (o["row"], o["a4"]) not in seen:
            seen.add((o["row"], o["a4"]))
            for b, v in enumerate(word_bits(o["data"])):
                mem[cell_of(o["row"], o["a4"], b)] = 1 - v
        elif o["op"] == "r":
            seen.add((o["row"], o["a4"]))
    return mem


def cell_node(r: int, c: int, n: str) -> str:
    return f"xdut.xarr.x_r{r}_c{c}.{n}"


def period(corner: str) -> float:
    """The bench clock period at a corner: spec/corners.csv `t_cyc_ns` (6 ns at tt and ff, 8 ns at
    ss: the extracted macro's write cycle at ss 1.62 V 125 C ends 5.4 ns after CLK and its input
    latches need ~1 ns more to open and pass the next address before the next CLK; hand analysis in
    blocks/control/README.md 'Cycle time at ss'). The datasheet's minimum period is the Liberty's."""
    if PERIOD_OVERRIDE:
        return PERIOD_OVERRIDE
    return float(ngspice.CORNERS[corner]["t_cyc_ns"]) * 1e-9


def clk_times(ops: list[dict], t_first: float = T0, t_cyc: float | None = None) -> list[float]:
    """CLK rise of each op: its own 't' if given, else one period after the previous op."""
    p = t_cyc or T_CYC
    out, t = [], t_first - p
    for o in ops:
        t = o.get("t", t + p)
        out.append(t)
    return out


def stimulus(ops: list[dict], vdd: float, t_first: float = T0, sleep: list | None = None,
             t_cyc: float | None = None) -> tuple[list[str], float]:
    """PWL sources for the inputs; op i has its CLK rise at clk_times()[i] ('nop' = no edge)."""
    p = t_cyc or T_CYC
    clk = [(0.0, 0)]
    lv = {n: [(0.0, 0)] for n in ["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(NB)]}
    tcs = clk_times(ops, t_first, p)
    for i, o in enumerate(ops):
        tc = tcs[i]
        if o["op"] == "nop":
            continue
        clk += [(tc, 1), (tc + p / 2, 0)]
        ts = tc - T_SETUP
        lv["CE"].append((ts, 0 if o["op"] == "nop" else 1))
        lv["WE"].append((ts, 1 if o["op"] == "w" else 0))
        if o["op"] != "nop":
            addr = o["row"] | (o["a4"] << 4)
            for k in range(5):
                lv[f"A{k}"].append((ts, (addr >> k) & 1))
        if o["op"] == "w":
            for b, v in enumerate(word_bits(o["data"])):
                lv[f"DIN{b}"].append((ts, v))
    L = [pwl("Vclk", "CLK", edges(clk, vdd))]
    for n, levels in lv.items():
        levels = sorted(levels, key=lambda x: x[0])
        L.append(pwl(f"V{n.lower()}", n, edges(levels, vdd)))
    L.append(pwl("Vsleep", "SLEEP", edges(sleep, vdd)) if sleep else "Vsleep SLEEP 0 dc 0")
    return L, tcs[-1] + p


def deck(corner: str, lib: Path, path: Path, ops: list[dict], mem0: dict, save_cells: list | None = None,
         t_first: float = T0, sleep=None, extra_t: float = 0.0, dout0: list[int] | None = None,
         start: str = "uic") -> Path:
    """start 'uic' (every bench's default): the transient starts from init_state() as given, and
    ngspice starts every node not named there at 0 V, among them the 12,546 BSIM4 body-network
    nodes (#body/#dbody/#sbody; .ic cannot name them). 'op': the same .ic values held in a DC
    operating point that ngspice solves first (no uic), so those nodes start consistent; used by
    bench_shmoo (its docstring: why)."""
    if start not in ("uic", "op"):
        raise ValueError(start)
    L, vdd, inc = macro_head(corner, "tb_pattern plaquad macro", lib)
    L += [OPTIONS, f".include {inc}", f"Vret VRET 0 dc {V_RET}"]
    st, tstop = stimulus(ops, vdd, t_first, sleep, period(corner))
    L += st
    pins = pin_order(lib)
    L.append("xdut " + " ".join("0" if p == "VSS" else p for p in pins) + " plaquad")
    L += [f"Cdout{b} DOUT{b} 0 {C_DOUT:.3e}" for b in range(NB)]
    # initial state: no DC operating point is solved (see init_state)
    L += ic_lines([f"v({k})={x:.5g}" for k, x in init_state(corner, lib, mem0, dout0 or [0] * NB, vdd).items()])
    sv = ["v(clk)", "v(sleep)", "v(xdut.cel)", "v(xdut.wel)", "v(xdut.pchb)", "v(xdut.wlen)", "v(xdut.se)",
          "v(xdut.wen_drv)", "v(xdut.lhold)", "v(xdut.rbl)", "v(xdut.vdda)", "v(xdut.rselb0)", "v(xdut.rselb1)",
          "v(xdut.wsel0)", "v(xdut.wsel1)", "i(vret)", "i(vdd)"]
    sv += [f"v(xdut.wl{r})" for r in range(NR)]
    sv += [f"v(xdut.bl{c})" for c in range(16)] + [f"v(xdut.bln{c})" for c in range(16)]
    sv += [f"v(xdut.saq{b})" for b in range(NB)] + [f"v(xdut.saqb{b})" for b in range(NB)]
    sv += [f"v(dout{b})" for b in range(NB)]
    for r, c in save_cells or []:
        sv += [f"v({cell_node(r, c, n)})" for n in ("i1", "i2", "i3", "i4")]
    L += [".control", "set filetype=binary", "save " + " ".join(sv),
          f"tran 10p {tstop + extra_t:.4e} 0 {TMAX}" + (" uic" if start == "uic" else ""), f"write {path.stem}.raw", "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def seed_op(corner: str, lib: Path | None = None) -> dict:
    """DC operating point of the macro under test with every input at 0 and no initial condition (the
    cells then sit at their metastable point): node name -> V, cached per corner and netlist.
    Used only as the starting state of the periphery's internal nodes."""
    import hashlib
    lib = lib or GOOD_LIB or BUILD / "net" / "plaquad_good.spice"
    key = hashlib.sha1(lib.read_bytes()).hexdigest()[:12]
    d = BUILD / "seed" / f"{corner}_{key}"     # kit or shared models: the same operating point (speed_proof)
    raw = d / "seed.raw"
    if not raw.exists():
        L, vdd, inc = macro_head(corner, "plaquad seed operating point", lib)
        L += [OPTIONS, f".include {inc}", f"Vret VRET 0 dc {V_RET}"]
        L += [f"V{n.lower()} {n} 0 dc 0" for n in ["CLK", "CE", "WE", "SLEEP"] + [f"A{i}" for i in range(5)]
              + [f"DIN{b}" for b in range(NB)]]
        L.append("xdut " + " ".join("0" if p == "VSS" else p for p in pin_order(lib)) + " plaquad")
        L += [f"Cdout{b} DOUT{b} 0 {C_DOUT:.3e}" for b in range(NB)]
        L += [".control", "set filetype=binary", "op", "write seed.raw all", "echo RESULT done 1", ".endc", ".end"]
        d.mkdir(parents=True, exist_ok=True)
        (d / "seed.sp").write_text("\n".join(L) + "\n")
        try:
            ngspice.run(d / "seed.sp", expect=("done",))
        except BaseException:
            raw.unlink(missing_ok=True)       # a failed op's raw is never taken as the cached seed
            raise
    out = {}
    for n, x in _op_raw(raw).items():
        m = re.fullmatch(r"v\(([^()]+)\)", n, re.I)
        if m and "#" not in n and re.match(r"xdut\.", m.group(1).lower()):
            out[m.group(1).lower()] = x
    return out


def _op_raw(raw: Path) -> dict:
    """A one-point binary ngspice raw file (an operating point) -> {name: value}. Read directly:
    spicelib's per-trace access took minutes and gigabytes on the 14,000 traces of the macro."""
    data = raw.read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode(errors="replace").splitlines()
    nv = int(next(l.split(":")[1] for l in head if l.startswith("No. Variables")))
    i0 = head.index("Variables:") + 1
    names = [head[i0 + j].split("\t")[2] for j in range(nv)]
    vals = np.frombuffer(data[k + 8:k + 8 + 8 * nv], dtype="<f8")
    return dict(zip(names, (float(v) for v in vals)))


def init_state(corner: str, lib: Path, mem0: dict, dout0: list[int], vdd: float) -> dict:
    """Initial node voltages for `tran ... uic`: the seed operating point for the periphery,
    overridden by the array contents (all four storage nodes of every cell at their rails), the
    output latches, the macro's own nets and the control's state nodes at idle.
    Why not .ic + an operating point: ngspice's .ic costs (ic nodes x circuit nodes) on every
    operating-point iteration; for the 256 cells that is 1-4 min at a good corner and 10+ min
    when the solver falls back to gmin stepping (it did at ff). The device-internal body nodes
    are not named here: they start at 0 and charge within the first steps (femtoseconds).
    (Session 6, shmoo deck with shared models and KLU: the held-.ic operating point of deck(start=
    'op') took ~10 s at tt 1.62 V; at ff 1.98 V -40 C gmin stepping, 1.5-4.5 min. The 0 V
    body start kicks pfet-driven nodes up to 0.8 V above VDD in the first 0.1 ps: bench_shmoo.)"""
    # replica cells' internal nodes are left out: they start at 0 = the replica's stored 0
    st = {k: v for k, v in seed_op(corner).items() if not re.match(r"(m\.)?xdut\.xctl\.xr\d+\.", k)}
    for (r, c), v in sorted(mem0.items()):
        for n in ("i1", "i2", "i3", "i4"):
            st[cell_node(r, c, n)] = vdd if ((n in ("i1", "i3")) == bool(v)) else 0.0
    for b, v in enumerate(dout0):
        st[f"xdut.xol{b}.qb"] = 0.0 if v else vdd
        st[f"xdut.xol{b}.q"] = vdd if v else 0.0
    for x in idle_ics(vdd):
        k, val = x[2:].split(")=")
        st[k] = float(val)
    return st


def idle_ics(vdd: float) -> list[str]:
    """(Every input is 0 at t = 0.) The macro's own top-level nets and the control's state
    nodes at their idle values (precharged, CLK low, no access). VDDA starts 2 % below VDD
    (the header closes the gap in picoseconds): started exactly at VDD, the ss run stopped at
    t = 0.1 ps with 'timestep too small' (measured; 1 mV below also failed, 2 % ran)."""
    v = {"xdut.pchb": 0, "xdut.wlen": 0, "xdut.se": 0, "xdut.wen_drv": 0, "xdut.lhold": 0, "xdut.rbl": vdd,
         "xdut.vdda": 0.98 * vdd, "xdut.lg": vdd, "xdut.lgb": 0, "xdut.wsel0": 0, "xdut.wsel1": 0,
         "xdut.rselb0": 0, "xdut.rselb1": vdd, "xdut.wel": 0, "xdut.cel": 0}
    v.update({f"xdut.al{k}": 0 for k in range(5)})
    v.update({f"xdut.dl{b}": 0 for b in range(NB)})
    v.update({f"xdut.wl{r}": 0 for r in range(NR)})
    v.update({f"xdut.bl{c}": vdd for c in range(16)})
    v.update({f"xdut.bln{c}": vdd for c in range(16)})
    v.update({f"xdut.sain{b}": vdd for b in range(NB)})
    v.update({f"xdut.sainb{b}": vdd for b in range(NB)})
    v.update({f"xdut.saq{b}": 0 for b in range(NB)})
    v.update({f"xdut.saqb{b}": 0 for b in range(NB)})
    # the control's own state nodes at idle (else the start may sit in a spurious access,
    # which then writes or reads a word at t = 0); names checked in library()
    v.update({f"xdut.xctl.{n.lower()}": (vdd if hi else 0) for n, hi in CONTROL_IDLE.items()})
    return [f"v({k})={x}" for k, x in v.items()]


# control internal nets at idle (CLK low, no access): 1 = VDD, 0 = VSS
CONTROL_IDLE = {"ACT": 0, "ACTB": 1, "SB": 1, "ACTD": 0, "PCHN": 1, "PCHI": 0, "WLN": 1, "LWE": 0, "WERB": 1,
                "WER": 0, "DONE": 0, "X1": 1, "X2": 1, "DONEW": 0, "SEQB": 1, "RWL": 0, "WDN": 1, "CLKDB": 1}


# ---- measurement -------------------------------------------------------------------------------
def measure(raw: Path, corner: str, ops: list[dict], mem0: dict, t_first: float = T0,
            cells_saved: bool = True, t_cyc: float | None = None) -> dict:
    """t_cyc: the period the deck was written with (default: this bench's period at the corner)."""
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    p = t_cyc or period(corner)
    w = Wave(raw)
    t = w.t
    se = w("v(xdut.se)")
    mem = dict(mem0)
    cyc, errors = [], []
    tcs = clk_times(ops, t_first, p)
    dout_prev = [at(t, w(f"v(dout{b})"), tcs[0] - 0.1e-9) > vdd / 2 for b in range(NB)]
    for i, o in enumerate(ops):
        tc = tcs[i]
        te = tc + p
        c = dict(i=i, **o)
        if o["op"] == "nop":
            cyc.append(c)
            continue
        r, a4 = o["row"], o["a4"]
        wl = w(f"v(xdut.wl{r})")
        c["t_clk"] = tc + 25e-12
        c["t_wl"] = cross(t, wl, vdd / 2, True, tc, te)
        c["t_wl_off"] = cross(t, wl, vdd / 2, False, c["t_wl"], te + p / 2) if not math.isnan(c["t_wl"]) else math.nan
        # no other word line may rise in this cycle
        c["wl_other_max"] = max(float(window(t, w(f"v(xdut.wl{k})"), tc, te).max()) for k in range(NR) if k != r)
        if c["wl_other_max"] > 0.2 * vdd:
            errors.append(f"cycle {i}: unselected WL up to {c['wl_other_max']:.2f} V")
        if o["op"] == "r":
            exp = [mem[cell_of(r, a4, b)] for b in range(NB)]
            if "expect" in o and exp != word_bits(o["expect"]):
                errors.append(f"cycle {i}: bench model disagrees with the March expectation")
            c["expect"] = exp
            c["t_se"] = cross(t, se, vdd / 2, True, tc, te)
            sw, tv, tq = [], [], []
            for b, e in enumerate(exp):
                col = 2 * b + a4
                bl, bln = w(f"v(xdut.bl{col})"), w(f"v(xdut.bln{col})")
                d = (bl - bln) if e else (bln - bl)
                sw.append(at(t, d, c["t_se"]))
                q, qb = w(f"v(xdut.saq{b})"), w(f"v(xdut.saqb{b})")
                sd = (q - qb) if e else (qb - q)
                tv.append(cross(t, sd, 0.9 * vdd, True, tc, te) if not math.isnan(c["t_se"]) else math.nan)
                dv = w(f"v(dout{b})")
                if bool(e) != dout_prev[b]:
                    tq.append(cross(t, dv, vdd / 2, bool(e), tc, te + p / 2))
            c["swing"] = min(sw)
            c["t_valid"] = max(tv) if not any(math.isnan(x) for x in tv) else math.nan
            c["access"] = c["t_valid"] - c["t_wl"]
            c["clk_dout"] = (max(tq) - c["t_clk"]) if tq and not any(math.isnan(x) for x in tq) else (
                math.nan if tq else None)
            # the DOUT pins just before the next CLK rise
            got = [int(at(t, w(f"v(dout{b})"), te - 0.05e-9) > vdd / 2) for b in range(NB)]
            c["got"] = got
            c["read_ok"] = got == exp and not math.isnan(c["t_valid"])
            if not c["read_ok"]:
                errors.append(f"cycle {i}: read r{r} A4={a4}: got {got} expected {exp} (t_valid {c['t_valid']})")
            dout_prev = [bool(x) for x in got]
        else:
            new = word_bits(o["data"])
            c["se_max"] = float(window(t, se, tc, te).max())
            wt = []
            for b, v in enumerate(new):
                cell = cell_of(r, a4, b)
                if cells_saved and mem[cell] != v and f"v({cell_node(*cell, 'i1')})" in w.names:
                    ts = []
                    for n in ("i1", "i2", "i3", "i4"):
                        y = w(f"v({cell_node(*cell, n)})")
                        hi = (n in ("i1", "i3")) == bool(v)
                        ts.append(cross(t, y, 0.9 * vdd if hi else 0.1 * vdd, hi, tc, te))
                    wt.append(max(ts) - c["t_wl"] if not any(math.isnan(x) for x in ts) else math.nan)
                mem[cell] = v
            c["write_time"] = max(wt) if wt else None
            if wt and any(math.isnan(x) for x in wt):
                c["write_time"] = math.nan
                errors.append(f"cycle {i}: write r{r} A4={a4} did not flip every cell within the cycle")
            if c["se_max"] > 0.3 * vdd:
                errors.append(f"cycle {i}: SE fired during a write")
        cyc.append(c)
    # final content of every saved cell against the bench model
    bad = 0
    t_end = t[-1]
    for (r, col), v in mem.items():
        n1 = f"v({cell_node(r, col, 'i1')})"
        if n1.lower() in w.names:
            a, b_ = at(t, w(n1), t_end), at(t, w(f"v({cell_node(r, col, 'i2')})"), t_end)
            if not ((a > 0.8 * vdd and b_ < 0.2 * vdd) if v else (a < 0.2 * vdd and b_ > 0.8 * vdd)):
                bad += 1
    if bad:
        errors.append(f"{bad} saved cells hold the wrong value at the end")
    reads = [c for c in cyc if c["op"] == "r"]
    writes = [c for c in cyc if c["op"] == "w" and c.get("write_time") is not None]
    # None = the run has no such operation (no row), nan = it has one that gave no figure (FAIL)
    nanmax = lambda xs: (math.nan if any(math.isnan(x) for x in xs) else max(xs)) if xs else None
    nanmin = lambda xs: (math.nan if any(math.isnan(x) for x in xs) else min(xs)) if xs else None
    cd = [c["clk_dout"] for c in reads if c["clk_dout"] is not None]
    return dict(corner=corner, cycles=cyc, errors=errors, ok=not errors, n_reads=len(reads),
                read_access=nanmax([c["access"] for c in reads]),
                bl_swing=nanmin([c["swing"] for c in reads]),
                write_time=nanmax([c["write_time"] for c in writes]),
                clk_dout=nanmax(cd), wl_pulse_w=nanmin([c["t_wl_off"] - c["t_wl"] for c in cyc if c["op"] == "w"]),
                final_bad=bad)


# ---- runs ----------------------------------------------------------------------------------------
REUSE = False    # --reuse: re-measure the raw files of decks already simulated (report work)


def _digest(d: Path) -> str:
    import hashlib
    return hashlib.sha1(d.read_bytes()).hexdigest()[:16]


def simulate(d: Path) -> str:
    """Run one macro deck: SimFailed on a non-zero exit, a count limit hit, no `done`, or a raw file
    that stops before the transient's end. Its stamp (sim_s.txt) goes first, so a failed run is
    never taken for a finished one by a later REUSE."""
    (d.parent / "sim_s.txt").unlink(missing_ok=True)
    out = ngspice.run(d, expect=("done",))
    ngspice.require_complete(d)
    return out


def _run_jobs(jobs_list, jobs):
    """jobs_list: [(deck_path, measure_fn)] -> results, each with the wall time of its simulation."""
    from concurrent.futures import ThreadPoolExecutor

    def one(j):
        d, fn = j
        stamp = d.parent / "sim_s.txt"       # written after a finished simulation
        if REUSE and stamp.exists() and stamp.read_text().split()[1] == _digest(d):
            dt = float(stamp.read_text().split()[0])     # same deck already simulated: measure only
        else:
            t = time.time()
            simulate(d)
            dt = time.time() - t
            stamp.write_text(f"{dt:.1f} {_digest(d)}\n")
        r = fn()
        r["sim_s"] = dt
        # the deck relative to the run folder's root (BUILD_ROOT may lie outside the checkout)
        r["deck"] = paths.rel(d)
        return r
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map(one, jobs_list))


def pattern_job(corner: str, pat: str, lib: Path, tag: str = "good"):
    """tb_pattern, corner words: write the four corner words with `pat`, read them back."""
    ops = corner_ops(pat)
    mem0 = initial_memory(ops)
    cells = sorted({cell_of(o["row"], o["a4"], b) for o in ops for b in range(NB)})
    d = deck(corner, lib, BUILD / f"tb_pattern_{tag}_{pat}_{corner}" / "tb_pattern.sp", ops, mem0,
             save_cells=cells + [(r, c) for r in (1, 14) for c in (0, 15)],
             dout0=[1 - (pattern_data(pat, 0, 0) >> b & 1) for b in range(NB)])

    def fn():
        r = measure(d.parent / "tb_pattern.raw", corner, ops, mem0)
        r.update(pattern=pat, kind="corner_words", tag=tag)
        return r
    return d, fn


WORD_OPS = [dict(op="w", row=0, a4=0, data=0x55), dict(op="r", row=0, a4=0)]


def word_job(corner: str, lib: Path, write: bool = True, tag: str = "word"):
    """tb_pattern on one word: write word (row 0, A4 0) = 0x55 (every bit flips) and read it
    back; write=False: the read alone (the word then holds the complement of 0x55)."""
    ops = WORD_OPS if write else WORD_OPS[1:]
    mem0 = initial_memory(ops)
    d = deck(corner, lib, BUILD / f"tb_pattern_{tag}_{corner}" / "tb_pattern.sp", ops, mem0,
             save_cells=[cell_of(0, 0, b) for b in range(NB)],
             dout0=[0] * NB)

    def fn():
        r = measure(d.parent / "tb_pattern.raw", corner, ops, mem0)
        r.update(pattern="w/r" if write else "r", kind="word", tag=tag)
        return r
    return d, fn


def run_word(corner: str, write: bool = True, jobs: int = 1) -> dict:
    """word_job on the schematic macro (library()) at one corner: the measured run and the
    gate's verdict on its rows, {"run": ..., "status": {(row, corner): (value, status)}}."""
    global GOOD_LIB
    GOOD_LIB = library()
    (r,) = _run_jobs([word_job(corner, GOOD_LIB, write)], jobs)
    return dict(run=r, status=gate_status(pattern_rows([r])))


def march_job(corner: str, lib: Path, rows=tuple(range(NR))):
    ops = march_cm_ops(rows)
    mem0 = initial_memory(ops)
    d = deck(corner, lib, BUILD / f"tb_march_{len(rows)}rows_{corner}" / "tb_pattern.sp", ops, mem0)

    def fn():
        r = measure(d.parent / "tb_pattern.raw", corner, ops, mem0, cells_saved=False)
        r.update(pattern=f"March C- ({2 * len(rows)} words)", kind="march", tag="good")
        return r
    return d, fn


# ---- tb_sleep_wake ------------------------------------------------------------------------------
T_HOLD = 200e-9
# first CLK rise after the SLEEP release. The periphery is gated (blocks/pgate): pgate holds the
# decoder's WLENG low until VDDP is back and its delay chain has run (SLPX falls 2.3 / 3.3 / 5.0 ns
# after the release at ff / tt / ss from a collapsed VDDP on the schematic, 7.96 ns at ss on the
# extracted macro: reports/sleep.md, sleep_pex.md); a CLK before that starts a cycle whose word
# line is cut. 12 ns = the extracted ss release x 1.5.
T_FIRST_READ = 12.0e-9
READ_ORDER = [(0, 0), (0, 1), (15, 1), (15, 0)]


def sleep_job(corner: str, lib: Path, hold: float = T_HOLD, n_post: int = 4):
    """Write the corner words (checkerboard), read them back (these cycles are also the
    tb_pattern checkerboard run in the short form), SLEEP high for `hold` with CE low and no
    clock, release SLEEP, first read T_FIRST_READ after the release, then a read every cycle."""
    pre = corner_ops("ckb")
    t_sl = T0 + len(pre) * period(corner) + 1e-9
    t_wk = t_sl + hold
    post = [dict(op="r", row=r, a4=c) for r, c in READ_ORDER[:n_post]]
    post[0]["t"] = t_wk + T_FIRST_READ
    ops = pre + post
    mem0 = initial_memory(ops)
    d = BUILD / f"tb_sleep_wake_{corner}" / "tb_sleep_wake.sp"
    deck(corner, lib, d, ops, mem0, save_cells=sorted({cell_of(r, c, b) for r, c in CORNER_WORDS for b in range(NB)}),
         sleep=[(0.0, 0), (t_sl, 1), (t_wk, 0)],
         dout0=[1 - (pattern_data("ckb", 0, 0) >> b & 1) for b in range(NB)])

    def fn():
        return measure_sleep(d.parent / "tb_sleep_wake.raw", corner, ops, mem0, t_sl, t_wk, len(pre))
    return d, fn


def measure_sleep(raw: Path, corner: str, ops, mem0, t_sl, t_wk, n_pre) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    res = measure(raw, corner, ops, mem0)
    w = Wave(raw)
    t = w.t
    va, sl = w("v(xdut.vdda)"), w("v(sleep)")
    t_rel = cross(t, sl, vdd / 2, False, t_wk - 1e-9)
    hold = t_wk - t_sl
    sleep_lvl = float(np.mean(window(t, va, t_wk - min(50e-9, hold / 4), t_wk - 1e-9)))
    t_entry = cross(t, va, V_RET + 0.05, False, t_sl)
    m = t >= t_rel
    above = va[m] >= 0.95 * vdd
    t95 = math.nan
    if above.any() and above[-1]:
        k = len(above) - 1
        while k > 0 and above[k - 1]:
            k -= 1
        t95 = float(t[m][k]) - t_rel
    post = [c for c in res["cycles"][n_pre:] if c["op"] == "r"]
    pre_ok = not any(e.startswith(f"cycle {i}:") for e in res["errors"] for i in range(n_pre))
    post_ok = res["ok"]
    first = post[0] if post else {}
    wake = (first["t_valid"] - t_rel) if post and post_ok else math.nan
    i_ret = -w("i(vret)")
    i_sleep = float(np.mean(window(t, i_ret, t_wk - min(50e-9, hold / 4), t_wk - 1e-9)))
    pre_res = measure(raw, corner, ops[:n_pre], mem0)     # the same cycles, figures of the pre-sleep part only
    pre_res.update(pattern="ckb", kind="corner_words (tb_sleep_wake, before SLEEP)", tag="good")
    return dict(corner=corner, wake=wake, t_first_clk=first.get("t_clk", math.nan) - t_rel,
                first_access=first.get("access", math.nan), first_swing=first.get("swing", math.nan),
                vdda_sleep=sleep_lvl, entry=t_entry - t_sl, vdda_95=t95, i_vret=i_sleep, hold=hold,
                ok=post_ok, pre_ok=pre_ok, errors=res["errors"], run=res, pre=pre_res)


# ---- speed proof: kit models vs shared size-class models ---------------------------------------
def _timed_run(deck_path: Path) -> tuple[float, float]:
    """Run one deck under /usr/bin/time (ngspice.launch: one thread, hang guard): (wall s, peak RSS MB)."""
    r = ngspice.launch(deck_path, wrap=["/usr/bin/time", "-f", "TIME %e %M"])
    ngspice.check(deck_path, r, expect=("done",))       # SimFailed: exit status, count limit, no done
    ngspice.require_complete(deck_path)
    m = re.search(r"TIME (\S+) (\d+)", r.stderr)
    if not m:
        raise RuntimeError(f"/usr/bin/time printed no TIME line for {deck_path}: {r.stderr[-2000:]}")
    return float(m.group(1)), int(m.group(2)) / 1024


SPEED_VARIANTS = (("kit", False), ("shared", True))


def speed_proof(corner: str = "tt", variants=SPEED_VARIANTS, parallel: bool = False) -> dict:
    """The same two-cycle deck (write word (0, A4 0) = 0x55 with every bit flipping, read it
    back) with the kit's .lib (a private model per transistor) and with the shared models, one
    ngspice thread each: wall time, peak memory, the macro figures and the largest difference of
    every saved waveform against the kit run (on the kit run's time points). parallel: the
    variants run at the same time, at most tool_run.jobs() (for the test; wall times then share
    the machine)."""
    from concurrent.futures import ThreadPoolExecutor
    global SHARED_MODELS
    lib = GOOD_LIB or library(None)
    ops = [dict(op="w", row=0, a4=0, data=0x55), dict(op="r", row=0, a4=0)]
    mem0 = initial_memory(ops)
    seed_op(corner)                # one cached operating point (kit and shared give the same) for both
    old = SHARED_MODELS
    decks = {}
    try:
        for tag, shared in variants:               # decks are written with the module switch set
            SHARED_MODELS = shared
            decks[tag] = deck(corner, lib, BUILD / f"speed_{tag}_{corner}" / "tb_pattern.sp", ops, mem0,
                              save_cells=[cell_of(0, 0, b) for b in range(NB)], dout0=[0] * NB)
    finally:
        SHARED_MODELS = old

    def one(v):
        tag = v[0]
        d = decks[tag]
        wall, mb = _timed_run(d)
        r = measure(d.parent / "tb_pattern.raw", corner, ops, mem0)
        return tag, dict(wall=wall, mb=mb, threads=1, ok=r["ok"], errors=r["errors"],
                         read_access=r["read_access"], write_time=r["write_time"], bl_swing=r["bl_swing"],
                         raw=d.parent / "tb_pattern.raw", deck_lines=sum(1 for _ in open(d)))
    with ThreadPoolExecutor(max_workers=tool_run.jobs(len(variants)) if parallel else 1) as ex:
        out = dict(ex.map(one, variants))
    ref = Wave(out[variants[0][0]]["raw"])
    for tag, *_ in variants[1:]:
        w = Wave(out[tag]["raw"])
        out[tag]["max_dv"] = max(float(np.max(np.abs(np.interp(ref.t, w.t, w(n)) - ref(n))))
                                 for n in ref.names if n.startswith("v("))
    return out


# ---- results, report, entry ---------------------------------------------------------------------
def _ns(x):
    return round(x * 1e9, 4) if not math.isnan(x) else math.nan


def pattern_rows(res: list[dict], bench: str = "plaquad/tb_pattern") -> list[tuple]:
    """Per corner over every good run: worst read access / write time, smallest swing, shortest
    write word-line pulse (it must cover the write_time limit: a cell as slow as the limit allows
    is still written). Any wrong read, failed write or disturbed cell at a corner voids that
    corner's figures (empty = FAIL at the gate)."""
    rows = []
    for c in CORNERS:
        rs = [r for r in res if r["corner"] == c]
        if not rs:
            continue
        def agg(key, f):
            xs = [r[key] for r in rs if r.get(key) is not None]
            return None if not xs else (math.nan if any(math.isnan(x) for x in xs) else f(xs))
        ok = all(r["ok"] for r in rs)
        figs = {"read_access": (agg("read_access", max), 1e9, 4), "write_time": (agg("write_time", max), 1e9, 4),
                "bl_swing": (agg("bl_swing", min), 1e3, 2), "write_wl_pulse": (agg("wl_pulse_w", min), 1e9, 4)}
        for rid, (v, scale, nd) in figs.items():
            if v is None:          # no read (or no write) in these runs: nothing to report
                continue
            v = math.nan if not ok else v      # a wrong read or failed write voids the corner
            rows.append((rid, c, round(v * scale, nd) if not math.isnan(v) else math.nan, bench))
    return rows


def wake_rows(sw: list[dict]) -> list[tuple]:
    return [("wake_time", r["corner"], _ns(r["wake"]), "plaquad/tb_sleep_wake") for r in sw]


# Rows this bench family measures that spec/spec.csv may not hold yet (added to it by hand): the
# limit proposed from hand analysis (blocks/colpath/README.md "Precharge", issue 9), used only while
# the row is missing, and the status then says so.
PROPOSED = {
    "bl_swing_mc": dict(sense="min", lim=100.0, unit="mV"),
    "read_mc_wrong": dict(sense="max", lim=0.0, unit="count"),
    "precharge_time": dict(sense="max", lim=3.0, unit="ns"),
}


def gate_status(rows: list[tuple]) -> dict:
    """(id, corner) -> (value, PASS/FAIL...) through the gate's own check."""
    from plaquad.flow.spec_check import check
    spec = bp.spec_limits()
    out = {}
    for row in rows:
        rid, c, v = row[0], row[1], row[2]
        r, note = spec.get(rid), ""
        if r is None and rid in PROPOSED:
            p = PROPOSED[rid]
            r = dict(id=rid, corner_list=[c], lim={"all": p["lim"]}, brief={"all": p["lim"]}, sense=p["sense"],
                     unit=p["unit"], release="2c")
            note = " (proposed limit: row not in spec.csv yet)"
        if r is None:
            raise KeyError(f"{rid}: no row in spec/spec.csv and no proposed limit")
        table, _ = check([r], {(rid, c): (v, "macro")}, set())
        out[(rid, c)] = (v, [x for x in table if x["corner"] == c][0]["status"] + note)
    return out


SHORT_HOLD, SHORT_POST = 60e-9, 2
# March C- in the full form runs on all 32 words (320 cycles: 1.92 us at 6 ns, 2.56 us at ss's 8 ns).
# With the shared size-class models a 10-cycle run takes ~60-80 s (bench_shmoo), so a
# 32-word March C- is ~40-60 min a corner. The trimmed set (rows 0/1 and 14/15: both ends of the
# decoder, adjacent-row coupling and both mux columns) is what the Verilog vectors replay and what the
# extracted macro runs on request (bench_macro_pex --march).
MARCH_ROWS = (0, 1, 14, 15)          # trimmed March C- (8 words): the vectors, the extracted macro's option
MARCH_ROWS_FULL = tuple(range(NR))   # the full form's March C-: all 32 words (320 cycles, ~30-40 min a corner)


GB_PER_RUN = 3.5        # one macro ngspice run with the kit's .lib holds ~3.3 GB (measured, KLU, 14k nodes)
GB_PER_RUN_SHARED = 0.5  # with shared models (measured peak: see reports/macro_speed.md)


def _mem_jobs() -> int:
    """How many macro runs fit in this machine's memory (six at once were OOM-killed on 24 GB)."""
    import os
    total = os.sysconf("SC_PAGE_SIZE") * os.sysconf("SC_PHYS_PAGES") / 2**30
    return max(1, int((total - 4) // (GB_PER_RUN_SHARED if SHARED_MODELS else GB_PER_RUN)))


def run(short: bool = False, jobs: int = 3, report: bool = True,
        march: bool | None = None, corners=CORNERS, netlist: Path | None = None) -> dict:
    """short (CI): tb_sleep_wake at tt/ss/ff, whose first eight cycles are the checkerboard
    corner-word pattern (write 4, read 4).
    full: + the three data patterns as separate tb_pattern runs, March C- over all 32 words.
    netlist: another macro netlist (e.g. the extracted layout: a `.subckt plaquad` with the
    schematic's pins and hierarchical names) to run instead of the schematic with bench wire
    load."""
    global GOOD_LIB
    jobs = max(1, min(jobs, _mem_jobs()))
    t0 = time.time()
    lib = Path(netlist) if netlist else library(None)
    GOOD_LIB = lib
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:      # the starting states, one per corner
        list(ex.map(seed_op, sorted(set(corners))))
    todo = [sleep_job(c, lib, SHORT_HOLD, SHORT_POST) if short else sleep_job(c, lib) for c in corners]
    if not short:
        todo += [pattern_job(c, p, lib) for c in corners for p in PATTERNS]
    if march if march is not None else not short:
        todo = [march_job(c, lib, MARCH_ROWS_FULL) for c in corners] + todo      # the longest runs first
    res = _run_jobs(todo, jobs)          # one pool: the short runs fill the cores while long ones run
    sw = [r for r in res if "wake" in r]
    pat = [r for r in res if r.get("kind") == "corner_words"]
    mar = [r for r in res if r.get("kind") == "march"]
    rows = pattern_rows([r["pre"] for r in sw] + pat + mar) + wake_rows(sw)
    ngspice.write_results(BUILD_ROOT / "results" / "macro.csv", rows)
    out = dict(patterns=pat, march=mar, sleep=sw, rows=rows, wall=time.time() - t0, short=short,
               jobs=jobs, status=gate_status(rows))
    if report:
        from plaquad.benches import macro_report
        inp = macro_report.report_input(out)        # saved first: `report` rewrites macro.md from it
        ri.save(REPORT_INPUT, "bench_macro", inp, f"python -m plaquad.benches.bench_macro{' --short' if short else ''}")
        # the short (CI) form never replaces the committed report: it writes it beside its runs
        write_reports(inp, BUILD / "report" if short else ROOT / "reports")
    return out


REPORT_INPUT = "plaquad/macro_report"


def write_reports(inp: dict, out: Path = ROOT / "reports") -> list[Path]:
    """reports/macro.md and macro_wave.png from the saved results (macro_report.report_input())."""
    from plaquad.benches import macro_report
    return macro_report.write(inp, out / "macro.md", out / "macro_wave.png")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--no-march", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="do not re-simulate a deck whose raw file is current")
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(ROOT / "reports"), help="report: the folder written")
    a = ap.parse_args()
    REUSE = a.reuse
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
    else:
        run(a.short, a.jobs, march=False if a.no_march else None)
