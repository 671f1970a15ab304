"""Particle-strike bench: double-exponential current on storage nodes and node pairs.

Many independent cases share one netlist (one cell copy per case, its own strike sources), so
a whole corner runs in one ngspice process without reloading the models per case; corners
run as parallel processes. The current source is the bench's; the cell netlist is the
xschem netlist of cells/<cell>/xschem/<cell>.sch untouched.

Polarity: a node holding 1 is discharged (current out of the node), a node holding 0 is
charged (current into the node): each struck node is pushed toward upset.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from plaquad.flow import ngspice
from plaquad.defs.cell_defs import STORAGE

ROOT = Path(__file__).resolve().parents[2]

# (tau_rise, tau_fall) in seconds. 'bulk130': collection in 130 nm-class bulk, a fast drift
# rise of a few ps and a diffusion tail of ~100 ps (the range reported for 130-180 nm
# junctions in heavy-ion and TCAD studies); 'paper': Yan et al.'s 0.1 ps / 3 ps (22 nm).
SHAPES = {"bulk130": (5e-12, 100e-12), "paper": (0.1e-12, 3e-12)}
T_STRIKE = 1e-9
T_END = 8e-9          # classify 7 ns after the strike (>> any shape's tail)
RAIL_TOL = 0.15       # within 15 % of a rail


@dataclass(frozen=True)
class Case:
    cell: str
    nodes: tuple      # struck nodes
    value: int        # stored bit (value of the Q-class nodes)
    charge: float     # coulombs per struck node

    def level(self, node: str) -> int:
        return self.value if STORAGE[self.cell][node] else 1 - self.value


def patterns(cell: str) -> list[tuple]:
    nodes = list(STORAGE[cell])
    return [(n,) for n in nodes] + list(itertools.combinations(nodes, 2))


def deck(cases: list[Case], corner: str, shape: str, net: dict, path: Path) -> Path:
    c = ngspice.CORNERS[corner]
    vdd = float(c["vdd"])
    tr, tf = SHAPES[shape]
    lines = [f"* strike bench {corner} {shape}", ngspice.model_lib(c["model"])]
    for cell in sorted({k.cell for k in cases}):
        lines.append(f".include {net[cell]}")
    lines += [f".temp {c['temp']}", f"Vdd vdd 0 {vdd}", "Vwl wl 0 0",
              ".options method=gear"]
    ics = []
    for k, cs in enumerate(cases):
        # hold state: word line low, bit lines precharged to VDD
        lines.append(f"xc{k} wl vdd vdd vdd 0 {cs.cell}")
        for n in STORAGE[cs.cell]:
            ics.append(f"v(xc{k}.{n.lower()})={vdd if cs.level(n) else 0}")
        ipk = cs.charge / (tf - tr)
        for j, n in enumerate(cs.nodes):
            a, b = (f"xc{k}.{n.lower()}", "0") if cs.level(n) else ("0", f"xc{k}.{n.lower()}")
            lines.append(f"Is{k}_{j} {a} {b} EXP(0 {ipk:.6e} {T_STRIKE} {tr} {T_STRIKE} {tf})")
    for i in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[i:i + 8]))
    lines += [".control", f"tran 1p {T_END} 0 10p"]
    for k, cs in enumerate(cases):
        for n in STORAGE[cs.cell]:
            lines.append(f"meas tran m{k}_{n.lower()} find v(xc{k}.{n.lower()}) at={T_END * 0.999:.4e}")
            lines.append(f"echo RESULT m{k}_{n.lower()} $&m{k}_{n.lower()}")
    lines += [".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def classify(case: Case, finals: dict, vdd: float) -> str:
    rec = flip = True
    for n in STORAGE[case.cell]:
        v = finals.get(n, math.nan)
        if math.isnan(v):
            return "error"
        orig = vdd * case.level(n)
        rec &= abs(v - orig) <= RAIL_TOL * vdd
        flip &= abs(v - (vdd - orig)) <= RAIL_TOL * vdd
    return "recovered" if rec else ("flipped" if flip else "stuck")


def simulate(jobs: list[tuple], net: dict, workdir: Path, parallel: int = 8) -> list[list[str]]:
    """jobs: [(corner, shape, [Case])]. Returns per job the class of each case."""
    decks = [deck(cs, corner, shape, net, workdir / f"{corner}_{shape}_{i}" / "strike.sp")
             for i, (corner, shape, cs) in enumerate(jobs)]
    outs = ngspice.run_many(decks, parallel)
    classes = []
    for (corner, shape, cs), out in zip(jobs, outs):
        res = ngspice.results(out)
        vdd = float(ngspice.CORNERS[corner]["vdd"])
        row = []
        for k, c in enumerate(cs):
            finals = {n: res.get(f"m{k}_{n.lower()}", math.nan) for n in STORAGE[c.cell]}
            row.append(classify(c, finals, vdd))
        classes.append(row)
    return classes


def matrix(cells: list[str], corners: list[str], shapes: list[str], net: dict, workdir: Path,
           charge: float = 50e-15, parallel: int = 8) -> list[dict]:
    jobs = []
    for corner in corners:
        for shape in shapes:
            cs = [Case(cell, p, v, charge) for cell in cells for p in patterns(cell) for v in (1, 0)]
            jobs.append((corner, shape, cs))
    rows = []
    for (corner, shape, cs), cls in zip(jobs, simulate(jobs, net, workdir, parallel)):
        for c, k in zip(cs, cls):
            rows.append(dict(cell=c.cell, pattern="+".join(c.nodes), value=c.value, corner=corner,
                             shape=shape, charge_fC=c.charge * 1e15, result=k))
    return rows


def qcrit(cells: list[str], corners: list[str], shape: str, net: dict, workdir: Path,
          lo: float = 0.5e-15, hi: float = 1e-12, rel: float = 0.01, ladder: int = 8,
          parallel: int = 8) -> list[dict]:
    """Critical charge per cell, single node, stored value: geometric ladder search in
    log(Q) (ladder points per round, all cases of a corner in one netlist per round) until
    hi/lo < 1 + rel. 'upset' = anything but recovered. Above `hi` it is reported '> bound'."""
    keys = [(corner, cell, n, v) for corner in corners for cell in cells
            for n in STORAGE[cell] for v in (1, 0)]
    bounds = {k: [lo, hi] for k in keys}
    survives_hi = {}
    rnd = 0
    # first round checks the upper bound itself
    while True:
        jobs, index = [], []
        for corner in corners:
            cs = []
            for k in keys:
                if k[0] != corner:
                    continue
                a, b = bounds[k]
                if k in survives_hi and survives_hi[k]:
                    continue
                if rnd == 0:
                    qs = [hi]
                elif b / a <= 1 + rel:
                    continue
                else:
                    qs = [a * (b / a) ** ((i + 1) / (ladder + 1)) for i in range(ladder)]
                for q in qs:
                    index.append((k, q, len(jobs), len(cs)))
                    cs.append(Case(k[1], (k[2],), k[3], q))
            if cs:
                jobs.append((corner, shape, cs))
        if not jobs:
            break
        cls = simulate(jobs, net, workdir / f"qcrit_r{rnd}", parallel)
        upset = {}
        for k, q, j, i in index:
            upset.setdefault(k, []).append((q, cls[j][i] != "recovered"))
        for k, lst in upset.items():
            if rnd == 0:
                survives_hi[k] = not lst[0][1]
                continue
            a, b = bounds[k]
            for q, up in sorted(lst):
                if up:
                    b = min(b, q)
                    break
                a = max(a, q)
            bounds[k] = [a, b]
        rnd += 1
    out = []
    for k in keys:
        a, b = bounds[k]
        out.append(dict(corner=k[0], cell=k[1], node=k[2], value=k[3],
                        qcrit_fC=math.inf if survives_hi.get(k) else 0.5 * (a + b) * 1e15,
                        bound_fC=hi * 1e15))
    return out
