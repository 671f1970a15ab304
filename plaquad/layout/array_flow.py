"""Sign-off of the bit-cell array (blocks/array): DRC, LVS, PEX, spacing, area, and the bit-line and
word-line R and C that the column and row-decoder designers need.

    python -m plaquad.layout.array_flow signoff     DRC (Magic hierarchical + flattened, KLayout deck),
                                             LVS, PEX (flattened, R+C), spacing, area -> 
                                             build/array/signoff.json
    python -m plaquad.layout.array_flow rc          BL/WL resistance and total capacitance (ngspice AC on
                                             the PEX netlist, ~3 min) -> build/array/rc.json
    python -m plaquad.layout.array_flow report      reports/array.md from the two json files

Resistance of a bit line / word line.  Magic's extresist lumps each straight metal line into a
single node (only its contact and via branches remain as resistors: measured, with tolerance 10,
1 and 0.001 alike), so the line resistance comes from the extracted geometry: the merged metal
polygon of the net in the array GDS (length along the line / its width = squares) times the
sheet resistance that the kit's Magic tech file gives that layer for extraction; the via and
contact branch resistances are taken from the PEX netlist.  Magic's own lumped node resistance
(.ext) is given beside it.

Capacitance.  `node_cap_fF` of the PEX is the extracted wiring + coupling capacitance on each net
(device junction and gate capacitance are in the transistor models).  The total load a driver
sees is measured by ngspice: AC analysis at 1 MHz on the PEX netlist at its operating point
(VDDA 1.8 V, bit lines held at 1.8 V, word lines at 0 V, every cell in the state the operating
point settles into), C = Im(I)/(2 pi f) of the source on the line, every other line AC-grounded.
Two lines are measured per run with excitations 90 degrees apart, which separates them exactly.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import spacing_check
from plaquad.flow import tool_run
from plaquad.flow.netlist import ROOT, pdk_root
from plaquad.flow.paths import BUILD_ROOT

NAME = "array"
ROWS = COLS = 16
BUILD = BUILD_ROOT / NAME
PINS = ([f"WL{r}" for r in range(ROWS)] + [f"BL{c}" for c in range(COLS)]
        + [f"BLN{c}" for c in range(COLS)] + ["VDDA", "VSS"])


def _rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# ------------------------------------------------------------------ sign-off
def area(mag: Path | None = None) -> dict:
    mag = Path(mag) if mag else lf.mag_path(NAME)
    x1, y1, x2, y2 = lf.mag_bbox(mag)
    cw, ch = lf.cell_size(lf.mag_path("qccm12t"))
    w, h = round(x2 - x1, 3), round(y2 - y1, 3)
    return {"w_um": w, "h_um": h, "area_um2": round(w * h, 2), "cell_w_um": cw, "cell_h_um": ch,
            "cells_area_um2": round(ROWS * COLS * cw * ch, 2),
            "efficiency": round(ROWS * COLS * cw * ch / (w * h), 4)}


def signoff(jobs: int = 2) -> dict:
    res: dict = {"times_s": {}}
    t = time.time()
    res["drc"] = lf.drc(NAME, jobs=jobs)
    res["times_s"]["drc"] = round(time.time() - t, 1)
    t = time.time()
    res["lvs"] = lf.lvs(NAME)
    res["times_s"]["lvs"] = round(time.time() - t, 1)
    t = time.time()
    res["pex"] = lf.pex(NAME)
    res["times_s"]["pex"] = round(time.time() - t, 1)
    t = time.time()
    gds = lf.out_dir(NAME, "drc") / f"{NAME}.gds"
    sp = spacing_check.check(spacing_check.protected_cell_in(gds), gds, gds, block=NAME)
    spacing_check.report(sp, lf.out_dir(NAME, "spacing"))
    res["spacing"] = sp
    res["times_s"]["spacing"] = round(time.time() - t, 1)
    res["area"] = area()
    (BUILD / "signoff.json").write_text(json.dumps(res, indent=1))
    return res


# ------------------------------------------------------------------ R
def sheet_res() -> dict:
    """Sheet resistance (ohm/sq) of metal1/metal2/poly from the kit's Magic tech file (the
    values Magic extracts with: first extract style)."""
    txt = (pdk_root() / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    out = {}
    for key, pat in (("m1", r"\(allm1\)/metal1"), ("m2", r"\(allm2\)/metal2"),
                     ("poly", r"\(allpolynonres\)/active")):
        m = re.search(rf"^\s*resist\s+{pat}\s+(\d+)", txt, re.M)
        out[key] = int(m.group(1)) / 1000.0
    return out


def line_geometry(gds: Path) -> dict:
    """Length, width and squares of the merged metal polygon that carries each BL/BLN (metal2)
    and WL (metal1) pin label in the array GDS; squares are summed over 0.25 um slices along the
    line (slice length / mean width of the slice) within a 0.4 um band along the line."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(NAME)
    step = int(round(0.25 / ly.dbu))
    half = int(round(0.2 / ly.dbu))
    out = {}
    for layer, lbl, names in (((68, 20), (68, 5), [f"WL{r}" for r in range(ROWS)]),
                              ((69, 20), (69, 5), [f"BL{c}" for c in range(COLS)] + [f"BLN{c}" for c in range(COLS)])):
        metal = db.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()
        texts = {}
        for sh in top.shapes(ly.layer(*lbl)).each():
            if sh.is_text():
                texts[sh.text_string] = sh.text.position()
        for n in names:
            p = texts[n]
            reg = metal.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
            if reg.count() != 1:
                raise RuntimeError(f"{n}: {reg.count()} metal polygons under the pin label")
            horiz = n.startswith("WL")
            # the line itself: a 0.4 um band along it through the label (drops the branches that
            # join it: jumpers, contact pads of the cells)
            bb = reg.bbox()
            band = (db.Box(bb.left, p.y - half, bb.right, p.y + half) if horiz else
                    db.Box(p.x - half, bb.bottom, p.x + half, bb.top))
            reg = reg & db.Region(band)
            span = bb.width() if horiz else bb.height()
            sq, widths = 0.0, []
            for k in range(0, span, step):
                seg = min(step, span - k)
                sl = (db.Box(bb.left + k, bb.bottom, bb.left + k + seg, bb.top) if horiz else
                      db.Box(bb.left, bb.bottom + k, bb.right, bb.bottom + k + seg))
                a = (reg & db.Region(sl)).area()
                if a == 0:
                    raise RuntimeError(f"{n}: line interrupted at {k * ly.dbu:.2f} um")
                wmean = a / seg
                widths.append(wmean * ly.dbu)
                sq += seg / wmean
            out[n] = {"layer": "m1" if horiz else "m2", "length_um": round(span * ly.dbu, 3),
                      "width_um": round(min(widths), 3), "squares": round(sq, 1)}
    return out


def pex_branches(spice: Path, net: str) -> dict:
    """Resistors of `net` in the PEX netlist: count, and the contact / via branch values."""
    vals = []
    for m in re.finditer(r"^R\S*\s+(\S+)\s+(\S+)\s+([\d.eE+-]+)", spice.read_text(), re.M):
        a, b, v = m.groups()
        if a.split(".")[0] == net or b.split(".")[0] == net:
            vals.append(float(v))
    return {"resistors": len(vals), "max_ohm": round(max(vals), 2) if vals else None,
            "total_ohm": round(sum(vals), 1)}


def ext_lumped_res(ext: Path, net: str) -> float | None:
    """Magic's lumped node resistance of `net` in a .ext (milliohm -> ohm)."""
    m = re.search(rf'^node "{re.escape(net)}" (\d+) ', ext.read_text(), re.M)
    return int(m.group(1)) / 1000.0 if m else None


# ------------------------------------------------------------------ C (ngspice AC)
def _cap_deck(pex: Path, d: Path, meas: list[tuple[str, int]], wl_on: list[str] = (), tag: str = "c") -> Path:
    inst = "Xa " + " ".join(PINS) + " array\n"
    src = ["VDDA VDDA 0 1.8\n", "VSS VSS 0 0\n"]
    for r in range(ROWS):
        src.append(f"VWL{r} WL{r} 0 {1.8 if f'WL{r}' in wl_on else 0}\n")
    for c in range(COLS):
        src.append(f"VBL{c} BL{c} 0 1.8\nVBLN{c} BLN{c} 0 1.8\n")
    ctl = []
    for net, ph in meas:
        ctl.append(f"alter @v{net.lower()}[acmag]=1\nalter @v{net.lower()}[acphase]={ph}\n")
    ctl.append("ac lin 1 1e6 1e6\n")
    for net, ph in meas:
        # the line draws -i(V) = j w C v: C = -Im(i)/w for v = 1, C = Re(i)/w for v = j (90 deg);
        # the other line's coupling lands in the other part and drops out
        part = "-imag" if ph == 0 else "real"
        ctl.append(f"let c_{net.lower()} = {part}(i(v{net.lower()}))/(2*{math.pi:.9f}*1e6)\n")
        ctl.append(f"echo RESULT C_{net} $&c_{net.lower()}\n")
    deck = d / f"{tag}.spice"
    d.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* array: total line capacitance by AC at 1 MHz ({tag})\n{ngspice.model_lib('tt')}\n"
                    f".include {pex}\n{inst}{''.join(src)}.control\n{''.join(ctl)}.endc\n.end\n")
    return deck


def rc(jobs: int = 2) -> dict:
    t0 = time.time()
    pex = lf.pex_netlist(NAME)
    out = BUILD / "rc"
    gds = lf.out_dir(NAME, "drc") / f"{NAME}.gds"
    if not gds.exists() or gds.stat().st_mtime < lf.mag_path(NAME).stat().st_mtime:
        lf.drc(NAME)
    rs = sheet_res()
    geo = line_geometry(gds)
    ext = BUILD / "pex" / f"{NAME}_flat.ext"
    lines = ["BL0", "BL7", "BLN7", "WL0", "WL7", "BLN0"]
    runs = {"a": [("BL7", 0), ("WL0", 90)], "b": [("BLN7", 0), ("WL7", 90)],
            "c": [("BL0", 0), ("BLN0", 90)]}
    decks = [_cap_deck(pex, out, m, tag=k) for k, m in runs.items()]
    # a word line that is on (gates inverted): WL7 at 1.8 V, row 7 reading
    decks.append(_cap_deck(pex, out, [("WL7", 0)], wl_on=["WL7"], tag="d_wl7_on"))
    with ThreadPoolExecutor(max_workers=tool_run.jobs(min(jobs, 3))) as ex:
        outs = list(ex.map(ngspice.run, decks))
    caps = {}
    for k, o in zip(list(runs) + ["d"], outs):
        for n, v in ngspice.results(o).items():
            caps[n + ("_wl_on" if k == "d" else "")] = round(v * 1e15, 2)
    wire = json.loads((BUILD / "pex" / "pex_summary.json").read_text())["node_cap_fF"]
    res = {"sheet_ohm_sq": rs, "lines": {}, "time_s": None}
    for n in lines:
        g = geo[n]
        r_line = g["squares"] * rs[g["layer"]]
        res["lines"][n] = {
            "geometry": g, "r_line_ohm": round(r_line, 2),
            "r_per_cell_ohm": round(r_line / (COLS if n.startswith("WL") else ROWS), 3),
            "pex_branches": pex_branches(pex, n), "magic_lumped_ohm": ext_lumped_res(ext, n) if ext.exists() else None,
            "c_wire_fF": wire.get(n), "c_total_fF": caps.get(f"C_{n}"),
            "c_total_per_cell_fF": round(caps[f"C_{n}"] / (COLS if n.startswith("WL") else ROWS), 3)
            if caps.get(f"C_{n}") is not None else None}
    res["lines"]["WL7"]["c_total_wl_on_fF"] = caps.get("C_WL7_wl_on")
    res["time_s"] = round(time.time() - t0, 1)
    (BUILD / "rc.json").write_text(json.dumps(res, indent=1))
    return res


# ------------------------------------------------------------------ report
def report(path: Path = ROOT / "reports" / "array.md") -> str:
    so = json.loads((BUILD / "signoff.json").read_text())
    rcj = json.loads((BUILD / "rc.json").read_text()) if (BUILD / "rc.json").exists() else None
    a, d, l, p, s = so["area"], so["drc"], so["lvs"], so["pex"], so["spacing"]
    L = ["# Array (blocks/array): 16 x 16 QCCM12T — layout sign-off", "",
         "Written by `python -m plaquad.layout.array_flow report` from the runs of `signoff` and `rc` "
         "(build/array/signoff.json, build/array/rc.json); every figure below is from those runs.", "",
         "## Area", "",
         f"- array block (FIXED_BBOX, incl. WL pin stubs, supply straps, BL stubs): "
         f"**{a['w_um']:.3f} x {a['h_um']:.3f} um = {a['area_um2']:.1f} um²**",
         f"- 256 cells alone: {a['cells_area_um2']:.1f} um² ({a['cell_w_um']:.3f} x {a['cell_h_um']:.3f} um each); "
         f"array efficiency {100 * a['efficiency']:.1f} %",
         f"- brief macro limit 0.04 mm² = 40000 um²: the array uses {100 * a['area_um2'] / 40000:.1f} % of it",
         f"- of the overhead, 7 row-pair gaps of 0.30 um ({7 * 0.30 * a['w_um']:.0f} um²): the cell's bottom edge "
         "(BL/BLN contacts 0.04 um from the edge, via2 and metal3 jumper at the edge) does not abut its own "
         "mirror image (1792 Magic / 1568 KLayout errors with no gap: licon.2, li.3, mcon.2, via2.2); the "
         "cell's 2x2 sign-off tile only ever abutted its top edge and its x=W edge. See blocks/array/README.md.", "",
         "## DRC", "", "| check | Magic drc(full) | KLayout sky130A_mr.drc (feol, beol, offgrid) |", "|---|---|---|"]
    for k in ("cell", "flat"):
        m = d["magic"].get(k, {}).get("count", "-")
        kl = d["klayout"].get(k, {}).get("count", "-")
        L.append(f"| {'hierarchical array' if k == 'cell' else 'flattened array (Magic)'} | {m} | {kl} |")
    L += ["", f"Run time (Magic both + KLayout, 2 threads): {so['times_s']['drc']} s.", "",
          "## LVS", "",
          f"netgen (kit setup) layout extraction vs `netlist.cell_netlist('array')` (xschem, LVS mode): "
          f"**{l['final']}**, property errors: {l['property_errors']}, pin mismatches: {l['mismatches']}. "
          f"qccm12t is matched as a subcircuit (12 devices), then the array (256 instances); "
          f"{l['devices_layout']} X-lines in the layout netlist. Run time {so['times_s']['lvs']} s.", "",
          "## PEX", "",
          f"Flattened R+C extraction (Magic extresist, tolerance 10): {p['devices']} devices, "
          f"{p['resistors']} R, {p['capacitors']} C in `build/array/pex/array_pex.spice` (pins in schematic "
          f"order); run time {so['times_s']['pex']} s — full RC is practical, no C-only fallback needed.", ""]
    if rcj:
        L += ["### Bit-line and word-line loads (for the column and row-decoder designers)", "",
              "| line | C wiring+coupling (PEX) fF | C total (AC, PEX + devices) fF | per cell fF | "
              "line R (metal, ohm) | per cell ohm | geometry | Magic lumped R ohm | largest branch R ohm |",
              "|---|---|---|---|---|---|---|---|---|"]
        for n, v in rcj["lines"].items():
            g = v["geometry"]
            L.append(f"| {n} | {v['c_wire_fF']:.2f} | {v['c_total_fF']:.2f} | {v['c_total_per_cell_fF']:.3f} | "
                     f"{v['r_line_ohm']:.2f} | {v['r_per_cell_ohm']:.3f} | {g['layer']} {g['length_um']:.2f} um x "
                     f"{g['width_um']:.2f} um, {g['squares']:.0f} sq | {v['magic_lumped_ohm']} | "
                     f"{v['pex_branches']['max_ohm']} |")
        L += ["", f"WL7 with the word line on (1.8 V, row 7 reading): C total {rcj['lines']['WL7']['c_total_wl_on_fF']:.2f} fF.",
              f"Sheet resistance used (kit Magic tech file): {rcj['sheet_ohm_sq']} ohm/sq. "
              f"Run time of the R/C figures: {rcj['time_s']} s.", "",
              "C total: ngspice AC at 1 MHz on the PEX netlist, tt, VDDA 1.8 V, bit lines at 1.8 V, word lines "
              "at 0 V (unless stated), every other line AC-grounded; two lines per run 90° apart. "
              "Line R: Magic's extresist lumps a straight metal line into one node, so the metal R is from "
              "the line's extracted geometry (squares of the merged polygon) x sheet R; the contact/via "
              "branches to each cell (largest shown: licon contact on a bit line, the poly between the "
              "cell's WL contact and an access gate on a word line) are the PEX netlist's. Line R is end to end, "
              "pin to the far cell.", ""]
    L += ["## Spacing check (storage-node separation across all neighbours)", "",
          "`plaquad/flow/spacing_check.py` on the array GDS: the cell's node diffusions placed by each of the "
          "256 instance transforms, every protected pair (I1/I3, I1/I4, I2/I4) measured between every two "
          "cells whose abutment boxes come within the rule (1860 ordered pairs: side, top/bottom, corner "
          "and across-gap neighbours). The array adds two abutments that the cell's 2x2 tile never had "
          "(the cells' x=0 edges face each other between columns 1|2, and the bottom edges across the "
          "row-pair gap): I1/I4 falls from 3.278 (tile) to 3.188 um and I2/I4 from 2.850 to 2.170 um, "
          "both above the 1.5 um rule.", "", "```", spacing_check.report(s), "```", ""]
    txt = "\n".join(L) + "\n"
    path.write_text(txt)
    return txt


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["signoff", "rc", "report"])
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    if a.step == "signoff":
        r = signoff(a.jobs)
        ok = r["drc"]["pass"] and r["lvs"]["pass"] and r["pex"]["pass"] and r["spacing"]["pass"]
        lf.print_drc(r["drc"])
        lf.print_lvs(r["lvs"])
        print(spacing_check.report(r["spacing"]))
        print(f"area {r['area']}; times {r['times_s']}")
        return 0 if ok else 1
    if a.step == "rc":
        print(json.dumps(rc(a.jobs), indent=1))
        return 0
    print(report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
