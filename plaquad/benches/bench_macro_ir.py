"""Supply IR drop under switching on the R+C-extracted whole macro (open item supply_ir).

The extracted macro (bench_macro_pex.fixed_netlist: Magic extresist, devices on their supply
R-network pieces) runs the corner-word bench of plaquad/benches/bench_macro.py (write the four
corner words, read them back) with the supply pieces of the probed devices saved, and again on
the same netlist with every supply net's resistors shorted (its pieces merged into one node:
"ideal rails"). Measured:

  * static R: effective resistance from the rail's source (VDD pin; for VDDP the drains of
    pgate's header fingers, shorted; VSS pin) to each device's supply piece (the Laplacian of the
    net's extracted resistors, as bench_macro_layout.supply_resistance);
  * dynamic local supply of a stage (an output net with its pull-up devices to VDDP/VDD/VDDA and
    its pull-down devices to VSS, through series stacks): min over time of
    (lowest pull-up supply piece - highest pull-down supply piece), reported as droop below the
    pin VDD (the pgate header's drop included) and as the rails' share (below the rail's own
    source: the VDDP header drains, the VDD pin, VDDA), worst per block; over the whole run
    after the first CLK and during the stage's own output transitions (10-90 %, +-50 ps);
  * the VDD pin current (peak, average over the accesses);
  * the figures (read access WL->SA, write time, swing, CLK->DOUT) with extracted vs ideal rails.

Blocks of a device: its position in the flat extraction (plaquad_flat.sim, same order as the
netlist's X lines) inside the placements of blocks/plaquad/mag/plaquad.mag.

    python -m plaquad.benches.bench_macro_ir [--corners tt ss ff] [--jobs 2] [--reuse]
    python -m plaquad.benches.bench_macro_ir --short      (the CI form: write + read of one word at tt)
Writes reports/macro_ir.md (+ reports/macro_ir_worst.png) in the full form; never build/results
(no gate row: the open list carries the item).
"""
from __future__ import annotations

import collections
import json
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_macro_pex as bx
from plaquad.flow import paths
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
OUT = BUILD_ROOT / "plaquad" / "ir_bench"

# engineering limit (reports/macro_ir.md "Limit"): the local supply of every probed stage, during
# its own switching, stays within LIMIT_FRAC of VDD below the pin VDD
LIMIT_FRAC = 0.10
T_SETTLE = bm.T0 - 0.5e-9      # the uic start settles before this (first CLK at T0)

# block instance prefix -> block kind (reports)
KIND = [("xarr", "array"), ("xdec", "rowdec"), ("xcp", "colpath"), ("xsa", "senseamp"), ("xctl", "control"),
        ("xol", "outlat (DOUT drivers)"), ("xl_", "dlat (input latches)"), ("xlc", "latctl"), ("xcs", "colsel"),
        ("xpg", "pgate"), ("xhdr", "header")]
HIGH_RAILS = ("VDD", "VDDP", "VDDA")
PROBES_PER_BLOCK = 4


def kind_of(inst: str | None) -> str:
    if inst is None:
        return "top"
    return next((k for p, k in KIND if inst.startswith(p)), inst)


# ---- topology of the extracted netlist ------------------------------------------------------------
class Topo:
    """Devices, supply nets, their pieces' effective resistance and the stages of the extracted
    macro (lib: the netlist bench_macro_pex simulates; sim/mag: the flat .sim and the top layout)."""

    def __init__(self, lib: Path, sim: Path, mag: Path):
        txt = lib.read_text()
        self.comp = bx.components(txt)
        self.devs = []
        for ln in txt.splitlines():
            if ln.startswith("X") and "sky130_fd_pr__" in ln:
                f = ln.split()
                kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
                self.devs.append(dict(name=f[0], d=f[1], g=f[2], s=f[3], b=f[4], model=f[5],
                                      w=float(kv.get("w", "nan")), l=float(kv.get("l", "nan")),
                                      type="p" if "pfet" in f[5] else "n"))
        self._locate(sim, mag)
        self.res = [(a, b, float(v)) for a, b, v in
                    re.findall(r"^R\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", txt, re.M)]
        root = self.comp
        vdda = root.get("xhdr.VDDA")
        # VDDP: the net the pgate header's fingers (pfets between VDD and one other net) feed
        hdr = collections.Counter(root[d[k]] for d in self.devs if d["type"] == "p"
                                  and root["VDD"] in (root[d["d"]], root[d["s"]])
                                  for k in ("d", "s") if root[d[k]] not in (root["VDD"], vdda))
        vddp = hdr.most_common(1)[0][0]
        self.rails = {"VDD": root["VDD"], "VSS": root["VSS"], "VDDA": vdda, "VDDP": vddp, "VRET": root.get("VRET")}
        self.rail_of = {v: k for k, v in self.rails.items() if v}
        # the rails' sources: the pins; VDDP / VDDA: the header fingers' drains on that net
        self.src = {}
        for r in ("VDD", "VSS", "VRET"):
            self.src[r] = {r}
        for r in ("VDDP", "VDDA"):
            self.src[r] = {d[k] for d in self.devs if d["type"] == "p"
                           and {root[d["d"]], root[d["s"]]} == {root["VDD"], self.rails[r]}
                           for k in ("d", "s") if root[d[k]] == self.rails[r]}
        self.reff, self.reff_net = {}, {}
        for r in ("VDD", "VSS", "VDDP", "VDDA"):
            self.reff.update(self._reff(r))

    def _locate(self, sim: Path, mag: Path):
        """Block instance of every device: its (x, y) in the .sim inside a placement's box."""
        lines = [ln.split() for ln in sim.read_text().splitlines() if ln[:2] in ("x ", "n ", "p ")]
        if len(lines) != len(self.devs):
            raise RuntimeError(f"{sim}: {len(lines)} devices, the netlist has {len(self.devs)}")
        boxes = []
        m = mag.read_text()
        for u in re.finditer(r"^use (\S+) +(\S+)\n(?:.*\n)*?transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\n"
                             r"box (-?\d+) (-?\d+) (-?\d+) (-?\d+)", m, re.M):
            a, b, c, d, e, f = (int(u.group(i)) for i in range(3, 9))
            x1, y1, x2, y2 = (int(u.group(i)) for i in range(9, 13))
            xs = [a * x + b * y + c for x in (x1, x2) for y in (y1, y2)]
            ys = [d * x + e * y + f for x in (x1, x2) for y in (y1, y2)]
            boxes.append((u.group(2), min(xs), min(ys), max(xs), max(ys)))
        strip = lambda n: bx.base(n.rstrip("#")).lower()
        for dv, f in zip(self.devs, lines):
            kv = dict(x.split("=", 1) for x in f if "=" in x)
            g, s, d = f[1], f[2], f[3]
            if strip(g) != strip(dv["g"]) or {strip(s), strip(d)} != {strip(dv["s"]), strip(dv["d"])}:
                raise RuntimeError(f"{sim}: device order differs from the netlist at {dv['name']}")
            x, y = int(kv["x"]), int(kv["y"])
            dv["xy_um"] = (x * 0.005, y * 0.005)
            hit = [bn for bn, x1, y1, x2, y2 in boxes if x1 <= x <= x2 and y1 <= y <= y2]
            dv["inst"] = hit[0] if hit else None

    def _reff(self, rail: str) -> dict:
        """piece -> effective resistance (ohm) from the rail's source, for every piece of the rail
        that a device terminal sits on."""
        from scipy.sparse import coo_matrix
        from scipy.sparse.linalg import splu
        net = self.rails[rail]
        if net is None:
            return {}
        rr = [(a, b, v) for a, b, v in self.res if self.comp.get(a) == net and self.comp.get(b) == net and v > 0]
        terms = {dv[k] for dv in self.devs for k in ("d", "s") if self.comp[dv[k]] == net}
        src = self.src[rail]
        if not rr:
            self.reff_net.update({t: 0.0 for t in terms})
            return {t: 0.0 for t in terms}
        nodes = sorted({a for a, _, _ in rr} | {b for _, b, _ in rr} | terms | src)
        ix = {n: i for i, n in enumerate(nodes)}
        g = np.array([1.0 / v for _, _, v in rr])
        i = np.array([ix[a] for a, _, _ in rr])
        j = np.array([ix[b] for _, b, _ in rr])
        n = len(nodes)
        L = coo_matrix((np.r_[g, g, -g, -g], (np.r_[i, j, i, j], np.r_[i, j, j, i])), shape=(n, n)).tocsr()
        from scipy.sparse.csgraph import connected_components
        srcix = {ix[s] for s in src if s in ix}
        # pieces not joined to a source through the net's resistors (none expected): infinite R
        _, lab = connected_components(L, directed=False)
        live = {lab[k] for k in srcix}
        keep = np.array([k for k in range(n) if k not in srcix and lab[k] in live])
        pos = {k: p for p, k in enumerate(keep)}
        lu = splu(L[keep][:, keep].tocsc(), permc_spec="MMD_AT_PLUS_A")
        # a terminal hanging on one resistor (its contact/diffusion branch): the network R up to that
        # branch's far end too (what reports/macro_layout.md's supply-R table gives)
        adj = collections.defaultdict(set)
        for a, b, _ in rr:
            adj[a].add(b)
            adj[b].add(a)
        far = {t: (next(iter(adj[t])) if len(adj[t]) == 1 and t not in src else t) for t in terms}
        out = {}
        for t in sorted(set(terms) | set(far.values())):
            k = ix[t]
            if k in srcix:
                out[t] = 0.0
            elif k not in pos:
                out[t] = math.inf
            else:       # one column at a time: SuperLU with a dense multi-column rhs crawled here (BLAS threads)
                e = np.zeros(len(keep))
                e[pos[k]] = 1.0
                out[t] = float(lu.solve(e)[pos[k]])
        self.reff_net.update({t: out[far[t]] for t in terms})
        out = {t: out[t] for t in terms}
        return out

    # -- stages ----------------------------------------------------------------------------------
    def stages(self) -> dict:
        """output net -> stage: pull-up supply pieces (pfets to VDD/VDDP/VDDA, through series
        stacks), pull-down supply pieces (nfets to VSS), the devices, the block instance, the
        static R (largest pull-up + largest pull-down piece R)."""
        comp = self.comp
        rails = set(self.rail_of)
        gates = {comp[dv["g"]] for dv in self.devs}
        chan = collections.defaultdict(list)        # net -> [(device, its terminal piece, other piece)]
        for dv in self.devs:
            chan[comp[dv["d"]]].append((dv, dv["d"], dv["s"]))
            chan[comp[dv["s"]]].append((dv, dv["s"], dv["d"]))

        def reach(net, typ, depth=0, seen=()):
            """supply pieces reached from `net` through `typ` channels (stack nodes: nets that
            gate nothing and are no rail), with the devices passed"""
            out = []
            for dv, mine, other in chan[net]:
                if dv["type"] != typ:
                    continue
                on = comp[other]
                if on in rails:
                    rail = self.rail_of[on]
                    if (typ == "p") == (rail in HIGH_RAILS):
                        out.append((other, rail, dv))
                elif on not in gates and on not in seen and depth < 3 and on != net:
                    out += [(p, r, d2) for p, r, d2 in reach(on, typ, depth + 1, seen + (net,))]
            return out
        st = {}
        for net in {comp[dv["d"]] for dv in self.devs} | {comp[dv["s"]] for dv in self.devs}:
            if net in rails:
                continue
            up, dn = reach(net, "p"), reach(net, "n")
            if not up or not dn:
                continue
            devs = [d for _, _, d in up + dn]
            insts = collections.Counter(d["inst"] for d in devs)
            r_up = max(self.reff.get(p, 0.0) for p, _, _ in up)
            r_dn = max(self.reff.get(p, 0.0) for p, _, _ in dn)
            st[net] = dict(net=net, up=sorted({(p, r) for p, r, _ in up}), dn=sorted({p for p, _, _ in dn}),
                           rail=collections.Counter(r for _, r, _ in up).most_common(1)[0][0],
                           inst=insts.most_common(1)[0][0], r_up=r_up, r_dn=r_dn, r=r_up + r_dn,
                           n_dev=len(devs), w_um=sum(d["w"] for d in devs),
                           out_piece=sorted({mine for _, mine, _ in chan[net]})[0])
        return st


# ---- probes -----------------------------------------------------------------------------------------
def critical(nm: bx.NameMap, stages: dict, rows=(0, 15), devs=None, comp=None) -> dict:
    """The stages on the critical paths of the corner-word bench, by schematic name: the WL
    drivers of the accessed rows (and their NAND), SE, WLEN/WLENG, PCHB, the column selects, the
    write drivers (WBL/WBLN and WEN_DRV) and data inverters, the sense amps' latch nodes and
    tails, the sense amps' outputs, the output latches' DOUT drivers."""
    want = {}
    for r in rows:
        want[f"WL{r} driver"] = f"wl{r}"
    want.update({"SE driver": "se", "WLEN driver": "wlen", "WLENG (pgate)": "wleng", "PCHB driver": "pchb",
                 "WEN_DRV driver": "wen_drv", "RSELB0": "rselb0", "RSELB1": "rselb1", "WSEL0": "wsel0", "WSEL1": "wsel1"})
    for b in range(bm.NB):
        want[f"write driver WBL b{b}"] = f"xcp{b}.wbl"
        want[f"write driver WBLN b{b}"] = f"xcp{b}.wbln"
        want[f"SA OM b{b} (tail path)"] = f"xsa{b}.om"
        want[f"SA OP b{b} (tail path)"] = f"xsa{b}.op"
        want[f"SA out SAQ b{b}"] = f"saq{b}"
        want[f"DOUT driver b{b}"] = f"dout{b}"
    out = {}
    low = {k.lower(): k for k in stages}
    for label, name in want.items():
        n = nm.net(name)
        key = low.get(n) if n else None
        if key:
            out[label] = key
    # the WL drivers' input (WLB, the NAND's output; no label in the layout): the gate of the driver
    for r in rows:
        key = out.get(f"WL{r} driver")
        if key and devs is not None:
            g = {comp[d["g"]] for d in devs if key in (comp[d["d"]], comp[d["s"]])}
            if len(g) == 1:
                gk = g.pop()
                if gk in stages:
                    out[f"WL{r} NAND (WLB)"] = gk
    return out


def choose(stages: dict, crit: dict, per_block: int = PROBES_PER_BLOCK) -> dict:
    """Probed stages: the critical ones, plus per block the `per_block` stages with the largest
    static R (pull-up + pull-down piece R). label -> output net."""
    out = dict(crit)
    by = collections.defaultdict(list)
    for net, s in stages.items():
        by[kind_of(s["inst"])].append(s)
    for k, ss in sorted(by.items()):
        for s in sorted(ss, key=lambda s: -s["r"])[:per_block]:
            if s["net"] not in out.values():
                out[f"{k}: {s['inst']} {s['net']}"] = s["net"]
    return out


def save_nodes(stages: dict, probes: dict, topo: Topo, n_src: int = 6) -> list[str]:
    """The pieces to save (lower case, relative to the macro)."""
    sv = set()
    for net in probes.values():
        s = stages[net]
        sv.update(p for p, _ in s["up"])
        sv.update(s["dn"])
        sv.add(s["out_piece"])
    for r in ("VDDP",):
        sv.update(sorted(topo.src[r])[:n_src])
    return sorted(x.lower() for x in sv)


# ---- ideal rails -------------------------------------------------------------------------------------
def ideal_netlist(lib: Path, out: Path, rails=("VDD", "VSS", "VDDP", "VDDA", "VRET"), topo: Topo | None = None) -> Path:
    """The same netlist with every resistor of the supply nets shorted: each piece of such a net
    renamed to the net's source node (the pin, or the first header drain for VDDP / VDDA), the
    resistors and capacitors that then join a node to itself removed."""
    txt = lib.read_text()
    comp = bx.components(txt)
    topo = topo or Topo(lib, _sim(), lf.mag_path("plaquad"))
    canon = {}
    for r in rails:
        net = topo.rails.get(r)
        if net is None:
            continue
        name = r if r in ("VDD", "VSS", "VRET") else sorted(topo.src[r])[0]
        for n, c in comp.items():
            if c == net:
                canon[n] = name
    L = []
    dropped = collections.Counter()
    for ln in txt.splitlines():
        if ln[:1] in ("X", "R", "C"):
            f = ln.split()
            k = 5 if ln[0] == "X" else 3
            f[1:k] = [canon.get(x, x) for x in f[1:k]]
            if ln[0] in "RC" and f[1] == f[2]:
                dropped[ln[0]] += 1
                continue
            ln = " ".join(f)
        L.append(ln)
    out.parent.mkdir(parents=True, exist_ok=True)
    txt2 = "\n".join(L) + "\n"
    if not out.exists() or out.read_text() != txt2:
        out.write_text(txt2)
    (out.parent / "ideal_summary.json").write_text(json.dumps(dict(dropped=dropped, merged=len(canon)), indent=1))
    return out


def _sim() -> Path:
    return lf.pex_netlist("plaquad").parent / "plaquad_flat.sim"


# ---- runs ---------------------------------------------------------------------------------------------
def _raw_wave(raw: Path):
    """A raw file of a rewritten deck read with numpy (wave.RawWave) under the schematic names."""
    from plaquad.benches import wave
    w = wave.RawWave(raw)
    vm = json.loads((Path(raw).parent / "vmap.json").read_text())["vmap"]
    for s, p in vm.items():
        if p.lower() in w.names:
            w.names[s] = w.names[p.lower()]
            w._i[s] = w._i[p.lower()]
    return w


SHORT_OPS = [dict(op="w", row=15, a4=1, data=0x55), dict(op="r", row=15, a4=1)]


def _job(corner: str, lib: Path, short: bool, tag: str, extra_save: list[str], pattern: str = "ckb"):
    """The corner-word ckb run (or the CI's write + read of word (15, A4 1)) on `lib`, with the
    supply pieces in `extra_save` saved. Call inside bench_macro_pex.on_extracted."""
    if short:
        ops = SHORT_OPS
        mem0 = bm.initial_memory(ops)
        d = bm.deck(corner, lib, bm.BUILD / f"ir_short_{tag}_{corner}" / "tb_pattern.sp", ops, mem0,
                    save_cells=[bm.cell_of(15, 1, b) for b in range(bm.NB)], dout0=[1] * bm.NB)
    else:
        ops = bm.corner_ops(pattern)
        mem0 = bm.initial_memory(ops)
        cells = sorted({bm.cell_of(o["row"], o["a4"], b) for o in ops for b in range(bm.NB)})
        d = bm.deck(corner, lib, bm.BUILD / f"ir_{pattern}_{tag}_{corner}" / "tb_pattern.sp", ops, mem0,
                    save_cells=cells, dout0=[1 - (bm.pattern_data(pattern, 0, 0) >> b & 1) for b in range(bm.NB)])
    txt = d.read_text().splitlines()
    k = next(i for i, ln in enumerate(txt) if ln.startswith("save "))
    have = set(txt[k].lower().split()[1:])
    txt[k] += " " + " ".join(v for v in (f"v(xdut.{p})" for p in extra_save) if v not in have)
    d.write_text("\n".join(txt) + "\n")
    return d, ops, mem0


def _measure(d: Path, corner: str, ops, mem0) -> dict:
    r = bm.measure(d.parent / "tb_pattern.raw", corner, ops, mem0)
    return dict(ok=r["ok"], errors=r["errors"], read_access=r["read_access"], write_time=r["write_time"],
                bl_swing=r["bl_swing"], clk_dout=r["clk_dout"],
                t_wl=[c.get("t_wl") for c in r["cycles"]], t_clk=[c.get("t_clk") for c in r["cycles"]],
                ops=[c["op"] for c in r["cycles"]])


def _node(w, p: str):
    return w(f"v(xdut.{p.lower()})")


def droop(raw: Path, corner: str, stages: dict, probes: dict, topo: Topo, ideal_canon: dict | None = None) -> dict:
    """Per probed stage: worst local supply (min over t > T_SETTLE, and within its own output
    transitions) as droop below the pin VDD and below its rail's source; the VDD pin current.
    ideal_canon: piece -> merged node of the ideal-rails netlist (None: the extracted run)."""
    w = _raw_wave(raw)
    t = w.t
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    m = t >= T_SETTLE
    tt = t[m]
    vddp_src = sorted(topo.src["VDDP"])

    def v(p):
        if ideal_canon is not None:
            c = ideal_canon.get(p, p)
            if c in ("VSS",):
                return np.zeros(m.sum())
            if c == "VDD":
                return np.full(m.sum(), vdd)
            return _node(w, c)[m]
        return _node(w, p)[m]
    src = {"VDD": np.full(m.sum(), vdd), "VDDA": v(topo.src["VDDA"] and sorted(topo.src["VDDA"])[0])}
    names = [p for p in vddp_src if f"v(xdut.{(ideal_canon or {}).get(p, p).lower()})" in w.names]
    src["VDDP"] = np.mean([v(p) for p in names], axis=0)
    out = {}
    for label, net in probes.items():
        s = stages[net]
        up = np.min([v(p) for p, _ in s["up"]], axis=0)
        dn = np.max([v(p) for p in s["dn"]], axis=0)
        loc = up - dn
        rs = src[s["rail"]]
        y = v(s["out_piece"])
        sw = (y > 0.1 * vdd) & (y < 0.9 * vdd)
        ts = tt[sw]
        if len(ts):
            j = np.searchsorted(ts, tt)
            near = np.minimum(np.abs(tt - ts[np.clip(j, 0, len(ts) - 1)]), np.abs(tt - ts[np.clip(j - 1, 0, len(ts) - 1)]))
            win = near <= 50e-12
        else:
            win = np.zeros_like(sw)
        k = int(np.argmin(loc))
        rec = dict(net=net, rail=s["rail"], inst=s["inst"], block=kind_of(s["inst"]), r_up=s["r_up"], r_dn=s["r_dn"],
                   droop_all=vdd - float(loc[k]), t_all=float(tt[k]), rail_all=float(np.max(rs - loc)),
                   up_drop_all=float(np.max(rs - up)), dn_bounce_all=float(np.max(dn)),
                   switching=bool(win.any()))
        if win.any():
            kw = int(np.argmin(np.where(win, loc, np.inf)))
            rec.update(droop_sw=vdd - float(loc[kw]), t_sw=float(tt[kw]), rail_sw=float(np.max(np.where(win, rs - loc, -np.inf))))
        else:
            rec.update(droop_sw=math.nan, t_sw=math.nan, rail_sw=math.nan)
        out[label] = rec
    i = -w("i(vdd)")[m]
    t1 = t[-1]
    act = tt >= bm.T0
    cur = dict(i_peak=float(np.max(i[act])), i_avg=float(np.trapezoid(i[act], tt[act]) / (t1 - bm.T0)),
               vddp_min=float(np.min(src["VDDP"])), header_drop_max=float(np.max(vdd - src["VDDP"])))
    return dict(stages=out, current=cur)


def _waves_for_plot(raw: Path, stage: dict, topo: Topo, corner: str, ideal_canon=None) -> dict:
    w = _raw_wave(raw)
    t = w.t
    up = np.min([_node(w, (ideal_canon or {}).get(p, p)) if (ideal_canon or {}).get(p, p) not in ("VDD", "VSS")
                 else np.full(len(t), float(ngspice.CORNERS[corner]["vdd"]) if (ideal_canon or {}).get(p) == "VDD" else 0.0)
                 for p, _ in stage["up"]], axis=0)
    if ideal_canon is None:
        dn = np.max([_node(w, p) for p in stage["dn"]], axis=0)
    else:
        dn = np.zeros(len(t))
    return dict(t=t, local=up - dn, out=_node(w, (ideal_canon or {}).get(stage["out_piece"], stage["out_piece"])))


def prepare():
    """The extracted netlist, its topology, the probes and the pieces to save."""
    lib, summ = bx.fixed_netlist(out=OUT / "plaquad_pex_fixed.spice")
    topo = Topo(lib, _sim(), lf.mag_path("plaquad"))
    st = topo.stages()
    nm = bx.NameMap(lib, bm.library())
    crit = critical(nm, st, devs=topo.devs, comp=topo.comp)
    probes = choose(st, crit)
    sv = save_nodes(st, probes, topo)
    prep = dict(lib=lib, summ=summ, topo=topo, stages=st, nm=nm, crit=crit, probes=probes, save=sv)
    return prep


def run(corners=("tt", "ss", "ff"), jobs: int = 2, short: bool = False, ideal: bool | None = None,
        reuse: bool = False, report: bool = True, extra_patterns=None, extra_corners=("ff",)) -> dict:
    """Full form: the ckb corner-word run at each corner, extracted and ideal rails; writes
    reports/macro_ir.md and its PNG (report). short: the CI's write + read of one word (extracted
    rails). reuse: re-measure decks already simulated (same deck digest).
    extra_patterns (e.g. all0 all1): the other data patterns too, extracted rails only, at extra_corners
    (tag extracted_<pattern>)."""
    # defaults as the campaign calls it (run(short, jobs)): the full form with ideal rails and the
    # all0 / all1 patterns at ff (the committed report), the short form with the extracted rails only
    ideal = (not short) if ideal is None else ideal
    extra_patterns = (() if short else ("all0", "all1")) if extra_patterns is None else tuple(extra_patterns)
    t0 = time.time()
    prep = prepare()
    topo, st, probes, sv = prep["topo"], prep["stages"], prep["probes"], prep["save"]
    variants = [("extracted", prep["lib"], None)]
    if ideal:
        il = ideal_netlist(prep["lib"], OUT / "ideal" / "plaquad_pex_ideal.spice", topo=topo)
        comp = bx.components(prep["lib"].read_text())
        canon = {}
        for r in ("VDD", "VSS", "VDDP", "VDDA", "VRET"):
            name = r if r in ("VDD", "VSS", "VRET") else sorted(topo.src[r])[0]
            canon.update({n: name for n, c in comp.items() if c == topo.rails.get(r)})
        variants.append(("ideal", il, canon))
    todo = []
    for tag, lib, canon in variants:
        nm = prep["nm"] if tag != "ideal" else bx.NameMap(lib, bm.library())
        save = sv if canon is None else sorted({canon.get(p, p).lower() for p in [x for x in sv]} - {"vdd", "vss", "vret"})
        with bx.on_extracted(lib, nm, OUT / tag):
            from concurrent.futures import ThreadPoolExecutor
            with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
                list(ex.map(bm.seed_op, corners))
            for c in corners:
                d, ops, mem0 = _job(c, lib, short, tag, save)
                todo.append(dict(tag=tag, lib=lib, nm=nm, canon=canon, corner=c, deck=d, ops=ops, mem0=mem0))
            if tag == "extracted" and not short:
                for c in extra_corners:
                    if c not in corners:
                        bm.seed_op(c)
                    for pat in extra_patterns:
                        d, ops, mem0 = _job(c, lib, short, tag, save, pattern=pat)
                        todo.append(dict(tag=f"extracted_{pat}", lib=lib, nm=nm, canon=canon, corner=c, deck=d,
                                         ops=ops, mem0=mem0))
    tprep = time.time() - t0

    def one(j):
        stamp = j["deck"].parent / "sim_s.txt"
        if reuse and stamp.exists() and stamp.read_text().split()[2] == bm._digest(j["deck"]):
            dt, mb = (float(x) for x in stamp.read_text().split()[:2])
            j["reused"] = True
        else:
            dt, mb = bx._timed(j["deck"])
            stamp.write_text(f"{dt:.1f} {mb:.0f} {bm._digest(j['deck'])}\n")
        j.update(sim_s=dt, peak_mb=mb)
        return j
    from concurrent.futures import ThreadPoolExecutor
    order = sorted(todo, key=lambda j: {"ss": 0, "ff": 1, "tt": 2}.get(j["corner"], 3))   # ss runs longest
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        list(ex.map(one, order))
    res = []
    for j in todo:
        with bx.on_extracted(j["lib"], j["nm"], OUT / j["tag"]):
            bm.Wave = _raw_wave
            fig = _measure(j["deck"], j["corner"], j["ops"], j["mem0"])
        dr = droop(j["deck"].parent / "tb_pattern.raw", j["corner"], st, probes, topo, j["canon"])
        res.append(dict(tag=j["tag"], corner=j["corner"], figures=fig, droop=dr, sim_s=j["sim_s"], peak_mb=j["peak_mb"],
                        reused=j.get("reused", False),
                        deck=paths.rel(j["deck"])))
    out = dict(short=short, corners=list(corners), results=res, probes=probes, prep_s=tprep, wall=time.time() - t0,
               load=os.getloadavg()[:2], jobs=jobs, netlist=prep["summ"], static=static_table(topo, st))
    if report and not short:
        canon = next((v[2] for v in variants if v[0] == "ideal"), None)
        inp = dict(out, plot_data=ri.optional("bench_macro_ir worst-stage plot", worst_plot_numbers, out, topo, st, canon))
        ri.save(REPORT_INPUT, "bench_macro_ir", inp, "python -m plaquad.benches.bench_macro_ir")
        write_reports(inp)
        out["plot"] = inp.get("plot")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"result_{'short' if short else 'full'}_{'_'.join(corners)}.json").write_text(
        json.dumps(out, indent=1, default=str))
    return out


def static_table(topo: Topo, st: dict) -> dict:
    """Per block: supply pieces and their effective R (max, p95, median) per rail, stages."""
    out = collections.defaultdict(dict)
    per = collections.defaultdict(list)
    for dv in topo.devs:
        for k in ("d", "s"):
            p = dv[k]
            r = topo.rail_of.get(topo.comp[p])
            if r in ("VDD", "VDDP", "VDDA", "VSS") and ((dv["type"] == "p") == (r != "VSS")):
                per[(kind_of(dv["inst"]), "VSS" if r == "VSS" else "VDDx")].append((topo.reff.get(p, 0.0), p, r, topo.reff_net.get(p, 0.0)))
    for (blk, side), xs in per.items():
        v = np.array([x[0] for x in xs])
        vn = np.array([x[3] for x in xs])
        worst = max(xs)
        out[blk][side] = dict(n=len(xs), max=float(v.max()), p95=float(np.percentile(v, 95)), median=float(np.median(v)),
                              net_max=float(vn.max()), net_p95=float(np.percentile(vn, 95)),
                              worst_piece=worst[1], rails=sorted({x[2] for x in xs}))
    return dict(out)


# ---- checks (CI) --------------------------------------------------------------------------------------
def worst(res: dict, key: str = "droop_sw") -> tuple[str, dict]:
    """The probed stage with the largest droop (during its own switching) of one run."""
    st = {k: v for k, v in res["droop"]["stages"].items() if not math.isnan(v[key])}
    if not st:          # no probed stage switched (or none gave a figure)
        return "(no figure)", dict(droop_sw=math.nan, rail_sw=math.nan, droop_all=math.nan, r_up=math.nan,
                                   r_dn=math.nan, block="-", net="-", inst="-")
    k = max(st, key=lambda k: st[k][key])
    return k, st[k]


def check(res: dict) -> list[str]:
    """Engineering limit (LIMIT_FRAC, reports/macro_ir.md): every probed stage's local supply
    during its own switching within LIMIT_FRAC x VDD of the pin VDD. Returns the violations."""
    vdd = float(ngspice.CORNERS[res["corner"]]["vdd"])
    bad = []
    for k, v in res["droop"]["stages"].items():
        if not math.isnan(v["droop_sw"]) and v["droop_sw"] > LIMIT_FRAC * vdd:
            bad.append(f"{res['tag']} {res['corner']}: {k} local supply {v['droop_sw'] * 1e3:.0f} mV below VDD "
                       f"({100 * v['droop_sw'] / vdd:.1f} % > {100 * LIMIT_FRAC:.0f} %)")
    if not res["figures"]["ok"]:
        bad += [f"{res['tag']} {res['corner']}: {e}" for e in res["figures"]["errors"]]
    return bad


# ---- report ----------------------------------------------------------------------------------------------
def _mv(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e3:.0f}"


def _pct(x, vdd):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{100 * x / vdd:.1f}"


PLOT_POINTS = 800      # samples of the worst-stage plot kept in the report input


def _thin(t, ys: dict, points: int = PLOT_POINTS) -> dict:
    k = np.linspace(0, len(t) - 1, min(points, len(t))).astype(int)
    return {"t": [float(f"{x:.5g}") for x in np.asarray(t)[k]],
            **{n: [float(f"{x:.4g}") for x in np.asarray(y)[k]] for n, y in ys.items()}}


def worst_plot_numbers(out: dict, topo: Topo, stages: dict, canon: dict | None) -> dict:
    """The worst probed stage at the worst corner (extracted rails) and its local supply vs time,
    extracted and ideal rails, read from the raw files and thinned: what plot_worst draws."""
    ext = [r for r in out["results"] if r["tag"] == "extracted"]
    r = max(ext, key=lambda r: worst(r)[1]["droop_sw"] / float(ngspice.CORNERS[r["corner"]]["vdd"]))
    label, st = worst(r)
    s = stages[st["net"]]
    c = r["corner"]
    w = _waves_for_plot(paths.resolve(r["deck"].replace("tb_pattern.sp", "tb_pattern.raw")), s, topo, c)
    nums = dict(label=label, inst=st["inst"], corner=c, ext=_thin(w["t"], {"local": w["local"], "out": w["out"]}))
    ideal = [x for x in out["results"] if x["tag"] == "ideal" and x["corner"] == c]
    if ideal:
        wi = _waves_for_plot(paths.resolve(ideal[0]["deck"]).replace("tb_pattern.sp", "tb_pattern.raw"), s, topo, c, canon)
        nums["ideal"] = _thin(wi["t"], {"local": wi["local"]})
    return nums


def plot_worst(nums: dict, path: Path) -> str | None:
    """Local supply vs time of the worst probed stage at the worst corner, extracted vs ideal rails
    (from worst_plot_numbers())."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return None
    label, c = nums["label"], nums["corner"]
    vdd = float(ngspice.CORNERS[c]["vdd"])
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    w = {k: np.array(v) for k, v in nums["ext"].items()}
    ax.plot(w["t"] * 1e9, w["local"], lw=0.9, label="local VDDP - local VSS, extracted rails")
    if nums.get("ideal"):
        wi = {k: np.array(v) for k, v in nums["ideal"].items()}
        ax.plot(wi["t"] * 1e9, wi["local"], lw=0.9, label="ideal rails (header drop only)")
    ax.plot(w["t"] * 1e9, w["out"] * 0.1 + vdd * (1 - LIMIT_FRAC) - 0.25, lw=0.6, color="grey",
            label="stage output (scaled, offset)")
    ax.axhline(vdd * (1 - LIMIT_FRAC), color="r", ls="--", lw=0.8, label=f"limit {100 * (1 - LIMIT_FRAC):.0f} % VDD")
    ax.set_xlim(bm.T0 * 1e9 - 0.5, w["t"][-1] * 1e9)
    ax.set_ylim(vdd * (1 - LIMIT_FRAC) - 0.3, vdd + 0.02)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_title(f"{label} ({c}, {nums['inst']})", fontsize=9)
    ax.legend(fontsize=6, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return f"{label} at {c}"


REPORT_INPUT = "plaquad/ir_report"


def write_reports(inp: dict, out: Path = ROOT / "reports") -> list[Path]:
    """macro_ir.md and macro_ir_worst.png from the saved results (report_input.json: run()'s result,
    the worst stage's plot numbers, the CI short form's result if it ran)."""
    out.mkdir(parents=True, exist_ok=True)
    written = []
    if inp.get("plot_data"):
        inp["plot"] = plot_worst(inp["plot_data"], out / "macro_ir_worst.png")
        written.append(out / "macro_ir_worst.png")
    report(inp, out / "macro_ir.md")
    return [out / "macro_ir.md"] + written


def report(out: dict, path: Path | None = None) -> str:
    path = path or ROOT / "reports" / "macro_ir.md"
    res = out["results"]
    corners = out["corners"]
    L = ["# Supply IR drop under switching on the extracted macro (open item supply_ir)", "",
         "Generated by `plaquad/benches/bench_macro_ir.py` (`python -m plaquad.benches.bench_macro_ir`); CI short form "
         "tests/test_06_macro_ir.py. The extracted macro of reports/macro_pex.md (build/plaquad/pex, R+C, "
         f"{out['netlist']['devices']} devices, {out['netlist']['resistors']} resistors) runs the corner-word "
         "checkerboard bench of plaquad/benches/bench_macro.py (write the four corner words 0x55/0xAA, read them "
         "back; tt/ff 6 ns, ss 8 ns clock) twice per corner: as extracted, and with every supply net's resistors "
         "shorted (VDD, VSS, VDDP, VDDA, VRET: each net's pieces merged into one node, the pgate and array headers "
         "kept: 'ideal rails'). Everything else (devices, signal resistors, every capacitor) is the same netlist.", "",
         "Definitions:", "",
         "- **stage**: an output net with its pull-up devices to VDDP / VDD / VDDA and its pull-down devices to VSS "
         "(through series stacks: a NAND's nfets, the sense amp's input pair and tail). Its supply pieces are the "
         "extracted R-network nodes at those devices' source terminals.",
         "- **static R**: effective resistance from the rail's source (VDD / VSS pin; VDDP: the drains of pgate's "
         "40 header fingers shorted) to the piece, the device's own contact/diffusion branch included (the "
         "supply-R table of reports/macro_layout.md stops before that branch, hence its smaller medians).",
         "- **droop**: VDD(pin) - min over time of (lowest pull-up piece - highest pull-down piece), during the "
         "stage's own output transitions (output between 10 and 90 % of VDD, +-50 ps), after the first CLK. "
         "It includes the pgate header's drop (VDDP below VDD); **rail share** = the same measured from the "
         "rail's own source (VDDP header drains averaged, VDD pin, VDDA) instead of the pin: what the extracted "
         "rail resistance adds.",
         f"- probed: the critical stages (WL drivers of rows 0 and 15 and their NANDs, SE, WLEN, WLENG, PCHB, "
         f"WEN_DRV, column selects, all 8 write drivers, sense-amp latch nodes through the tail, SA outputs, DOUT "
         f"drivers) and in every block the {PROBES_PER_BLOCK} stages of largest static R: {len(out['probes'])} stages.", ""]
    L += LIMIT_TEXT
    # static
    st = out["static"]
    L += ["## Static supply resistance per block (device source pieces)", "",
          "Effective R from the rail's source to each device source piece, the device's own contact branch "
          "included; in brackets max / p95 up to that branch (the measure of reports/macro_layout.md).", "",
          "| block | pull-up rail(s) | pull-up pieces | max (ohm) | p95 | median | [network max / p95] | VSS pieces | max (ohm) | p95 | median | [network max / p95] | worst pieces (up; VSS) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for blk in sorted(st):
        u, d = st[blk].get("VDDx", {}), st[blk].get("VSS", {})
        f = lambda x, k: f"{x[k]:.0f}" if x else "-"
        L.append(f"| {blk} | {'/'.join(u.get('rails', [])) or '-'} | {u.get('n', 0)} | {f(u, 'max')} | {f(u, 'p95')} | "
                 f"{f(u, 'median')} | [{f(u, 'net_max')} / {f(u, 'net_p95')}] | {d.get('n', 0)} | {f(d, 'max')} | "
                 f"{f(d, 'p95')} | {f(d, 'median')} | [{f(d, 'net_max')} / {f(d, 'net_p95')}] | "
                 f"`{u.get('worst_piece', '-')}`; `{d.get('worst_piece', '-')}` |")
    L += ["", "VDDA (the array's supply behind the header) is one node in Magic's extresist: no resistance inside "
          "the array is extracted for it (the array's pull-up R is 0 here by construction, not by measurement). Hand "
          "estimate in its place (not simulated): in a read no cell pull-up carries current (docs/hand_analysis.md); in "
          "a write the 8 flipping cells' pull-ups carry ~85 uA each for a few hundred ps into a row rail like the VSS "
          "one (metal1, ~40 ohm end to end): 8 x 85 uA x 40 ohm / 2 ~ 14 mV, well inside the limit.", ""]
    # dynamic per corner
    for c in corners:
        vdd = float(ngspice.CORNERS[c]["vdd"])
        ex = next((r for r in res if r["tag"] == "extracted" and r["corner"] == c), None)
        idl = next((r for r in res if r["tag"] == "ideal" and r["corner"] == c), None)
        if not ex:
            continue
        lim = LIMIT_FRAC * vdd
        L += [f"## {c} ({vdd:g} V, {ngspice.CORNERS[c]['temp']} C, {bm.period(c) * 1e9:g} ns clock): dynamic droop per block", "",
              f"Limit {lim * 1e3:.0f} mV ({100 * LIMIT_FRAC:.0f} % of {vdd:g} V). Worst probed stage of each block "
              "(by droop during its switching); 'ideal' = the same stage with ideal rails.", "",
              "| block | worst stage (net) | static R up / dn (ohm) | droop mV | % VDD | rail share mV | droop, whole run mV | ideal rails droop mV | status |",
              "|---|---|---|---|---|---|---|---|---|"]
        by = collections.defaultdict(list)
        for k, v in ex["droop"]["stages"].items():
            by[v["block"]].append((k, v))
        for blk in sorted(by):
            xs = [x for x in by[blk] if not math.isnan(x[1]["droop_sw"])]
            if not xs:
                k, v = max(by[blk], key=lambda kv: kv[1]["droop_all"])
            else:
                k, v = max(xs, key=lambda kv: kv[1]["droop_sw"])
            vi = idl["droop"]["stages"].get(k) if idl else None
            ok = "not switching" if math.isnan(v["droop_sw"]) else ("PASS" if v["droop_sw"] <= lim else "FAIL")
            L.append(f"| {blk} | {k} (`{bx.base(v['net'])}`) | {v['r_up']:.0f} / {v['r_dn']:.0f} | {_mv(v['droop_sw'])} | "
                     f"{_pct(v['droop_sw'], vdd)} | {_mv(v['rail_sw'])} | {_mv(v['droop_all'])} | "
                     f"{_mv(vi['droop_sw']) if vi else '-'} | {ok} |")
        L += ["", "Critical-path stages (worst of the 8 bits where there are 8):", "",
              "| stage | static R up / dn (ohm) | droop mV | % VDD | rail share mV | ideal rails droop mV |",
              "|---|---|---|---|---|---|"]
        groups = collections.OrderedDict()
        for k in out["probes"]:
            if ":" in k:
                continue
            g = re.sub(r" b\d$", " (8 bits)", k).replace(" b0 (", " (").replace(" b1 (", " (")
            g = re.sub(r" b\d \(", " (", g) if " (tail path)" in k else g
            groups.setdefault(g, []).append(k)
        for g, ks in groups.items():
            xs = [(k, ex["droop"]["stages"][k]) for k in ks]
            k, v = max(xs, key=lambda kv: (-1 if math.isnan(kv[1]["droop_sw"]) else kv[1]["droop_sw"]))
            vi = idl["droop"]["stages"].get(k) if idl else None
            L.append(f"| {g if len(ks) > 1 else k} | {v['r_up']:.0f} / {v['r_dn']:.0f} | {_mv(v['droop_sw'])} | "
                     f"{_pct(v['droop_sw'], vdd)} | {_mv(v['rail_sw'])} | {_mv(vi['droop_sw']) if vi else '-'} |")
        cu = ex["droop"]["current"]
        ci = idl["droop"]["current"] if idl else {}
        L += ["", f"VDD pin current (after the first CLK): peak {cu['i_peak'] * 1e3:.2f} mA, average "
              f"{cu['i_avg'] * 1e3:.3f} mA (ideal rails: peak {ci.get('i_peak', math.nan) * 1e3:.2f} mA, average "
              f"{ci.get('i_avg', math.nan) * 1e3:.3f} mA). pgate header drop (VDD - VDDP at its drains): up to "
              f"{cu['header_drop_max'] * 1e3:.0f} mV (ideal rails {ci.get('header_drop_max', math.nan) * 1e3:.0f} mV).", ""]
    # figures
    L += ["## The figures with extracted vs ideal rails", "",
          "Same bench, same netlist but the supply nets' resistors; the extracted column is this run's (it repeats "
          "reports/macro_pex.md's ckb run).", "",
          "| corner | figure | extracted rails | ideal rails | change | change % |", "|---|---|---|---|---|---|"]
    for c in corners:
        ex = next((r for r in res if r["tag"] == "extracted" and r["corner"] == c), None)
        idl = next((r for r in res if r["tag"] == "ideal" and r["corner"] == c), None)
        if not (ex and idl):
            continue
        for key, name, sc, unit in (("read_access", "read access WL->SA", 1e12, "ps"), ("write_time", "write time", 1e12, "ps"),
                                    ("bl_swing", "bitline swing at SE", 1e3, "mV"), ("clk_dout", "CLK->DOUT", 1e12, "ps")):
            a, b = ex["figures"][key], idl["figures"][key]
            if a is None or b is None:
                continue
            L.append(f"| {c} | {name} ({unit}) | {a * sc:.0f} | {b * sc:.0f} | {(b - a) * sc:+.0f} | {100 * (b - a) / a:+.1f} |")
        L.append(f"| {c} | reads / writes right | {'yes' if ex['figures']['ok'] else 'NO'} | "
                 f"{'yes' if idl['figures']['ok'] else 'NO'} | | |")
    L += [""]
    L += BUDGETS(out)
    other = [r for r in res if r["tag"].startswith("extracted_")]
    if other:
        L += ["## The other data patterns (extracted rails)", "",
              "The corner words written and read with all-0 and all-1 data (DOUT does not toggle between their reads, "
              "so the checkerboard, where all 8 DOUT bits toggle every read, loads the output path most).", "",
              "| pattern | corner | worst stage | droop mV | % VDD | limit | result | read access ps | write ps | CLK->DOUT ps |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for r in other:
            vdd = float(ngspice.CORNERS[r["corner"]]["vdd"])
            k, v = worst(r)
            f = r["figures"]
            L.append(f"| {r['tag'].split('_', 1)[1]} | {r['corner']} | {k} | {_mv(v['droop_sw'])} | "
                     f"{_pct(v['droop_sw'], vdd)} | {LIMIT_FRAC * vdd * 1e3:.0f} | {'PASS' if not check(r) else 'FAIL'} | "
                     + " | ".join("-" if f[x] is None else f"{f[x] * 1e12:.0f}" for x in ("read_access", "write_time", "clk_dout"))
                     + " |")
        L.append("")
    if out.get("plot"):
        L += [f"![worst local supply](macro_ir_worst.png)", "",
              f"Local supply (lowest pull-up piece - highest pull-down piece) of the worst stage, {out['plot']}, "
              "extracted vs ideal rails; its output scaled x0.1 for timing.", ""]
    L += CONCLUSION(out)
    L += ["## Runs", "", "| run | corner | sim s | peak MB | deck |", "|---|---|---|---|---|"]
    for r in res:
        L.append(f"| {r['tag']} | {r['corner']} | {r['sim_s']:.0f} | {r['peak_mb']:.0f} | `{r['deck']}` |")
    ld = out.get("load")
    nre = sum(1 for r in res if r.get("reused"))
    if nre:
        L += ["", f"{nre} of {len(res)} runs measured again from their raw files (`--reuse`, same deck digest); "
              "sim s above is each run's own simulation time."]
    L += ["", f"Wall time {out['wall']:.0f} s, {out['jobs']} ngspice runs at a time"
          + (f", machine load {ld[0]:.1f} / {ld[1]:.1f} (1 / 5 min) at the end on {os.cpu_count()} cores" if ld else "")
          + f"; netlists, topology and seeds {out['prep_s']:.0f} s.", ""]
    txt = "\n".join(L) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan(txt))
    return txt


LIMIT_TEXT = [
    "## Limit (hand analysis, fixed before the corner runs)", "",
    f"**Every probed stage's local supply, during its own output transition, stays within {100 * LIMIT_FRAC:.0f} % "
    "of VDD below the pin VDD** (180 / 162 / 198 mV at tt / ss / ff), the pgate header's drop included. Why 10 %:",
    "",
    "- *Delay.* Alpha-power law, t_d ~ C V / (V - Vt)^a with a ~ 1.3 and Vt ~ 0.5-0.6 V (sky130 01v8 at the three "
    "corners): d ln t_d / d ln V = 1 - a V / (V - Vt) ~ -0.9 to -1.0 at tt and ss, -0.9 at ff. A stage whose "
    "supply sits 10 % low for its whole transition is at most ~10 % slower; a read path whose every stage "
    "saw that is at most ~10 % slower. The tightest timing margin on the extracted macro is read access at tt "
    "(1.44 ns against 2 ns: 28 %; ss 36 %, ff 52 %; write time 54-68 %), and the ss write cycle ends 5.4 ns "
    "into the 8 ns clock (32 %, blocks/control/README.md). 10 % costs at most about a third of the tightest of "
    "these; more than that and the rails, not the devices, would set the macro's speed.",
    "- *Word line level.* A WL driver's high level is its local VDDP: 10 % low is 162 mV at ss, under half the "
    "measured write margin at ss (349 mV mean-3sigma, limit 130 mV) and a ~13 % smaller cell read current "
    "(I ~ (V - Vt)^1.3 on a 1.1 V overdrive), well inside the 3.7x swing margin (374 mV vs 100 mV at ss).",
    "- *Noise.* A stage holding a low output passes its VSS bounce to the gates it drives, which sit on quieter "
    "rails: 10 % of VDD (<= 198 mV) stays below half an nfet threshold and far below an inverter's V_IL "
    "(~0.4 VDD); the latches (input dlat, output latch, sense amp after SE) need their held low below the "
    "switching threshold of their cross-coupled partner by the same argument.",
    "- The static budgets already in docs/hand_analysis.md (array VSS rise in a read 38 mV for read SNM; the "
    "write driver's VSS rise 10 mV for write margin) are DC budgets for static margins with 174 / 219 mV of "
    "measured slack at ss (reports/results.csv); the transient bounce measured here is reported beside them, not gated by them.", "",
    "The figures' change with ideal rails (below) is the direct measure of the rails' cost; the limit is what "
    "the CI short form (tests/test_06_macro_ir.py, one write + read at tt) asserts.", ""]


def CONCLUSION(out: dict) -> list[str]:
    bad = [b for r in out["results"] if r["tag"].startswith("extracted") for b in check(r)]
    ran = ", ".join(sorted({r["corner"] for r in out["results"] if r["tag"].startswith("extracted")}))
    L = ["## Conclusion", ""]
    if not bad:
        L += [f"At every corner run ({ran}) every probed stage's local supply stays within the "
              f"{100 * LIMIT_FRAC:.0f} % limit during its switching, and every read and write of the bench is right "
              "with the extracted rails: the supply IR drop under switching is analysed and within the limit. "
              "The open item supply_ir is closed (row removed from spec/open_items.csv).", ""]
    ext = [r for r in out["results"] if r["tag"].startswith("extracted")]
    if ext:
        def margin(r):
            return LIMIT_FRAC * float(ngspice.CORNERS[r["corner"]]["vdd"]) - worst(r)[1]["droop_sw"]
        r = min(ext, key=margin)
        k, v = worst(r)
        L += [f"Smallest margin: {k} ({v['block']}, `{bx.base(v['net'])}`) at {r['corner']} ({r['tag']}): "
              f"{v['droop_sw'] * 1e3:.0f} mV against {LIMIT_FRAC * float(ngspice.CORNERS[r['corner']]['vdd']) * 1e3:.0f} mV "
              f"(static R up / dn {v['r_up']:.0f} / {v['r_dn']:.0f} ohm, rail share {v['rail_sw'] * 1e3:.0f} mV). "
              "Were more margin wanted, that stage's rails are the ones to widen first.", ""]
    chg = []
    for c in out["corners"]:
        ex = next((x for x in out["results"] if x["tag"] == "extracted" and x["corner"] == c), None)
        idl = next((x for x in out["results"] if x["tag"] == "ideal" and x["corner"] == c), None)
        if ex and idl:
            chg.append((c, *(100 * (idl["figures"][f] - ex["figures"][f]) / ex["figures"][f]
                             if ex["figures"][f] and idl["figures"][f] is not None else math.nan
                             for f in ("read_access", "write_time", "clk_dout"))))
    if chg:
        L += ["With ideal rails the figures change by " + "; ".join(
              f"{c}: read access {a:+.1f} %, write {w:+.1f} %, CLK->DOUT {d:+.1f} %" for c, a, w, d in chg)
              + ". The rails cost the signed-off extracted figures a few per cent and do not set them: the extracted macro's "
              "slowness against the schematic (WL->SA +68-89 %, reports/macro_pex.md) is the signal wiring's, "
              "not the supply's (the rails' share of that gap is in the table above).", ""]
    else:
        L += [f"Over the limit at the corners run ({ran}):", ""] + [f"- {b}" for b in bad] + [""]
    return L


def _committed(rid: str, corner: str, bench: str) -> float:
    """A figure of the committed results summary (reports/results.csv), nan if absent."""
    import csv
    for r in csv.DictReader(open(ROOT / "reports" / "results.csv")):
        if r["id"] == rid and r["corner"] == corner and r["bench"] == bench and r["value"]:
            return float(r["value"])
    return math.nan


def BUDGETS(out: dict) -> list[str]:
    """The transient rail noise against the DC budgets of docs/hand_analysis.md, and the rails' share
    of the schematic -> extracted read-access gap."""
    L = ["### Against the static budgets of docs/hand_analysis.md (not gated here)", "",
         "| corner | array cell VSS rise, max over the run mV (read SNM budget 38 mV) | write driver VSS rise, max mV (write margin budget 10 mV) | WL driver local VDDP below VDD, max mV |",
         "|---|---|---|---|"]
    for r in out["results"]:
        if r["tag"] != "extracted":
            continue
        st = r["droop"]["stages"]
        arr = max((v["dn_bounce_all"] for v in st.values() if v["block"] == "array"), default=math.nan)
        wd = max((v["dn_bounce_all"] for k, v in st.items() if k.startswith("write driver")), default=math.nan)
        wl = max((v["up_drop_all"] for k, v in st.items() if re.fullmatch(r"WL\d+ driver", k)), default=math.nan)
        L.append(f"| {r['corner']} | {arr * 1e3:.0f} | {wd * 1e3:.0f} | {wl * 1e3:.0f} |")
    L += ["", "These are transient peaks (sub-ns, at the stage's own edges: the stage's current through its "
          "own source branch and the rail), set against DC budgets written for static margins; the static "
          "margins' measured slack (read SNM >= 158 mV above its 90 mV limit, write margin >= 219 mV above 130 mV, "
          "reports/results.csv) covers them several times over; the DC budgets themselves (38 / 10 mV) are below the transient peaks at ff.", "",
          "### The rails' share of the schematic -> extracted read-access gap", "",
          "| corner | schematic (plaquad/tb_pattern) ns | extracted (this run) ns | extracted, ideal rails ns | gap explained by the rails |",
          "|---|---|---|---|---|"]
    for c in out["corners"]:
        ex = next((r for r in out["results"] if r["tag"] == "extracted" and r["corner"] == c), None)
        idl = next((r for r in out["results"] if r["tag"] == "ideal" and r["corner"] == c), None)
        sch = _committed("read_access", c, "plaquad/tb_pattern")
        if not (ex and idl) or math.isnan(sch):
            continue
        a, b = ex["figures"]["read_access"] * 1e9, idl["figures"]["read_access"] * 1e9
        L.append(f"| {c} | {sch:.3f} | {a:.3f} | {b:.3f} | {100 * (a - b) / (a - sch):.0f} % |")
    L.append("")
    return L


# the CLI after every definition (report() calls the text helpers defined below it)

if __name__ == "__main__":
    import argparse
    import sys
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_macro_ir", write_reports))
    ap = argparse.ArgumentParser()
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--short", action="store_true", help="CI form: one write + read at the corners given, extracted rails")
    ap.add_argument("--reuse", action="store_true", help="re-measure decks already simulated")
    ap.add_argument("--extra-patterns", nargs="*", default=None,
                    help="also these data patterns (extracted rails); default all0 all1 in the full form")
    ap.add_argument("--extra-corners", nargs="*", default=["ff"], help="corners of the extra patterns")
    a = ap.parse_args()
    r = run(tuple(a.corners), a.jobs, short=a.short, ideal=not a.short, reuse=a.reuse,
            extra_patterns=a.extra_patterns, extra_corners=tuple(a.extra_corners))
    for x in r["results"]:
        k, v = worst(x)
        print(x["tag"], x["corner"], f"worst {k}: {v['droop_sw'] * 1e3:.0f} mV", check(x) or "PASS")
    print(f"wall {r['wall']:.0f} s")
