"""Layout writer of the periphery power gate: netlist -> blocks/pgate/mag/pgate.tcl.

`python -m plaquad.layout.pgate_layout` writes the Magic drawing script pgate.tcl (committed beside
pgate.mag; `python -m plaquad.flow.layout_flow draw pgate --install` runs it).  Every device is read
from the xschem LVS netlist of blocks/pgate/xschem/pgate.sch, so the layout is drawn from exactly
what LVS compares it against.

Floor plan (x right, y up; one flat cell, metal1/metal2 for everything but three metal3 jumpers,
so the macro routes metal3/metal4 over it):

  * header MPG (top): 40 fingers of 8 um (= 320 um, L = 0.25) in ONE diffusion, source and drain
    columns alternating (VDD at both ends), pitch 0.54 um.  The gates join in a poly bar under
    the diffusion, contacted along its length (metal1 bar HG).  Each source/drain column is a
    contact strip under a metal1 column; four metal2 straps across the fingers (VDDP, VDD, VDDP,
    VDD from the bottom) take each column by a via1 strip under the strap of its net.  An n-tap
    strip right of the diffusion (metal1 bar, VDD) ties the n-well and joins the VDD straps.
  * logic (bottom): two rows in the style of plaquad/layout/glue_layout.py (VSS rail / n row / p row /
    VDD rail, the upper row mirrored so that both share the VDD rail in the middle), with two
    changes: a slot holds an n AND a p finger when they share the gate and no source/drain
    column would carry two different track nets (the n and p of an inverter: half the width),
    and the slot widens with the gate length (the L = 0.25 always-on logic, the L = 1.0 delay
    chain).  Row 0: SLPXB, the 8 DOUT clamps, WLEN gate (NAND2 + driver, on VDDP); row 1: SLPX
    NAND, SB, HG driver, delay chain, VDDP detector.  A metal1 bar on the left joins the two
    VSS rails; the n-tap bar of the header comes down on the right to the middle VDD rail.
  * metal3 jumpers (via2 at each end) carry the three nets between rows and header: SLPX
    (row 1 -> row 0), HG (row 1 -> the gate bar), VDDP (a VDDP strap -> rows 0 and 1).
Pins: signals on their metal2 track (SLEEP, WLEN, WLENG, DOUT0..7), VDDP / VDD on a metal2 strap,
VSS on the metal1 bar; the internal nets of the rows carry a plain label (no port) on their track.  Geometry in nm (5 nm grid).
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from plaquad.layout import glue_layout as gl
from plaquad.flow.netlist import ROOT, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

SCH = "blocks/pgate/xschem/pgate.sch"
H = gl.H                       # row height (6.0 um, as the glue rows)
RAIL, TAP, TAPC, ROWB = gl.RAIL, gl.TAP, gl.TAPC, gl.ROWB
TRK_PITCH, TRK_W, TRK_LO = gl.TRK_PITCH, gl.TRK_W, gl.TRK_LO
X_OFF = 800                    # logic starts right of the VSS bar (0..480) with 0.32 um of m1 space
# slot order per row (gate group names: device name without XMN_/XMP_ and finger index)
# (the DOUT clamps at the left end: their pins face the output latches, left of the macro's supply
# pins; SLPX's ends and VDDP's ends overlap between the rows, where their jumpers run)
ROWS = (["XB"] + [f"C{b}" for b in range(8)] + ["W_0", "W_1", "WG"],
        ["X_0", "X_1", "SB", "HG", "DL0", "DL1", "DL2", "DL3", "D0", "D1"])
JUMPERS = ("VDDP", "HG", "SLPX")
# header
HDR_NF, HDR_WF, HDR_L = 40, 8000, 250      # 40 x 8 um = 320 um (schematic: W 320, nf 32; LVS adds W)
PITCH = 540                    # S/D column pitch: licon 0.17 + 2 x 0.06 to gate (licon.11: 0.055) + L 0.25
HDR_GAP = 100                  # logic top (VSS rail) -> header n-well (psd to n-well 0.13 from the tap at -180)
STRAPS = ("VDDP", "VDD", "VDDP", "VDD")    # metal2 straps over the fingers, bottom to top
STRAP_H, STRAP_SP = 1550, 600


@dataclass
class Slot:
    n: gl.Fet | None
    p: gl.Fet | None
    l: int
    flip_p: bool = False       # p finger drawn drain-left (to keep one net per column)

    @property
    def dl(self) -> int:
        return self.l - 150

    @property
    def width(self) -> int:
        return gl.SLOT + self.dl


def _group(name: str) -> str:
    """XMN_X_1_0 -> X_1, XMC3_0 -> C3."""
    base = name.rsplit("_", 1)[0]
    return re.sub(r"^XM[NP]_|^XM", "", base)


def _cols(f: gl.Fet, flip: bool) -> tuple[str, str]:
    return (f.d, f.s) if flip else (f.s, f.d)


def _pairable(n: gl.Fet, p: gl.Fet) -> tuple[bool, bool]:
    """(ok, flip_p): one gate net, room for the gate contact between the diffusions (pc 0.19 to
    ndiff, 0.235 to pdiff: wn + wp <= H - 2 ROWB - 595), and no column with two different nets
    that both go to a track (n to VSS or p to VDD go to the rails instead)."""
    if n.g != p.g or n.l != p.l or n.w + p.w > H - 2 * ROWB - 595:
        return False, False
    for flip in (False, True):
        ok = True
        for a, b in zip(_cols(n, False), _cols(p, flip)):
            if a != b and a != "VSS" and b != "VDD":
                ok = False
        if ok:
            return True, flip
    return False, False


def make_slots(fets: list[gl.Fet], order: list[str]) -> list[Slot]:
    """Slots in the order of the gate groups: the k-th n finger of a group shares a slot with its
    k-th p finger when _pairable, the rest take a slot each (n first)."""
    by: dict[str, dict[str, list]] = {}
    for f in fets:
        by.setdefault(_group(f.name), {"n": [], "p": []})[f.kind].append(f)
    slots = []
    for g in order:
        grp = by.pop(g)
        ns, ps = list(grp["n"]), list(grp["p"])
        while ns and ps:
            ok, flip = _pairable(ns[0], ps[0])
            if not ok:
                break
            n, p = ns.pop(0), ps.pop(0)
            slots.append(Slot(n, p, n.l, flip))
        slots += [Slot(f, None, f.l) for f in ns] + [Slot(None, f, f.l) for f in ps]
    if by:
        raise RuntimeError(f"devices not placed in any row: {sorted(by)}")
    return slots


class Row:
    """One logic row in local coordinates (y 0..H: VSS rail at 0, VDD rail at H)."""

    def __init__(self, slots: list[Slot], width: int):
        self.slots, self.width = slots, width
        self.rects: list[tuple[str, int, int, int, int]] = []
        self.stubs: list[tuple[str, int, int]] = []        # (net, column x, y) to a track
        self.keep_out: dict[str, list[tuple[int, int]]] = {}   # net -> forbidden track y intervals

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(self, x0: int, s: Slot, f: gl.Fet, flip: bool) -> dict:
        """Diffusion, poly over it and source/drain contacts of one finger; returns the
        column of each terminal (x) and where its metal1 piece spans (to rail or to a track)."""
        n = f.kind == "n"
        dl = s.dl
        xg = x0 + 600 + dl // 2
        yb, yt = (ROWB, ROWB + f.w) if n else (H - ROWB - f.w, H - ROWB)
        diff, cont = ("ndiff", "ndc") if n else ("pdiff", "pdc")
        self.r(diff, xg - 360 - dl // 2, yb, xg + 360 + dl // 2, yt)
        nc = max(1, (f.w - 120 - 170) // 340 + 1)
        if nc > 1:
            pitch = (f.w - 290) // (nc - 1) // 5 * 5
            ys = [yb + 60 + i * pitch for i in range(nc)]
        else:
            ys = [yb + (f.w - 170) // 2 // 5 * 5]
        left, right = _cols(f, flip)
        sup = "VSS" if n else "VDD"
        for side, net, col in ((-1, left, x0 + 200), (1, right, x0 + 1000 + dl)):
            if net in ("VDD", "VSS") and net != sup:
                raise RuntimeError(f"{f.name}: {f.kind}fet terminal on {net}")
            cx1, cx2 = (xg - f.l // 2 - 225, xg - f.l // 2 - 55) if side < 0 else (xg + f.l // 2 + 55, xg + f.l // 2 + 225)
            for y in ys:
                self.r(cont, cx1, y, cx2, y + 170)
            self.r("li", cx1, ys[0] - 80, cx2, ys[-1] + 170 + 80)
            to_rail = net == sup
            toward_bottom = (n and to_rail) or (not n and not to_rail)
            y = ys[0] if toward_bottom else ys[-1]
            self.r("li", min(col - 85, cx1), y, max(col + 85, cx2), y + 170)
            self.r("mcon", col - 85, y, col + 85, y + 170)
            if to_rail:
                if n:
                    self.r("m1", col - 130, RAIL - 80, col + 130, y + 230)
                    self.keep_out.setdefault(("col", col), []).append((RAIL - 80, y + 230))
                else:
                    self.r("m1", col - 130, y - 60, col + 130, H - RAIL + 80)
                    self.keep_out.setdefault(("col", col), []).append((y - 60, H - RAIL + 80))
            else:
                self.stubs.append((net, col, y + 85))
        return {"xg": xg, "yb": yb, "yt": yt}

    def gate(self, xg: int, l: int, y1: int, y2: int, yp: int, net: str, rot: bool):
        """Poly from y1 to y2 and a gate contact centred at yp (rot: li pad wide in x, for a pc
        between an n and a p diffusion)."""
        self.r("poly", xg - l // 2, y1, xg + l // 2, y2)
        self.r("poly", xg - 135, yp - 165, xg + 135, yp + 165) if not rot else \
            self.r("poly", xg - 165, yp - 135, xg + 165, yp + 135)
        self.r("pc", xg - 85, yp - 85, xg + 85, yp + 85)
        if rot:
            self.r("li", xg - 165, yp - 85, xg + 165, yp + 85)
        else:
            self.r("li", xg - 85, yp - 165, xg + 85, yp + 165)
        self.r("mcon", xg - 85, yp - 85, xg + 85, yp + 85)
        if net in ("VDD", "VSS"):
            raise RuntimeError(f"gate tied to {net}: not supported")
        self.stubs.append((net, xg, yp))

    def build(self):
        W = self.width
        self.r("m1", -X_OFF, 0, W, RAIL)                      # VSS rail, joins the VSS bar at the left
        self.r("m1", 0, H - RAIL, W, H)                        # VDD rail (extended right by the caller)
        self.r("psd", 0, TAP[0], W, TAP[1])
        self.r("li", 0, TAPC[0], W, TAPC[1])
        self.r("nsd", 180, H - TAP[1], W - 180, H - TAP[0])
        self.r("li", 0, H - TAPC[1], W, H - TAPC[0])
        x0 = 0
        wp = max((s.p.w for s in self.slots if s.p), default=0)
        if wp:
            self.r("nwell", 0, H - ROWB - wp - 180, W, H)
        for s in self.slots:
            xg = x0 + 600 + s.dl // 2
            for (y1, y2), c in (((TAPC[0], TAPC[1]), "psc"), ((H - TAPC[1], H - TAPC[0]), "nsc")):
                self.r(c, xg - 85, y1, xg + 85, y2)
                self.r("mcon", xg - 85, y1, xg + 85, y2)
            dn = self.device(x0, s, s.n, False) if s.n else None
            dp = self.device(x0, s, s.p, s.flip_p) if s.p else None
            f = s.n or s.p
            if dn and dp:        # one poly from the n to the p diffusion, contact just above the n
                yp = dn["yt"] + 190 + 85
                assert yp + 85 + 235 <= dp["yb"], "no room for the gate contact"
                self.gate(xg, s.l, dn["yb"] - 130, dp["yt"] + 130, yp, f.g, rot=True)
            elif dn:
                self.gate(xg, s.l, dn["yb"] - 130, dn["yt"] + 400, dn["yt"] + 400, f.g, rot=False)
            else:
                self.gate(xg, s.l, dp["yb"] - 400, dp["yt"] + 130, dp["yb"] - 400, f.g, rot=False)
            x0 += s.width

    def route(self):
        """One metal2 track per net (left-edge packing, rows nearest the middle first); a track
        row is refused where a rail-bound metal1 piece of the same column would come within
        spacing of the net's metal1 piece."""
        nets: dict[str, list[tuple[int, int]]] = {}
        for net, c, y in self.stubs:
            nets.setdefault(net, []).append((c, y))
        ys = sorted((TRK_LO + k * TRK_PITCH for k in range((H - 2 * TRK_LO) // TRK_PITCH + 1)),
                    key=lambda y: abs(y - H // 2))
        used: dict[int, list[tuple[int, int]]] = {y: [] for y in ys}
        self.track_y, self.span = {}, {}
        order = sorted(nets, key=lambda n: min(c for c, _ in nets[n]))
        for net in order:
            cs = [c for c, _ in nets[net]]
            x1, x2 = min(cs), max(cs)
            for y in ys:
                if not all(x1 - b >= 800 or a - x2 >= 800 for a, b in used[y]):
                    continue
                bad = False
                for c, ys_ in nets[net]:
                    lo, hi = min(ys_, y) - 160, max(ys_, y) + 160
                    for a, b in self.keep_out.get(("col", c), []):
                        if lo < b + 140 and a < hi + 140:
                            bad = True
                if not bad:
                    used[y].append((x1, x2))
                    self.track_y[net] = y
                    self.span[net] = (x1, x2)
                    break
            else:
                raise RuntimeError(f"net {net}: no free track row")
        for net, y in self.track_y.items():
            x1, x2 = self.span[net]
            self.r("m2", x1 - 185, y - TRK_W // 2, x2 + 185, y + TRK_W // 2)
            for c, ys_ in nets[net]:
                self.r("m1", c - 130, min(ys_, y) - 160, c + 130, max(ys_, y) + 160)
                self.r("via1", c - 130, y - 130, c + 130, y + 130)
        self.nets = nets


@dataclass
class Layout:
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)     # (net, layer, x1, y1, x2, y2)
    width: int = 0
    height: int = 0

    def r(self, layer, x1, y1, x2, y2):
        self.rects.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _place(row: Row, dx: int, dy: int, mirror: bool, out: Layout) -> dict:
    """Copy a row's rects into the cell (mirror: y -> H - y, the row upside down)."""
    for l, x1, y1, x2, y2 in row.rects:
        if mirror:
            y1, y2 = H - y2, H - y1
        out.r(l, x1 + dx, y1 + dy, x2 + dx, y2 + dy)
    return {n: (dy + (H - y if mirror else y), row.span[n][0] + dx, row.span[n][1] + dx) for n, y in row.track_y.items()}


def build() -> tuple[Layout, list[str], dict]:
    net = xschem_netlist(ROOT / SCH, BUILD_ROOT / "pgate" / "layout_net", lvs=True)
    pins, fets = gl.parse_netlist(net, "pgate")
    dirs = gl.pin_dirs(net)
    hdr = [f for f in fets if f.name.startswith("XMPG_")]
    logic = [f for f in fets if not f.name.startswith("XMPG_")]
    if sum(f.w for f in hdr) != HDR_NF * HDR_WF or any(f.l != HDR_L for f in hdr):
        raise RuntimeError(f"pgate header is not {HDR_NF} x {HDR_WF} nm at L {HDR_L}: update pgate_layout")
    used = set()
    rows = []
    for order in ROWS:
        names = {g for g in order}
        fs = [f for f in logic if _group(f.name) in names]
        used |= {f.name for f in fs}
        rows.append(make_slots(fs, order))
    left = [f.name for f in logic if f.name not in used]
    if left:
        raise RuntimeError(f"pgate devices in no row: {left}")
    w_rows = max(sum(s.width for s in r) for r in rows)
    R = [Row(s, w_rows) for s in rows]
    for r in R:
        r.build()
        r.route()
    out = Layout()
    trk = [_place(R[0], X_OFF, 0, False, out), _place(R[1], X_OFF, H, True, out)]
    x_l = X_OFF + w_rows                                       # right end of the logic rows
    # VSS bar (left) joins the two VSS rails
    out.r("m1", 0, 0, RAIL, 2 * H)
    # ---- header
    xvb = x_l + 140                                            # VDD bar (n-tap metal1) left edge
    xt = xvb - 15                                              # n-tap diffusion left edge
    xd2 = xt - 270                                             # diffusion right edge
    dw = HDR_NF * PITCH + 290
    xd1 = xd2 - dw
    h0 = 2 * H + HDR_GAP                                       # n-well bottom
    yd1, yd2 = h0 + 600, h0 + 600 + HDR_WF                     # diffusion (pc 0.235 to pdiff)
    out.r("nwell", xd1 - 560 - 180, h0, xt + 290 + 180, yd2 + 180)
    out.r("pdiff", xd1, yd1, xd2, yd2)
    cols = [xd1 + 145 + k * PITCH for k in range(HDR_NF + 1)]
    gates = [c + PITCH // 2 for c in cols[:-1]]
    for g in gates:
        out.r("poly", g - HDR_L // 2, h0 + 105, g + HDR_L // 2, yd2 + 130)
    out.r("poly", gates[0] - HDR_L // 2, h0 + 105, gates[-1] + HDR_L // 2, h0 + 435)       # gate bar
    pcx1, pcx2 = gates[0] - HDR_L // 2 + 80, gates[-1] + HDR_L // 2 - 80
    out.r("pc", pcx1, h0 + 185, pcx2, h0 + 355)
    out.r("li", pcx1 - 80, h0 + 185, pcx2 + 80, h0 + 355)
    out.r("mcon", pcx1, h0 + 185, pcx2, h0 + 355)
    out.r("m1", pcx1 - 60, h0 + 125, pcx2 + 60, h0 + 415)                                 # HG bar
    yc1, yc2 = yd1 + 60, yd2 - 60
    straps = [(yd1 + k * (STRAP_H + STRAP_SP), yd1 + k * (STRAP_H + STRAP_SP) + STRAP_H) for k in range(len(STRAPS))]
    assert straps[-1][1] <= yd2
    for k, c in enumerate(cols):
        netc = "VDD" if k % 2 == 0 else "VDDP"
        out.r("pdc", c - 85, yc1, c + 85, yc2)
        out.r("li", c - 165, yc1, c + 165, yc2)
        out.r("mcon", c - 85, yc1, c + 85, yc2)
        out.r("m1", c - 130, yd1, c + 130, yd2)
        for (s1, s2), sn in zip(straps, STRAPS):
            if sn == netc:
                out.r("via1", c - 130, s1 + 100, c + 130, s2 - 100)
    # n-tap strips on both sides (every p-diffusion within 15 um of a tap: LU.3), each under a
    # metal1 bar that the VDD straps reach; the right bar comes down to the middle VDD rail
    xtl = xd1 - 270 - 290                                      # left n-tap
    for x in (xtl, xt):
        out.r("nsd", x, yd1, x + 290, yd2)
        out.r("nsc", x + 60, yd1 + 120, x + 230, yd2 - 120)    # licon.7: 0.12 tap overlap at the ends
        out.r("li", x + 60, yd1 + 40, x + 230, yd2 - 40)
        out.r("mcon", x + 60, yd1 + 120, x + 230, yd2 - 120)
        out.r("m1", x + 15, yd1, x + 275, yd2)
    out.r("m1", xvb, H - RAIL, xvb + 260, yd2)
    out.r("m1", X_OFF + 0, H - RAIL, xvb + 260, H + RAIL)     # middle VDD rail reaches the bar
    for (s1, s2), sn in zip(straps, STRAPS):
        out.r("m2", xtl + 15, s1, xvb + 260, s2)
        if sn == "VDD":
            for x in (xtl + 15, xvb):
                out.r("via1", x, s1 + 100, x + 260, s2 - 100)
    # ---- metal3 jumpers
    hg_y = h0 + 270
    ends = {"VDDP": [(0, trk[0]["VDDP"]), (1, trk[1]["VDDP"]), ("strap", straps[0])],
            "HG": [(1, trk[1]["HG"]), ("bar", hg_y)],
            "SLPX": [(0, trk[0]["SLPX"]), (1, trk[1]["SLPX"])]}
    taken: list[int] = []
    jx = {}
    for netn in JUMPERS:
        spans = [(e[1][1], e[1][2]) for e in ends[netn] if isinstance(e[0], int)]
        lo, hi = max(a for a, _ in spans), min(b for _, b in spans)
        if netn == "HG":
            lo, hi = max(lo, pcx1), min(hi, pcx2)
        # the x in the common span farthest from the signal pins' columns (the macro router lands a
        # metal3 pad on each pin; a jumper beside it would block that), 0.64 um from other jumpers
        pin_x = [c for r in R for n, cs in r.nets.items() if n in pins and n not in ("VDD", "VSS", "VDDP")
                 for c, _ in cs]
        pin_x = [c + X_OFF for c in pin_x]
        cand = [x for x in range(lo - lo % 5, hi + 1, 5) if all(abs(x - t) >= 340 + 300 for t in taken)]
        x = max(cand, key=lambda x: min((abs(x - c) for c in pin_x), default=0)) if cand else None
        if x is None:
            raise RuntimeError(f"jumper {netn}: no x in the common span {lo}..{hi}")
        taken.append(x)
        jx[netn] = x
        yy = []
        for e in ends[netn]:
            if isinstance(e[0], int):
                y = e[1][0]
            elif e[0] == "strap":
                y = (e[1][0] + e[1][1]) // 2
            else:                               # the HG metal1 bar: via1 + metal2 pad
                y = e[1]
                out.r("via1", x - 130, y - 130, x + 130, y + 130)
                out.r("m2", x - 185, y - 145, x + 185, y + 145)
            out.r("via2", x - 140, y - 140, x + 140, y + 140)
            yy.append(y)
        out.r("m3", x - 170, min(yy) - 200, x + 170, max(yy) + 200)
    # ---- labels
    lab = []
    for p in pins:
        if p == "VSS":
            lab.append((p, "m1", 100, 2 * H // 2 - 150, 380, 2 * H // 2 + 150))
        elif p in ("VDD", "VDDP"):
            s1, s2 = straps[STRAPS.index(p)]
            x = cols[0] + 400 if p == "VDDP" else cols[-1] - 400
            lab.append((p, "m2", x - 130, s1 + 300, x + 130, s1 + 560))
        else:
            row = 0 if p in R[0].track_y else 1
            y, x1, _ = trk[row][p]
            lab.append((p, "m2", x1 - 130, y - 130, x1 + 130, y + 130))
    # internal nets of the logic get a plain label on their track (no port): the extracted macro
    # names them xpg.<net> (benches set the sleep state on them and probe SLPX, HG)
    for row, tr in zip(R, trk):
        for n in sorted(row.track_y):
            if n not in pins:
                y, x1, _ = tr[n]
                lab.append((n, "m2", x1 - 130, y - 130, x1 + 130, y + 130))
    out.labels = lab
    out.width = ((xt + 290 + 180) + 399) // 400 * 400        # abutment box on the 0.4 um grid
    out.height = yd2 + 180
    return out, pins, {"dirs": dirs, "rows": R, "jumpers": jx, "straps": straps, "header": (xd1, yd1, xd2, yd2)}


def tcl(out: Layout, pins: list[str], info: dict) -> str:
    def um(v):
        return f"{v / 1000:.3f}"
    dirs = info["dirs"]
    n_hdr = HDR_NF
    o = ["# pgate.tcl -- Magic (sky130A) drawing script for pgate.mag.",
         f"# WRITTEN by `python -m plaquad.layout.pgate_layout` from the LVS netlist of {SCH};",
         "# edit the writer, not this file.  Floor plan: plaquad/layout/pgate_layout.py docstring.",
         f"# header {n_hdr} x {HDR_WF / 1000:g} um fingers (L {HDR_L / 1000:g}); two logic rows; cell {um(out.width)} x {um(out.height)} um.",
         "drc off", "snap internal", "cellname rename (UNNAMED) pgate",
         "proc r {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }",
         "proc lab {n l x1 y1 x2 y2 p u d} { box ${x1}um ${y1}um ${x2}um ${y2}um;"
         " label $n FreeSans 0.08 0 0 0 c $l; port make $p; port use $u; port class $d }",
         "proc txt {n l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $n FreeSans 0.08 0 0 0 c $l }"]
    o += [f"r {l} {um(a)} {um(b)} {um(c)} {um(d)}" for l, a, b, c, d in out.rects]
    for n, l, a, b, c, d in out.labels:
        if n not in pins:
            o.append(f"txt {n} {l} {um(a)} {um(b)} {um(c)} {um(d)}")
            continue
        i = pins.index(n) + 1
        use = {"VDD": "power", "VDDP": "power", "VSS": "ground"}.get(n, "signal")
        dd = {"I": "input", "O": "output"}.get(dirs.get(n, "B"), "inout")
        o.append(f"lab {n} {l} {um(a)} {um(b)} {um(c)} {um(d)} {i} {use} {dd}")
    o += [f"property FIXED_BBOX {{0 0 {out.width // 5} {out.height // 5}}}", "select top cell", "save pgate",
          "quit -noprompt", ""]
    return "\n".join(o)


def script() -> str:
    out, pins, info = build()
    return tcl(out, pins, info)


def write() -> Path:
    dst = ROOT / "blocks" / "pgate" / "mag" / "pgate.tcl"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(script())
    return dst


if __name__ == "__main__":
    print(write())
    sys.exit(0)
