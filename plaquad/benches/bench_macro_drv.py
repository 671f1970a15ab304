"""Data-retention voltage of the MACRO (issue 12: "the lowest VRET at which every cell holds,
40 mismatch seeds on the cell, worst corner"): `plaquad/tb_drv_array@pex`.

Circuit: the R+C-extracted 16x16 array (`make pex BLOCK=array`, 3072 devices) on VDDA behind the
R+C-extracted header (`make pex BLOCK=header`) in sleep: SLEEP = VDD, so the main pfet is off and
the retention pfet MRET connects VDDA to VRET. Word lines at 0 V (in sleep the decoder is held
off by blocks/pgate). Bit lines FLOAT (`bl="float"`): in the gated macro the precharge, mux and
write devices sit on VDDP, which collapses in sleep, so nothing drives them; they settle where
the 16 cells' access leakage in and out balances. `bl="gnd"` / `bl="vdda"` hold them at 0 V or
at VDDA (the two bounds; a study at the worst corner, reports/macro_drv.md).

Stimulus: the array starts holding a pattern (checkerboard `ckb`: cell (r, c) holds (r + c) % 2,
or its complement `ickb`: so every cell is tested holding 0 and holding 1) in the settled sleep
state at VRET = 1.0 V: `uic` with an initial value on every node (every extracted piece of the 1024
storage nets at its value, VDDA's pieces at 1.0 V, VSS / WL at 0, the floating bit lines from 0 V,
the header's nodes from its own sleep operating point); an operating point of the whole extracted
array with clamped storage nodes had not finished after 5 min. VRET (an ideal bench source) stays at
1.0 V for T_SETTLE, then falls linearly to V_FLOOR in T_RAMP = 1 s, at most 5 mV per time step
(quasi-static: a 10x slower ramp is the study `study_ramp10` at the worst corner).
The detector: a cell has lost its data the first time one of its four storage nodes is on the
wrong side of VDDA / 2. In the deck a monitor (B sources on their own nodes, drawing nothing from
the array) carries the smallest such margin over the 1024 nodes and `stop when v(mon) < 0` ends
the transient at the first loss; Python then finds which cell and at which VRET in the raw file
(detect()). The macro DRV of one run is VRET at the first loss of any cell (V_FLOOR: none lost);
the row is the worst over seeds and both patterns. VDDA and the floating bit lines at that moment
are reported beside it (the MRET drop), and the first full flip of a cell (`drv_flip`).

Mismatch: `<process>_mm` sections through the shared size-class models (plaquad/flow/models.py:
per-instance AGAUSS as in the kit), `setseed k` + `mc_source`, fixed seeds 1..N in one ngspice
process per (corner, pattern); at -40 C (~4-5 min of CPU a seed) in decks of CHUNK_COLD consecutive
seeds run side by side (mc_jobs / merge_parts: the seed alone sets the draw). One seed draws all
3072 devices: 256 cell samples per seed.
The worst corner comes from a nominal search over process x temperature x VDD on the schematic
view of the same deck (SEARCH).
Run times: reports/macro_drv.md; the CI short form: tests/test_04_macro_drv.py.

    PYTHONPATH=. build/venv/bin/python -m plaquad.benches.bench_macro_drv [--short] [--search] ...
"""
from __future__ import annotations

import argparse
import json
import math
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from plaquad.flow import layout_flow as lf
from plaquad.flow import models
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.benches.wave import RawWave, ic_lines
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "plaquad_drv"
RESULTS = BUILD_ROOT / "results" / "macro_drv.csv"
REPORT = ROOT / "reports" / "macro_drv.md"
PLOT = ROOT / "reports" / "macro_drv.png"
BENCH = "plaquad/tb_drv_array@pex"
ROWS, COLS = 16, 16
NODES = ("I1", "I2", "I3", "I4")            # I1, I3 hold the bit; I2, I4 its complement
PATTERNS = ("ckb", "ickb")
V_TOP = 1.0          # V: the sleep supply the ramp starts from
V_FLOOR = 0.15       # V: end of the ramp
T_SETTLE = 20e-6     # s at V_TOP before the ramp
T_RAMP = 1.0         # s from V_TOP to V_FLOOR (the step count is set by N_STEP, not by T_RAMP)
N_STEP = 170         # at most (V_TOP - V_FLOOR) / N_STEP of VRET per time step (5 mV)
D_LOST = 0.5         # normalised differential below -D_LOST: the cell is in the other state
MAX_JOBS = 3         # ngspice processes at a time (the machine is shared)
# spec corners: (kit section, VDD, T)
CORNERS = {"tt": ("tt", 1.8, 27.0), "ss": ("ss", 1.62, 125.0), "ff": ("ff", 1.98, -40.0)}
# the worst-corner search (nominal devices): process x temperature, VDD 1.98 V (the header's
# n-well sits on VDD: the highest VDD gives MRET the most body bias) and the corners' own VDD.
SEARCH = [(p, 1.98, t) for p in ("tt", "ss", "ff", "fs", "sf") for t in (27.0, 125.0, -40.0)]
SEARCH += [("ss", 1.62, 125.0), ("tt", 1.8, 27.0), ("fs", 1.62, 125.0), ("fs", 1.8, 125.0)]
# ss and sf at -40 C: at abstol 1e-15 the transient takes ~0.1 us steps from the start of the ramp
# (0.57 ms of the 1 s ramp in 5 min of CPU, i.e. days for the deck; the first-loss stop does not
# help: nothing is lost yet), at 1e-14 it takes the ramp's own steps. ngspice's truncation-error
# tolerance on a capacitor current is abstol + reltol |i|, and at ss / sf -40 C the displacement
# currents of the ramp are ~fA. These two points run at abstol 1e-14; ABSTOL_CHECK runs the tt
# -40 C point at 1e-14 too, beside its 1e-15 search run (the report gives both).
SEARCH_ABSTOL = {("ss", -40.0): 1e-14, ("sf", -40.0): 1e-14}
ABSTOL_CHECK = ("tt", 1.98, -40.0, 1e-14)


def stored(r: int, c: int, pattern: str) -> int:
    b = (r + c) % 2
    return b if pattern == "ckb" else 1 - b


def level(bit: int, node: str) -> int:
    return bit if node in ("I1", "I3") else 1 - bit


# ---- netlists ---------------------------------------------------------------------------------
def dut_text(view: str = "pex") -> str:
    """The array and the header: 'pex' = their R+C extractions, 'sch' = their xschem netlists."""
    if view == "pex":
        a, h = lf.pex_netlist("array"), lf.pex_netlist("header")
    elif view == "sch":
        from plaquad.flow.netlist import cell_netlist
        a, h = cell_netlist("array"), cell_netlist("header")
    else:
        raise ValueError(view)
    return a.read_text() + "\n" + h.read_text()


def pieces(text: str, view: str = "pex") -> dict:
    """{(r, c, node): [every extracted piece name of that storage net]} ('sch': the net itself)"""
    if view == "sch":
        return {(r, c, n): [f"x_r{r}_c{c}.{n}"] for r in range(ROWS) for c in range(COLS) for n in NODES}
    out: dict = {}
    for m in set(re.findall(r"\bx_r(\d+)_c(\d+)\.(I[1-4])((?:\.[tn]\d+)?)\b", text)):
        out.setdefault((int(m[0]), int(m[1]), m[2]), []).append(f"x_r{m[0]}_c{m[1]}.{m[2]}{m[3]}")
    return out


def array_nodes(text: str) -> list[str]:
    """Internal nodes of the array subckt other than the storage pieces (extracted: VDDA.tN, VSS.nN,
    WL3.tN, BL7.nN ...; none in the schematic)."""
    m = re.search(r"^\.subckt array (.*?)^\.ends", text, re.M | re.S | re.I)
    body = re.sub(r"\n\+", " ", m.group(1))
    ports = set(body.splitlines()[0].split())
    nodes = set()
    for ln in body.splitlines()[1:]:
        tok = ln.split()
        if not tok or tok[0][0] not in "XxRrCc":
            continue
        nodes.update(tok[1:5] if tok[0][0] in "Xx" else tok[1:3])
    return sorted(n for n in nodes if n not in ports and n != "0" and not re.match(r"x_r\d+_c\d+\.I[1-4]", n)
                  and not n.startswith(("sky130", "qccm")) and "=" not in n)


def header_state(mfile: Path, dut: Path, vdd: float, temp: float, d: Path) -> dict:
    """{'xhdr.<node>': V} of the header alone in sleep (SLEEP = VDD, VRET and VDDA held at V_TOP),
    from an operating point: the start state of the DRV run."""
    d.mkdir(parents=True, exist_ok=True)
    deck_ = d / "hdr_op.sp"
    text = "\n".join([
        "* header alone in sleep: its node voltages", f".include {mfile}", f".include {dut}",
        f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}", f"Vslp sleep 0 {vdd:g}", f"Vret vret 0 {V_TOP:g}",
        f"Vdda vdda 0 {V_TOP:g}", "Xhdr sleep vdda vret vdd 0 header",
        ".control", "op", "print all", "echo RESULT done 1", ".endc", ".end"]) + "\n"
    # an op already run on the same deck text and the same included files is read back from its log
    import hashlib
    key = hashlib.sha256(text.encode() + mfile.read_bytes() + dut.read_bytes()).hexdigest()[:16]
    log, kf = d / "hdr_op.log", d / "hdr_op.key"
    if deck_.exists() and log.exists() and kf.exists() and kf.read_text() == key:
        out = log.read_text()
    else:
        kf.unlink(missing_ok=True)        # the key is written only after a good run of this text
        deck_.write_text(text)
        out = ngspice.run(deck_, expect=("done",))
        kf.write_text(key)
    st = {m.group(1).lower(): float(m.group(2))
          for m in re.finditer(r"^\s*(xhdr\.\S+)\s*=\s*([-+0-9.eE]+)", out, re.M | re.I)}
    if not st:
        raise RuntimeError(f"header op gave no internal node voltages: {deck_}")
    return st


def deck(path: Path, section: str, vdd: float, temp: float, pattern: str, seeds: int,
         bl: str = "float", t_ramp: float = T_RAMP, view: str = "pex", n_step: int = None,
         seed0: int = 1, abstol: float = 1e-15) -> Path:
    """One ngspice deck: seeds = 0 nominal (`section`), seeds = N: N mismatch runs (`section`_mm),
    fixed seeds seed0 .. seed0 + N - 1 (`setseed k` before each run's `mc_source`: the seed alone
    sets the draw, so seeds 1..40 split over several decks give the runs one deck would)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    text = dut_text(view)
    pc = pieces(text, view)
    if len(pc) != ROWS * COLS * 4:
        raise RuntimeError(f"extracted array: {len(pc)} storage nets found, want {ROWS * COLS * 4}")
    sec = f"{section}_mm" if seeds else section
    net, mfile = models.shared_deck_lib(text, sec)
    dut = path.parent / "dut.spice"
    dut.write_text(net)
    v0 = V_TOP
    # the run starts in the settled sleep state at VRET = V_TOP (`uic`, no operating point: the
    # extracted array's op with 9216 clamped pieces did not finish in 5 min): every storage piece
    # at its value, every other array node by its net (VDDA.* at V_TOP, VSS/WL at 0, the floating
    # bit lines from 0 V: they settle by leakage), the header's nodes from its own sleep op
    ics = [f"v(xarr.{p})={v0 * level(stored(r, c, pattern), n):g}"
           for (r, c, n), ps in sorted(pc.items()) for p in sorted(ps)]
    ics += [f"v(xarr.{p})={v0 if p.upper().startswith('VDDA') else 0:g}" for p in array_nodes(text)]
    ics += [f"v(vdda)={v0:g}"] + [f"v(bl{c})=0" for c in range(COLS)] + [f"v(bln{c})=0" for c in range(COLS)]
    # (the header's start state from the NOMINAL section: an op on the *_mm models would draw an
    # unseeded mismatch sample, and the deck would differ from run to run)
    mnom = mfile if not seeds else models.shared_deck_lib(text, section)[1]
    ics += [f"v({k})={v:.6g}" for k, v in header_state(mnom, dut, vdd, temp, path.parent / "hdr_op").items()]
    t1, tr = T_SETTLE, t_ramp
    tstop = t1 + tr
    tmax = tr / (n_step or N_STEP)
    wl = " ".join(["0"] * ROWS)
    bls = " ".join(f"bl{c}" for c in range(COLS)) + " " + " ".join(f"bln{c}" for c in range(COLS))
    L = [f"* tb_drv_array: macro DRV, extracted array + header in sleep, pattern {pattern}, "
         f"{sec}, VDD {vdd:g} V, {temp:g} C, bit lines {bl}",
         f".include {mfile}", f".include {dut}", f".temp {temp:g}",
         ".options klu method=gear",
         # pA-level currents at -40 C: the default gmin (1e-12 S on every node) and abstol (1 pA)
         # would be as large as the leakage that holds (or discharges) a node
         f".options gmin=1e-15 abstol={abstol:g}",
         f"Vdd vdd 0 {vdd:g}", f"Vslp sleep 0 {vdd:g}",
         f"Vret vret 0 pwl(0 {v0:g} {t1:.6e} {v0:g} {tstop:.6e} {V_FLOOR:g} {2 * tstop:.6e} {V_FLOOR:g})",
         "Xhdr sleep vdda vret vdd 0 header",
         f"Xarr {wl} {bls} vdda 0 array"]
    if bl == "gnd":
        L += [f"Vbl{c} bl{c} 0 0" for c in range(COLS)] + [f"Vbln{c} bln{c} 0 0" for c in range(COLS)]
    elif bl == "vdda":
        L += [f"Rbl{c} bl{c} vdda 1" for c in range(COLS)] + [f"Rbln{c} bln{c} vdda 1" for c in range(COLS)]
    elif bl != "float":
        raise ValueError(bl)
    L += ic_lines(ics)
    # the detector's stop: a bench monitor (B sources on their own nodes, they draw nothing from
    # the array) = the smallest margin of any storage node to VDDA / 2 on its own side; the
    # transient stops at the first loss (ngspice `stop when`), so a run costs the ramp down to
    # the first loss, not the collapse of the rail under 256 cells losing their data one by one
    for r in range(ROWS):
        for c in range(COLS):
            b = stored(r, c, pattern)
            terms = [(f"(v(xarr.x_r{r}_c{c}.{n})-0.5*v(vdda))" if level(b, n) else
                      f"(0.5*v(vdda)-v(xarr.x_r{r}_c{c}.{n}))") for n in NODES]
            L.append(f"Bm_{r}_{c} m_{r}_{c} 0 V = min(min({terms[0]}, {terms[1]}), min({terms[2]}, {terms[3]}))")
        e = f"v(m_{r}_0)"
        for c in range(1, COLS):
            e = f"min({e}, v(m_{r}_{c}))"
        L.append(f"Bmr_{r} mr_{r} 0 V = {e}")
    e = "v(mr_0)"
    for r in range(1, ROWS):
        e = f"min({e}, v(mr_{r}))"
    L.append(f"Bmon mon 0 V = {e}")
    sv = ["v(vdda)", "v(vret)", "v(bl0)", "v(bln0)", "v(bl7)", "v(bln7)", "v(mon)"]
    sv += [f"v(xarr.x_r{r}_c{c}.{n})" for r in range(ROWS) for c in range(COLS) for n in NODES]
    L += [".save " + " ".join(sv[i:i + 10]) for i in range(0, len(sv), 10)]
    ctl = [".control"]
    if seeds:
        ctl += [f"let k = {seed0}", f"dowhile k <= {seed0 + seeds - 1}", "  setseed $&k", "  mc_source",
                "  stop when v(mon) < 0",
                f"  tran {tmax / 10:.4e} {tstop:.6e} 0 {tmax:.4e} uic",
                "  set kk = \"$&k\"", "  write run_{$kk}.raw", "  echo RESULT done_$&k 1",
                "  destroy all", "  delete all", "  let k = k + 1", "end"]
    else:
        ctl += ["stop when v(mon) < 0", f"tran {tmax / 10:.4e} {tstop:.6e} 0 {tmax:.4e} uic", "write run_0.raw",
                "echo RESULT done_0 1"]
    ctl += [".endc", ".end"]
    path.write_text("\n".join(L + ctl) + "\n")
    return path


# ---- detector ---------------------------------------------------------------------------------
def detect(raw: Path, pattern: str) -> dict:
    """First data loss of any cell during the ramp. A cell has lost its data the first time one of
    its four storage nodes is on the wrong side of VDDA / 2 (a node that should be high below it,
    or low above it): `drv` = VRET then. Beside it, the first full flip (normalised differential
    d = s ((I1 + I3) - (I2 + I4)) / (2 VDDA) below -D_LOST: the cell sits in the other state):
    `drv_flip`. VDDA and the bit lines at the first loss are reported too."""
    w = RawWave(raw)
    t, vret, vdda = w.t, w("v(vret)"), w("v(vdda)")
    half = 0.5 * vdda
    n = len(t)
    first_loss = np.full((ROWS, COLS), n)
    first_flip = np.full((ROWS, COLS), n)
    for r in range(ROWS):
        for c in range(COLS):
            b = stored(r, c, pattern)
            v = {k: w(f"v(xarr.x_r{r}_c{c}.{k.lower()})") for k in NODES}
            wrong = np.zeros(n, dtype=bool)
            for k in NODES:
                wrong |= (v[k] < half) if level(b, k) else (v[k] > half)
            s = 1.0 if b else -1.0
            d = s * ((v["I1"] + v["I3"]) - (v["I2"] + v["I4"])) / (2 * np.maximum(vdda, 1e-3))
            i = np.nonzero(wrong)[0]
            j = np.nonzero(d < -D_LOST)[0]
            first_loss[r, c] = i[0] if len(i) else n
            first_flip[r, c] = j[0] if len(j) else n
    at = lambda i: float(vret[i]) if i < n else V_FLOOR
    i0 = int(first_loss.min())
    j0 = int(first_flip.min())
    cell = tuple(int(x) for x in np.unravel_index(int(first_loss.argmin()), first_loss.shape)) if i0 < n else None
    lost = [(r, c, at(int(first_loss[r, c]))) for r in range(ROWS) for c in range(COLS) if first_loss[r, c] < n]
    return dict(drv=at(i0), held_to_floor=i0 >= n, drv_flip=at(j0), cell=cell,
                t=float(t[i0]) if i0 < n else math.nan,
                vdda_at=float(vdda[i0]) if i0 < n else float(vdda[-1]),
                bl_at=float(w("v(bl0)")[min(i0, n - 1)]), bln_at=float(w("v(bln0)")[min(i0, n - 1)]),
                lost=len(lost), lost_cells=sorted(lost, key=lambda x: -x[2])[:8],
                drop_mV_at_0v5=_drop_at(vret, vdda, 0.5))


def _drop_at(vret, vdda, v) -> float:
    """VRET - VDDA (mV) when VRET passes v on the ramp."""
    i = np.nonzero(vret <= v)[0]
    return float((vret[i[0]] - vdda[i[0]]) * 1e3) if len(i) else math.nan


# ---- running ----------------------------------------------------------------------------------
def _key(d: Path) -> str:
    """Digest of what a deck simulates: its text, the DUT netlist and the model file it includes."""
    import hashlib
    h = hashlib.sha256(d.read_bytes())
    for inc in re.findall(r"^\.include (\S+)", d.read_text(), re.M):
        h.update(Path(inc).read_bytes())
    return h.hexdigest()[:16]


def run_seeds(job: dict) -> list[int]:
    """The runs of a deck: [0] nominal, else its mismatch seeds."""
    s0 = job.get("seed0", 1)
    return [0] if not job["seeds"] else list(range(s0, s0 + job["seeds"]))


def cached_runs_complete(old: dict) -> bool:
    """A result.json that may stand for a run: every run has a figure (a cache written before
    failed runs raised may hold `failed` NaN runs: such a deck is run again)."""
    runs = old.get("runs") or []
    return bool(runs) and all(not r.get("failed") and isinstance(r.get("drv"), (int, float))
                              and math.isfinite(r["drv"]) for r in runs)


def _run(job: dict, reuse: bool = False, cached_only: bool = False) -> dict:
    """Run one deck (or, reuse=True, take the result a run of the SAME deck, netlist and models left
    beside it: result.json carries the digest) and detect the loss in every raw file.
    cached_only: never run; a deck without such a result comes back with no runs (`missing`)."""
    d = job["deck"]
    key = _key(d)
    cache = d.parent / "result.json"
    if (reuse or cached_only) and cache.exists():
        old = json.loads(cache.read_text())
        if old.get("key") == key and cached_runs_complete(old):
            return dict(job, runs=old["runs"], run_s=old["run_s"], deck=str(d), key=key, reused=True)
    if cached_only:
        return dict(job, runs=[], run_s=0.0, deck=str(d), key=key, missing=True)
    t0 = time.time()
    for f in d.parent.glob("run_*.raw"):
        f.unlink()
    cache.unlink(missing_ok=True)
    seeds = run_seeds(job)
    # a failed deck (exit status, a count limit hit, a run without its done_k) raises SimFailed
    # here: it is never cached, so no later run reads it as a figure
    ngspice.run(d, expect=[f"done_{k}" for k in seeds])
    runs = []
    for k in seeds:
        raw = d.parent / f"run_{k}.raw"
        if not raw.exists():
            raise ngspice.SimFailed(f"ngspice on {d}: run {k} printed done but wrote no {raw.name}")
        runs.append(dict(seed=k, **detect(raw, job["pattern"])))
        if k not in job.get("keep", ()):
            raw.unlink()
    r = dict(job, runs=runs, run_s=time.time() - t0, deck=str(d), key=key)
    cache.write_text(json.dumps({k: (sorted(v) if isinstance(v, set) else str(v) if isinstance(v, Path) else v)
                                 for k, v in r.items()}, indent=1, default=str))
    return r


def job(tag: str, section: str, vdd: float, temp: float, pattern: str, seeds: int, bl: str = "float",
        t_ramp: float = T_RAMP, keep=(0, 1), view: str = "pex",
        n_step: int | None = None, seed0: int = 1, part: str | None = None, abstol: float = 1e-15) -> dict:
    d = deck(BUILD / tag / pattern / (part or "") / "tb.sp", section, vdd, temp, pattern, seeds, bl, t_ramp,
             view, n_step, seed0, abstol)
    return dict(tag=tag, section=section, vdd=vdd, temp=temp, pattern=pattern, seeds=seeds, bl=bl,
                t_ramp=t_ramp, deck=d, keep=set(keep), view=view, seed0=seed0, abstol=abstol)


def mc_jobs(tag: str, section: str, vdd: float, temp: float, pattern: str, seeds: int, chunk: int = 0,
            **kw) -> list[dict]:
    """The mismatch runs of seeds 1..`seeds`: one deck, or (chunk > 0) decks of `chunk` consecutive
    seeds each (build/plaquad_drv/<tag>/<pattern>/s<first>-<last>/), run as separate ngspice
    processes and put back together by merge_parts(). Each run's draw is set by its seed only."""
    if not chunk or seeds <= chunk:
        return [job(tag, section, vdd, temp, pattern, seeds, **kw)]
    out = []
    for a in range(1, seeds + 1, chunk):
        n = min(chunk, seeds + 1 - a)
        j = job(tag, section, vdd, temp, pattern, n, seed0=a, part=f"s{a:02d}-{a + n - 1:02d}", **kw)
        out.append(j)
    return out


def merge_parts(res: list[dict]) -> list[dict]:
    """Results of the parts of one (tag, pattern) as one result (runs in seed order, run_s summed)."""
    by: dict = {}
    for r in res:
        k = (r["tag"], r["pattern"])
        if k not in by:
            by[k] = dict(r, runs=list(r["runs"]), parts=[r["deck"]])
            continue
        m = by[k]
        m["runs"] = sorted(m["runs"] + r["runs"], key=lambda x: x["seed"])
        m["run_s"] += r["run_s"]
        m["seeds"] += r["seeds"]
        m["parts"].append(r["deck"])
        if r["seed0"] < m["seed0"]:          # the first part's folder keeps seed 1's raw file (the plot)
            m["seed0"], m["deck"] = r["seed0"], r["deck"]
    return list(by.values())


def run_jobs(jobs_: list[dict], jobs: int = 2, reuse: bool = False, cached_only: bool = False) -> list[dict]:
    with ThreadPoolExecutor(tool_run.jobs(min(jobs, MAX_JOBS))) as ex:
        return list(ex.map(lambda j: _run(j, reuse, cached_only), jobs_))


def worst(results: list[dict]) -> dict:
    """Worst (highest) macro DRV over the runs and patterns of one (tag)."""
    runs = [dict(r, pattern=j["pattern"]) for j in results for r in j["runs"]]
    if not runs or any(math.isnan(r["drv"]) for r in runs):
        return dict(drv=math.nan, runs=len(runs), n_failed=sum(math.isnan(r["drv"]) for r in runs))
    w = max(runs, key=lambda r: r["drv"])
    # `seeds`: the seeds run with every pattern (all of them unless a part is missing: cached_only)
    by_pat: dict = {}
    for r in runs:
        by_pat.setdefault(r["pattern"], set()).add(r["seed"])
    both = set.intersection(*by_pat.values()) if len(by_pat) == len({j["pattern"] for j in results}) else set()
    seeds = {r["seed"] for r in runs}
    return dict(drv=w["drv"], worst=w, runs=len(runs), seeds=len(both),
                seeds_by_pattern={k: len(v) for k, v in sorted(by_pat.items())},
                per_seed=[max(r["drv"] for r in runs if r["seed"] == s) for s in sorted(seeds)])


# ---- the campaign ------------------------------------------------------------------------------
# extracted: mismatch seeds per corner (x 2 patterns). At -40 C a seed costs ~4-5 min of CPU (7-15 s
# at 27 / 125 C: the ramp runs to a lower VRET and the leakage that moves the nodes is 2-3 decades
# smaller), so there the seeds are split into decks of CHUNK_COLD seeds run side by side (mc_jobs).
# One seed draws every device of the 256 cells (256 cell samples per seed and pattern); the cell's
# own 40-seed tail is the supporting cell row qccm12t/tb_drv@pex.
SEEDS_PEX = {"tt": 40, "ss": 40, "ff": 40, "wc": 40}
CHUNK_COLD = 4
SEEDS_SCH = 40                                          # schematic view at the worst corner (support)
SEEDS_SHORT = 0                                         # CI: nominal devices
N_STEP_SHORT = 85                                       # CI: 10 mV of VRET per step at most
# the one pattern of the nominal single-pattern runs (the CI short form, the extracted tt nominal
# run the report quotes): the complement checkerboard, in which cell (r, c) holds 1 where r + c is
# even (cell (5, 7) among them)
ONE_PATTERN = "ickb"


def corner_of(tag: str, wc: tuple) -> tuple:
    return CORNERS[tag] if tag in CORNERS else wc


def search_table(res: list[dict]) -> list[dict]:
    out = []
    for r in res:
        x = r["runs"][0]
        out.append(dict(process=r["section"], vdd=r["vdd"], temp=r["temp"], drv=x["drv"],
                        held=bool(x.get("held_to_floor")),
                        vdda_at=x.get("vdda_at", math.nan), drop_mV_at_0v5=x.get("drop_mV_at_0v5", math.nan),
                        run_s=r["run_s"]))
    # a point that did not finish (NaN) is listed last and never taken as the worst corner
    return sorted(out, key=lambda x: (math.isnan(x["drv"]), 0.0 if math.isnan(x["drv"]) else -x["drv"]))


def run(short: bool = False, jobs: int = 2, report: bool = True, reuse: bool = True,
        cached_only: bool = False) -> dict:
    """Full form: worst-corner search (schematic view, nominal), extracted array + header with
    SEEDS_PEX mismatch seeds x both patterns at tt/ss/ff and the worst corner, the schematic view
    with SEEDS_SCH seeds at the worst corner, the ramp-rate and bit-line studies at the worst corner
    (extracted, nominal) and the extracted tt nominal run (ONE_PATTERN). Short form (CI): the
    schematic view, tt, nominal, ONE_PATTERN: out["run"] is its first loss (drv, cell, ...).
    reuse: a deck whose text, netlist and model file are unchanged since its last run is not run
    again; its result.json (with that digest) is taken. cached_only: nothing is run; decks without
    such a result are left out and listed (out["missing"]; the report and the rows' run counts say so)."""
    t0 = time.time()
    BUILD.mkdir(parents=True, exist_ok=True)
    out: dict = dict(short=short)
    if short:
        res = run_jobs([job("short", "tt", 1.8, 27.0, ONE_PATTERN, 0, view="sch", n_step=N_STEP_SHORT)], jobs, reuse)
        out["run"] = res[0]["runs"][0]
        out["rows"] = [("drv", "tt", out["run"]["drv"], BENCH.replace("@pex", "") + " (short, nominal)", 0)]
        out["wall_s"] = time.time() - t0
        return out
    # 1. worst corner: nominal schematic view (the ranking is the header's and the array's devices;
    #    the extracted view gives the same nominal DRV at tt: reports/macro_drv.md)
    srch = run_jobs(search_jobs() + [abstol_check_job()], jobs, reuse, cached_only)
    out["missing"] = [r for r in srch if r.get("missing")]
    srch = [r for r in srch if not r.get("missing")]
    chk = [r for r in srch if r["tag"].startswith("check_abstol")]
    out["abstol_check"] = chk[0] if chk else None
    table = search_table([r for r in srch if not r["tag"].startswith("check_abstol")])
    w = table[0]
    wc = (w["process"], w["vdd"], w["temp"])
    out["search"], out["wc"] = table, wc
    # 2. the sign-off runs (extracted), the schematic support, the studies
    todo = signoff_jobs(wc)
    # the long (cold) parts first, then the worst corner, then the rest (each job's result is kept
    # beside its deck as it ends)
    res_o = run_jobs([todo[i] for i in order(todo)], jobs, reuse, cached_only)
    out["missing"] += [r for r in res_o if r.get("missing")]
    res_o = [r for r in res_o if not r.get("missing")]
    by = {}
    for r in merge_parts(res_o):
        by.setdefault(r["tag"], []).append(r)
    out["by"] = {k: dict(worst(v), run_s=sum(x["run_s"] for x in v), jobs=v) for k, v in by.items()}
    out["rows"] = rows(out)
    out["wall_s"] = time.time() - t0
    allr = srch + res_o
    out["ngspice_s"] = sum(r["run_s"] for r in allr)
    out["n_jobs"], out["n_reused"] = len(allr), sum(bool(r.get("reused")) for r in allr)
    ngspice.write_results(RESULTS, out["rows"])
    if report:
        inp = report_input(out)     # saved first: `report` rewrites the report from it
        ri.save(REPORT_INPUT, "bench_macro_drv", inp, "python -m plaquad.benches.bench_macro_drv")
        write_reports(inp)
    return out


REPORT_INPUT = "macro_drv_report"


def _job_summary(j: dict) -> dict:
    """A job as the report reads it: tag, pattern, per-seed runs (no deck path), and for seed 1
    the VRET/VDDA curve (from its raw file, thinned) that the plot draws."""
    out = {k: v for k, v in j.items() if k != "deck"}
    c = ri.optional(f"bench_macro_drv curve of {j.get('tag')}", _curve, j, 1) if j.get("deck") else None
    if c:
        k = np.linspace(0, len(c[0]) - 1, min(500, len(c[0]))).astype(int)
        out["curve"] = {"vret": [float(f"{x:.4g}") for x in np.asarray(c[0])[k]],
                        "vdda": [float(f"{x:.4g}") for x in np.asarray(c[1])[k]]}
    return out


def report_input(out: dict) -> dict:
    """run()'s full-form result as write_report reads it: jobs without build/ paths (seed-1 curves
    kept thinned), the decks not run named by their folder, the cell row it quotes."""
    inp = dict(out)
    inp["by"] = {k: dict(v, jobs=[_job_summary(j) for j in v.get("jobs", [])]) for k, v in out["by"].items()}
    inp["missing"] = [str(Path(m["deck"]).parent.relative_to(BUILD)) if isinstance(m, dict) else m
                      for m in out.get("missing", [])]
    inp["cell_drv"] = _cell_drv()
    return inp


def write_reports(inp: dict, out: Path = REPORT.parent) -> list[Path]:
    """reports/macro_drv.md and macro_drv.png from the saved results (report_input.json)."""
    out.mkdir(parents=True, exist_ok=True)
    write_report(inp, out / REPORT.name)
    plot(inp, out / PLOT.name)
    return [out / REPORT.name, out / PLOT.name]


def search_jobs(points=None) -> list[dict]:
    """The worst-corner search: nominal devices, schematic view, checkerboard, one deck a point."""
    out = []
    for p, v, t in (points or SEARCH):
        j = job(f"search_sch_{p}_{v:g}V_{t:g}C", p, v, t, "ckb", 0, view="sch",
                abstol=SEARCH_ABSTOL.get((p, t), 1e-15))
        out.append(j)
    return out


def abstol_check_job() -> dict:
    p, v, t, a = ABSTOL_CHECK
    return job(f"check_abstol_sch_{p}_{v:g}V_{t:g}C", p, v, t, "ckb", 0, view="sch", abstol=a)


def order(todo: list[dict]) -> list[int]:
    """Run order: cold parts (longest) first, then the worst corner, its schematic view, ff, the rest."""
    prio = {"pex_wc": 1, "sch_wc": 2, "pex_ff": 3, "pex_tt": 5, "pex_ss": 6}
    return sorted(range(len(todo)), key=lambda i: (0 if todo[i]["seeds"] and todo[i]["temp"] < 0 else
                                                   prio.get(todo[i]["tag"], 4), i))


def signoff_jobs(wc: tuple) -> list[dict]:
    """Every job of the full form once the worst corner `wc` (process, VDD, T) is known."""
    todo = []
    for tag in ("tt", "ss", "ff", "wc"):
        sec, v, t = corner_of(tag, wc)
        for pat in PATTERNS:
            todo += mc_jobs(f"pex_{tag}", sec, v, t, pat, SEEDS_PEX[tag], chunk=CHUNK_COLD if t < 0 else 0)
    for pat in PATTERNS:
        todo.append(job("sch_wc", wc[0], wc[1], wc[2], pat, SEEDS_SCH, view="sch"))
        todo.append(job("pex_wc_nom", wc[0], wc[1], wc[2], pat, 0))
    todo.append(job("study_ramp10", wc[0], wc[1], wc[2], "ckb", 0, t_ramp=10 * T_RAMP))
    for bl in ("gnd", "vdda"):
        todo.append(job(f"study_bl_{bl}", wc[0], wc[1], wc[2], "ckb", 0, bl=bl))
    todo.append(job("pex_tt_nom", "tt", 1.8, 27.0, ONE_PATTERN, 0))
    return todo


def rows(out: dict) -> list[tuple]:
    rw = []      # (a corner none of whose decks had run, cached_only, gives no row)
    for tag in ("tt", "ss", "ff", "wc"):
        if f"pex_{tag}" in out["by"]:
            b = out["by"][f"pex_{tag}"]
            rw.append(("drv", tag, b["drv"], BENCH, b.get("seeds", 0)))
    if "sch_wc" in out["by"]:
        b = out["by"]["sch_wc"]
        rw.append(("drv", "wc", b["drv"], BENCH.replace("@pex", ""), b.get("seeds", 0)))
    return rw


# ---- report ------------------------------------------------------------------------------------
def _f(x, p=2):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{p}f}"


def _curve(job_: dict, k: int):
    raw = Path(job_["deck"]).parent / f"run_{k}.raw"
    if not raw.exists():
        return None
    w = RawWave(raw)
    return w("v(vret)"), w("v(vdda)"), w("v(bl0)")


def plot(out: dict, path: Path = PLOT) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from plaquad.flow.spec_check import load_spec, pick
    lim = pick({r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}["drv"]["lim"], "tt")
    fig, ax = plt.subplots(1, 2, figsize=(11, 4))
    wc = out["wc"]
    lab = {"tt": "tt 1.8 V 27 C", "ss": "ss 1.62 V 125 C", "ff": "ff 1.98 V -40 C",
           "wc": f"wc {wc[0]} {wc[1]:g} V {wc[2]:g} C"}
    for tag in ("tt", "ss", "ff", "wc"):
        j = [x for x in out["by"][f"pex_{tag}"]["jobs"] if x["pattern"] == "ckb"]
        c = j[0].get("curve") if j else None
        if c:
            ax[0].plot(c["vret"], c["vdda"], label=f"VDDA, {lab[tag]} (seed 1)")
        ax[1].hist([x for x in out["by"][f"pex_{tag}"].get("per_seed", []) if not math.isnan(x)],
                   bins=np.arange(0.0, 1.0, 0.01), histtype="step", lw=1.5, label=f"extracted {lab[tag]}")
    ax[1].hist([x for x in out["by"]["sch_wc"].get("per_seed", []) if not math.isnan(x)],
               bins=np.arange(0.0, 1.0, 0.01), histtype="step", ls="--", lw=1.2, label=f"schematic view {lab['wc']}")
    ax[0].plot([0, 1], [0, 1], "k:", lw=0.8, label="VDDA = VRET")
    ax[0].set(xlabel="VRET (V), falling", ylabel="VDDA (V)", xlim=(1.0, V_FLOOR), ylim=(0, 1.02),
              title="array supply behind the retention pfet")
    ax[0].legend(fontsize=7)
    ax[1].axvline(lim, color="k", ls=":", label=f"limit {lim:g} V")
    ax[1].set(xlabel="macro DRV per seed (V): VRET at the first cell losing its data", ylabel="seeds",
              title="macro DRV, both patterns, per mismatch seed")
    ax[1].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=85)
    plt.close(fig)


def write_report(out: dict, path: Path = REPORT) -> Path:
    from plaquad.flow.spec_check import load_spec, pick
    lim = pick({r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}["drv"]["lim"], "tt")
    wc = out["wc"]
    by = out["by"]
    L = ["# Macro data-retention voltage (array + header in sleep, extracted)", "",
         "Written by `python -m plaquad.benches.bench_macro_drv` (the campaign's full form); method in its "
         "docstring. Circuit: the R+C-extracted 16x16 array (3072 devices) on VDDA behind the R+C-extracted "
         "blocks/header in sleep (SLEEP = VDD: main pfet off, retention pfet MRET on), word lines at 0 V, "
         "bit lines floating (as in the gated macro), VRET from 1.0 V down to "
         f"{V_FLOOR:g} V in {T_RAMP:g} s (quasi-static, below), at most {(V_TOP - V_FLOOR) / N_STEP * 1e3:.0f} mV "
         "per time step. Both patterns (checkerboard and its complement: every cell holds 0 and 1). "
         "A cell has lost its data the first time one of its four storage nodes is on the wrong side of "
         "VDDA / 2; the macro DRV of a run is VRET at the first such loss in any of the 256 cells; the row is "
         "the worst over seeds and patterns.", "",
         f"## Result (row `drv`, limit {lim:g} V)", "",
         "| corner | macro DRV, worst (V) | seeds x patterns | mean of seeds (V) | spread of seeds (V) | VDDA at the first loss (V) | cells lost in that run | nominal devices (V) | ngspice s |",
         "|---|---|---|---|---|---|---|---|---|"]
    labc = {"tt": "tt 1.8 V 27 C", "ss": "ss 1.62 V 125 C", "ff": "ff 1.98 V -40 C",
            "wc": f"**wc** = {wc[0]} {wc[1]:g} V {wc[2]:g} C"}
    for tag in ("tt", "ss", "ff", "wc"):
        b = by[f"pex_{tag}"]
        ps = b.get("per_seed", [])
        nom = by["pex_wc_nom"]["drv"] if tag == "wc" else (by["pex_tt_nom"]["drv"] if tag == "tt" else math.nan)
        wr = b.get("worst", {})
        sp = b.get("seeds_by_pattern", {})
        nsp = f"{b.get('seeds', 0)} x 2" + ("" if set(sp.values()) == {b.get("seeds", 0)} else
                                          " (runs: " + ", ".join(f"{k} {v}" for k, v in sp.items()) + ")")
        L.append(f"| {labc[tag]} | **{_f(b['drv'])}** | {nsp} | {_f(float(np.mean(ps)) if ps else math.nan, 3)} | "
                 f"{_f(min(ps) if ps else math.nan)}-{_f(max(ps) if ps else math.nan)} | {_f(wr.get('vdda_at'))} | "
                 f"{wr.get('lost', '-')} | {_f(nom)} | {_f(b['run_s'], 0)} |")
    if out.get("missing"):
        L += ["", "Not in this report (decks not run; the report was written from the runs that had finished): "
              + ", ".join(sorted(str(Path(m["deck"]).parent.relative_to(BUILD)) if isinstance(m, dict) else m
                                 for m in out["missing"])) + "."]
    s = by["sch_wc"]
    L += ["", f"Schematic view (xschem array + header, same deck) at the worst corner, {s.get('seeds', 0)} seeds x "
          f"2 patterns: worst {_f(s['drv'])} V, seeds {_f(min(s.get('per_seed') or [math.nan]))}-"
          f"{_f(max(s.get('per_seed') or [math.nan]))} V "
          f"(support row `plaquad/tb_drv_array`), {_f(s['run_s'], 0)} ngspice-s.", "",
          "## Worst corner (nominal devices, schematic view, checkerboard)", "",
          "| process | VDD (V) | T (C) | macro DRV (V) | VDDA at the first loss (V) | VRET - VDDA then (mV) | ngspice s |",
          "|---|---|---|---|---|---|---|"]
    for x in out["search"]:
        if x.get("held"):        # no cell lost down to the ramp's floor: VDDA is its value at the end
            L.append(f"| {x['process']} | {x['vdd']:g} | {x['temp']:g} | < {V_FLOOR:g} (none lost) | "
                     f"({_f(x['vdda_at'])} at the end) | - | {x['run_s']:.0f} |")
            continue
        L.append(f"| {x['process']} | {x['vdd']:g} | {x['temp']:g} | {_f(x['drv'])} | {_f(x['vdda_at'])} | "
                 f"{_f((x['drv'] - x['vdda_at']) * 1e3, 0)} | {x['run_s']:.0f} |")
    lo = [f"{p} {t:g} C" for (p, t) in SEARCH_ABSTOL]
    ck = out.get("abstol_check")
    if lo:
        p, v, t, a = ABSTOL_CHECK
        ref = [x for x in out["search"] if (x["process"], x["vdd"], x["temp"]) == (p, v, t)]
        L += ["", f"{' and '.join(lo)} ran with abstol {max(SEARCH_ABSTOL.values()):g} (the other points 1e-15): at "
              "1e-15 those decks take ~0.1 us steps from the start of the ramp (0.57 ms of the 1 s ramp in 5 min "
              "of CPU at ss), since ngspice's truncation-error tolerance on a capacitor current is abstol + "
              "reltol |i| and the ramp's displacement currents there are ~fA. The same change at "
              f"{p} {v:g} V {t:g} C: {_f(ref[0]['drv'], 3) if ref else '-'} V at 1e-15, "
              f"{_f(ck['runs'][0]['drv'], 3) if ck else '-'} V at {a:g} "
              f"({_f(ck['run_s'], 0)} s against {_f(ref[0]['run_s'] if ref else math.nan, 0)} s)." if ck else ""]
    nf = [x for x in out["search"] if math.isnan(x["drv"])]
    if nf:
        L += ["", "Did not finish (no DRV; not a candidate for the worst corner): "
              + ", ".join(f"{x['process']} {x['vdd']:g} V {x['temp']:g} C ({x['run_s']:.0f} s)" for x in nf) + "."]
    rs, bg, bv = by["study_ramp10"], by["study_bl_gnd"], by["study_bl_vdda"]
    nomc = [x for x in by["pex_wc_nom"]["jobs"] if x["pattern"] == "ckb"][0]["runs"][0]
    L += ["", "## Checks of the method (extracted, nominal, worst corner, checkerboard)", "",
          "| variant | macro DRV (V) |", "|---|---|",
          f"| as run: ramp {T_RAMP:g} s, bit lines floating | {_f(nomc['drv'], 3)} |",
          f"| ramp 10x slower ({10 * T_RAMP:g} s) | {_f(rs['drv'], 3)} |",
          f"| bit lines held at 0 V | {_f(bg['drv'], 3)} |",
          f"| bit lines tied to VDDA | {_f(bv['drv'], 3)} |"]
    # what a designer should know (every figure from this run)
    fsv = {x["vdd"]: x["drv"] for x in out["search"] if (x["process"], x["temp"]) == (wc[0], wc[2])}
    cell_rows = out["cell_drv"] if "cell_drv" in out else _cell_drv()
    ttn = by["pex_tt_nom"]["jobs"][0]["runs"][0]
    L += ["", "## What a designer should know", "",
          "- **The header, not the cell, sets the macro's DRV.** In sleep MRET's gate is at 0 V and its n-well "
          "on VDD, so at a low VRET it is a sub-threshold pfet with |Vgs| = VRET and 1-1.5 V of reverse body "
          "bias. Once its current falls to the array's leakage, VDDA drops below VRET and then collapses "
          f"(VRET - VDDA at the first loss: {_f((ttn['drv'] - ttn['vdda_at']) * 1e3, 0)} mV at tt 27 C, "
          f"{_f((out['search'][0]['drv'] - out['search'][0]['vdda_at']) * 1e3, 0)} mV at the worst corner, "
          "nominal). The first cell loses its "
          f"data at VDDA {_f(by['pex_wc']['worst'].get('vdda_at'))} V (worst corner, worst seed) while VRET is still "
          f"{_f(by['pex_wc']['drv'])} V. The cell alone (qccm12t/tb_drv@pex, 40 seeds, its supply driven directly) "
          f"holds to {cell_rows}.",
          "- **VDD matters in sleep.** MRET's body bias grows with VDD: at the worst process and temperature the "
          "nominal macro DRV is " + ", ".join(f"{_f(v)} V at VDD {k:g} V" for k, v in sorted(fsv.items())) + ".",
          "- **In gated sleep the bit lines float.** The precharge, mux and write devices sit on VDDP, which "
          "collapses in sleep, so nothing drives BL/BLN; they settle where the access leakage of their 16 cells "
          f"balances: {_f(by['pex_wc']['worst'].get('bl_at'), 3)} / {_f(by['pex_wc']['worst'].get('bln_at'), 3)} V "
          f"(BL0 / BLN0 at the first loss, worst corner), {_f(ttn.get('bl_at'), 3)} V at tt: near 0 V, so every "
          "cell's high nodes see about VDDA across their access devices. Held at 0 V the bit lines give "
          f"{_f(bg['drv'], 3)} V, tied to VDDA {_f(bv['drv'], 3)} V, floating {_f(nomc['drv'], 3)} V (nominal, "
          "worst corner). After the wake the bit lines start from ~0 V: the precharge must restore them before "
          "the first word line rises (blocks/pgate holds the word lines off until VDDP is back).",
          "- **Ramp rate.** The loss is quasi-static: a ten times slower VRET ramp moves the DRV by "
          f"{_f((rs['drv'] - nomc['drv']) * 1e3, 0)} mV.",
          ]
    L += ["", "![VDDA against VRET, macro DRV per seed](macro_drv.png)", "",
          f"ngspice time of all {out.get('n_jobs', '-')} decks (search, parts and studies): "
          f"{_f(out.get('ngspice_s', math.nan) / 3600, 1)} h, at most {MAX_JOBS} ngspice at a time, one thread "
          "each, on the shared 8-core machine. "
          + (f"Wall time of this run: {_f(out['wall_s'] / 60, 0)} min" if not out.get("n_reused") else
             f"This report's run took {out['n_reused']} of them from the cache (decks, netlists and models "
             f"unchanged since they ran: result.json beside each deck) and ran {out['n_jobs'] - out['n_reused']}; "
             f"its wall time: {_f(out['wall_s'] / 60, 0)} min") + "."]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan("\n".join(L) + "\n"))
    return path


def _cell_drv() -> str:
    """The cell row's committed sign-off figures (reports/results.csv), for the report's comparison."""
    import csv
    rr = [r for r in csv.DictReader(open(ROOT / "reports/results.csv")) if r["id"] == "drv"
          and r["bench"] == "qccm12t/tb_drv@pex"]
    return " / ".join(f"{float(r['value']):.2f} V {r['corner']}" for r in sorted(rr, key=lambda r: r["corner"])) or "-"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="take results of identical decks already run")
    ap.add_argument("--search", action="store_true", help="only the nominal worst-corner search")
    ap.add_argument("--one", nargs=5, metavar=("TAG", "SECTION", "VDD", "T", "SEEDS"))
    ap.add_argument("--bl", default="float")
    ap.add_argument("--ramp", type=float, default=T_RAMP)
    ap.add_argument("--patterns", nargs="*", default=list(PATTERNS))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--view", default="pex", choices=["pex", "sch"])
    ap.add_argument("--nstep", type=int, default=None)
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(REPORT.parent), help="report: the folder written")
    a = ap.parse_args(argv)
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
        return 0
    if a.one or a.search:
        if a.one:
            tag, sec, v, t, n = a.one
            todo = [job(tag, sec, float(v), float(t), p, int(n), a.bl, a.ramp, view=a.view, n_step=a.nstep)
                    for p in a.patterns]
        else:
            todo = [job(f"search_{a.view}_{p}_{v:g}V_{t:g}C", p, v, t, pat, 0, a.bl, a.ramp, view=a.view,
                        n_step=a.nstep) for p, v, t in SEARCH for pat in a.patterns]
        for r in run_jobs(todo, a.jobs, a.reuse):
            for x in r["runs"]:
                print(r["tag"], r["pattern"], x["seed"], f"drv {x['drv']:.3f}",
                      f"vdda@ {x.get('vdda_at', math.nan):.3f}", x.get("cell"), f"lost {x.get('lost')}",
                      f"{r['run_s']:.0f} s", flush=True)
        return 0
    out = run(short=a.short, jobs=a.jobs, reuse=a.reuse)
    for r in out["rows"]:
        print(*r)
    print(f"wall {out['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
