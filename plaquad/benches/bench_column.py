"""Column benches (Release 2a): read access, bitline swing at SE, write time through the mux and
write driver, sense-amp offset Monte Carlo, read disturb Monte Carlo.

Bench sources are SPICE deck templates beside the schematics:
  blocks/colpath/xschem/tb_read.spice, tb_write.spice   (2 x 16 QCCM12T + colpath + senseamp)
  blocks/senseamp/xschem/tb_offset.spice                 (senseamp alone, bisection per seed)
This module fills them (corner, supply, netlists, array and initial states, measurements), runs
them in build/colpath/bench/ (one ngspice process per corner and bench, in parallel, Monte Carlo
as a `setseed`/`mc_source` loop inside one process) and writes build/results/column.csv.

    PYTHONPATH=. build/venv/bin/python -m plaquad.benches.bench_column [--short] [--jobs 3]
"""
from __future__ import annotations

import sys
import argparse
import math
import re
import shutil
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.flow import ngspice, tool_run
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
WORK = BUILD_ROOT / "colpath" / "bench"
RESULTS = BUILD_ROOT / "results" / "column.csv"
TB_READ = ROOT / "blocks/colpath/xschem/tb_read.spice"
TB_WRITE = ROOT / "blocks/colpath/xschem/tb_write.spice"
TB_OFFSET = ROOT / "blocks/senseamp/xschem/tb_offset.spice"

SPEC_CORNERS = ["tt", "ss", "ff"]
ROWS = 16
NODES = ["i1", "i2", "i3", "i4"]          # I1, I3 hold the bit (Q); I2, I4 its complement

# ---- bench assumptions (stated in reports/column.md and the block READMEs) -----------------
C_SA_WIRE = 2e-15                # mux-to-SA wire, per SA input (F)
C_DOUT = 10e-15                  # SA output load: output latch / data-out buffer + wire (F)
T_PCH = 1.0e-9                   # precharge released
T_WL = 1.1e-9                    # WL0 starts rising
TR_WL = 100e-12                  # WL0 0->VDD ramp (row driver not designed yet)
T_SE_DELAY = 0.15e-9             # SE 50 % after WL 50 % (bench value until the control exists)
T_WL_ON = 2.0e-9                 # WL pulse, 50 % to falling edge (read and write)
VCM_DROP = 0.1                   # offset bench: input common mode VDD - 0.1 V
OFFSET_BOUND = 0.1               # offset bisection range +-100 mV
N_BISECT = 10                    # 0.2 mV resolution
SEEDS_FULL, SEEDS_SHORT = 40, 10

# read-disturb corner search (process x supply x temperature); the short form searches a subset
# that spans the same axes. The QCCM12T is symmetric under I1<->I4, I2<->I3, BL<->BLN, so the
# search reads a stored 0 only; the Monte Carlo runs read both values.
DISTURB_SEARCH = [(p, v, t) for p in ("tt", "ss", "ff", "fs", "sf")
                  for v, t in ((1.98, -40), (1.98, 125), (1.62, -40), (1.62, 125), (1.8, 27))]
DISTURB_SEARCH_SHORT = [("tt", 1.8, 27), ("ss", 1.62, 125), ("ff", 1.98, -40), ("fs", 1.98, -40),
                        ("sf", 1.98, 125), ("sf", 1.62, -40)]


def wire_caps() -> dict:
    """Bitline wiring capacitance per bitline (F): 16 x the BL / BLN net capacitance of the
    extracted QCCM12T layout (Release 1b PEX: wiring + coupling, the device junctions are in the
    models), so the column sees the cell's real bitline metal, jumpers and coupling. The disturb
    row signs off on this bench: an extraction that cannot run or gives no BL/BLN capacitance
    fails the bench (there is no estimate in its place)."""
    from plaquad.flow import layout_flow
    net = layout_flow.pex_netlist("qccm12t")
    if not net.exists():
        raise RuntimeError(f"column bench: no extracted QCCM12T netlist {net}: the bitline load is not known")
    caps = bitline_caps(net.read_text(), str(net))
    return dict(CBL=ROWS * caps["BL"] * 1e-15, CBLN=ROWS * caps["BLN"] * 1e-15,
                per_cell_fF=caps, source="extracted QCCM12T layout (PEX), 16 cells")


def bitline_caps(spice: str, where: str = "the extracted QCCM12T netlist") -> dict:
    """{'BL': fF, 'BLN': fF} of one extracted cell; raises naming the net that has no
    capacitance (an empty, truncated or unreadable extraction)."""
    from plaquad.flow import layout_flow
    caps = layout_flow.node_caps(spice, ["BL", "BLN"])
    bad = [n for n, v in caps.items() if not v > 0]
    if bad:
        raise RuntimeError(f"column bench: {where} gives no capacitance on {', '.join(bad)}")
    return caps


_WIRE: dict | None = None


def wire() -> dict:
    global _WIRE
    if _WIRE is None:
        _WIRE = wire_caps()
    return _WIRE


def run_deck(deck: Path, timeout: float | None = None, expect=()) -> str:
    """ngspice.run (one thread, hang guard): SimFailed on a non-zero exit, a count limit hit or a
    measurement of `expect` missing or NaN."""
    return ngspice.run(deck, timeout, expect)


def expected(kind: str, d: int, seeds: int = 1) -> list[str]:
    """The measurements a column deck must print (names as `echo RESULT`): the figures of its rows
    and of the report, for every Monte Carlo index k. A disturb run needs the cells' final levels,
    the read bumps and the SA's final level (a wrong read is counted, not lost); a nominal read
    every timing figure too; a one-sided write (a design comparison) only the final levels."""
    ks = range(1, max(seeds, 1) + 1)
    finals = [f"f_{r}_{c}_{n}_{k}" for k in ks for c in (0, 1) for r in range(ROWS) for n in NODES]
    bumps = [f"bump_{c}_{n}_{k}" for k in ks for c in (0, 1) for n in NODES
             if node_level(stored(0, c, d), n) == 0]
    if kind in ("disturb", "disturb_wc", "search"):
        return finals + bumps + [f"dfin_{k}" for k in ks]
    if kind == "read":
        return finals + bumps + [f"{x}_{k}" for k in ks for x in ("access", "swing", "swingsa", "t100", "dfin")]
    if kind == "write":
        return finals + [f"w{p}_{n}_1" for p in (50, 90) for n in NODES]
    if kind == "write1side":
        return finals
    if kind == "offset":
        return [f"off_{k}" for k in ks]
    if kind == "trip":
        return ["trip_a", "trip_b"]
    raise ValueError(f"unknown column deck kind {kind}")


def corner(name: str) -> dict:
    c = ngspice.CORNERS[name]
    return dict(name=name, model=c["model"], vdd=float(c["vdd"]), temp=float(c["temp"]))


def fill(template: Path, tokens: dict) -> str:
    text = template.read_text()
    for k, v in tokens.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise ValueError(f"{template.name}: unfilled tokens {sorted(set(left))}")
    return text


def netlists(sa_netlist: Path | None = None) -> dict:
    return dict(CELL=cell_netlist("qccm12t"), COLPATH=cell_netlist("colpath"),
                SENSEAMP=sa_netlist or cell_netlist("senseamp"))


def lib(model: str, mm: bool) -> str:
    return ngspice.model_lib(f"{model}_mm" if mm else model)


def stored(row: int, col: int, d: int) -> int:
    """Data pattern: target cell r0c0 holds d, every other cell on a column holds the
    opposite value (worst leakage pattern of the brief), column 1 holds the complement of
    column 0 (so the half-selected cell r0c1 holds !d)."""
    v = d ^ (row % 2)
    return v if col == 0 else 1 - v


def node_level(bit: int, node: str) -> int:
    return bit if node in ("i1", "i3") else 1 - bit


def array_text(d: int, vdd: float) -> str:
    lines, ics = ["Vwloff wloff 0 0"], []
    for c in (0, 1):
        for r in range(ROWS):
            wl = "wl0" if r == 0 else "wloff"
            lines.append(f"xr{r}c{c} {wl} bl{c} bln{c} vdd 0 qccm12t")
            b = stored(r, c, d)
            ics += [f"v(xr{r}c{c}.{n})={vdd * node_level(b, n):g}" for n in NODES]
    for i in range(0, len(ics), 8):
        lines.append(".ic " + " ".join(ics[i:i + 8]))
    return "\n".join(lines)


def final_meas(t_end: float) -> list[str]:
    out = []
    for c in (0, 1):
        for r in range(ROWS):
            for n in NODES:
                nm = f"f_{r}_{c}_{n}"
                out += [f"  meas tran {nm} find v(xr{r}c{c}.{n}) at={t_end - 20e-12:.4e}",
                        f"  echo RESULT {nm}_$&k $&{nm}"]
    return out


def flips(res: dict, k: int, d: int, vdd: float) -> tuple[int, int]:
    """(cells whose stored value changed, cells not at a clean level) for MC index k."""
    changed = unclear = 0
    for c in (0, 1):
        for r in range(ROWS):
            b = stored(r, c, d)
            vals = [res.get(f"f_{r}_{c}_{n}_{k}", math.nan) for n in NODES]
            want = [vdd * node_level(b, n) for n in NODES]
            if any(math.isnan(v) for v in vals):
                unclear += 1
                continue
            err = [abs(v - w) for v, w in zip(vals, want)]
            if any(e > 0.5 * vdd for e in err):
                changed += 1
            elif any(e > 0.15 * vdd for e in err):
                unclear += 1
    return changed, unclear


def timing(vdd: float, t_wl_on: float = T_WL_ON, t_se_delay: float = T_SE_DELAY) -> dict:
    t_wl50 = T_WL + TR_WL / 2
    t_wlf = t_wl50 + t_wl_on
    return dict(T_PCH=f"{T_PCH:.4e}", T_WL=f"{T_WL:.4e}", TR_WL=f"{TR_WL:.4e}",
                T_WLF=f"{t_wlf:.4e}", T_PCH2=f"{t_wlf + TR_WL + 50e-12:.4e}",
                T_WEOFF=f"{t_wlf + TR_WL + 20e-12:.4e}",
                T_SE0=f"{t_wl50 + t_se_delay - 25e-12:.4e}", T_END=f"{t_wlf + 1.5e-9:.4e}",
                T_SE_DELAY=f"{t_se_delay:.4e}", T_WL_ON=f"{t_wl_on:.4e}",
                VHALF=f"{vdd / 2:g}", V90=f"{0.9 * vdd:g}", _t_end=t_wlf + 1.5e-9)


def mc_lines(mm: bool) -> str:
    return "  setseed $&k\n  mc_source" if mm else ""


def read_deck(path: Path, cn: dict, d: int, seeds: int = 0, net: dict | None = None,
              wave: bool = False, model: str | None = None, vdd: float | None = None,
              temp: float | None = None, fast: bool = False) -> Path:
    """seeds = 0: nominal; seeds = N: N mismatch runs (seeds 1..N) of `model`_mm.
    fast: 20 ps print step and trapezoidal integration (disturb runs: levels and bumps only;
    the timing rows use 5 ps and Gear)."""
    vdd = vdd if vdd is not None else cn["vdd"]
    temp = temp if temp is not None else cn["temp"]
    model = model or cn["model"]
    tm = timing(vdd)
    meas = []
    for c in (0, 1):
        b = stored(0, c, d)
        for n in NODES:
            if node_level(b, n) == 0:
                nm = f"bump_{c}_{n}"
                meas += [f"  meas tran {nm} max v(xr0c{c}.{n}) from=twl to={tm['T_WLF']}",
                         f"  echo RESULT {nm}_$&k $&{nm}"]
    meas += final_meas(tm["_t_end"])
    save = ""
    if wave:
        sig = "v(wl0) v(pchb) v(se) v(bl0) v(bln0) v(sain) v(sainb) v(dout) v(doutb) " + \
              " ".join(f"v(xr0c0.{n})" for n in NODES)
        save = f"wrdata {path.stem}_wave.txt {sig}"
    toks = dict(LIB=lib(model, seeds > 0), TEMP=temp, VDD=f"{vdd:g}", CLOAD=f"{C_DOUT:.3e}",
                CBL=f"{wire()['CBL']:.3e}", CBLN=f"{wire()['CBLN']:.3e}", CSA=f"{C_SA_WIRE:.3e}",
                ARRAY=array_text(d, vdd),
                WLOFF="", K0=1, K1=max(seeds, 1), MC=mc_lines(seeds > 0), MEAS="\n".join(meas),
                SAVE=save, DSIGN="v(dout)-v(doutb)" if d else "v(doutb)-v(dout)",
                OPTIONS="" if fast else ".options method=gear", TSTEP="20p" if fast else "5p",
                **{k: v for k, v in tm.items() if not k.startswith("_")}, **(net or netlists()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fill(TB_READ, toks))
    return path


def write_deck(path: Path, cn: dict, d: int, net: dict | None = None, wave: bool = False) -> Path:
    """Write d into the target cell r0c0, which holds !d before (stored() of the pattern of !d)."""
    vdd = cn["vdd"]
    tm = timing(vdd)
    meas = []
    for n in NODES:
        meas += [f"  meas tran t50_{n} when v(xr0c0.{n})={vdd / 2:g} cross=1",
                 f"  let w50_{n} = t50_{n} - twl",
                 f"  echo RESULT w50_{n}_$&k $&w50_{n}"]
        goal = node_level(d, n)
        lvl = 0.9 * vdd if goal else 0.1 * vdd
        meas += [f"  meas tran t90_{n} when v(xr0c0.{n})={lvl:g} {'rise' if goal else 'fall'}=1",
                 f"  let w90_{n} = t90_{n} - twl",
                 f"  echo RESULT w90_{n}_$&k $&w90_{n}"]
    meas += final_meas(tm["_t_end"])
    save = ""
    if wave:
        sig = "v(wl0) v(bl0) v(bln0) v(bl1) v(bln1) " + " ".join(f"v(xr0c0.{n})" for n in NODES)
        save = f"wrdata {path.stem}_wave.txt {sig}"
    toks = dict(LIB=lib(cn["model"], False), TEMP=cn["temp"], VDD=f"{vdd:g}", CLOAD=f"{C_DOUT:.3e}",
                CBL=f"{wire()['CBL']:.3e}", CBLN=f"{wire()['CBLN']:.3e}", CSA=f"{C_SA_WIRE:.3e}",
                ARRAY=array_text(1 - d, vdd),
                WLOFF="", K0=1, K1=1, MC="", MEAS="\n".join(meas), SAVE=save,
                VDIN=f"{vdd * d:g}", OPTIONS=".options method=gear", TSTEP="5p", **{k: v for k, v in tm.items() if not k.startswith("_")},
                **(net or netlists()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fill(TB_WRITE, toks))
    return path


def offset_deck(path: Path, cn: dict, seeds: int, sa_netlist: Path | None = None) -> Path:
    toks = dict(LIB=lib(cn["model"], True), SENSEAMP=sa_netlist or cell_netlist("senseamp"),
                TEMP=cn["temp"], VDD=f"{cn['vdd']:g}", VCM_DROP=VCM_DROP, BOUND=OFFSET_BOUND,
                NBISECT=N_BISECT, CLOAD=f"{C_DOUT:.3e}", K0=1, K1=seeds)
    ngspice.prepare_dir(path.parent)          # one thread, also for a deck only read back
    path.write_text(fill(TB_OFFSET, toks))
    return path


# ---- result extraction ----------------------------------------------------------------------
def read_figures(res: dict, d: int, vdd: float, k: int = 1) -> dict:
    acc = res.get(f"access_{k}", math.nan)
    ok = res.get(f"dfin_{k}", math.nan) > 0.9 * vdd          # SA resolved to the stored value
    ch, unclear = flips(res, k, d, vdd)
    bumps = [v for key, v in res.items() if key.startswith("bump_0_") and key.endswith(f"_{k}")]
    bumps_h = [v for key, v in res.items() if key.startswith("bump_1_") and key.endswith(f"_{k}")]
    return dict(access_ns=acc * 1e9 if ok else math.nan, correct=ok,
                swing_mV=res.get(f"swing_{k}", math.nan) * 1e3,
                swing_sa_mV=res.get(f"swingsa_{k}", math.nan) * 1e3,
                t100_ps=res.get(f"t100_{k}", math.nan) * 1e12, flips=ch, unclear=unclear,
                bump_read_V=max(bumps) if bumps else math.nan,
                bump_half_V=max(bumps_h) if bumps_h else math.nan)


def write_figures(res: dict, d: int, vdd: float) -> dict:
    t50 = [res.get(f"w50_{n}_1", math.nan) for n in NODES]
    t90 = [res.get(f"w90_{n}_1", math.nan) for n in NODES]
    # after the cycle every cell must hold the pattern with r0c0 = d: count deviations
    target_ok = True
    other_bad = 0
    for c in (0, 1):
        for r in range(ROWS):
            b = stored(r, c, 1 - d)
            if (r, c) == (0, 0):
                b = d
            for n in NODES:
                v = res.get(f"f_{r}_{c}_{n}_1", math.nan)
                bad = math.isnan(v) or abs(v - vdd * node_level(b, n)) > 0.15 * vdd
                if bad and (r, c) == (0, 0):
                    target_ok = False
                elif bad:
                    other_bad += 1
    # the row: the last node to reach 90 % of its new rail ("all four flipped", strict form)
    valid = target_ok and other_bad == 0 and not any(map(math.isnan, t90))
    t = max(t90) * 1e9 if valid else math.nan
    return dict(write_ns=t, write50_ns=max(t50) * 1e9, t50_ns=[x * 1e9 for x in t50], t90_ns=[x * 1e9 for x in t90],
                target_ok=target_ok, others_disturbed=other_bad)


def offsets(out: str) -> list[float]:
    res = ngspice.results(out)
    return [res[k] for k in sorted(res, key=lambda s: int(s.split("_")[1])) if k.startswith("off_")]


def offset_stats(offs: list[float]) -> dict:
    mu = statistics.mean(offs)
    sd = statistics.stdev(offs) if len(offs) > 1 else math.nan
    # the row: worst-case offset magnitude |mean| + 3 sigma (a systematic offset counts too)
    return dict(n=len(offs), mean_mV=mu * 1e3, sigma_mV=sd * 1e3, three_sigma_mV=3 * sd * 1e3,
                row_mV=(abs(mu) + 3 * sd) * 1e3, max_abs_mV=max(abs(o) for o in offs) * 1e3)


# ---- design experiment: why the write driver drives both lines ------------------------------
def one_sided_colpath(keep: str) -> Path:
    """Copy of the colpath netlist in build/ whose write mux drives only one line of pair 0
    (`keep` = 'BL0' or 'BLN0'); the other line is left at its precharge level, floating.
    Used only to compare against the differential write (reports/column.md)."""
    text = cell_netlist("colpath").read_text()
    cut = "XMWN0 BLN0" if keep == "BL0" else "XMW0 BL0"
    new, n = re.subn(rf"^({cut}) WSEL0 ", r"\1 VSS ", text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"one_sided_colpath: {cut} not found")
    out = BUILD_ROOT / "colpath" / "net" / f"colpath_only_{keep}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


# ---- campaign ---------------------------------------------------------------------------------
def run(short: bool = False, jobs: int = 3, report: bool = True) -> dict:
    t0 = time.time()
    jobs = max(1, min(jobs, 3))
    seeds = SEEDS_SHORT if short else SEEDS_FULL
    if WORK.exists():
        shutil.rmtree(WORK)
    net = netlists()
    search = disturb_search(DISTURB_SEARCH_SHORT if short else DISTURB_SEARCH, net, jobs)
    wc = worst_disturb_corner(search)
    wc["search"] = search
    tasks = {}
    for cn_name in SPEC_CORNERS:
        cn = corner(cn_name)
        for d in (0, 1):
            tasks[("disturb", cn_name, d)] = read_deck(WORK / f"disturb_{cn_name}_d{d}" / "tb.sp", cn,
                                                       d, seeds=seeds, net=net, fast=True)
    for d in (0, 1):
        tasks[("disturb_wc", wc["label"], d)] = read_deck(
            WORK / f"disturb_wc_d{d}" / "tb.sp", corner("tt"), d, seeds=seeds, net=net,
            model=wc["model"], vdd=wc["vdd"], temp=wc["temp"], fast=True)
    for cn_name in SPEC_CORNERS:
        cn = corner(cn_name)
        tasks[("offset", cn_name, 0)] = offset_deck(WORK / f"offset_{cn_name}" / "tb.sp", cn, seeds)
        for d in (0, 1):
            tasks[("read", cn_name, d)] = read_deck(WORK / f"read_{cn_name}_d{d}" / "tb.sp", cn, d,
                                                    net=net, wave=True)
            tasks[("write", cn_name, d)] = write_deck(WORK / f"write_{cn_name}_d{d}" / "tb.sp", cn, d,
                                                      net=net, wave=True)
    if not short:   # one-sided write comparison at ss (the slow corner for writes)
        for d, keep in ((0, "BL0"), (1, "BLN0")):
            n1 = dict(net, COLPATH=one_sided_colpath(keep))
            tasks[("write1side", "ss", d)] = write_deck(WORK / f"write1side_ss_d{d}" / "tb.sp",
                                                        corner("ss"), d, net=n1)
    keys = list(tasks)
    with ThreadPoolExecutor(tool_run.jobs(jobs)) as ex:
        outs = dict(zip(keys, ex.map(lambda k: run_deck(tasks[k], expect=task_expect(k, seeds)), keys)))
    summary = summarise(outs, seeds, wc)
    summary["wall_s"] = time.time() - t0
    summary["short"] = short
    summary["wire"] = wire()
    write_rows(summary)
    if report:
        from plaquad.benches import column_report
        summary["_waves"] = ri.optional("bench_column waveforms", column_report.waves, WORK) or {}
        ri.save(REPORT_INPUT, "bench_column", summary,
                f"python -m plaquad.benches.bench_column{' --short' if short else ''}")
        # the short (CI) form never replaces the committed report: it writes it beside its runs
        column_report.write(summary, WORK / "report" if short else column_report.REPORT.parent)
    return summary


REPORT_INPUT = "colpath_bench"


def write_reports(summary: dict, out: Path) -> list[Path]:
    """reports/column.md and its figures from the saved summary (report_input.json)."""
    from plaquad.benches import column_report
    return column_report.write(summary, out)


def task_expect(key: tuple, seeds: int) -> list[str]:
    """expected() of a task of run(): (kind, corner, stored value)."""
    kind, _, d = key
    mc = kind in ("disturb", "disturb_wc", "offset")
    return expected(kind, d, seeds if mc else 1)


def summarise(outs: dict, seeds: int, wc: dict) -> dict:
    s = dict(read={}, write={}, offset={}, disturb={}, seeds=seeds, disturb_wc=wc)
    for (kind, cn_name, d), out in outs.items():
        res = ngspice.results(out)
        vdd = wc["vdd"] if kind == "disturb_wc" else corner(cn_name)["vdd"]
        if kind == "read":
            s["read"][(cn_name, d)] = read_figures(res, d, vdd)
        elif kind == "write":
            s["write"][(cn_name, d)] = write_figures(res, d, vdd)
        elif kind == "write1side":
            s.setdefault("write1side", {})[(cn_name, d)] = write_figures(res, d, vdd)
        elif kind == "offset":
            offs = offsets(out)
            s["offset"][cn_name] = dict(offsets=offs, **offset_stats(offs))
        else:
            runs = [read_figures(res, d, vdd, k) for k in range(1, seeds + 1)]
            s["disturb"][(cn_name if kind == "disturb" else "wc:" + cn_name, d)] = dict(
                flips=sum(r["flips"] for r in runs), unclear=sum(r["unclear"] for r in runs),
                wrong_reads=sum(not r["correct"] for r in runs),
                max_bump_read_V=max(r["bump_read_V"] for r in runs),
                max_bump_half_V=max(r["bump_half_V"] for r in runs), runs=len(runs),
                model=wc["model"] if kind == "disturb_wc" else corner(cn_name)["model"],
                vdd=vdd, temp=wc["temp"] if kind == "disturb_wc" else corner(cn_name)["temp"])
    return s


def rows(s: dict) -> list[tuple]:
    out = []
    for cn_name in SPEC_CORNERS:
        rd = [s["read"][(cn_name, d)] for d in (0, 1)]
        out.append(("read_access", cn_name, max(r["access_ns"] for r in rd), "colpath/tb_read"))
        out.append(("bl_swing", cn_name, min(r["swing_mV"] for r in rd), "colpath/tb_read"))
        wr = [s["write"][(cn_name, d)] for d in (0, 1)]
        out.append(("write_time", cn_name, max(w["write_ns"] for w in wr), "colpath/tb_write"))
        o = s["offset"][cn_name]
        out.append(("sense_offset_3sigma", cn_name,
                    o["row_mV"] if o["n"] >= s["seeds"] else math.nan, "senseamp/tb_offset", o["n"]))
        out.append(_disturb_row(s, cn_name, cn_name))
    # the worst corner of the disturb search (e.g. sf 1.62 V -40 C) is held against the row too,
    # as corner `wc` (the corner it stands for is in reports/column.md)
    wc = s.get("disturb_wc")
    if wc and ("wc:" + wc["label"], 0) in s["disturb"]:
        out.append(_disturb_row(s, "wc:" + wc["label"], "wc"))
    return out


def _disturb_row(s: dict, key: str, corner: str) -> tuple:
    dist = [s["disturb"][(key, d)] for d in (0, 1)]
    bad = sum(x["flips"] + x["unclear"] for x in dist)
    runs = min(x["runs"] for x in dist)
    if runs < s["seeds"]:
        bad = math.nan
    return ("read_disturb_flips", corner, bad, "colpath/tb_read_disturb", runs)


def write_rows(s: dict) -> None:
    ngspice.write_results(RESULTS, rows(s))


# ---- worst corner for read disturb --------------------------------------------------------
TB_TRIP = ROOT / "blocks/colpath/xschem/tb_disturb_trip.spice"


def cell_with_ports() -> Path:
    """The QCCM12T netlist with I1..I4 as extra ports (a copy in build/, for tb_disturb_trip)."""
    text = cell_netlist("qccm12t").read_text()
    text = re.sub(r"^\.subckt qccm12t (.*)$", r".subckt qccm12t_ports \1 I1 I2 I3 I4", text, flags=re.M)
    out = BUILD_ROOT / "colpath" / "net" / "qccm12t_ports.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def trip_deck(path: Path, model: str, vdd: float, temp: float, d: int, cellp: Path) -> Path:
    forced = [n for n in NODES if node_level(d, n) == 0]      # the nodes a read pulls up
    ports = {n: ("vx" if n in forced else f"n{n[1]}") for n in NODES}
    watch = [ports[n] for n in NODES if n not in forced]
    toks = dict(LIB=lib(model, False), CELLP=cellp, TEMP=temp, VDD=f"{vdd:g}",
                P1=ports["i1"], P2=ports["i2"], P3=ports["i3"], P4=ports["i4"],
                W1=watch[0], W2=watch[1], VHALF=f"{vdd / 2:g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(fill(TB_TRIP, toks))
    return path


def disturb_search(cands: list[tuple], net: dict, jobs: int) -> list[dict]:
    """For each (process, VDD, T) and stored value: the read's peak bump on the 0-nodes of the
    read cell and of the half-selected cell (nominal tb_read), the static trip point of those
    nodes (tb_disturb_trip), and the margin trip - bump. The smallest margin is the worst corner."""
    cellp = cell_with_ports()
    decks = {}
    base = WORK.parent / "disturb_search"
    for p, v, t in cands:
        for d in (0,):
            tag = f"{p}_{v}_{t}_d{d}"
            decks[("read", p, v, t, d)] = read_deck(base / tag / "tb.sp", corner("tt"), d, net=net,
                                                    model=p, vdd=v, temp=t, fast=True)
            decks[("trip", p, v, t, d)] = trip_deck(base / tag / "trip.sp", p, v, t, d, cellp)
    with ThreadPoolExecutor(tool_run.jobs(jobs)) as ex:
        outs = dict(zip(decks, ex.map(lambda k: run_deck(decks[k], expect=expected(
            "search" if k[0] == "read" else "trip", k[4])), decks)))
    table = []
    for p, v, t in cands:
        for d in (0,):
            f = read_figures(ngspice.results(outs[("read", p, v, t, d)]), d, v)
            tr = ngspice.results(outs[("trip", p, v, t, d)])
            trip = min(tr.get("trip_a", math.nan), tr.get("trip_b", math.nan))
            bump = max(f["bump_read_V"], f["bump_half_V"])
            table.append(dict(model=p, vdd=v, temp=t, d=d, bump_V=bump, trip_V=trip,
                              margin_V=trip - bump, flips=f["flips"]))
    return table


def worst_disturb_corner(table: list[dict]) -> dict:
    w = min(table, key=lambda r: r["margin_V"] if not math.isnan(r["margin_V"]) else -1)
    return dict(model=w["model"], vdd=w["vdd"], temp=w["temp"], margin_V=w["margin_V"],
                label=f"{w['model']}_{w['vdd']:g}V_{w['temp']:g}C")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["report"]:              # rewrite the reports from the saved results
        return ri.cli(argv[1:], REPORT_INPUT, "bench_column", write_reports)
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("cmd", nargs="?", default="run", choices=["run"])
    a = ap.parse_args(argv)
    s = run(short=a.short, jobs=a.jobs)
    for r in rows(s):
        print(*r)
    print(f"wall {s['wall_s']:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
