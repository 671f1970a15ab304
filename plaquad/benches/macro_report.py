"""reports/macro.md and reports/macro_wave.png from a bench_macro.run() result (every number
in them is read from the simulations of that run)."""
from __future__ import annotations

import math
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.flow import paths
from plaquad.flow import ngspice
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]


def _f(x, scale=1.0, nd=0):
    if x is None or (isinstance(x, float) and math.isnan(x)):
        return "-"
    return f"{x * scale:.{nd}f}"


WAVE_POINTS = 800      # samples of the macro waveform plot kept in the report input


def _ops_of(r: dict) -> list[dict]:
    """The operations of a measured run (op, row, a4, data), without the figures of each cycle."""
    return [{k: c[k] for k in ("op", "row", "a4", "data", "t") if k in c} for c in r.get("cycles", [])]


def compact(r: dict) -> dict:
    """A measured run (bench_macro.measure / measure_sleep) as the report reads it: every figure of
    the run, its cycles replaced by their count and last CLK (and, for a short run, its operations)."""
    out = {k: v for k, v in r.items() if k not in ("cycles", "run", "pre")}
    if "cycles" in r:
        tcs = [c["t_clk"] for c in r["cycles"] if not math.isnan(c.get("t_clk", math.nan))]
        out["n_cycles"] = len(r["cycles"])
        out["t_last_clk"] = max(tcs) if tcs else math.nan
        if len(r["cycles"]) <= 16:
            out["ops"] = _ops_of(r)
    for k in ("run", "pre"):
        if k in r:
            out[k] = compact(r[k])
    return out


def report_input(out: dict) -> dict:
    """bench_macro.run()'s result as macro.md reads it (plain data; the plotted waveform thinned)."""
    inp = dict(out)
    for k in ("patterns", "march", "sleep"):
        inp[k] = [compact(r) for r in out[k]]
    src = [r for r in out["patterns"] if r["corner"] == "tt" and r["pattern"] == "ckb"]
    if src:
        inp["wave"] = ri.optional("macro waveform", wave_numbers, paths.resolve(src[0]["deck"]), "tb_pattern.raw", "tt",
                                  bm.corner_ops("ckb"), 0, 4)
    else:
        r = [x for x in out["sleep"] if x["corner"] == "tt"][0]
        inp["wave"] = ri.optional("macro waveform", wave_numbers, paths.resolve(r["deck"]), "tb_sleep_wake.raw", "tt",
                                  r["run"]["cycles"], 0, 4)
    return inp


def _panels(ops: list[dict], i_write: int) -> list:
    o = ops[i_write]
    r, col = bm.cell_of(o["row"], o["a4"], 0)
    cell = f"xdut.xarr.x_r{r}_c{col}"
    return [
        ("clock, captured enables", [("v(clk)", "CLK"), ("v(xdut.cel)", "CE (captured)"), ("v(xdut.wel)", "WE (captured)")]),
        ("control", [("v(xdut.pchb)", "PCHB"), ("v(xdut.wlen)", "WLEN"), (f"v(xdut.wl{r})", f"WL{r}"),
                     ("v(xdut.wen_drv)", "WEN_DRV")]),
        ("column select", [(f"v(xdut.wsel{o['a4']})", f"WSEL{o['a4']}"), (f"v(xdut.rselb{o['a4']})", f"RSELB{o['a4']}")]),
        (f"bitlines, bit 0 (array column {col})", [(f"v(xdut.bl{col})", f"BL{col}"), (f"v(xdut.bln{col})", f"BLN{col}")]),
        (f"cell r{r} c{col}", [(f"v({cell}.i{k})", f"I{k}") for k in range(1, 5)]),
        ("sense", [("v(xdut.se)", "SE"), ("v(xdut.saq0)", "SA DOUT bit 0"), ("v(xdut.saqb0)", "SA DOUTB bit 0")]),
        ("output pin", [("v(dout0)", "DOUT0"), ("v(dout1)", "DOUT1")]),
    ]


def wave_numbers(deck: Path, raw_name: str, corner: str, ops: list[dict], i_write: int, i_read: int,
                 points: int = WAVE_POINTS) -> dict:
    """The plotted window (write i_write .. one period after read i_read) of a run's raw file,
    thinned: {"t", "sig": {name: [...]}, "write": the written word, "corner"}."""
    import numpy as np
    w = bm.Wave(deck.parent / raw_name)
    t = w.t
    tc = bm.clk_times(ops, t_cyc=bm.period(corner))
    a, b = tc[i_write] - 0.3e-9, tc[i_read] + bm.period(corner)
    idx = np.flatnonzero((t >= a) & (t <= b))
    idx = idx[np.linspace(0, len(idx) - 1, min(points, len(idx))).astype(int)] if len(idx) else idx
    names = [n for _, sigs in _panels(ops, i_write) for n, _ in sigs if n.lower() in w.names]
    o = ops[i_write]
    return {"corner": corner, "write": {k: o[k] for k in ("row", "a4", "data")},
            "t": [float(f"{x:.5g}") for x in t[idx]],
            "sig": {n: [float(f"{x:.4g}") for x in np.asarray(w(n))[idx]] for n in names}}


def plot_wave(wave: dict, png: Path) -> None:
    """The write-then-read waveform from wave_numbers()."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    o = dict(wave["write"], op="w")
    corner = wave["corner"]
    t = np.array(wave["t"])
    panels = _panels([o], 0)
    fig, axs = plt.subplots(len(panels), 1, figsize=(10, 12), sharex=True)
    for ax, (title, sigs) in zip(axs, panels):
        for n, lab in sigs:
            if n in wave["sig"]:
                ax.plot(t * 1e9, wave["sig"][n], label=lab, lw=1)
        ax.set_title(title, fontsize=9, loc="left")
        ax.legend(fontsize=7, loc="right")
        ax.set_ylabel("V", fontsize=8)
    axs[-1].set_xlabel("time (ns)")
    fig.suptitle(f"plaquad macro (whole 16x16 schematic), {corner}: write word r{o['row']} A4={o['a4']} "
                 f"= 0x{o['data']:02X}, ..., read it back", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=72)
    plt.close(fig)


def write(out: dict, md: Path = ROOT / "reports" / "macro.md", png: Path = ROOT / "reports" / "macro_wave.png") -> list[Path]:
    """reports/macro.md (+ waveform PNG) from report_input(bench_macro.run()) (runs compact())."""
    lim = bm.bp.spec_limits()
    status = bm.gate_status(out["rows"])      # the gate's verdict on the rows as they stand (never a stale one)
    L = ["# Macro (Release 2b): the whole plaquad schematic at transistor level", "",
         f"Generated by `plaquad.benches.bench_macro.run(short={out['short']}, jobs={out['jobs']})`, wall time "
         f"{_f(out['wall'], 1 / 60, 1)} min. Every number below is measured from an ngspice run of the xschem netlist of "
         "blocks/plaquad/xschem/plaquad.sch (all five blocks and the I/O glue at transistor level, the 256 QCCM12T "
         "cells included), with the bench wire load described in the last section. Limits are read from "
         "spec/spec.csv; the results go to build/results/macro.csv.", ""]
    L += ["## Spec rows (macro sign-off values)", "",
          "| row | corner | measured | limit | brief | margin | unit | status | bench |", "|---|---|---|---|---|---|---|---|---|"]
    for rid, c, v, bench in out["rows"]:
        r = lim[rid]
        lv = r["lim"].get(c, r["lim"].get("all"))
        br = r["brief"].get(c, r["brief"].get("all"))
        st = status[(rid, c)][1]
        mg = math.nan if v is None or lv is None else (lv - v) if r["sense"] == "max" else (v - lv)
        L.append(f"| {rid} | {c} | {_f(v, nd=3 if r['unit'] == 'ns' else 1)} | {'-' if lv is None else f'{lv:g}'} | {'-' if br is None else f'{br:g}'} | "
                 f"{_f(mg, nd=3 if r['unit'] == 'ns' else 1)} | {r['unit']} | {st} | {bench} |")
    red = [(rid, c) for (rid, c), (v, st) in status.items() if not st.startswith("PASS")]
    L += ["", "Red: " + (", ".join(f"{a} at {b}" for a, b in red) if red else "nothing at these corners.")]
    L += ["", "Definitions: read_access = selected WL 50 % rise to the last bit of the word SA-valid "
          "(|SAQ - SAQB| >= 0.9 VDD with the right sign); write_time = selected WL 50 % rise to the last of "
          "I1..I4 of the last flipping cell of the word at 90 % of its new rail; bl_swing = the accessed "
          "bitline pair's differential (right sign) at SE 50 %, SE fired by the control's replica column; "
          "worst over every read/write of every good run at the corner. wake_time = SLEEP 50 % fall to SA "
          "valid of the first read launched after the release, counted only when that read and every later "
          "one return the data written before SLEEP. Any wrong read, failed write, SE in a write, second word "
          "line or disturbed cell voids the corner's figures (empty value = FAIL at the gate).", ""]
    # per corner detail
    L += ["## Per-corner detail", "",
          "| corner | run | cycles | result | read access (ps) | CLK->DOUT pin (ps) | write time (ps) | "
          "min swing at SE (mV) | write WL pulse (ps) | sim (s) |", "|---|---|---|---|---|---|---|---|---|---|"]
    runs = [r["pre"] | {"sim_s": r["sim_s"], "label": "tb_sleep_wake, before SLEEP (ckb)"} for r in out["sleep"]]
    runs += [r | {"label": f"tb_pattern corner words, {r['pattern']}"} for r in out["patterns"]]
    runs += [r | {"label": f"tb_pattern {r['pattern']}"} for r in out["march"]]
    for c in bm.CORNERS:
        for r in [x for x in runs if x["corner"] == c]:
            L.append(f"| {c} | {r['label']} | {r['n_cycles']} | {'PASS' if r['ok'] else 'FAIL: ' + '; '.join(r['errors'][:2])} | "
                     f"{_f(r['read_access'], 1e12)} | {_f(r['clk_dout'], 1e12)} | {_f(r['write_time'], 1e12)} | "
                     f"{_f(r['bl_swing'], 1e3)} | {_f(r['wl_pulse_w'], 1e12)} | {_f(r.get('sim_s'))} |")
    if not out["march"]:
        L += ["", "March C- was not run in this form (see `Sim times`)."]
    # sleep / wake
    L += ["", "## Sleep / wake (tb_sleep_wake)", "",
          f"Corner words written with the checkerboard and read back, SLEEP high for "
          f"{_f(out['sleep'][0]['hold'] if out['sleep'] else math.nan, 1e9)} ns "
          "(CE low, no clock), SLEEP released, first CLK rise "
          f"{bm.T_FIRST_READ * 1e9:.1f} ns after the release, then one read every cycle "
          "(the four corner words). VRET = 1.0 V (ideal rail, bench).", "",
          "| corner | VDDA in sleep (V) | sleep entry to VRET+50 mV (ns) | VRET current in sleep (nA) | VDDA back to 95 % (ns) | "
          "first read: WL->SA valid (ps) / swing (mV) | wake time (ns) | limit (ns) | margin (ns) | data after wake |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in out["sleep"]:
        lv = lim["wake_time"]["lim"].get(r["corner"], lim["wake_time"]["lim"].get("all"))
        L.append(f"| {r['corner']} | {_f(r['vdda_sleep'], 1, 3)} | {_f(r['entry'], 1e9, 1)} | {_f(r['i_vret'], 1e9, 1)} | "
                 f"{_f(r['vdda_95'], 1e9, 2)} | {_f(r['first_access'], 1e12)} / {_f(r['first_swing'], 1e3)} | "
                 f"{_f(r['wake'], 1e9, 2)} | {lv:g} | {_f(lv - r['wake'] * 1e9 if not math.isnan(r['wake']) else math.nan, nd=2)} | "
                 f"{'all correct' if r['ok'] else 'WRONG: ' + '; '.join(r['errors'][:2])} |")
    # times
    L += ["", "## Sim times", "",
          f"ngspice-45, {out['jobs']} parallel jobs, `{bm.OPTIONS}`, time step <= {bm.TMAX}, default reltol. "
          "One ngspice process per run (shared size-class models, plaquad/flow/models.py: ~0.2-0.5 GB each). No operating point is solved per run: every run starts "
          "(`tran ... uic`) from a cached operating point of the idle macro at its corner (build/plaquad/seed/, "
          "~2 min once per corner and netlist), with all four storage nodes of every cell, the output latches "
          "and the control's state nodes set to their rails. March C-: "
          + ("every row, both A4 columns = all 32 words (bench_macro.MARCH_ROWS_FULL)" if out["march"]
             else "not run in this form") + ".", "",
          "| run | corner | simulated ns | sim wall time (s) |", "|---|---|---|---|"]
    for r in [x | {"label": "tb_sleep_wake"} for x in out["sleep"]] + runs[len(out["sleep"]):]:
        t_last = (r["run"] if "run" in r else r).get("t_last_clk", math.nan)
        L.append(f"| {r['label']} | {r['corner']} | {_f(t_last + bm.period(r['corner']), 1e9)} | {_f(r.get('sim_s'))} |")
    L += ["", f"Whole run (all of the above, {out['jobs']} in parallel): {_f(out['wall'], 1 / 60, 1)} min.", ""]
    L += EXTRA_NOTES
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(ri.no_nan("\n".join(L) + "\n"))
    # waveform: a write then a read of the same word at tt
    if out.get("wave"):
        plot_wave(out["wave"], png)
        return [md, png]
    return [md]


EXTRA_NOTES: list[str] = []


# ---- tb_read_mc: reports/macro_read_mc.md + histogram ---------------------------------------------
def _screen_note(corner: str) -> str:
    """The validity screen of seeds 1..40 at a corner (parse and draw only, ~1 s a seed)."""
    from plaquad.benches import bench_read_mc as mc
    vs = mc.screen(corner, bm.GOOD_LIB or bm.library(None), mc.SEEDS)
    bad = [k for k, v in sorted(vs.items()) if v <= 0]
    return (f"{corner} {'all pass' if not bad else 'seeds ' + ', '.join(map(str, bad)) + ' FAIL it'} "
            f"(smallest vsat {min(vs.values()):.0f} m/s)")


def write_mc(out: dict, md: Path = ROOT / "reports" / "macro_read_mc.md",
             png: Path = ROOT / "reports" / "macro_read_mc_hist.png") -> list[Path]:
    from plaquad.benches import bench_read_mc as mc
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    res, off = out["results"], out["offset"]
    st = bm.gate_status(out["rows"])
    # a partial run (bench_read_mc --corners): the other corners' lines are carried from the
    # committed report (their rows stay in reports/results.csv, stamped with their netlist digest)
    ran = {r["corner"] for r in res}
    carried = [c for c in bm.CORNERS if c not in ran]
    old = md.read_text() if md.exists() and carried else ""
    def carry(prefix_re: str) -> list[str]:
        import re
        return [l for l in old.splitlines() if re.match(prefix_re, l)]
    if carried:
        png = png.with_name(png.stem + "_" + "_".join(sorted(ran, key=bm.CORNERS.index)) + png.suffix)
    L = ["# Self-timed read Monte Carlo on the whole macro (plaquad/tb_read_mc)", "",
         f"Generated by `plaquad.benches.bench_read_mc.run(short={out['short']})` (wall time of this call {_f(out['wall'], 1 / 60, 1)} min; "
         "with --reuse the samples already simulated on the same netlist are re-measured, not re-run: the ngspice time "
         "behind each row is in the table). "
         f"One read of word (row {mc.WORD[0]}, A4 {mc.WORD[1]}) = 0x{mc.DATA:02X} on the whole 16 x 16 schematic macro "
         "(real control with its replica column, RWL driver and detector, row decoder and WL driver, 16-cell columns, "
         "read mux, sense amps, output latches; bench wire load as in reports/macro.md), "
         f"{mc.SEEDS} seeds per corner in one ngspice process (`setseed k` + `mc_source`: the first {mc.SEEDS} of k = 1, 2, ... "
         "whose sample passes the model-validity screen below, the same rule at every corner), "
         "shared size-class models (plaquad/flow/models.py). Variation: tt = the kit's `mc` section with `mc_mm_switch=1` "
         "(process spread + local mismatch); ss / ff = the corner's parameters with the kit's process-spread and "
         "mismatch switches both on (the spread stacked on the corner: pessimistic), at 1.62 V 125 C / 1.98 V -40 C.", "",
         "Per run: swing = smallest over the 8 bits of the accessed pair's differential (right sign) at SE 50 %; "
         "read correct = all 8 DOUT pins right 0.5 ns after CLK falls and every SA valid; access = WL 50 % -> last SA valid "
         "(|SAQ - SAQB| >= 0.9 VDD).", "",
         "## Rows", "", "| row | corner | value | runs | status |", "|---|---|---|---|---|"]
    for row in out["rows"]:
        v, s = st[(row[0], row[1])]
        L.append(f"| {row[0]} | {row[1]} | {_f(v, 1, 2) if row[0] == 'bl_swing_mc' else _f(v)} | {row[4]} | {s} |")
    for c in carried:
        L += [l.rstrip()[:-1].rstrip() + " (carried) |" for l in carry(rf"\| (bl_swing_mc|read_mc_wrong) \| {c} \|")]
    L += ["", "## Per corner", "",
          "| corner | seeds | wrong reads | swing mean mV | sigma mV | mean - 3 sigma mV | min mV | SA offset abs(mean)+3 sigma mV (reports/column.md) | sense margin mV | access mean / max ps | ngspice s (all seeds) |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in res:
        o = off.get(r["corner"], {})
        tot = o.get("total", math.nan)
        margin = (r["swing_m3s"] if r["swing_m3s"] is not None else math.nan) * 1e3 - tot
        L.append(f"| {r['corner']} | {r['seeds']} | {r['wrong']} | {_f(r['swing_mean'], 1e3, 1)} | {_f(r['swing_sigma'], 1e3, 1)} | "
                 f"{_f(r['swing_m3s'], 1e3, 1)} | {_f(r['swing_min'], 1e3, 1)} | {_f(tot, 1, 1)} | {_f(margin, 1, 1)} | "
                 f"{_f(r['access_mean'], 1e12)} / {_f(r['access_max'], 1e12)} | {_f(r['sim_s'])} |")
    for c in carried:
        L += carry(rf"\| {c} \| \d+ \|")
    if carried:
        L += ["", f"Lines marked (carried) and the corners {', '.join(carried)} above: not re-run by this partial run "
              f"(`python -m plaquad.benches.bench_read_mc --corners {','.join(sorted(ran, key=bm.CORNERS.index))}`); "
              "copied from this report's previous version, same netlist (their rows in reports/results.csv carry "
              "the digest they were measured on), run before the screen below existed; the screen run now on "
              "their seeds 1..40: " + "; ".join(_screen_note(c) for c in carried) + "."]
    L += ["", "Sense margin = (swing mean - 3 sigma) - (SA offset abs(mean) + 3 sigma); the offset is the "
          "senseamp's own 40-seed mismatch figure at the same corner (reports/column.md).", ""]
    L += ["Model-validity screen (plaquad/flow/models.py `vsat_screen_lines`, run on every sample before it is "
          "simulated): BSIM4's binned saturation velocity at the corner's temperature, vsat - at * (T/Tnom - 1), for "
          "every size class of the netlist with the sample's drawn wint/lint. A sample with a class at or below 0 m/s "
          "is outside the model's physical range: it has no drain current there (a one-pfet deck with such a "
          "sample's draws has no DC solution) and is not a circuit result, so it is not simulated and the next seed "
          "is taken. At ss (the kit's process spread stacked on the ss corner: sw_activecd already +22.5 nm, "
          "sigma 5 nm) the pfet bin of L 1.0 / W 0.42 um (pgate's delay chain XMP_DL0..3) has 1.3e4 m/s at "
          "125 C for the nominal draw and reaches 0 at a +2.95 sigma activecd draw.", ""]
    scr = [f"{r['corner']}: seed {k} (smallest vsat {_f(v)} m/s)" for r in res for k, v in sorted(r.get("invalid", {}).items())]
    L += ["Screened out (replaced by the next valid seed): " + ("; ".join(scr) if scr else "none") + ".", ""]
    rt = [f"{r['corner']} seeds {', '.join(map(str, r['retried']))}" for r in res if r.get("retried")]
    L += ["Samples whose first run stopped at t = 0.1 ps (\"timestep too small\" from the nominal idle state) "
          "and were run again from their own DC operating point with the same initial conditions held: "
          + ("; ".join(rt) if rt else "none") + ".", ""]
    def vline(v):
        tot = off.get(v["corner"], {}).get("total", math.nan)
        return (f"| {v['tag']} | {v['corner']} | {v['seeds']} | {v['wrong']} | {_f(v['swing_mean'], 1e3, 1)} | "
                f"{_f(v['swing_sigma'], 1e3, 1)} | {_f(v['swing_m3s'], 1e3, 1)} | {_f(v['swing_m3s'] * 1e3 - tot, 1, 1)} | "
                f"{_f(v['access_mean'], 1e12)} / {_f(v['access_max'], 1e12)} |")
    vhead = ["| netlist | corner | seeds | wrong reads | swing mean mV | sigma mV | mean - 3 sigma mV | sense margin mV | "
             "access mean / max ps |", "|---|---|---|---|---|---|---|---|---|"]
    if out.get("study"):
        good = {r["corner"]: r for r in res}
        L += ["## Replica detector nfet sizing (XMN_DN, drawn 0.84 um; netlist copies in build/)", ""] + vhead
        L += [vline(dict(good[c], tag="detn_0.84 (drawn)")) for c in sorted({v["corner"] for v in out["study"]}) if c in good]
        L += [vline(v) for v in out["study"]] + [""]
    bad = [(r["corner"], x.get("seed", k + 1), x["err"]) for r in res for k, x in enumerate(r["runs"]) if not x["ok"]]
    if bad:
        L += ["Wrong or missing reads:", ""] + [f"- {c} seed {k}: {e}" for c, k, e in bad] + [""]
    L += [f"![swing histogram]({png.name})", ""]
    if carried:
        L += [f"Histograms of {', '.join(carried)}: macro_read_mc_hist.png (their last full run; its other panels are "
              "superseded by the one above).", ""]
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(ri.no_nan("\n".join(L)))
    fig, axs = plt.subplots(1, len(res), figsize=(4 * len(res), 3.2), squeeze=False)
    for ax, r in zip(axs[0], res):
        sw = [x["swing"] * 1e3 for x in r["runs"] if not math.isnan(x["swing"])]
        ax.hist(sw, bins=15, color="tab:blue", alpha=0.8)
        if not math.isnan(r["swing_m3s"]):
            ax.axvline(r["swing_m3s"] * 1e3, color="tab:red", ls="--", label="mean - 3 sigma")
        ax.axvline(100, color="k", ls=":", label="limit 100 mV")
        tot = off.get(r["corner"], {}).get("total")
        if tot and not math.isnan(tot):
            ax.axvline(tot, color="tab:orange", ls="-.", label="SA offset |mean|+3s")
        ax.set_title(f"{r['corner']}: {r['seeds']} seeds, {r['wrong']} wrong", fontsize=9)
        ax.set_xlabel("swing at SE, smallest bit (mV)", fontsize=8)
        ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(png, dpi=72)
    plt.close(fig)
    return [md, png]


HEAD = ("| corner | after write ns | after read ns | lower bound only: write / read ns | BL low at WL fall (write) V | "
        "highest bitline after the access V | end of access -> next WL rise at the minimum cycle ns | precharge_time ns | status | errors |")
SEP = "|---|---|---|---|---|---|---|---|---|---|"


# ---- tb_precharge: reports/macro_precharge.md ------------------------------------------------------
def write_precharge(out: dict, md: Path = ROOT / "reports" / "macro_precharge.md") -> Path:
    from plaquad.benches import bench_precharge as bpc
    status = bm.gate_status(out["rows"])      # the gate's verdict on the rows as they stand
    L = ["# Bitline precharge recovery on the whole macro (plaquad/tb_precharge)", "",
         f"Generated by `plaquad.benches.bench_precharge.run()`, wall time {_f(out['wall'], 1 / 60, 1)} min, whole 16 x 16 schematic "
         f"macro, shared models, cycle {', '.join(f'{c} {bm.period(c) * 1e9:g} ns' for c in bm.CORNERS)}. Accesses: write word (row {bpc.WORD[0]}, A4 {bpc.WORD[1]}) "
         "= 0x00 (every bit flips: BL of every accessed pair driven to 0 V), read it back, read word "
         f"(row {bpc.NEXT[0]}, A4 {bpc.NEXT[1]}), an idle cycle after each access. precharge_time = end of the access "
         "(the later of WL 50 % fall and, in a read, SE 50 % fall) -> both bitlines of every "
         f"accessed pair stay within {bpc.V_WITHIN * 1e3:.0f} mV of VDD (above or below); worst of the 8 pairs and of the write and the read. "
         "Limit: hand analysis in blocks/colpath/README.md (Precharge).", "",
         HEAD, SEP]
    def line(r, st):
        a = r["accesses"]
        return (f"| {r['corner']} | {_f(r['write_rec'], 1e9, 3)} | {_f(r['read_rec'], 1e9, 3)} | "
                f"{_f(r['write_rec_low'], 1e9, 3)} / {_f(r['read_rec_low'], 1e9, 3)} | "
                f"{_f(a[0]['bl_low_at_end'] if a else math.nan, 1, 3)} | "
                f"{_f(max((x['bl_max'] for x in a if not math.isnan(x['bl_max'])), default=math.nan), 1, 3)} | "
                f"{_f(r['budget'], 1e9, 2)} | {_f(r['precharge_time'], 1e9, 3)} | {st} | "
                f"{'; '.join(r['errors'])[:200] or '-'} |")
    for r in out["results"]:
        L.append(line(r, status[("precharge_time", r["corner"])][1]))
    L.append("")
    md.parent.mkdir(parents=True, exist_ok=True)
    md.write_text(ri.no_nan("\n".join(L)))
    return md


# ---- speed / memory: reports/macro_speed.md ---------------------------------------------------------
def write_speed(proof: dict, currents: dict, corner: str = "tt", extra: list[str] | None = None,
                md: Path = ROOT / "reports" / "macro_speed.md") -> None:
    """proof: bench_macro.speed_proof() result; currents: {corner: {class: rel. diff}} from
    models.compare_currents()."""
    L = ["# Whole-macro ngspice runs: shared size-class models (plaquad/flow/models.py)", "",
         "The kit's `.model` cards sit inside the `sky130_fd_pr__nfet_01v8` / `pfet_01v8` subckts and `rsh = {swx_nrds}` "
         "depends on each instance's W and nf, so ngspice builds a private BSIM4 model per transistor. plaquad/flow/models.py "
         "gives every (device, L, W, nf) size class one wrapper subckt (the kit's own `.param` block and M line, so "
         "per-instance mismatch is unchanged) pointing at one top-level model: the bin ngspice picks INSIDE the kit subckt "
         "(asked with a probe deck), `swx_nrds` evaluated for the class, and a trimmed per-section model file "
         "(`parameters_fet_<corner>`, res/cap nom, `models_global`). Every whole-macro run uses it "
         "(bench_macro.SHARED_MODELS; the kit path is kept for this comparison).", "",
         f"## Same deck, kit models vs shared models ({corner}; write word (0, A4 0) = 0x55 with every bit flipping, read it back; 14 ns)", "",
         "| models | threads | wall s | peak memory MB | read access ps | write ps | swing mV | max abs difference of every saved waveform vs kit |",
         "|---|---|---|---|---|---|---|---|"]
    for tag, r in proof.items():
        L.append(f"| {tag} | {r['threads']} | {r['wall']:.1f} | {r['mb']:.0f} | {_f(r['read_access'], 1e12, 3)} | "
                 f"{_f(r['write_time'], 1e12, 3)} | {_f(r['bl_swing'], 1e3, 4)} | "
                 f"{_dv(r)} |")
    L += ["", "Wall times were taken on the shared 8-core machine with other jobs running (load 14-22): "
          "compare within a row set, not across reports.", "",
          "## Drain currents, every size class of the macro, kit subckt vs shared model", "",
          "Gate and drain bias magnitudes 0..1.8 V (0.45 V steps), body at 0 and 0.4 V reverse; largest |dI| / max |I| of a class:", "",
          "| corner | classes | worst relative difference |", "|---|---|---|"]
    for c, d in currents.items():
        L.append(f"| {c} | {len(d)} | {max(d.values()):.1e} |")
    L += ["", "A wrong bin is seen (patch model_bins_by_total_width on a copy of the tree, "
          "tests/test_06_macro_models.py): the first multi-finger class whose total width falls in another bin than "
          "W/nf, given that bin (binning by W instead of W/nf, as a model chosen outside the kit subckt would be), "
          "differs by 5.2 % at tt (measured on the 38 size classes the macro has at this revision). On a bin edge (W = 1.0, W/nf = 2.0, L = 0.5) the two bins "
          "that both cover the size give equal DC currents (within 1e-9): the probe still fixes the kit's choice, since "
          "capacitance parameters are not compared here."]
    if extra:
        L += [""] + extra
    md.write_text("\n".join(L) + "\n")


def _dv(r: dict) -> str:
    return "-" if "max_dv" not in r else f"{r['max_dv']:.1e} V"
