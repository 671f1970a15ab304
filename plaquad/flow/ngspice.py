"""Run ngspice decks in build/ with the kit's models and parse `name = value` results."""
from __future__ import annotations

import csv
import math
import os
import re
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
    -f ...`); the log goes beside the deck. The caller judges the exit status and the output."""
    prepare_dir(deck.parent)
    r = tool_run.run([*wrap, "ngspice", "-b", deck.name], cwd=deck.parent, guard=guard(timeout), env=env())
    (deck.parent / (deck.stem + ".log")).write_text(r.stdout + r.stderr)
    return r


def run(deck: Path, timeout: float | None = None) -> str:
    """Run a deck in batch mode in its own folder; return stdout (raises on a crash, and
    tool_run.TimedOut at the hang guard: `timeout`, at least tool_run.GUARD_SIM)."""
    r = launch(deck, timeout)
    if r.returncode != 0 and "RESULT" not in r.stdout:
        raise RuntimeError(f"ngspice failed on {deck}:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    return r.stdout


def run_many(decks: list[Path], jobs: int | None = None) -> list[str]:
    """run() on every deck, at most tool_run.jobs(jobs) at once; outputs in the decks' order."""
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map(run, decks))


def results(stdout: str, tag: str = "RESULT") -> dict:
    """Lines printed by `echo RESULT name value` in a control script -> {name: float|nan}."""
    out = {}
    for line in stdout.splitlines():
        m = re.match(rf"\s*{tag}\s+(\S+)\s+(\S+)", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                out[m.group(1)] = math.nan
    return out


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
