"""Row-cell layout writer for the small logic blocks (header, I/O glue): netlist -> Magic Tcl.

`python -m plaquad.layout.glue_layout [name ...]` writes blocks/<b>/mag/<name>.tcl (the drawing script
that is committed beside the .mag; `python -m plaquad.flow.layout_flow draw <name> --install` runs it).
The device list is read from the xschem LVS netlist of the cell, so the layout is drawn from
exactly what LVS compares it against.

Style (one row, every transistor in a slot of its own, no shared diffusion):
  * y, bottom to top: VSS metal1 rail over a continuous p-tap strip | n row | p row (n-well) |
    VDD metal1 rail over a continuous n-tap strip.  Height H is the same for every cell drawn
    here, so cells abut in a row (rails, taps, n-well and full-width bus tracks join).
  * slot s (pitch 1.2 um) holds ONE finger of one device, n or p, gate vertical.  Its three
    terminals (source, gate, drain) each own a metal1 column (x = 1.2 s + 0.2 / 0.6 / 1.0):
    source/drain contacts reach their column by a local-interconnect stub, the gate by a poly
    contact beside the diffusion (above it for n, below for p).
  * every signal net is one horizontal metal2 track; each of its terminals' metal1 column runs to
    the track and lands with a via1.  Columns are unique, so a column never meets another net's
    metal1; tracks on one row are >= 0.48 um apart.  Supply terminals run straight to the rail.
  * pins are labels on their track; "bus" pins (e.g. a latch's G/GB) run the full cell width so
    that abutted cells share them.  The integrator-facing top level reaches a local pin with a
    via2 from metal3 anywhere along its track.
Big devices are split into fingers of <= 2.0 um (parallel devices: netgen adds their W).
"""
from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from plaquad.flow.netlist import ROOT, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

# ---- geometry (nm) --------------------------------------------------------------------------
SLOT = 1200
COLS = (200, 600, 1000)      # source, gate, drain column in a slot
WMAX = 2000                  # finger width cap (n and p)
H = 6000                     # cell height (rails included): 2 x 740 + 2.0 + 0.52 + 2.0
RAIL = 480                   # metal1 rail width at each edge
TAP = (180, 470)             # tap diffusion band from the edge
TAPC = (240, 410)            # tap contact / li band
ROWB = 740                   # diffusion starts this far from the edge (tap spacing 0.27)
TRK_PITCH = 420
TRK_W = 280                  # a via2 (0.28 um with its metal2 surround) can land on a track
TRK_LO = 780                 # lowest / highest track centre from the edge (clear of the rails)


@dataclass
class Fet:
    name: str
    kind: str      # n | p
    d: str
    g: str
    s: str
    w: int         # finger width nm
    l: int


def parse_netlist(path: Path, name: str) -> tuple[list[str], list[Fet]]:
    txt = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", txt, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {name} in {path}")
    pins = m.group(1).split()
    fets = []
    for ln in m.group(2).splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("X"):
            continue
        if "sky130_fd_pr__" not in ln:
            raise RuntimeError(f"{name}: not a flat transistor cell ({ln})")
        kind = "n" if "nfet_01v8" in t[5] else "p"
        prm = dict(p.split("=") for p in t[6:] if "=" in p)
        w, l, nf, mult = (round(float(prm["W"]) * 1000), round(float(prm["L"]) * 1000),
                          int(prm.get("nf", 1)), int(prm.get("m", 1)))
        wf = w // nf
        k = math.ceil(wf / WMAX)
        if w % nf or wf % k or (wf // k) % 5:
            raise RuntimeError(f"{t[0]}: W {w} nm / nf {nf} does not split into 5 nm fingers")
        for i in range(nf * k * mult):
            fets.append(Fet(f"{t[0]}_{i}", kind, t[1], t[2], t[3], wf // k, l))
    # slot order independent of the drawing order of the schematic: by device name with the
    # n/p prefix taken off, so the two devices of a gate (MN_x, MP_x) sit side by side
    fets.sort(key=lambda f: (re.sub(r"^XM[NP]_", "", f.name.rsplit("_", 1)[0]), f.kind,
                             int(f.name.rsplit("_", 1)[1])))
    return pins, fets


class Cell:
    """Places the fingers, assigns tracks and writes the drawing script."""

    def __init__(self, name: str, pins: list[str], fets: list[Fet], bus: tuple[str, ...] = (),
                 dirs: dict | None = None):
        self.name, self.pins, self.fets, self.bus = name, pins, fets, set(bus)
        self.dirs = dirs or {}
        self.rects: list[tuple[str, int, int, int, int]] = []
        self.width = SLOT * len(fets)

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # ---------------------------------------------------------------- devices
    def draw_fet(self, s: int, f: Fet) -> list[tuple[str, int, int, str]]:
        """Paint one finger; return its terminal stubs (net, column x, y to start from, dir)."""
        x0 = s * SLOT
        xg = x0 + COLS[1]
        n = f.kind == "n"
        if n:
            yb, yt = ROWB, ROWB + f.w
        else:
            yb, yt = H - ROWB - f.w, H - ROWB
        diff, cont = ("ndiff", "ndc") if n else ("pdiff", "pdc")
        self.r(diff, xg - 360, yb, xg + 360, yt)
        self.r("poly", xg - f.l // 2, yb - 130, xg + f.l // 2, yt + 130)
        # contacts along the width, 0.06 from the diffusion ends, pitch >= 0.34
        nc = max(1, (f.w - 120 - 170) // 340 + 1)
        if nc > 1:  # first contact 0.06 above the bottom end, last 0.06 below the top end
            pitch = (f.w - 290) // (nc - 1) // 5 * 5
            ys = [yb + 60 + i * pitch for i in range(nc)]
        else:
            ys = [yb + (f.w - 170) // 2 // 5 * 5]
        stubs = []
        for side, net, col in ((-1, f.s, COLS[0]), (1, f.d, COLS[2])):
            cx1, cx2 = (xg - 300, xg - 130) if side < 0 else (xg + 130, xg + 300)
            for y in ys:
                self.r(cont, cx1, y, cx2, y + 170)
            self.r("li", cx1, ys[0] - 80, cx2, ys[-1] + 170 + 80)
            sup = {"n": "VSS", "p": "VDD"}[f.kind]
            if net in ("VDD", "VSS") and net != sup:
                raise RuntimeError(f"{f.name}: {f.kind}fet terminal on {net}")
            to_rail = net == sup
            # stub at the contact nearest to where the metal1 column goes
            toward_bottom = (n and to_rail) or (not n and not to_rail)
            y = ys[0] if toward_bottom else ys[-1]
            c = x0 + col
            self.r("li", min(c - 85, cx1), y, max(c + 85, cx2), y + 170)
            self.r("mcon", c - 85, y, c + 85, y + 170)
            if to_rail:
                if n:
                    self.r("m1", c - 130, RAIL - 80, c + 130, y + 230)
                else:
                    self.r("m1", c - 130, y - 60, c + 130, H - RAIL + 80)
            else:
                stubs.append((net, c, y + 85))
        # gate contact beside the diffusion, toward the middle of the cell
        yp = yt + 400 if n else yb - 400
        self.r("poly", xg - f.l // 2, min(yt, yp), xg + f.l // 2, max(yb, yp))
        self.r("poly", xg - 135, yp - 165, xg + 135, yp + 165)
        self.r("pc", xg - 85, yp - 85, xg + 85, yp + 85)
        self.r("li", xg - 85, yp - 165, xg + 85, yp + 165)
        self.r("mcon", xg - 85, yp - 85, xg + 85, yp + 85)
        if f.g in ("VDD", "VSS"):
            raise RuntimeError(f"{f.name}: gate tied to {f.g} (not supported by this writer)")
        stubs.append((f.g, xg, yp))
        return stubs

    # ---------------------------------------------------------------- routing
    def build(self) -> None:
        W = self.width
        # rails and taps
        self.r("m1", 0, 0, W, RAIL)
        self.r("m1", 0, H - RAIL, W, H)
        self.r("psd", 0, TAP[0], W, TAP[1])
        self.r("li", 0, TAPC[0], W, TAPC[1])
        self.r("nsd", 180, H - TAP[1], W - 180, H - TAP[0])   # n-well encloses it by 0.18 at the cell ends too
        self.r("li", 0, H - TAPC[1], W, H - TAPC[0])
        for s in range(len(self.fets)):
            xg = s * SLOT + COLS[1]
            for (y1, y2), c in (((TAPC[0], TAPC[1]), "psc"), ((H - TAPC[1], H - TAPC[0]), "nsc")):
                self.r(c, xg - 85, y1, xg + 85, y2)
                self.r("mcon", xg - 85, y1, xg + 85, y2)
        has_p = any(f.kind == "p" for f in self.fets)
        if has_p:
            wp = max(f.w for f in self.fets if f.kind == "p")
            self.r("nwell", 0, H - ROWB - wp - 180, W, H)
        stubs = []
        for s, f in enumerate(self.fets):
            stubs += self.draw_fet(s, f)
        nets: dict[str, list[tuple[int, int]]] = {}
        for net, c, y in stubs:
            nets.setdefault(net, []).append((c, y))
        for p in self.pins:
            if p not in ("VDD", "VSS") and p not in nets:
                raise RuntimeError(f"{self.name}: pin {p} has no device terminal")
        # track rows: bus pins first (full width, a row each), then left-edge packing
        nrows = (H - 2 * TRK_LO) // TRK_PITCH + 1
        rows: list[list[tuple[int, int]]] = []
        self.track = {}
        order = [n for n in nets if n in self.bus] + sorted(
            (n for n in nets if n not in self.bus), key=lambda n: min(c for c, _ in nets[n]))
        for net in order:
            cs = [c for c, _ in nets[net]]
            x1, x2 = (-10**9, 10**9) if net in self.bus else (min(cs), max(cs))
            for i, row in enumerate(rows):
                if all(x1 - b >= 800 or a - x2 >= 800 for a, b in row):
                    row.append((x1, x2))
                    break
            else:
                rows.append([(x1, x2)])
                i = len(rows) - 1
            self.track[net] = (i, x1, x2)
        if len(rows) > nrows:
            raise RuntimeError(f"{self.name}: needs {len(rows)} track rows, height allows {nrows}")
        # rows spread from the middle of the cell outward (short columns)
        mid = H // 2
        ylist = sorted((TRK_LO + k * TRK_PITCH for k in range(nrows)), key=lambda y: abs(y - mid))[:len(rows)]
        ylist.sort()
        self.track_y = {}
        for net, (i, x1, x2) in self.track.items():
            y = ylist[i]
            self.track_y[net] = y
            a, b = (0, W) if net in self.bus else (x1 - 185, x2 + 185)   # via2 0.085 end enclosure
            self.r("m2", a, y - TRK_W // 2, b, y + TRK_W // 2)
            for c, ys in nets[net]:
                self.r("m1", c - 130, min(ys, y) - 160, c + 130, max(ys, y) + 160)
                self.r("via1", c - 130, y - 130, c + 130, y + 130)
        self.nets = nets

    # ---------------------------------------------------------------- output
    def tcl(self, src: str) -> str:
        def um(v):
            return f"{v / 1000:.3f}"
        out = [f"# {self.name}.tcl -- Magic (sky130A) drawing script for {self.name}.mag.",
               f"# WRITTEN by `python -m plaquad.layout.glue_layout {self.name}` from the LVS netlist of",
               f"# {src}; edit the writer, not this file.  Style: plaquad/layout/glue_layout.py docstring.",
               f"# {len(self.fets)} transistor fingers in 1.2 um slots; cell {um(self.width)} x {um(H)} um.",
               "drc off", "snap internal", f"cellname rename (UNNAMED) {self.name}",
               "proc r {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }",
               "proc lab {n l x1 y1 x2 y2 p u d} { box ${x1}um ${y1}um ${x2}um ${y2}um;"
               " label $n FreeSans 0.08 0 0 0 c $l; port make $p; port use $u; port class $d }"]
        out += [f"r {l} {um(a)} {um(b)} {um(c)} {um(d)}" for l, a, b, c, d in self.rects]
        for i, p in enumerate(self.pins, 1):
            if p == "VSS":
                out.append(f"lab VSS m1 0.100 0.100 0.400 0.380 {i} ground inout")
            elif p == "VDD":
                out.append(f"lab VDD m1 0.100 {um(H - 380)} 0.400 {um(H - 100)} {i} power inout")
            else:
                y = self.track_y[p]
                _, x1, _ = self.track[p]
                x = 0 if p in self.bus else x1 - 130
                d = {"I": "input", "O": "output"}.get(self.dirs.get(p, "B"), "inout")
                out.append(f"lab {p} m2 {um(x)} {um(y - 130)} {um(x + 260)} {um(y + 130)} {i} signal {d}")
        out += [f"property FIXED_BBOX {{0 0 {self.width // 5} {H // 5}}}", "select top cell",
                f"save {self.name}", "quit -noprompt", ""]
        return "\n".join(out)


# cells drawn here: name -> (block folder, schematic, bus pins). blocks/header is drawn by
# plaquad/layout/header_layout.py in this style with taller fingers (its L = 0.25 pfets need them).
CELLS = {
    "pq_dlat": ("plaquad", "blocks/plaquad/xschem/pq_dlat.sch", ("G", "GB")),
    "pq_latctl": ("plaquad", "blocks/plaquad/xschem/pq_latctl.sch", ()),
    "pq_colsel": ("plaquad", "blocks/plaquad/xschem/pq_colsel.sch", ()),
    "pq_outlat": ("plaquad", "blocks/plaquad/xschem/pq_outlat.sch", ()),
}


def pin_dirs(path: Path) -> dict:
    m = re.search(r"^\*\.PININFO\s+(.*)$", path.read_text(), re.M)
    return dict(t.split(":") for t in m.group(1).split()) if m else {}


def make(name: str) -> Cell:
    blk, sch, bus = CELLS[name]
    net = xschem_netlist(ROOT / sch, BUILD_ROOT / name / "glue", lvs=True)
    pins, fets = parse_netlist(net, name)
    c = Cell(name, pins, fets, bus, pin_dirs(net))
    c.build()
    return c


def write(name: str) -> Path:
    c = make(name)
    blk, sch, _ = CELLS[name]
    dst = ROOT / "blocks" / blk / "mag" / f"{name}.tcl"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(c.tcl(sch))
    return dst


if __name__ == "__main__":
    for n in sys.argv[1:] or list(CELLS):
        print(write(n))
