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
Every step exits non-zero when it fails.  The functions take `mag=` / `sch_netlist=` so that
planted faults (plaquad/planted/faults_layout.py) run through exactly the same code.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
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
    .mag it opens; a second Magic (another test worker, another fault) opening the same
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
def magic(script: Path | str, cwd: Path, guard: float = tool_run.GUARD_SHORT) -> subprocess.CompletedProcess:
    """Magic (headless, the kit's rc) on a Tcl script file in cwd, under the hang guard
    (tool_run.TimedOut when reached). The caller judges the exit status and what was written."""
    return tool_run.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                        cwd=cwd, guard=guard)


def run_magic(script: str, cwd: Path, tag: str, guard: float = tool_run.GUARD_LAYOUT) -> str:
    """Run a Magic Tcl script (headless) in cwd; the script and its log stay in cwd. A nonzero
    exit raises; so does the hang guard (GUARD_LAYOUT: DRC and extraction of the whole macro)."""
    cwd.mkdir(parents=True, exist_ok=True)
    tcl = cwd / f"{tag}.tcl"
    paths = "".join(f"addpath {p}\n" for p in search_paths())
    tcl.write_text("drc off\nsnap internal\n" + paths + script + "\nquit -noprompt\n")
    r = magic(tcl.name, cwd, guard)
    log = r.stdout + r.stderr
    (cwd / f"{tag}.log").write_text(log)
    if r.returncode != 0:
        raise RuntimeError(f"magic failed ({r.returncode}) on {tcl}:\n{log[-3000:]}")
    return log


def tagged(log: str, tag: str) -> list[str]:
    return [ln[len(tag) + 1:].strip() for ln in log.splitlines() if ln.startswith(tag + " ")]


def _load(mag: Path) -> str:
    return f"load {mag.with_suffix('')}\nselect top cell\n"


def klayout_drc(gds: Path, report: Path, threads: int | None = 2, guard: float = tool_run.GUARD_LAYOUT) -> dict:
    """The kit's KLayout deck on gds with thr = tool_run.jobs(threads) (never above the cap)."""
    deck = pdk_root() / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
           "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", f"thr={tool_run.jobs(threads)}"]
    report.unlink(missing_ok=True)       # a report left by an earlier run is never read as this one's
    r = tool_run.run(cmd, guard=guard)
    report.with_suffix(".log").write_text(r.stdout + r.stderr)
    if not report.exists():
        raise RuntimeError(f"KLayout DRC wrote no report for {gds}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    return parse_lyrdb(report)


def parse_lyrdb(report: Path) -> dict:
    txt = report.read_text()
    cats: dict[str, int] = {}
    for item in re.findall(r"<item>(.*?)</item>", txt, re.S):
        m = re.search(r"<category>'?([^<']+)'?</category>", item)
        c = m.group(1) if m else "?"
        cats[c] = cats.get(c, 0) + 1
    return {"count": sum(cats.values()), "by_rule": cats}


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


def drc(name: str, mag: Path | None = None, out: Path | None = None, tile: bool | None = None,
        jobs: int = 2) -> dict:
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "drc")
    tile = is_bitcell(name) if tile is None else tile
    w, h = cell_size(mag)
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
    log = run_magic(script, out, "drc")
    res: dict = {"name": name, "mag": str(mag), "size_um": [w, h], "magic": {}, "klayout": {}}
    for ln in tagged(log, "MAGICDRC"):
        k, v = ln.split()
        res["magic"][k] = {"count": int(v), "why": []}
    for ln in tagged(log, "DRCWHY"):
        k, n, why = ln.split(" ", 2)
        res["magic"][k]["why"].append(f"{n} x {why}")
    targets = {"cell": gds} | ({"tile": out / f"tile_{name}.gds"} if tile else {})
    jobs = tool_run.jobs(jobs)           # KLayout threads over every deck run at once
    thr = min(2, jobs)
    with ThreadPoolExecutor(max_workers=min(len(targets), max(1, jobs // thr))) as ex:
        futs = {k: ex.submit(klayout_drc, g, out / f"{g.stem}.lyrdb", thr) for k, g in targets.items()}
        for k, f in futs.items():
            res["klayout"][k] = f.result()
    missing = [k for k in list(targets) + (["flat"] if flat else []) if k not in res["magic"]]
    res["pass"] = (not missing and all(v["count"] == 0 for v in res["magic"].values())
                   and all(v["count"] == 0 for v in res["klayout"].values()))
    if missing:
        res["error"] = f"Magic produced no DRC count for {missing}"
    (out / "drc_summary.json").write_text(json.dumps(res, indent=1))
    return res


def print_drc(res: dict) -> None:
    print(f"DRC {res['name']} ({res['mag']}), cell {res['size_um'][0]:.3f} x {res['size_um'][1]:.3f} um")
    for k in sorted(set(res["magic"]) | set(res["klayout"])):
        m = res["magic"].get(k, {}).get("count", "missing")
        kl = res["klayout"].get(k, {}).get("count", "n/a" if k == "flat" else "missing")
        print(f"  {k:5s} magic drc(full): {m}   klayout sky130A_mr.drc: {kl}")
        for why in res["magic"].get(k, {}).get("why", []):
            print(f"        magic: {why}")
        for rule, n in res["klayout"].get(k, {}).get("by_rule", {}).items():
            print(f"        klayout: {n} x {rule}")
    print("  DRC", "PASS" if res["pass"] else "FAIL")


# ------------------------------------------------------------------ extraction
def extract_lvs(name: str, mag: Path, out: Path) -> Path:
    sp = out / f"{name}_lay.spice"
    script = (_load(mag) + f"extract path {out}\nextract all\next2spice lvs\n"
              f"ext2spice -p {out} -o {sp}\n")
    run_magic(script, out, "extract")
    if not sp.exists():
        raise RuntimeError(f"extraction wrote no netlist for {mag}")
    return sp


def subckt_pins(spice: Path, name: str) -> list[str]:
    txt = re.sub(r"\n\+", " ", spice.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", txt, re.M | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {spice}")
    return [t for t in m.group(1).split() if "=" not in t]


def parse_netgen(report: Path) -> dict:
    txt = report.read_text()
    finals = re.findall(r"^Final result:\s*(.*)$", txt, re.M)
    final = finals[-1].strip() if finals else "(no final result)"
    prop = bool(re.search(r"property error", txt, re.I))
    mism = txt.count("**Mismatch**")
    ok = final.startswith("Circuits match uniquely") and not prop and mism == 0
    reasons = []
    if not final.startswith("Circuits match uniquely"):
        reasons.append(f"final result: {final}")
    if prop:
        reasons.append("property errors")
    if mism:
        reasons.append(f"{mism} pin/net mismatch lines")
    return {"pass": ok, "final": final, "property_errors": prop, "mismatches": mism, "reasons": reasons}


def lvs(name: str, mag: Path | None = None, sch_netlist: Path | None = None,
        out: Path | None = None) -> dict:
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "lvs")
    lay = extract_lvs(name, mag, out)
    sch = Path(sch_netlist) if sch_netlist else xschem_netlist(sch_of(name), out / "sch", lvs=True)
    rep = out / "lvs_report.txt"
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    cmd = ["netgen", "-batch", "lvs", f"{lay} {name}", f"{sch} {name}", str(setup), str(rep), "-json"]
    rep.unlink(missing_ok=True)          # a report left by an earlier run is never read as this one's
    r = tool_run.run(cmd, cwd=out, guard=tool_run.GUARD_LAYOUT)
    (out / "netgen.log").write_text(r.stdout + r.stderr)
    if not rep.exists():
        raise RuntimeError(f"netgen wrote no report:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    res = {"name": name, "mag": str(mag), "layout_netlist": str(lay), "schematic_netlist": str(sch),
           "report": str(rep)} | parse_netgen(rep)
    res["devices_layout"] = len(re.findall(r"^X", lay.read_text(), re.M))
    (out / "lvs_summary.json").write_text(json.dumps(res, indent=1))
    return res


def print_lvs(res: dict) -> None:
    print(f"LVS {res['name']}: {res['final']}  ({res['devices_layout']} devices in layout)")
    print(f"  layout {res['layout_netlist']}\n  schematic {res['schematic_netlist']}\n  report {res['report']}")
    print("  LVS", "PASS" if res["pass"] else "FAIL: " + "; ".join(res["reasons"]))


def extract_rc(load: str, top: str, out: Path, raw: Path, c_only: Path, recipe: str = "once") -> dict:
    """Magic R+C extraction of the loaded cell <top> into raw, and its C-only netlist into c_only
    (the reference totals).  recipe="once": extresist's .ext/.res.ext pair rewritten (copies in
    out/rc/, plaquad/flow/pex_caps.py) before ext2spice, each capacitance written once.
    recipe="magic": the netlist as Magic's own ext2spice writes it after extresist (coupling
    counted twice, renamed nets' substrate cap lost, negative caps): the planted fault of
    tests/test_02_pex_honest.py, kept here so that the test runs the flow's exact commands."""
    script = (load + f"extract path {out}\nextract do resistance\nextract all\n"
              "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
              "ext2spice lvs\next2spice cthresh 0\n"
              f"ext2spice -p {out} -o {c_only}\n")
    fix: dict = {"recipe": recipe}
    if recipe == "magic":
        script += f"ext2spice extresist on\next2spice -p {out} -o {raw}\n"
    run_magic(script, out, "pex")
    if recipe == "once":
        fix |= pex_caps.rewrite(out / f"{top}.ext", out / f"{top}.res.ext", out / "rc")
        run_magic("ext2spice lvs\next2spice cthresh 0\next2spice extresist on\n"
                  f"ext2spice -p {out / 'rc'} -o {raw} {top}\n", out, "pex_rc")
    if not raw.exists() or not c_only.exists():
        raise RuntimeError(f"ext2spice wrote no netlist for {top} in {out}")
    return fix


def pex(name: str, mag: Path | None = None, out: Path | None = None, flat: bool | None = None,
        recipe: str = "once") -> dict:
    """R+C extraction; the result is a .subckt <name> with the schematic's pin order.
    A hierarchical block (flat=None: the .mag places cells) is flattened first into <name>_flat
    (in memory; labels of the cells keep their instance path, e.g. x_r0_c0.I1), so that every
    net carries the parasitics of the cells it runs through; the .subckt is renamed <name>.
    Pass also needs the capacitances honest (pex_caps.check against the C-only extraction);
    recipe="magic" is the planted fault (see extract_rc)."""
    mag = Path(mag) if mag else mag_path(name)
    out = out or out_dir(name, "pex")
    raw = out / f"{name}_pex_raw.spice"
    flat = has_subcells(mag) if flat is None else flat
    top = f"{name}_flat" if flat else name
    load = _load(mag) + (f"flatten {top}\nload {top}\nselect top cell\n" if flat else "")
    c_only = out / f"{name}_c.spice"
    fix = extract_rc(load, top, out, raw, c_only, recipe)
    sch = xschem_netlist(sch_of(name), out / "sch", lvs=True)
    want = subckt_pins(sch, name)
    txt = raw.read_text()
    if flat:
        txt = re.sub(rf"^(\.subckt\s+){re.escape(top)}\b", rf"\1{name}", txt, flags=re.M | re.I)
        txt = re.sub(rf"^(\.ends)\s+{re.escape(top)}\b", rf"\1 {name}", txt, flags=re.M | re.I)
        raw.write_text(txt)
    have = subckt_pins(raw, name)
    if sorted(want) != sorted(have):
        raise RuntimeError(f"PEX pins {have} differ from schematic pins {want}")
    dst = out / f"{name}_pex.spice"
    if have != want:  # keep the netlist, wrap it so that the pin order is the schematic's
        txt = re.sub(rf"^(\.subckt\s+){re.escape(name)}\b", rf"\1{name}_pexcore", txt, flags=re.M | re.I)
        txt = re.sub(rf"^(\.ends)\s+{re.escape(name)}\b", r"\1", txt, flags=re.M | re.I)
        txt += (f"\n.subckt {name} {' '.join(want)}\nXcore {' '.join(have)} {name}_pexcore\n.ends\n")
    dst.write_text(txt)
    caps = node_caps(txt, want + labels(mag))
    n_r = len(re.findall(r"^R", txt, re.M))
    n_c = len(re.findall(r"^C", txt, re.M))
    res = {"name": name, "netlist": str(dst), "flat": flat, "pins": want, "resistors": n_r, "capacitors": n_c,
           "devices": len(re.findall(r"^X(?!core)", txt, re.M)), "node_cap_fF": caps,
           "cap_rewrite": fix}
    # honesty of the capacitances: none negative, per-net and total C as in the C-only extraction
    gnd = {"0", "VSUBS"} | set(re.findall(r'^substrate "([^"]+)"', (out / f"{top}.ext").read_text(), re.M))
    res |= pex_caps.check(txt, c_only.read_text(), gnd, PEX_C_TOL)
    res["pass"] = n_c > 0 and n_r > 0 and not res["problems"]
    (out / "pex_summary.json").write_text(json.dumps(res, indent=1))
    return res


def labels(mag: Path) -> list[str]:
    """Names of the non-port labels of a .mag (storage nodes and the like)."""
    return sorted(set(re.findall(r"^flabel\s+\S+.*\s(\S+)\n(?!port)", mag.read_text() + "\n", re.M)))


def node_caps(spice: str, nodes: list[str]) -> dict:
    """Total extracted capacitance (fF) on each named net (all its R-split pieces)."""
    mult = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
    tot = {n: 0.0 for n in nodes}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)([afpn]?)", spice, re.M):
        a, b, v, u = m.groups()
        val = float(v) * (mult[u] if u else 1e15)
        for n in nodes:
            if a.split(".")[0] == n or b.split(".")[0] == n:
                tot[n] += val
    return {n: round(v, 3) for n, v in tot.items()}


def pex_netlist(name: str) -> Path:
    """build/<name>/pex/<name>_pex.spice, extracted now if absent or older than the .mag:
    the drop-in for netlist.cell_netlist(name) in a bench."""
    p = BUILD / name / "pex" / f"{name}_pex.spice"
    if not p.exists() or p.stat().st_mtime < mag_path(name).stat().st_mtime:
        pex(name)
    return p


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
        print(f"PEX {a.name}: {r['netlist']}  pins {' '.join(r['pins'])}; "
              f"{r['devices']} devices, {r['resistors']} R, {r['capacitors']} C")
        print("  extracted wiring/coupling C per net (fF): "
              + ", ".join(f"{k} {v:.2f}" for k, v in r["node_cap_fF"].items()))
        v = r["vs_c_only"]
        print(f"  total C {v['total_rc_fF']} fF (C-only extraction {v['total_c_fF']} fF), "
              f"{len(r['negative_caps'])} negative caps" + "".join(f"\n  FAIL: {x}" for x in r["problems"]))
        ok &= r["pass"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
