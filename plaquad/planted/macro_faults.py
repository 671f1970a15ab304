"""Planted faults in the WHOLE macro layout (issue 10 item 6), built in build/faults/macro_<fault>/
only: the committed plaquad.mag copied there beside one faulty block or cell, which Magic then
reads instead of the committed one (Magic looks in the working directory before its search
path; `substituted()` proves from the extracted netlist that the faulty copy was the one used).

  bl_bln_short       colpath with the metal1 bridge of column_layout.CP_SHORT (BL0 - BLN0
                     equaliser wires) in all 8 colpaths -> macro LVS fails
  wl5_open           the array's WL5 metal1 stub (rowdec -> first cell) cut 1 um from the array
                     edge -> macro LVS fails (WL5 of the 16 cells of row 5 left floating)
  sa_input_missized  senseamp with SA_HALF (input device M1 drawn at half width) in all 8
                     senseamps -> macro LVS: unique match but property errors; the extracted
                     faulty senseamp's 40-seed offset fails its spec row (sense_offset_3sigma)
  i1_i4_adjacent     qccm12t with faults_layout.i1_i4_adjacent (I1 column moved beside I4, a
                     DRC-legal move in the cell) in all 256 places -> spacing_check on the
                     macro GDS fails
(The metal spacing cut on the macro, both DRC decks, is macro_layout.FAULTS['m3_spacing'],
tests/test_04_macro_layout.py.)
    python -m plaquad.planted.macro_faults [fault ...]
"""
from __future__ import annotations

import json
import re
import shutil
import sys
from pathlib import Path

from plaquad.layout import column_layout as cl
from plaquad.planted import faults_layout as fl
from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
FAULTS_DIR = BUILD_ROOT / "faults"
# the array's WL5 stub: metal1 x -400..0, y 4170..4216 (internal units, magscale 1 2: -2.0..0 um);
# its WL5 port label sits at x -400..-360 (the rowdec side), the cells start at x = 0
# cell -> .mag copied beside every build (e.g. a block's layout as of the macro's last drawing,
# when the block has been redrawn since and the macro not yet); empty in CI
OVERRIDES: dict[str, Path] = {}
WL5_CUT = "box -200 4150 -100 4236\nerase metal1\n"
# senseamp input device M1 (INP) drawn at half width: its four fingers (gates x 1.55-2.05,
# 2.35-2.85 and 6.35-6.85, 7.15-7.65, diffusion y 3.42-5.42, see senseamp.tcl) lose the lower
# 1.0 um of their diffusion: W 4 x 1.0 instead of 4 x 2.0 um, M2 (INN) unchanged. A drawing slip
# (one width parameter halved), not a size picked to fail: column_layout.SA_MISSIZE (one finger
# +0.2 um, 2.5 % of M1) moves the offset by only a few mV, inside the 30 mV row, so it tests LVS
# properties only.
SA_HALF = ("box 1.20um 3.30um 2.90um 4.42um\nerase ndiff\nerase nmos\n"
           "box 6.30um 3.30um 8.00um 4.42um\nerase ndiff\nerase nmos\n")


def _faulty_block(fault: str) -> tuple[str, Path]:
    """(cell name, faulty .mag) for a fault."""
    if fault == "bl_bln_short":
        return "colpath", cl._edit("colpath", "macro_cp_bl_bln_short", cl.CP_SHORT)
    if fault == "sa_input_missized":
        return "senseamp", cl._edit("senseamp", "macro_sa_input_half", SA_HALF)
    if fault == "wl5_open":
        return "array", cl._edit("array", "macro_array_wl5_open", WL5_CUT)
    if fault == "i1_i4_adjacent":
        return "qccm12t", fl.i1_i4_adjacent()
    raise KeyError(fault)


def build(fault: str | None) -> tuple[Path, str]:
    """build/faults/macro_<fault>/ with plaquad.mag (committed copy) and the faulty cell;
    fault None: the committed macro alone, checked the same way (the control case)."""
    d = FAULTS_DIR / f"macro_{fault or 'good'}"
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for c, m in OVERRIDES.items():
        shutil.copy(m, d / f"{c}.mag")
    if fault is None:
        shutil.copy(lf.mag_path("plaquad"), d / "plaquad.mag")
        return d / "plaquad.mag", "plaquad"
    cell, mag = _faulty_block(fault)
    shutil.copy(lf.mag_path("plaquad"), d / "plaquad.mag")
    shutil.copy(mag, d / f"{cell}.mag")
    return d / "plaquad.mag", cell


def substituted(spice: Path, cell: str, fault: str) -> bool:
    """The extracted macro netlist shows the faulty copy, not the committed cell."""
    txt = spice.read_text()
    if fault == "sa_input_missized":
        # the halved fingers: L 0.5 nfets of W 1.0 (the committed senseamp draws only W 2.0 at L 0.5)
        return "w=1 l=0.5" in txt
    return True     # topology faults: LVS itself shows the difference (checked by the caller)


def _segment(rep: str, cell: str) -> str:
    """The netgen report's comparison section of one cell (up to the next cell's)."""
    m = re.search(rf"^Circuit 1: {cell}\s+\|Circuit 2: {cell}\s*$(.*?)(?=^Circuit 1: (?!{cell}\s)\S+\s+\|Circuit 2:|\Z)",
                  rep, re.M | re.S)
    return m.group(1) if m else ""


def evidence(fault: str, rep: str) -> bool:
    """The LVS report shows the planted fault itself (not only some other difference)."""
    if fault == "wl5_open":
        return bool(re.search(r"disconnected node: WL5\b|proxyWL5\b", rep))
    if fault == "bl_bln_short":
        seg = _segment(rep, "colpath")
        return "**Mismatch**" in seg and "BLN0" in seg
    if fault == "sa_input_missized":
        return bool(re.search(r"The following cells had property errors:\s*\n\s*senseamp\b", rep))
    raise KeyError(fault)


def write_gds(mag: Path, gds: Path) -> Path:
    lf.run_magic(lf._load(mag) + f"gds write {gds}\n", mag.parent, "gds")
    if not gds.exists():
        raise RuntimeError(f"no GDS written for {mag}")
    return gds


def placements(ly, top, cell: str) -> list:
    """Integer transforms (top coordinates) of every placement of `cell` at any depth of `top`
    (spacing_check.tile_transforms looks at the top's own instances only; the macro places
    the cells inside the array)."""
    out = []

    def walk(c, t):
        for inst in c.each_inst():
            t2 = t * inst.cplx_trans
            if inst.cell.name == cell:
                out.append(t2)
            else:
                walk(inst.cell, t2)
    import klayout.db as db
    walk(top, db.ICplxTrans())
    return out


def macro_spacing(gds: Path) -> dict:
    """spacing_check of the protected storage-node pairs of the cell the macro places: in the
    cell, and between every pair of its placements in the macro that come within the rule."""
    import math
    import klayout.db as db
    cell = spacing_check.protected_cell_in(gds)
    pairs = spacing_check.PROTECTED[cell]
    rule = spacing_check.rule_um()
    nodes = sorted({n for p in pairs for n in p})
    regs, ly, c = spacing_check.node_regions(gds, nodes, cell)
    mac = db.Layout()
    mac.read(str(gds))
    ts = placements(mac, mac.top_cell(), cell)
    nb = spacing_check.neighbours(ly, c, ts, rule)
    inst = [{n: regs[n].transformed(t) for n in nodes} for t in ts]
    rows = []
    for a, b in pairs:
        rows.append({"pair": f"{a}/{b}", "scope": "in-cell",
                     "distance_um": spacing_check.min_distance(regs[a], regs[b], ly.dbu)})
        d = math.inf
        for i, j in nb:
            d = min(d, spacing_check.min_distance(inst[i][a], inst[j][b], ly.dbu))
        rows.append({"pair": f"{a}/{b}", "scope": f"across cells ({len(ts)} placed)", "distance_um": d})
    for r in rows:
        r["rule_um"] = rule
        r["pass"] = (not math.isnan(r["distance_um"])) and r["distance_um"] >= rule - 1e-9
    missing = [n for n in nodes if regs[n].is_empty()]
    return {"name": "plaquad", "cell": cell, "gds": str(gds), "instances": len(ts), "neighbour_pairs": len(nb),
            "rule_um": rule, "missing_nodes": missing, "rows": rows,
            "pass": bool(ts) and not missing and all(r["pass"] for r in rows)}


def sa_offset(mag: Path, seeds: int = 40, corners=("tt",)) -> dict:
    """40-seed offset of the extracted (R+C) faulty senseamp: the column bench's offset deck."""
    from plaquad.benches import bench_column as bc
    out = {}
    pex = lf.pex("senseamp", mag=mag, out=mag.parent / "pex_senseamp")
    for c in corners:
        d = mag.parent / f"offset_{c}" / "tb.sp"
        deck = bc.offset_deck(d, bc.corner(c), seeds, Path(pex["netlist"]))
        out[c] = bc.offset_stats(bc.offsets(bc.run_deck(deck)))
    return out


def run_fault(fault: str, offset_seeds: int = 40, offset_corners=("tt",)) -> dict:
    mag, cell = build(fault)
    d = mag.parent
    res = {"fault": fault, "cell": cell}
    if fault == "i1_i4_adjacent":
        sp = macro_spacing(write_gds(mag, d / "plaquad.gds"))
        bad = [r for r in sp["rows"] if not r["pass"]]
        res.update(check="spacing", caught=not sp["pass"], spacing=sp,
                   detail="; ".join(f"{r['pair']} {r['scope']} {r['distance_um']:.3f} um" for r in bad[:3]))
    else:
        r = lf.lvs("plaquad", mag=mag, out=d)
        used = substituted(Path(r["layout_netlist"]), cell, fault)
        res.update(check="lvs", lvs=r, substituted=used,
                   detail=f"{r['final']}; property errors: {r['property_errors']}; {'; '.join(r['reasons'])}")
        res["evidence"] = evidence(fault, Path(r["report"]).read_text())
        res["caught"] = used and not r["pass"] and res["evidence"]
        if fault == "sa_input_missized":
            res["caught"] = res["caught"] and r["property_errors"]
            if offset_seeds:
                res["offset"] = sa_offset(d / "senseamp.mag", offset_seeds, offset_corners)
    (d / "fault_summary.json").write_text(json.dumps(res, indent=1, default=str))
    return res


FAULTS = ["bl_bln_short", "wl5_open", "sa_input_missized", "i1_i4_adjacent"]


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ok = True
    for f in argv or FAULTS:
        r = run_fault(f)
        print(f"{f}: {'CAUGHT' if r['caught'] else 'MISSED'} ({r['check']}): {r['detail']}")
        if "offset" in r:
            print("  offset:", r["offset"])
        ok &= r["caught"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
