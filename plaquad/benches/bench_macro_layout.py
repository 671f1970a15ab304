"""Macro layout sign-off figures: macro area from the layout's bounding box, area per block.

`run()` (campaign entry) checks the committed blocks/plaquad/mag/plaquad.mag (Magic drc(full)
hierarchical + flattened, the kit's KLayout deck, netgen LVS of the whole macro down to its 256
cells) and writes
  build/results/macro_area.csv   row macro_area,layout,<mm2>,plaquad/magic_area
                                 (empty value = not measured: the layout is not DRC/LVS clean)
  reports/macro_layout.md        area per block, utilisation, DRC/LVS counts, run times
`python -m plaquad.benches.bench_macro_layout` does the same from the command line; with `--supply-r` it
prints the effective resistance of the extracted supply networks (supply_resistance).
"""
from __future__ import annotations

import math
import time
from collections import Counter
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]


def placements(mag: Path) -> list[tuple[str, str]]:
    """(instance, cell) of every cell the top layout places."""
    import re
    return [(m.group(2), m.group(1)) for m in re.finditer(r"^use (\S+) +(\S+)", mag.read_text(), re.M)]


def areas(mag: Path | None = None) -> dict:
    """Bounding-box area of the macro (FIXED_BBOX of plaquad.mag) and of each block placed in it."""
    mag = Path(mag) if mag else lf.mag_path("plaquad")
    w, h = lf.cell_size(mag)
    cells = Counter(c for _, c in placements(mag))
    per = {}
    for c, n in sorted(cells.items()):
        bw, bh = lf.cell_size(lf.mag_path(c))
        per[c] = {"count": n, "w_um": bw, "h_um": bh, "area_um2": round(bw * bh, 3),
                  "total_um2": round(n * bw * bh, 3)}
    placed = sum(v["total_um2"] for v in per.values())
    return {"w_um": w, "h_um": h, "area_um2": round(w * h, 3), "area_mm2": round(w * h * 1e-6, 6),
            "blocks": per, "blocks_um2": round(placed, 3), "utilisation": round(placed / (w * h), 4)}


def supply_resistance(pex: Path) -> dict:
    """Effective resistance of the extracted supply networks (full R+C PEX of the macro): from
    the source (VDD / VSS / VRET pin; for VDDA the drains of the 12 main-header fingers, shorted)
    to every transistor source/drain on the net.  Returns per net the worst and the median over
    the device terminals, in ohm (contact and via resistance included, transistors excluded)."""
    import re
    import numpy as np
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import splu
    txt = pex.read_text()
    base = lambda n: re.sub(r"\.[tn]\d+$", "", n)
    res = [(a, b, float(v)) for a, b, v in re.findall(r"^R\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)\s*$", txt, re.M)]
    devs = [ln.split() for ln in txt.splitlines() if ln.startswith("X") and "sky130_fd_pr__" in ln]
    out = {}
    vdda = next((base(d[1]) for d in devs if "VDDA" in d[1] or "VDDA" in d[3]), None)
    # VDDP (the gated periphery supply) has no label of its own: the net that the periphery
    # header's 40 fingers (pfets between VDD and one other net, not VDDA) feed
    from collections import Counter
    hdr = Counter(base(d[k]) for d in devs if "pfet" in d[5] and "VDD" in (base(d[1]), base(d[3]))
                  for k in (1, 3) if base(d[k]) not in ("VDD", vdda))
    vddp = next((n for n, c in hdr.most_common(1) if c >= 40), None)
    for net in ("VDD", "VSS", "VRET", vdda, vddp):
        if net is None:
            continue
        rr = [(a, b, v) for a, b, v in res if base(a) == net and base(b) == net and v > 0]
        nodes = sorted({a for a, _, _ in rr} | {b for _, b, _ in rr})
        if not nodes:
            continue
        ix = {n: i for i, n in enumerate(nodes)}
        if net in (vdda, vddp):   # a header's pfet fingers: the pfets between VDD and VDDA / VDDP
            src = {d[k] for d in devs if "pfet" in d[5] and {base(d[1]), base(d[3])} == {"VDD", net}
                   for k in (1, 3) if base(d[k]) == net}
        else:
            src = {net} if net in ix else set()
        src = {n for n in src if n in ix}
        terms = sorted({d[k] for d in devs for k in (1, 3) if base(d[k]) == net and d[k] in ix} - src)
        # a terminal hanging on one resistor (Magic's device contact/diffusion branch, up to ~1 kohm
        # for a narrow device): measure the network up to the far end of that branch
        deg: dict = {}
        for a, b, _ in rr:
            deg.setdefault(a, []).append(b)
            deg.setdefault(b, []).append(a)
        terms = sorted({(deg[t][0] if len(deg[t]) == 1 else t) for t in terms} - src)
        if not src or not terms:
            continue
        g = np.array([1.0 / v for _, _, v in rr])
        i = np.array([ix[a] for a, _, _ in rr])
        j = np.array([ix[b] for _, b, _ in rr])
        n = len(nodes)
        L = coo_matrix((np.r_[g, g, -g, -g], (np.r_[i, j, i, j], np.r_[i, j, j, i])), shape=(n, n)).tocsr()
        # short the sources together and ground them: keep the other nodes
        keep = np.array([k for k in range(n) if nodes[k] not in src])
        pos = {k: p for p, k in enumerate(keep)}
        Lr = L[keep][:, keep].tocsc()
        lu = splu(Lr)
        rhs = np.zeros((len(keep), len(terms)))
        for c, t in enumerate(terms):
            rhs[pos[ix[t]], c] = 1.0
        v = lu.solve(rhs)
        reff = np.array([v[pos[ix[t]], c] for c, t in enumerate(terms)])
        out[{vdda: "VDDA", vddp: "VDDP"}.get(net, net)] = {"net": net, "terminals": len(terms), "worst_ohm": round(float(reff.max()), 2),
                    "p95_ohm": round(float(np.percentile(reff, 95)), 2),
                    "median_ohm": round(float(np.median(reff)), 2), "worst_node": terms[int(reff.argmax())]}
    return out


def pin_table(mag: Path) -> list[str]:
    """Macro pins as drawn (what an integrator routes to): layer and rectangle in um."""
    import re
    txt = mag.read_text()
    bb = [int(v) / 200 for v in re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", txt).groups()]
    rows = [f"Layout coordinates (um); the macro's bounding box is ({bb[0]:.3f}, {bb[1]:.3f}) - ({bb[2]:.3f}, {bb[3]:.3f}).",
            "", "| pin | layer | x1 | y1 | x2 | y2 |", "|---|---|---|---|---|---|"]
    for m in re.finditer(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\nport (\d+)", txt, re.M):
        v = [int(m.group(i)) / 200 for i in range(2, 6)]
        rows.append(f"| {m.group(6)} | {m.group(1)} | " + " | ".join(f"{x:.3f}" for x in v) + " |")
    return rows


def report(a: dict, drc: dict, lvs: dict, times: dict, mag: Path | None = None, sup: dict | None = None) -> str:
    lines = ["# Macro layout (blocks/plaquad/mag/plaquad.mag)", "",
             "Written by `python -m plaquad.benches.bench_macro_layout` (campaign); layout drawn by",
             "`blocks/plaquad/mag/plaquad.tcl`, which `python -m plaquad.layout.macro_layout` writes.", "",
             f"Macro bounding box {a['w_um']:.3f} x {a['h_um']:.3f} um = **{a['area_um2']:.1f} um2 = "
             f"{a['area_mm2']:.5f} mm2** (limit 0.04 mm2, aim 0.015 mm2).", "",
             "![floorplan](macro_floorplan.png)", "",
             "| block | placed | w x h (um) | area each (um2) | total (um2) | share of macro |",
             "|---|---|---|---|---|---|"]
    for c, v in sorted(a["blocks"].items(), key=lambda kv: -kv[1]["total_um2"]):
        lines.append(f"| {c} | {v['count']} | {v['w_um']:.3f} x {v['h_um']:.3f} | {v['area_um2']:.1f} | "
                     f"{v['total_um2']:.1f} | {100 * v['total_um2'] / a['area_um2']:.1f} % |")
    lines += [f"| (all blocks) | | | | {a['blocks_um2']:.1f} | {100 * a['utilisation']:.1f} % |",
              f"| routing, gaps, pins | | | | {a['area_um2'] - a['blocks_um2']:.1f} | "
              f"{100 * (1 - a['utilisation']):.1f} % |", "",
              "| check | result | time (s) |", "|---|---|---|"]
    for k in sorted(drc["magic"]):
        lines.append(f"| Magic drc(full), {'hierarchical' if k == 'cell' else 'flattened'} | "
                     f"{drc['magic'][k]['count']} | |")
    for k, v in drc["klayout"].items():
        lines.append(f"| KLayout sky130A_mr.drc (feol, beol, offgrid) | "
                     f"{'missing' if v['count'] is None else v['count']} | |")
    lines[-1] = lines[-1][:-3] + f"| {ri.fmt(times.get('drc'), '{:.0f}')} |"
    if not drc["pass"]:
        lines.append(f"| DRC FAIL | {'; '.join(drc['reasons'])} | |")
    lines.append(f"| netgen LVS vs blocks/plaquad/xschem/plaquad.sch | {lvs['final']}"
                 f"{', property errors' if lvs['property_errors'] else ', no property errors'}; "
                 f"{lvs['devices_layout']} X lines (devices and sub-cells) in the extracted netlist | {ri.fmt(times.get('lvs'), '{:.0f}')} |")
    if not lvs["pass"]:
        lines.append(f"| LVS FAIL | {'; '.join(lvs['reasons'])} | |")
    lines += ["", "Pins (bottom edge; signals metal3, supplies metal4):", ""] + pin_table(mag or lf.mag_path("plaquad"))
    if sup:
        lines += ["", "Supply resistance on the extracted macro (`python -m plaquad.benches.bench_macro_layout --supply-r`, "
                  "the PEX of this layout): effective resistance from the source (the pin; for VDDP the drains of "
                  "pgate's 40 header fingers, shorted) to each transistor source/drain branch on the net, the "
                  "transistors excluded (VDDA: one node in Magic's extresist, no figure).", "",
                  "| net | branches | median (ohm) | p95 (ohm) | worst (ohm) |", "|---|---|---|---|---|"]
        for n, v in sup.items():
            lines.append(f"| {n} | {v['terminals']} | {v['median_ohm']} | {v['p95_ohm']} | {v['worst_ohm']} |")
    return "\n".join(lines) + "\n"


def floorplan_png(mag: Path, dst: Path) -> None:
    """Block outlines of the placed layout (from the .mag's use/transform lines) and the macro pins."""
    import re
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    txt = mag.read_text()
    fig, ax = plt.subplots(figsize=(7, 5.2), dpi=110)
    colours = {"array": "#9ecae1", "rowdec": "#fdae6b", "colpath": "#a1d99b", "senseamp": "#c7e9c0",
               "control": "#fdd0a2", "header": "#fc9272", "pgate": "#bcbddc"}
    for m in re.finditer(r"^use (\S+) +(\S+)\s*\n(?:timestamp.*\n)?transform ([-\d ]+)\nbox ([-\d ]+)$", txt, re.M):
        cell, inst = m.group(1), m.group(2)
        a, b, c, d, e, f = map(int, m.group(3).split())
        x1, y1, x2, y2 = map(int, m.group(4).split())
        xs = [a * x + c for x in (x1, x2)]
        ys = [e * y + f for y in (y1, y2)]
        ax.add_patch(plt.Rectangle((min(xs) / 200, min(ys) / 200), abs(xs[1] - xs[0]) / 200, abs(ys[1] - ys[0]) / 200,
                                   fc=colours.get(cell, "#dadaeb"), ec="k", lw=0.5))
        if cell in colours or cell == "pq_colsel" or inst in ("xl_a0", "xl_din0", "xol0"):
            ax.text((xs[0] + xs[1]) / 400, (ys[0] + ys[1]) / 400, cell if cell in colours else f"{cell}",
                    ha="center", va="center", fontsize=6, rotation=90 if cell in ("colpath", "senseamp") else 0)
    bb = [int(v) / 200 for v in re.search(r"FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", txt).groups()]
    ax.add_patch(plt.Rectangle((bb[0], bb[1]), bb[2] - bb[0], bb[3] - bb[1], fill=False, ec="r", lw=1))
    for m in re.finditer(r"^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)\nport", txt, re.M):
        x = (int(m.group(2)) + int(m.group(4))) / 400
        ax.plot([x], [bb[1]], "|", color="r" if m.group(1) == "metal3" else "b", ms=6)
    ax.set_xlim(bb[0] - 2, bb[2] + 2)
    ax.set_ylim(bb[1] - 2, bb[3] + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"plaquad {bb[2] - bb[0]:.2f} x {bb[3] - bb[1]:.2f} um (pins: red metal3, blue metal4)", fontsize=8)
    fig.tight_layout()
    dst.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(dst)
    plt.close(fig)


def run(short: bool = True, jobs: int = 2, mag: Path | None = None, out: Path | None = None) -> dict:
    t = time.time()
    drc = lf.drc("plaquad", mag=mag, jobs=jobs)
    t1 = time.time()
    lvs = lf.lvs("plaquad", mag=mag)
    t2 = time.time()
    a = areas(mag)
    ok = drc["pass"] and lvs["pass"]
    res_dir = out or BUILD_ROOT / "results"
    ngspice.write_results(res_dir / "macro_area.csv",
                          [("macro_area", "layout", a["area_mm2"] if ok else math.nan, "plaquad/magic_area")])
    rep = (out or ROOT / "reports") / "macro_layout.md"
    rep.parent.mkdir(parents=True, exist_ok=True)
    # supply resistance when the PEX netlist of this very layout is at hand and passed (make pex; not run here)
    pex = lf.BUILD / "plaquad" / "pex" / "plaquad_pex.spice"
    m = Path(mag) if mag else lf.mag_path("plaquad")
    fresh = mag is None and pex.exists() and pex.stat().st_mtime > m.stat().st_mtime and lf.pex_passed(pex.parent)
    sup = supply_resistance(pex) if fresh else None
    inp = dict(area=a, drc={tool: {k: {"count": v.get("count")} for k, v in drc[tool].items() if isinstance(v, dict)}
                            for tool in ("magic", "klayout")} | {"pass": drc["pass"], "reasons": drc["reasons"]},
               lvs={k: lvs.get(k) for k in ("final", "property_errors", "devices_layout", "pass", "reasons")},
               times={"drc": t1 - t, "lvs": t2 - t1}, mag=str(mag) if mag else None, supply=sup)
    if out is None:       # a run into another folder (out given: a test's) keeps no report input
        ri.save(REPORT_INPUT, "bench_macro_layout", inp, "python -m plaquad.benches.bench_macro_layout")
    write_reports(inp, rep.parent)
    print(f"macro {a['w_um']:.3f} x {a['h_um']:.3f} um = {a['area_mm2']:.5f} mm2; DRC "
          f"{'PASS' if drc['pass'] else 'FAIL'}, LVS {'PASS' if lvs['pass'] else 'FAIL'}"
          + "".join(f"\n  FAIL {x}" for x in drc["reasons"] + lvs["reasons"]))
    return {"area": a, "drc": drc, "lvs": lvs, "pass": ok}


REPORT_INPUT = "plaquad/layout_report"


def write_reports(inp: dict, out: Path) -> list[Path]:
    """macro_layout.md and macro_floorplan.png from the saved results (report_input.json); the pin
    table and the floorplan read the layout named in it (default: the committed plaquad.mag)."""
    mag = Path(inp["mag"]) if inp.get("mag") else None
    out.mkdir(parents=True, exist_ok=True)
    (out / "macro_layout.md").write_text(ri.no_nan(report(inp["area"], inp["drc"], inp["lvs"], inp["times"], mag, inp.get("supply"))))
    floorplan_png(mag or lf.mag_path("plaquad"), out / "macro_floorplan.png")
    return [out / "macro_layout.md", out / "macro_floorplan.png"]


if __name__ == "__main__":
    import json
    import sys
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_macro_layout", write_reports))
    if "--supply-r" in sys.argv:   # on the extracted macro (make pex BLOCK=plaquad first)
        print(json.dumps(supply_resistance(lf.pex_netlist("plaquad")), indent=1))
        sys.exit(0)
    sys.exit(0 if run()["pass"] else 1)
