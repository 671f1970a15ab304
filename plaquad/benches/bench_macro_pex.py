"""The macro benches of plaquad/benches/bench_macro.py (tb_pattern: corner words x 3 patterns and March
C-; tb_sleep_wake) run on the R+C-extracted whole-macro layout instead of the schematic.

Extracted netlist (`fixed_netlist`): `make pex BLOCK=plaquad` (Magic, flattened, extresist) gives
the devices on their R-network pieces (net.tN / net.nN) and the resistors; its capacitors are
NOT usable as written, measured on this macro (see reports/macro_pex.md):
  * every net's capacitance to VSS summed over its pieces equals the net's substrate cap PLUS
    all its coupling caps of the plain extraction (plaquad_flat.ext), and ext2spice writes the
    coupling caps again: the netlist holds 7.3 pF where the extraction has 4.05 pF (Magic
    extresist counting coupling twice; control_pex_bench.decoupled() found the same);
  * 29 pieces of the predecoder nets xdec.xpb.P1..P3 get NEGATIVE caps to VSS (down to -32 fF);
  * nets that extresist reduces coarsely (the odd word lines: 2 pieces, one 1.3 kohm resistor)
    lose their coupling caps altogether (WL5: 14.9 fF written, 27.1 fF extracted).
So the capacitors are rebuilt from the plain extraction of the same run (plaquad_flat.ext, the
file extresist started from): each net's substrate cap is spread over its pieces in proportion
to the (positive) piece caps extresist computed (its own geometric split), and every coupling
cap of the .ext is written between the two nets' root pieces (where ext2spice put them too).
Devices and resistors are kept exactly. Per-net totals then equal the extraction's.

Node names: the flattened layout names a net after one of its labels (the top's BL3 is
`xcp1.BLN1`, WL5 is `xdec.WL5`); `NameMap` finds, for each schematic node the bench names, the
extracted net through the schematic's own hierarchy (all names of one net), and the piece to
measure: the one a transistor to a supply drives (the WL driver's output, the precharge end of
a bitline), so a WL's delay along the array counts inside read_access and write_time.
Initial conditions are given to every piece of a net.

Figures go to build/results/macro_pex.csv as plaquad/tb_pattern@pex and plaquad/tb_sleep_wake@pex.
    python -m plaquad.benches.bench_macro_pex [--short] [--corners tt ss ff] [--jobs 2]
"""
from __future__ import annotations

import collections
import contextlib
import json
import math
import os
import re
import time
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_periphery as bp
from plaquad.flow import paths
from plaquad.flow import netlist
from plaquad.benches import wave
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
OUT = BUILD_ROOT / "plaquad" / "pex_bench"
SUPPLIES = ("vdd", "vss", "xhdr.vdda", "vret")
INTERNAL_SUPPLIES = ("vddp",)        # schematic names of supplies without a pin (blocks/pgate)
_MULT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def base(node: str) -> str:
    """The net a piece belongs to: xdec.WL6.t12 -> xdec.WL6."""
    return re.sub(r"\.[tn]\d+$", "", node)


def components(txt: str) -> dict:
    """node -> its net: the pieces of one net share a base name or hang together through the
    net's resistors (extresist also names pieces after other labels on the net, e.g. WL0 runs
    xdec.WL0.tN - xdec.xd0.WL - xarr.WL0 - xarr.x_r0_c0.WL). Keys as written (case kept)."""
    parent: dict = {}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(a, b):
        for n in (a, b):
            parent.setdefault(n, n)
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    for ln in txt.splitlines():
        if ln[:1] in ("X", "x"):
            for n in ln.split()[1:5]:
                union(n, base(n))
        elif ln[:1] in ("R", "r"):
            a, b = ln.split()[1:3]
            union(a, b)
            union(a, base(a))
            union(b, base(b))
    return {n: find(n) for n in parent}


# ---- the extracted netlist with its capacitors rebuilt -------------------------------------------
def ext_caps(ext: Path) -> tuple[dict, dict]:
    """plaquad_flat.ext (plain extraction, before extresist): substrate cap per net (F) and
    coupling caps per net pair (F). Cap units in .ext: attofarad."""
    txt = ext.read_text()
    sub = collections.Counter()
    coup = collections.Counter()
    for m in re.finditer(r'^node "([^"]+)" \S+ (\S+)', txt, re.M):
        sub[m.group(1).rstrip("#")] += float(m.group(2)) * 1e-18
    for m in re.finditer(r'^cap "([^"]+)" "([^"]+)" (\S+)', txt, re.M):
        a, b = sorted((m.group(1).rstrip("#"), m.group(2).rstrip("#")))
        coup[(a, b)] += float(m.group(3)) * 1e-18
    return sub, coup


def _cap_lines(txt: str):
    for m in re.finditer(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([-\d.eE+]+)([afpn]?)\s*$", txt, re.M):
        yield m.group(0), m.group(2), m.group(3), float(m.group(4)) * _MULT[m.group(5)]


def rebuild_caps(txt: str, sub: dict, coup: dict, ground: str = "VSS") -> tuple[str, dict]:
    """The netlist text with every capacitor replaced (see the module doc); returns the new text
    and a summary (totals before/after, negative caps removed, extraction C left unplaced)."""
    comp = components(txt)
    members = collections.defaultdict(set)
    for n, r in comp.items():
        members[r].add(n)
    # pieces of an extracted net = every real node of its component (base names that are not
    # themselves nodes are only grouping keys)
    real = set()
    for ln in txt.splitlines():
        if ln.startswith(("X", "R")):
            f = ln.split()
            real.update(f[1:5] if ln.startswith("X") else f[1:3])
    by_root = {r: {m for m in ms if m in real} for r, ms in members.items()}
    pieces = {n: by_root[comp[n]] for n in comp}      # shared sets, one per net
    gnd_piece = collections.defaultdict(float)
    old_total, neg = 0.0, []
    for line, a, b, v in _cap_lines(txt):
        old_total += v
        if v < 0:
            neg.append((a, b, v))
        if b == ground and base(a) != ground:
            gnd_piece[a] += v
        elif a == ground and base(b) != ground:
            gnd_piece[b] += v

    def root(net: str) -> str | None:
        ps = pieces.get(net)
        if not ps:
            return None
        if net in ps:
            return net
        own = [p for p in ps if base(p) == net] or list(ps)
        return sorted(own, key=lambda p: (len(p), p))[0]

    out, k, placed, lost = [], 0, 0.0, 0.0
    for net, c in sorted(sub.items()):
        if c <= 0 or net == ground:
            continue
        ps = sorted(p for p in pieces.get(net, ()) if base(p) == net)
        if not ps:
            lost += c
            continue
        w = [max(gnd_piece.get(p, 0.0), 0.0) for p in ps]
        if sum(w) <= 0:
            w = [1.0] * len(ps)
        for p, x in zip(ps, w):
            if x > 0:
                out.append(f"Cg{k} {p} {ground} {c * x / sum(w):.6e}")
                k += 1
        placed += c
    for (a, b), c in sorted(coup.items()):
        if c <= 1e-21:        # below 1 zF: numerical rest of Magic's cap bookkeeping (one of -4e-36 F here)
            continue
        ra, rb = root(a), root(b)
        if ra is None or rb is None or ra == rb:
            lost += c
            continue
        out.append(f"Cc{k} {ra} {rb} {c:.6e}")
        k += 1
        placed += c
    body = [ln for ln in txt.splitlines() if not re.match(r"^C", ln)]
    end = max(i for i, ln in enumerate(body) if re.match(r"\s*\.ends", ln, re.I))
    body[end:end] = ["* capacitors rebuilt from plaquad_flat.ext by plaquad/benches/bench_macro_pex.py"] + out
    summary = dict(c_written_F=old_total, c_extracted_F=sum(sub.values()) + sum(coup.values()),
                   c_placed_F=placed, c_unplaced_F=lost, negative_caps=len(neg),
                   most_negative_F=min((v for *_, v in neg), default=0.0), capacitors=len(out),
                   resistors=sum(1 for ln in body if ln.startswith("R")),
                   devices=sum(1 for ln in body if ln.startswith("X")))
    return "\n".join(body) + "\n", summary


def cap_problems(txt: str, sub: dict, coup: dict, ground: str = "VSS", rel: float = 0.02) -> list[str]:
    """What is wrong with a netlist's capacitors against the plain extraction: negative caps, and
    nets whose total capacitance (to ground + coupling, over all pieces) differs from the
    extraction's by more than `rel` (and 0.05 fF). Empty list = usable."""
    comp = components(txt)
    tot = collections.Counter()
    bad = []
    for line, a, b, v in _cap_lines(txt):
        if v < 0:
            bad.append(f"negative: {line.strip()}")
        for n in (a, b):
            if n != ground:
                tot[comp.get(n, base(n))] += v
    want = collections.Counter()
    for n, c in sub.items():
        want[comp.get(n, n)] += c
    for (a, b), c in coup.items():
        for n in (a, b):
            if n != ground:
                want[comp.get(n, n)] += c
    for r in sorted(set(want) | set(tot)):
        if r in comp and base(r) == ground or r == ground:
            continue
        if abs(tot[r] - want[r]) > max(rel * want[r], 0.05e-15):
            bad.append(f"total C of {r}: {tot[r] * 1e15:.3f} fF in the netlist, {want[r] * 1e15:.3f} fF extracted")
    return bad


PEX_DIR: Path | None = None     # another extraction of the macro (e.g. of a snapshot of its blocks); None: make pex


def fixed_netlist(pex_dir: Path | None = None, out: Path | None = None) -> tuple[Path, dict]:
    """The extracted macro netlist to simulate: `make pex`'s own when its capacitors pass
    cap_problems() against the plain extraction (layout_flow.pex counts each capacitance once
    since bb4187e), else the one with its capacitors rebuilt (rebuild_caps: Magic's own recipe)."""
    pex_dir = pex_dir or PEX_DIR or lf.pex_netlist("plaquad").parent
    out = out or OUT / "plaquad_pex_fixed.spice"
    src = pex_dir / "plaquad_pex.spice"
    ext = pex_dir / "plaquad_flat.ext"
    if not ext.exists():
        raise FileNotFoundError(f"{ext}: the plain extraction of the PEX run is needed")
    sub, coup = ext_caps(ext)
    raw = src.read_text()
    problems = cap_problems(raw, sub, coup)
    if problems:
        txt, summ = rebuild_caps(raw, sub, coup)
    else:
        txt = raw
        caps = list(_cap_lines(raw))
        summ = dict(c_written_F=sum(v for *_, v in caps), c_extracted_F=sum(sub.values()) + sum(coup.values()),
                    c_placed_F=sum(v for *_, v in caps), c_unplaced_F=0.0, negative_caps=0, most_negative_F=0.0,
                    capacitors=len(caps), resistors=sum(1 for ln in raw.splitlines() if ln.startswith("R")),
                    devices=sum(1 for ln in raw.splitlines() if ln.startswith("X") and "sky130_fd_pr__" in ln))
    summ.update(rebuilt=bool(problems), problems_found=len(problems), pex_dir=paths.rel(pex_dir))
    out.parent.mkdir(parents=True, exist_ok=True)
    if not out.exists() or out.read_text() != txt:
        out.write_text(txt)
    (out.parent / "fixed_summary.json").write_text(json.dumps(summ, indent=1))
    return out, summ


# ---- schematic names -> extracted pieces ----------------------------------------------------------
class NameMap:
    """Every schematic node name (lower case, relative to the macro, e.g. `wl5`,
    `xarr.x_r0_c0.i1`, `xctl.act`) -> the extracted net and its pieces."""

    def __init__(self, pex: Path, sch: Path):
        txt = pex.read_text().lower()
        comp = components(txt)
        self.net_of = comp                              # every node / base name -> its net
        real = set()
        for ln in txt.splitlines():
            if ln.startswith(("x", "r")):
                f = ln.split()
                real.update(f[1:5] if ln.startswith("x") else f[1:3])
        self.pieces = collections.defaultdict(set)      # net -> its nodes
        for n, r in comp.items():
            if n in real:
                self.pieces[r].add(n)
        self.parent = {}
        subs = {n: t for n, t in netlist.subckts(sch.read_text())}
        self._flatten(subs, "plaquad", "")
        # supplies: the pins' nets and the internal ones, found through the schematic (the gated
        # periphery supply VDDP carries no label of its own: the layout names it after a block's
        # VDD port, e.g. xsa0.VDD)
        sup = {comp[s] for s in SUPPLIES if s in comp} | {n for n in (self.net(s) for s in INTERNAL_SUPPLIES) if n}
        self.drive = collections.defaultdict(list)
        self.devs = []
        for ln in txt.splitlines():
            if ln.startswith("x") and "sky130_fd_pr__" in ln:
                f = ln.split()
                d, g, s = f[1], f[2], f[3]
                self.devs.append((f[5], comp[d], comp[g], comp[s]))
                for x, y in ((d, s), (s, d)):    # a piece a transistor connects to a supply
                    if comp[y] in sup and comp[x] not in sup and comp[g] != comp[x]:
                        self.drive[comp[x]].append((0 if "pfet" in ln else 1, x))

    def _find(self, x):
        while self.parent.get(x, x) != x:
            x = self.parent[x]
        return x

    def _union(self, a, b):
        ra, rb = self._find(a), self._find(b)
        if ra != rb:
            self.parent[ra] = rb

    def _flatten(self, subs, name, prefix):
        lines = netlist.subckts  # noqa: F841 (keeps the import visible)
        body = subs[name].replace("\n+", " ").splitlines()
        pins = body[0].split()[2:]
        for p in pins:
            self.parent.setdefault(prefix + p.lower(), prefix + p.lower())
        for ln in body[1:]:
            f = ln.split()
            if not f or not f[0].lower().startswith("x"):
                continue
            f = [x for x in f if "=" not in x]
            cell = f[-1].lower()
            if cell not in subs:
                continue
            inst = prefix + f[0].lower() + "."
            sub_pins = subs[cell].replace("\n+", " ").splitlines()[0].split()[2:]
            self._flatten(subs, cell, inst)
            for sp, net in zip(sub_pins, f[1:-1]):
                a, b = inst + sp.lower(), prefix + net.lower()
                self.parent.setdefault(a, a)
                self.parent.setdefault(b, b)
                self._union(a, b)

    def net(self, name: str) -> str | None:
        """The extracted net (lower case) of a schematic node name."""
        name = name.lower()
        if name in self.net_of:
            return self.net_of[name]
        m = re.fullmatch(r"(xol\d+)\.(q|qb)", name)
        if m:
            return self._latch_node(*m.groups())
        r = self._find(name) if name in self.parent else None
        if r is None:
            return None
        if not hasattr(self, "_cls"):
            self._cls = collections.defaultdict(list)
            for k in self.parent:
                self._cls[self._find(k)].append(k)
        hits = sorted({self.net_of[m] for m in self._cls[r] if m in self.net_of})
        if len(hits) > 1:
            raise RuntimeError(f"{name}: one schematic net, {len(hits)} extracted nets {hits}")
        return hits[0] if hits else None

    def _latch_node(self, inst: str, q: str) -> str | None:
        """The output latch's Q / QB carry no label in the layout: Q is the drain of the nfet
        gated by R with its source on VSS (XMN_NR_0 of pq_outlat), QB the one gated by S."""
        g = self.net(f"{inst}.{'r' if q == 'q' else 's'}")
        vss = self.net_of["vss"]
        hit = {d if s == vss else s for dev, d, gg, s in self.devs
               if "nfet" in dev and gg == g and vss in (d, s)}
        return hit.pop() if len(hit) == 1 else None

    def probe(self, name: str) -> str | None:
        """The piece to measure a schematic node at (see the module doc)."""
        n = self.net(name)
        if n is None:
            return None if name.lower() not in self.all_pieces() else name.lower()
        if self.drive.get(n):
            return sorted(self.drive[n])[0][1]
        ps = self.pieces[n]
        return sorted(ps, key=lambda p: (p != n, len(p), p))[0]

    def all_pieces(self):
        return self.net_of.keys()


def rewrite_deck(deck: Path, nm: NameMap) -> dict:
    """A bench_macro deck (schematic node names) -> the same deck on the extracted netlist:
    initial conditions on every piece of a net, saved vectors at the probe pieces. Returns the
    vector map (schematic name -> saved name) also written beside the deck."""
    lines = deck.read_text().splitlines()
    ics: dict[str, str] = {}       # pieces (net.tN / net.nN: the seed operating point's own nodes)
    whole: dict[str, str] = {}     # whole nets (schematic names, roots): applied to every piece, last
    dropped = []
    out, vmap = [], {}
    for ln in lines:
        if ln.startswith(".ic "):
            for name, val in re.findall(r"v\(([^)]+)\)=(\S+)", ln):
                nl = name.lower()
                rel = nl[5:] if nl.startswith("xdut.") else None
                if rel is None:
                    ics[nl] = val
                    continue
                n = nm.net(rel)
                if n is not None and (base(rel) == rel or rel not in nm.all_pieces()):
                    for p in sorted(nm.pieces[n]):
                        whole["xdut." + p] = val
                elif rel in nm.all_pieces():
                    ics[nl] = val
                else:
                    dropped.append(nl)
            continue
        if ln.startswith("save "):
            vs = []
            for v in ln.split()[1:]:
                m = re.fullmatch(r"v\(xdut\.([^)]+)\)", v, re.I)
                if m:
                    p = nm.probe(m.group(1))
                    if p is None:
                        raise KeyError(f"{m.group(1)}: no extracted node for this schematic node")
                    vmap[v.lower()] = f"v(xdut.{p})"
                    vs.append(f"v(xdut.{p})")
                else:
                    vs.append(v)
            ln = "save " + " ".join(dict.fromkeys(vs))
        out.append(ln)
    k = next(i for i, ln in enumerate(out) if ln.startswith(".control"))
    ics.update(whole)
    out[k:k] = wave.ic_lines([f"v({n})={v}" for n, v in ics.items()])
    deck.write_text("\n".join(out) + "\n")
    (deck.parent / "vmap.json").write_text(json.dumps(dict(vmap=vmap, ic_dropped=dropped), indent=0))
    return vmap


def require_ics_mapped(deck: Path) -> None:
    """A rewritten deck whose `.ic` names nodes the extracted netlist does not have (vmap.json
    `ic_dropped`) would start from another state than the schematic bench's: refused, as
    bench_sleep and views_char refuse it."""
    vm = deck.parent / "vmap.json"
    if not vm.exists():
        raise RuntimeError(f"{deck}: no vmap.json beside the rewritten deck")
    dropped = json.loads(vm.read_text()).get("ic_dropped")
    if dropped is None:
        raise RuntimeError(f"{vm}: no ic_dropped entry")
    if dropped:
        raise RuntimeError(f"initial state not set on the extracted macro for {len(dropped)} node(s) "
                           f"{dropped[:8]} ({deck})")


class PexWave(wave.Wave):
    """A raw file of a rewritten deck, read under the schematic names (vmap.json beside it)."""

    def __init__(self, raw: Path):
        super().__init__(raw)
        vm = json.loads((Path(raw).parent / "vmap.json").read_text())["vmap"]
        for s, p in vm.items():
            if p.lower() in self.names:
                self.names[s] = self.names[p.lower()]


@contextlib.contextmanager
def on_extracted(lib: Path, nm: NameMap, out: Path = OUT, t_cyc: float | None = None):
    """bench_macro's job builders and measurements, pointed at the extracted netlist: its decks
    in `out`, rewritten, read back through PexWave; t_cyc: another clock period than the
    schematic bench's (diagnostic runs only). Module globals restored on exit."""
    saved = dict(BUILD=bm.BUILD, GOOD_LIB=bm.GOOD_LIB, deck=bm.deck, Wave=bm.Wave, PERIOD_OVERRIDE=bm.PERIOD_OVERRIDE)
    orig = bm.deck

    def deck(*a, **k):
        p = orig(*a, **k)
        rewrite_deck(p, nm)
        require_ics_mapped(p)
        return p
    bm.BUILD, bm.GOOD_LIB, bm.deck, bm.Wave = out, lib, deck, PexWave
    if t_cyc:
        bm.PERIOD_OVERRIDE = t_cyc
    try:
        yield
    finally:
        for k, v in saved.items():
            setattr(bm, k, v)


# ---- runs -----------------------------------------------------------------------------------------
def peak_mb(deck: Path) -> float:
    """Peak resident memory of the ngspice run of a deck (from its own log's rusage, if any)."""
    log = deck.parent / (deck.stem + ".log")
    m = re.search(r"Maximum resident set size.*?(\d+)", log.read_text()) if log.exists() else None
    return int(m.group(1)) / 1024 if m else math.nan


def _timed(d: Path) -> tuple[float, float]:
    """Run one deck under /usr/bin/time (ngspice.launch: one thread, hang guard): (wall s, peak MB)."""
    t = time.time()
    (d.parent / "sim_s.txt").unlink(missing_ok=True)     # a failed run leaves no stamp REUSE could take
    r = ngspice.launch(d, wrap=["/usr/bin/time", "-f", "TIME %e %M"])
    ngspice.check(d, r, expect=("done",))      # SimFailed: exit status, count limit hit, no `done`
    ngspice.require_complete(d)                # the raw file reaches the transient's stop time
    m = re.search(r"TIME (\S+) (\d+)", r.stderr)
    return time.time() - t, (int(m.group(2)) / 1024 if m else math.nan)


def _run_jobs(todo, jobs):
    from concurrent.futures import ThreadPoolExecutor

    def one(j):
        d, fn = j
        stamp = d.parent / "sim_s.txt"
        if REUSE and stamp.exists() and stamp.read_text().split()[2] == bm._digest(d):
            dt, mb = (float(x) for x in stamp.read_text().split()[:2])
        else:
            dt, mb = _timed(d)
            stamp.write_text(f"{dt:.1f} {mb:.0f} {bm._digest(d)}\n")
        r = fn()
        r["sim_s"], r["peak_mb"], r["deck"] = dt, mb, paths.rel(d)
        return r
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map(one, todo))


REUSE = False
SHORT_OPS = [dict(op="w", row=15, a4=1, data=0x55), dict(op="r", row=15, a4=1)]


def short_job(corner: str, lib: Path):
    """CI: one corner word (row 15, A4 1: the far corner from the row decoder and the column
    periphery's near... the last word line and the odd mux column) written with every bit
    flipping, then read back."""
    ops = SHORT_OPS
    mem0 = bm.initial_memory(ops)
    d = bm.deck(corner, lib, bm.BUILD / f"tb_pattern_short_{corner}" / "tb_pattern.sp", ops, mem0,
                save_cells=[bm.cell_of(15, 1, b) for b in range(bm.NB)], dout0=[1] * bm.NB)

    def fn():
        r = bm.measure(d.parent / "tb_pattern.raw", corner, ops, mem0)
        r.update(pattern="w 0x55 / r", kind="corner_words")
        return r
    return d, fn


def run(short: bool = False, jobs: int = 2, corners=bm.CORNERS, write: bool = True,
        t_cyc: float | None = None, march: bool | None = None, short_sleep: bool = False,
        patterns=bm.PATTERNS) -> dict:
    """march: None = the full form runs it (the campaign's sign-off: issue 10 asks for March C- on
    rows 0, 1, 14, 15 of the extracted macro; ~1-1.5 h a corner, started first), the short form
    never. short (CI): SHORT_OPS at each corner given. Full: corner words x 3 patterns, March C- on
    rows 0, 1, 14, 15, tb_sleep_wake, at every corner. t_cyc: a longer clock period than the
    schematic bench's 6 ns (diagnostic: its figures go to build/plaquad/pex_bench_tcyc<ns>/ and
    never to build/results, whose rows are the bench as specified)."""
    t0 = time.time()
    march = (not short) if march is None else march
    out_dir = OUT if not t_cyc else OUT.with_name(f"{OUT.name}_tcyc{t_cyc * 1e9:g}")
    lib, summ = fixed_netlist(out=out_dir / "plaquad_pex_fixed.spice")
    nm = NameMap(lib, bm.library())
    write = write and not t_cyc
    with on_extracted(lib, nm, out_dir, t_cyc):
        tseed = time.time()
        from concurrent.futures import ThreadPoolExecutor
        with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
            list(ex.map(bm.seed_op, corners))
        tseed = time.time() - tseed
        if short:
            todo = [short_job(c, lib) for c in corners]
        else:
            todo = [bm.march_job(c, lib, bm.MARCH_ROWS) for c in corners] if march else []
            todo += [bm.sleep_job(c, lib, bm.SHORT_HOLD, bm.SHORT_POST) if short_sleep else bm.sleep_job(c, lib)
                     for c in corners]
            todo += [bm.pattern_job(c, p, lib, tag="pex") for c in corners for p in patterns]
        res = _run_jobs(todo, jobs)
    sw = [r for r in res if "wake" in r]
    pat = [r for r in res if r.get("kind") == "corner_words"]
    mar = [r for r in res if r.get("kind") == "march"]
    rows = bm.pattern_rows([r["pre"] for r in sw] + pat + mar, bench="plaquad/tb_pattern@pex")
    rows += [(i, c, v, "plaquad/tb_sleep_wake@pex") for i, c, v, _ in bm.wake_rows(sw)]
    out = dict(short=short, rows=rows, patterns=pat, march=mar, sleep=sw, netlist=summ, seed_s=tseed,
               wall=time.time() - t0, jobs=jobs, t_cyc=t_cyc, load=os.getloadavg()[:2])
    out_dir.mkdir(parents=True, exist_ok=True)
    tag = "" if tuple(corners) == tuple(bm.CORNERS) else "_" + "_".join(corners)
    (out_dir / (f"result_{'short' if short else 'full'}{tag}.json")).write_text(
        json.dumps(_jsonable(out), indent=1, default=str))
    if write and not short:
        inp = report_input(out)         # saved first: `report` rewrites macro_pex.md from it
        ri.save(REPORT_INPUT, "bench_macro_pex", inp, "python -m plaquad.benches.bench_macro_pex")
        write_reports(inp)
    if write:
        ngspice.write_results(BUILD_ROOT / "results" / ("macro_pex_short.csv" if short else "macro_pex.csv"),
                              rows)
    return out


def _jsonable(x):
    if isinstance(x, dict):
        return {str(k): _jsonable(v) for k, v in x.items() if k not in ("cycles",)}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if isinstance(x, float) and math.isnan(x):
        return None
    return x


REPORT_INPUT = "plaquad/pex_report"


def report_input(out: dict) -> dict:
    """run()'s result as report() reads it: the runs compacted (macro_report.compact), the
    schematic bench's rows it compares against ((id, corner) -> value) taken now."""
    from plaquad.benches import macro_report
    inp = dict(out)
    for k in ("patterns", "march", "sleep"):
        inp[k] = [macro_report.compact(r) for r in out[k]]
    inp["sch_rows"] = _sch_rows()
    return inp


def write_reports(inp: dict, out: Path = ROOT / "reports") -> list[Path]:
    """reports/macro_pex.md from the saved results (report_input.json)."""
    out.mkdir(parents=True, exist_ok=True)
    report([inp], path=out / "macro_pex.md")
    return [out / "macro_pex.md"]


def _sch_rows() -> dict:
    """(id, corner) -> value of the schematic macro bench: this machine's run (build/results/
    macro.csv) if there is one, else the committed summary's (reports/results.csv, benches
    plaquad/tb_pattern and plaquad/tb_sleep_wake), so the comparison survives a fresh build/."""
    import csv
    p = BUILD_ROOT / "results" / "macro.csv"
    if p.exists():
        rows = list(csv.DictReader(open(p)))
    else:
        q = ROOT / "reports" / "results.csv"
        rows = [r for r in csv.DictReader(open(q)) if r["bench"] in ("plaquad/tb_pattern", "plaquad/tb_sleep_wake")] \
            if q.exists() else []
    return {(r["id"], r["corner"]): (float(r["value"]) if r["value"] else math.nan) for r in rows}


def _f(x, nd=3):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x:.{nd}f}"


def report(results: list[dict], path: Path | None = None, notes: list[str] | None = None) -> str:
    """reports/macro_pex.md: the extracted netlist treatment, schematic vs extracted per corner
    (the rows at the bench's own 6 ns cycle; runs at other cycles shown as diagnostics), every
    wrong read, run times and memory."""
    sch = results[0]["sch_rows"] if results and "sch_rows" in results[0] else _sch_rows()
    L = ["# Extracted whole macro: re-simulation (schematic vs extracted)", "",
         "Generated by `plaquad/benches/bench_macro_pex.py` (`python -m plaquad.benches.bench_macro_pex`). "
         "Benches, stimulus and measurements are plaquad/benches/bench_macro.py's; only the "
         "DUT netlist differs: the R+C extraction of blocks/plaquad/mag/plaquad.mag (no bench wire load: the "
         "layout's own wiring replaces it).", ""]
    L += notes or []
    n = results[0]["netlist"] if results else {}
    if n and n.get("rebuilt", True):
        L += ["## Extracted netlist", "",
              f"`make pex BLOCK=plaquad` (Magic, flattened, extresist): {n['devices']} devices, {n['resistors']} "
              f"resistors kept as extracted. Its {n['negative_caps']} negative capacitors (down to "
              f"{n['most_negative_F'] * 1e15:.1f} fF, all on the predecoder nets xdec.xpb.P1..P3) and its total of "
              f"{n['c_written_F'] * 1e12:.2f} pF (the plain extraction has {n['c_extracted_F'] * 1e12:.2f} pF: extresist "
              "moves each net's coupling capacitance onto its resistor nodes as capacitance to VSS and ext2spice still "
              "writes the coupling capacitors, Magic issue #550) were replaced: every net's substrate capacitance "
              "from plaquad_flat.ext spread over its resistor-network pieces in proportion to extresist's own "
              "positive piece capacitances, every coupling capacitor of plaquad_flat.ext between the two nets' root "
              f"pieces. {n['capacitors']} capacitors, total {n['c_placed_F'] * 1e12:.2f} pF "
              f"(unplaced {n['c_unplaced_F'] * 1e15:.2f} fF). Full R kept (no C-only reduction): the R networks are "
              "sound (no negative or zero R); only the capacitors were wrong. Nets extresist reduced coarsely keep "
              "its reduction (odd word lines: 2 pieces with one ~1.3 kohm resistor; even ones ~110 pieces).", ""]
    if n and not n.get("rebuilt", True):
        L += ["## Extracted netlist", "",
              f"`{n['pex_dir']}/plaquad_pex.spice` (layout_flow.pex: Magic, flattened, extresist, each capacitance "
              f"counted once): {n['devices']} devices, {n['resistors']} resistors, {n['capacitors']} capacitors, "
              f"{n['c_written_F'] * 1e12:.3f} pF (plain extraction {n['c_extracted_F'] * 1e12:.3f} pF); no negative "
              "capacitor; every net's total equals the plain extraction's (bench_macro_pex.cap_problems), so it is "
              "simulated as written, full R + C.", ""]
    for res in results:
        tc = res.get("t_cyc")
        per = ", ".join(f"{c} {bm.period(c) * 1e9:g} ns" for c in bm.CORNERS)
        form = res.get("label") or ("short form (CI: one corner word, write 0x55 + read)" if res["short"] else "full form")
        L += [f"## {form}; clock period " + (f"{tc * 1e9:g} ns at every corner (diagnostic: not the bench's "
              f"periods {per}; not written to build/results)" if tc else f"per corner: {per} (spec/corners.csv)"), ""]
        L += ["| row | corner | schematic | extracted | difference | limit | extracted status |", "|---|---|---|---|---|---|---|"]
        from plaquad.benches.bench_periphery import limit, spec_limits
        sp = spec_limits()
        for rid, c, v, bench in res["rows"]:
            s = sch.get((rid, c), math.nan)
            lim = limit(rid, c) if rid in sp else math.nan
            v = math.nan if v is None else v
            ok = (not math.isnan(v)) and ((v <= lim) if sp.get(rid, {}).get("sense") == "max" else (v >= lim))
            diff = f"{v - s:+.3f} ({(v - s) / s * 100:+.0f} %)" if not (math.isnan(v) or math.isnan(s) or s == 0) else "-"
            L.append(f"| {rid} | {c} | {_f(s)} | {_f(v)} | {diff} | {_f(lim, 3) if math.isnan(lim) else f'{lim:g}'} | {'PASS' if ok else 'FAIL'} |")
        L += ["", "| run | corner | result | read access ps | write ps | min swing mV | sim s | peak MB |",
              "|---|---|---|---|---|---|---|---|"]
        runs = [(r.get("pattern", ""), r) for r in res["patterns"] + res["march"]]
        runs += [("tb_sleep_wake", r["run"] | {"sim_s": r.get("sim_s"), "peak_mb": r.get("peak_mb")}) for r in res["sleep"]]
        for name, r in runs:
            L.append(f"| {name} | {r['corner']} | {'PASS' if r['ok'] else 'FAIL'} | "
                     f"{_f((r['read_access'] or math.nan) * 1e12, 0)} | {_f((r['write_time'] or math.nan) * 1e12, 0)} | "
                     f"{_f((r['bl_swing'] or math.nan) * 1e3, 0)} | {_f(r.get('sim_s'), 0)} | {_f(r.get('peak_mb'), 0)} |")
        errs = [(name, r["corner"], e) for name, r in runs for e in r["errors"]]
        if errs:
            L += ["", "Wrong reads / failed operations:", ""] + [f"- {n} {c}: {e}" for n, c, e in errs]
        ld = res.get("load")
        runs_all = res["patterns"] + res["march"] + res["sleep"]
        sim = sum(r.get("sim_s") or 0 for r in runs_all)
        reused = res["wall"] < 0.5 * max((r.get("sim_s") or 0) for r in runs_all) if runs_all else False
        if reused:        # REUSE: the figures were re-measured from the raw files of an earlier run
            L += ["", f"Re-measured from the raw files of the run that simulated them (REUSE: decks unchanged); "
                      f"ngspice time of those runs {sim / 60:.0f} min in all, the longest {max(r.get('sim_s') or 0 for r in runs_all) / 60:.0f} min.", ""]
        L += ["", f"Wall time {res['wall']:.0f} s ({res['jobs']} job(s) at a time, "
              + (f"machine load {ld[0]:.1f} / {ld[1]:.1f} (1 / 5 min) at the end on {os.cpu_count()} cores; "
                 if ld else "machine load not recorded; ")
              + f"seed operating points {res['seed_s']:.0f} s).", ""]
    txt = "\n".join(L) + "\n"
    path = path or ROOT / "reports" / "macro_pex.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan(txt))
    return txt


# after every definition: the CLI calls report(), defined below run() (it failed with a NameError here)
if __name__ == "__main__":
    import argparse
    import sys
    if sys.argv[1:2] == ["report"]:
        sys.exit(ri.cli(sys.argv[2:], REPORT_INPUT, "bench_macro_pex", write_reports))
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", nargs="+", default=list(bm.CORNERS))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--tcyc-ns", type=float, default=None, help="diagnostic: another clock period")
    ap.add_argument("--no-march", action="store_true", help="diagnostic: leave out March C- (rows 0 1 14 15, ~1 h a corner)")
    ap.add_argument("--short-sleep", action="store_true", help="tb_sleep_wake with the CI hold (60 ns, 2 reads)")
    ap.add_argument("--pex-dir", help="use this extraction (plaquad_pex.spice + plaquad_flat.ext) instead of make pex")
    ap.add_argument("--patterns", nargs="*", default=list(bm.PATTERNS),
                    help="tb_pattern data patterns (tb_sleep_wake's first 8 cycles are the checkerboard)")
    ap.add_argument("--out", help="output folder instead of build/plaquad/pex_bench[_tcyc<ns>]")
    a = ap.parse_args()
    REUSE = a.reuse
    if a.pex_dir:
        PEX_DIR = Path(a.pex_dir).resolve()
    if a.out:
        OUT = Path(a.out).resolve()
    r = run(a.short, a.jobs, tuple(a.corners), t_cyc=a.tcyc_ns * 1e-9 if a.tcyc_ns else None,
            march=False if a.no_march else None, short_sleep=a.short_sleep, patterns=tuple(a.patterns))
    for row in r["rows"]:
        print(*row)
    print(f"wall {r['wall']:.0f} s")


# ---- report ---------------------------------------------------------------------------------------
