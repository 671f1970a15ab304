"""Shared BSIM4 models for big decks: one model per (device, L, W, nf) size class.

Why: the kit puts its `.model` cards inside the `sky130_fd_pr__nfet_01v8` / `pfet_01v8` subckts
and makes `rsh = {swx_nrds}` depend on each instance's W and nf, so ngspice builds a private
BSIM4 model (~0.65 MB) for every transistor: the 4,143-device macro held 3.3 GB.

What this module builds (into build/models/, never into the source tree):
  * for every size class found in a netlist, a wrapper subckt `pq_<dev>__<L>_<W>_<nf>` whose
    `.param` block and M line are the kit's own text (so per-instance mismatch `AGAUSS`, `delvto`,
    ad/as/pd/ps/nrd/nrs behave exactly as in the kit), pointing at ONE top-level `.model`;
  * that model is the bin ngspice itself picks for the size INSIDE the kit subckt (asked with a
    probe deck, `show all : model`), copied once under a new name, with `swx_nrds` evaluated for
    the class's W/nf (checked against the probe's `showmod ... : rsh`);
  * a trimmed per-section model file: the section's `.param` switches and the kit's
    `parameters_fet_<corner>`, res/cap nom and `models_global` (everything `nfet_01v8`/`pfet_01v8`
    read), then the shared models. ~0.1 s to load instead of ~6 s.
Letting ngspice bin globally is NOT equivalent (a size on a bin edge lands in another bin), hence
the probe. tests/test_06_macro.py compares every class's drain currents, kit vs shared, at tt/ss/ff.

Use: `shared_deck_lib(netlist_text, section)` -> (rewritten netlist text, path of the model file
to `.include` instead of the kit `.lib`). Works on any netlist that instantiates the two kit
devices as X lines (xschem or Magic ext2spice).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
from pathlib import Path

from plaquad.flow import ngspice
from plaquad.flow.netlist import pdk_root
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "models"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
# extra section switches on top of a kit corner: "<corner>_mc" = the corner's parameters with the
# kit's process spread (MC_PR_SWITCH) and local mismatch (MC_MM_SWITCH) both on. For tt this is
# the kit's `mc` section + `.param mc_mm_switch=1` as far as these two devices go (the `mc`
# section's extra files, parameters/critical|montecarlo.spice, serve only legacy devices). The
# same seed does not give the kit's sample (the kit file's many other subckts consume random
# draws when parsed); the distributions are the same expressions, compared by mc_stats().
MC_SWITCHES = {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 1}


def kit_dir() -> Path:
    return pdk_root() / "sky130A/libs.tech/combined"


# ---- the kit's device subckts ------------------------------------------------------------------
def _logical_lines(block: str) -> list[str]:
    """Join '+' continuation lines (comment lines between them are dropped, as ngspice does)."""
    out: list[str] = []
    for raw in block.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


_KIT_CACHE: dict = {}


def kit_device(dev: str) -> dict:
    """The kit subckt of `dev`: its header/param/M lines and its bin cards {N: card text}."""
    if dev in _KIT_CACHE:
        return _KIT_CACHE[dev]
    txt = (kit_dir() / "continuous/models_fet.spice").read_text()
    m = re.search(rf"^\.subckt\s+{dev}\s.*?^\.ends", txt, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"{dev} not found in the kit's models_fet.spice")
    lines = _logical_lines(m.group(0))
    cards = {}
    for l in lines:
        mm = re.match(r"\.model\s+(\w+)\.(\d+)\s+(\w+)\s+(.*)", l, re.I)
        if mm:
            cards[int(mm.group(2))] = dict(base=mm.group(1), kind=mm.group(3), body=mm.group(4))
    sub = [l for l in lines if l.lower().startswith(".subckt")]
    par = [l for l in lines if l.lower().startswith(".param")]
    mln = [l for l in lines if l[0] in "mM"]
    if len(sub) != 1 or len(par) != 1 or len(mln) != 1 or not cards:
        raise RuntimeError(f"unexpected layout of the kit subckt {dev}")
    nrds = re.search(r"swx_nrds\s*=\s*\{([^}]*)\}", par[0])
    base = next(iter(cards.values()))["base"]
    _KIT_CACHE[dev] = dict(subckt=sub[0], param=par[0], mline=mln[0], cards=cards, base=base,
                           nrds_expr=nrds.group(1))
    return _KIT_CACHE[dev]


def swx_nrds(dev: str, w: float, nf: float) -> float:
    """The kit's `swx_nrds` formula (read from the kit file, e.g. 89.1*nf/w+443.5) for W, nf."""
    expr = kit_device(dev)["nrds_expr"]
    if not re.fullmatch(r"[\d.eE+\-*/() nfw]+", expr):
        raise RuntimeError(f"swx_nrds is no longer a plain formula of nf and w: {expr}")
    return float(eval(expr, {"__builtins__": {}}, {"nf": nf, "w": w}))


# ---- netlist instances -------------------------------------------------------------------------
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _num(s: str) -> float:
    """A SPICE number (no expression), as ngspice reads it: Magic's ext2spice may write w=0.42 or
    w=420000u, both the number 0.42, which the kit's `scale=1u` makes 0.42 um."""
    s = s.strip().strip("'\"{}")
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", s, re.I)
    if not m:
        raise ValueError(f"not a plain number: {s!r} (size expressions are not supported)")
    v = float(m.group(1))
    return v * _SUFFIX[m.group(2).lower()] if m.group(2) else v


def _join(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def _inst(line: str):
    """An X line instantiating a kit device -> (device, {param: value text}) or None."""
    if not line[:1] in "xX":
        return None
    toks = re.findall(r"\S+='[^']*'|\S+=\"[^\"]*\"|\S+=\{[^}]*\}|\S+", line)
    for i, t in enumerate(toks):
        if t.lower() in DEVICES:
            ps = {}
            for p in toks[i + 1:]:
                if "=" in p:
                    k, v = p.split("=", 1)
                    ps[k.lower()] = v
            return t.lower(), ps, i
    return None


def size_class(dev: str, ps: dict) -> tuple:
    """(dev, L, W, nf) with L and W in microns, rounded to the 5 nm grid of the kit."""
    return (dev, round(_num(ps.get("l", "1")), 4), round(_num(ps.get("w", "1")), 4),
            int(round(_num(ps.get("nf", "1")))))


def class_name(cls: tuple) -> str:
    dev, l, w, nf = cls
    f = lambda x: f"{x:g}".replace(".", "p")
    return f"pq_{dev[len('sky130_fd_pr__'):]}__l{f(l)}_w{f(w)}_nf{nf}"


def size_classes(text: str) -> list[tuple]:
    out = set()
    for line in _join(text):
        r = _inst(line)
        if r:
            out.add(size_class(r[0], r[1]))
    return sorted(out)


def rewrite(text: str) -> str:
    """Point every kit-device X line at its size class's wrapper subckt (nothing else changes)."""
    out = []
    for line in _join(text):
        r = _inst(line)
        if r:
            dev, ps, _ = r
            line = re.sub(rf"(?<=\s){dev}(?=\s|$)", class_name(size_class(dev, ps)), line, count=1, flags=re.I)
        out.append(line)
    return "\n".join(out) + "\n"


# ---- bins as ngspice chooses them inside the kit subckt ----------------------------------------
def _prep(d: Path) -> None:
    ngspice.prepare_dir(d)      # the kit's spinit + one thread


def probe_bins(classes: list[tuple]) -> dict:
    """{class: (bin, rsh printed by ngspice)}: one kit-subckt instance per class, `show` which
    model copy each got. Cached in build/models/bins.json by class."""
    import fcntl
    BUILD.mkdir(parents=True, exist_ok=True)
    # several campaigns may start at once: one probe at a time (they share build/models/probe)
    with open(BUILD / "probe.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        return _probe_bins(classes)


def _probe_bins(classes: list[tuple]) -> dict:
    cache = BUILD / "bins.json"
    known = {}
    if cache.exists():
        known = {tuple(json.loads(k)): tuple(v) for k, v in json.loads(cache.read_text()).items()}
    todo = [c for c in classes if c not in known]
    if todo:
        d = BUILD / "probe"
        _prep(d)
        L = ["* which bin does ngspice pick inside the kit subckt", f".lib {kit_dir()}/sky130.lib.spice tt",
             "Vd d 0 0.9", "Vg g 0 0.9"]
        for k, (dev, l, w, nf) in enumerate(todo):
            L.append(f"Xc{k} d g 0 0 {dev} L={l} W={w} nf={nf} mult=1 m=1")
        L += [".control", "op", "show all : model", "showmod all : rsh", ".endc", ".end"]
        (d / "probe.sp").write_text("\n".join(L) + "\n")
        out = ngspice.run(d / "probe.sp")       # log: probe.log; SimFailed on a failed run
        bins, rsh = parse_probe(out)
        for k, c in enumerate(todo):
            if k not in bins or k not in rsh:
                raise RuntimeError(f"probe did not report a bin for {c}: see {d / 'probe.log'}")
            known[c] = (bins[k], rsh[k])
        BUILD.mkdir(parents=True, exist_ok=True)
        cache.write_text(json.dumps({json.dumps(list(k)): v for k, v in sorted(known.items())}, indent=1))
    return {c: known[c] for c in classes}


def parse_probe(stdout: str) -> tuple[dict, dict]:
    """({instance k: bin}, {instance k: rsh}) from the probe's `show all : model` and
    `showmod all : rsh` tables; a value that is not a number raises (never a bin of a guess)."""
    bins = dict((int(k), int(b)) for k, b in re.findall(r"\bxc(\d+):\w+?\.(\d+)\b", stdout, re.I))
    rsh, names = {}, []
    for line in stdout.splitlines():
        if line.strip().startswith("model") and "xc" in line.lower():
            names = re.findall(r"xc(\d+):", line, re.I)
        elif line.strip().startswith("rsh"):
            for k, v in zip(names, line.split()[1:]):
                x = float(v)
                if not math.isfinite(x):
                    raise ValueError(f"probe printed rsh {v} for instance xc{k}")
                rsh[int(k)] = x
    return bins, rsh


# ---- the shared model file ---------------------------------------------------------------------
def _section_head(section: str) -> list[str]:
    """The kit section's `.param` switches and the parameter/global files the two devices read."""
    corner, mc = (section[:-3], True) if section.endswith("_mc") else (section, False)
    txt = (kit_dir() / "sky130.lib.spice").read_text()
    m = re.search(rf"^\.lib {corner}\n(.*?)^\.endl {corner}", txt, re.M | re.S)
    if not m:
        raise ValueError(f"no section {corner} in the kit library")
    out = [f"* trimmed kit section {section} (only what nfet_01v8/pfet_01v8 read)"]
    for l in m.group(1).splitlines():
        pm = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", l, re.I)
        if pm:
            v = MC_SWITCHES.get(pm.group(1).upper(), pm.group(2)) if mc else pm.group(2)
            out.append(f".param {pm.group(1)}={v}")
        im = re.match(r"\.include\s+(continuous/(parameters_\w+|models_global)\.spice)", l)
        if im:
            out.append(f".include {kit_dir() / im.group(1)}")
    if not any("parameters_fet_" in l for l in out) or not any("models_global" in l for l in out):
        raise RuntimeError(f"kit section {corner} no longer has the expected includes")
    return out


def class_text(cls: tuple, bin_no: int) -> str:
    dev = cls[0]
    k = kit_device(dev)
    name = class_name(cls)
    mname = name + "_m"
    sub = re.sub(rf"^\.subckt\s+{dev}", f".subckt {name}", k["subckt"], flags=re.I)
    mline = re.sub(rf"(\s){k['base']}(\s)", rf"\g<1>{mname}\g<2>", k["mline"], count=1)
    card = k["cards"][bin_no]
    rsh = swx_nrds(dev, cls[2], cls[3])
    body, n = re.subn(r"rsh\s*=\s*\{swx_nrds\}", f"rsh = {rsh!r}", card["body"])
    if n != 1:
        raise RuntimeError(f"bin {bin_no} of {dev} has no rsh = {{swx_nrds}}")
    return "\n".join([f"* {dev} L={cls[1]} W={cls[2]} nf={cls[3]}: kit bin {k['base']}.{bin_no}, swx_nrds={rsh!r}",
                      sub, k["param"], mline, ".ends", f".model {mname} {card['kind']} {body}", ""])


def model_file(section: str, classes: list[tuple]) -> Path:
    """build/models/<section>/shared_<digest>.spice for these classes, each on the bin ngspice
    picks inside the kit subckt (probe_bins)."""
    bins = probe_bins(classes)
    for c, (b, rsh_ng) in bins.items():
        if abs(swx_nrds(c[0], c[2], c[3]) - rsh_ng) > 1e-3 * rsh_ng:
            raise RuntimeError(f"swx_nrds of {c}: formula {swx_nrds(c[0], c[2], c[3])} vs ngspice {rsh_ng}")
    use = {c: bins[c][0] for c in classes}
    txt = "\n".join(_section_head(section)) + "\n\n" + "\n".join(class_text(c, use[c]) for c in classes)
    key = hashlib.sha1(txt.encode()).hexdigest()[:12]
    p = BUILD / section / f"shared_{key}.spice"
    if not p.exists():
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(txt)
    return p


def shared_deck_lib(text: str, section: str) -> tuple[str, Path]:
    """(netlist text pointed at the shared classes, model file to .include for `section`).
    section: a kit corner (tt ss ff sf fs) or '<corner>_mc' (process spread + mismatch on)."""
    classes = size_classes(text)
    if not classes:
        raise ValueError("no sky130_fd_pr__nfet_01v8 / pfet_01v8 instance in this netlist")
    return rewrite(text), model_file(section, classes)


# ---- sample validity: the binned saturation velocity at the run's temperature -------------------
# Why: with the kit's process spread stacked on the ss corner (section ss_mc) the pfet bin that
# holds L = 1.0 / W = 0.42 um (pgate's delay chain) has a binned vsat of only 1.3e4 m/s at 125 C,
# and its temperature coefficient `at` (binned 4.9e4 m/s) exceeds it: a sample whose sw_activecd
# draw is above ~+2.95 sigma (Weff 0.33 um instead of 0.36 um) gets vsat(125 C) = vsat - at *
# (T/Tnom - 1) < 0. Negative saturation velocity has no physical meaning and BSIM4 then has no
# drain current at all: a one-pfet deck with that sample's draws has no DC solution (ss seed 17
# of tb_read_mc; build/ investigation in reports/macro_read_mc.md). A Monte Carlo sample whose
# model is outside its physical range is not a circuit result: it is screened out by the same rule
# for every sample, before it is simulated, and reported.
_BIN_ZERO = ("ll", "lw", "lwl", "wl", "ww", "wwl", "xl", "xw")


def _card(body: str) -> dict:
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body))


def vsat_classes(model_path: Path) -> list[dict]:
    """Every shared class card of a model file: {model, L, W, nf (m), vsat, lvsat, ..., at, ..., tnom}."""
    out = []
    for m in re.finditer(r"^\.model (pq_\w+?__l(\S+?)_w(\S+?)_nf(\d+)_m) \w+ (.*)$", model_path.read_text(), re.M):
        name, l, w, nf, body = m.groups()
        d = _card(body)
        for k in _BIN_ZERO:
            if k in d and float(d[k]) != 0:
                raise RuntimeError(f"{name}: {k} = {d[k]} (the screen assumes dL = lint, dW = wint)")
        c = dict(model=name, L=float(l.replace("p", ".")) * 1e-6, W=float(w.replace("p", ".")) * 1e-6, nf=int(nf),
                 tnom=float(d.get("tnom", 27)))
        for b in ("vsat", "at"):
            for pre in ("", "l", "w", "p"):
                c[pre + b] = float(d.get(pre + b, 0))
        out.append(c)
    return out


def vsat_at(c: dict, wint: float, lint: float, temp_c: float) -> float:
    """BSIM4's binned, temperature-scaled saturation velocity (m/s) of class card c (binunit 2:
    metres) for the sample's evaluated wint/lint: Leff = L - 2 lint, Weff = W/nf - 2 wint."""
    le, we = c["L"] - 2 * lint, c["W"] / c["nf"] - 2 * wint
    ev = lambda b: c[b] + c["l" + b] / le + c["w" + b] / we + c["p" + b] / (le * we)
    return ev("vsat") - ev("at") * ((temp_c + 273.15) / (c["tnom"] + 273.15) - 1)


def vsat_screen_lines(model_path: Path, temp_c: float) -> list[str]:
    """ngspice control lines (after `mc_source`) that set vector `pq_bad` to the number of size
    classes whose vsat(temp_c) is not positive for the sample just drawn (wint/lint read from
    the models: they carry the global process draws), echo `RESULT vsat_bad <model>` for each, and
    leave the smallest vsat in `pq_vsmin` (m/s). Same formula as vsat_at()."""
    L = ["  let pq_bad = 0", "  let pq_vsmin = 1e9"]
    tr = lambda c: (temp_c + 273.15) / (c["tnom"] + 273.15) - 1
    for c in vsat_classes(model_path):
        m = c["model"]
        L += [f"  let pq_le = {c['L']!r} - 2 * @{m}[lint]", f"  let pq_we = {c['W'] / c['nf']!r} - 2 * @{m}[wint]",
              f"  let pq_vs = {c['vsat']!r} + {c['lvsat']!r} / pq_le + {c['wvsat']!r} / pq_we + {c['pvsat']!r} / (pq_le * pq_we)"
              f" - ({c['at']!r} + {c['lat']!r} / pq_le + {c['wat']!r} / pq_we + {c['pat']!r} / (pq_le * pq_we)) * {tr(c)!r}",
              "  if pq_vs < pq_vsmin", "    let pq_vsmin = pq_vs", "  end",
              "  if pq_vs le 0", "    let pq_bad = pq_bad + 1", f"    echo RESULT vsat_bad {m}", "  end"]
    return L


# ---- proof: drain currents, kit subckt vs shared model -----------------------------------------
BIAS = (0.0, 0.45, 0.9, 1.35, 1.8)      # |Vgs| and |Vds| grid of the comparison (V)
VBS = (0.0, -0.4)                        # body bias (V, reverse)


def _iv_deck(d: Path, classes: list[tuple], head: list[str], names: list[str], mc_seed: int | None) -> Path:
    """Every class once as an nfet (S=0) or pfet (S=0, negative biases), each behind its own 0 V
    ammeter; dc sweep of Vds x Vgs at each body bias; currents written with full precision."""
    L = ["* Id of every size class"] + head + ["Vdn dn 0 0", "Vgn gn 0 0", "Vbn bn 0 0",
                                               "Vdp dp 0 0", "Vgp gp 0 0", "Vbp bp 0 0"]
    for k, (c, nm) in enumerate(zip(classes, names)):
        t = "n" if "nfet" in c[0] else "p"
        L += [f"Vm{k} d{k} d{t} 0", f"Xc{k} d{k} g{t} 0 b{t} {nm} L={c[1]} W={c[2]} nf={c[3]} mult=1 m=1"]
    n = len(classes)
    cur = lambda plot: " ".join(f"{plot}.vm{k}#branch" for k in range(n))
    ctl = [".control", "set filetype=ascii"]
    if mc_seed is not None:
        ctl += [f"setseed {mc_seed}", "mc_source"]
    for j, vb in enumerate(VBS):
        st = BIAS[1] - BIAS[0]
        ctl += [f"alter vbn dc={vb}", f"alter vbp dc={-vb}",
                f"dc vdn {BIAS[0]} {BIAS[-1]} {st} vgn {BIAS[0]} {BIAS[-1]} {st}",
                f"alter vdn dc=0", f"alter vgn dc=0",
                f"dc vdp {-BIAS[0]} {-BIAS[-1]} {-st} vgp {-BIAS[0]} {-BIAS[-1]} {-st}",
                f"wrdata id_{j}_n.txt {cur(f'dc{2 * j + 1}')}",
                f"wrdata id_{j}_p.txt {cur(f'dc{2 * j + 2}')}"]
    ctl += ["echo RESULT done 1", ".endc", ".end"]
    p = d / "iv.sp"
    p.write_text("\n".join(L + ctl) + "\n")
    return p


def _read_iv(d: Path, classes) -> "np.ndarray":
    import numpy as np
    out = []
    for j in range(len(VBS)):
        for t in "np":
            if not (d / f"id_{j}_{t}.txt").exists():
                raise RuntimeError(f"I-V deck gave no currents (did not converge?): {d / 'iv.log'}")
            a = np.loadtxt(d / f"id_{j}_{t}.txt")
            cols = a[:, 1::2]          # wrdata: scale, value pairs per vector
            sel = [k for k, c in enumerate(classes) if (t == "n") == ("nfet" in c[0])]
            out.append(cols[:, sel].T)
    return out


def compare_currents(section: str, classes: list[tuple], mc_seed: int | None = None) -> dict:
    """Run the same I-V deck on the kit's .lib section and on the shared model file; return
    {class: max |dI| / max |I| of that class} (0.0 = equal to all printed digits)."""
    import numpy as np
    kit_sec = section
    kit_head = [f".lib {kit_dir()}/sky130.lib.spice {'mc' if section.endswith('_mc') else section}"]
    if section.endswith("_mc"):
        if section != "tt_mc":
            raise ValueError("the kit has a process-MC section only around tt")
        kit_head.append(".param mc_mm_switch=1")
    shared = model_file(section, classes)
    res = {}
    for tag, head, names in (("kit", kit_head, [c[0] for c in classes]),
                             ("shared", [f".include {shared}"], [class_name(c) for c in classes])):
        d = BUILD / "compare" / f"{kit_sec}{'' if mc_seed is None else f'_s{mc_seed}'}" / tag
        _prep(d)
        for f in d.glob("id_*.txt"):
            f.unlink()
        p = _iv_deck(d, classes, head, names, mc_seed)
        ngspice.run(p, expect=("done",))         # log: iv.log; SimFailed on a failed run
        res[tag] = _read_iv(d, classes)
    out = {c: 0.0 for c in classes}
    for j in range(len(VBS)):
        for ti, t in enumerate("np"):
            sel = [c for c in classes if (t == "n") == ("nfet" in c[0])]
            a, b = res["kit"][2 * j + ti], res["shared"][2 * j + ti]
            for i, c in enumerate(sel):
                scale = max(np.abs(a[i]).max(), 1e-30)
                out[c] = max(out[c], float(np.abs(a[i] - b[i]).max() / scale))
    return out


def candidate_bins(cls: tuple, per_finger: bool = True) -> list[int]:
    """Every bin whose L/W range (lmin..lmax, wmin..wmax; W per finger, or the total W with
    per_finger=False, as a naive global binning would) holds the class: more than one for a size
    on a bin edge, where only the probe says which one ngspice takes."""
    dev, l, w, nf = cls
    nf = nf if per_finger else 1
    out = []
    for n, card in kit_device(dev)["cards"].items():
        g = {k.lower(): float(v) for k, v in re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([\d.eE+-]+)", card["body"])}
        if g["lmin"] <= l * 1e-6 * (1 + 1e-9) and l * 1e-6 <= g["lmax"] * (1 + 1e-9) and \
                g["wmin"] <= w / nf * 1e-6 * (1 + 1e-9) and w / nf * 1e-6 <= g["wmax"] * (1 + 1e-9):
            out.append(n)
    return sorted(out)
