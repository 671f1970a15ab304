"""Layout sign-off flow for cells and blocks: `python -m plaquad.flow.layout_flow STEP NAME`.

Steps (each writes only into build/<name>/<step>/):
  draw   run cells|blocks/<name>/mag/<name>.tcl (the drawing script) in build/<name>/draw/ and
         report whether it reproduces the committed .mag (`--install` copies it into the source)
  drc    Magic drc(full) count + the kit's KLayout deck sky130A_mr.drc (feol, beol, offgrid; no
         density) on a GDS written to build/, for the layout alone and, for bit cells, for a
         2x2 tile mirrored in X and Y (build/<name>/drc/tile_<name>.gds).  Pass = 0 and 0.
  lvs    Magic extraction (ext2spice lvs) against the xschem LVS netlist with netgen and the
         kit's setup.  Pass = "Circuits match uniquely", no property errors, no pin mismatch
         (the report is parsed: netgen exits 0 either way).
  pex    Magic extraction with R and C into build/<name>/pex/<name>_pex.spice: a .subckt with
         the schematic's pins in the schematic's order, a drop-in for the schematic netlist.
         Each capacitance is written once (plaquad/flow/pex_caps.py works around Magic extresist's
         double-counted coupling); pass = R and C present, no negative C, and every net's C
         equal (PEX_C_TOL) to the C-only extraction of the same run (<name>_c.spice).
Every step exits non-zero when it fails.  The functions take `mag=` / `sch_netlist=` so that a
copy of a layout or a netlist (a sign-off run folder of its own) goes through exactly the same code.

A check that cannot run fails: each step deletes the reports, logs, netlists and summaries of its
previous run before it starts, a tool's non-zero exit is a FAIL naming the tool and its status
(even when a report was written), and each report must hold the sections the verdict reads
(Magic's MAGICDRC count line of every part; the lyrdb's <categories> of every deck part run and
its <items>; netgen's final line and the device/net summary, netlist verdict and pin-matching
result of every cell it compared; R, C and parsable values in both PEX netlists).  A missing
section is a FAIL that names it (`reasons` / `problems` of the step's result).
"""
from __future__ import annotations

import argparse
import functools
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.flow import pex_caps, tool_run
from plaquad.flow.netlist import ROOT, pdk_root, sch_path, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

BUILD = BUILD_ROOT
# R+C total capacitance may differ from the C-only extraction by the dropped negative coupling
# caps (aF) and rounding only: 1 % leaves room for those, a double count (+50..200 %) cannot hide
PEX_C_TOL = 0.01


# ------------------------------------------------------------------ locations
def mag_dir(name: str) -> Path:
    for kind in ("cells", "blocks"):
        d = ROOT / kind / name / "mag"
        if (d / f"{name}.mag").exists() or (d / f"{name}.tcl").exists():
            return d
    # a block's own sub-cells (e.g. the I/O glue pq_dlat in blocks/plaquad/mag/)
    for d in sorted((ROOT / "blocks").glob("*/mag")):
        if (d / f"{name}.mag").exists() or (d / f"{name}.tcl").exists():
            return d
    raise FileNotFoundError(f"no mag/{name}.mag under cells/ or blocks/")


def sch_of(name: str) -> Path:
    """The schematic LVS compares against: <kind>/<name>/xschem/<name>.sch, or a sub-cell's
    schematic beside its block's (blocks/plaquad/xschem/pq_dlat.sch)."""
    try:
        return sch_path(name)
    except FileNotFoundError:
        for p in sorted((ROOT / "blocks").glob(f"*/xschem/{name}.sch")):
            return p
        raise


def mag_path(name: str) -> Path:
    return mag_dir(name) / f"{name}.mag"


def is_bitcell(name: str) -> bool:
    return (ROOT / "cells" / name).is_dir()


def out_dir(name: str, step: str, tag: str = "") -> Path:
    d = BUILD / name / step / tag if tag else BUILD / name / step
    d.mkdir(parents=True, exist_ok=True)
    return d


def search_paths() -> list[Path]:
    return sorted(p for k in ("cells", "blocks") for p in (ROOT / k).glob("*/mag") if p.is_dir())


def magicrc() -> Path:
    """The kit's magicrc with file locking off, copied into the run folder. Magic locks every
    .mag it opens; a second Magic (another test worker, another copy) opening the same
    committed cell then gets it read-only and cannot save the copy it was asked to write."""
    kit = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    rc = BUILD / "magic" / "sky130A.magicrc"
    txt = kit.read_text() + "\n# written by plaquad/flow/layout_flow.py: no .mag locks between runs\nlocking disable\n"
    if not rc.exists() or rc.read_text() != txt:
        rc.parent.mkdir(parents=True, exist_ok=True)
        tmp = rc.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_text(txt)
        tmp.replace(rc)              # atomic: a Magic starting meanwhile reads a whole file
    return rc


# ------------------------------------------------------------------ .mag helpers
def mag_bbox(mag: Path) -> tuple[float, float, float, float]:
    """The abutment box (FIXED_BBOX) of a .mag in um; falls back to the paint bbox."""
    txt = mag.read_text()
    scale = 0.01  # .mag coordinates are lambda = 0.01 um (sky130A), divided by magscale
    m = re.search(r"^magscale\s+(\d+)\s+(\d+)", txt, re.M)
    if m:
        scale = 0.01 * int(m.group(1)) / int(m.group(2))
    m = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", txt)
    if m:
        x1, y1, x2, y2 = (int(v) * scale for v in m.groups())
        return x1, y1, x2, y2
    xs, ys = [], []
    for r in re.finditer(r"^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", txt, re.M):
        a = [int(v) for v in r.groups()]
        xs += [a[0], a[2]]
        ys += [a[1], a[3]]
    return min(xs) * scale, min(ys) * scale, max(xs) * scale, max(ys) * scale


def has_subcells(mag: Path) -> bool:
    """True for a hierarchical layout (a block that places cells, e.g. the array)."""
    return re.search(r"^use\s", Path(mag).read_text(), re.M) is not None


def cell_size(mag: Path) -> tuple[float, float]:
    x1, y1, x2, y2 = mag_bbox(mag)
    return round(x2 - x1, 4), round(y2 - y1, 4)


# ------------------------------------------------------------------ tool runners
class StepFailed(RuntimeError):
    """A flow step that could not produce its result (a tool's non-zero exit, a file it did not
    write). Never tool_run.TimedOut (the hang guard), which is not caught as a result."""


def clear(folder: Path, *patterns: str) -> None:
    """Delete what an earlier run left in folder (files or folders matching the glob patterns):
    a step never reads a previous run's report, log, netlist or summary as its own."""
    for pat in patterns:
        for p in folder.glob(pat):
            if p.is_dir() and not p.is_symlink():
                shutil.rmtree(p)
            else:
                p.unlink(missing_ok=True)


def exit_problem(tool: str, r: subprocess.CompletedProcess, where: str = "") -> str | None:
    """The failure a non-zero exit status stands for (None for 0)."""
    return None if r.returncode == 0 else f"{tool} exited with status {r.returncode}" + (f" ({where})" if where else "")


def magic(script: Path | str, cwd: Path, guard: float = tool_run.GUARD_SHORT) -> subprocess.CompletedProcess:
    """Magic (headless, the kit's rc) on a Tcl script file in cwd, under the hang guard
    (tool_run.TimedOut when reached). The caller judges the exit status and what was written."""
    return tool_run.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                        cwd=cwd, guard=guard)


def magic_script(script: str, cwd: Path, tag: str, guard: float = tool_run.GUARD_LAYOUT) -> tuple[str, int]:
    """Run a Magic Tcl script (headless) in cwd; the script and its log (<tag>.log, deleted
    first) stay in cwd. Returns (log, exit status); the hang guard raises tool_run.TimedOut."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{tag}.tcl"
    (cwd / f"{tag}.log").unlink(missing_ok=True)
    paths = "".join(f"addpath {p}\n" for p in search_paths())
    tcl.write_text("drc off\nsnap internal\n" + paths + script + "\nquit -noprompt\n")
    r = magic(tcl.name, cwd, guard)
    log = r.stdout + r.stderr
    (cwd / f"{tag}.log").write_text(log)
    return log, r.returncode


def run_magic(script: str, cwd: Path, tag: str, guard: float = tool_run.GUARD_LAYOUT) -> str:
    """magic_script, and a non-zero exit raises StepFailed naming Magic and its status; so does
    the hang guard (GUARD_LAYOUT: DRC and extraction of the whole macro)."""
    log, rc = magic_script(script, cwd, tag, guard)
    if rc != 0:
        raise StepFailed(f"magic exited with status {rc} on {cwd / (tag + '.tcl')}:\n{log[-3000:]}")
    return log


def tagged(log: str, tag: str) -> list[str]:
    return [ln[len(tag) + 1:].strip() for ln in log.splitlines() if ln.startswith(tag + " ")]


def _load(mag: Path) -> str:
    return f"load {mag.with_suffix('')}\nselect top cell\n"


KLAYOUT_PARTS = ("feol", "beol", "offgrid")     # the deck parts every run switches on


def klayout_deck() -> Path:
    return pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"


def klayout_drc(gds: Path, report: Path, threads: int | None = 2, guard: float = tool_run.GUARD_LAYOUT) -> dict:
    """The kit's KLayout deck (parts KLAYOUT_PARTS) on gds with thr = tool_run.jobs(threads) (never
    above the cap). The report and its log are deleted first; a non-zero exit, a missing report
    or a report without the sections parse_lyrdb requires is in `errors`: never a count of 0."""
    cmd = ["klayout", "-b", "-r", str(klayout_deck()), "-rd", f"input={gds}", "-rd", f"report={report}"]
    cmd += [x for p in KLAYOUT_PARTS for x in ("-rd", f"{p}=true")] + ["-rd", f"thr={tool_run.jobs(threads)}"]
    log = report.with_suffix(".log")
    report.unlink(missing_ok=True)       # a report left by an earlier run is never read as this one's
    log.unlink(missing_ok=True)
    r = tool_run.run(cmd, guard=guard)
    log.write_text(r.stdout + r.stderr)
    res = parse_lyrdb(report) if report.exists() else \
        {"count": None, "by_rule": {}, "by_part": {}, "errors": [f"KLayout wrote no report {report.name}"]}
    bad = exit_problem("klayout", r, f"log {log.name}")
    if bad:
        res["errors"].insert(0, bad)
    if res["errors"]:
        res["errors"] = [f"{gds.name}: {e}" for e in res["errors"]]
    return res


@functools.lru_cache(maxsize=4)
def deck_categories(deck: Path) -> dict[str, dict[str, frozenset]]:
    """{part: {"all": every category the part's sections of the deck output, "always": those
    output outside any nested `if` (written to the lyrdb by every run of the part, clean or
    not)}}, read from the deck itself (`if FEOL` ... `end #FEOL`, BEOL, OFFGRID). Checked on
    clean qccm12t reports: every category of the lyrdb belongs to exactly one part and every
    `always` category is present."""
    found: dict[str, dict[str, set]] = {}
    part, depth = None, 0
    for ln in deck.read_text().splitlines():
        s = ln.strip()
        if s.startswith("#"):
            continue
        if part is None:
            m = re.match(r"if\s+(FEOL|BEOL|OFFGRID)\s*$", s)
            if m:
                part, depth = m.group(1).lower(), 1
                found.setdefault(part, {"all": set(), "always": set()})
            continue
        if re.match(r"(if|unless|case|while|begin)\b", s) or re.search(r"\bdo\s*(\|[^|]*\|)?\s*$", s):
            depth += 1
        elif re.match(r"end\b", s):
            depth -= 1
            if depth == 0:
                part = None
            continue
        for m in re.finditer(r"""\.output\(\s*["']([^"']+)["']""", s):
            found[part]["all"].add(m.group(1))
            if depth == 1:
                found[part]["always"].add(m.group(1))
    return {p: {k: frozenset(v) for k, v in d.items()} for p, d in found.items()}


def parse_lyrdb(report: Path, parts: tuple[str, ...] = KLAYOUT_PARTS, deck: Path | None = None) -> dict:
    """Errors of a KLayout report database, by rule and by deck part. The report must be a
    whole XML report database holding <categories> with every category that each deck part in
    `parts` always writes (deck_categories) and an <items> section; anything else is listed in
    `errors` (and `count` is None when the items cannot be counted)."""
    res: dict = {"count": None, "by_rule": {}, "by_part": {}, "errors": []}
    err = res["errors"]
    if not report.exists():
        err.append(f"no report {report.name}")
        return res
    txt = report.read_text(errors="replace")
    if not txt.strip():
        err.append(f"{report.name} is empty")
        return res
    try:
        root = ET.fromstring(txt)
    except ET.ParseError as e:
        err.append(f"{report.name} is not a whole XML file (truncated?): {e}")
        return res
    if root.tag != "report-database":
        err.append(f"{report.name}: root element <{root.tag}>, not <report-database>")
        return res
    cats_el, items_el = root.find("categories"), root.find("items")
    names = {c.findtext("name", "").strip() for c in cats_el.findall("category")} if cats_el is not None else set()
    if cats_el is None:
        err.append(f"{report.name} has no <categories> section")
    if items_el is None:
        err.append(f"{report.name} has no <items> section")
    known = deck_categories(deck or klayout_deck())
    part_of = {c: p for p, d in known.items() for c in d["all"]}
    for p in parts:
        want = known.get(p, {}).get("always", frozenset())
        miss = sorted(want - names)
        if not want:
            err.append(f"the deck has no categories for part {p}")
        elif len(miss) == len(want):
            err.append(f"{report.name} holds no category of deck part {p} (e.g. {miss[0]}): the part did not run")
        elif miss:
            err.append(f"{report.name} lacks {len(miss)} categories of deck part {p}: {', '.join(miss[:5])}")
    if items_el is None:
        return res
    for item in items_el.findall("item"):
        c = (item.findtext("category") or "").strip().strip("'")
        if not c:
            err.append(f"{report.name}: an item without a category")
            continue
        res["by_rule"][c] = res["by_rule"].get(c, 0) + 1
        p = part_of.get(c, "?")
        res["by_part"][p] = res["by_part"].get(p, 0) + 1
        if c not in names:
            err.append(f"{report.name}: item of undeclared category {c}")
    res["count"] = sum(res["by_rule"].values())
    return res


# ------------------------------------------------------------------ DRC
def _drc_tcl(tag: str) -> str:
    return (
        "drc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
        f"puts \"MAGICDRC {tag} [drc list count total]\"\n"
        f"foreach {{w b}} [drc listall why] {{ puts \"DRCWHY {tag} [llength $b] $w\" }}\n"
    )


def tile_tcl(name: str, w: float, h: float, nx: int = 2, ny: int = 2) -> str:
    """Tcl that builds tile_<name>: nx x ny instances, every other one mirrored in X / Y."""
    s = f"cellname create tile_{name}\nload tile_{name}\n"
    for j in range(ny):
        for i in range(nx):
            orient = {(0, 0): "", (1, 0): " h", (0, 1): " v", (1, 1): " 180"}[(i % 2, j % 2)]
            s += f"box {i * w:.3f}um {j * h:.3f}um {i * w:.3f}um {j * h:.3f}um\ngetcell {name}{orient}\n"
    return s


def parse_magic_drc(log: str, parts: list[str]) -> tuple[dict, list[str]]:
    """({part: {"count", "why"}}, errors) from Magic's `MAGICDRC <part> <count>` and `DRCWHY <part>
    <n> <rule>` lines. A part of `parts` without its count line, a count line that does not
    parse, a part counted twice or a DRCWHY line that does not parse is an error."""
    res: dict = {}
    errors: list[str] = []
    for ln in tagged(log, "MAGICDRC"):
        f = ln.split()
        if len(f) != 2 or not f[1].isdigit():
            errors.append(f"unparsable Magic DRC count line 'MAGICDRC {ln}'")
        elif f[0] in res:
            errors.append(f"Magic printed two DRC counts for {f[0]}")
        else:
            res[f[0]] = {"count": int(f[1]), "why": []}
    for ln in tagged(log, "DRCWHY"):
        f = ln.split(" ", 2)
        if len(f) != 3 or not f[1].isdigit() or f[0] not in res:
            errors.append(f"unparsable Magic DRC rule line 'DRCWHY {ln}'")
        else:
            res[f[0]]["why"].append(f"{f[1]} x {f[2]}")
    errors += [f"Magic printed no DRC count (MAGICDRC {k}) for part {k}" for k in parts if k not in res]
    errors += [f"Magic printed a DRC count for part {k}, which this run does not check" for k in res if k not in parts]
    return res, errors


def drc_reasons(res: dict) -> list[str]:
    """Why a DRC result fails: the checks that could not run, then every part with errors."""
    out = list(res["errors"])
    for k, v in res["magic"].items():
        if v["count"]:
            out.append(f"magic drc(full) {k}: {v['count']} errors")
    for k, v in res["klayout"].items():
        for p, n in sorted(v["by_part"].items()):
            rules = sorted(r for r in v["by_rule"] if p == "?" or r in deck_categories(klayout_deck())[p]["all"])
            out.append(f"klayout {k} {p}: {n} errors ({', '.join(rules)})")
    return out


def drc(name: str, mag: Path | None = None, out: Path | None = None, tile: bool | None = None,
        jobs: int = 2) -> dict:
    """Magic drc(full) of the layout (part `cell`), the 2x2 tile (`tile`, bit cells) and the
    flattened block (`flat`, hierarchical layouts), and the KLayout deck on the cell's and the
    tile's GDS. Pass = every part of both tools counted, 0 errors each. `reasons` names every
    failure: a tool's exit status, a missing count line, report or report section, each part
    with errors."""
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "drc")
    out.mkdir(parents=True, exist_ok=True)
    clear(out, "drc.tcl", "drc.log", "drc_summary.json", *(f"{c}.{x}" for c in (name, f"tile_{name}")
                                                          for x in ("gds", "lyrdb", "log")), f"tile_{name}.mag")
    res: dict = {"name": name, "mag": str(mag), "size_um": [None, None], "magic": {}, "klayout": {}, "errors": []}
    if not mag.exists():
        res["errors"].append(f"no layout {mag}")
        return drc_verdict(res, out)
    tile = is_bitcell(name) if tile is None else tile
    w, h = cell_size(mag)
    res["size_um"] = [w, h]
    gds = out / f"{name}.gds"
    script = _load(mag) + _drc_tcl("cell") + f"gds write {gds}\n"
    if tile:
        tgds = out / f"tile_{name}.gds"
        script += tile_tcl(name, w, h)
        script += f"select top cell\ngds write {tgds}\nsave {out / ('tile_' + name)}\n"
        # flatten so that Magic checks every abutment interaction as plain paint
        script += f"flatten tile_{name}_flat\nload tile_{name}_flat\nselect top cell\n" + _drc_tcl("tile")
    flat = has_subcells(mag)
    if flat:  # a hierarchical block: also check a flattened copy, every interaction as plain paint
        script += f"load {mag.stem}\nflatten {name}_flat\nload {name}_flat\nselect top cell\n" + _drc_tcl("flat")
    log, rc = magic_script(script, out, "drc")
    if rc != 0:
        res["errors"].append(f"magic exited with status {rc} (drc.log)")
    parts = ["cell"] + (["tile"] if tile else []) + (["flat"] if flat else [])
    res["magic"], errs = parse_magic_drc(log, parts)
    res["errors"] += errs
    targets = {"cell": gds} | ({"tile": out / f"tile_{name}.gds"} if tile else {})
    for k, g in list(targets.items()):
        if not g.exists():
            res["errors"].append(f"Magic wrote no {g.name}: KLayout DRC of {k} not run")
            res["klayout"][k] = {"count": None, "by_rule": {}, "by_part": {}, "errors": [f"no {g.name}"]}
            del targets[k]
    jobs = tool_run.jobs(jobs)           # KLayout threads over every deck run at once
    thr = min(2, jobs)
    if targets:
        with ThreadPoolExecutor(max_workers=min(len(targets), max(1, jobs // thr))) as ex:
            futs = {k: ex.submit(klayout_drc, g, out / f"{g.stem}.lyrdb", thr) for k, g in targets.items()}
            for k, f in futs.items():
                res["klayout"][k] = f.result()
                res["errors"] += [f"klayout {k}: {e}" for e in res["klayout"][k]["errors"]]
    return drc_verdict(res, out)


def drc_verdict(res: dict, out: Path) -> dict:
    res["reasons"] = drc_reasons(res)
    res["pass"] = not res["reasons"]
    (out / "drc_summary.json").write_text(json.dumps(res, indent=1))
    return res


def print_drc(res: dict) -> None:
    w, h = res["size_um"]
    print(f"DRC {res['name']} ({res['mag']})" + (f", cell {w:.3f} x {h:.3f} um" if w is not None else ""))
    for k in sorted(set(res["magic"]) | set(res["klayout"])):
        m = res["magic"].get(k, {}).get("count", "missing")
        kl = res["klayout"].get(k, {}).get("count", "n/a" if k == "flat" else "missing")
        print(f"  {k:5s} magic drc(full): {m}   klayout sky130A_mr.drc: {'missing' if kl is None else kl}")
        for why in res["magic"].get(k, {}).get("why", []):
            print(f"        magic: {why}")
        for rule, n in res["klayout"].get(k, {}).get("by_rule", {}).items():
            print(f"        klayout: {n} x {rule}")
    print("  DRC", "PASS" if res["pass"] else "FAIL: " + "; ".join(res["reasons"]))


# ------------------------------------------------------------------ extraction
def extract_lvs(name: str, mag: Path, out: Path) -> Path:
    """Magic's LVS extraction of mag into out/<name>_lay.spice (it and the .ext files of an
    earlier run deleted first); StepFailed when Magic exits non-zero or writes no netlist."""
    sp = out / f"{name}_lay.spice"
    clear(out, sp.name, "*.ext", "extract.tcl", "extract.log")
    script = (_load(mag) + f"extract path {out}\nextract all\next2spice lvs\n"
              f"ext2spice -p {out} -o {sp}\n")
    run_magic(script, out, "extract")
    if not sp.exists() or not sp.read_text().strip():
        raise StepFailed(f"Magic's extraction wrote no layout netlist {sp.name} for {mag}")
    return sp


def subckt_pins(spice: Path, name: str) -> list[str]:
    txt = re.sub(r"\n\+", " ", spice.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", txt, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {spice}")
    return [t for t in m.group(1).split() if "=" not in t]


def subckt_names(spice: Path) -> set[str]:
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", spice.read_text(), re.M | re.I)}


def compared_cells(lay: Path, sch: Path) -> set[str]:
    """The cells netgen compares hierarchically: those defined in both netlists (lower case).
    A cell of one side only is flattened into its parent (`Flattening unmatched subcell`) and
    the devices (black boxes) are defined in neither. Checked on qccm12t, rowdec, control, array."""
    return subckt_names(lay) & subckt_names(sch)


# netgen's verdict on a compared cell's pins (netgen's `equate pins`; the first three pass)
PIN_OK = (r"Cell pin lists are equivalent\.", r"Cell pin lists for \S+ and \S+ altered to match\.",
          r"Cells have no pins;\s+pin matching not needed\.")
PIN_BAD = (r"Cell pin lists for \S+ and \S+ do not match\.", r"Attempt to match empty cell to non-empty cell\.")


def netgen_cells(txt: str) -> dict[str, dict]:
    """{cell (lower case): sections found} for every compared cell of a netgen report: each
    block starts at `Subcircuit summary:` (then `Circuit 1: <cell> |Circuit 2: <cell>`) and ends
    at the next one or the final line; it holds the device and net counts, the netlist verdict
    (`Netlists ...`) and the pin-matching result."""
    cells: dict[str, dict] = {}
    blocks = re.split(r"^Subcircuit summary:\s*$", txt, flags=re.M)[1:]
    for blk in blocks:
        blk = re.split(r"^Final result:", blk, flags=re.M)[0]
        m = re.search(r"^Circuit 1:\s*(\S+)", blk, re.M)
        name = m.group(1).lower() if m else f"(unnamed block {len(cells) + 1})"
        pin = next((ln.strip() for ln in blk.splitlines()
                    if any(re.match(p, ln.strip()) for p in PIN_OK + PIN_BAD)), None)
        verdict = re.search(r"^(Netlists .*)$", blk, re.M)
        cells[name] = {"devices": bool(re.search(r"^Number of devices:", blk, re.M)),
                       "nets": bool(re.search(r"^Number of nets:", blk, re.M)),
                       "verdict": verdict.group(1).strip() if verdict else None, "pins": pin}
    return cells


def netgen_cell_problems(cells: dict[str, dict], expected: set[str] | None) -> list[str]:
    """Missing sections and failed pin matching, per compared cell; with `expected` (the cells
    netgen must have compared), a cell without its block."""
    out = []
    if not cells:
        out.append("no compared cell (no 'Subcircuit summary')")

    def found(c: str) -> bool:   # netgen cuts names at 32 characters in the two-column table
        return any(c == k or (len(k) >= 32 and c.startswith(k)) for k in cells)

    for c in sorted(expected or ()):
        if not found(c):
            out.append(f"cell {c}: no device/net summary (netgen compared it, the report does not show it)")
    for c, v in cells.items():
        if not v["devices"]:
            out.append(f"cell {c}: no device count ('Number of devices')")
        if not v["nets"]:
            out.append(f"cell {c}: no net count ('Number of nets')")
        # "Netlists match uniquely", "... with property errors" (failed by parse_netgen) or "... with
        # N symmetries", which netgen resolves by name before its final line (seen on dice)
        if v["verdict"] is None:
            out.append(f"cell {c}: no netlist verdict ('Netlists ...')")
        elif not v["verdict"].startswith("Netlists match"):
            out.append(f"cell {c}: {v['verdict']}")
        if v["pins"] is None:
            out.append(f"cell {c}: no pin-matching result ('Cell pin lists ...')")
        elif any(re.match(p, v["pins"]) for p in PIN_BAD):
            out.append(f"cell {c}: {v['pins']}")
    return out


def parse_netgen(report: Path, cells: set[str] | None = None) -> dict:
    """The LVS verdict of a netgen report: pass = the final line `Circuits match uniquely`, no
    property errors, no `**Mismatch**` line, and every compared cell (`cells`, when given, the
    cells both netlists define) with its device/net summary, a matching netlist verdict and a
    passing pin-matching result. A missing, empty or cut report fails and says why."""
    res = {"pass": False, "final": "(no final result)", "property_errors": False, "mismatches": 0,
           "cells": {}, "reasons": []}
    if not report.exists():
        res["reasons"].append(f"no netgen report {report.name}")
        return res
    txt = report.read_text(errors="replace")
    if not txt.strip():
        res["reasons"].append(f"netgen report {report.name} is empty")
        return res
    finals = re.findall(r"^Final result:\s*(.*)$", txt, re.M)
    final = finals[-1].strip() if finals else "(no final result)"
    prop = bool(re.search(r"property error", txt, re.I))
    mism = txt.count("**Mismatch**")
    res |= {"final": final, "property_errors": prop, "mismatches": mism, "cells": netgen_cells(txt)}
    reasons = res["reasons"]
    if not finals:
        reasons.append(f"no 'Final result' line in {report.name} (netgen stopped or the report is cut)")
    elif not final.startswith("Circuits match uniquely"):
        reasons.append(f"final result: {final}")
    if prop:
        reasons.append("property errors")
    if mism:
        reasons.append(f"{mism} pin/net mismatch lines")
    reasons += netgen_cell_problems(res["cells"], cells)
    res["pass"] = not reasons
    return res


def lvs(name: str, mag: Path | None = None, sch_netlist: Path | None = None,
        out: Path | None = None) -> dict:
    """Magic's extraction against the schematic's LVS netlist with netgen and the kit's setup.
    Everything an earlier run left (report, JSON, log, summary, layout netlist) is deleted first;
    Magic's or netgen's non-zero exit, a missing report and every missing report section is a
    FAIL named in `reasons` (netgen exits 0 on a mismatch: the verdict is read from the report)."""
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "lvs")
    out.mkdir(parents=True, exist_ok=True)
    rep = out / "lvs_report.txt"
    clear(out, rep.name, "lvs_report.json", "netgen.log", "lvs_summary.json")
    res = {"name": name, "mag": str(mag), "layout_netlist": "", "schematic_netlist": "", "report": str(rep),
           "pass": False, "final": "(not run)", "property_errors": False, "mismatches": 0, "cells": {},
           "reasons": [], "devices_layout": 0}
    try:
        if not mag.exists():
            raise StepFailed(f"no layout {mag}")
        lay = extract_lvs(name, mag, out)
    except StepFailed as e:
        res["reasons"].append(f"layout extraction: {str(e).splitlines()[0]}")
        return lvs_done(res, out)
    sch = Path(sch_netlist) if sch_netlist else xschem_netlist(sch_of(name), out / "sch", lvs=True)
    res |= {"layout_netlist": str(lay), "schematic_netlist": str(sch),
            "devices_layout": len(re.findall(r"^X", lay.read_text(), re.M))}
    if not sch.exists():
        res["reasons"].append(f"no schematic netlist {sch}")
        return lvs_done(res, out)
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    cmd = ["netgen", "-batch", "lvs", f"{lay} {name}", f"{sch} {name}", str(setup), str(rep), "-json"]
    r = tool_run.run(cmd, cwd=out, guard=tool_run.GUARD_LAYOUT)
    (out / "netgen.log").write_text(r.stdout + r.stderr)
    res |= parse_netgen(rep, compared_cells(lay, sch) | {name.lower()})
    bad = exit_problem("netgen", r, "netgen.log")
    if bad:
        res["reasons"].insert(0, bad)
        res["pass"] = False
    return lvs_done(res, out)


def lvs_done(res: dict, out: Path) -> dict:
    res["pass"] = res["pass"] and not res["reasons"]
    (out / "lvs_summary.json").write_text(json.dumps(res, indent=1))
    return res


def print_lvs(res: dict) -> None:
    print(f"LVS {res['name']}: {res['final']}  ({res['devices_layout']} devices in layout)")
    print(f"  layout {res['layout_netlist']}\n  schematic {res['schematic_netlist']}\n  report {res['report']}")
    print("  LVS", "PASS" if res["pass"] else "FAIL: " + "; ".join(res["reasons"]))


def extract_rc(load: str, top: str, out: Path, raw: Path, c_only: Path) -> dict:
    """Magic R+C extraction of the loaded cell <top> into raw, and its C-only netlist into c_only
    (the reference totals).  extresist's .ext/.res.ext pair is rewritten (copies in out/rc/,
    plaquad/flow/pex_caps.py) before ext2spice, so that each capacitance is written once: Magic's
    own ext2spice output after extresist counts coupling twice, loses the substrate cap of the
    nets it renames and writes negative caps (tests/test_02_pex_honest.py runs that netlist in a
    copy of the tree: the check of pex must fail it)."""
    script = (load + f"extract path {out}\nextract do resistance\nextract all\n"
              "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
              "ext2spice lvs\next2spice cthresh 0\n"
              f"ext2spice -p {out} -o {c_only}\n")
    run_magic(script, out, "pex")
    for f in (out / f"{top}.ext", out / f"{top}.res.ext"):
        if not f.exists():
            raise StepFailed(f"Magic wrote no {f.name} (extresist) in {out}")
    fix = pex_caps.rewrite(out / f"{top}.ext", out / f"{top}.res.ext", out / "rc")
    run_magic("ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
              f"ext2spice -p {out / 'rc'} -o {raw} {top}\n", out, "pex_rc")
    for f, what in ((raw, "R+C"), (c_only, "C-only")):
        if not f.exists():
            raise StepFailed(f"ext2spice wrote no {what} netlist {f.name} for {top} in {out}")
    return fix


PEX_OUTPUTS = ("pex_summary.json", "pex.tcl", "pex.log", "pex_rc.tcl", "pex_rc.log", "rc", "*.ext", "*.nodes",
               "*.sim", "*_pex.spice", "*_pex_raw.spice", "*_c.spice")


def pex(name: str, mag: Path | None = None, out: Path | None = None, flat: bool | None = None) -> dict:
    """R+C extraction; the result is a .subckt <name> with the schematic's pin order.
    A hierarchical block (flat=None: the .mag places cells) is flattened first into <name>_flat
    (in memory; labels of the cells keep their instance path, e.g. x_r0_c0.I1), so that every
    net carries the parasitics of the cells it runs through; the .subckt is renamed <name>.
    Pass also needs the capacitances honest (pex_caps.check_files against the C-only extraction:
    see extract_rc). What an earlier run left in out is
    deleted first; Magic's non-zero exit or a netlist it did not write is a FAIL in `problems`."""
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "pex")
    out.mkdir(parents=True, exist_ok=True)
    clear(out, *PEX_OUTPUTS)
    res = {"name": name, "netlist": "", "flat": None, "pins": [], "resistors": 0, "capacitors": 0, "devices": 0,
           "node_cap_fF": {}, "cap_rewrite": {}, "negative_caps": [], "vs_c_only": {}, "problems": [], "pass": False}
    try:
        res |= pex_extract(name, mag, out, flat)
    except StepFailed as e:
        res["problems"].append(str(e).splitlines()[0])
    res["pass"] = not res["problems"]
    (out / "pex_summary.json").write_text(json.dumps(res, indent=1))
    return res


def pex_extract(name: str, mag: Path, out: Path, flat: bool | None) -> dict:
    if not mag.exists():
        raise StepFailed(f"no layout {mag}")
    raw = out / f"{name}_pex_raw.spice"
    flat = has_subcells(mag) if flat is None else flat
    top = f"{name}_flat" if flat else name
    load = _load(mag) + (f"flatten {top}\nload {top}\nselect top cell\n" if flat else "")
    c_only = out / f"{name}_c.spice"
    fix = extract_rc(load, top, out, raw, c_only)
    sch = xschem_netlist(sch_of(name), out / "sch", lvs=True)
    want = subckt_pins(sch, name)
    txt = raw.read_text()
    if flat:
        txt = re.sub(rf"^(\.subckt\s+){re.escape(top)}\b", rf"\1{name}", txt, flags=re.M | re.I)
        txt = re.sub(rf"^(\.ends)\s+{re.escape(top)}\b", rf"\1 {name}", txt, flags=re.M | re.I)
        raw.write_text(txt)
    have = subckt_pins(raw, name)
    if sorted(want) != sorted(have):
        raise StepFailed(f"PEX pins {have} differ from schematic pins {want}")
    dst = out / f"{name}_pex.spice"
    if have != want:  # keep the netlist, wrap it so that the pin order is the schematic's
        txt = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\1{name}_pexcore", txt, flags=re.M | re.I)
        txt = re.sub(rf"^(\.ends)\s+{re.escape(name)}\b", r"\1", txt, flags=re.M | re.I)
        txt += (f"\n.subckt {name} {' '.join(want)}\nXcore {' '.join(have)} {name}_pexcore\n.ends\n")
    dst.write_text(txt)
    res = {"netlist": str(dst), "flat": flat, "pins": want, "resistors": len(re.findall(r"^R", txt, re.M)),
           "capacitors": len(re.findall(r"^C", txt, re.M)), "devices": len(re.findall(r"^X(?!core)", txt, re.M)),
           "node_cap_fF": node_caps(txt, want + labels(mag)), "cap_rewrite": fix}
    # honesty of the capacitances: none negative, per-net and total C as in the C-only extraction
    ext = out / f"{top}.ext"
    if not ext.exists():
        raise StepFailed(f"Magic wrote no {ext.name} in {out}")
    gnd = {"0", "VSUBS"} | set(re.findall(r'^substrate "([^"]+)"', ext.read_text(), re.M))
    return res | pex_caps.check_files(dst, c_only, gnd, PEX_C_TOL)


def labels(mag: Path) -> list[str]:
    """Names of the non-port labels of a .mag (storage nodes and the like)."""
    return sorted(set(re.findall(r"^flabel\s+\S+.*\s(\S+)\n(?!port)", mag.read_text() + "\n", re.M)))


def node_caps(spice: str, nodes: list[str]) -> dict:
    """Total extracted capacitance (fF) on each named net (all its R-split pieces); a card whose
    value does not parse is left out here and failed by pex_caps.check."""
    tot = {n: 0.0 for n in nodes}
    for a, b, val in pex_caps.caps(spice):
        for n in nodes:
            if a.split(".")[0] == n or b.split(".")[0] == n:
                tot[n] += val
    return {n: round(v, 3) for n, v in tot.items()}


def pex_netlist(name: str) -> Path:
    """build/<name>/pex/<name>_pex.spice, extracted now if absent or older than the .mag:
    the drop-in for netlist.cell_netlist(name) in a bench.
    A netlist whose extraction did not pass (pex_summary.json beside it) is extracted again; one
    that still fails raises StepFailed with the problems: a bench never simulates it."""
    p = BUILD / name / "pex" / f"{name}_pex.spice"
    if not p.exists() or p.stat().st_mtime < mag_path(name).stat().st_mtime or not pex_passed(p.parent):
        r = pex(name)
        if not r["pass"]:
            raise StepFailed(f"PEX of {name} failed: {'; '.join(r['problems'])}")
    return p


def pex_passed(out: Path) -> bool:
    """The extraction in out passed (its pex_summary.json says so)."""
    try:
        return json.loads((out / "pex_summary.json").read_text())["pass"] is True
    except (OSError, ValueError, KeyError, TypeError):
        return False


def print_pex(r: dict) -> None:
    print(f"PEX {r['name']}: {r['netlist'] or '(no netlist)'}  pins {' '.join(r['pins'])}; "
          f"{r['devices']} devices, {r['resistors']} R, {r['capacitors']} C")
    print("  extracted wiring/coupling C per net (fF): "
          + ", ".join(f"{k} {v:.2f}" for k, v in r["node_cap_fF"].items()))
    v = r["vs_c_only"]
    if v:
        print(f"  total C {v['total_rc_fF']} fF (C-only extraction {v['total_c_fF']} fF), "
              f"{len(r['negative_caps'])} negative caps")
    print("  PEX", "PASS" if r["pass"] else "FAIL: " + "; ".join(r["problems"]))


# ------------------------------------------------------------------ drawing source
def draw(name: str, install: bool = False) -> dict:
    """Run the drawing script in build/<name>/draw/; compare with the committed .mag."""
    src = mag_dir(name) / f"{name}.tcl"
    out = out_dir(name, "draw")
    for f in out.glob("*.mag"):
        f.unlink()
    r = magic(src, out, tool_run.GUARD_LAYOUT)      # the macro's drawing script too
    (out / "draw.log").write_text(r.stdout + r.stderr)
    new = out / f"{name}.mag"
    if not new.exists():
        raise RuntimeError(f"{src} wrote no {name}.mag:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")

    def body(p: Path) -> str:
        return "\n".join(ln for ln in p.read_text().splitlines() if not ln.startswith("timestamp"))

    committed = mag_path(name)
    same = committed.exists() and body(committed) == body(new)
    if install:
        shutil.copy(new, committed)
    return {"name": name, "drawn": str(new), "matches_committed": same, "installed": install}


# ------------------------------------------------------------------ CLI
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["drc", "lvs", "pex", "draw", "all"])
    ap.add_argument("name")
    ap.add_argument("--mag", help="check this .mag instead of the committed one")
    ap.add_argument("--sch", help="LVS against this netlist instead of the xschem one")
    ap.add_argument("--install", action="store_true", help="draw: copy the drawn .mag into the source")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    ok = True
    if a.step == "draw":
        r = draw(a.name, a.install)
        print(f"drew {r['drawn']}; matches committed .mag: {r['matches_committed']}"
              + ("; installed" if r["installed"] else ""))
        return 0 if (r["matches_committed"] or r["installed"]) else 1
    if a.step in ("drc", "all"):
        r = drc(a.name, mag=a.mag, jobs=a.jobs)
        print_drc(r)
        ok &= r["pass"]
    if a.step in ("lvs", "all"):
        r = lvs(a.name, mag=a.mag, sch_netlist=a.sch)
        print_lvs(r)
        ok &= r["pass"]
    if a.step in ("pex", "all"):
        r = pex(a.name, mag=a.mag)
        print_pex(r)
        ok &= r["pass"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
