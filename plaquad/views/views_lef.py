"""Abstract LEF (views/plaquad.lef) from a layout: any .mag (written to GDS by Magic into build/)
or a GDS, read with KLayout.

  CLASS BLOCK; SIZE = the bounding box of everything drawn (the GDS top cell's bbox), ORIGIN
  moved so the box starts at 0,0 (the LEF's coordinates are shifted by the same amount).
  PINs: every text label of the top cell on a routing layer's label or pin purpose; the pin's
  shape is the pin-purpose rectangle under the label, else the drawn polygon under it.
  DIRECTION from the block's xschem symbol (dir=in/out/inout), USE POWER/GROUND for supplies.
  Layer names are the sky130 tech LEF's (li1, met1..met5, mcon, via, via2..via4).
  OBS on every routing and cut layer that carries shapes: the layer's bounding box, minus a
  clearance around that layer's pins (so a router can reach them), cut into rectangles.
"""
from __future__ import annotations

import re
from pathlib import Path
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "views" / "lef"

# GDS (layer, datatype) of sky130: drawing, label, pin
ROUTING = {"li1": (67, 20, 5, 16), "met1": (68, 20, 5, 16), "met2": (69, 20, 5, 16), "met3": (70, 20, 5, 16),
           "met4": (71, 20, 5, 16), "met5": (72, 20, 5, 16)}
CUTS = {"mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44)}
# clearance kept free of OBS around a pin on its layer (um): the layer's min spacing (tech LEF)
SPACING = {"li1": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
POWER = {"VDD", "VPWR", "VDDA", "VRET", "VCC"}
GROUND = {"VSS", "VGND", "GND"}


def mag_to_gds(mag: Path, out: Path | None = None) -> Path:
    """Write the .mag (and its subcells) to GDS with Magic (headless, in build/)."""
    from plaquad.flow.layout_flow import run_magic
    out = out or BUILD / mag.stem / f"{mag.stem}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.unlink(missing_ok=True)         # a GDS of an earlier run is never taken for this one's
    run_magic(f"addpath {mag.parent}\nload {mag.stem}\nselect top cell\ngds write {out}\n", out.parent, "gds")
    if not out.exists() or out.stat().st_size == 0:
        raise RuntimeError(f"magic wrote no GDS for {mag} ({out})")
    return out


def sym_dirs(name: str) -> dict:
    """Pin directions from blocks|cells/<name>/xschem/<name>.sym."""
    for kind in ("blocks", "cells"):
        p = ROOT / kind / name / "xschem" / f"{name}.sym"
        if p.exists():
            return {m.group(1): m.group(2) for m in re.finditer(r"name=(\S+)\s+dir=(\w+)", p.read_text())}
    return {}


def _use(pin: str) -> str:
    return "POWER" if pin in POWER else "GROUND" if pin in GROUND else "SIGNAL"


def abstract(gds: Path, cell: str | None = None, dirs: dict | None = None) -> dict:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    dbu = ly.dbu
    bbox = top.bbox()
    pins: dict[str, list] = {}
    for lname, (l, dt, lab, pin) in ROUTING.items():
        li_draw = ly.find_layer(l, dt)
        draw = db.Region(top.begin_shapes_rec(li_draw)).merged() if li_draw is not None else db.Region()
        pinreg = db.Region()
        li_pin = ly.find_layer(l, pin)
        if li_pin is not None:
            pinreg = db.Region(top.shapes(li_pin))
        for purpose in (lab, pin, dt):
            li = ly.find_layer(l, purpose)
            if li is None:
                continue
            for s in top.shapes(li).each():
                if not s.is_text():
                    continue
                name = s.text_string
                p = s.text_pos
                probe = db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
                shapes = list(pinreg.interacting(probe).each()) or list(draw.interacting(probe).each())
                if not shapes:
                    continue
                pins.setdefault(name, [])
                for poly in shapes:
                    if (lname, poly) not in pins[name]:
                        pins[name].append((lname, poly))
    dirs = dirs or {}
    obs = {}
    for lname, spec in list(ROUTING.items()) + [(k, v + (None, None)) for k, v in CUTS.items()]:
        li = ly.find_layer(spec[0], spec[1])
        if li is None:
            continue
        reg = db.Region(top.begin_shapes_rec(li))
        if reg.is_empty():
            continue
        area = db.Region(reg.bbox())
        keep = db.Region()
        for name, shapes in pins.items():
            for ln, poly in shapes:
                if ln == lname:
                    keep.insert(poly)
        if not keep.is_empty():
            area -= keep.sized(int(round(SPACING[lname] / dbu)))
        obs[lname] = [b for b in area.merged().decompose_convex_to_region().each()]
    return dict(name=top.name, dbu=dbu, bbox=bbox, pins=pins, obs=obs, dirs=dirs)


def lef_text(a: dict, macro: str | None = None) -> str:
    dbu, bb = a["dbu"], a["bbox"]
    x0, y0 = bb.left, bb.bottom
    f = lambda v: f"{v * dbu:.3f}"
    name = macro or a["name"]
    L = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
         f"# {name}: abstract written by plaquad/views/views_lef.py from the layout (do not edit)",
         f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} {f(x0)} {f(y0)} ;" if False else f"  FOREIGN {name} ;",
         "  ORIGIN 0 0 ;", f"  SIZE {f(bb.width())} BY {f(bb.height())} ;", "  SYMMETRY X Y ;"]

    def rect_lines(poly):
        out = []
        b = poly.bbox()
        if poly.is_box():
            out.append(f"        RECT {f(b.left - x0)} {f(b.bottom - y0)} {f(b.right - x0)} {f(b.top - y0)} ;")
        else:
            pts = " ".join(f"{f(p.x - x0)} {f(p.y - y0)}" for p in poly.each_point_hull())
            out.append(f"        POLYGON {pts} ;")
        return out
    dmap = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    for pin in sorted(a["pins"]):
        use = _use(pin)
        d = dmap.get(a["dirs"].get(pin, ""), "INOUT" if use != "SIGNAL" else None)
        if d is None:
            raise ValueError(f"pin {pin}: no direction (not on the symbol)")
        L += [f"  PIN {pin}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for ln in dict.fromkeys(ln for ln, _ in a["pins"][pin]):
            L.append(f"      LAYER {ln} ;")
            for l2, poly in a["pins"][pin]:
                if l2 == ln:
                    L += rect_lines(poly)
        L += ["    END", f"  END {pin}"]
    L.append("  OBS")
    for ln, polys in a["obs"].items():
        L.append(f"      LAYER {ln} ;")
        for p in polys:
            L += rect_lines(p)
    L += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(L)


def write(layout: Path, out: Path, macro: str | None = None, sym: str | None = None) -> Path:
    """layout: .mag or .gds -> LEF at `out`."""
    gds = mag_to_gds(layout) if layout.suffix == ".mag" else layout
    a = abstract(gds, dirs=sym_dirs(sym or layout.stem))
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp")         # whole or not at all
    tmp.write_text(lef_text(a, macro))
    tmp.replace(out)
    return out


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("layout", type=Path, help=".mag or .gds")
    ap.add_argument("out", type=Path)
    ap.add_argument("--macro")
    ap.add_argument("--sym")
    a = ap.parse_args()
    print(write(a.layout, a.out, a.macro, a.sym))


# ---- checker (tests and make views) --------------------------------------------------------------
def tech_lef() -> Path:
    """The kit's sky130_fd_sc_hd tech LEF (the layer names a LEF must use)."""
    from plaquad.flow.netlist import pdk_root
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def tech_layers(tlef: Path) -> set[str]:
    return set(re.findall(r"^LAYER\s+(\S+)", tlef.read_text(), re.M))


def check(lef: str, gds: Path, pins: dict, tlef: Path) -> list[str]:
    """Problems of a LEF against its layout and the tech LEF: CLASS BLOCK, SIZE = the GDS bbox,
    every expected pin present with its DIRECTION and a USE, every layer a tech-LEF layer, an OBS
    on every tech layer the layout uses. pins: {name: 'in'|'out'|'inout'}."""
    import klayout.db as db
    if not lef.strip():
        return ["empty LEF"]
    bad = syntax_problems(lef)
    if not re.search(r"^\s*CLASS BLOCK ;", lef, re.M):
        bad.append("no CLASS BLOCK")
    ly = db.Layout()
    ly.read(str(gds))
    bb = ly.top_cell().dbbox()
    m = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef, re.M)
    if not m or abs(float(m.group(1)) - bb.width()) > 0.0015 or abs(float(m.group(2)) - bb.height()) > 0.0015:
        bad.append(f"SIZE {m.groups() if m else None} != layout bbox {bb.width():.3f} x {bb.height():.3f}")
    known = tech_layers(tlef)
    for ln in sorted(set(re.findall(r"^\s*LAYER\s+(\S+)\s*;", lef, re.M)) - known):
        bad.append(f"layer {ln} is not in the tech LEF")
    dmap = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
    blocks = dict(re.findall(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", lef, re.M | re.S))
    for p, d in pins.items():
        body = blocks.get(p)
        if body is None:
            bad.append(f"pin {p} missing")
            continue
        if f"DIRECTION {dmap[d]} ;" not in body:
            bad.append(f"pin {p}: DIRECTION is not {dmap[d]}")
        if not re.search(r"USE (SIGNAL|POWER|GROUND) ;", body):
            bad.append(f"pin {p}: no USE")
        port = re.search(r"^\s*PORT\s*\n(.*?)^\s*END\s*$", body, re.M | re.S)
        if not port:
            bad.append(f"pin {p}: no PORT")
        elif not re.search(r"^\s*LAYER \S+ ;", port.group(1), re.M) or not re.search(r"RECT|POLYGON", port.group(1)):
            bad.append(f"pin {p}: no shape on a layer in its PORT")
    for p in blocks:
        if p not in pins:
            bad.append(f"pin {p} is not a pin of the block")
    mo = re.search(r"^\s*OBS\s*\n(.*?)^\s*END\s*$", lef, re.M | re.S)
    obs_layers = set(re.findall(r"LAYER\s+(\S+)\s*;", mo.group(1))) if mo else set()
    used = set()
    for ln, spec in list(ROUTING.items()) + list(CUTS.items()):
        li = ly.find_layer(spec[0], spec[1])
        if li is not None and not db.Region(ly.top_cell().begin_shapes_rec(li)).is_empty():
            used.add(ln)
    for ln in sorted(used - obs_layers):
        bad.append(f"no OBS on used layer {ln}")
    return bad


# statements of the LEF the writer makes: keyword -> the fields after it (before ';'), as a pattern
_NUM = r"-?\d+(?:\.\d+)?"
_LEF_LINE = {
    "VERSION": rf"{_NUM} ;", "BUSBITCHARS": r'"\S+" ;', "DIVIDERCHAR": r'"\S+" ;', "MACRO": r"\S+",
    "CLASS": r"\w+ ;", "FOREIGN": r"\S+ ;", "ORIGIN": rf"{_NUM} {_NUM} ;", "SIZE": rf"{_NUM} BY {_NUM} ;",
    "SYMMETRY": r"[XY R90]+ ;", "PIN": r"\S+", "DIRECTION": r"(INPUT|OUTPUT|INOUT) ;",
    "USE": r"(SIGNAL|POWER|GROUND) ;", "SHAPE": r"ABUTMENT ;", "PORT": r"", "OBS": r"", "LAYER": r"\S+ ;",
    "RECT": rf"{_NUM} {_NUM} {_NUM} {_NUM} ;", "POLYGON": rf"(?:{_NUM} {_NUM} ){{3,}};", "END": r"(\S+)?",
}


def syntax_problems(lef: str) -> list[str]:
    """Lines that are not a statement of the writer's LEF (unparsable, a NaN or a field cut off),
    and an end that is missing (the MACRO's END and END LIBRARY: a file cut short)."""
    bad = []
    for n, line in enumerate(lef.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        key, _, rest = s.partition(" ")
        pat = _LEF_LINE.get(key)
        if pat is None or not re.fullmatch(pat, rest.strip()):
            bad.append(f"line {n}: unparsable: {s[:60]!r}")
    m = re.search(r"^\s*MACRO\s+(\S+)\s*$", lef, re.M)
    if not m:
        bad.append("no MACRO")
    elif not re.search(rf"^\s*END\s+{re.escape(m.group(1))}\s*$", lef, re.M):
        bad.append(f"no END {m.group(1)} (file cut short)")
    if not re.search(r"^\s*END LIBRARY\s*$", lef, re.M):
        bad.append("no END LIBRARY (file cut short)")
    return bad


def check_file(lef: Path, gds: Path, pins: dict, tlef: Path) -> list[str]:
    """check() of a LEF file; a missing file is a problem too."""
    if not Path(lef).exists():
        return [f"{lef} missing"]
    return check(Path(lef).read_text(), gds, pins, tlef)
