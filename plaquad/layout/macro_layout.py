"""Top-level layout of the macro: floorplan, placement and routing -> blocks/plaquad/mag/plaquad.tcl.

`python -m plaquad.layout.macro_layout` reads the committed block layouts (.mag: bounding boxes, port
labels, metal), places them, routes every net of the top schematic (plaquad/defs/macro_defs.py, the
same instance list LVS compares against) and writes the Magic drawing script plaquad.tcl
(`python -m plaquad.flow.layout_flow draw plaquad --install` draws plaquad.mag from it).

Floorplan (x right, y up): the array; the row decoder left of it (its word-line pins aligned to
the array's); 8 colpath under the array (BL pins aligned to the array's) and 8 senseamps under
them; control with its replica column right of the array; under all of it three abutted rows of
glue (output latches + header, input latches + latch control, input latches + column select; the
glue uses metal1/metal2 only, so metal3/metal4 run freely over it).  Blocks whose layout is not
committed yet are left out and reported (`missing`).

Routing: a grid router (0.4 um grid) on metal3 (vertical only) and metal4 (horizontal only),
via3 between them; each block pin is reached from metal3 by a via stack (via1/via2) placed on the
pin's own metal.  Obstacles are all metal1..metal4 of the placed blocks (sub-cells flattened) and
every net routed before; a node is usable only if a 0.34 um pad there keeps the kit's spacing
(0.30 um on metal3/4, 0.14 on metal1/2) to every foreign shape.  Pins that already touch by
abutment (word lines, bit lines) are one group and need no route.  Macro pins are metal3 stubs
(signals, bottom edge) and metal4 pads (supplies) with labels.
"""
from __future__ import annotations

import heapq
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plaquad.flow import layout_flow as lf
from plaquad.defs.macro_defs import plaquad as top_circuit
from plaquad.flow.netlist import ROOT

# ---- units: du = 0.005 um (Magic internal units at magscale 1 2) -----------------------------
RES = 10                      # occupancy bitmap cell = 0.05 um
G = 80                        # routing grid 0.4 um
GX0 = GY0 = 40                # grid origin offset (0.2 um): glue columns land on it
HW = 34                       # half width of metal3/4 wires and pads (0.34 um)
HWS = 80                      # half width of supply wires (0.8 um; a via3 there is a 2 x 2 array)
PADL = 74                     # half length of a via pad along the layer's direction (area >= 0.24)
SP = {0: 28, 1: 28, 2: 60, 3: 60}        # spacing m1 m2 m3 m4 (0.14, 0.14, 0.30, 0.30)
LNAME = {0: "m1", 1: "m2", 2: "m3", 3: "m4"}
MAGL = {"metal1": (0,), "metal2": (1,), "metal3": (2,), "metal4": (3,), "viali": (0,),
        "via1": (0, 1), "via2": (1, 2), "via3": (2, 3), "m1": (0,), "m2": (1,), "m3": (2,), "m4": (3,)}


def um(v: int) -> str:
    return f"{v * 0.005:.3f}"


# ---------------------------------------------------------------- .mag reading
@dataclass
class MagCell:
    name: str
    bbox: tuple
    rects: dict = field(default_factory=dict)      # layer index -> [(x1,y1,x2,y2)] flattened
    ports: list = field(default_factory=list)      # (name, layer index, rect)


_CACHE: dict[str, MagCell] = {}


def find_mag(name: str) -> Path | None:
    for d in lf.search_paths():
        if (d / f"{name}.mag").exists():
            return d / f"{name}.mag"
    return None


def _tf(t, x, y):
    a, b, c, d, e, f = t
    return a * x + b * y + c, d * x + e * y + f


def _tf_rect(t, r):
    x1, y1 = _tf(t, r[0], r[1])
    x2, y2 = _tf(t, r[2], r[3])
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def read_mag(name: str, path: Path | None = None) -> MagCell:
    if name in _CACHE and path is None:
        return _CACHE[name]
    path = path or find_mag(name)
    if path is None:
        raise FileNotFoundError(f"no {name}.mag on the search path")
    txt = path.read_text()
    rects: dict[int, list] = {0: [], 1: [], 2: [], 3: []}
    ports = []
    layer = None
    lines = txt.splitlines()
    i = 0
    paint = []
    while i < len(lines):
        ln = lines[i]
        if ln.startswith("<< "):
            layer = ln[3:-3].strip()
        elif ln.startswith("rect ") and layer in MAGL:
            r = tuple(int(v) for v in ln.split()[1:5])
            for li in MAGL[layer]:
                rects[li].append(r)
            paint.append(r)
        elif ln.startswith("rect "):
            paint.append(tuple(int(v) for v in ln.split()[1:5]))
        elif ln.startswith("use "):
            sub = ln.split()[1]
            t = None
            j = i + 1
            while j < len(lines) and not lines[j].startswith(("use ", "<< ")):
                if lines[j].startswith("transform "):
                    t = tuple(int(v) for v in lines[j].split()[1:7])
                if lines[j].startswith("array "):
                    raise RuntimeError(f"{name}: arrayed use of {sub} not supported")
                j += 1
            try:
                sc = read_mag(sub)
            except FileNotFoundError:
                sc = None   # a device cell from the kit's library: no routing metal above metal1
            if sc is not None and t is not None:
                for li, rs in sc.rects.items():
                    rects[li].extend(_tf_rect(t, r) for r in rs)
            i = j - 1
        elif ln.startswith("flabel ") or ln.startswith("rlabel "):
            tk = ln.split()
            lay = tk[1]
            r = tuple(int(v) for v in tk[2:6])
            nm = tk[-1]
            if i + 1 < len(lines) and lines[i + 1].startswith("port ") and lay in MAGL:
                ports.append((nm, MAGL[lay][0], r))
        i += 1
    m = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", txt)
    if m:
        bbox = tuple(int(v) for v in m.groups())
    else:
        allr = paint + [r for rs in rects.values() for r in rs]
        bbox = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    mc = MagCell(name, bbox, rects, ports)
    _CACHE[name] = mc
    return mc


# ---------------------------------------------------------------- placement
@dataclass
class Placed:
    inst: str
    cell: str
    x: int            # lower-left corner of the placed bounding box (du)
    y: int
    orient: str = ""  # "" | "v" (mirror top-bottom) | "h" (mirror left-right) | "180"

    @property
    def mc(self) -> MagCell:
        return read_mag(self.cell)

    def transform(self) -> tuple:
        bx1, by1, bx2, by2 = self.mc.bbox
        a, e = (-1 if self.orient in ("h", "180") else 1), (-1 if self.orient in ("v", "180") else 1)
        c = self.x - bx1 if a == 1 else self.x + bx2
        f = self.y - by1 if e == 1 else self.y + by2
        return (a, 0, c, 0, e, f)

    def box(self) -> tuple:
        bx1, by1, bx2, by2 = self.mc.bbox
        return (self.x, self.y, self.x + bx2 - bx1, self.y + by2 - by1)

    def w(self) -> int:
        return self.mc.bbox[2] - self.mc.bbox[0]

    def h(self) -> int:
        return self.mc.bbox[3] - self.mc.bbox[1]

    def port_rects(self, pin: str) -> list:
        t = self.transform()
        return [(li, _tf_rect(t, r)) for n, li, r in self.mc.ports if n == pin]


def _touch(a, b) -> bool:
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def flood(rects: list, seed: tuple) -> list:
    """Rects of one layer connected to `seed` (touching, transitively)."""
    out, todo, left = [], [seed], list(rects)
    while todo:
        s = todo.pop()
        keep = []
        for r in left:
            (todo if _touch(r, s) else keep).append(r)
            if _touch(r, s):
                out.append(r)
        left = keep
    return out or [seed]


# ---------------------------------------------------------------- occupancy
class Occ:
    """Per-layer bitmap of net ids (0 free, -1 foreign block metal, k > 0 net k) with
    summed-area tables for O(1) 'is there foreign metal in this rectangle' queries."""

    def __init__(self, box):
        self.x0, self.y0 = box[0] - 400, box[1] - 400
        self.nx = (box[2] - self.x0 + 400) // RES + 2
        self.ny = (box[3] - self.y0 + 400) // RES + 2
        self.a = [np.zeros((self.nx, self.ny), np.int32) for _ in range(4)]
        self.sat_any = [None] * 4
        self.exact = [dict() for _ in range(4)]
        self.bk = [dict() for _ in range(4)]

    def idx(self, r):
        x1 = max(0, (r[0] - self.x0) // RES)
        y1 = max(0, (r[1] - self.y0) // RES)
        x2 = min(self.nx, -(-(r[2] - self.x0) // RES))
        y2 = min(self.ny, -(-(r[3] - self.y0) // RES))
        return x1, y1, max(x1, x2), max(y1, y2)

    def paint(self, li, r, v):
        x1, y1, x2, y2 = self.idx(r)
        self.a[li][x1:x2, y1:y2] = v
        self.sat_any[li] = None
        # exact copy for the pin-access checks (the bitmap rounds outward by up to 0.05 um)
        self.exact[li][tuple(r)] = v
        for b in self._buckets(r):
            self.bk[li].setdefault(b, set()).add(tuple(r))

    @staticmethod
    def _buckets(r, s=400):
        return [(i, j) for i in range(r[0] // s, r[2] // s + 1) for j in range(r[1] // s, r[3] // s + 1)]

    def foreign_exact(self, li, q, net) -> bool:
        """True if rectangle q (grown by the spacing) overlaps metal of another net (touching is fine)."""
        seen = set()
        for b in self._buckets(q):
            for r in self.bk[li].get(b, ()):
                if r in seen:
                    continue
                seen.add(r)
                if r[0] < q[2] and q[0] < r[2] and r[1] < q[3] and q[1] < r[3] and self.exact[li][r] != net:
                    return True
        return False

    @staticmethod
    def _sat(m):
        s = np.zeros((m.shape[0] + 1, m.shape[1] + 1), np.int32)
        s[1:, 1:] = m.astype(np.int32).cumsum(0).cumsum(1)
        return s

    def sats(self, li, net):
        if self.sat_any[li] is None:
            self.sat_any[li] = self._sat(self.a[li] != 0)
        return self.sat_any[li], self._sat(self.a[li] == net)

    def foreign(self, li, r, net, own_sat=None) -> bool:
        """True if rectangle r (already grown by the spacing) holds metal of another net."""
        x1, y1, x2, y2 = self.idx(r)
        sub = self.a[li][x1:x2, y1:y2]
        return bool(((sub != 0) & (sub != net)).any())


# ---------------------------------------------------------------- router
class Router:
    def __init__(self, box, occ: Occ):
        self.box, self.occ = box, occ
        self.i0 = (box[0] - GX0) // G + 1
        self.j0 = (box[1] - GY0) // G + 1
        self.ni = (box[2] - GX0) // G - self.i0
        self.nj = (box[3] - GY0) // G - self.j0
        self.shapes: list[tuple[str, tuple, int]] = []    # (layer name, rect, net)

    def xy(self, i, j):
        return GX0 + (self.i0 + i) * G, GY0 + (self.j0 + j) * G

    def ij(self, x, y):
        return (x - GX0) // G - self.i0, (y - GY0) // G - self.j0

    hw = HW          # half width of the net being routed (supplies: wider, see build())

    def pad(self, li, x, y):
        h, l = self.hw, max(PADL, self.hw)
        return (x - h, y - l, x + h, y + l) if li == 2 else (x - l, y - h, x + l, y + h)

    def free_mask(self, li, net) -> np.ndarray:
        """Usable grid nodes on metal li (2 = m3, 3 = m4) for net."""
        o = self.occ
        m = (o.a[li] != 0) & (o.a[li] != net)
        s = Occ._sat(m)
        xs = np.array([self.xy(i, 0)[0] for i in range(self.ni)])
        ys = np.array([self.xy(0, j)[1] for j in range(self.nj)])
        h, l = self.hw, max(PADL, self.hw)
        hx, hy = (h, l) if li == 2 else (l, h)
        g = SP[li]
        ix1 = np.clip((xs - hx - g - o.x0) // RES, 0, o.nx)
        ix2 = np.clip(-(-(xs + hx + g - o.x0) // RES), 0, o.nx)
        iy1 = np.clip((ys - hy - g - o.y0) // RES, 0, o.ny)
        iy2 = np.clip(-(-(ys + hy + g - o.y0) // RES), 0, o.ny)
        tot = (s[ix2][:, iy2] - s[ix1][:, iy2] - s[ix2][:, iy1] + s[ix1][:, iy1])
        return tot == 0

    # ---- pin access
    def access(self, net: int, pin_li: int, shapes: list, limit: int = 24) -> list:
        """Candidate (node, stack shapes) pairs reaching a pin (its own metal `shapes`)."""
        cands = []
        seen = set()
        # Magic stores paint as strips: merge the pin's metal per grid column into y intervals
        # (a column just beside a narrow pin is reached by a short bridge on the pin's layer)
        gxs = sorted({gx for r in shapes for gx in range(-(-(r[0] - G - GX0) // G), (r[2] + G - GX0) // G + 1)})
        for gx in gxs:
            x = GX0 + gx * G
            inside = [r for r in shapes if r[0] <= x <= r[2]]
            near = inside or [r for r in shapes if r[0] - G <= x <= r[2] + G]
            if not near:
                continue
            xp = x if inside else min(max(x, near[0][0]), near[0][2])
            iv = sorted((r[1], r[3]) for r in shapes if r[0] <= xp <= r[2])
            merged = []
            for y1, y2 in iv:
                if merged and y1 <= merged[-1][1]:
                    merged[-1][1] = max(merged[-1][1], y2)
                else:
                    merged.append([y1, y2])
            for y1, y2 in merged:
                if pin_li == 3:   # metal4 pin: land on a node whose pad lies inside it
                    if not (xp == x and near[0][0] + PADL <= x <= near[0][2] - PADL):
                        continue
                    for gy in range(-(-(y1 + HW - GY0) // G), (y2 - HW - GY0) // G + 1):
                        cands.append(((x, GY0 + gy * G), 3, []))
                    continue
                yc = (y1 + y2) // 2
                gy0 = (yc - GY0) // G
                # every grid row along the pin's metal (neighbouring pins can stagger), centre first
                rows = sorted(set(range(-(-(y1 - GY0) // G), (y2 - GY0) // G + 1)) | {gy0, gy0 + 1},
                              key=lambda g: abs(GY0 + g * G - yc))
                for gy in rows:
                    yg = GY0 + gy * G
                    hm = 32 if pin_li == 0 else 28      # half height of the via pad on the pin layer
                    yq = min(max(yg, y1 + hm), y2 - hm) if y2 - y1 >= 2 * hm else yc
                    key = (x, yg)
                    if key in seen:
                        continue
                    seen.add(key)
                    def stack(xv):
                        st = []
                        if pin_li == 0:
                            st += [("m1", (xv - 26, yq - 32, xv + 26, yq + 32)), ("via1", (xv - 26, yq - 26, xv + 26, yq + 26)),
                                   ("m2", (xv - 26, yq - 32, xv + 26, yq + 32))]
                        if pin_li <= 1:
                            st += [("m2", (xv - 37, yq - 28, xv + 37, yq + 28)), ("via2", (xv - 28, yq - 28, xv + 28, yq + 28))]
                        st.append(("m3", (xv - HW, yq - PADL, xv + HW, yq + PADL)))
                        return st
                    # A: the via stack on the column (bridged on the pin's layer if beside the pin)
                    st = []
                    if xp != x:
                        hb = 28 if pin_li == 1 else 32
                        st.append((LNAME[pin_li], (min(x - 37, xp), yq - hb, max(x + 37, xp), yq + hb)))
                    st += stack(x)
                    st.append(("m3", (x - HW, min(yq, yg) - HW, x + HW, max(yq, yg) + HW)))
                    cands.append(((x, yg), 2, st))
                    # B: the via stack centred on a narrow pin, a metal3 jog to the column
                    nr = near[0]
                    xc = (nr[0] + nr[2]) // 2
                    if nr[2] - nr[0] < 100 and xc != x and abs(xc - x) <= G:
                        st = stack(xc) + [("m3", (min(x, xc) - HW, yq - HW, max(x, xc) + HW, yq + HW)),
                                          ("m3", (x - HW, min(yq, yg) - HW, x + HW, max(yq, yg) + HW))]
                        cands.append(((x, yg), 2, st))
        # spread the candidates, keep those whose stack is clear of foreign metal
        ok = []
        step = max(1, len(cands) // (limit * 3))
        for c in cands[::step]:
            (x, y), li, st = c
            i, j = self.ij(x, y)
            if not (0 <= i < self.ni and 0 <= j < self.nj):
                continue
            if all(not self.occ.foreign_exact(MAGI[l], grow(rr, SP[MAGI[l]]), net) for l, rr in st if l in MAGI) \
                    and not self.occ.foreign_exact(li, grow(self.pad(li, x, y), SP[li]), net):
                ok.append(((li, i, j), st))
            if len(ok) >= limit:
                break
        return ok

    # ---- one net
    def route(self, net: int, groups: list[list]) -> tuple[bool, str]:
        """groups: list of pin groups, each a list of access candidates [(node, stack)]."""
        self.unreached = []
        keep_idx = [i for i, g in enumerate(groups) if g]
        groups = [g for g in groups if g]
        if len(groups) < 2:
            return True, ""
        free = {2: self.free_mask(2, net), 3: self.free_mask(3, net)}
        if self.hw != HW:   # a wide wire starts/ends only where its pad fits
            groups = [[c for c in g if free[c[0][0]][c[0][1], c[0][2]]] for g in groups]
            if any(not g for g in groups):
                return False, "no access node wide enough"
        tree: set = set()
        for node, st in groups[0]:
            tree.add(node)
        used_stack: dict = {n: st for n, st in groups[0]}
        realized = set()
        pending = list(range(1, len(groups)))
        paths = []
        while pending:
            targets = {}
            for gi in pending:
                for node, st in groups[gi]:
                    targets[node] = (gi, st)
            path = self._search(tree, targets, free)
            if path is None:
                self.unreached = [keep_idx[gi] for gi in pending]
                return False, f"no path to {len(pending)} group(s)"
            end = path[-1]
            gi, st = targets[end]
            used_stack[end] = st
            for node, st2 in groups[gi]:
                used_stack.setdefault(node, st2)
            start = path[0]
            for n in (start, end):
                if n not in realized and n in used_stack:
                    realized.add(n)
                    for l, rr in used_stack[n]:
                        self.shapes.append((l, rr, net))
            paths.append(path)
            tree.update(path)
            pending.remove(gi)
        for p in paths:
            self._emit(p, net)
        return True, ""

    def _search(self, tree, targets, free):
        dist = {}
        pq = []
        for n in tree:
            dist[n] = 0
            pq.append((0, n))
        heapq.heapify(pq)
        prev = {}
        while pq:
            d, n = heapq.heappop(pq)
            if d > dist.get(n, 1e18):
                continue
            if n in targets and n not in tree:
                path = [n]
                while path[-1] in prev:
                    path.append(prev[path[-1]])
                return path[::-1]
            li, i, j = n
            nb = []
            if li == 2:
                nb = [((2, i, j - 1), 2), ((2, i, j + 1), 2), ((3, i, j), 5)]
            else:
                nb = [((3, i - 1, j), 2), ((3, i + 1, j), 2), ((2, i, j), 5)]
            for m, c in nb:
                l2, i2, j2 = m
                if not (0 <= i2 < self.ni and 0 <= j2 < self.nj):
                    continue
                # a pin's access node was checked for a signal pad: a wide wire must fit there too
                if not free[l2][i2, j2] and m not in tree and (m not in targets or self.hw != HW):
                    continue
                nd = d + c
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(pq, (nd, m))
        return None

    def _via3(self, x, y, net):
        """Magic's via3 (drawn with its 0.06 um surround), inside the pads with the 0.09 um end
        enclosure: one cut on a signal wire, 2 cuts side by side on a supply wire."""
        if self.hw == HW:
            return ("via3", (x - 32, y - 32, x + 32, y + 32), net)
        return ("via3", (x - self.hw + 6, y - self.hw + 18, x + self.hw - 6, y + self.hw - 18), net)

    def _emit(self, path, net):
        # straight runs (a layer has one direction) as one rectangle each, a via3 between runs
        runs, cur = [], [path[0]]
        for n in path[1:]:
            if n[0] == cur[-1][0]:
                cur.append(n)
            else:
                runs.append(cur)
                cur = [n]
        runs.append(cur)
        for run in runs:
            (la, ia, ja), (_, ib, jb) = run[0], run[-1]
            xa, ya = self.xy(ia, ja)
            xb, yb = self.xy(ib, jb)
            if len(run) > 1:
                h = self.hw
                self.shapes.append((LNAME[la], (min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h), net))
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                xa, ya = self.xy(a[1], a[2])
                self.shapes += [("m3", self.pad(2, xa, ya), net), ("m4", self.pad(3, xa, ya), net),
                                self._via3(xa, ya, net)]
        # a path end without a via gets a pad (minimum area)
        for n in (path[0], path[-1]):
            li, i, j = n
            x, y = self.xy(i, j)
            self.shapes.append((LNAME[li], self.pad(li, x, y), net))


MAGI = {"m1": 0, "m2": 1, "m3": 2, "m4": 3, "via1": 0, "via2": 1, "via3": 2}


def grow(r, g):
    return (r[0] - g, r[1] - g, r[2] + g, r[3] + g)


# ---------------------------------------------------------------- floorplan
UM = 200                       # du per um
GAP = 2 * UM                   # routing gap between the periphery blocks and the array / glue
EST = {                        # size (um) reserved for a block whose layout is not committed yet
    "rowdec": (20.0, 58.86), "colpath": (9.2, 20.0), "senseamp": (9.2, 12.0), "control": (20.0, 58.86)}
# glue, in the order it is placed (first fit over the rows below): the output latches first so
# that they take the bottom row under the sense amps and the DOUT pins
GLUE = ([(f"xol{b}", "pq_outlat") for b in range(8)] + [("xcs", "pq_colsel"), ("xlc", "pq_latctl")]
        + [(f"xl_a{i}", "pq_dlat") for i in range(5)] + [("xl_we", "pq_dlat"), ("xl_ce", "pq_dlat")]
        + [(f"xl_din{b}", "pq_dlat") for b in range(8)])


def _al(v: int) -> int:
    """Round up to the 0.4 um placement grid of the glue (its metal columns on the router grid)."""
    return -(-v // 80) * 80


def _pin_center(p: Placed, pin: str) -> tuple:
    rs = p.port_rects(pin)
    if not rs:
        raise RuntimeError(f"{p.cell} has no port {pin}")
    _, r = rs[0]
    return (r[0] + r[2]) // 2, (r[1] + r[3]) // 2


def floorplan() -> tuple[list[Placed], list[str], dict]:
    """Placement of every committed block; returns (placed, missing blocks, reserved boxes).
    The glue goes into as few full-width rows under the column periphery as it needs, the rest
    into the empty corners under the row decoder and under the control block."""
    for nb in range(1, 6):
        r = _floorplan(nb)
        if r is not None:
            # move the macro so that its bounding box starts at (0, 0) (the integrator's origin);
            # by a multiple of the 0.4 um grid, so the glue stays on the router grid
            placed, missing, reserved = r
            x1, y1, _, _ = macro_box(placed, reserved)
            for p in placed:
                p.x -= x1
                p.y -= y1
            reserved = {k: (b[0] - x1, b[1] - y1, b[2] - x1, b[3] - y1) for k, b in reserved.items()}
            return placed, missing, reserved
    raise RuntimeError("the glue does not fit in 5 bottom rows")


def _floorplan(nb: int):
    have = {c: find_mag(c) is not None for c in ("array", "rowdec", "colpath", "senseamp", "control", "pgate",
                                                    "header", "pq_dlat", "pq_latctl", "pq_colsel", "pq_outlat")}
    missing = [c for c, ok in have.items() if not ok]
    placed, reserved = [], {}
    hg = read_mag("pq_dlat").bbox[3] if have["pq_dlat"] else 6 * UM
    sa_h = read_mag("senseamp").bbox[3] - read_mag("senseamp").bbox[1] if have["senseamp"] else int(EST["senseamp"][1] * UM)
    cp_h = read_mag("colpath").bbox[3] - read_mag("colpath").bbox[1] if have["colpath"] else int(EST["colpath"][1] * UM)
    rd_w = (read_mag("rowdec").bbox[2] - read_mag("rowdec").bbox[0]) if have["rowdec"] else int(EST["rowdec"][0] * UM)
    y_sa = nb * hg + GAP
    y_cp = y_sa + sa_h
    y_ar = y_cp + cp_h
    arr = read_mag("array")
    # array: its cell grid origin (x = 0 of cell x_r0_c0) at xa; bbox starts 2.0 um left of it
    xa = ((rd_w + GAP - arr.bbox[0]) // 80 + 1) * 80
    pa = Placed("xarr", "array", xa + arr.bbox[0], y_ar)
    placed.append(pa)
    # 8 colpath / senseamp under the array, colpath b under array columns 2b, 2b+1
    for b in range(8):
        xb = xa + b * 2 * 920          # 9.2 um pitch (array column pitch 4.6 um)
        if have["colpath"]:
            pc = Placed(f"xcp{b}", "colpath", 0, 0)
            ax, _ = _pin_center(pa, f"BL{2 * b}")
            cx, _ = _pin_center(Placed(f"xcp{b}", "colpath", 0, 0), "BL0")
            pc.x, pc.y = ax - cx, y_cp
            placed.append(pc)
        else:
            reserved[f"xcp{b}"] = (xb, y_cp, xb + int(EST["colpath"][0] * UM), y_ar)
        if have["senseamp"]:
            placed.append(Placed(f"xsa{b}", "senseamp", xb, y_sa))
        else:
            reserved[f"xsa{b}"] = (xb, y_sa, xb + int(EST["senseamp"][0] * UM), y_cp)
    # row decoder left of the array, word line 0 aligned
    if have["rowdec"]:
        pr = Placed("xdec", "rowdec", 0, 0)
        _, wy = _pin_center(pa, "WL0")
        _, ry = _pin_center(pr, "WL0")
        pr.y = wy - ry
        pr.x = pa.x - pr.w()
        placed.append(pr)
        x_left = pr.x
    else:
        reserved["xdec"] = (pa.x - rd_w, y_ar, pa.x, y_ar + pa.h())
        x_left = pa.x - rd_w
    x_left = _al(x_left)
    # header in the empty corner under the row decoder, against the array's left edge: its
    # VDDA track is a few um from the array's VDDA strap (left side, metal2)
    y_hdr = y_ar
    if have["header"]:
        ph = Placed("xhdr", "header", 0, 0)
        ph.x = ((pa.x - ph.w() - GAP) // 80) * 80
        ph.y = y_ar - ph.h() - GAP
        placed.append(ph)
        y_hdr = ph.y
    # control (with its replica column) right of the array
    xc = _al(pa.box()[2] + GAP)
    if have["control"]:
        pctl = Placed("xctl", "control", xc, y_ar)
        placed.append(pctl)
        x_right = pctl.box()[2]
    else:
        reserved["xctl"] = (xc, y_ar, xc + int(EST["control"][0] * UM), y_ar + int(EST["control"][1] * UM))
        x_right = reserved["xctl"][2]
    # periphery power gate (blocks/pgate) in the corner under the control, against the macro's
    # right edge and up to the routing gap under the array; the glue rows of that corner stay
    # under it. Its bottom edge is a VSS rail over a p-tap: 0.4 um from the top rail of a glue
    # row below keeps metal1 (0.14), n-well to p-tap (0.13) and n-well to n-diffusion (0.34)
    y_ctl = y_ar - GAP
    if have["pgate"]:
        ppg = Placed("xpg", "pgate", 0, 0)
        ppg.x = (x_right - ppg.w()) // 80 * 80
        ppg.y = (y_ar - GAP - ppg.h()) // 80 * 80
        if ppg.x < max(p.box()[2] for p in placed if p.cell in ("senseamp", "colpath")) + GAP:
            raise RuntimeError("pgate does not fit beside the column periphery")
        placed.append(ppg)
        y_ctl = ppg.y - 80
    # glue rows: (x from, x to, y, mirrored)
    rows = [[x_left, x_right, k * hg, k % 2 == 1] for k in range(nb)]
    for x1, x2, y_top in ((x_left, xa - GAP, y_hdr - GAP), (xc, x_right, y_ctl)):
        j = 0
        while y_sa + (j + 1) * hg <= y_top:
            rows.append([x1, x2, y_sa + j * hg, j % 2 == 1])
            j += 1
    cursor = [r[0] for r in rows]
    last = [None] * len(rows)
    for inst, cell in GLUE:
        if not have[cell]:
            continue
        w = read_mag(cell).bbox[2] - read_mag(cell).bbox[0]
        for k, (x1, x2, y, mir) in enumerate(rows):
            # cells of one kind abut (the latches' G/GB tracks join); two different glue cells
            # keep 1.6 um apart (n-well spacing 1.27 um): their edge metal2 columns are drawn 0.015 um
            # inside the cell edge, and pq_colsel's met a pq_dlat's at 0.015 um (met2.2)
            gap = 320 if last[k] not in (None, cell) else 0
            if cursor[k] + gap + w <= x2:
                placed.append(Placed(inst, cell, cursor[k] + gap, y, "v" if mir else ""))
                cursor[k] += gap + w
                last[k] = cell
                break
        else:
            return None
    return placed, missing, reserved


def macro_box(placed, reserved) -> tuple:
    bs = [p.box() for p in placed] + list(reserved.values())
    x1 = min(b[0] for b in bs) // 80 * 80       # on the 0.4 um grid (see floorplan)
    y1 = (min(b[1] for b in bs) - 2 * UM) // 80 * 80   # pin row under the glue
    x2 = max(b[2] for b in bs)
    y2 = max(b[3] for b in bs)
    return (x1, y1, x2, y2)


# ---------------------------------------------------------------- nets and pins
def _flood_cache():
    cache = {}

    def get(cell, pin):
        if (cell, pin) not in cache:
            mc = read_mag(cell)
            out = []
            for n, li, r in mc.ports:
                if n == pin:
                    out.append((li, flood([q for q in mc.rects[li] if _touch(q, r)] and mc.rects[li], r)))
            cache[(cell, pin)] = out
        return cache[(cell, pin)]
    return get


SUPPLIES = ("VDD", "VSS", "VRET")              # supply pins of the macro
# routed as 0.8 um supply wires: the pins' nets and the internal supplies (VDDA of the array,
# VDDP of the gated periphery: it carries every periphery block's current, like VDD before it)
WIDE = SUPPLIES + ("VDDA", "VDDP")


def build(verbose: bool = True) -> dict:
    placed, missing, reserved = floorplan()
    box = macro_box(placed, reserved)
    occ = Occ(box)
    byinst = {p.inst: p for p in placed}
    circ = top_circuit()
    net_ids: dict[str, int] = {}
    pins: dict[str, list] = {}          # net -> [(li, [rects]) per block pin]
    get = _flood_cache()
    # foreign metal of every block
    for p in placed:
        t = p.transform()
        for li, rs in p.mc.rects.items():
            for r in rs:
                occ.paint(li, _tf_rect(t, r), -1)
    for ins in circ.insts:
        p = byinst.get(ins.name)
        if p is None:
            continue
        t = p.transform()
        for pin, net in ins.conn.items():
            fl = get(p.cell, pin)
            if not fl:
                raise RuntimeError(f"{p.inst} ({p.cell}) has no port label {pin}")
            for li, rs in fl:
                pins.setdefault(net, []).append((li, [_tf_rect(t, r) for r in rs], ins.name))
    # macro pins: signals as metal3 stubs on the bottom edge under their first block pin,
    # supplies as metal4 pads on the bottom edge
    macro_pins = {}
    ybot = box[1]
    used_x = []
    sig = [n for n, d in circ.pins if n not in SUPPLIES]
    xs_sup = {}
    for n in sig:
        tgt = pins.get(n)
        if tgt:
            li, rs, _ = tgt[0]
            x = (rs[0][0] + rs[0][2]) // 2
        else:
            x = box[0] + 400
        gx = GX0 + round((x - GX0) / G) * G
        while any(abs(gx - u) < 2 * G for u in used_x):
            gx += G
        used_x.append(gx)
        macro_pins[n] = (2, (gx - HW, ybot, gx + HW, ybot + 180))
    xs = box[2] - 3 * UM
    for n in SUPPLIES:
        macro_pins[n] = (3, (xs - 2 * UM, ybot, xs, ybot + UM))
        xs -= 3 * UM
    for n, (li, r) in macro_pins.items():
        pins.setdefault(n, []).append((li, [r], "pin"))
    for k, n in enumerate(sorted(pins), 1):
        net_ids[n] = k
    for n, lst in pins.items():
        for li, rs, _ in lst:
            for r in rs:
                occ.paint(li, r, net_ids[n])
    # groups: pins of one net touching by abutment
    groups_of = {}
    for n, lst in pins.items():
        par = list(range(len(lst)))

        def f(a):
            while par[a] != a:
                par[a] = par[par[a]]
                a = par[a]
            return a
        for a in range(len(lst)):
            for b in range(a + 1, len(lst)):
                if lst[a][0] == lst[b][0] and any(_touch(r1, r2) for r1 in lst[a][1] for r2 in lst[b][1]):
                    par[f(a)] = f(b)
        gs = {}
        for a in range(len(lst)):
            gs.setdefault(f(a), []).append(lst[a])
        groups_of[n] = list(gs.values())
    router = Router(box, occ)
    # reserve one access stack per pin group before any route runs, so that no wire can take
    # the metal3 above a pin (the most constrained groups choose first)
    todo = []
    for n, gl in groups_of.items():
        if len(gl) < 2:
            continue
        for gi, g in enumerate(gl):
            cands = []
            for li, rs, _ in g:
                cands += router.access(net_ids[n], li, rs)
            todo.append((len(cands), n, gi))
    todo.sort()
    reserved_acc: dict = {}
    for _, n, gi in todo:
        k = net_ids[n]
        cands = []
        for li, rs, _ in groups_of[n][gi]:
            cands += router.access(k, li, rs, limit=400)
        if not cands:
            continue
        # the candidate nearest the net's other pins (short routes; VDDA: header to array strap)
        oth = [((r[0] + r[2]) // 2, (r[1] + r[3]) // 2) for g2, grp in enumerate(groups_of[n]) if g2 != gi
               for _, rs, _ in grp for r in rs[:1]]
        cx = sum(x for x, _ in oth) / len(oth)
        cy = sum(y for _, y in oth) / len(oth)
        node, st = min(cands, key=lambda c: abs(router.xy(c[0][1], c[0][2])[0] - cx)
                       + abs(router.xy(c[0][1], c[0][2])[1] - cy))
        reserved_acc[(n, gi)] = (node, st)
        li, i, j = node
        x, y = router.xy(i, j)
        for l, r in st + [(LNAME[li], router.pad(li, x, y))]:
            occ.paint(MAGI[l], r, k)
    # order: short signal nets first, supplies last
    order = sorted(pins, key=lambda n: (n in WIDE, n == "VDDA", len(groups_of[n])))
    failed = {}
    for n in order:
        gl = groups_of[n]
        if len(gl) < 2:
            continue
        acc = []
        for gi, g in enumerate(gl):
            cands = [reserved_acc[(n, gi)]] if (n, gi) in reserved_acc else []
            for li, rs, _ in g:
                cands += router.access(net_ids[n], li, rs, limit=8)
            acc.append(cands)
        if any(not a for a in acc):
            failed[n] = "a pin has no clear access point: " + ", ".join(
                g[0][2] for g, a in zip(gl, acc) if not a)
            continue
        # supplies 0.8 um wide with 2 x 2 via3 arrays where they fit, else like a signal
        keep = len(router.shapes)
        ok = False
        for hw in ((HWS, HW) if n in WIDE else (HW,)):
            router.hw = hw
            ok, why = router.route(net_ids[n], acc)
            if ok:
                break
            del router.shapes[keep:]
        router.hw = HW
        if not ok:
            failed[n] = why + (" (" + ", ".join(gl[i][0][2] for i in getattr(router, "unreached", [])) + ")"
                               if getattr(router, "unreached", None) else "")
        for l, r, k in router.shapes:
            if k == net_ids[n]:
                occ.paint(MAGI[l] if l in MAGI else 0, r, k)
        if verbose:
            print(f"  {n}: {len(gl)} groups {'ok' if ok else 'FAILED ' + why}", flush=True)
    router.shapes = merge_close_vias(list(dict.fromkeys(router.shapes)))
    fills = [f for f in dict.fromkeys(same_net_fills(router.shapes, pins, net_ids))]
    router.shapes += fills
    if verbose:
        print(f"  {len(fills)} same-net gap fills")
    return {"placed": placed, "missing": missing, "reserved": reserved, "box": box, "shapes": router.shapes,
            "macro_pins": macro_pins, "failed": failed, "net_ids": net_ids, "circ": circ}


VIA3_GAP = 16                  # drawn via3 areas closer than 0.08 um (via3.2 - 2 x via3.4) are an error


def merge_close_vias(shapes: list) -> list:
    """Two via3 arrays of one net at nodes 0.8 um apart (two turns of a supply tree) leave 0.06 um
    between their drawn areas: one area over both (its metal3/metal4 pads touch there, so the
    union lies on both metals; Magic draws the cut array of the union)."""
    vias = [(r, k) for l, r, k in shapes if l == "via3"]
    rest = [(l, r, k) for l, r, k in shapes if l != "via3"]
    changed = True
    while changed:
        changed = False
        for i in range(len(vias)):
            for j in range(i + 1, len(vias)):
                (a, ka), (b, kb) = vias[i], vias[j]
                if ka != kb:
                    continue
                same_y = a[1] == b[1] and a[3] == b[3]
                same_x = a[0] == b[0] and a[2] == b[2]
                gx = max(b[0] - a[2], a[0] - b[2])
                gy = max(b[1] - a[3], a[1] - b[3])
                if (same_y and 0 <= gx < VIA3_GAP) or (same_x and 0 <= gy < VIA3_GAP):
                    vias[i] = ((min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])), ka)
                    del vias[j]
                    changed = True
                    break
            if changed:
                break
    return rest + [("via3", r, k) for r, k in vias]


def same_net_fills(shapes, pins, net_ids) -> list:
    """Metal that closes gaps narrower than the spacing rule between two shapes of ONE net (a
    route beside its own pin or its own wire): the rule holds for any two shapes, same net or not.
    Only gaps facing each other over a common span are filled (a rectangle between them)."""
    fills = []
    mine: dict = {}
    for l, r, k in shapes:
        if l in ("m1", "m2", "m3", "m4"):
            mine.setdefault((k, MAGI[l]), []).append(r)
    for n, lst in pins.items():
        k = net_ids[n]
        for li, rs, _ in lst:
            if (k, li) in mine:
                mine.setdefault(("pin", k, li), []).extend(rs)
    for (k, li), rs in [(key, v) for key, v in mine.items() if key[0] != "pin"]:
        sp = SP[li]
        others = rs + mine.get(("pin", k, li), [])
        bk: dict = {}
        for idx, r in enumerate(others):
            for b in Occ._buckets(r):
                bk.setdefault(b, []).append(idx)
        done = set()
        for ia, a in enumerate(rs):
            cand = {i for b in Occ._buckets(grow(a, sp)) for i in bk.get(b, ())}
            for ib in cand:
                if ib == ia or (min(ia, ib), max(ia, ib)) in done:
                    continue
                done.add((min(ia, ib), max(ia, ib)))
                b = others[ib]
                dx = max(b[0] - a[2], a[0] - b[2])
                dy = max(b[1] - a[3], a[1] - b[3])
                if 0 < dx < sp and dy < 0:
                    fills.append((LNAME[li], (min(a[2], b[2]), max(a[1], b[1]), max(a[0], b[0]), min(a[3], b[3])), k))
                elif 0 < dy < sp and dx < 0:
                    fills.append((LNAME[li], (max(a[0], b[0]), min(a[3], b[3]), min(a[2], b[2]), max(a[1], b[1])), k))
    return fills


# ---------------------------------------------------------------- output
def tcl(res: dict) -> str:
    b = res["box"]
    out = ["# plaquad.tcl -- Magic (sky130A) drawing script of the macro top blocks/plaquad/mag/plaquad.mag.",
           "# WRITTEN by `python -m plaquad.layout.macro_layout` (floorplan, placement, routing: see that module);",
           "# edit the writer, not this file.  Draw: python -m plaquad.flow.layout_flow draw plaquad --install",
           f"# macro {um(b[2] - b[0])} x {um(b[3] - b[1])} um; blocks missing when written: "
           + (", ".join(res["missing"]) or "none"),
           "drc off", "snap internal",
           "# the repository root (a caller drawing a copy elsewhere sets it first)",
           "if {![info exists root]} { set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] }",
           "foreach d [glob -nocomplain -type d [file join $root cells * mag] [file join $root blocks * mag]] { addpath $d }",
           "cellname rename (UNNAMED) plaquad",
           "proc r {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }",
           "proc lab {n l x1 y1 x2 y2 p u d} { box ${x1}um ${y1}um ${x2}um ${y2}um;"
           " label $n FreeSans 0.3 0 0 0 c $l; port make $p; port use $u; port class $d }"]
    for p in res["placed"]:
        out.append(f"box {um(p.x)}um {um(p.y)}um {um(p.x)}um {um(p.y)}um; getcell {p.cell}"
                   + (f" {p.orient}" if p.orient else "") + f"; identify {p.inst}")
    name_of = {k: n for n, k in res["net_ids"].items()}
    by_net: dict = {}
    for l, r, k in res["shapes"]:
        by_net.setdefault(k, []).append((l, r))
    for k in sorted(by_net, key=lambda k: name_of[k]):
        out.append(f"# net {name_of[k]}")
        for l, r in by_net[k]:
            out.append(f"r {l} {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}")
    dirs = {"in": "input", "out": "output", "inout": "inout"}
    for k, (n, d) in enumerate(res["circ"].pins, 1):
        if n not in res["macro_pins"]:
            continue
        li, r = res["macro_pins"][n]
        out.append(f"r {LNAME[li]} {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])}")
        use = {"VDD": "power", "VRET": "power", "VSS": "ground"}.get(n, "signal")
        out.append(f"lab {n} {LNAME[li]} {um(r[0])} {um(r[1])} {um(r[2])} {um(r[3])} {k} {use} {dirs[d]}")
    out += [f"property FIXED_BBOX {{{b[0]} {b[1]} {b[2]} {b[3]}}}", "select top cell", "save plaquad",
            "# keep the committed file free of this machine's paths (cells come from the search path)",
            "set fh [open plaquad.mag r]; set txt [read $fh]; close $fh",
            "regsub -all -line {^(use \\S+ +\\S+) .*$} $txt {\\1} txt",
            "set fh [open plaquad.mag w]; puts -nonewline $fh $txt; close $fh",
            "quit -noprompt", ""]
    return "\n".join(out)


def main(argv=None) -> int:
    res = build()
    dst = ROOT / "blocks" / "plaquad" / "mag" / "plaquad.tcl"
    dst.write_text(tcl(res))
    b = res["box"]
    print(f"wrote {dst}: {um(b[2] - b[0])} x {um(b[3] - b[1])} um = {(b[2] - b[0]) * (b[3] - b[1]) / 4e4 / 1e6:.5f} mm2")
    print("missing blocks:", ", ".join(res["missing"]) or "none")
    for n, why in res["failed"].items():
        print(f"UNROUTED {n}: {why}")
    return 0 if not res["failed"] else 1


def check_transforms(mag: Path, placed: list[Placed]) -> list[str]:
    """Placement the drawing script produced (use/transform in the .mag) vs the one the router
    assumed: a difference would make every route land beside its pin."""
    txt = mag.read_text()
    got = {m.group(2): tuple(int(v) for v in m.group(3).split())
           for m in re.finditer(r"^use (\S+) +(\S+)\s*\n(?:timestamp.*\n)?transform ([-\d ]+)$", txt, re.M)}
    bad = []
    for p in placed:
        if got.get(p.inst) != p.transform():
            bad.append(f"{p.inst}: drawn {got.get(p.inst)} expected {p.transform()}")
    return bad


if __name__ == "__main__":
    sys.exit(main())
