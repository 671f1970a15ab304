"""Layout writer of blocks/header: the LVS netlist of header.sch -> blocks/header/mag/header.tcl.

`python -m plaquad.layout.header_layout` writes the drawing script (committed beside header.mag;
`python -m plaquad.flow.layout_flow draw header --install` runs it). Every finger is drawn from the
netlist's own W, L, nf and nets, so a size changed in the schematic changes the layout or stops
this writer with the reason; LVS then compares the drawing against the same netlist.

Style: the row-cell style of plaquad/layout/glue_layout.py (one finger per 1.2 um slot, its source,
gate and drain each on a metal1 column of their own, one metal2 track per net), generalised in
two ways the L = 0.25 header needs (README 'Layout'):
  * contacts sit 0.06 um from a gate of any length (glue: L = 0.15 only);
  * a p finger may be taller than the glue's 2 um when its slot holds no n device: the 39.6 um
    main pfet (12 slots) and the retention pfet need 3.3 / 3.0 um fingers. Their diffusion grows
    downwards (top edge kept 0.27 um under the n-tap), the n-well comes down with them in those
    slots and the gate contact stays 0.4 um under the diffusion.

Footprint, pins and the metal the macro top sees are those of the L = 0.15 drawing (24.0 x
6.0 um, 20 slots): the macro router (plaquad/layout/macro_layout.py) reaches a pin through the pin's
own metal (the rails with every VDD/VSS column touching them; the SLEEP, VDDA, VRET tracks with
their via1s) and keeps clear of the other metal1/metal2 nearby, and it samples its candidate
points from that metal. So the slots, the supply columns, the tracks and the via1s stay where
they were, and the metal added to lower the source/drain resistance of the tall fingers stays
out of the supplies' metal1 and 0.5 um below the VDD columns' reach:
  * source: the local-interconnect strip over the contacts is 0.30 um wide (glue: 0.17);
  * drain (VDDA, MRET and MHDR): metal1 over the contacts from 0.14 um above the gate column's
    top to DRAIN_M1_TOP, one mcon per contact, merged with the drain column.
All coordinates in nm; the script paints in um (Magic internal units 5 nm).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from plaquad.layout.glue_layout import COLS, H, RAIL, ROWB, SLOT, TAP, TAPC, TRK_W, pin_dirs
from plaquad.flow.netlist import ROOT, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

NAME = "header"
SCH = "blocks/header/xschem/header.sch"
WIDTH = 24000                     # 20 slots: the macro floorplan places a 24 x 6 um header
# slot order (as the L = 0.15 drawing): the inverters n/p side by side, then the fingers of the
# main pfet, then the retention pfet's
INVERTERS = ("MN_S1", "MP_S1", "MN_S2", "MP_S2", "MN_S3", "MP_S3")
# metal2 track centres of the L = 0.15 drawing (the macro top lands vias on SLEEP at x 0.46-0.74,
# VDDA 11.26-11.54 and VRET 22.46-22.74): SLEEP, HG and VRET share one row, SLB and RG another
TRACK_Y = {"SLEEP": 2460, "SLB": 2880, "HG": 2460, "RG": 2880, "VDDA": 3300, "VRET": 2460}
CP = 60                  # licon to gate poly (0.055 min); diffusion beyond a contact (0.04 min)
CW = 170                 # licon / mcon size
GATE_GAP = 400           # gate contact centre to the diffusion edge (glue)
P_TOP = H - ROWB         # p diffusion top (0.27 um under the n-tap diffusion)
N_BOT = ROWB             # n diffusion bottom
# a tall p finger's gate contact: poly pad 0.17 clear of the p-tap li and its metal1 column 0.14
# clear of the VSS rail
P_BOT_MIN = max(TAPC[1] + 170 + 165 + GATE_GAP, RAIL + 140 + 160 + GATE_GAP)
DRAIN_M1_TOP = 4600      # extra drain metal1 stays 0.36 um under the lowest VDD column (4.96)
SRC_LI_W = 300           # source li strip width of a tall finger
# a tall finger's non-supply terminal leaves its li strip by an li stub + mcon at the height a
# 2 um glue finger has its lowest contact (metal1 column, via1 and their tile boundaries as in
# the L = 0.15 drawing); no other mcon within 0.2 um of it
STUB_Y = P_TOP - 2000 + CP


@dataclass
class Fet:
    name: str
    kind: str
    d: str
    g: str
    s: str
    w: int      # finger width, nm
    l: int


def parse(path: Path) -> tuple[list[str], list[Fet]]:
    """Pins and fingers in slot order (each device split into its nf fingers)."""
    txt = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{NAME}\s+(.*?)$(.*?)^\.ends", txt, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no .subckt {NAME} in {path}")
    devs = {}
    for ln in m.group(2).splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("X"):
            continue
        if "sky130_fd_pr__" not in t[5]:
            raise RuntimeError(f"{NAME}: not a transistor ({ln})")
        p = dict(x.split("=", 1) for x in t[6:] if "=" in x)
        w, nf = round(float(p["W"]) * 1000), int(p.get("nf", 1))
        if int(p.get("m", 1)) != 1 or w % nf or (w // nf) % 5:
            raise RuntimeError(f"{t[0]}: W {w} nm, nf {nf}, m {p.get('m', 1)}: not drawn by this writer")
        devs[t[0][1:]] = (("n" if "nfet_01v8" in t[5] else "p"), t[1], t[2], t[3], w // nf, round(float(p["L"]) * 1000), nf)
    order = list(INVERTERS) + ["MHDR", "MRET"]
    if sorted(devs) != sorted(order):
        raise RuntimeError(f"{NAME}: devices {sorted(devs)}, this writer draws {order}")
    fets = []
    for n in order:
        k, d, g, s, wf, l, nf = devs[n]
        if n in INVERTERS and nf != 1:
            raise RuntimeError(f"{n}: an inverter device is one finger")
        fets += [Fet(f"{n}_{i}" if nf > 1 else n, k, d, g, s, wf, l) for i in range(nf)]
    return m.group(1).split(), fets


class Header:
    def __init__(self, pins: list[str], fets: list[Fet], dirs: dict | None = None):
        self.pins, self.fets, self.dirs = pins, fets, dirs or {}
        self.rects: list[tuple[str, int, int, int, int]] = []
        self.width = SLOT * len(fets)
        if self.width != WIDTH:
            raise RuntimeError(f"{len(fets)} fingers: {self.width} nm wide, the footprint is {WIDTH} nm")

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def finger(self, s: int, f: Fet, tall: bool) -> list[tuple[str, int, int]]:
        """Paint one finger in slot s; return its terminal stubs (net, column x, y)."""
        x0 = s * SLOT
        xg = x0 + COLS[1]
        n = f.kind == "n"
        yb, yt = (N_BOT, N_BOT + f.w) if n else (P_TOP - f.w, P_TOP)
        if not n and yb < P_BOT_MIN:
            raise RuntimeError(f"{f.name}: a {f.w} nm p finger reaches {yb}, lowest {P_BOT_MIN}")
        c_in = f.l // 2 + CP
        self.r("ndiff" if n else "pdiff", xg - c_in - CW - CP, yb, xg + c_in + CW + CP, yt)
        self.r("poly", xg - f.l // 2, yb - 130, xg + f.l // 2, yt + 130)
        nc = max(1, (f.w - 2 * CP - CW) // 340 + 1)
        if nc > 1:
            pitch = (f.w - 2 * CP - CW) // (nc - 1) // 5 * 5
            ys = [yb + CP + i * pitch for i in range(nc)]
        else:
            ys = [yb + (f.w - CW) // 2 // 5 * 5]
        cont = "ndc" if n else "pdc"
        sup = "VSS" if n else "VDD"
        yp = yt + GATE_GAP if n else yb - GATE_GAP
        stubs = []
        for side, net, col in ((-1, f.s, COLS[0]), (1, f.d, COLS[2])):
            cx1, cx2 = (xg - c_in - CW, xg - c_in) if side < 0 else (xg + c_in, xg + c_in + CW)
            for y in ys:
                self.r(cont, cx1, y, cx2, y + CW)
            lx1 = cx2 - SRC_LI_W if (tall and side < 0) else cx1
            self.r("li", lx1, ys[0] - 80, cx2, ys[-1] + CW + 80)
            if net in ("VDD", "VSS") and net != sup:
                raise RuntimeError(f"{f.name}: {f.kind}fet terminal on {net}")
            to_rail = net == sup
            y = ys[0] if ((n and to_rail) or (not n and not to_rail)) else ys[-1]
            if tall and not to_rail:
                y = STUB_Y          # where a 2 um finger has it (module docstring)
            c = x0 + col
            self.r("li", min(c - 85, cx1), y, max(c + 85, cx2), y + CW)
            self.r("mcon", c - 85, y, c + 85, y + CW)
            if to_rail:
                if n:
                    self.r("m1", c - 130, RAIL - 80, c + 130, y + 230)
                else:
                    self.r("m1", c - 130, y - 60, c + 130, H - RAIL + 80)
            else:
                stubs.append((net, c, y + 85))
            if tall and side > 0:
                # drain metal1 over the contacts between the gate column's top and DRAIN_M1_TOP
                g_top = max(yp, TRACK_Y[f.g]) + 160
                on = [y for y in ys if y - 60 >= g_top + 140 and y + CW + 60 <= DRAIN_M1_TOP
                      and not (y < STUB_Y + CW + 200 and y + CW + 200 > STUB_Y)]
                if on:      # metal1 encloses an mcon by 0.03, and by 0.06 in one direction (y)
                    for y in on:
                        self.r("mcon", cx1, y, cx2, y + CW)
                    self.r("m1", cx1 - 30, on[0] - 60, c + 130, on[-1] + CW + 60)
        self.r("poly", xg - f.l // 2, min(yt, yp), xg + f.l // 2, max(yb, yp))
        self.r("poly", xg - 135, yp - 165, xg + 135, yp + 165)
        self.r("pc", xg - 85, yp - 85, xg + 85, yp + 85)
        self.r("li", xg - 85, yp - 165, xg + 85, yp + 165)
        self.r("mcon", xg - 85, yp - 85, xg + 85, yp + 85)
        if f.g in ("VDD", "VSS"):
            raise RuntimeError(f"{f.name}: gate tied to {f.g}")
        stubs.append((f.g, xg, yp))
        return stubs

    def build(self) -> None:
        W = self.width
        # rails, taps and the glue n-well: as every glue cell (they abut in a row)
        self.r("m1", 0, 0, W, RAIL)
        self.r("m1", 0, H - RAIL, W, H)
        self.r("psd", 0, TAP[0], W, TAP[1])
        self.r("li", 0, TAPC[0], W, TAPC[1])
        self.r("nsd", 180, H - TAP[1], W - 180, H - TAP[0])
        self.r("li", 0, H - TAPC[1], W, H - TAPC[0])
        for s in range(len(self.fets)):
            xg = s * SLOT + COLS[1]
            for (y1, y2), c in (((TAPC[0], TAPC[1]), "psc"), ((H - TAPC[1], H - TAPC[0]), "nsc")):
                self.r(c, xg - 85, y1, xg + 85, y2)
                self.r("mcon", xg - 85, y1, xg + 85, y2)
        short_p = [f.w for f in self.fets if f.kind == "p" and f.w <= 2000]
        nw_y = P_TOP - max(short_p) - 180
        self.r("nwell", 0, nw_y, W, H)
        n_top = max((N_BOT + f.w for f in self.fets if f.kind == "n"), default=0)
        if nw_y - n_top < 340:
            raise RuntimeError("n-well closer than 0.34 um to an n diffusion")
        # a tall p finger needs a slot with no n neighbour within 0.34 um of its lowered n-well
        tall = [f.kind == "p" and f.w > 2000 for f in self.fets]
        n_slots = [s for s, f in enumerate(self.fets) if f.kind == "n"]
        for s, t in enumerate(tall):
            if t:
                x1 = s * SLOT
                near = [k for k in n_slots if abs(k - s) <= 1]
                if near:
                    raise RuntimeError(f"slot {s}: tall p finger beside an n finger")
                self.r("nwell", x1, P_TOP - self.fets[s].w - 180, x1 + SLOT, H)
        stubs = []
        for s, f in enumerate(self.fets):
            stubs += self.finger(s, f, tall[s])
        nets: dict[str, list[tuple[int, int]]] = {}
        for net, c, y in stubs:
            nets.setdefault(net, []).append((c, y))
        for p in self.pins:
            if p not in ("VDD", "VSS") and p not in nets:
                raise RuntimeError(f"pin {p} has no device terminal")
        self.track = {}
        for net, pts in nets.items():
            if net not in TRACK_Y:
                raise RuntimeError(f"net {net} has no track row")
            y = TRACK_Y[net]
            xs = [c for c, _ in pts]
            a, b = min(xs) - 185, max(xs) + 185        # via2 0.085 end enclosure (glue)
            self.track[net] = (y, a, b)
            self.r("m2", a, y - TRK_W // 2, b, y + TRK_W // 2)
            for c, ys in pts:
                self.r("m1", c - 130, min(ys, y) - 160, c + 130, max(ys, y) + 160)
                self.r("via1", c - 130, y - 130, c + 130, y + 130)
        for a in self.track:
            for b in self.track:
                ya, a1, a2 = self.track[a]
                yb, b1, b2 = self.track[b]
                if a < b and ya == yb and not (a2 + 140 <= b1 or b2 + 140 <= a1):
                    raise RuntimeError(f"tracks {a} and {b} share a row and overlap")

    def tcl(self) -> str:
        def um(v):
            return f"{v / 1000:.3f}"
        out = [f"# {NAME}.tcl -- Magic (sky130A) drawing script for {NAME}.mag.",
               "# WRITTEN by `python -m plaquad.layout.header_layout` from the LVS netlist of",
               f"# {SCH}; edit the writer, not this file.  Style: plaquad/layout/header_layout.py docstring.",
               f"# {len(self.fets)} transistor fingers in 1.2 um slots; cell {um(self.width)} x {um(H)} um.",
               "drc off", "snap internal", f"cellname rename (UNNAMED) {NAME}",
               "proc r {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }",
               "proc lab {n l x1 y1 x2 y2 p u d} { box ${x1}um ${y1}um ${x2}um ${y2}um;"
               " label $n FreeSans 0.08 0 0 0 c $l; port make $p; port use $u; port class $d }"]
        out += [f"r {l} {um(a)} {um(b)} {um(c)} {um(e)}" for l, a, b, c, e in self.rects]
        for i, p in enumerate(self.pins, 1):
            if p == "VSS":
                out.append(f"lab VSS m1 0.100 0.100 0.400 0.380 {i} ground inout")
            elif p == "VDD":
                out.append(f"lab VDD m1 0.100 {um(H - 380)} 0.400 {um(H - 100)} {i} power inout")
            else:
                y, a, _ = self.track[p]
                x = a + 55                              # over the first column's via1 (glue)
                d = {"I": "input", "O": "output"}.get(self.dirs.get(p, "B"), "inout")
                out.append(f"lab {p} m2 {um(x)} {um(y - 130)} {um(x + 260)} {um(y + 130)} {i} signal {d}")
        out += [f"property FIXED_BBOX {{0 0 {self.width // 5} {H // 5}}}", "select top cell",
                f"save {NAME}", "quit -noprompt", ""]
        return "\n".join(out)


def make() -> Header:
    net = xschem_netlist(ROOT / SCH, BUILD_ROOT / NAME / "hdrlay", lvs=True)
    pins, fets = parse(net)
    h = Header(pins, fets, pin_dirs(net))
    h.build()
    return h


def write() -> Path:
    dst = ROOT / "blocks" / NAME / "mag" / f"{NAME}.tcl"
    dst.write_text(make().tcl())
    return dst


if __name__ == "__main__":
    print(write())
    sys.exit(0)
