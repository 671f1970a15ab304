"""Timing diagram of the macro from a simulated waveform: one write, then one read of the same word.

The device is bench_macro's: the schematic macro (xschem netlist of blocks/plaquad/xschem/plaquad.sch
with the bench wire load and DOUT loads), shared size-class models, the bench's 6 ns cycle
(CLK high 3 ns, inputs 1 ns before each rise), tt 1.8 V 27 C. The deck is bench_macro.deck()'s
with the input pins added to the saved vectors; bench_macro.measure() checks the write and the
read (an error stops the report: a diagram of a failing access would be wrong).

Outputs: reports/macro_timing.png (pins and the internal sequence: PCHB, WLEN, WL, SE, the bitline
pair, one cell's nodes, SA outputs, DOUT) and reports/macro_timing.csv (event times from each CLK
50 % rise), which plaquad/benches/datasheet.py puts into the datasheet.
"""
from __future__ import annotations

import csv
import math
import time
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.benches.wave import Wave, cross
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
PNG = ROOT / "reports" / "macro_timing.png"
CSV = ROOT / "reports" / "macro_timing.csv"
CORNER = "tt"
ROW, A4, DATA = 5, 1, 0x55          # address 0x15: A0, A2, A4 high; DIN0 = 1, DIN1 = 0
PINS = ["v(ce)", "v(we)"] + [f"v(a{i})" for i in range(5)] + [f"v(din{b})" for b in range(bm.NB)]


def ops() -> list[dict]:
    return [dict(op="w", row=ROW, a4=A4, data=DATA), dict(op="r", row=ROW, a4=A4)]


def build(lib: Path) -> tuple[Path, list[dict], dict]:
    o = ops()
    mem0 = bm.initial_memory(o)               # every cell of the word starts at the complement: the write flips all 8
    d = bm.BUILD.parent / "timing" / CORNER / "tb_timing.sp"
    bm.deck(CORNER, lib, d, o, mem0, save_cells=[bm.cell_of(ROW, A4, b) for b in range(bm.NB)],
            dout0=[1 - (DATA >> b & 1) for b in range(bm.NB)])
    txt = d.read_text().splitlines()
    k = next(i for i, l in enumerate(txt) if l.startswith("save "))
    txt[k] += " " + " ".join(PINS)           # the input pins too (bench_macro does not save them)
    d.write_text("\n".join(txt) + "\n")
    return d, o, mem0


def events(w: Wave, tcs: list[float], vdd: float, res: dict) -> list[tuple[int, str, float]]:
    t = w.t
    ev = []
    col = 2 * 0 + A4
    for i, tc in enumerate(tcs):
        te = tc + bm.T_CYC
        c = res["cycles"][i]
        kind = "write" if c["op"] == "w" else "read"
        x = lambda name, rising, lvl=vdd / 2, after=tc: cross(t, w(name), lvl, rising, after, te)
        ev.append((i + 1, f"{kind}: PCHB rise (precharge off)", x("v(xdut.pchb)", True)))
        ev.append((i + 1, f"{kind}: WLEN rise", x("v(xdut.wlen)", True)))
        ev.append((i + 1, f"{kind}: WL{ROW} rise", c["t_wl"]))
        if kind == "write":
            ev.append((i + 1, "write: last storage node of the word at 90 % of its new rail", c["t_wl"] + c["write_time"]))
        else:
            ev.append((i + 1, "read: SE rise", c["t_se"]))
            ev.append((i + 1, "read: last SA output valid", c["t_valid"]))
            ev.append((i + 1, "read: last DOUT pin at 50 % (CLK->DOUT)", tc + 25e-12 + c["clk_dout"]))
        ev.append((i + 1, f"{kind}: WL{ROW} fall", c["t_wl_off"]))
        ev.append((i + 1, f"{kind}: PCHB fall (precharge back)", x("v(xdut.pchb)", False, after=c["t_wl"])))
        if kind == "read":      # the line of the pair that the cell discharges (BLN when the bit is 1)
            line = f"BLN{col}" if DATA & 1 else f"BL{col}"
            ev.append((i + 1, f"read: {line} 10 % below VDD", x(f"v(xdut.{line.lower()})", False, 0.9 * vdd)))
    # times from the CLK 50 % rise (the bench's CLK edge is 50 ps long: 50 % at tc + 25 ps), in time order
    return sorted(((cy, name, tv - (tcs[cy - 1] + 25e-12)) for cy, name, tv in ev), key=lambda e: (e[0], e[2]))


def intervals(res: dict) -> list[tuple[str, float]]:
    """Figures of the run in the units their names give (ns, or mV for the swing)."""
    return [("write time: WL 50 % -> last storage node at 90 % of its new rail", res["write_time"] * 1e9),
            ("read access: WL 50 % -> last SA output valid", res["read_access"] * 1e9),
            ("CLK 50 % -> last DOUT pin at 50 % (15 fF)", res["clk_dout"] * 1e9),
            ("bitline differential at SE 50 % (mV)", res["bl_swing"] * 1e3)]


def _traces() -> list:
    col = A4
    return [("CLK", ["v(clk)"]), ("CE", ["v(ce)"]), ("WE", ["v(we)"]),
              (f"A0 (A = 0x{ROW | A4 << 4:02x})", ["v(a0)"]), ("A4", ["v(a4)"]),
              (f"DIN0 (DIN = 0x{DATA:02x})", ["v(din0)"]), ("PCHB", ["v(xdut.pchb)"]), ("WLEN", ["v(xdut.wlen)"]),
              (f"WL{ROW}", [f"v(xdut.wl{ROW})"]), ("SE", ["v(xdut.se)"]),
              (f"BL{col} / BLN{col}", [f"v(xdut.bl{col})", f"v(xdut.bln{col})"]),
              (f"cell r{ROW} c{col}: I1 / I2", [f"v({bm.cell_node(ROW, col, 'i1')})", f"v({bm.cell_node(ROW, col, 'i2')})"]),
              ("SAQ0 / SAQB0", ["v(xdut.saq0)", "v(xdut.saqb0)"]), ("DOUT0", ["v(dout0)"])]


WAVE_POINTS = 1000      # samples of the timing diagram kept in the report input


def wave_numbers(w: Wave, points: int = WAVE_POINTS) -> dict:
    """The traces the diagram draws, thinned: {"t": [...], "sig": {name: [...]}}."""
    import numpy as np
    k = np.linspace(0, len(w.t) - 1, min(points, len(w.t))).astype(int)
    return {"t": [float(f"{x:.5g}") for x in w.t[k]],
            "sig": {nm: [float(f"{x:.4g}") for x in np.asarray(w(nm))[k]] for _, names in _traces() for nm in names}}


def plot(wave: dict, tcs: list[float], vdd: float, res: dict, path: Path = PNG) -> None:
    """The timing diagram from wave_numbers() and the run's figures."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    traces = _traces()
    t = np.array(wave["t"]) * 1e9
    fig, ax = plt.subplots(figsize=(10, 7.2))
    n = len(traces)
    for k, (lab, names) in enumerate(traces):
        y0 = (n - 1 - k) * 1.25
        for j, nm in enumerate(names):
            ax.plot(t, y0 + np.array(wave["sig"][nm]) / vdd, lw=1.1, color=("tab:blue", "tab:orange")[j])
        ax.text(t[0] - 0.2, y0 + 0.4, lab, ha="right", va="center", fontsize=8)
    for tc in tcs:
        ax.axvline((tc + 25e-12) * 1e9, color="grey", ls=":", lw=0.8)
    lab_y = n * 1.25
    ax.text((tcs[0] + 0.1e-9) * 1e9, lab_y, "write 0x%02x" % DATA, fontsize=9)
    ax.text((tcs[1] + 0.1e-9) * 1e9, lab_y, "read", fontsize=9)
    txt = (f"measured on these waveforms: write time (WL 50 % -> last node at 90 %) {_f(res['write_time'], 1e9, '{:.3f}')} ns; "
           f"read access (WL 50 % -> last SA valid) {_f(res['read_access'], 1e9, '{:.3f}')} ns; "
           f"CLK -> DOUT {_f(res['clk_dout'], 1e9, '{:.3f}')} ns; bitline differential at SE {_f(res['bl_swing'], 1e3, '{:.0f}')} mV")
    ax.set_xlim(t[0], t[-1])
    ax.set_yticks([])
    ax.set_xlabel("time (ns)")
    ax.set_title("Plaquad write then read of word (row %d, A4 %d): ngspice, schematic macro + bench wire load, "
                 "tt 1.8 V 27 C, 6 ns cycle\n(traces scaled to VDD; dotted: CLK 50 %% rise)" % (ROW, A4), fontsize=9)
    fig.text(0.01, 0.01, txt, fontsize=7)
    fig.tight_layout(rect=(0.05, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def run(short: bool = False, jobs: int = 1) -> dict:
    """One run (the same in the short form: two cycles, about a minute)."""
    t0 = time.time()
    lib = bm.library(None)
    bm.GOOD_LIB = lib
    bm.seed_op(CORNER, lib)
    d, o, mem0 = build(lib)
    bm.simulate(d)                  # SimFailed: exit status, count limit, no `done`, short raw
    raw = d.parent / "tb_timing.raw"
    res = bm.measure(raw, CORNER, o, mem0)
    if not res["ok"]:
        raise RuntimeError(f"timing diagram run failed its own checks: {res['errors']}")
    vdd = float(ngspice.CORNERS[CORNER]["vdd"])
    w = Wave(raw)
    tcs = bm.clk_times(o)
    ev = events(w, tcs, vdd, res)
    if any(math.isnan(x) for _, _, x in ev):
        raise RuntimeError(f"an event was not found on the waveforms: {ev}")
    if not short:
        inp = dict(events=ev, tcs=tcs, vdd=vdd, wave=ri.optional("bench_timing traces", wave_numbers, w),
                   figures={k: res[k] for k in ("write_time", "read_access", "clk_dout", "bl_swing")})
        ri.save(REPORT_INPUT, "bench_timing", inp, "python -m plaquad.benches.bench_timing")
        write_reports(inp)
    return dict(events=ev, ok=res["ok"], read_access=res["read_access"], write_time=res["write_time"],
                clk_dout=res["clk_dout"], wall=time.time() - t0)


REPORT_INPUT = "timing_report"


def _f(x, scale: float, spec: str) -> str:
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else spec.format(x * scale)


def write_csv(ev: list, res: dict, path: Path = CSV) -> Path:
    """reports/macro_timing.csv: event times from each CLK rise, then the intervals (datasheet.py reads it)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["cycle", "event", "t_ns", "note"])     # t_ns: from the cycle's CLK rise; cycle '-': an interval
        wr.writerow(["", "_conditions", "",
                     f"tt 1.8 V 27 C, {bm.T_CYC * 1e9:g} ns cycle, schematic macro + bench wire load, "
                     f"word (row {ROW}, A4 {A4}) = 0x{DATA:02x}, inputs {bm.T_SETUP * 1e9:g} ns before the CLK rise"])
        for cy, name, tv in ev:
            wr.writerow([cy, name, _f(tv, 1e9, "{:.4f}"), ""])
        for name, tv in intervals(res):
            wr.writerow(["-", name, _f(tv, 1, "{:.4f}"), "interval"])
    return path


def write_reports(inp: dict, out: Path = ROOT / "reports") -> list[Path]:
    """macro_timing.png and macro_timing.csv from the saved results (report_input.json)."""
    out.mkdir(parents=True, exist_ok=True)
    written = [write_csv(inp["events"], inp["figures"], out / CSV.name)]
    if inp.get("wave"):                 # left out of the input when the raw file could not be read
        plot(inp["wave"], inp["tcs"], inp["vdd"], inp["figures"], out / PNG.name)
        written.append(out / PNG.name)
    return written


if __name__ == "__main__":
    import argparse
    import sys
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_timing", write_reports))
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    a = ap.parse_args()
    r = run(a.short)
    for cy, name, tv in r["events"]:
        print(f"cycle {cy}: {name}: {tv * 1e9:.3f} ns")
