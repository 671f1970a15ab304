"""Charge-sharing spacing check on the GDS (KLayout Python).

Extraction cannot show charge sharing, so this check measures geometry: for every storage-node
pair that the circuit does not protect (QCCM12T: I1/I3, I1/I4, I2/I4), the minimum Euclidean
distance between the source/drain diffusions of the two nodes, inside one cell and between
abutting cells of the 2x2 tile mirrored in X and Y, or of a block that places the cell at any
depth (the array; the macro, whose array places the cells). Limit: `storage_node_separation_min` in
spec/layout_rules.csv.

How the nodes are found: diffusion minus gate poly (the source/drain islands) is joined
through licon -> li1 -> mcon -> met1 -> via -> met2 -> via2 -> met3 with
klayout.db.LayoutToNetlist; the net that carries the li1/met1 label I1 (etc.) owns its
islands, n and p alike. Taps (65/44) are not storage diffusion.

    python -m plaquad.flow.spacing_check qccm12t [--gds cell.gds] [--tile tile.gds]
Exit status 1 when a pair is below the rule or a node has no diffusion.

A check that cannot run fails (`errors`, each naming what is missing): a GDS that is missing,
empty or unreadable, a cell or a layer the check reads that the GDS does not hold, a tile GDS
that was named but is missing or places fewer than two copies of the cell, no neighbouring
placements, a rule that is not a number. The CLI runs `make drc` first (unless --gds is given),
so it never reads a GDS an earlier run left.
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


# layers each node region is built from, and the abutment boundary: a GDS without one fails
NEEDED = ("diff", "poly", "licon", "li", "bnd")


class InputError(RuntimeError):
    """An input of the spacing check is missing or unreadable (the message names it)."""


def rule_um(name: str = "storage_node_separation_min") -> float:
    src = ROOT / "spec/layout_rules.csv"
    if not src.exists():
        raise InputError(f"no {src.name}")
    with open(src) as fh:
        for r in csv.DictReader(fh):
            if r.get("rule") == name:
                try:
                    return float(r["value_um"])
                except (TypeError, ValueError):
                    raise InputError(f"spec/layout_rules.csv: {name} value {r.get('value_um')!r} is not a number") from None
    raise InputError(f"{name} not in spec/layout_rules.csv")


def read_gds(gds: Path) -> db.Layout:
    """The layout of a GDS file; InputError when it is missing, empty or unreadable."""
    gds = Path(gds)
    if not gds.exists():
        raise InputError(f"no GDS {gds}")
    if gds.stat().st_size == 0:
        raise InputError(f"GDS {gds.name} is empty")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise InputError(f"GDS {gds.name} cannot be read (truncated?): {str(e).splitlines()[0]}") from None
    return ly


def missing_layers(ly: db.Layout, top: db.Cell) -> list[str]:
    """Layers of NEEDED with no shape under top (labels are checked through the nodes found)."""
    out = []
    for k in NEEDED:
        li = ly.find_layer(*L[k])
        if li is None or top.begin_shapes_rec(li).at_end():
            out.append(f"{k} {L[k][0]}/{L[k][1]}")
    return out


def node_regions(gds: Path, nodes: list[str], cell: str | None = None) -> tuple[dict, db.Layout, db.Cell]:
    """{node: Region of its source/drain diffusion} in the coordinates of `cell`."""
    ly = read_gds(gds)
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise InputError(f"no cell {cell} in {Path(gds).name}")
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
    """The abutment box (235/4); InputError without it (the paint box is not the pitch)."""
    li = ly.find_layer(*L["bnd"])
    r = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        raise InputError(f"no abutment boundary (layer {L['bnd'][0]}/{L['bnd'][1]}) in cell {top.name}")
    return r.bbox()


def placements(top: db.Cell, cell: str) -> list[db.DCplxTrans]:
    """Micron transforms, in top's coordinates, of every placement of `cell` at any depth under
    top: the 2x2 tile and the array place the cell themselves, the macro places it inside the
    array. A regular array instance gives each of its elements."""
    out: list[db.DCplxTrans] = []

    def walk(c: db.Cell, t: db.DCplxTrans) -> None:
        for inst in c.each_inst():
            elems = ([db.DCplxTrans(inst.da * i + inst.db * j) * inst.dcplx_trans
                      for i in range(inst.na) for j in range(inst.nb)]
                     if inst.is_regular_array() else [inst.dcplx_trans])
            for e in elems:
                if inst.cell.name == cell:
                    out.append(t * e)
                else:
                    walk(inst.cell, t * e)
    walk(top, db.DCplxTrans())
    return out


def tile_transforms(tile_gds: Path | None, cell: str, ly: db.Layout, top: db.Cell) -> list[db.ICplxTrans]:
    """Placements of `cell` in the 2x2 tile or a block (at any depth): read from tile_gds
    (InputError when it is missing or places fewer than two copies); without a tile GDS (None),
    mirrored about the boundary."""
    if tile_gds is not None:
        tl = read_gds(tile_gds)
        # micron transform -> integer transform in this layout
        ts = [db.VCplxTrans(1.0 / ly.dbu) * t * db.CplxTrans(ly.dbu) for t in placements(tl.top_cell(), cell)]
        if len(ts) < 2:
            raise InputError(f"{Path(tile_gds).name} places {len(ts)} copies of {cell} (2 or more needed)")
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
    tile_gds (a 2x2 tile, or a whole block such as the array: then block=<its name>).
    An input that is missing or unreadable gives a FAIL whose `errors` name it."""
    pairs = pairs or PROTECTED[name]
    res = {"name": block or name, "cell": name, "gds": str(gds),
           "tile": str(tile_gds) if tile_gds else "(built from boundary)", "instances": 0,
           "neighbour_pairs": 0, "rule_um": rule, "missing_nodes": [], "rows": [], "errors": [], "pass": False}
    try:
        res |= measure(name, Path(gds), tile_gds, rule_um() if rule is None else rule, pairs)
    except InputError as e:
        res["errors"].append(str(e))
    res["pass"] = (not res["errors"] and not res["missing_nodes"] and bool(res["rows"])
                   and all(r["pass"] for r in res["rows"]))
    return res


def measure(name: str, gds: Path, tile_gds: Path | None, rule: float, pairs: list) -> dict:
    nodes = sorted({n for p in pairs for n in p})
    regs, ly, top = node_regions(gds, nodes, name)
    errors = [f"{Path(gds).name} has no shapes on layer {m} under {name}" for m in missing_layers(ly, top)]
    dbu = ly.dbu
    missing = [n for n in nodes if regs[n].is_empty()]
    rows = []
    for a, b in pairs:
        rows.append({"pair": f"{a}/{b}", "scope": "in-cell", "distance_um": min_distance(regs[a], regs[b], dbu)})
    ts = tile_transforms(tile_gds, name, ly, top)
    inst = [{n: regs[n].transformed(t) for n in nodes} for t in ts]
    nb = neighbours(ly, top, ts, rule)
    if not nb:
        errors.append(f"no two placements of {name} abut: nothing to check across cells")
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
    return {"instances": len(ts), "neighbour_pairs": len(nb), "rule_um": rule, "missing_nodes": missing,
            "rows": rows, "errors": errors}


def protected_cell_in(gds: Path) -> str:
    """The (single) cell with protected pairs that a block's GDS places."""
    ly = read_gds(gds)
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
    if not res["rows"]:
        lines.append("FAIL: no pair measured")
    if res["missing_nodes"]:
        lines.append(f"FAIL: no diffusion found for {', '.join(res['missing_nodes'])}")
    lines += [f"FAIL: {e}" for e in res.get("errors", [])]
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
    ap.add_argument("name", help="a bit cell, or a block that places one (e.g. array, plaquad)")
    ap.add_argument("--gds", help="cell GDS (default: build/<name>/drc/<name>.gds, written now by make drc)")
    ap.add_argument("--tile", help="2x2 tile GDS (default build/<name>/drc/tile_<name>.gds)")
    ap.add_argument("--rule", type=float, help="override the rule (um)")
    a = ap.parse_args(argv)
    gds = Path(a.gds) if a.gds else BUILD_ROOT / a.name / "drc" / f"{a.name}.gds"
    tile = Path(a.tile) if a.tile else (None if a.gds else gds.parent / f"tile_{a.name}.gds")
    if not a.gds:    # the GDS of the layout as it is now, never one an earlier run left
        from plaquad.flow import layout_flow
        d = layout_flow.drc(a.name)
        if not d["pass"]:
            print("make drc (which writes the GDS) failed: " + "; ".join(d["reasons"]))
    if a.name in PROTECTED:
        res = check(a.name, gds, tile, a.rule)
    else:  # a block: the cell's own geometry and every placement of it in the block's GDS
        try:
            cell = protected_cell_in(gds)
        except (InputError, RuntimeError) as e:
            print(f"spacing check {a.name}: FAIL: {e}")
            return 1
        res = check(cell, gds, gds, a.rule, block=a.name)
    print(report(res, BUILD_ROOT / a.name / "spacing" if not a.gds else None))
    return 0 if res["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
