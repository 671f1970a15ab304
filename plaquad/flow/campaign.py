"""The main job: run every bench (full or short form) at its corners, write reports and the
results CSVs, then hold everything against the spec table.

Each bench module exposes `run(short: bool, jobs: int) -> None` writing build/results/<name>.csv
(rows id,corner,value,bench) and its reports; add a new bench to BENCHES, nothing else.

    python -m plaquad.flow.campaign [--jobs N] [--only X,Y] [--force]    the full form (`make`)
    python -m plaquad.flow.campaign --short [--jobs N]                   the short form (`make short`)
    python -m plaquad.flow.campaign times          the benches' recorded run times (committed reports)

Progress: before each bench `bench i of N: <module> (last recorded time ...)` and why it runs or
is skipped, after it `<module> done in T, elapsed E`, each line with the time of day, flushed.

Resuming: a bench whose results are fresh is not run again (`--force` runs every bench). Fresh =
a completion record BUILD_ROOT/campaign/<module>.json (written only after the bench's run and the
merge of its rows into the summary succeeded) of the same form, the bench module's source
unchanged since (its digest is in the record) and, for every bench name its rows carry, the
provenance digest (plaquad/flow/provenance.py) equal to the current one. An unknown digest is
never fresh, and neither is a bench whose rows name no circuit (nothing to compare).

The short form (the CI forms of the benches, fewer seeds and corners) writes into build/ only:
it copies the source tree to BUILD_ROOT/short/tree (the bench modules write their reports next
to their sources) and runs there, its build folder the copy's own build/; it never touches
reports/, the committed summary, README.md or a datasheet. It ends with a limit check of
the values it measured (short-form values are not sign-off figures: too few seeds).
"""
from __future__ import annotations

import argparse
import csv
import datetime
import hashlib
import importlib
import importlib.util
import json
import os
import re
import shutil
import sys
import time
import traceback
from pathlib import Path

from plaquad.flow import provenance
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]

# (owner block/cell, module) in bottom-up order: cell, column, array, periphery, macro
BENCHES = [
    ("cells", "plaquad.benches.bench_strike"),
    ("cells", "plaquad.benches.bench_layout"),
    ("qccm12t", "plaquad.benches.bench_cell"),
    ("qccm12t", "plaquad.benches.bench_margin"),
    ("qccm12t", "plaquad.benches.bench_strike_sleep"),
    ("colpath", "plaquad.benches.bench_column"),
    ("senseamp", "plaquad.benches.bench_offset_pex"),     # sense offset on the extracted senseamp (sign-off)
    ("periphery", "plaquad.benches.bench_periphery"),
    ("plaquad", "plaquad.benches.bench_macro"),
    ("plaquad", "plaquad.benches.bench_precharge"),
    ("plaquad", "plaquad.benches.bench_read_mc"),
    ("plaquad", "plaquad.benches.bench_macro_layout"),
    ("plaquad", "plaquad.benches.bench_macro_pex"),       # the macro benches on the extracted layout (after its PEX)
    ("plaquad", "plaquad.benches.bench_macro_ir"),        # supply IR drop under switching, extracted macro (no gate row)
    ("plaquad", "plaquad.benches.bench_sleep"),
    ("plaquad", "plaquad.benches.bench_macro_drv"),       # macro DRV: extracted array + header, VRET ramp
    ("plaquad", "plaquad.benches.bench_timing"),          # the datasheet's timing diagram (one write, one read)
    ("plaquad", "plaquad.benches.bench_shmoo"),           # minimum period over VDD x corner (schematic macro)
]

RESULTS = BUILD_ROOT / "results"
RECORDS = BUILD_ROOT / "campaign"
FIELDS = ["id", "corner", "value", "bench", "runs", "digest"]
SHORT_MARK = ".short_form_copy"      # in the root of the copy the short form runs in


class BenchFailed(RuntimeError):
    """A bench raised: the campaign stops and names it (never a silent skip)."""


# ---- progress ----------------------------------------------------------------------------------
def say(msg: str) -> None:
    print(f"[{time.strftime('%H:%M:%S')}] {msg}", flush=True)


def dur(s: float) -> str:
    s = int(round(s))
    if s < 60:
        return f"{s} s"
    if s < 3600:
        return f"{s // 60} min {s % 60:02d} s"
    return f"{s // 3600} h {s % 3600 // 60:02d} min"


# ---- completion records and freshness ---------------------------------------------------------
def source_digest(module: str) -> str:
    """Digest of the bench module's own source file."""
    try:
        spec = importlib.util.find_spec(module)
    except (ImportError, ValueError) as e:
        return f"unknown({type(e).__name__})"
    if spec is None or not spec.origin or not Path(spec.origin).is_file():
        return "unknown(no source)"
    return hashlib.sha256(Path(spec.origin).read_bytes()).hexdigest()[:16]


known = provenance.known      # a digest that names a circuit: not empty, no part unknown(...) or no-layout


def record_path(records: Path, module: str, short: bool) -> Path:
    return records / f"{module}{'.short' if short else ''}.json"


def read_record(records: Path, module: str, short: bool) -> dict | None:
    p = record_path(records, module, short)
    try:
        rec = json.loads(p.read_text())
    except (OSError, ValueError):
        return None
    return rec if isinstance(rec, dict) else None


def write_record(records: Path, module: str, short: bool, wall_s: float, rows: list[dict]) -> Path:
    """Written only after the bench's run (and, full form, the merge of its rows) succeeded."""
    records.mkdir(parents=True, exist_ok=True)
    rec = dict(module=module, form="short" if short else "full",
               finished=datetime.datetime.now().isoformat(timespec="seconds"), wall_s=round(wall_s, 1),
               source=source_digest(module), digests={r["bench"]: r["digest"] for r in rows})
    p = record_path(records, module, short)
    tmp = p.with_suffix(".tmp")
    tmp.write_text(json.dumps(rec, indent=1, sort_keys=True) + "\n")
    tmp.replace(p)
    return p


def freshness(records: Path, module: str, short: bool) -> tuple[bool, str]:
    """(fresh, why): fresh only when every term of the module docstring holds."""
    p = record_path(records, module, short)
    if not p.exists():
        return False, f"no completion record ({p.name}): not completed in an earlier campaign"
    rec = read_record(records, module, short)
    if rec is None:
        return False, f"completion record {p} unreadable"
    src = source_digest(module)
    if not known(src):
        return False, f"source digest of {module} is {src}"
    if rec.get("source") != src:
        return False, f"{module} source changed since ({rec.get('source')} -> {src})"
    dig = rec.get("digests")
    if not isinstance(dig, dict) or not dig:
        return False, "its rows name no circuit: freshness cannot be shown"
    for bench, old in sorted(dig.items()):
        if not known(str(old)):
            return False, f"{bench}: recorded digest {old} is unknown"
        now = provenance.digest(bench)
        if not known(now):
            return False, f"{bench}: digest now {now}"
        if now != old:
            return False, f"{bench}: circuit changed since ({old} -> {now})"
    return True, (f"fresh: completed {rec.get('finished')} in {dur(float(rec.get('wall_s', 0)))}, "
                  f"same source, same digests of {len(dig)} bench name(s)")


def last_time(records: Path, module: str, short: bool) -> str:
    rec = read_record(records, module, short)
    if rec and "wall_s" in rec:
        return f"{dur(float(rec['wall_s']))}, run of {rec.get('finished')}"
    if not short:
        t = report_times().get(module.rsplit(".", 1)[-1])
        if t and t["est_s"] is not None:
            return f"{dur(t['est_s'])} from {', '.join(dict.fromkeys(s['report'] for s in t['sources']))}"
    return "none recorded"


# ---- the run ---------------------------------------------------------------------------------
def select(benches: list, only: str | None) -> list:
    if not only:
        return list(benches)
    want = set(only.split(","))
    sel = [(o, m) for o, m in benches if want & {o, m.rsplit(".", 1)[-1]}]
    if not sel:
        raise BenchFailed(f"--only {only}: no bench of the campaign matches")
    return sel


def run_benches(benches: list | None = None, *, short: bool = False, jobs: int = 8, force: bool = False,
                only: str | None = None, results: Path | None = None, summary: Path | None = None,
                records: Path | None = None) -> list[tuple[str, float | None]]:
    """Run the benches in order; returns (module, seconds or None when skipped). A bench that
    raises stops the campaign: BenchFailed names it. The full form merges each bench's rows into
    `summary` (default the committed one) before its completion record is written; results and
    records default to RESULTS and RECORDS."""
    results, records = results or RESULTS, records or RECORDS
    summary = summary or spec_check.SUMMARY
    sel = select(BENCHES if benches is None else benches, only)
    t_all = time.time()
    cid = f"{os.getpid()}-{int(t_all)}"
    env0 = os.environ.get("PLAQUAD_CAMPAIGN")
    try:
        return _run_each(sel, short, jobs, force, results, summary, records, cid, t_all)
    finally:
        if env0 is None:
            os.environ.pop("PLAQUAD_CAMPAIGN", None)
        else:
            os.environ["PLAQUAD_CAMPAIGN"] = env0


def _run_each(sel, short, jobs, force, results, summary, records, cid, t_all) -> list:
    n, timing = len(sel), []
    say(f"campaign, {'short' if short else 'full'} form: {n} benches, jobs {jobs}"
        f"{', --force: every bench runs' if force else ''}; completion records in {records}")
    for i, (owner, mod) in enumerate(sel, start=1):
        say(f"bench {i} of {n}: {mod} (last recorded time {last_time(records, mod, short)})")
        fresh, why = (False, "--force") if force else freshness(records, mod, short)
        if fresh:
            say(f"  skipped, {why}")
            timing.append((mod, None))
            continue
        say(f"  runs: {why}")
        # each bench its own id: the rows it wrote are told from any other's by their `campaign` column
        os.environ["PLAQUAD_CAMPAIGN"] = bid = f"{cid}-{i}"
        t = time.time()
        try:
            importlib.import_module(mod).run(short=short, jobs=jobs)
            rows = stamp(results, bid)
            if not short:     # CI's short forms (fewer seeds) never replace sign-off figures
                merge(rows, summary)
        except (Exception, SystemExit) as e:
            say(f"{mod} FAILED after {dur(time.time() - t)}: {type(e).__name__}: {e}")
            traceback.print_exc()
            sys.stderr.flush()
            raise BenchFailed(f"bench {i} of {n}, {mod}, raised {type(e).__name__}: {e}") from e
        dt = time.time() - t
        write_record(records, mod, short, dt, rows)
        timing.append((mod, dt))
        say(f"{mod} done in {dur(dt)}, elapsed {dur(time.time() - t_all)} ({len(rows)} result rows)")
    ran = [dt for _, dt in timing if dt is not None]
    say(f"campaign benches done: {len(ran)} run, {n - len(ran)} skipped as fresh, "
        f"wall time {dur(time.time() - t_all)}")
    return timing


def stamp(folder: Path, campaign_id: str) -> list[dict]:
    """Rows the bench of this campaign id wrote (their `campaign` column), each stamped with the
    digest of the circuit it was measured on (plaquad/flow/provenance.py), taken now, right after the run."""
    rows = []
    for f in sorted(folder.glob("*.csv")):
        for r in csv.DictReader(open(f, newline="")):
            if r.get("campaign") != campaign_id:
                continue
            rows.append(dict(id=r["id"], corner=r["corner"], value=r["value"], bench=r.get("bench") or f.stem,
                             runs=r.get("runs") or "", digest=provenance.digest(r.get("bench") or f.stem)))
    return rows


def merge(new: list[dict], summary: Path = spec_check.SUMMARY) -> None:
    """The committed summary keeps the latest row per (id, corner, bench). Several partial
    campaigns (`--only`) may run at once: the read-modify-write is done under a file lock."""
    import fcntl
    summary.parent.mkdir(parents=True, exist_ok=True)
    with open(summary.with_suffix(".lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        _merge(new, summary)


def _merge(new: list[dict], summary: Path) -> None:
    old = list(csv.DictReader(open(summary, newline=""))) if summary.exists() else []
    keep = {(r["id"], r["corner"], r["bench"]): r for r in old}
    keep.update({(r["id"], r["corner"], r["bench"]): r for r in new})
    tmp = summary.with_suffix(".tmp")
    with open(tmp, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=FIELDS)
        w.writeheader()
        for k in sorted(keep):
            w.writerow({c: keep[k].get(c, "") for c in FIELDS})
    tmp.replace(summary)


# ---- the short form: a copy of the tree under build/ ------------------------------------------
SHORT_DIR = BUILD_ROOT / "short"
COPY_SKIP = {"build", ".git", "runs", "__pycache__", ".pytest_cache"}


def short_copy(dst: Path = SHORT_DIR / "tree") -> Path:
    """The source tree copied to `dst`, its sources made anew each time; the copy's own build/
    (where its benches write, its completion records included) is kept, so a second run resumes.
    The build folder is the copy's build/ (not one beside it): benches name their decks relative
    to the tree they run from."""
    if dst.exists():
        for p in dst.iterdir():
            if p.name != "build":
                shutil.rmtree(p) if p.is_dir() and not p.is_symlink() else p.unlink()
    shutil.copytree(ROOT, dst, dirs_exist_ok=True,
                    ignore=lambda d, names: [n for n in names if n in COPY_SKIP
                                             or n.endswith((".raw", ".lock", ".tmp"))])
    (dst / SHORT_MARK).write_text(f"the short form's copy of {ROOT}: nothing here is committed\n")
    return dst


def short_in_copy(argv: list[str]) -> int:
    """Run `campaign --short` in a copy of the tree, BUILD_ROOT/short/tree, whose build folder is
    its own build/."""
    import subprocess
    tree = short_copy()
    env = dict(os.environ, PYTHONPATH=str(tree))
    env.pop("PLAQUAD_BUILD", None)
    say(f"short form: source tree copied to {tree}; it writes into {SHORT_DIR} only")
    return subprocess.run([sys.executable, "-m", "plaquad.flow.campaign", *argv], cwd=tree, env=env).returncode


def short_limits(results: Path | None = None, spec: Path = ROOT / "spec/spec.csv") -> bool:
    """The values the short form measured against the spec's limits, printed. False when a value
    of a row's sign-off bench (annotations such as ' (short, nominal)' aside) is outside its limit
    or no measurement; a supporting or other bench's value outside a limit is listed (the gate
    shows such figures beside the sign-off value, never judges them)."""
    rows = {r["id"]: r for r in spec_check.load_spec(spec)}
    table, _ = spec_check.check(list(rows.values()), spec_check.load_results(results or RESULTS))
    bad = [t for t in table if t["status"] != "PASS"]
    failing = []
    say(f"short form limit check: {len(table) - len(bad)} of {len(table)} values inside their limits "
        "(short-form values, not sign-off figures)")
    for t in bad:
        r, base = rows[t["id"]], t["bench"].split(" ")[0]
        role = "sign-off bench" if base == r["bench"] else \
            "supporting bench, not judged by the gate" if base in r["support_list"] else "not a bench of the row"
        if role == "sign-off bench":
            failing.append(t)
        print(f"  {t['status'] if role == 'sign-off bench' else 'outside the limit'}: {t['id']} {t['corner']} = "
              f"{spec_check.fmt(t['measured'])} {t['unit']} "
              f"(limit {spec_check.fmt(t['limit'])}, {t['bench']}: {role})", flush=True)
    return not failing


# ---- the benches' recorded run times (committed reports) -------------------------------------
# per bench: the reports that record how long its run took. kind 'wall': the run's wall time;
# 'ngspice': the simulation time behind a run that re-measured earlier simulations (their wall
# time is the re-measure's). `what` is a regex of the text holding the time(s) (every
# `<number> s|min|h` in its group 1 is summed), or `column:<header>` (a table column, summed).
# basis: how the bench's share of a fresh job is estimated: 'wall', or ('ngspice', n): the
# ngspice time spread on the n processes the report names.
RUN_TIMES: dict[str, dict] = {
    "bench_strike": dict(basis="wall", sources=[
        ("recovery_matrix.md", "wall", r"Campaign wall time \(matrix[^)]*\): (.*)"),
        ("qcrit.md", "wall", r"Wall time: (.*)")],
        note="the extracted cell's matrix and Qcrit (recovery_matrix_pex.md) have no recorded time"),
    "bench_layout": dict(basis="wall", sources=[]),
    "bench_cell": dict(basis="wall", sources=[("cell_figures.md", "wall", r"Wall time of this run [^:]*: (.*)")]),
    "bench_margin": dict(basis="wall", sources=[("cell_margins.md", "wall", "column:wall (s)")],
                         note="sum of the per-corner runs; the butterfly and sensitivity studies not timed"),
    "bench_strike_sleep": dict(basis="wall", sources=[("strike_sleep.md", "wall", r"^Wall time \([^)]*\): (.*)")]),
    "bench_column": dict(basis="wall", sources=[("column.md", "wall", r"wall time ([\d.]+ (?:s|min))")]),
    "bench_offset_pex": dict(basis="wall", sources=[("sense_offset_pex.md", "wall", r"Wall time of this run: ([\d.]+ s)")]),
    "bench_periphery": dict(basis="wall", sources=[("periphery.md", "wall", r"\(wall time ([\d.]+ s)\)")]),
    "bench_macro": dict(basis="wall", sources=[("macro.md", "wall", r"^Whole run [^:]*: (.*)")]),
    "bench_precharge": dict(basis="wall", sources=[("macro_precharge.md", "wall", r"wall time ([\d.]+ min)")]),
    "bench_read_mc": dict(basis=("ngspice", 2), sources=[
        ("macro_read_mc.md", "wall", r"wall time of this call ([\d.]+ min)"),
        ("macro_read_mc.md", "ngspice", "column:ngspice s (all seeds)")],
        note="its recorded call re-ran ss only (tt, ff carried): the ngspice time of the three corners, 2 at a time"),
    "bench_macro_layout": dict(basis="wall", sources=[("macro_layout.md", "wall", "column:time (s)")],
                               note="KLayout DRC and netgen LVS; Magic DRC not timed"),
    "bench_macro_pex": dict(basis=("ngspice", 4), sources=[
        ("macro_pex.md", "wall", r"^Wall time ([\d.]+ s)"),
        ("macro_pex.md", "ngspice", r"ngspice time of those runs ([\d.]+ min)")],
        note="its recorded run re-measured earlier simulations (REUSE): their ngspice time, 4 at a time"),
    "bench_macro_ir": dict(basis=("ngspice", 2), sources=[
        ("macro_ir.md", "wall", r"^Wall time ([\d.]+ s)"),
        ("macro_ir.md", "ngspice", "column:sim s")],
        note="its recorded run re-measured earlier simulations (--reuse): their ngspice time, 2 at a time"),
    "bench_sleep": dict(basis=("ngspice", 2), sources=[
        ("sleep.md", "ngspice", "column:sim (s)"), ("sleep_pex.md", "ngspice", "column:sim (s)")],
        note="no wall time recorded: the ngspice time of its runs, 2 at a time"),
    "bench_macro_drv": dict(basis=("ngspice", 4), sources=[
        ("macro_drv.md", "wall", r"its wall time: ([\d.]+ min)"),
        ("macro_drv.md", "ngspice", r"ngspice time of all 55 decks [^:]*: ([\d.]+ h)")],
        note="its recorded run took 51 of 55 decks from its cache: the ngspice time of all 55, 4 at a time"),
    "bench_timing": dict(basis="wall", sources=[]),
    "bench_shmoo": dict(basis=("ngspice", 2), sources=[
        ("macro_shmoo.md", "wall", r"Wall time of the run that wrote this: ([\d.]+ min)"),
        ("macro_shmoo.md", "ngspice", r"([\d.]+) ngspice-min in all")],
        note="its recorded run re-measured earlier simulations: their ngspice time, 2 at a time"),
}
UNIT_S = {"s": 1.0, "min": 60.0, "h": 3600.0}


def _seconds(text: str, default_unit: str | None = None) -> float | None:
    pairs = re.findall(r"(\d+(?:\.\d+)?)\s*(s|min|h)\b", text)
    if pairs:
        return sum(float(v) * UNIT_S[u] for v, u in pairs)
    if default_unit and re.fullmatch(r"\s*\d+(?:\.\d+)?\s*", text):
        return float(text) * UNIT_S[default_unit]
    return None


def _column_sum(lines: list[str], header: str) -> tuple[float | None, int]:
    """Sum of the numeric cells of every markdown table column named `header` (unit s), and the
    line number (1-based) of its first value; (None, 0) when no such column holds a number."""
    total, first, col = 0.0, 0, None
    found = False
    for n, line in enumerate(lines, start=1):
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.lstrip().startswith("|") else None
        if cells is None:
            col = None
            continue
        if header in cells:
            col = cells.index(header)
            continue
        if col is not None and col < len(cells) and re.fullmatch(r"\d+(?:\.\d+)?", cells[col]):
            total += float(cells[col])
            first = first or n
            found = True
    return (total, first) if found else (None, 0)


def read_time(report: Path, what: str) -> tuple[float | None, int]:
    """(seconds, line number) of one recorded time in a committed report; (None, 0) if absent."""
    if not report.exists():
        return None, 0
    lines = report.read_text().splitlines()
    if what.startswith("column:"):
        return _column_sum(lines, what.split(":", 1)[1])
    rx = re.compile(what)
    for n, line in enumerate(lines, start=1):
        m = rx.search(line)
        if m:
            unit = "min" if "ngspice-min" in what else None
            s = _seconds(m.group(1), unit)
            if s is not None:
                return s, n
    return None, 0


def line_date(report: Path, lineno: int) -> str:
    """The date of the commit that last wrote that line of the report (git blame), '-' without git."""
    from plaquad.flow import tool_run
    try:
        r = tool_run.run(["git", "-C", str(ROOT), "blame", "--porcelain", "-L", f"{lineno},{lineno}", "--",
                          str(report.relative_to(ROOT))])
    except (OSError, ValueError):
        return "-"
    m = re.search(r"^committer-time (\d+)", r.stdout, re.M)
    if r.returncode or not m:
        return "-"
    return datetime.datetime.fromtimestamp(int(m.group(1)), datetime.timezone.utc).strftime("%Y-%m-%d")


def report_times(reports: Path = ROOT / "reports", dates: bool = False) -> dict[str, dict]:
    """bench -> dict(sources=[dict(report, kind, s, date)], wall_s, ngspice_s, est_s, basis, note)."""
    out = {}
    for bench, spec in RUN_TIMES.items():
        srcs = []
        for rep, kind, what in spec["sources"]:
            s, n = read_time(reports / rep, what)
            if s is None:
                continue
            srcs.append(dict(report=f"reports/{rep}", kind=kind, s=s,
                             date=line_date(reports / rep, n) if dates else ""))
        wall = sum(x["s"] for x in srcs if x["kind"] == "wall") if any(x["kind"] == "wall" for x in srcs) else None
        sim = sum(x["s"] for x in srcs if x["kind"] == "ngspice") if any(x["kind"] == "ngspice" for x in srcs) else None
        basis = spec["basis"]
        if basis == "wall":
            est = wall
        else:
            est = sim / basis[1] if sim is not None else None
        out[bench] = dict(sources=srcs, wall_s=wall, ngspice_s=sim, est_s=est, basis=basis, note=spec.get("note", ""))
    return out


TIMES_BEGIN = "<!-- times:begin (written by `python -m plaquad.flow.campaign times --readme README.md`) -->"
TIMES_END = "<!-- times:end -->"


def write_times(readme: Path, table: str) -> None:
    text = readme.read_text()
    if TIMES_BEGIN not in text or TIMES_END not in text:
        raise SystemExit(f"{readme}: run-time table markers missing")
    pre, rest = text.split(TIMES_BEGIN, 1)
    readme.write_text(pre + TIMES_BEGIN + "\n\n" + table + "\n\n" + TIMES_END + rest.split(TIMES_END, 1)[1])


def times_table(t: dict[str, dict]) -> str:
    def h(s):
        return "-" if s is None else f"{s / 60:.1f}"
    L = ["| bench | recorded wall (min) | ngspice time (min) | share of a fresh job (min) | from (report, date) | note |",
         "|---|---|---|---|---|---|"]
    for bench, r in t.items():
        src = "; ".join(f"{x['report']} ({x['kind']}, {x['date'] or '-'})" for x in r["sources"]) or "no recorded time"
        basis = "" if r["basis"] == "wall" or r["est_s"] is None else f" (ngspice / {r['basis'][1]})"
        L.append(f"| {bench} | {h(r['wall_s'])} | {h(r['ngspice_s'])} | {h(r['est_s'])}{basis} | {src} | {r['note']} |")
    est = sum(r["est_s"] for r in t.values() if r["est_s"] is not None)
    none = [b for b, r in t.items() if r["est_s"] is None]
    L += ["", f"Sum of the shares: {est / 60:.0f} min = {est / 3600:.1f} h; no recorded time: "
          f"{', '.join(none) if none else 'none'}."]
    return "\n".join(L)


# ---- entry ------------------------------------------------------------------------------------
def main(argv=None, benches: list | None = None) -> int:
    """benches: the (owner, module) list to run (default BENCHES; the tests give fake ones)."""
    if hasattr(sys.stdout, "reconfigure"):
        sys.stdout.reconfigure(line_buffering=True)  # progress shows as it happens, also into a pipe
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "times"])
    ap.add_argument("--jobs", type=int, default=8)
    ap.add_argument("--short", action="store_true", help="CI form (fewer seeds/corners where stated), "
                    "run in a copy of the tree under build/short/")
    ap.add_argument("--only", help="run only these benches: comma-separated owners (cells, qccm12t, colpath, "
                    "periphery, plaquad) or module names (bench_macro, ...)")
    ap.add_argument("--force", action="store_true", help="run every bench, fresh or not")
    ap.add_argument("--readme", type=Path, help="times: also write the table into this README")
    a = ap.parse_args(argv)
    if a.cmd == "times":
        table = times_table(report_times(dates=True))
        print(table)
        if a.readme:
            write_times(a.readme, table)
        return 0
    if a.short and not (ROOT / SHORT_MARK).exists():
        return short_in_copy(argv)
    t0 = time.time()
    try:
        run_benches(benches, short=a.short, jobs=a.jobs, force=a.force, only=a.only)
    except BenchFailed as e:
        say(f"CAMPAIGN STOPPED: {e}")
        return 1
    if a.short:
        ok = short_limits()
        say(f"short form finished in {dur(time.time() - t0)}: {'PASS' if ok else 'FAIL'}")
        return 0 if ok else 1
    say("the gate (reports/spec_check.md, README.md) and the macro datasheet")
    rc = spec_check.main(["--report", str(ROOT / "reports/spec_check.md"), "--readme", str(ROOT / "README.md")])
    # the macro datasheet is written with the gate table (as `make spec` does)
    from plaquad.benches import datasheet
    rc = datasheet.main([]) or rc
    say(f"campaign finished in {dur(time.time() - t0)}, exit {rc}")
    return rc


if __name__ == "__main__":
    sys.exit(main())
