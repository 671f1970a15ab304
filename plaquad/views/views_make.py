"""`make views`: write the integrator views from what has been characterised and drawn, never
losing a committed view.

Every view is made in a staging folder (BUILD_ROOT/views/stage/) and checked there; only when
every view was made and passed its check are the files that changed moved into place (each
through a temporary file beside it, then renamed). A file whose new bytes equal the committed
ones is left alone. When anything fails, no file is replaced and the exit status is 1.

  tests/cases/vectors/*.vec     from bench_macro's pattern functions (views_vectors), parsed back
  views/char/<corner>.json      the record of each Liberty corner: build/views/char/<corner>/char.json
                                (views_char) when it is complete; a corner not characterised in
                                build/ keeps its committed record and Liberty file (said so). A
                                build record that is there but incomplete or unreadable, or whose
                                timing comes from a lesser view than the committed record's
                                (schematic for extracted), is a failure
  views/plaquad__<corner>.lib   from that record (views_liberty); checked by lib_problems and
                                OpenSTA's read (no warning)
  views/char/pex_proof_*.json   build/views/pex_proof/*.json (views_pex_proof), when there
  views/plaquad.v               from the tt record and every timing corner's recovery
                                (views_verilog); checked by model_problems, Verilator and Icarus
                                on every vector file and the sleep bench
  views/README.md               from the records; every timing corner's bare hold slack by OpenSTA
                                (no sta or no Liberty: a failure, never a shorter README)
  views/plaquad.lef             from the macro layout blocks/plaquad/mag/plaquad.mag (Magic -> GDS
                                in build/); checked by views_lef.check against that GDS and the
                                tech LEF
Exit status: 0 when every view was made and checked (changed, equal to the committed file, or
kept with its committed record); 1 otherwise, with every failure printed and nothing replaced.
`--char CORNER...` runs the characterisation first (hours of ngspice; at most --jobs at once).
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from plaquad.views import views_lef
from plaquad.views import views_liberty
from plaquad.views import views_sta
from plaquad.views import views_vectors
from plaquad.views import views_verilog
from plaquad.views.views_char import LIB_CORNERS
from plaquad.views.views_liberty import LEAKAGE_ONLY, shown
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
TOP_MAG = ROOT / "blocks" / "plaquad" / "mag" / "plaquad.mag"
VIEWS = views_liberty.VIEWS
README = VIEWS / "README.md"
STAGE = BUILD_ROOT / "views" / "stage"
PROOFS = BUILD_ROOT / "views" / "pex_proof"
TIMING_CORNERS = [c for c in LIB_CORNERS if c not in LEAKAGE_ONLY]


class Run:
    """One `make views`: the files made so far (committed path -> staged file), notes, failures."""

    def __init__(self):
        self.staged: dict[Path, Path] = {}
        self.from_committed: dict[Path, Path] = {}     # Liberty file -> the committed record it is made from
        self.notes: list[str] = []
        self.failures: list[str] = []

    def stage(self, dest: Path, text: str) -> Path:
        p = STAGE / "files" / dest.relative_to(ROOT)
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        self.staged[dest] = p
        return p

    def step(self, what: str, f, *a):
        """f(*a); an exception is a failure named by `what` (the run goes on to report the rest)."""
        try:
            return f(*a)
        except Exception as e:          # every failure is reported, none ends the run unreported
            self.failures.append(f"{what}: {type(e).__name__}: {e}")
            return None


def stage_vectors(run: Run) -> list[Path]:
    out = []
    for name, txt in views_vectors.all_vectors().items():
        p = run.stage(views_vectors.VEC_DIR / f"{name}.vec", txt)
        views_vectors.parse(p)
        out.append(p)
    return out


def _lesser_timing(new: dict, old: dict) -> list[str]:
    """Timing parts measured on the extracted macro in `old` but not in `new`."""
    return [k for k in views_liberty.TIMING_KEYS if k != "leakage"
            and (old.get(k) or {}).get("view") == "extracted" and (new.get(k) or {}).get("view") != "extracted"]


def choose_record(run: Run, corner: str, rec_dir: Path) -> dict | None:
    """The record the views of `corner` are made from, copied to rec_dir/<corner>/char.json: the
    complete build record (staged as views/char/<corner>.json), else the committed one (kept).
    None (and a failure) when there is neither, or the build record is there but not usable."""
    build = views_liberty.record_path(corner)
    committed = VIEWS / "char" / f"{corner}.json"
    dest = views_liberty.record_path(corner, rec_dir)
    dest.parent.mkdir(parents=True, exist_ok=True)
    if build.exists():
        shutil.copy(build, dest)        # one read of a record a characterisation may be updating
        try:
            rec = views_liberty.load_char(corner, char_dir=rec_dir)
        except views_liberty.IncompleteChar as e:
            run.failures.append(f"{corner}: the characterisation {shown(build)} is not complete or not "
                                f"readable ({e}); {shown(committed)} and its Liberty file are kept")
            return None
        if committed.exists():
            lesser = _lesser_timing(rec, json.loads(committed.read_text()))
            if lesser:
                run.failures.append(f"{corner}: {shown(build)} has {lesser} from a lesser view than the "
                                    f"extracted macro of {shown(committed)}; that record is kept")
                return None
        run.stage(committed, dest.read_text())
        run.notes.append(f"{corner}: from the characterisation {shown(build)}")
        return rec
    if not committed.exists():
        run.failures.append(f"{corner}: no Liberty can be made: not characterised in build/ ({shown(build)} "
                            f"missing) and no committed record {shown(committed)} "
                            f"(make views VIEWS_CHAR={corner})")
        return None
    shutil.copy(committed, dest)
    try:
        rec = views_liberty.load_char(corner, char_dir=rec_dir)
    except views_liberty.IncompleteChar as e:
        run.failures.append(f"{corner}: the committed record {shown(committed)} is not complete ({e})")
        return None
    run.notes.append(f"{corner}: not characterised in build/ ({shown(build)} missing): the committed record "
                     f"{shown(committed)} is kept and views/plaquad__{corner}.lib is made from it")
    run.from_committed[VIEWS / f"plaquad__{corner}.lib"] = committed
    return rec


def stage_lib(run: Run, corner: str, rec_dir: Path) -> Path:
    txt = views_liberty.text(corner, rec_dir)
    bad = views_liberty.lib_problems(txt, corner)
    if bad:
        raise views_liberty.LibertyProblems("; ".join(bad))
    p = run.stage(VIEWS / f"plaquad__{corner}.lib", txt)
    warn = views_sta.read_warnings(p, STAGE / "sta" / f"read_{corner}")
    if warn:
        raise views_sta.StaFailed(f"OpenSTA warns reading it: {warn[:5]}")
    return p


def stage_proofs(run: Run) -> None:
    for pf in sorted(PROOFS.glob("*.json")):
        pr = json.loads(pf.read_text())
        missing = [k for k in ("corner", "pattern", "rows", "all_same", "clk_dout_max_diff_s") if k not in pr]
        if missing:
            raise ValueError(f"{shown(pf)} lacks {missing}")
        run.stage(VIEWS / "char" / f"pex_proof_{pf.name}", pf.read_text())


def proofs_in_effect(run: Run) -> list[tuple[Path, dict]]:
    """(committed path, record) of every pex proof: the committed ones, replaced by new ones."""
    paths = {p: p for p in (VIEWS / "char").glob("pex_proof_*.json")}
    paths.update({d: s for d, s in run.staged.items() if d.name.startswith("pex_proof_")})
    return [(d, json.loads(paths[d].read_text())) for d in sorted(paths)]


def stage_verilog(run: Run, rec_dir: Path, vecs: list[Path]) -> None:
    t = views_verilog.timing(char_dir=rec_dir)
    missing = [c for c in TIMING_CORNERS if c not in t["wake"]]
    if missing:         # T_WAKE is the slowest corner's: a model without one would wake too early
        raise views_verilog.VerilogFailed(f"no recovery of {missing} for T_WAKE")
    p = run.stage(views_verilog.OUT, views_verilog.text(t))
    bad = views_verilog.check(p, STAGE / "verilog", vecs)
    if bad:
        raise views_verilog.VerilogFailed("; ".join(bad))


def hold_slacks(run: Run, recs: dict) -> dict[str, float]:
    """Bare hold slack of every timing corner on the Liberty file in effect (staged)."""
    out = {}
    for c in TIMING_CORNERS:
        lib = run.staged.get(VIEWS / f"plaquad__{c}.lib")
        if lib is None:
            run.failures.append(f"views/README.md: no Liberty file of {c} for its hold-slack line")
            continue
        v = run.step(f"views/README.md: hold slack of {c} (OpenSTA)", views_sta.bare_hold_slack,
                     lib, c, STAGE / "sta" / f"hold_{c}")
        if v is not None:
            out[c] = v
    return out


def readme_problems(txt: str, recs: dict) -> list[str]:
    """Parts the README must hold for the records: a hold-slack line per timing corner and a
    leakage row per corner."""
    bad = [f"no hold-slack line for {c}" for c in recs if c in TIMING_CORNERS
           and not any(l.startswith(f"- {c}: ADDR/DIN/WE hold") and "hold slack" in l for l in txt.splitlines())]
    bad += [f"no leakage row for {c}" for c in recs if not any(l.startswith(f"| {c} | ") and l.count("|") == 10
                                                               for l in txt.splitlines())]
    return bad


def stage_readme(run: Run, recs: dict) -> None:
    hold = hold_slacks(run, recs)
    if len(hold) != len([c for c in recs if c in TIMING_CORNERS]):
        raise RuntimeError("not written: a timing corner's hold slack is missing (see above)")
    txt = readme_text(recs, hold, proofs_in_effect(run))
    bad = readme_problems(txt, recs)
    if bad:
        raise RuntimeError("; ".join(bad))
    run.stage(README, txt)


def stage_lef(run: Run) -> None:
    if not TOP_MAG.exists():
        raise FileNotFoundError(f"no macro layout {shown(TOP_MAG)}: views/plaquad.lef cannot be made")
    gds = views_lef.mag_to_gds(TOP_MAG, BUILD_ROOT / "views" / "plaquad.gds")
    p = STAGE / "files" / "views" / "plaquad.lef"
    views_lef.write(gds, p, "plaquad", "plaquad")
    tlef = views_lef.tech_lef()
    bad = views_lef.check_file(p, gds, views_lef.sym_dirs("plaquad"), tlef)
    if bad:
        raise RuntimeError("; ".join(bad))
    run.stage(VIEWS / "plaquad.lef", p.read_text())


def install(run: Run) -> None:
    """Move every staged file into place (temporary file beside it, renamed); equal ones stay."""
    for dest, p in run.staged.items():
        new = p.read_bytes()
        rec = run.from_committed.get(dest)
        if dest.exists() and dest.read_bytes() == new:
            run.notes.append(f"kept {shown(dest)} (as committed)" if rec else f"unchanged {shown(dest)}")
            continue
        dest.parent.mkdir(parents=True, exist_ok=True)
        tmp = dest.with_name(f".{dest.name}.{os.getpid()}.tmp")
        tmp.write_bytes(new)
        tmp.replace(dest)
        run.notes.append(f"wrote {shown(dest)}" + (f" from its committed record {shown(rec)} (the writer's "
                                                     "output of that record changed)" if rec else ""))


def make(char=(), jobs: int = 2) -> Run:
    """Stage, check and (when everything passed) install every view; see the module docstring."""
    run = Run()
    shutil.rmtree(STAGE, ignore_errors=True)
    STAGE.mkdir(parents=True)
    if char:
        from plaquad.views.views_char import characterize
        for c in char:
            run.step(f"{c}: characterisation", lambda c=c: characterize(c, jobs, leakage_only=c in LEAKAGE_ONLY))
    vecs = run.step("tests/cases/vectors", stage_vectors, run) or []
    rec_dir = STAGE / "records"
    recs = {}
    for c in LIB_CORNERS:
        rec = run.step(f"{c}: record", choose_record, run, c, rec_dir)
        if rec is not None and run.step(f"views/plaquad__{c}.lib", stage_lib, run, c, rec_dir):
            recs[c] = rec
    run.step("views/char/pex_proof_*.json", stage_proofs, run)
    if len(recs) == len(LIB_CORNERS):
        run.step("views/plaquad.v", stage_verilog, run, rec_dir, vecs)
        run.step("views/README.md", stage_readme, run, recs)
    else:
        run.failures.append("views/plaquad.v and views/README.md: not made (a corner's record or Liberty "
                            "failed, above)")
    run.step("views/plaquad.lef", stage_lef, run)
    if run.failures:
        run.notes.append(f"NOTHING REPLACED: {len(run.failures)} failure(s); every committed view is as it was")
    else:
        install(run)
    return run


def readme_text(recs: dict[str, dict], hold: dict[str, float], proofs: list[tuple[Path, dict]]) -> str:
    """views/README.md: what each view is, where every figure comes from (netlist, resolution),
    and the characterised figures per corner (recs: the same records the Liberty files are
    written from; hold: each timing corner's bare hold slack, views_sta.bare_hold_slack; proofs:
    (committed path, record) of each views_pex_proof run). A timing corner without its hold
    slack raises KeyError: never a shorter README."""
    ns = lambda x: f"{x * 1e9:.3f}"
    L = ["# Plaquad integrator views", "",
         "Generated by `make views` (plaquad/views/views_make.py); do not edit. Every figure below is from",
         "ngspice runs of the transistor-level macro (plaquad/views/views_char.py), recorded in",
         "`views/char/<corner>.json`; the Liberty files are written from the same records.", "",
         "| view | what | made by |", "|---|---|---|",
         "| `plaquad__<corner>.lib` | NLDM CLK->DOUT (3 CLK slews x 3 loads), setup/hold (ADDR, DIN, WE, CE), SLEEP recovery/hold, min period and pulse widths, pin capacitance, read/write/idle-clock energy, leakage idle/sleep | plaquad/views/views_liberty.py |",
         "| `plaquad.v` | behavioural model: capture at CLK rise, DOUT held, SLEEP keeps data and reads X; specify timing from the tt Liberty | plaquad/views/views_verilog.py |",
         "| `plaquad.lef` | abstract from the macro layout: CLASS BLOCK, SIZE = GDS bbox, pins on tech-LEF layers, OBS | plaquad/views/views_lef.py |",
         "| `tests/cases/vectors/*.vec` | corner words x 3 patterns, March C- (rows 0,1,14,15), sleep/wake: the transistor bench's operations and expected reads | plaquad/views/views_vectors.py |",
         ""]
    if not TOP_MAG.exists():
        L += ["**plaquad.lef is not written yet**: the macro layout (blocks/plaquad/mag/plaquad.mag) does not",
              "exist; the writer and its OpenROAD test run on the array layout meanwhile.", ""]
    if recs:
        L += ["## Which netlist each figure comes from", "",
              "| corner | part | netlist (build/, frozen by content hash) |", "|---|---|---|"]
        for c, r in recs.items():
            for what, src in views_liberty.sources(r):
                L.append(f"| {c} | {what} | {src} |")
        L += ["", "- extracted: `make pex BLOCK=plaquad` (Magic R+C, flattened, every capacitance once;",
              "  plaquad/bench_macro_pex.fixed_netlist), frozen under build/views/char/net/; the decks are",
              "  written with schematic node names and rewritten to the extracted pieces",
              "  (bench_macro_pex.rewrite_deck: initial conditions on every piece of a net, probes at the",
              "  driven piece), waveforms read back under the schematic names (PexWave). No bench wire load:",
              "  the layout's wiring replaces it.",
              "- schematic: the committed gated top netlisted by xschem with bench_macro's wire load. Used",
              "  for leakage only: leakage is device leakage (a DC state), which wiring R and C do not change.",
              ""]
    for pf, pr in proofs:
        L += [f"## Harness on the extracted macro vs the extracted macro bench ({pr['corner']}, {pr['pattern']} corner words)", "",
              "plaquad/views/views_pex_proof.py: bench_macro_pex's corner-word bench (write the four corner words, read",
              "them back) and the same operations as views_char cycles, on one frozen extracted netlist, same",
              f"model and temperature; `{pf.relative_to(ROOT)}`.", "",
              "| op | word (row, A4) | expected | bench | harness | CLK->DOUT bench / harness (ns) |", "|---|---|---|---|---|---|"]
        for r in pr["rows"]:
            cd = (f"{r['clk_dout_bench'] * 1e9:.3f} / {r['clk_dout_harness'] * 1e9:.3f}"
                  if r.get("clk_dout_bench") is not None and r.get("clk_dout_harness") is not None else "-")
            L.append(f"| {r['op']} | ({r['row']}, {r['a4']}) | {r['expected']:#04x} | {r['bench']:#04x} | "
                     f"{r['harness']:#04x} | {cd} |")
        L += ["", f"Every word the same: {'yes' if pr['all_same'] else 'NO'}; largest CLK->DOUT difference "
              f"{pr['clk_dout_max_diff_s'] * 1e12:.0f} ps (the two stimuli place the input edges 25 ps apart relative to CLK).", ""]
    timing = {c: r for c, r in recs.items() if c not in views_liberty.LEAKAGE_ONLY}
    if timing:
        cs = list(timing)
        L += ["## Timing (ns) and pins", "", "| figure | " + " | ".join(cs) + " |", "|---|" + "---|" * len(cs)]
        row = lambda name, f: L.append(f"| {name} | " + " | ".join(f(timing[c]) for c in cs) + " |")
        mark = lambda v: " (range end)" if v.get("bounded") else ""
        row("trial clock period (bench period at the corner)", lambda r: ns(r["nldm"].get("period", 6e-9)))
        row("CLK->DOUT rise (min..max over slew x load)", lambda r: f"{ns(min(map(min, r['nldm']['cell_rise'])))}..{ns(max(map(max, r['nldm']['cell_rise'])))}")
        row("CLK->DOUT fall (min..max)", lambda r: f"{ns(min(map(min, r['nldm']['cell_fall'])))}..{ns(max(map(max, r['nldm']['cell_fall'])))}")
        for g in ("addr", "din", "we", "ce"):
            for k in ("setup", "hold"):
                row(f"{g.upper()} {k}", lambda r, key=f"{g}_{k}": ns(r[key]["value"]) + mark(r[key]))
        row("SLEEP fall -> CLK rise (recovery, from a settled sleep; next accesses at the trial period)",
            lambda r: ns(r["sleep_setup"]["value"]) + mark(r["sleep_setup"]))
        row("CLK rise -> SLEEP rise (hold: the write completes)", lambda r: ns(r["sleep_hold"]["value"]) + mark(r["sleep_hold"]))
        row("min period", lambda r: ns(r["min_period"]["value"]) + mark(r["min_period"]))
        row("min CLK high", lambda r: ns(r["min_high"]["value"]) + mark(r["min_high"]))
        row("min CLK low", lambda r: ns(r["min_low"]["value"]) + mark(r["min_low"]))
        row("CLK max transition (20-80 %, characterised)", lambda r: ns(max(r["nldm"]["slews"])))
        row("pin cap CLK / other inputs / SLEEP (fF)", lambda r: f"{r['nldm']['pin_cap']['CLK'] * 1e15:.2f} / "
            f"{max(v for k, v in r['nldm']['pin_cap'].items() if k not in ('CLK', 'SLEEP')) * 1e15:.2f} / {r['nldm']['pin_cap']['SLEEP'] * 1e15:.2f}")
        row("energy read / write / idle CLK edge (pJ)", lambda r: f"{r['nldm']['e_read'] * 1e12:.2f} / {r['nldm']['e_write'] * 1e12:.2f} / {r['nldm']['e_idle_clk'] * 1e12:.3f}")

        def searches(r):
            return {k: v for k, v in r.items() if isinstance(v, dict) and "history" in v}

        def res_max(r):       # final bracket of the searches that were narrowed (not range ends)
            b = [v["fail_at"] - v["value"] for v in searches(r).values() if v.get("fail_at") is not None]
            return ns(max(abs(x) for x in b)) if b else "-"
        row("search resolution: widest final bracket (ns)", res_max)

        def sim_min(r):     # every ngspice run of the record (searches: one per round)
            s = sum(v.get("sim_s", 0) if isinstance(v.get("sim_s"), (int, float)) else sum(v.get("sim_s", []))
                    for k, v in r.items() if isinstance(v, dict) and k != "leakage")
            n = sum(1 if isinstance(v.get("sim_s"), (int, float)) else len(v.get("sim_s", []))
                    for k, v in r.items() if isinstance(v, dict) and k != "leakage")
            return f"{s / 60:.0f} min in {n} rounds"
        row("ngspice time of the timing characterisation (sum over rounds)", sim_min)
        L.append("")

        def nr(r):      # rounds actually run per search (a search whose range all passed stops at 1)
            ns_ = [len(v["history"]) for v in searches(r).values()]
            return f"{min(ns_)}-{max(ns_)}"
        rounds = ", ".join(f"{c}: {r.get('k_points', '?')} points x {nr(r)} rounds" for c, r in timing.items())
        L += ["Setup/hold and the clock figures: smallest offset/width at which every trial passed, found",
              f"by a multi-point bisection ({rounds}; two switching directions per point) from the safe end",
              "of a range (views_char.ranges). Each figure is the conservative end of its final bracket: the",
              "true figure lies between it and the next point, which failed (the bracket is at most the",
              "'search resolution' row). '(range end)' = the whole search range passed, so the figure is a",
              "bound from the safe side. Negative = the input may change after the CLK rise (setup) /",
              "before it (hold). Recovery runs start from the settled sleep state (array on VRET, periphery",
              "supply VDDP at 0 V); the first CLK rises the trial offset after the SLEEP fall and the next",
              "accesses follow at the trial period (CLK high half of it): a read of the far word then of the",
              "near word (DOUT toggles every bit) and, separately, a write of the far word, a read of the",
              "near word and the far word's read-back (at the bench period, not at the min period).",
              "",
              "Min period, min CLK low and min CLK high: one trial (views_char.CLOCK_TRIAL; every cycle at",
              "period P with CLK high P/2, resp. at the bench period's half + the low width with CLK high",
              "half the bench period, resp. at the bench period with CLK high w): write a, write b, read a,",
              "read b (a, b: the two column pairs of one row), then write c (another row, b's column pair)",
              "and read it back in the next cycle, write c again and read b (another row on the bitlines",
              "just written); every write flips all eight bits of its word and every read's DOUT is the",
              "complement of the one before. The first form of the period/low trial (its first four",
              "cycles only) never read a word right after its write and gave a tt min period at which a",
              "read-back is wrong (tests/test_07_views_clock.py); the high trial's first form was write a,",
              "read a."]
        narrowed = [f"{c} {k}" for c, r in timing.items() for k in ("min_period", "min_low", "min_high")
                    if r[k].get("range_note")]
        if narrowed:
            L += [f"Searched over a narrowed range ({', '.join(narrowed)}; views_char --range): safe end the",
                  "bench period (1.25x at ss) / half of it, risky end the first failing point of the first form's",
                  "search (the previous record, whose trial is this one's first four cycles). The risky end is",
                  "never tested: a figure marked '(range end)' there is a bound from the safe side (nothing",
                  "shorter was tried on this netlist)."]
        L.append("")
    L += ["## Known limits (measured)", ""]
    for c, r in timing.items():
        pr = r.get("clk_slew_probe")
        if pr:
            L.append(f"- {c}: CLK edges (20-80 %) slower than the NLDM's, tried on the {pr.get('view', '?')} macro "
                     f"({Path(pr.get('netlist', '?')).name}; views_char.slew_probe: a write and its read-back per edge at "
                     f"the bench period): "
                     + ", ".join(f"{s * 1e9:.2f} ns {'works' if ok else 'FAILS'}" for s, ok in zip(pr["slews"], pr["ok"]))
                     + f". Functional only, no timing measured: the Liberty sets CLK max_transition to the largest "
                     f"NLDM slew ({max(r['nldm']['slews']) * 1e9:.3f} ns).")
    if any(r.get("clk_slew_probe") for r in timing.values()):
        from plaquad.views.views_char import TR_IN
        L += [f"- CLK max_transition stays at the largest NLDM slew although slower edges work where probed:",
              "  the setup/hold, recovery, SLEEP hold and clock-width figures are scalar constraints searched",
              f"  with a {TR_IN * 0.6 * 1e9:.2f} ns CLK edge (20-80 %; views_char.TR_IN), and a slower edge would need the",
              "  NLDM index extended and those constraints re-searched at that edge (not done)."]
    if not any(r.get("clk_slew_probe") for r in timing.values()):
        L += ["- CLK edges slower than 0.2 ns (20-80 %) are not characterised (the Liberty sets CLK",
              "  max_transition to 0.2 ns); the edge at which the control no longer launches was measured on",
              "  the schematic macro only (0.45 ns at tt), not on the extracted one."]
    for c, r in timing.items():
        hs = hold[c]
        worst = max(r[f"{g}_hold"]["value"] for g in ("addr", "din", "we"))
        L.append(f"- {c}: ADDR/DIN/WE hold up to {ns(worst)} ns; a bare sky130_fd_sc_hd__dfxtp_1 -> macro input "
                 f"path (tests/test_07_views_liberty.py tiny design, no hold buffers) has hold slack {hs:+.3f} ns"
                 + (" (integrators must hold-buffer)" if hs < 0 else ""))
    L += ["- SLEEP clamps DOUT to 0 and cuts the word line (WLENG) at once: a read's data does not survive",
          "  SLEEP; the SLEEP hold is the time a started write needs. The recovery includes the periphery",
          "  power-up from 0 V (blocks/pgate wake interlock).", ""]
    if recs:
        L += ["## Leakage (all inputs 0; sleep = SLEEP 1 from the settled sleep state, VRET 1.0 V)", "",
              "Idle: awake, mean over the last 5 ns of 20 ns. Sleep: mean over the last third of a 2 us run from",
              "the settled sleep state (array on VRET, periphery supply VDDP at 0 V; the drift column is last",
              "third minus middle third); power = VDD x |I(VDD)| + VRET x |I(VRET)| (a rail that sinks is no",
              "credit). VDDP at the end of the run is shown: it floats up to where the off header's leakage",
              "balances the periphery's.", "",
              "| corner | netlist | idle VDD (nA) | idle power (nW) | sleep VDD (nA) | sleep VRET (nA) | sleep power (nW) | drift (nA) | VDDP (V) |",
              "|---|---|---|---|---|---|---|---|---|"]
        for c, r in recs.items():
            k = r["leakage"]
            L.append(f"| {c} | {k.get('view', r.get('view', 'schematic'))} | {k['idle_vdd'] * 1e9:.2f} | {k['p_idle'] * 1e9:.2f} | "
                     f"{k['sleep_vdd'] * 1e9:.2f} | {k['sleep_vret'] * 1e9:.2f} | {k['p_sleep'] * 1e9:.2f} | "
                     f"{k.get('sleep_drift', float('nan')) * 1e9:.2f} | {k.get('sleep_vddp', float('nan')):.3f} |")
        L.append("")
    return "\n".join(L) + "\n"


def main(argv: list[str] | None = None) -> int:
    """`make views` (python -m plaquad.views.views_make --jobs 2 [--char CORNER...]): prints what
    was written, kept and failed; 0 when every view was made and checked, else 1."""
    ap = argparse.ArgumentParser()
    ap.add_argument("--char", nargs="*", default=[], choices=list(LIB_CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    run = make(a.char, a.jobs)
    for n in run.notes:
        print(n)
    for f in run.failures:
        print("FAILED:", f)
    sys.stdout.flush()
    return 1 if run.failures else 0


if __name__ == "__main__":
    sys.exit(main())
