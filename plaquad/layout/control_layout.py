"""Writer of blocks/control/mag/control.tcl, the Magic drawing script of the control block.

    python -m plaquad.layout.control_layout            # write control.tcl (then: layout_flow draw control --install)

The logic is laid out from the xschem LVS netlist of blocks/control/xschem/control.sch, so that
every device of the layout is one of the schematic (same W, L, nf) by construction; LVS then
checks the wiring.  The writer only places and routes; the .tcl it writes is committed beside
control.mag and is what `layout_flow draw control` runs.

Floor plan (x to the right, y up; numbers in um):
  * replica column: 16 x qccm12t_rep (blocks/control/mag/qccm12t_rep.mag, the QCCM12T cell with
    I2/I4 tied to VDD) at the array's row pitch, y = 3.485 r + 0.30 floor(r/2), odd rows mirrored,
    unmirrored in x, at x = 0..4.6: the same bit-line geometry as an array column.  Rows 0 and 1
    (xr0, xr1) have their word line on RWL; rows 2..15 have the WL strap tied to the cell's own
    VSS rail just outside the cell.  BL is RBL; BLN is tied to VDD above the column.
  * two metal2 supply straps right of the column (VDD inner, VSS outer), fed by every metal1 rail.
  * metal3 lines over the logic, one per net that runs between logic banks (and RBL, which comes
    down from above the replica column), on a column near the middle of the net's terminals.
  * logic banks: each bank is a row of nfets (VSS rail below) and a row of pfets (VDD rail above)
    facing a horizontal metal2 routing channel; odd banks are mirrored so that neighbouring banks
    share a rail.  Every device is its own diffusion strip (gates vertical, column pitch 0.48)
    except that series stacks share diffusion and strips ending on the same net abut.  Every
    signal terminal (source/drain contact column or gate contact) rises on metal1 to the track of
    its net (one via1); a column holds at most one net's metal1 so tracks need no ordering
    (left-edge packing).  Taps: a continuous p+ / n+ tap strip under each rail.
  * pins: CLK CE WE PCHB WLEN SE WEN_DRV LHOLD on metal2 at the right edge, RBL on metal3 above
    the replica column, VDD / VSS on the metal2 straps.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NBANKS = 7
# Placement order of the gates (group names: device name without XMN_/XMP_ and the _<k> of a
# series stack; RWL = the replica word-line driver, rowdec_drv).  Found by
# `python -m plaquad.layout.control_layout --optimise` (optimise_order); empty = netlist order.
# Wire budget (um of metal2 track + metal3 line) of the nets whose capacitance the circuit cannot
# take.  ACT is set by the CLK start pulse.  Before the 2026-12-16 fix (long-L CLK delay stages,
# 2.52 um set pfet) 8 fF more on ACT stopped the latch setting (tt/ss, 6 fF at ff); now it sets
# with >= 100 fF added (plaquad/benches/control_act_margin.py, blocks/control/README.md).  The budget is
# kept anyway: ACT's wire is on the CLK -> WLEN path, and 25 um costs no area.
WIRE_MAX = {"ACT": 25.0, "SB": 22.0}
# gates kept in one bank: the ACT latch and the gates ACT drives, except the replica WL driver
# (with it the bank was 61 columns and the block 37.7 um wide, with the same ACT wire C)
KEEP = [("GA", "GAB", "DA0", "GP", "GW")]
ORDER: list[str] = ['DC1', 'DC2', 'DC3', 'DC4', 'GS', 'DC0', 'GA', 'GAB', 'DA0', 'GP', 'GW', 'RWL',
                    'DA2', 'DA3', 'PI', 'PO', 'LH', 'WO', 'DA1', 'TG', 'FB', 'WR1', 'WR2', 'RPC',
                    'DN', 'G1', 'DW', 'DW0', 'DW1', 'DW2', 'DW3', 'DW4', 'G2', 'GE', 'GEB', 'GD', 'WD']
MAGDIR = ROOT / "blocks" / "control" / "mag"

P = 0.48          # column pitch and track pitch
SUPPLY = ("VDD", "VSS")
PINS = ["CLK", "CE", "WE", "PCHB", "WLEN", "SE", "WEN_DRV", "LHOLD", "RBL", "VDD", "VSS"]
RIGHT_PINS = ["CLK", "CE", "WE", "PCHB", "WLEN", "SE", "WEN_DRV", "LHOLD"]
EXTERNAL = ("RBL", "RWL")   # nets that also reach the replica column
# replica column
CW, CH, G = 4.600, 3.485, 0.30
NREP = 16
WLY, VSSY, VDDY = (0.430, 0.660), (0.960, 1.190), (2.650, 2.880)
BLX, BLNX = (0.410, 0.710), (3.890, 4.190)
XJ = 4.95                       # RWL metal2 riser (rows 0/1 WL)
SA = (5.40, 6.00)               # VDD strap (inner)
SB = (6.30, 6.90)               # VSS strap (outer)
XHOP = 7.35                     # via stack right of the straps (VDD rail bridges, RWL hop)


def g(v: float) -> float:
    """Snap to the 5 nm grid (all geometry is built from multiples of 5 nm)."""
    return round(round(v / 0.005) * 0.005, 3)


# ------------------------------------------------------------------ netlist
def parse_netlist(path: Path):
    txt = re.sub(r"\n\+", " ", path.read_text())
    subs: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for ln in txt.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur][1].append(t)
    return subs


def devices(netlist: Path):
    """Transistors of control with rowdec_drv expanded (prefix RWL_), and the replica instances."""
    subs = parse_netlist(netlist)
    pins, lines = subs["control"]
    devs, reps = [], []

    def mos(t, pre="", nmap=None):
        nmap = nmap or {}
        d, gt, s, b = (nmap.get(x, pre + x if pre and x not in SUPPLY else x) for x in t[1:5])
        kv = dict(x.split("=") for x in t[6:] if "=" in x)
        typ = "n" if "nfet" in t[5] else "p"
        return dict(name=pre + t[0], typ=typ, d=d, g=gt, s=s, b=b, w=float(kv["W"]),
                    l=float(kv["L"]), nf=int(kv.get("nf", 1)))

    for t in lines:
        if t[0].upper().startswith("XM"):
            devs.append(mos(t))
        elif t[-1] == "rowdec_drv":
            spins, slines = subs["rowdec_drv"]
            nmap = dict(zip(spins, t[1:-1]))
            for st in slines:
                devs.append(mos(st, pre="RWL_", nmap=nmap))
        elif t[-1] == "qccm12t_rep":
            reps.append((t[0], t[1:-1]))
    return devs, reps


def group_of(name: str) -> str:
    if name.startswith("RWL_"):
        return "RWL"
    # one group per gate: the series devices of a gate carry _0, _1, ... (GS_0..GS_2); an
    # inverter chain (DC0..DC4) is a group per inverter.  FB1/FB2 form one clocked inverter.
    n = re.sub(r"^X?M[NP]_", "", name)
    n = re.sub(r"_\d+$", "", n)
    return "FB" if n.startswith("FB") else n


# ------------------------------------------------------------------ strips
def finger_tokens(d):
    """[S, G, D, G, S, ...] for the nf fingers of device d (tokens are dicts)."""
    toks = []
    for i in range(d["nf"]):
        sd = d["s"] if i % 2 == 0 else d["d"]
        if i == 0:
            toks.append(dict(k="sd", net=sd, devs=[d]))
        toks.append(dict(k="g", net=d["g"], dev=d, first=(i == 0)))
        toks.append(dict(k="sd", net=d["d"] if i % 2 == 0 else d["s"], devs=[d]))
    return toks


def build_strips(devs, all_devs):
    """Strips of one row of one group: series chains share diffusion (the internal node loses
    its contact: gates at adjacent columns)."""
    use = defaultdict(int)
    for d in all_devs:
        for k in ("d", "s"):
            use[d[k]] += 1
        use[d["g"]] += 100  # a gate net always needs a contact
    strips = [finger_tokens(d) for d in devs]
    internal = {n for n, c in use.items() if c == 2 and n not in SUPPLY and n not in PINS
                and n not in EXTERNAL}
    merged = True
    while merged:
        merged = False
        for i in range(len(strips)):
            for j in range(len(strips)):
                if i == j:
                    continue
                a, b = strips[i], strips[j]
                for ra in (a, a[::-1]):
                    for rb in (b, b[::-1]):
                        n = ra[-1]["net"]
                        if (ra[-1]["k"] == "sd" and rb[0]["k"] == "sd" and n == rb[0]["net"]
                                and n in internal and len(ra[-1]["devs"]) == 1
                                and ra[-1]["devs"][0]["nf"] == 1 and rb[0]["devs"][0]["nf"] == 1):
                            strips[i] = ra[:-1] + rb[1:]
                            del strips[j]
                            merged = True
                            break
                    if merged:
                        break
                if merged:
                    break
            if merged:
                break
    return strips


# ------------------------------------------------------------------ placement
class Bank:
    def __init__(self):
        self.rows = {"n": {}, "p": {}}      # column -> token
        self.end = {"n": -2, "p": -2}        # last used column per row
        self.last = {"n": None, "p": None}   # token at the last column
        self.stubnets = set()

    @staticmethod
    def stub(tok, row):
        """Net whose metal1 leaves this column for the channel (None if none)."""
        if tok["k"] == "g":
            return tok["net"] if tok["first"] else None
        if tok["net"] in SUPPLY:
            return tok["net"] if tok.get("tie") else None
        return tok["net"]

    def fits(self, row, strip, start):
        other = self.rows["p" if row == "n" else "n"]
        for i, t in enumerate(strip):
            s = self.stub(t, row)
            o = other.get(start + i)
            if s is not None and o is not None:
                so = self.stub(o, "")
                if so is not None and so != s:
                    return False
        return True

    def place(self, row, strip):
        best = None
        for cand in (strip, strip[::-1]):
            last = self.last[row]
            if (last is not None and last["k"] == "sd" and cand[0]["k"] == "sd"
                    and last["net"] == cand[0]["net"]
                    and bool(last.get("tie")) == bool(cand[0].get("tie"))):
                start = self.end[row]
            else:
                start = self.end[row] + 2
            if not self.fits(row, cand, start):
                start = max(start, self.end[row] + 2)   # not abutted: one empty column
                while not self.fits(row, cand, start):
                    start += 1
            if best is None or start < best[0]:
                best = (start, cand)
        start, cand = best
        for i, t in enumerate(cand):
            c = start + i
            if c in self.rows[row]:  # abutted shared column: one contact column, both devices
                self.rows[row][c] = dict(self.rows[row][c], devs=self.rows[row][c]["devs"] + t["devs"])
            else:
                self.rows[row][c] = t
        self.end[row] = start + len(cand) - 1
        self.last[row] = cand[-1]

    @property
    def ncols(self):
        return max(self.end.values()) + 1


def make_groups(devs):
    order, groups = [], defaultdict(list)
    for d in devs:
        k = group_of(d["name"])
        if k not in groups:
            order.append(k)
        groups[k].append(d)
    out = []
    for k in order:
        gd = groups[k]
        tie_nets = {d["g"] for d in gd if d["g"] in SUPPLY}
        strips = {}
        for row in ("n", "p"):
            rs = build_strips([d for d in gd if d["typ"] == row], devs)
            for s in rs:
                for t in s:
                    if t["k"] == "sd" and t["net"] in tie_nets:
                        t["tie"] = True
            strips[row] = rs
        out.append((k, strips))
    return out


def place_bank(groups):
    b = Bank()
    for _, strips in groups:
        ns, ps = list(strips["n"]), list(strips["p"])
        while ns or ps:
            # keep the two rows level: place on the row that is behind
            if ps and (not ns or b.end["p"] < b.end["n"]):
                b.place("p", ps.pop(0))
            else:
                b.place("n", ns.pop(0))
    return b


# ------------------------------------------------------------------ geometry
class Out:
    def __init__(self):
        self.rects: list[tuple] = []
        self.labels: list[tuple] = []
        self.comments: list[str] = []
        self.netlabels: list[tuple] = []   # names of internal nets (labels, not ports)
        self.named: set[str] = set()
        self.wire: dict[str, float] = {}     # metal2 track + metal3 line length per net (um)

    def r(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        self.rects.append((layer, x1, y1, x2, y2))

    def via1(self, x, y):
        self.r("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.r("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.r("via1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def via2(self, x, y):
        self.r("m2", x - 0.185, y - 0.16, x + 0.185, y + 0.16)
        self.r("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.r("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)


def ncontacts(w):
    n = int((w - 0.12 - 0.17) / 0.34 + 1e-9) + 1
    return max(1, n)


def draw_bank(o: Out, b: Bank, x0: float, ybase: float, mirror: bool, ncols_all: int,
              left_nets: set, right_nets: set, linecol: dict | None = None):
    """Draw bank b; returns (height, {net: track y (global)})."""
    wmax = {r: max([max(d["w"] / d["nf"] for d in t["devs"]) if t["k"] == "sd" else t["dev"]["w"] / t["dev"]["nf"]
                    for t in b.rows[r].values()] or [0.42]) for r in ("n", "p")}
    X = lambda c: x0 + P * (c + 1)
    xend = x0 + P * (ncols_all + 1)
    # --- channel tracks (left-edge packing)
    cols = defaultdict(list)
    for row in ("n", "p"):
        for c, t in b.rows[row].items():
            s = Bank.stub(t, row)
            if s is not None:
                cols[s].append(c)
    iv = {}
    for net, cs in cols.items():
        lo, hi = min(cs), max(cs)
        if linecol and net in linecol:   # reach the metal3 line; its via2 pad stays inside
            lc = linecol[net]
            lo, hi = min(lo, lc - 1 if lc <= lo else lo), max(hi, lc + 1 if lc >= hi else hi)
        if net in left_nets:
            lo = -10 ** 6
        if net in right_nets:
            hi = 10 ** 6
        iv[net] = (lo, hi)
    tracks: list[int] = []
    trk = {}
    for net in sorted(iv, key=lambda n: (iv[n][0], iv[n][1], n)):
        lo, hi = iv[net]
        for ti, e in enumerate(tracks):
            if e < lo:
                tracks[ti] = hi
                trk[net] = ti
                break
        else:
            tracks.append(hi)
            trk[net] = len(tracks) - 1
    T = len(tracks)
    yDn = 0.78 + wmax["n"]
    y0 = yDn + 0.80
    ty = lambda t: y0 + 0.16 + P * t
    chtop = y0 + P * T - 0.16
    yDp = chtop + 0.80
    H = g(yDp + wmax["p"] + 0.78)
    Y = (lambda y: ybase + H - y) if mirror else (lambda y: ybase + y)

    def r(layer, x1, y1, x2, y2):
        o.r(layer, x1, Y(y1), x2, Y(y2))

    # --- rails and taps
    r("m1", x0, 0, xend, 0.48)
    r("m1", x0, H - 0.48, xend, H)
    r("psd", x0 + 0.1, 0.09, xend - 0.1, 0.39)
    r("li", x0 + 0.1, 0.075, xend - 0.1, 0.405)
    r("nsd", x0 + 0.1, H - 0.39, xend - 0.1, H - 0.09)
    r("li", x0 + 0.1, H - 0.405, xend - 0.1, H - 0.075)
    for c in range(ncols_all):
        x = X(c)
        r("psc", x - 0.085, 0.155, x + 0.085, 0.325)
        r("mcon", x - 0.085, 0.155, x + 0.085, 0.325)
        r("nsc", x - 0.085, H - 0.325, x + 0.085, H - 0.155)
        r("mcon", x - 0.085, H - 0.325, x + 0.085, H - 0.155)
    r("nwell", x0 - 0.1, yDp - 0.2, xend + 0.1, H + 0.1)

    # --- devices
    for row in ("n", "p"):
        s = -1 if row == "n" else 1                 # direction away from the channel
        yD = yDn if row == "n" else yDp
        A = lambda d: yD + s * d                      # distance d away from the channel edge
        diff, dc = ("ndiff", "ndc") if row == "n" else ("pdiff", "pdc")
        rail_in = 0.405 if row == "n" else H - 0.405  # inner edge of the tap li
        toks = b.rows[row]
        # diffusion: per device from its first to its last column
        span = defaultdict(list)
        for c, t in toks.items():
            if t["k"] == "g":
                span[t["dev"]["name"]].append(c)
            else:
                for d in t["devs"]:
                    span[d["name"]].append(c)
        devw = {}
        for c, t in toks.items():
            for d in ([t["dev"]] if t["k"] == "g" else t["devs"]):
                devw[d["name"]] = (d["w"] / d["nf"], d["l"])
        for name, cs in span.items():
            lo, hi = min(cs), max(cs)
            w, _ = devw[name]
            xl = X(lo) - 0.145 if toks[lo]["k"] == "sd" else X(lo - 1) + toks[lo - 1]["dev"]["l"] / 2
            xr = X(hi) + 0.145 if toks[hi]["k"] == "sd" else X(hi + 1) - toks[hi + 1]["dev"]["l"] / 2
            r(diff, xl, A(0), xr, A(w))
        # gates: poly of every finger, contact on the first finger, bar joining the fingers
        fingers = defaultdict(list)
        for c, t in sorted(toks.items()):
            if t["k"] == "g":
                fingers[t["dev"]["name"]].append(c)
        for name, cs in fingers.items():
            d = toks[cs[0]]["dev"]
            w, L = d["w"] / d["nf"], d["l"]
            for c in cs:
                r("poly", X(c) - L / 2, A(w + 0.13), X(c) + L / 2, A(-0.35))
            if len(cs) > 1:
                r("poly", X(cs[0]) - L / 2, A(-0.20), X(cs[-1]) + L / 2, A(-0.35))
            x = X([c for c in cs if toks[c]["first"]][0])   # the column whose metal1 rises
            hw = max(0.135, L / 2)
            r("poly", x - hw, A(-0.185), x + hw, A(-0.515))
            r("pc", x - 0.085, A(-0.265), x + 0.085, A(-0.435))
            r("li", x - 0.085, A(-0.185), x + 0.085, A(-0.72))
            r("mcon", x - 0.085, A(-0.55), x + 0.085, A(-0.72))
        # source/drain contact columns
        for c, t in toks.items():
            if t["k"] != "sd":
                continue
            x = X(c)
            w = max(d["w"] / d["nf"] for d in t["devs"])
            n = ncontacts(w)
            yc = w / 2
            ys = [yc + (i - (n - 1) / 2) * 0.34 for i in range(n)]
            for yy in ys:
                r(dc, x - 0.085, A(yy - 0.085), x + 0.085, A(yy + 0.085))
            lo, hi = min(ys) - 0.085 - 0.08, max(ys) + 0.085 + 0.08
            sig = Bank.stub(t, row) is not None
            if t["net"] in SUPPLY:  # li down to the tap strip under the rail
                r("li", x - 0.085, A(-0.72) if sig else A(lo), x + 0.085, rail_in)
                if sig:  # a supply that also feeds a gate in this group rises to its track
                    r("mcon", x - 0.085, A(-0.55), x + 0.085, A(-0.72))
            else:
                r("li", x - 0.085, A(hi), x + 0.085, A(-0.72))
                r("mcon", x - 0.085, A(-0.55), x + 0.085, A(-0.72))
        # metal1 stubs to the tracks
        for c, t in toks.items():
            net = Bank.stub(t, row)
            if net is None:
                continue
            x = X(c)
            yt = ty(trk[net])
            r("m1", x - 0.115, A(-0.49), x + 0.115, yt + (0.16 if row == "n" else -0.16))
            o.via1(x, Y(yt))
    # --- tracks (metal2)
    ygl = {}
    for net, t in trk.items():
        lo, hi = iv[net]
        xl = X(lo) - 0.16 if lo > -10 ** 5 else x0 - 0.2
        xr = X(hi) + 0.16 if hi < 10 ** 5 else xend
        yt = ty(t)
        r("m2", xl, yt - 0.16, xr, yt + 0.16)
        o.wire[net] = o.wire.get(net, 0.0) + (xr - xl)
        ygl[net] = Y(yt)
        if net not in PINS and net not in o.named:   # internal nets keep their schematic names
            o.named.add(net)
            lx = xl + 0.02
            o.netlabels.append((net, "m2", g(lx), g(Y(yt) - 0.1), g(lx + 0.2), g(Y(yt) + 0.1)))
        if linecol and net in linecol:
            o.via2(X(linecol[net]), Y(yt))
    return H, ygl, T


# ------------------------------------------------------------------ the block
def rowy0(rr):
    return rr * CH + (rr // 2) * G


def rowy(rr, lo, hi):
    y0 = rowy0(rr)
    if rr % 2:
        return y0 + CH - hi, y0 + CH - lo
    return y0 + lo, y0 + hi


def together(a: str, b: str) -> bool:
    """True if gates a and b are consecutive members of a KEEP chain (same bank)."""
    return any(a in ch and b in ch for ch in KEEP)


def layout(netlist: Path, nbanks: int = NBANKS, order: list[str] | None = None):
    devs, reps = devices(netlist)
    groups = make_groups(devs)
    order = ORDER if order is None else order
    if order:  # the placement order found by optimise_order(); groups not in it keep netlist order
        rank = {k: i for i, k in enumerate(order)}
        groups.sort(key=lambda gr: rank.get(gr[0], len(rank)))
    # split the groups into banks of similar width (trial placement of everything in one row)
    widths = []
    for grp in groups:
        widths.append(place_bank([grp]).ncols + 1)
    # contiguous split (signal-flow order kept) that minimises the widest bank, by trying every
    # width limit: the first-fit split under each limit, widths from a real placement
    best = None
    for lim in range(max(widths), sum(widths) + 1):
        banks_g, cur = [], []
        for grp in groups:
            if cur and place_bank(cur + [grp]).ncols > lim and not together(cur[-1][0], grp[0]):
                banks_g.append(cur)
                cur = []
            cur.append(grp)
        banks_g.append(cur)
        if len(banks_g) <= nbanks:
            best = banks_g
            break
    banks_g = best
    banks = [place_bank(bg) for bg in banks_g]
    ncols = max(b.ncols for b in banks)
    # nets per bank
    netbanks = defaultdict(set)
    for i, b in enumerate(banks):
        for row in ("n", "p"):
            for t in b.rows[row].values():
                s = Bank.stub(t, row)
                if s is not None:
                    netbanks[s].add(i)
    cross = sorted(n for n, bs in netbanks.items() if len(bs) > 1 and n not in SUPPLY)
    # metal3 lines over the logic join a net's tracks in several banks; RBL's line also runs up
    # to the top where it meets the replica bit line.  A line sits on a column (near the middle
    # of the net's terminals); two lines share a column only if their bank ranges are disjoint,
    # and neighbouring lines are >= 2 columns apart (metal3 pitch 0.96).
    cols_of = defaultdict(list)
    for i, b in enumerate(banks):
        for row in ("n", "p"):
            for c, t in b.rows[row].items():
                s_ = Bank.stub(t, row)
                if s_ is not None:
                    cols_of[s_].append(c)
    span = {n: (min(netbanks[n]), max(netbanks[n])) for n in cross}
    span["RBL"] = (min(netbanks["RBL"]), len(banks))
    linecol: dict[str, int] = {}
    for n in sorted(span, key=lambda n: (-(span[n][1] - span[n][0]), n)):
        cs = sorted(cols_of[n])
        pref = cs[len(cs) // 2]
        for d in sorted(range(-ncols, ncols + 1), key=lambda d: (abs(d), d)):
            c = pref + d
            if not 0 <= c < ncols:
                continue
            if all(abs(c - c2) >= 2 or span[n][1] < span[m][0] or span[m][1] < span[n][0]
                   for m, c2 in linecol.items()):
                linecol[n] = c
                break
        else:
            raise ValueError(f"no free column for the metal3 line of {n}")
    left = set(EXTERNAL) - {"RBL"}
    o = Out()
    x0 = XHOP + 0.6
    ybase, ygl, hs = 0.0, defaultdict(dict), []
    for i, b in enumerate(banks):
        mirror = bool(i % 2)
        lc = {n: c for n, c in linecol.items() if i in netbanks[n]}
        H, yg, T = draw_bank(o, b, x0, ybase, mirror, ncols, left, set(RIGHT_PINS), lc)
        for n, y in yg.items():
            ygl[n][i] = y
        hs.append((ybase, H, mirror, T))
        ybase = ybase + H - 0.48
    ytop_banks = ybase + 0.48
    xend = x0 + P * (ncols + 1)
    xline = {n: x0 + P * (c + 1) for n, c in linecol.items()}

    # supply rails of the banks to the straps
    for (yb, H, mirror, _) in hs:
        rails = {"VSS": (yb, yb + 0.48), "VDD": (yb + H - 0.48, yb + H)}
        if mirror:
            rails = {"VDD": (yb, yb + 0.48), "VSS": (yb + H - 0.48, yb + H)}
        y1, y2 = rails["VSS"]
        xv = (SB[0] + SB[1]) / 2
        o.r("m1", xv, y1, x0, y2)
        o.via1(xv, (y1 + y2) / 2)
        y1, y2 = rails["VDD"]
        o.r("m1", XHOP, y1, x0, y2)
        o.via1(XHOP, (y1 + y2) / 2)
        o.via2(XHOP, (y1 + y2) / 2)
        xa = (SA[0] + SA[1]) / 2
        o.r("m3", xa - 0.2, (y1 + y2) / 2 - 0.2, XHOP, (y1 + y2) / 2 + 0.2)
        o.via2(xa, (y1 + y2) / 2)

    # metal3 lines (the via2 onto each track is drawn with the bank)
    for n in cross:
        if n == "RBL":
            continue
        ys = list(ygl[n].values())
        x = xline[n]
        o.r("m3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        o.wire[n] = o.wire.get(n, 0.0) + (max(ys) - min(ys))

    # replica column
    AH = NREP * CH + (NREP // 2 - 1) * G
    ytop = g(max(AH + 1.2, ytop_banks))
    insts = []
    for rr in range(NREP):
        insts.append((f"xr{rr}", 0.0, rowy0(rr), "v" if rr % 2 else ""))
    xa, xb = (SA[0] + SA[1]) / 2, (SB[0] + SB[1]) / 2
    for rr in range(NREP):
        y1, y2 = rowy(rr, *VDDY)
        o.r("m1", CW, y1, xa, y2)
        o.via1(xa, (y1 + y2) / 2)
        y1, y2 = rowy(rr, *VSSY)
        o.r("m1", CW, y1, xb, y2)
        o.via1(xb, (y1 + y2) / 2)
        w1, w2 = rowy(rr, *WLY)
        if rr >= 2:    # idle replica cell: WL strap tied to the cell's VSS rail
            o.r("m1", CW, min(w1, y1), CW + 0.35, max(w2, y2))
        else:          # RWL
            o.r("m1", CW, w1, XJ, w2)
            o.via1(XJ, (w1 + w2) / 2)
    for rr in range(2, NREP, 2):
        for xs in (BLX, BLNX):
            o.r("m2", xs[0], rowy0(rr) - G, xs[1], rowy0(rr))
    # RWL: riser at XJ up to the RWL track of its bank, metal3 over the straps, metal2 into the bank
    rb = min(ygl["RWL"])
    yr = ygl["RWL"][rb]
    wl0 = sum(rowy(0, *WLY)) / 2
    wl1 = sum(rowy(1, *WLY)) / 2
    o.r("m2", XJ - 0.16, min(wl0, yr) - 0.16, XJ + 0.16, max(wl1, yr) + 0.16)
    o.via2(XJ, yr)
    o.r("m3", XJ, yr - 0.2, XHOP, yr + 0.2)
    o.via2(XHOP, yr)
    o.r("m2", XHOP, yr - 0.16, x0, yr + 0.16)
    # RBL: BL above the column -> metal3 -> its line in the vertical channel -> track(s)
    yrb = AH + 0.75
    o.r("m2", BLX[0], AH, BLX[1], yrb + 0.2)
    o.via2(sum(BLX) / 2, yrb)
    xr = xline["RBL"]
    o.r("m3", sum(BLX) / 2, yrb - 0.2, xr + 0.2, yrb + 0.2)
    ys = list(ygl["RBL"].values())
    o.r("m3", xr - 0.2, min(ys) - 0.2, xr + 0.2, yrb + 0.2)
    # BLN -> VDD above the column
    o.r("m2", BLNX[0], AH, BLNX[1], AH + 0.5)
    o.r("m2", BLNX[0], AH + 0.2, SA[1], AH + 0.5)
    # straps
    ybot = -0.3
    o.r("m2", SA[0], ybot, SA[1], ytop)
    o.r("m2", SB[0], ybot, SB[1], ytop)
    # metal1 under the VSS strap as well: every VSS rail (replica and banks) ends on it, and no
    # VDD metal1 crosses it (replica VDD rails stop at the inner strap, bank VDD rails at XHOP)
    o.r("m1", SB[0], ybot, SB[1], ytop)
    # pins
    labels = []
    for n in RIGHT_PINS:
        for i, y in ygl[n].items():
            labels.append((n, "m2", xend - 0.3, y - 0.16, xend, y + 0.16))
            break
    labels.append(("RBL", "m3", sum(BLX) / 2 - 0.2, yrb - 0.2, sum(BLX) / 2 + 0.2, yrb + 0.2))
    labels.append(("VDD", "m2", SA[0], ybot, SA[1], ybot + 0.4))
    labels.append(("VSS", "m2", SB[0], ybot, SB[1], ybot + 0.4))
    bbox = (0.0, ybot, g(xend), ytop)
    info = dict(ytop_banks=round(ytop_banks, 3), banks=[(len(bg), b.ncols, h[3]) for bg, b, h in zip(banks_g, banks, hs)],
                cross=cross, ncols=ncols, bbox=bbox, ndev=len(devs),
                groups=[[k for k, _ in bg] for bg in banks_g], wire_um=dict(o.wire))
    return o, insts, labels, info


def optimise_order(netlist: Path, nbanks: int = NBANKS, passes: int = 4, reach: int = 14):
    """Hill climb on the order in which the gates are placed (banks are cut from it in order):
    move one gate at a time to a nearby position, keep a move that shrinks the block area."""
    devs, _ = devices(netlist)
    order = [k for k, _ in make_groups(devs)]
    if ORDER:   # continue from the committed order
        rank = {k: i for i, k in enumerate(ORDER)}
        order.sort(key=lambda k: rank.get(k, len(rank)))

    def area(od):
        try:
            info = layout(netlist, nbanks, od)[3]
        except ValueError:   # this order leaves a metal3 line without a column
            return float("inf")
        x1, y1, x2, y2 = info["bbox"]
        over = sum(max(0.0, info["wire_um"].get(n, 0.0) - lim) for n, lim in WIRE_MAX.items())
        return (x2 - x1) * (y2 - y1) + 1e4 * over

    best = area(order)
    for _ in range(passes):
        improved = False
        for i in range(len(order)):
            for j in range(max(0, i - reach), min(len(order), i + reach + 1)):
                if i == j:
                    continue
                od = list(order)
                od.insert(j, od.pop(i))
                a = area(od)
                if a < best - 1e-6:
                    best, order, improved = a, od, True
        if not improved:
            break
    return order, best


def write_tcl(o: Out, insts, labels, info, path: Path):
    x1, y1, x2, y2 = info["bbox"]
    L = []
    L.append("# control.tcl -- Magic (sky130A) drawing script for blocks/control/mag/control.mag.")
    L.append("# WRITTEN by `python -m plaquad.layout.control_layout` from the LVS netlist of")
    L.append("# blocks/control/xschem/control.sch; edit the writer (floor plan in its docstring), not this file.")
    L.append("# Regenerate the .mag: python -m plaquad.flow.layout_flow draw control --install")
    L.append(f"# {info['ndev']} logic transistors in {len(info['banks'])} banks "
             f"(groups, columns, tracks): {info['banks']}; cross-bank nets {info['cross']}")
    L.append(f"# size {x2 - x1:.3f} x {y2 - y1:.3f} um")
    L += ["drc off", "snap internal",
          "set here [file dirname [file normalize [info script]]]",
          "addpath $here",
          "cellname rename (UNNAMED) control",
          "proc r {l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $l }",
          "proc lab {n l x1 y1 x2 y2 p u d} { box ${x1}um ${y1}um ${x2}um ${y2}um; "
          "label $n FreeSans 0.08 0 0 0 c $l; port make $p; port use $u; port class $d }"]
    L.append("# replica column")
    for name, x, y, orient in insts:
        L.append(f"box {x:.3f}um {y:.3f}um {x:.3f}um {y:.3f}um")
        L.append(f"getcell qccm12t_rep{(' ' + orient) if orient else ''}")
        L.append(f"identify {name}")
    L.append("# paint")
    for (layer, a, b, c, d) in o.rects:
        L.append(f"r {layer} {a:.3f} {b:.3f} {c:.3f} {d:.3f}")
    L.append("# names of internal nets (for extraction and probing; not ports)")
    L.append("proc nl {n l x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; label $n FreeSans 0.08 0 0 0 c $l }")
    for (n, layer, a, b, c, d) in o.netlabels:
        L.append(f"nl {n} {layer} {a:.3f} {b:.3f} {c:.3f} {d:.3f}")
    L.append("# pins")
    use = {"VDD": ("power", "inout"), "VSS": ("ground", "inout"), "RBL": ("signal", "inout"),
           "PCHB": ("signal", "output"), "WLEN": ("signal", "output"), "SE": ("signal", "output"),
           "WEN_DRV": ("signal", "output"), "LHOLD": ("signal", "output")}
    for (n, layer, a, b, c, d) in labels:
        u, dr = use.get(n, ("signal", "input"))
        L.append(f"lab {n} {layer} {a:.3f} {b:.3f} {c:.3f} {d:.3f} {PINS.index(n) + 1} {u} {dr}")
    L.append(f"property FIXED_BBOX \"{round(x1 * 200)} {round(y1 * 200)} {round(x2 * 200)} {round(y2 * 200)}\"")
    L.append("select top cell")
    L.append(f"puts \"CONTROLSIZE {x2 - x1:.3f} {y2 - y1:.3f}\"")
    L.append("save control")
    L.append("# keep the committed file free of this machine's paths (the cell is found on the search path)")
    L.append("set fh [open control.mag r]; set txt [read $fh]; close $fh")
    L.append("regsub -all -line {^(use qccm12t_rep +\\S+) .*$} $txt {\\1} txt")
    L.append("set fh [open control.mag w]; puts -nonewline $fh $txt; close $fh")
    L.append("quit -noprompt")
    path.write_text("\n".join(L) + "\n")


def main(argv=None) -> int:
    from plaquad.flow.netlist import cell_netlist
    argv = argv if argv is not None else sys.argv[1:]
    net = cell_netlist("control", lvs=True)
    if "--optimise" in argv:
        order, a = optimise_order(net)
        print(f"ORDER = {order!r}  # area {a:.1f} um2")
        return 0
    nb = int(argv[0]) if argv else NBANKS
    o, insts, labels, info = layout(net, nb)
    write_tcl(o, insts, labels, info, MAGDIR / "control.tcl")
    x1, y1, x2, y2 = info["bbox"]
    print(f"wrote {MAGDIR / 'control.tcl'}: {info['ndev']} devices, banks {info['banks']}, "
          f"cross {len(info['cross'])}, banks top {info['ytop_banks']}, size {x2 - x1:.3f} x {y2 - y1:.3f} = {(x2 - x1) * (y2 - y1):.1f} um2")
    for i, gr in enumerate(info["groups"]):
        print(f"  bank {i}: {' '.join(gr)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
