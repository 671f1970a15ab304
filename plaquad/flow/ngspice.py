"""Run ngspice decks in build/ with the kit's models and parse `name = value` results."""
from __future__ import annotations

import csv
import math
import os
import re
import struct
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.flow import tool_run
from plaquad.flow.netlist import pdk_root

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {r["corner"]: r for r in csv.DictReader(open(ROOT / "spec/corners.csv"))}


# kit corners whose models this project's two devices read from the `continuous/` files alone
PLAIN_SECTIONS = ("tt", "ss", "ff", "sf", "fs")


def model_lib(section: str) -> str:
    """The kit's models for a deck. A plain corner (tt ss ff sf fs): the section's own `.param`
    switches and the files sky130_fd_pr__nfet_01v8 / pfet_01v8 read (continuous/parameters_*,
    models_global, models_fet), as `.include` lines in the kit section's order: 0.1 s to load
    instead of 6.5 s for the whole section (its diodes, resistors, capacitors, BJTs and legacy
    discrete models), the same currents (tests/test_00_model_lib.py compares both at every plain
    corner). A Monte Carlo section (`*_mm`, `mc`): the whole kit section, because the kit's other
    subckts draw random numbers while they are parsed and so set which sample a seed gives."""
    kit = pdk_root() / "sky130A/libs.tech/combined"
    if section not in PLAIN_SECTIONS:
        return f".lib {kit}/sky130.lib.spice {section}"
    txt = (kit / "sky130.lib.spice").read_text()
    m = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}", txt, re.M | re.S)
    if not m:
        raise ValueError(f"no section {section} in the kit library")
    out = [f"* kit section {section}: the switches and files nfet_01v8 / pfet_01v8 read"]
    for ln in m.group(1).splitlines():
        if re.match(r"\.param\s", ln, re.I):
            out.append(ln.strip())
        im = re.match(r"\.include\s+(continuous/(parameters_\w+|models_global|models_fet)\.spice)\s*$", ln)
        if im:
            out.append(f".include {kit / im.group(1)}")
    if not any("parameters_fet_" in x for x in out) or not any("models_fet" in x for x in out):
        raise RuntimeError(f"kit section {section} no longer has the expected includes")
    return "\n".join(out)


def cace_model_lib() -> str:
    """model_lib for a CACE template, whose corner is CACE{corner} (a plain corner: the five
    share their `.param` switches and differ only in parameters_fet_<corner>)."""
    kit = str(pdk_root() / "sky130A/libs.tech/combined")
    heads = {s: model_lib(s).replace(kit, "CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined")
             .replace(f"parameters_fet_{s}.spice", "parameters_fet_CACE{corner}.spice")
             .replace(f"kit section {s}:", "kit section CACE{corner}:") for s in PLAIN_SECTIONS}
    if len(set(heads.values())) != 1:
        raise RuntimeError("the kit's plain corners no longer differ only in parameters_fet_<corner>")
    return heads["tt"]


THREADS_LINE = "set num_threads=1"


def prepare_dir(d: Path) -> Path:
    """The kit's spinit as .spiceinit, plus `set num_threads=1`: one thread a ngspice run (the
    installed spinit gives 2); decks run side by side instead, one folder each (run_many)."""
    d.mkdir(parents=True, exist_ok=True)
    txt = (pdk_root() / "sky130A/libs.tech/combined/spinit").read_text()
    (d / ".spiceinit").write_text(txt.rstrip("\n") + f"\n{THREADS_LINE}\n")
    return d


def env() -> dict:
    """The environment of a ngspice run: OpenMP held to one thread as well."""
    return dict(os.environ, OMP_NUM_THREADS="1")


def guard(timeout: float | None) -> float:
    """The hang guard of a run: `timeout` when given, never below tool_run.GUARD_SIM (a busy
    machine must not end a run; the deck's own counts bound it)."""
    return max(float(timeout or 0), tool_run.GUARD_SIM)


def launch(deck: Path, timeout: float | None = None, wrap: list[str] = ()) -> subprocess.CompletedProcess:
    """`ngspice -b deck` in the deck's folder prepared by prepare_dir (one thread), under the hang
    guard (tool_run.TimedOut when reached), optionally behind a wrapper command (`/usr/bin/time
    -f ...`); the log goes beside the deck. The raw files the deck writes under a fixed name are
    deleted first. The caller judges the exit status and the output (check())."""
    prepare_dir(deck.parent)
    for name in written_raws(deck.read_text()):     # a raw of an earlier run is never read as this run's
        (deck.parent / name).unlink(missing_ok=True)
    r = tool_run.run([*wrap, "ngspice", "-b", deck.name], cwd=deck.parent, guard=guard(timeout), env=env())
    (deck.parent / (deck.stem + ".log")).write_text(r.stdout + r.stderr)
    return r


class SimFailed(RuntimeError):
    """A ngspice run that gave no figures: a non-zero exit, a run stopped at one of its own count
    limits, or an expected measurement missing, NaN or unreadable. The message names the deck, the
    exit status and what is missing; never read as a result."""


# ngspice's own words for a run stopped at one of its count limits (time step, Newton iterations,
# source/gmin stepping): the run stopped before its end, whatever the exit status says (a deck
# ending in `quit` exits 0 after an aborted transient)
LIMIT_MARKS = (r"timestep too small", r"simulation\(s\) aborted", r"analysis\s+\S*\s*aborted",
               r"too many iterations without convergence", r"iteration limit reached",
               r"transient op failed", r"operating point could not be simulated")
_LIMIT_RE = re.compile("|".join(LIMIT_MARKS), re.I)


def limit_hit(text: str) -> str | None:
    """The first line of a run's output by which ngspice says it stopped at a count limit, or None."""
    for line in text.splitlines():
        if _LIMIT_RE.search(line):
            return line.strip()
    return None


def _tail(text: str, n: int = 1500) -> str:
    return text[-n:].strip() or "(none)"


def check(deck: Path, r: subprocess.CompletedProcess, expect=()) -> str:
    """stdout of a finished launch() if the run is good, else SimFailed naming the deck, the exit
    status and why: a non-zero exit (never accepted, whatever the deck printed), a count limit
    hit (limit_hit), or a measurement of `expect` missing or NaN (measurements)."""
    why = None
    if r.returncode != 0:
        why = f"exit status {r.returncode}" + (" (killed by signal %d)" % -r.returncode if r.returncode < 0 else "")
    else:
        hit = limit_hit(r.stdout + "\n" + r.stderr)
        if hit:
            why = f"exit status 0, but the run stopped at a count limit: '{hit}'"
    if why:
        raise SimFailed(f"ngspice failed on {deck}: {why}\nstdout tail:\n{_tail(r.stdout)}\n"
                        f"stderr tail:\n{_tail(r.stderr)}")
    if expect:
        try:
            measurements(r.stdout, expect, deck)
        except SimFailed as e:
            raise SimFailed(f"ngspice on {deck}: exit status 0, but {e}\nstdout tail:\n{_tail(r.stdout)}") from None
    return r.stdout


def run(deck: Path, timeout: float | None = None, expect=()) -> str:
    """Run a deck in batch mode in its own folder; return stdout. Raises SimFailed on any failed
    run (check(): non-zero exit, count limit hit, a name of `expect` missing or NaN), and
    tool_run.TimedOut at the hang guard (`timeout`, at least tool_run.GUARD_SIM)."""
    return check(deck, launch(deck, timeout), expect)


def run_many(decks: list[Path], jobs: int | None = None, expect=()) -> list[str]:
    """run() on every deck, at most tool_run.jobs(jobs) at once; outputs in the decks' order.
    `expect`: the measurements every deck must print."""
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map((lambda d: run(d, expect=expect)) if expect else run, decks))


def results(stdout: str, tag: str = "RESULT") -> dict:
    """Lines printed by `echo RESULT name value` in a control script -> {name: float|nan}.
    Lenient (a line without a value is left out, an unreadable value is NaN): a figure that signs
    off is read with measurements(), which fails on both."""
    out = {}
    for line in stdout.splitlines():
        m = re.match(rf"\s*{tag}\s+(\S+)\s+(\S+)", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = math.nan
    return out


def measurements(stdout: str, names, deck: Path | str | None = None, tag: str = "RESULT") -> dict:
    """{name: float} of the `echo RESULT name value` lines for every name of `names`; SimFailed
    naming the deck and every name that is missing (not printed, or printed without a value: a
    failed `meas`), NaN or infinite, or whose value line cannot be read. Other RESULT lines are
    returned as results() reads them."""
    got, bad = {}, {}
    for line in stdout.splitlines():
        m = re.match(rf"\s*{tag}\s+(\S+)(?:\s+(.*))?$", line)
        if not m:
            continue
        name, val = m.group(1), (m.group(2) or "").strip()
        try:
            got[name] = float(val.split()[0]) if val else math.nan
            if not val:
                bad[name] = "printed without a value (a failed meas)"
            elif len(val.split()) > 1:
                bad[name] = f"unreadable value line '{line.strip()}'"
        except ValueError:
            got[name] = math.nan
            bad[name] = f"unreadable value line '{line.strip()}'"
    why = []
    for n in names:
        if n not in got:
            why.append(f"{n}: missing")
        elif n in bad:
            why.append(f"{n}: {bad[n]}")
        elif not math.isfinite(got[n]):
            why.append(f"{n}: {got[n]}")
    if why:
        raise SimFailed(f"ngspice output of {deck or 'a deck'}: {len(why)} expected measurement(s) not "
                        f"measured: " + "; ".join(why[:12]) + (" ..." if len(why) > 12 else ""))
    return got


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(tok: str) -> float:
    """'10p', '2.5e-9', '3meg' -> float; ValueError on anything else."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a number: '{tok}'")
    return float(m.group(1)) * (_SCALE[m.group(2)] if m.group(2) else 1.0)


def tran_stop(deck_text: str) -> float | None:
    """The stop time of the one transient of a deck (`tran` or `.tran`), None without one or
    with several (a deck that retries a run judges each of its own raw files)."""
    stops = [spice_number(m.group(1)) for m in
             re.finditer(r"^\s*\.?tran\s+\S+\s+(\S+)", deck_text, re.M | re.I)]
    return stops[0] if len(stops) == 1 else None


def raw_end_time(raw: Path) -> float:
    """Last time point of a binary ngspice raw file, read from its header and its last row only
    (a macro raw file is hundreds of MB); ValueError when the file is not a complete raw file."""
    with open(raw, "rb") as fh:
        head = b""
        while b"Binary:\n" not in head:
            chunk = fh.read(1 << 20)
            if not chunk:
                raise ValueError(f"{raw}: no 'Binary:' section (empty, truncated or not a binary raw file)")
            head += chunk
        k = head.index(b"Binary:\n") + len(b"Binary:\n")
        text = head[:k].decode(errors="replace")
        try:
            nv = int(re.search(r"^No\. Variables:\s*(\d+)", text, re.M).group(1))
            npt = int(re.search(r"^No\. Points:\s*(\d+)", text, re.M).group(1))
        except AttributeError:
            raise ValueError(f"{raw}: header without 'No. Variables' / 'No. Points'") from None
        if re.search(r"^Flags:.*complex", text, re.M | re.I):
            raise ValueError(f"{raw}: complex raw file")
        if npt < 1:
            raise ValueError(f"{raw}: no points")
        off = k + (npt - 1) * nv * 8
        fh.seek(0, 2)
        if fh.tell() < off + 8:
            raise ValueError(f"{raw}: {fh.tell()} bytes, shorter than its {npt} points (truncated)")
        fh.seek(off)
        return abs(float(struct.unpack("<d", fh.read(8))[0]))


def written_raws(deck_text: str) -> list[str]:
    """Raw files a deck writes under a fixed name (`write name.raw ...`)."""
    return [m.group(1) for m in re.finditer(r"^\s*write\s+(\S+\.raw)\b", deck_text, re.M | re.I)
            if "$" not in m.group(1)]


def require_complete(deck: Path) -> None:
    """SimFailed unless every raw file the deck writes under a fixed name exists and reaches the
    stop time of its transient (a run that stopped early is never measured)."""
    text = deck.read_text()
    tstop = tran_stop(text)
    if tstop is None:
        return
    for name in written_raws(text):
        raw = deck.parent / name
        if not raw.exists():
            raise SimFailed(f"ngspice on {deck}: no {name} written")
        try:
            end = raw_end_time(raw)
        except ValueError as e:
            raise SimFailed(f"ngspice on {deck}: {e}") from None
        if end < tstop * (1 - 1e-6):
            raise SimFailed(f"ngspice on {deck}: {name} ends at {end:.4e} s, before the transient's "
                            f"stop time {tstop:.4e} s")


def write_results(path: Path, rows: list[tuple]) -> None:
    """rows of (id, corner, value, bench[, runs]) for the spec checker; `runs` (Monte Carlo
    samples behind the value) is written when any row gives it."""
    # `campaign`: the id of the sign-off campaign that ran this bench (plaquad/flow/campaign.py sets
    # it), so the campaign takes into the committed summary only the rows it produced itself,
    # never a test's short-form rows written into the same folder meanwhile.
    import os
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["id", "corner", "value", "bench", "runs", "campaign"])
        for r in rows:
            v = r[2]
            out = [r[0], r[1], "" if v is None or (isinstance(v, float) and math.isnan(v)) else v, r[3]]
            w.writerow(out + [r[4] if len(r) > 4 and r[4] is not None else "", os.environ.get("PLAQUAD_CAMPAIGN", "")])
