"""Charge-sharing spacing check on the GDS (KLayout Python).

Extraction cannot show charge sharing, so this check measures geometry: for every storage-node
pair that the circuit does not protect (QCCM12T: I1/I3, I1/I4, I2/I4), the minimum Euclidean
distance between the source/drain diffusions of the two nodes, inside one cell and between
abutting cells of the 2x2 tile mirrored in X and Y. Limit: `storage_node_separation_min` in
spec/layout_rules.csv.

How the nodes are found: diffusion minus gate poly (the source/drain islands) is joined
through licon -> li1 -> mcon -> met1 -> via -> met2 -> via2 -> met3 with
klayout.db.LayoutToNetlist; the net that carries the li1/met1 label I1 (etc.) owns its
islands, n and p alike. Taps (65/44) are not storage diffusion.

    python -m plaquad.flow.spacing_check qccm12t [--gds cell.gds] [--tile tile.gds]
Exit status 1 when a pair is below the rule or a node has no diffusion.
"""
from __future__ import annotations

import argparse
import csv
import math
import sys
from pathlib import Path

import klayout.db as db
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]

# pairs protected by separation, not by the circuit (Release 1a strike matrix and hand analysis)
PROTECTED = {
    "qccm12t": [("I1", "I3"), ("I1", "I4"), ("I2", "I4")],
    "qccm10t": [("I1", "I3"), ("I1", "I4"), ("I2", "I4")],
}

# sky130 GDS layers (layer, datatype)
L = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "li_lbl": (67, 5),
     "mcon": (67, 44), "m1": (68, 20), "m1_lbl": (68, 5), "via": (68, 44), "m2": (69, 20),
     "m2_lbl": (69, 5), "via2": (69, 44), "m3": (70, 20), "m3_lbl": (70, 5), "bnd": (235, 4)}


def rule_um(name: str = "storage_node_separation_min") -> float:
    with open(ROOT / "spec/layout_rules.csv") as fh:
        for r in csv.DictReader(fh):
            if r["rule"] == name:
                return float(r["value_um"])
    raise KeyError(f"{name} not in spec/layout_rules.csv")


def node_regions(gds: Path, nodes: list[str], cell: str | None = None) -> tuple[dict, db.Layout, db.Cell]:
    """{node: Region of its source/drain diffusion} in the coordinates of `cell`."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise RuntimeError(f"no cell {cell} in {gds}")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lay = {k: (l2n.make_text_layer if k.endswith("_lbl") else l2n.make_layer)(ly.layer(*v), k)
           for k, v in L.items() if k != "bnd"}
    sd = lay["diff"] - lay["poly"]
    l2n.register(sd, "sd")
    for a, b in [("licon", "li"), ("li", "mcon"), ("mcon", "m1"), ("m1", "via"), ("via", "m2"),
                 ("m2", "via2"), ("via2", "m3")]:
        l2n.connect(lay[a], lay[b])
    l2n.connect(sd, lay["licon"])
    l2n.connect(lay["poly"], lay["licon"])
    for k in ("li", "m1", "m2", "m3"):
        l2n.connect(lay[k])
        l2n.connect(lay[k], lay[k + "_lbl"])
    l2n.connect(sd)
    l2n.connect(lay["poly"])
    l2n.connect(lay["licon"])
    l2n.connect(lay["mcon"])
    l2n.connect(lay["via"])
    l2n.connect(lay["via2"])
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    out: dict[str, db.Region] = {n: db.Region() for n in nodes}
    for net in circ.each_net():
        names = set(net.name.split(",")) if net.name else set()
        for n in nodes:
            if n in names:
                out[n] += l2n.shapes_of_net(net, sd, True)
    return {n: r.merged() for n, r in out.items()}, ly, top


def min_distance(a: db.Region, b: db.Region, dbu: float, reach_um: float = 50.0) -> float:
    if a.is_empty() or b.is_empty():
        return math.nan
    if not (a & b).is_empty():
        return 0.0
    eps = a.separation_check(b, int(reach_um / dbu), False, db.Metrics.Euclidian)
    d = [ep.distance() for ep in eps.each()]
    return min(d) * dbu if d else math.inf


def boundary(ly: db.Layout, top: db.Cell) -> db.Box:
    r = db.Region(top.begin_shapes_rec(ly.layer(*L["bnd"])))
    return r.bbox() if not r.is_empty() else top.bbox()


def tile_transforms(tile_gds: Path | None, cell: str, ly: db.Layout, top: db.Cell) -> list[db.ICplxTrans]:
    """Placements of `cell` in the 2x2 tile: read from tile_gds, else mirrored about the boundary."""
    if tile_gds is not None and Path(tile_gds).exists():
        tl = db.Layout()
        tl.read(str(tile_gds))
        tops = tl.top_cell()
        ts = []
        for inst in tops.each_inst():
            if inst.cell.name == cell:  # micron transform -> integer transform in this layout
                ts.append(db.VCplxTrans(1.0 / ly.dbu) * inst.dcplx_trans * db.CplxTrans(ly.dbu))
        if len(ts) >= 2:
            return ts
    b = boundary(ly, top)
    w, h = b.width(), b.height()
    x0, y0 = b.left, b.bottom
    # r0 at origin; X mirror to the right; Y mirror above; both at top-right
    return [db.ICplxTrans(db.Trans(db.Trans.R0, -x0, -y0)),
            db.ICplxTrans(db.Trans(db.Trans.M90, 2 * w + x0, -y0)),
            db.ICplxTrans(db.Trans(db.Trans.M0, -x0, 2 * h + y0)),
            db.ICplxTrans(db.Trans(db.Trans.R180, 2 * w + x0, 2 * h + y0))]


def neighbours(ly: db.Layout, top: db.Cell, ts: list, rule: float) -> list[tuple[int, int]]:
    """Ordered pairs (i, j), i != j, of placements whose abutment boxes come within `rule` of
    each other (every pair in the 2x2 tile; the up-to-8 abutting neighbours in an array)."""
    grow = int(math.ceil(rule / ly.dbu)) + 1
    b = boundary(ly, top)
    boxes = [b.transformed(t).enlarged(grow, grow) for t in ts]
    return [(i, j) for i, bi in enumerate(boxes) for j, bj in enumerate(boxes) if i != j and bi.overlaps(bj)]


def check(name: str, gds: Path, tile_gds: Path | None = None, rule: float | None = None,
          pairs: list | None = None, block: str | None = None) -> dict:
    """Spacing of cell `name`'s protected pairs, in the cell and between its placements in
    tile_gds (a 2x2 tile, or a whole block such as the array: then block=<its name>)."""
    pairs = pairs or PROTECTED[name]
    rule = rule_um() if rule is None else rule
    nodes = sorted({n for p in pairs for n in p})
    regs, ly, top = node_regions(gds, nodes, name)
    dbu = ly.dbu
    missing = [n for n in nodes if regs[n].is_empty()]
    rows = []
    for a, b in pairs:
        rows.append({"pair": f"{a}/{b}", "scope": "in-cell", "distance_um": min_distance(regs[a], regs[b], dbu)})
    ts = tile_transforms(tile_gds, name, ly, top)
    inst = [{n: regs[n].transformed(t) for n in nodes} for t in ts]
    nb = neighbours(ly, top, ts, rule)
    scope = "across cells (2x2 tile)" if len(ts) == 4 else f"across cells ({len(ts)} placed)"
    for a, b in pairs:
        d = math.inf
        for i, j in nb:
            d = min(d, min_distance(inst[i][a], inst[j][b], dbu))
        rows.append({"pair": f"{a}/{b}", "scope": scope, "distance_um": d})
    for r in rows:
        r["rule_um"] = rule
        dv = r["distance_um"]
        r["pass"] = (not math.isnan(dv)) and dv >= rule - 1e-9
    res = {"name": block or name, "cell": name, "gds": str(gds),
           "tile": str(tile_gds) if tile_gds else "(built from boundary)",
           "instances": len(ts), "neighbour_pairs": len(nb), "rule_um": rule, "missing_nodes": missing,
           "rows": rows, "pass": not missing and all(r["pass"] for r in rows)}
    return res


def protected_cell_in(gds: Path) -> str:
    """The (single) cell with protected pairs that a block's GDS places."""
    ly = db.Layout()
    ly.read(str(gds))
    found = [c for c in PROTECTED if ly.cell(c) is not None]
    if len(found) != 1:
        raise RuntimeError(f"{gds}: expected one cell of {sorted(PROTECTED)}, found {found}")
    return found[0]


def _rel(p: str) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return p


def report(res: dict, out: Path | None = None) -> str:
    lines = [f"spacing check {res['name']}: {_rel(res['gds'])}  (tile: {_rel(res['tile'])}, {res['instances']} cells)"
             + (f", cell {res['cell']}, {res['neighbour_pairs']} neighbour pairs" if res.get("cell", res["name"]) != res["name"] else ""),
             f"{'pair':8s} {'scope':26s} {'distance um':>12s} {'rule um':>8s}  result"]
    for r in res["rows"]:
        d = r["distance_um"]
        ds = "missing" if math.isnan(d) else ("none" if math.isinf(d) else f"{d:.3f}")
        lines.append(f"{r['pair']:8s} {r['scope']:26s} {ds:>12s} {r['rule_um']:8.3f}  {'PASS' if r['pass'] else 'FAIL'}")
    if res["missing_nodes"]:
        lines.append(f"FAIL: no diffusion found for {', '.join(res['missing_nodes'])}")
    lines.append("spacing check " + ("PASS" if res["pass"] else "FAIL"))
    txt = "\n".join(lines)
    if out:
        out.mkdir(parents=True, exist_ok=True)
        (out / "spacing.txt").write_text(txt + "\n")
        with open(out / "spacing.csv", "w", newline="") as fh:
            w = csv.writer(fh)
            w.writerow(["pair", "scope", "distance_um", "rule_um", "result"])
            for r in res["rows"]:
                w.writerow([r["pair"], r["scope"], f"{r['distance_um']:.4f}", r["rule_um"],
                            "PASS" if r["pass"] else "FAIL"])
    return txt


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="storage-node diffusion spacing check")
    ap.add_argument("name", help="a bit cell, or a block that places one (e.g. array)")
    ap.add_argument("--gds", help="cell GDS (default build/<name>/drc/<name>.gds, made if absent)")
    ap.add_argument("--tile", help="2x2 tile GDS (default build/<name>/drc/tile_<name>.gds)")
    ap.add_argument("--rule", type=float, help="override the rule (um)")
    a = ap.parse_args(argv)
    gds = Path(a.gds) if a.gds else BUILD_ROOT / a.name / "drc" / f"{a.name}.gds"
    tile = Path(a.tile) if a.tile else (None if a.gds else gds.parent / f"tile_{a.name}.gds")
    if not gds.exists():
        from plaquad.flow import layout_flow
        layout_flow.drc(a.name)
    if a.name in PROTECTED:
        res = check(a.name, gds, tile, a.rule)
    else:  # a block: the cell's own geometry and every placement of it in the block's GDS
        res = check(protected_cell_in(gds), gds, gds, a.rule, block=a.name)
    print(report(res, BUILD_ROOT / a.name / "spacing" if not a.gds else None))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
