"""Static margins of QCCM12T: read static noise margin (tb_rsnm) and write margin (tb_wmargin),
tt/ss/ff, 40 fixed-seed local-mismatch Monte Carlo runs each (issue 9 item 6).

Definitions (limits: docs/hand_analysis.md, section 'Cell static margins'):
* Read SNM (Seevinck's noise-source definition, generalised to a four-node cell): in the read
  condition (WL = VDD, BL = BLN = VDD held), a DC noise voltage Vn is put in series with EVERY
  gate input that a storage node drives, with the sign that pushes the cell away from its
  stored state (a gate driven by a node at 1 sees V(node) - Vn, by a node at 0 sees V(node) + Vn).
  Vn is swept up from 0 (DC, the previous point seeds the next, so the stored branch is followed
  until it vanishes); the SNM is the Vn at which I1 and I2 cross. For a 6T cell the same two
  adverse series sources give the side of the largest square in the butterfly (Seevinck 1987),
  which is why this is the butterfly's figure for a cell whose loop is not two inverters.
  Both stored values are run; a cell's SNM is the smaller of the two.
* Write margin (bitline sweep): WL = VDD, the other bitline held at VDD, the bitline on the
  node to be pulled low swept down from VDD; the margin is the bitline voltage at which the cell
  flips (I1 = I2). The higher it is, the easier the write. Both data directions; the smaller.
The noise sources are controlled sources of the bench, added to a bench copy of the drawn
cell's netlist (gates re-wired through them); the devices and sizes are the cell's own.
Figures per corner: mean - 3 sigma over the 40 seeds (and min, mean, sigma in the report).
"""
from __future__ import annotations

import sys
import argparse
import math
import re
import statistics
import time
from pathlib import Path

from plaquad.flow import ngspice
from plaquad.defs.cell_defs import STORAGE
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "margins"
RESULTS = BUILD_ROOT / "results" / "cell_margins.csv"
CORNERS = ["tt", "ss", "ff"]
NMC = 40
STEP = 0.005            # V, DC sweep step: the flip lies between two points, the crossing is
                        # interpolated, so a figure is within one step (5 mV; 1 mV in the 6T check)
CELL = "qccm12t"
BENCH = {"read_snm": "qccm12t/tb_rsnm", "write_margin": "qccm12t/tb_wmargin"}


def _join(text: str) -> list[str]:
    return re.sub(r"\n\+", " ", text).splitlines()


def dut(net: Path, cell: str = CELL, scale: dict | None = None) -> str:
    """The cell's .subckt as netlisted from the drawing; `scale` {device: factor} multiplies a
    device's W, {device: {"L": factor}} its length (the single-device sensitivity study)."""
    out = []
    for ln in _join(net.read_text()):
        t = ln.split()
        if scale and t and t[0][1:] in scale:
            f = scale[t[0][1:]]
            for par, k in (f.items() if isinstance(f, dict) else [("W", f)]):
                ln = re.sub(rf"\b{par}=([0-9.eE+-]+)", lambda m: f"{par}={float(m.group(1)) * k:.4g}", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


def noisy(subckt: str, cell: str, value: int) -> str:
    """Bench copy of the cell with a series noise source on every gate driven by a storage node
    (port VN carries the noise voltage), signs adverse to the stored `value`."""
    st = STORAGE[cell]
    body, extra = [], []
    for ln in subckt.splitlines():
        t = ln.split()
        if t and t[0].lower() == ".subckt":
            ln = ln + " VN"
            t[1] = t[1] + "_nm"
            ln = " ".join(t + ["VN"])
        elif t and t[0].upper().startswith("X") and len(t) > 5 and t[2].split(".")[0] in st:
            # an extracted netlist names the gate end of a node's wire I1.t3: same node class
            node, g = t[2], f"g_{t[0][1:]}"
            high = (value if st[node.split(".")[0]] else 1 - value) == 1
            extra.append(f"E{t[0][1:]} {g} {node} VN 0 {-1 if high else 1}")
            t[2] = g
            ln = " ".join(t)
        elif t and t[0].lower() == ".ends":
            body += extra
        body.append(ln)
    return "\n".join(body) + "\n"


def _levels(cell: str, value: int, vdd: float) -> str:
    return " ".join(f"v(x1.{n.lower()})={vdd if (value if c else 1 - value) else 0}"
                    for n, c in STORAGE[cell].items())


def pair(cell: str) -> tuple[str, str]:
    """The first Q-class and the first QN-class storage node (I1, I2 for QCCM12T): the cell has
    flipped when these two cross."""
    st = STORAGE[cell]
    return (next(n for n, c in st.items() if c).lower(), next(n for n, c in st.items() if not c).lower())


def deck(kind: str, corner: str, value: int, nmc: int, dut_text: str, path: Path,
         cell: str = CELL, step: float = STEP) -> Path:
    c = ngspice.CORNERS[corner]
    vdd = float(c["vdd"])
    path.parent.mkdir(parents=True, exist_ok=True)
    (path.parent / "dut.spice").write_text(noisy(dut_text, cell, value) if kind == "rsnm" else dut_text)
    lines = [f"* {cell}/tb_{kind} {corner} value={value}", ngspice.model_lib(f"{c['model']}_mm"),
             ".include dut.spice", f".temp {c['temp']}",
             f"Vdd vdd 0 {vdd}", f"Vwl wl 0 {vdd}"]
    if kind == "rsnm":
        lines += [f"Vbl bl 0 {vdd}", f"Vbln bln 0 {vdd}", "Vn vn 0 0",
                  f"x1 wl bl bln vdd 0 vn {cell}_nm"]
        # no static noise margin exceeds VDD/2 (the noise would cross the trip point by itself)
        sweep = f"dc Vn 0 {vdd / 2} {step}"
    else:
        # value 1 stored (I1 = 1): write a 0 by pulling BL; value 0: write a 1 by pulling BLN
        pulled = "bl" if value == 1 else "bln"
        held = "bln" if value == 1 else "bl"
        lines += [f"Vpull {pulled} 0 {vdd}", f"Vheld {held} 0 {vdd}", f"x1 wl bl bln vdd 0 {cell}"]
        sweep = f"dc Vpull {vdd} 0 -{step}"
    q, qn = pair(cell)
    lines += [f".nodeset {_levels(cell, value, vdd)}", ".control", "let k = 1",
              f"dowhile k <= {nmc}", "  setseed $&k", "  mc_source", f"  {sweep}",
              "  let m = -1",
              # the sweep value at the flip (I1 = I2); m stays -1 if the cell never flips
              f"  meas dc m when v(x1.{q})=v(x1.{qn}) cross=1",
              f"  let s0 = v(x1.{q})[0] - v(x1.{qn})[0]",
              "  echo RESULT m_$&k $&m", "  echo RESULT s0_$&k $&s0",
              "  let k = k + 1", "end", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_corner(kind: str, corner: str, nmc: int, dut_text: str, work: Path, jobs: int = 2,
               cell: str = CELL) -> dict:
    """Both stored values; per seed the smaller margin. Returns stats and the per-seed list."""
    decks = [deck(kind, corner, v, nmc, dut_text, work / f"{kind}_{corner}_v{v}" / "tb.sp", cell)
             for v in (1, 0)]
    outs = ngspice.run_many(decks, jobs)
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    per_seed, bad = [], []
    for k in range(1, nmc + 1):
        ms = []
        for v, out in zip((1, 0), outs):
            r = ngspice.results(out)
            m, s0 = r.get(f"m_{k}", math.nan), r.get(f"s0_{k}", math.nan)
            want = 1 if v == 1 else -1          # sign of V(I1) - V(I2) in the stored state
            if math.isnan(m) or math.isnan(s0) or s0 * want < 0.5 * vdd:
                bad.append((k, v, m, s0))       # no result, or the sweep did not start stored
                ms.append(math.nan)
            elif m < 0:
                # never flipped over the whole sweep: read SNM >= VDD/2 (bounded); write fails
                ms.append(vdd / 2 if kind == "rsnm" else 0.0)
            else:
                ms.append(m)
        per_seed.append(min(ms) if not any(math.isnan(x) for x in ms) else math.nan)
    ok = [x for x in per_seed if not math.isnan(x)]
    st = {"n": len(ok), "bad": bad, "seeds": per_seed}
    if len(ok) == nmc and nmc > 1:
        mu, sd = statistics.mean(ok), statistics.stdev(ok)
        st |= {"mean": mu, "sigma": sd, "min": min(ok), "m3s": mu - 3 * sd}
    return st


def measure(corners=CORNERS, nmc: int = NMC, scale: dict | None = None, tag: str = "sch",
            jobs: int = 2, net: Path | None = None) -> dict:
    net = net or cell_netlist(CELL)
    text = dut(net, CELL, scale)
    work = BUILD / tag
    out = {}
    for kind in ("rsnm", "wmargin"):
        for c in corners:
            t0 = time.time()
            out[(kind, c)] = run_corner(kind, c, nmc, text, work, jobs) | {"wall_s": time.time() - t0}
    return out


def rows(res: dict, view: str = "") -> list[tuple]:
    """Result rows; view '@pex' for the extracted cell (the sign-off view of the rows)."""
    r = []
    for (kind, c), st in res.items():
        rid = "read_snm" if kind == "rsnm" else "write_margin"
        v = st["m3s"] * 1e3 if "m3s" in st else math.nan
        r.append((rid, c, round(v, 1) if not math.isnan(v) else v, BENCH[rid] + view, st["n"]))
    return r


def report(res: dict, bfly: dict | None = None, sens: dict | None = None,
           res_x: dict | None = None, path: Path = ROOT / "reports" / "cell_margins.md") -> None:
    lines = ["# QCCM12T static margins (40 fixed-seed local-mismatch MC runs per corner)", "",
             "Written by `python -m plaquad.benches.bench_margin`. Definitions: plaquad/benches/bench_margin.py and",
             "docs/hand_analysis.md 'Cell static margins' (limits). Read SNM: adverse DC noise in series with all",
             "eight storage-driven gates, WL = BL = BLN = VDD. Write margin: bitline voltage at which",
             "the cell flips in a DC bitline sweep with WL = VDD. Per seed the smaller of both stored",
             "values. Figures in mV.", "",
             "The rows are signed off on the extracted cell (Magic R+C; in DC only the R matters);",
             "the schematic figures are supporting.", "",
             "| view | figure | corner | mean | sigma | min | mean-3sigma | runs | wall (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for view, rr in (("extracted", res_x or {}), ("schematic", res)):
        for (kind, c), st in rr.items():
            f = lambda k: ri.fmt(st[k] * 1e3, "{:.1f}") if k in st else "-"
            lines.append(f"| {view} | {'read SNM' if kind == 'rsnm' else 'write margin'} | {c} | {f('mean')} | "
                         f"{f('sigma')} | {f('min')} | {f('m3s')} | {st.get('n', '-')} | {ri.fmt(st.get('wall_s'), '{:.1f}')} |")
    if bfly:
        lines += ["", f"Definition check on the 6T peer (tt, nominal): noise-source SNM "
                  f"{ri.fmt(bfly['noise_source'] * 1e3, '{:.1f}')} mV, largest butterfly square "
                  f"{ri.fmt(bfly['butterfly'] * 1e3, '{:.1f}')} mV."]
    if sens:
        lines += ["", "## Which single mis-sized device each margin sees (tt, nominal, no mismatch)", "",
                  "Each device of the cell in turn drawn 3x wider; smaller of both stored values / directions.", "",
                  "| device 3x wider | read SNM (mV) | write margin (mV) |", "|---|---|---|"]
        for d, v in sens.items():
            lines.append(f"| {d} | {ri.fmt(v['rsnm'] * 1e3, '{:.1f}')} | {ri.fmt(v['wmargin'] * 1e3, '{:.1f}')} |")
    path.write_text(ri.no_nan("\n".join(lines) + "\n"))


def plot(res: dict, path: Path = ROOT / "reports" / "cell_margins.png") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3))
    for ax, kind, title in zip(axs, ("rsnm", "wmargin"), ("read SNM", "write margin")):
        for c in CORNERS:
            st = res.get((kind, c))
            if st:
                ax.hist([x * 1e3 for x in st.get("seeds", []) if not math.isnan(x)], bins=12, alpha=0.5, label=c)
        ax.set_title(f"QCCM12T {title} (extracted), 40 seeds"); ax.set_xlabel("mV"); ax.legend()
    fig.tight_layout(); fig.savefig(path, dpi=90)
    plt.close(fig)


def measure_one(kind: str, corner: str, nmc: int, tag: str, jobs: int = 2, net: Path | None = None) -> dict:
    """One figure ('rsnm' or 'wmargin') at one corner, nmc seeds, on the cell as drawn."""
    net = net or cell_netlist(CELL)
    t0 = time.time()
    return run_corner(kind, corner, nmc, dut(net, CELL), BUILD / tag, jobs) | {"wall_s": time.time() - t0}


def butterfly_6t(corner: str = "tt", work: Path = BUILD / "butterfly") -> dict:
    """Cross-check of the SNM definition on the 6T peer at the nominal corner (no mismatch):
    the noise-source bench against the largest square of the butterfly drawn from the half
    cell's read transfer curve (inverter PU1/PD1 loaded by PG1 to BL = VDD, WL = VDD)."""
    import numpy as np
    net = cell_netlist("sram6t")
    c = ngspice.CORNERS[corner]
    vdd = float(c["vdd"])
    ns = []
    for v in (1, 0):
        p = deck("rsnm", corner, v, 1, dut(net, "sram6t"), work / f"ns_v{v}" / "tb.sp", cell="sram6t", step=0.001)
        p.write_text(p.read_text().replace(f"{c['model']}_mm", c["model"])
                     .replace("  setseed $&k\n  mc_source\n", ""))
        ns.append(ngspice.results(ngspice.run(p)).get("m_1", math.nan))
    # the half cell's three devices with every parameter of the drawn cell (sizes, nrd/nrs ...)
    conn = {"XPU1": "q in vdd vdd", "XPD1": "q in 0 0", "XPG1": "vdd vdd q 0"}
    half = []
    for ln in _join(net.read_text()):
        t = ln.split()
        if t and t[0] in conn:
            half.append(" ".join([t[0]] + conn[t[0]].split() + t[5:]))
    d = work / "vtc" / "vtc.sp"
    d.parent.mkdir(parents=True, exist_ok=True)
    d.write_text("\n".join([
        "* sram6t half-cell read transfer curve", ngspice.model_lib(c["model"]), f".temp {c['temp']}",
        f"Vdd vdd 0 {vdd}", "Vin in 0 0",
        *half,
        ".control", f"dc Vin 0 {vdd} 0.0005", "wrdata vtc.txt v(q)", ".endc", ".end"]) + "\n")
    ngspice.run(d)
    a = np.loadtxt(d.parent / "vtc.txt")
    x, y = a[:, 0], a[:, 1]
    # the curve (x, f(x)) and its mirror (f(x), x) in axes turned by 45 degrees: the largest
    # square's diagonal is the largest gap between the two along v at equal u (Seevinck)
    u1, v1 = (x - y) / math.sqrt(2), (x + y) / math.sqrt(2)
    u2, v2 = -u1, v1
    o1, o2 = np.argsort(u1), np.argsort(u2)
    uu = np.linspace(max(u1.min(), u2.min()), min(u1.max(), u2.max()), 20000)
    gap = np.interp(uu, u1[o1], v1[o1]) - np.interp(uu, u2[o2], v2[o2])
    lobes = [abs(gap[uu < 0]).max(), abs(gap[uu > 0]).max()]
    return {"noise_source": min(ns), "butterfly": min(lobes) / math.sqrt(2)}


def nominal(kind: str, corner: str, scale: dict | None, work: Path, jobs: int = 2,
            net: Path | None = None) -> float:
    """One run without mismatch (the corner's own section): the margin of the nominal cell."""
    net = net or cell_netlist(CELL)
    c = ngspice.CORNERS[corner]
    decks = []
    for v in (1, 0):
        p = deck(kind, corner, v, 1, dut(net, CELL, scale), work / f"{kind}_v{v}" / "tb.sp")
        p.write_text(p.read_text().replace(f"{c['model']}_mm", c["model"])
                     .replace("  setseed $&k\n  mc_source\n", ""))
        decks.append(p)
    ms = [ngspice.results(o).get("m_1", math.nan) for o in ngspice.run_many(decks, jobs)]
    ms = [(float(c["vdd"]) / 2 if kind == "rsnm" else 0.0) if m < 0 else m for m in ms]
    return min(ms)


def sensitivity(corner: str = "tt", factor: float = 3.0, jobs: int = 2) -> dict:
    """Nominal read SNM and write margin with each device of the cell in turn `factor` x wider:
    which single mis-sized device each margin can see."""
    from plaquad.defs.cell_defs import CELLS
    out = {"none": {k: nominal(k, corner, None, BUILD / "sens" / "none", jobs) for k in ("rsnm", "wmargin")}}
    for f in CELLS[CELL]().fets:
        out[f.name] = {k: nominal(k, corner, {f.name: factor}, BUILD / "sens" / f.name, jobs)
                       for k in ("rsnm", "wmargin")}
    return out


def run(short: bool = False, jobs: int = 2) -> None:
    """Campaign entry: full form 40 seeds at tt/ss/ff; short form 10 seeds at tt (never a
    sign-off figure: the rows need 40 runs)."""
    from plaquad.flow.layout_flow import pex_netlist
    corners, nmc = (["tt"], 10) if short else (CORNERS, NMC)
    res = measure(corners, nmc, jobs=jobs)
    res_x = measure(corners, nmc, tag="pex", jobs=jobs, net=pex_netlist(CELL))
    ngspice.write_results(RESULTS, rows(res) + rows(res_x, "@pex"))
    if not short:
        inp = dict(res=res, bfly=butterfly_6t(), sens=sensitivity(jobs=jobs), res_x=res_x)
        ri.save(REPORT_INPUT, "bench_margin", inp, "python -m plaquad.benches.bench_margin")
        write_reports(inp)


REPORT_INPUT = "margins"


def write_reports(inp: dict, out: Path = ROOT / "reports") -> list[Path]:
    """reports/cell_margins.md and .png from the saved results (report_input.json)."""
    out.mkdir(parents=True, exist_ok=True)
    report(inp["res"], inp.get("bfly"), inp.get("sens"), inp.get("res_x"), path=out / "cell_margins.md")
    plot(inp.get("res_x") or inp["res"], out / "cell_margins.png")
    return [out / "cell_margins.md", out / "cell_margins.png"]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:              # rewrite the reports from the saved results
        return ri.cli(argv[1:], REPORT_INPUT, "bench_margin", write_reports)
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--short", action="store_true")
    ap.add_argument("cmd", nargs="?", default="run", choices=["run"])
    a = ap.parse_args(argv)
    t0 = time.time()
    run(a.short, a.jobs)
    print(f"bench_margin wall time {time.time() - t0:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
