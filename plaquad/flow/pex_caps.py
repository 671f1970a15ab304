"""Capacitances of an R+C extraction counted once: Magic's .ext/.res.ext pair rewritten so that
ext2spice writes each capacitance of the plain extraction exactly once.

Why (Magic 8.3.629, issue #550 of RTimothyEdwards/magic, measured here on a two-wire layout,
tests/test_02_pex_honest.py): `extresist` reads every coupling capacitor of the .ext into BOTH
nets' totals (ResOpt_Signal) and ignores the net's own substrate capacitance; it spreads that
coupling total over the net's resistor-network nodes (the `rnode` caps of the .res.ext).  ext2spice
then writes, for a net whose root keeps its name, substrate cap + the rnode caps (= its coupling
total) to ground AND the coupling capacitors again: coupling counted twice.  For a net extresist
renames completely (`killnode`), the substrate cap is lost and its coupling capacitors are not
written (they only survive as the grounded rnode caps).  On some nets the rnode split goes
negative (rowdec predecoder P1..P3: down to -32 fF).

The rewrite (copies in <out>/rc/, the originals stay for other readers):
  * the .ext node cap of every net extresist split is set to 0 and the net's substrate cap S is put
    on its rnodes instead, split in proportion to extresist's own (geometric) rnode split when that
    is all >= 0, else in proportion to the halves of the resistors touching each rnode (a pi
    model of each segment), else evenly;
  * a killed net keeps its name on its heaviest rnode (killnode dropped, that rnode renamed to the
    .ext name in rnode/resist/device records) so that ext2spice still writes its coupling caps;
  * negative coupling caps of the .ext (shielding corrections, a few aF) are dropped and reported.
Per net, ground C then sums to the .ext substrate cap and each coupling cap appears once: the
totals of the C-only extraction (checked by `totals`)."""
from __future__ import annotations

import collections
import re
from pathlib import Path

_PIECE = re.compile(r"\.[tn]\d+$")
_MULT = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
# a SPICE capacitance as Magic's ext2spice writes it (0.0565f), with an optional F and exponent
_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnu]?)F?", re.I)


def _q(s: str) -> str:
    return s.strip('"')


def rewrite(ext: Path, res: Path, dst: Path) -> dict:
    """Write dst/<ext.name> and dst/<res.name>, the corrected pair; returns a summary."""
    dst.mkdir(parents=True, exist_ok=True)
    ext_lines = ext.read_text().splitlines()
    res_lines = res.read_text().splitlines()
    # .ext names: node name -> substrate cap (aF); equiv aliases -> node name
    sub, alias = {}, {}
    for ln in ext_lines:
        f = ln.split()
        if f[:1] == ["node"]:
            sub[_q(f[1])] = float(f[3])
            alias[_q(f[1])] = _q(f[1])
    for ln in ext_lines:
        f = ln.split()
        if f[:1] == ["substrate"]:
            alias.setdefault(_q(f[1]), _q(f[1]))
    for ln in ext_lines:
        f = ln.split()
        if f[:1] == ["equiv"]:
            a, b = _q(f[1]), _q(f[2])
            if a in alias and b not in alias:
                alias[b] = alias[a]
            elif b in alias and a not in alias:
                alias[a] = alias[b]
    killed = {_q(ln.split()[1]) for ln in res_lines if ln.startswith("killnode")}

    def net_of(rn: str) -> str | None:
        base = _PIECE.sub("", rn)
        for cand in (rn, base, base + "#"):
            if cand in alias:
                return alias[cand]
        return None

    rcap, rnet, order = {}, {}, []
    for ln in res_lines:
        f = ln.split()
        if f[:1] == ["rnode"]:
            rn = _q(f[1])
            rcap[rn] = float(f[3])
            rnet[rn] = net_of(rn)
            order.append(rn)
    unmapped = sorted(rn for rn in order if rnet[rn] is None)
    rhalf = collections.Counter()
    for ln in res_lines:
        f = ln.split()
        if f[:1] == ["resist"]:
            rhalf[_q(f[1])] += float(f[3]) / 2
            rhalf[_q(f[2])] += float(f[3]) / 2
    pieces = collections.defaultdict(list)
    for rn in order:
        if rnet[rn] is not None:
            pieces[rnet[rn]].append(rn)

    newcap, rename, how = {}, {}, collections.Counter()
    for net, rns in pieces.items():
        s = sub.get(net, 0.0)
        mag = [rcap[r] for r in rns]
        if all(c >= 0 for c in mag) and sum(mag) > 0:
            w, how["extresist split"] = mag, how["extresist split"] + 1
        elif sum(rhalf[r] for r in rns) > 0:
            w, how["resistor halves"] = [rhalf[r] for r in rns], how["resistor halves"] + 1
        else:
            w, how["even"] = [1.0] * len(rns), how["even"] + 1
        tot = sum(w)
        for r, x in zip(rns, w):
            newcap[r] = s * x / tot
        # a killed net: its heaviest piece takes the .ext name back (coupling caps attach there)
        kname = next((k for k in killed if alias.get(k) == net), None)
        if kname is not None and net not in rns:
            rename[max(rns, key=lambda r: newcap[r])] = net

    def ren(tok: str) -> str:
        n = _q(tok)
        return f'"{rename[n]}"' if n in rename else tok

    out_res = []
    for ln in res_lines:
        f = ln.split()
        if f[:1] == ["killnode"] and alias.get(_q(f[1])) in rename.values():
            continue
        if f[:1] == ["rnode"] and _q(f[1]) in newcap:
            f[3] = f"{newcap[_q(f[1])]:.6g}"
            f[1] = ren(f[1])
            ln = " ".join(f)
        elif f[:1] in (["resist"], ["device"]):
            ln = re.sub(r'"[^"]*"', lambda m: ren(m.group(0)), ln)
        out_res.append(ln)
    out_ext, dropped = [], []
    for ln in ext_lines:
        f = ln.split()
        if f[:1] == ["node"] and _q(f[1]) in pieces:
            f[3] = "0"
            ln = " ".join(f)
        elif f[:1] == ["cap"] and float(f[3]) < 0:
            dropped.append((_q(f[1]), _q(f[2]), float(f[3])))
            continue
        out_ext.append(ln)
    (dst / ext.name).write_text("\n".join(out_ext) + "\n")
    (dst / res.name).write_text("\n".join(out_res) + "\n")
    return {"nets_split": len(pieces), "weights": dict(how), "renamed_killed": len(rename),
            "unmapped_rnodes": unmapped, "negative_coupling_dropped_aF": [round(d[2], 3) for d in dropped]}


# ------------------------------------------------------------------ checks on written netlists
def cards(spice: str, letter: str) -> list[str]:
    """The element cards of one kind (R, C, ...) of a netlist, continuation lines joined."""
    txt = re.sub(r"\n\+", " ", spice)
    return [ln for ln in txt.splitlines() if ln[:1].upper() == letter]


def cap_card(card: str) -> tuple[str, str, float] | None:
    """(a, b, fF) of one capacitor card, None when its value does not parse."""
    f = card.split()
    if len(f) < 4:
        return None
    m = _VALUE.fullmatch(f[3])
    return (f[1], f[2], float(m.group(1)) * _MULT[m.group(2).lower()]) if m else None


def caps(spice: str) -> list[tuple[str, str, float]]:
    """(a, b, fF) of every capacitor card whose value parses (check() fails the others)."""
    return [c for c in map(cap_card, cards(spice, "C")) if c is not None]


def unparsable_caps(spice: str) -> list[str]:
    return [c for c in cards(spice, "C") if cap_card(c) is None]


def net_of_piece(node: str) -> str:
    return _PIECE.sub("", node).rstrip("#")


def totals(spice: str, ground: set[str]) -> dict:
    """Per net (pieces merged): ground C and coupling C (fF); plus the grand total."""
    g, c = collections.Counter(), collections.Counter()
    for a, b, v in caps(spice):
        na, nb = net_of_piece(a), net_of_piece(b)
        if na == nb:
            continue
        if nb in ground or b in ground:
            g[na] += v
        elif na in ground or a in ground:
            g[nb] += v
        else:
            c[na] += v
            c[nb] += v
    return {"ground": dict(g), "coupling": dict(c), "total_fF": sum(v for _, _, v in caps(spice))}


def negatives(spice: str) -> list[tuple[str, str, float]]:
    return [x for x in caps(spice) if x[2] < 0]


def compare(rc: str, c_only: str, ground: set[str], min_fF: float = 0.05) -> dict:
    """Largest relative difference of a net's total C (ground + coupling) between the R+C and the
    C-only netlist, over nets of at least min_fF; and the grand totals."""
    tr, tc = totals(rc, ground), totals(c_only, ground)
    worst, where = 0.0, None
    nets = set(tc["ground"]) | set(tc["coupling"])
    for n in nets - ground:
        ref = tc["ground"].get(n, 0) + tc["coupling"].get(n, 0)
        got = tr["ground"].get(n, 0) + tr["coupling"].get(n, 0)
        if ref >= min_fF and abs(got / ref - 1) > worst:
            worst, where = abs(got / ref - 1), n
    return {"total_rc_fF": round(tr["total_fF"], 3), "total_c_fF": round(tc["total_fF"], 3),
            "total_ratio": round(tr["total_fF"] / tc["total_fF"], 4) if tc["total_fF"] else None,
            "worst_net_rel": round(worst, 4), "worst_net": where}


def input_problems(rc: str, c_only: str) -> list[str]:
    """Why the two netlists cannot be compared: empty, not a whole .subckt ... .ends, no
    capacitor, no resistor in the R+C netlist, a capacitor card whose value does not parse
    (never read as 0 fF)."""
    out = []
    for what, txt in (("R+C netlist", rc), ("C-only netlist", c_only)):
        if not txt.strip():
            out.append(f"the {what} is empty")
            continue
        n_sub = len(re.findall(r"^\s*\.subckt\s", txt, re.M | re.I))
        if n_sub == 0:
            out.append(f"the {what} holds no .subckt")
        elif len(re.findall(r"^\s*\.ends\b", txt, re.M | re.I)) < n_sub:
            out.append(f"the {what} lacks an .ends line (cut short?)")
        if not cards(txt, "C"):
            out.append(f"the {what} holds no capacitor")
        bad = unparsable_caps(txt)
        if bad:
            out.append(f"the {what} holds {len(bad)} capacitor cards whose value does not parse, e.g. '{bad[0]}'")
    if rc.strip() and not cards(rc, "R"):
        out.append("the R+C netlist holds no resistor")
    return out


def check_files(rc: Path, c_only: Path, ground: set[str], tol: float) -> dict:
    """check() on two netlist files; a missing file is a problem that names it."""
    miss = [f"no {what} {p}" for what, p in (("R+C netlist", rc), ("C-only netlist", c_only)) if not Path(p).exists()]
    if miss:
        return {"negative_caps": [], "vs_c_only": {}, "problems": miss}
    return check(Path(rc).read_text(), Path(c_only).read_text(), ground, tol)


def check(rc: str, c_only: str, ground: set[str], tol: float) -> dict:
    """The honesty check of an R+C netlist against the C-only extraction of the same layout:
    both hold parsable capacitors (and the R+C resistors), no negative capacitor, total C and
    every net's C (>= 0.05 fF) within tol of the C-only's."""
    problems = input_problems(rc, c_only)
    if problems:
        return {"negative_caps": [], "vs_c_only": {}, "problems": problems}
    neg = negatives(rc)
    cmp = compare(rc, c_only, ground)
    if neg:
        problems.append(f"{len(neg)} negative capacitors (min {min(v for _, _, v in neg):.3f} fF)")
    if cmp["total_ratio"] is None or abs(cmp["total_ratio"] - 1) > tol:
        problems.append(f"total C {cmp['total_rc_fF']} fF vs C-only {cmp['total_c_fF']} fF")
    if cmp["worst_net_rel"] > tol:
        problems.append(f"net {cmp['worst_net']} C off by {100 * cmp['worst_net_rel']:.1f} % from C-only")
    return {"negative_caps": [list(x) for x in neg], "vs_c_only": cmp, "problems": problems}
