"""tb_read_mc: Monte Carlo of the self-timed read on the whole macro (issue 9 item 3).

One read of word (row 15, A4 = 1) holding 0x55 (bits alternate, so both BL and BLN pulls are
sampled) through the real control (replica column, RWL driver, detector, SE latch), the row
decoder and WL driver, the 16-cell columns, the read mux and the sense amps of the whole
16 x 16 schematic macro (bench_macro's netlist copy with its wire load), 40 seeds
(`setseed k` + `mc_source`: the first 40 of k = 1, 2, ... whose sample passes the model-validity
screen, pick_seeds(); one ngspice process per corner, shared size-class models from
plaquad/flow/models.py). Screened out so far: ss seed 17 (the L 1.0 / W 0.42 pfet bin at a
negative vsat at 125 C), replaced by seed 41.

Variation: at tt the kit's `mc` section with `mc_mm_switch=1` (global process spread + local
mismatch of every transistor); at ss and ff the corner's parameters with the same two switches
on (`<corner>_mc` in models.py: the kit's process spread stacked on the corner, pessimistic by
design, plus mismatch), at the corner's supply and temperature.

Per run: swing = the accessed pair's differential with the right sign at SE 50 % (smallest of the
8 bits), read correct = all 8 DOUT pins right 0.5 ns after CLK falls (latched) and every SA valid
(|SAQ - SAQB| >= 0.9 VDD), access = WL 50 % -> last SA valid.
Rows (build/results/macro_mc.csv, bench plaquad/tb_read_mc):
  bl_swing_mc    mV     mean - 3 sigma over the 40 runs of the per-run swing (empty if a run gave none)
  read_mc_wrong  count  runs with a wrong or missing read
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import numpy as np

from plaquad.benches import bench_macro as bm
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.benches.wave import Wave, at, cross
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BENCH = "plaquad/tb_read_mc"
SEEDS = 40
WORD = (15, 1)          # row 15, A4 = 1: the word whose bit 7 sits at the far end of the word line
DATA = 0x55
T_FIRST = 1.5e-9        # CLK rise (inputs 1 ns before): the run starts from the idle operating point (uic)
def t_after(corner: str) -> float:
    """Stop 0.5 ns after CLK falls (SE off, SA released): DOUT must hold the word in its latch."""
    return bm.period(corner) / 2 + 0.5e-9


def ops() -> list[dict]:
    return [dict(op="r", row=WORD[0], a4=WORD[1])]


def memory() -> dict:
    mem = bm.initial_memory(ops())
    for b, v in enumerate(bm.word_bits(DATA)):
        mem[bm.cell_of(WORD[0], WORD[1], b)] = v
    return mem


def deck(corner: str, lib: Path, path: Path, seeds: list[int], section: str | None = None,
         uic: bool = True, screen_only: bool = False) -> Path:
    """One ngspice process over `seeds`, each `setseed k; mc_source; tran; write mc_k.raw`
    (sample k depends only on k, so the 40 seeds may be split over processes). uic=False: every
    sample starts from its own DC operating point with the initial conditions held (the retry of
    run_corner for samples whose uic start gave no waveform at all).
    Every sample is first screened (models.vsat_screen_lines): a sample whose drawn process puts
    the saturation velocity of any size class at or below 0 at the corner's temperature is outside
    the model's physical range; it is not simulated (`RESULT invalid k`). screen_only: only the
    screen, no transient (`RESULT vsatmin k v` for every seed)."""
    from plaquad.flow import models
    model = ngspice.CORNERS[corner]["model"]
    L, vdd, inc = bm.macro_head(corner, "tb_read_mc plaquad macro", lib, section or f"{model}_mc")
    mfile = Path(L[1].split(None, 1)[1])
    screen = models.vsat_screen_lines(mfile, float(ngspice.CORNERS[corner]["temp"]))
    L += [bm.OPTIONS, f".include {inc}", f"Vret VRET 0 dc {bm.V_RET}"]
    st, _ = bm.stimulus(ops(), vdd, T_FIRST, t_cyc=bm.period(corner))
    tstop = T_FIRST + t_after(corner)
    L += st
    L.append("xdut " + " ".join("0" if p == "VSS" else p for p in bm.pin_order(lib)) + " plaquad")
    L += [f"Cdout{b} DOUT{b} 0 {bm.C_DOUT:.3e}" for b in range(bm.NB)]
    # DOUT starts at the complement of the word so every pin has to change
    dout0 = [1 - v for v in bm.word_bits(DATA)]
    L += bm.ic_lines([f"v({k})={x:.5g}" for k, x in bm.init_state(corner, lib, memory(), dout0, vdd).items()])
    r, a4 = WORD
    sv = ["v(clk)", "v(xdut.se)", "v(xdut.pchb)", "v(xdut.rbl)", f"v(xdut.wl{r})"]
    sv += [f"v(xdut.bl{2 * b + a4})" for b in range(bm.NB)] + [f"v(xdut.bln{2 * b + a4})" for b in range(bm.NB)]
    sv += [f"v(xdut.saq{b})" for b in range(bm.NB)] + [f"v(xdut.saqb{b})" for b in range(bm.NB)]
    sv += [f"v(dout{b})" for b in range(bm.NB)]
    L += [".control", "set filetype=binary", "rusage time", "foreach k " + " ".join(str(k) for k in seeds),
          "  setseed $k", "  mc_source"] + screen + ["  echo RESULT vsatmin $k $&pq_vsmin"]
    if screen_only:
        # `quit`: a control section without an analysis otherwise ends with ngspice's "no
        # simulations run!" and exit status 1, and a non-zero exit is always a failed run
        L += ["end", "echo RESULT done 1", "quit", ".endc", ".end"]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(L) + "\n")
        return path
    L += ["  if pq_bad gt 0", "  echo RESULT invalid $k", "  else",
          "  save " + " ".join(sv),              # mc_source re-reads the circuit: `save` after it
          f"  tran 10p {tstop:.4e} 0 {bm.TMAX}{' uic' if uic else ''}",
          # a sample may stop at t = 0.1 ps ("timestep too small": the nominal idle state given by
          # uic is too far from this sample's own, tt seed 30 and ss seeds 9 and 36 did; a finer
          # first step did not help at ss): run it once more from its own DC operating point with
          # the same node values held as initial conditions (.ic without uic), same TMAX
          "  let tend = time[length(time) - 1]",
          f"  if tend < {0.999 * tstop:.4e}", "    echo RESULT retry $k",
          f"    tran 10p {tstop:.4e} 0 {bm.TMAX}", "  end",
          "  write mc_{$k}.raw", "  echo RESULT seed $k", "  rusage time",
          "  destroy all", "  end", "end", "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    for k in seeds:
        (path.parent / f"mc_{k}.raw").unlink(missing_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def measure_run(raw: Path, corner: str) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    if not raw.exists():
        return dict(ok=False, swing=math.nan, access=math.nan, swings=[], err="no waveform (run failed)")
    w = Wave(raw)
    t = w.t
    tc = T_FIRST
    te = T_FIRST + t_after(corner)
    r, a4 = WORD
    t_wl = cross(t, w(f"v(xdut.wl{r})"), vdd / 2, True, tc, te)
    t_se = cross(t, w("v(xdut.se)"), vdd / 2, True, tc, te)
    exp = bm.word_bits(DATA)
    sw, tv, got = [], [], []
    for b, e in enumerate(exp):
        col = 2 * b + a4
        d = w(f"v(xdut.bl{col})") - w(f"v(xdut.bln{col})")
        sw.append(at(t, d if e else -d, t_se))
        sd = w(f"v(xdut.saq{b})") - w(f"v(xdut.saqb{b})")
        tv.append(cross(t, sd if e else -sd, 0.9 * vdd, True, tc, te) if not math.isnan(t_se) else math.nan)
        got.append(int(at(t, w(f"v(dout{b})"), te - 0.01e-9) > vdd / 2))
    valid = not any(math.isnan(x) for x in tv)
    ok = got == exp and valid
    return dict(ok=ok, swing=min(sw), swings=sw, access=(max(tv) - t_wl) if valid else math.nan, got=got,
                t_wl=t_wl, t_se=t_se, err="" if ok else f"got {got} expected {exp} (valid {valid})")


def _complete(raw: Path, corner: str) -> bool:
    """A sample's waveform that reached the stop time."""
    if not raw.exists():
        return False
    try:
        return Wave(raw).t[-1] >= 0.999 * (T_FIRST + t_after(corner))
    except Exception:
        return False


def screen(corner: str, lib: Path, upto: int, tag: str = "good", section: str | None = None) -> dict:
    """{seed: smallest binned vsat (m/s) at the corner's temperature over the size classes} for
    seeds 1..upto (deck(screen_only=True): parse and draw only, ~1 s a seed). A seed with a value
    <= 0 is outside the model's physical range (models.vsat_screen_lines)."""
    d = deck(corner, lib, bm.BUILD / f"tb_read_mc_{tag}_{corner}_screen" / "tb_read_mc.sp", list(range(1, upto + 1)),
             section, screen_only=True)
    return parse_screen(ngspice.run(d, expect=("done",)), upto, d)


def parse_screen(stdout: str, upto: int, deck: Path | str = "the screen deck") -> dict:
    """{seed: smallest vsat} of `RESULT vsatmin k v` for seeds 1..upto; raises naming the seeds
    missing and any value that is not a finite number."""
    out, bad = {}, []
    for k, v in re.findall(r"^\s*RESULT vsatmin (\d+)(?:[ \t]+(\S*))?[ \t]*$", stdout, re.M):
        try:
            out[int(k)] = float(v)
        except ValueError:
            bad.append(f"seed {k}: '{v}'")
            continue
        if not math.isfinite(out[int(k)]):
            bad.append(f"seed {k}: {v}")
    missing = sorted(set(range(1, upto + 1)) - set(out))
    if missing or bad:
        raise ngspice.SimFailed(f"screen {deck}: vsatmin missing for seeds {missing}, unreadable {bad} "
                                f"(expected seeds 1..{upto})")
    return out


def pick_seeds(corner: str, lib: Path, seeds: int = SEEDS, tag: str = "good", section: str | None = None):
    """(the first `seeds` seeds k = 1, 2, ... whose sample passes the validity screen,
    {screened-out seed: its vsat}): the same rule for every corner and every sample."""
    upto = seeds + 5
    for _ in range(4):               # a count limit: at most 3 * seeds + 5 seeds screened
        vs = screen(corner, lib, upto, tag, section)
        ok = [k for k in sorted(vs) if vs[k] > 0]
        if len(ok) >= seeds:
            use = ok[:seeds]
            return use, {k: v for k, v in vs.items() if v <= 0 and k < use[-1]}
        upto += seeds
    raise RuntimeError(f"read MC at {corner}: only {len(ok)} of {upto - seeds} seeds pass the validity "
                       f"screen, {seeds} needed")


def run_corner(corner: str, lib: Path, seeds: int = SEEDS, tag: str = "good", parts: int = 1,
               reuse: bool = False, section: str | None = None) -> dict:
    """The first N valid seeds (pick_seeds) at one corner, split over `parts` ngspice processes run
    at the same time. reuse: keep the complete samples already simulated on this very netlist
    (src.txt holds its digest) and simulate only the missing or incomplete seeds (sample k depends
    only on k)."""
    import hashlib
    from concurrent.futures import ThreadPoolExecutor
    src = hashlib.sha1(lib.read_bytes() + corner.encode() + (section or "").encode()).hexdigest()[:16]
    base = bm.BUILD / f"tb_read_mc_{tag}_{corner}"
    use, invalid = pick_seeds(corner, lib, seeds, tag, section)
    where, todo = {}, list(use)
    if reuse:
        for d in sorted(bm.BUILD.glob(f"tb_read_mc_{tag}_{corner}_*")):
            if (d / "src.txt").exists() and (d / "src.txt").read_text().strip() == src:
                for k in list(todo):
                    if _complete(d / f"mc_{k}.raw", corner):
                        where[k] = d
                        todo.remove(k)
    parts = max(1, min(parts, len(todo))) if todo else 0
    groups = [todo[p::parts] for p in range(parts)]
    name = "redo" if reuse and where else "of"
    decks = [deck(corner, lib, Path(f"{base}_{p}{name}{parts}") / "tb_read_mc.sp", g, section)
             for p, g in enumerate(groups)]

    def one(d):
        t1 = time.time()
        try:
            ngspice.run(d)
        except tool_run.TimedOut:
            raise                # a hung run is a failure of the bench, never wrong reads
        except RuntimeError:
            pass                 # a sample that stopped (the in-deck retry prints the abort too) is
                                 # found by its waveform below and run once more; none is measured short
        (d.parent / "src.txt").write_text(src + "\n")
        (d.parent / "sim_s.txt").write_text(f"{time.time() - t1:.1f}\n")
    t = time.time()
    if decks:
        with ThreadPoolExecutor(max_workers=tool_run.jobs(len(decks))) as ex:
            list(ex.map(one, decks))
    dt = time.time() - t
    where.update({k: d.parent for d, g in zip(decks, groups) for k in g})
    # a sample whose uic start gave no waveform at all (the in-deck retry then never runs): once
    # more from its own DC operating point, in a process of its own. (ss seed 17, which failed
    # both ways, was not numerical: its model is outside the physical range, see screen().)
    lost = [k for k in todo if not _complete(where[k] / f"mc_{k}.raw", corner)]
    if lost:
        d = deck(corner, lib, Path(f"{base}_opstart") / "tb_read_mc.sp", lost, section, uic=False)
        one(d)
        where.update({k: d.parent for k in lost})
        short_ = [k for k in lost if not _complete(where[k] / f"mc_{k}.raw", corner)]
        if short_:
            raise ngspice.SimFailed(f"read MC at {corner}: seeds {short_} gave no waveform to the stop time "
                                    f"from uic nor from their own operating point: see {d.parent / 'tb_read_mc.log'}")
    # simulation time behind the samples used (the reused folders' own runs included)
    dt = sum(float((d / "sim_s.txt").read_text()) for d in set(where.values()) if (d / "sim_s.txt").exists())
    runs = [dict(measure_run(where[k] / f"mc_{k}.raw", corner), seed=k) for k in use]
    # samples that needed the retry from their own operating point (said in the report)
    retried = sorted({int(m) for d in set(where.values()) if (d / "tb_read_mc.log").exists()
                      for m in re.findall(r"RESULT retry (\d+)", (d / "tb_read_mc.log").read_text())}
                     | {k for k, d in where.items() if d.name.endswith("_opstart")})
    return dict(corner=corner, tag=tag, seeds=len(use), seed_list=use, invalid=invalid, runs=runs, sim_s=dt,
                parts=parts, retried=retried,
                **stats(runs))


def stats(runs: list[dict]) -> dict:
    sw = np.array([r["swing"] for r in runs], dtype=float)
    acc = np.array([r["access"] for r in runs], dtype=float)
    wrong = sum(1 for r in runs if not r["ok"])
    complete = bool(len(sw)) and not np.isnan(sw).any()
    mean, sd = (float(sw.mean()), float(sw.std(ddof=1))) if complete and len(sw) > 1 else (math.nan, math.nan)
    return dict(wrong=wrong, swing_mean=mean, swing_sigma=sd, swing_m3s=mean - 3 * sd,
                swing_min=float(np.nanmin(sw)) if len(sw) and not np.isnan(sw).all() else math.nan,
                access_max=float(np.nanmax(acc)) if len(acc) and not np.isnan(acc).all() else math.nan,
                access_mean=float(np.nanmean(acc)) if len(acc) and not np.isnan(acc).all() else math.nan)


def rows(res: list[dict]) -> list[tuple]:
    """Gate rows; a corner with fewer than SEEDS runs gives no row value (40 are required)."""
    out = []
    for r in res:
        full = r["seeds"] >= SEEDS
        v = round(r["swing_m3s"] * 1e3, 2) if full and not math.isnan(r["swing_m3s"]) else math.nan
        n = sum(1 for x in r["runs"] if not math.isnan(x["swing"]))      # runs that produced a figure
        out.append(("bl_swing_mc", r["corner"], v, BENCH, n))
        out.append(("read_mc_wrong", r["corner"], r["wrong"] if full else math.nan, BENCH, r["seeds"]))
    return out


def sa_offset() -> dict:
    """{corner: (|mean| + 3 sigma) mV} from the committed column report's 40-seed offset table."""
    out = {}
    txt = (ROOT / "reports" / "column.md").read_text()
    for m in re.finditer(r"^\| (tt|ss|ff) \| (\d+) \| (\S+) \| (\S+) \| (\S+) \| (\S+) \|", txt, re.M):
        out[m.group(1)] = dict(seeds=int(m.group(2)), mean=float(m.group(3)), sigma=float(m.group(4)),
                               total=float(m.group(6)))
    return out


# replica detector nfet sizing study (XMN_DN, drawn 1.68 um): swing and access at the corners that
# bound them
STUDY = (("detn_0.42", ("ss", "ff")), ("detn_1.68", ("ss", "ff")))


REUSE = False     # --reuse: keep complete samples already simulated on the same netlist


def variants(todo, jobs: int = 2) -> list[dict]:
    """[(tag, corner)] with tag a bench_macro.library() study variant: 40 seeds each."""
    from concurrent.futures import ThreadPoolExecutor
    libs = {tag: bm.library(tag) for tag, _ in todo}
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map(lambda tc: run_corner(tc[1], libs[tc[0]], tag=tc[0], reuse=REUSE), todo))


def run(short: bool = False, jobs: int = 2, corners=bm.CORNERS, report: bool = True,
        study: bool = False, netlist: Path | None = None) -> dict:
    """full: 40 seeds at tt, ss, ff (one process per corner, `jobs` at a time); short (CI): 40
    seeds at tt split over `jobs` processes (fewer seeds never make a row). `jobs` is capped by
    tool_run.jobs(); a sample depends only on its seed, not on the split."""
    from concurrent.futures import ThreadPoolExecutor
    t0 = time.time()
    lib = Path(netlist) if netlist else bm.library()     # netlist: e.g. the extracted macro (bench_macro.run)
    bm.GOOD_LIB = lib
    cs = ("tt",) if short else tuple(corners)
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        list(ex.map(bm.seed_op, cs))
    if short:
        res = [run_corner("tt", lib, parts=tool_run.jobs(jobs), reuse=REUSE)]
    else:
        with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
            res = list(ex.map(lambda c: run_corner(c, lib, reuse=REUSE), cs))
    rw = rows(res)
    ngspice.write_results(BUILD_ROOT / "results" / "macro_mc.csv", rw)
    extra = [(tag, c) for tag, cs in STUDY for c in cs] if study else []
    out = dict(results=res, rows=rw, wall=time.time() - t0, short=short, offset=sa_offset(),
               study=variants(extra, jobs) if extra else [])
    # every corner's figures kept in build/ (a later report of a partial run carries them)
    import json
    for r in res:
        (bm.BUILD / f"read_mc_{r['tag']}_{r['corner']}.json").write_text(json.dumps(r, default=float, indent=0))
    if report:
        ri.save(REPORT_INPUT, "bench_read_mc", out, "python -m plaquad.benches.bench_read_mc")
        write_reports(out)
    return out


REPORT_INPUT = "plaquad/read_mc_report"


def write_reports(out: dict, folder: Path = ROOT / "reports") -> list[Path]:
    """reports/macro_read_mc.md and its histogram from the saved results (report_input.json)."""
    from plaquad.benches import macro_report
    return macro_report.write_mc(out, folder / "macro_read_mc.md", folder / "macro_read_mc_hist.png")


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--study", action="store_true", help="also the replica detector sizing study")
    ap.add_argument("--reuse", action="store_true", help="keep complete samples of the same netlist")
    ap.add_argument("--corners", default=",".join(bm.CORNERS),
                    help="e.g. ss: only these corners (the report carries the other corners' committed lines)")
    ap.add_argument("--merge", action="store_true", help="stamp the rows and merge them into reports/results.csv "
                    "(as `python -m plaquad.flow.campaign --only bench_read_mc` does for all corners)")
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(ROOT / "reports"), help="report: the folder written")
    a = ap.parse_args()
    REUSE = a.reuse
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
        raise SystemExit(0)
    import os
    if a.merge:
        os.environ["PLAQUAD_CAMPAIGN"] = cid = f"{os.getpid()}-{int(time.time())}"
        print(f"campaign id {cid}", flush=True)
    run(a.short, a.jobs, corners=tuple(a.corners.split(",")), study=a.study)
    if a.merge:
        from plaquad.flow import campaign
        campaign.merge(campaign.stamp(campaign.RESULTS, cid))
