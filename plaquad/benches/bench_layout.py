"""Cell layout sign-off for the campaign: DRC (Magic + KLayout, cell and 2x2 tile), LVS,
PEX, the charge-sharing spacing check, and the cell areas.

run(short, jobs) writes
  build/results/cell_area.csv   row cell_area_ratio,layout,<QCCM12T/6T area>,qccm12t/magic_area
                                (empty value = FAIL when a layout is not DRC/LVS/spacing clean)
  reports/cell_area.md          areas, ratio beside the paper's and the brief's limit, and the
                                DRC/LVS/spacing status that the figure rests on
Areas are the abutment boxes (FIXED_BBOX, the pitch the array repeats), measured from the .mag.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import spacing_check
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["qccm12t", "sram6t", "qccm10t"]
PAPER_AREA = {"qccm12t": 8.71, "sram6t": 4.35, "qccm10t": 7.79}   # Yan et al. 2019, TABLE 1 (x1e3 nm^2, 22 nm)
BRIEF_LIMIT = 2.5


def signoff(name: str, jobs: int = 2, out: Path | None = None) -> dict:
    """DRC, LVS, PEX, spacing and size of one cell (the committed .mag); `out`: a folder of its
    own for every output instead of build/<cell>/<step>/."""
    o = (lambda step: out / name / step) if out else (lambda step: lf.out_dir(name, step))
    mag = lf.mag_path(name)
    r = {"name": name, "drc": lf.drc(name, mag=mag, out=o("drc"), jobs=jobs),
         "lvs": lf.lvs(name, mag=mag, out=o("lvs")), "pex": lf.pex(name, mag=mag, out=o("pex"))}
    if name in spacing_check.PROTECTED:
        d = o("drc")
        r["spacing"] = spacing_check.check(name, d / f"{name}.gds", d / f"tile_{name}.gds")
        spacing_check.report(r["spacing"], o("spacing"))
    w, h = lf.cell_size(mag)
    r["w"], r["h"], r["area"] = w, h, w * h
    r["failures"] = failures(r)
    r["clean"] = not r["failures"]
    return r


def failures(r: dict) -> list[str]:
    """Why a cell's layout is not clean, per check (each step's own reasons: a tool's exit
    status, a missing report or section, the errors found); a step that fails without a reason
    still fails."""
    named = {"DRC": r["drc"]["reasons"], "LVS": r["lvs"]["reasons"], "PEX": r["pex"]["problems"]}
    if "spacing" in r:
        sp = r["spacing"]
        named["spacing"] = sp["errors"] + [f"no diffusion for {n}" for n in sp["missing_nodes"]] + \
            [f"{x['pair']} {x['scope']} below the rule" for x in sp["rows"] if not x["pass"]]
    out = []
    for k, reasons in named.items():
        out += [f"{k}: {x}" for x in reasons] or ([] if r[k.lower()]["pass"] else [f"{k}: FAIL"])
    return out


def count(by_part: dict, k: str) -> str:
    """A DRC count for the table: '-' for a part not run, 'missing' for one that ran without a count."""
    if k not in by_part:
        return "-"
    c = by_part[k].get("count")
    return "missing" if c is None else str(c)


def area_report(res: dict[str, dict]) -> str:
    q, s = res["qccm12t"], res["sram6t"]
    ratio = q["area"] / s["area"] if q.get("area") and s.get("area") else math.nan
    paper = PAPER_AREA["qccm12t"] / PAPER_AREA["sram6t"]
    t = res.get("qccm10t")
    lines = [
        "# Cell areas (layout, Release 1b)",
        "",
        "Written by `python -m plaquad.benches.bench_layout` from the committed layouts "
        "(`cells/<cell>/mag/<cell>.mag`). Area = the abutment box that the array repeats "
        "(Magic FIXED_BBOX), sky130A logic rules, own drawing.",
        "",
        "| cell | width um | height um | area um^2 | DRC magic cell/tile | DRC klayout cell/tile | LVS | spacing |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for n in CELLS:
        if n not in res:
            continue
        r = res[n]
        dm, dk = r["drc"]["magic"], r["drc"]["klayout"]
        sp = r.get("spacing")
        lines.append(
            f"| {n} | {ri.fmt(r['w'], '{:.3f}')} | {ri.fmt(r['h'], '{:.3f}')} | {ri.fmt(r['area'], '{:.3f}')} | "
            f"{count(dm, 'cell')}/{count(dm, 'tile')} | {count(dk, 'cell')}/{count(dk, 'tile')} | "
            f"{'match' if r['lvs']['pass'] else 'FAIL'} | "
            f"{('PASS' if sp['pass'] else 'FAIL') if sp else 'n/a'} |")
    for n in CELLS:
        if n in res and res[n].get("failures"):
            lines += ["", f"{n} is not clean: " + "; ".join(res[n]["failures"])]
    lines += [
        "",
        "| figure | value |",
        "|---|---|",
        f"| QCCM12T / 6T area ratio (this layout) | **{ri.fmt(ratio, '{:.3f}')}** |",
        f"| paper ratio, TABLE 1 of Yan et al. (8.71 / 4.35) | {paper:.3f} (compared, not a limit) |",
        f"| brief limit (spec row `cell_area_ratio`) | <= {BRIEF_LIMIT} (margin {ri.fmt(BRIEF_LIMIT - ratio, '{:+.3f}')}) |",
    ]
    if t:
        lines += [f"| QCCM10T / 6T (this layout; paper 7.79 / 4.35 = "
                  f"{PAPER_AREA['qccm10t'] / PAPER_AREA['sram6t']:.3f}) | {ri.fmt(t['area'] / s['area'] if t.get('area') and s.get('area') else math.nan, '{:.3f}')} |"]
    lines += [
        "",
        "Both cells use the same devices (pull-down 0.65/0.15, access 0.42/0.15, pull-up "
        "0.42/0.15), the same rules and the same in-cell taps. The 6T is a conventional strip "
        "cell (two straight inverter gates); the QCCM12T is a four-column cell whose storage "
        "nodes are ordered I1 I2 I3 I4 so that the pairs the circuit does not protect are at "
        "least `storage_node_separation_min` apart (spec/layout_rules.csv); that separation is "
        "what sets its column pitch. The QCCM10T is the same floor plan without N7/N8 and their "
        "bit-line jumpers: it keeps the 12T's pitch, because the node separation, not the "
        "device count, sets the width, so it saves no area in this style.",
    ]
    for n in ("qccm12t", "qccm10t"):
        if n in res and "spacing" in res[n]:
            lines += ["", f"Spacing check of {n} (plaquad/flow/spacing_check.py):", "", "```",
                      spacing_check.report(res[n]["spacing"]), "```"]
    return "\n".join(lines) + "\n"


REPORT_INPUT = "cell_area"


def area_input(r: dict) -> dict:
    """What area_report reads of one cell's sign-off: size, DRC counts, LVS, spacing (paths as
    written in the report, relative to the repository), the reasons it is not clean."""
    drc = {tool: {k: {"count": v.get("count")} for k, v in r["drc"].get(tool, {}).items()
                  if isinstance(v, dict)} for tool in ("magic", "klayout")}
    out = dict(name=r["name"], w=r["w"], h=r["h"], area=r["area"], drc=drc, lvs={"pass": r["lvs"]["pass"]},
               failures=list(r.get("failures", [])))
    if "spacing" in r:
        sp = dict(r["spacing"])
        sp["gds"], sp["tile"] = spacing_check._rel(sp["gds"]), spacing_check._rel(sp["tile"])
        out["spacing"] = sp
    return out


def write_reports(inp: dict, out: Path) -> list[Path]:
    """reports/cell_area.md from the saved results (report_input.json): cell -> area_input()."""
    rep = out / "cell_area.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(ri.no_nan(area_report(inp)))
    return [rep]


def run(short: bool = True, jobs: int = 2, cells: list[str] | None = None, out: Path | None = None) -> dict:
    """The campaign entry. `out`: a folder for every output, results and report included (a test's
    own run); by default build/ and reports/."""
    res = {n: signoff(n, jobs, out / "cells" if out else None) for n in (cells or CELLS)}
    ratio = res["qccm12t"]["area"] / res["sram6t"]["area"]
    ok = all(r["clean"] for r in res.values())
    ngspice.write_results((out / "results" if out else BUILD_ROOT / "results") / "cell_area.csv",
                          [("cell_area_ratio", "layout", round(ratio, 4) if ok else math.nan,
                            "qccm12t/magic_area")])
    inp = {n: area_input(r) for n, r in res.items()}
    if out is None:         # a run into a folder of its own (out given) keeps no report input
        ri.save(REPORT_INPUT, "bench_layout", inp, "python -m plaquad.benches.bench_layout")
    write_reports(inp, out or ROOT / "reports")
    for n, r in res.items():
        print(f"{n}: {r['w']:.3f} x {r['h']:.3f} um = {r['area']:.3f} um2; DRC "
              f"{'PASS' if r['drc']['pass'] else 'FAIL'}, LVS {'PASS' if r['lvs']['pass'] else 'FAIL'}, "
              f"PEX {'PASS' if r['pex']['pass'] else 'FAIL'}"
              + (f", spacing {'PASS' if r['spacing']['pass'] else 'FAIL'}" if "spacing" in r else "")
              + "".join(f"\n  FAIL {x}" for x in r["failures"]))
    print(f"cell_area_ratio = {ratio:.4f} ({'written' if ok else 'NOT written: a layout check failed'})")
    return res


if __name__ == "__main__":
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_layout", write_reports))
    rr = run(short="--short" in sys.argv, jobs=2)
    sys.exit(0 if all(r["clean"] for r in rr.values()) else 1)
