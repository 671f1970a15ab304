"""Strike bench per cell as an xschem testbench, its CACE datasheets, and the plain runner.

Sources (committed) and how they are made -- `python -m plaquad.flow.cace_run draw`:
  * cells/<cell>/xschem/tb_strike.sch   the bench: the cell symbol in hold (WL=0, BL=BLN=VDD),
    initial data on every storage node, an ideal double-exponential current source (EXP) on
    one storage node (ngspice's flattened name x1.<node>), a control script that classifies
    the state 7 ns after the strike (0 recovered, 1 flipped, 2 stuck; the 15 %-of-rail rule
    of plaquad/benches/strike.py) and, when qsearch=1, a critical-charge search in the same process.
  * cells/<cell>/cace/templates/tb_strike.sch   the CACE template: the same sheet with the
    parameter values replaced by CACE{...} placeholders and `.include CACE{DUT_path}` added
    (derived from the bench text, never drawn separately; `check` tells if they drift).
  * cells/<cell>/cace/<cell>.yaml   (cace_format 5.2) for every cell but qccm12t, whose datasheet
    belongs to another designer: `python -m plaquad.flow.cace_run snippet` prints its strike part.

CACE runs (every CACE start of the project goes through `stage` + `run_staged` here): the
datasheet is copied under BUILD_ROOT/cace_sheets/<name>/<tag>/ with its output folders there and
a spiceinit with one ngspice thread (section 'staged runs' below); CACE is started by
plaquad.flow.tool_run with the GUARD_SIM hang guard and -j tool_run.jobs(jobs). The exit code a
run returns is CACE's with two rules on top (`verdict`: a NaN or missing value is an error, a
table row that says Fail is a failure); `rejudge` judges a finished run's data again against
another staged datasheet (CACE's own evaluation, no simulation).

Plain runner (the CI fallback when CACE is not needed): `run_case` netlists tb_strike.sch with
xschem (subckt=False) into build/cace_run/, substitutes the parameters in the netlist, runs
ngspice and returns the class; `python -m plaquad.flow.cace_run run CELL NODE VALUE [QfC] [corner]`.

Polarity: a struck node holding 1 is discharged, one holding 0 is charged (toward upset), as in
plaquad/benches/strike.py: Ipk = (2*level-1) * Q / (tau_f - tau_r), level read from the node's class.
"""
from __future__ import annotations

import argparse
import csv
import json
import os
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from plaquad.flow import netlist, ngspice, tool_run
from plaquad.defs.cell_defs import STORAGE
from plaquad.flow.netlist import xschem_netlist
from plaquad.benches.strike import RAIL_TOL, SHAPES, T_STRIKE
from plaquad.flow.xsch import sym_pins
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "cace_run"
EXPECTED = ROOT / "spec" / "recovery_expected.csv"
CELLS = list(STORAGE)
CODES = {0: "recovered", 1: "flipped", 2: "stuck"}

T_MEAS = T_STRIKE + 7e-9          # classify 7 ns after the strike
T_STOP = T_MEAS + 50e-12
Q_LO, Q_HI = 0.5e-15, 1e-12       # critical-charge search bounds (as plaquad/strike.qcrit)
N_BISECT = 12                      # geometric bisections: (Q_HI/Q_LO)^(2^-12) -> 0.19 %
CORNER_SET = ["tt", "ss", "ff"]
DEFAULT_NODE = {c: next(iter(STORAGE[c])) for c in CELLS}

HDR = "v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def _esc(s: str) -> str:
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


# ---------------------------------------------------------------------------------------------
# the bench sheet
# ---------------------------------------------------------------------------------------------
# Default values of the plain bench; each line is replaced as a whole by the runner (numbers)
# and by the template derivation (CACE placeholders).
PARAM_LINES = {  # name: (plain line, template line)
    "vdd": (".param vdd=1.8", ".param vdd=CACE{vdd}"),
    "value": (".param value=1", ".param value=CACE{value}"),
    "q": (".param q=50f", ".param q=CACE{charge}"),
    "tau_r": (".param tau_r=5p", ".param tau_r=CACE{tau_r=5p}"),
    "tau_f": (".param tau_f=100p", ".param tau_f=CACE{tau_f=100p}"),
    "qsearch": (".param qsearch=0", ".param qsearch=CACE{qsearch=0}"),
    "temp": (".temp 27", ".temp CACE{temperature}"),
}
OUT_PLAIN = "tb_strike.data"
OUT_CACE = "CACE{simpath}/CACE{filename}_CACE{N}.data"


def _classify(cell: str) -> list[str]:
    """Control lines: measure every storage node at T_MEAS and set vector res (0/1/2)."""
    out = []
    for n in STORAGE[cell]:
        out.append(f"meas tran f_{n.lower()} find v(x1.{n}) at={T_MEAS:.4g}")
    out += ["let rec = 1", "let flp = 1"]
    for n, cls in STORAGE[cell].items():
        lv = "c_value" if cls else "(1-c_value)"
        out += [f"let lv = {lv}",
                f"if abs(f_{n.lower()} - c_vdd*lv) gt {RAIL_TOL}*c_vdd", "  let rec = 0", "end",
                f"if abs(f_{n.lower()} - c_vdd*(1-lv)) gt {RAIL_TOL}*c_vdd", "  let flp = 0", "end"]
    out.append("let res = (1-rec)*(2-flp)")
    return out


def setup_text(cell: str) -> str:
    node = DEFAULT_NODE[cell]
    ics = " ".join(f"v(x1.{n})={{vdd*{'value' if c else '(1-value)'}}}" for n, c in STORAGE[cell].items())
    cls = " ".join(f"cls_{n}={int(c)}" for n, c in STORAGE[cell].items())
    lines = [
        "* Strike bench parameters. plaquad/flow/cace_run.py rewrites these lines for each case;",
        "* cace/templates/tb_strike.sch is this sheet with CACE placeholders in their place.",
        *[p for p, _ in PARAM_LINES.values()],
        f"* storage-node classes (1 = holds the stored value) and the struck node's class",
        f".param {cls}",
        f".param cls_s={{cls_{node}}}",
        "* level of the struck node and the signed peak current (Q = Ipk*(tau_f-tau_r))",
        ".param lvl={value*cls_s+(1-value)*(1-cls_s)}",
        f".param td={T_STRIKE:g}",
        ".param ipk={(2*lvl-1)*q/(tau_f-tau_r)}",
        ".csparam c_vdd={vdd}", ".csparam c_value={value}", ".csparam c_qsearch={qsearch}",
        ".csparam c_sgn={2*lvl-1}", ".csparam c_td={td}", ".csparam c_tr={tau_r}",
        ".csparam c_tf={tau_f}",
        f".ic {ics}",
        ".options method=gear",
    ]
    return "\n".join(lines) + "\n"


def control_text(cell: str, outfile: str) -> str:
    tran = f"tran 1p {T_STOP:.4g} 0 10p"
    cl = _classify(cell)
    lines = [".control", tran, *cl, "set res = $&res"]
    lines += [f"echo RESULT f_{n.lower()} $&f_{n.lower()}" for n in STORAGE[cell]]
    lines += [
        "echo RESULT strike_result $res",
        "* critical charge (qsearch=1): same source, geometric bisection on its charge;",
        f"* upset = not recovered; {Q_HI * 1e15:g} fC means '>= bound'",
        "set qc = -1",
        "if c_qsearch gt 0",
        f"  set lo = {Q_LO:g}",
        f"  set hi = {Q_HI:g}",
        "  set qq = $hi",
        "  set k = 0",
        "  set qc = 0",
        f"  while $k lt {N_BISECT + 2}",
        "    let ip = c_sgn*$qq/(c_tf-c_tr)",
        "    set ipv = $&ip",
        "    alter @istrike[exp] = [ 0 $ipv $&c_td $&c_tr $&c_td $&c_tf ]",
        "    " + tran,
        *["    " + s for s in cl],
        "    if $k eq 0",
        "      if res eq 0",
        f"        set qc = {Q_HI * 1e15:g}",
        "        break",
        "      end",
        "      set qq = $lo",
        "    else",
        "      if $k eq 1",
        "        if res gt 0",
        f"          set qc = {Q_LO * 1e15:g}",
        "          break",
        "        end",
        "      else",
        "        if res gt 0",
        "          set hi = $qq",
        "        else",
        "          set lo = $qq",
        "        end",
        "      end",
        "      let qn = sqrt($lo*$hi)",
        "      set qq = $&qn",
        "    end",
        "    let kn = $k + 1",
        "    set k = $&kn",
        "  end",
        "  if $qc eq 0",
        "    let qcv = sqrt($lo*$hi)*1e15",
        "    set qc = $&qcv",
        "  end",
        "end",
        "echo RESULT qcrit_fC $qc",
        "* the data file holds SI units (CACE scales by the datasheet's unit)",
        "let qcc = $qc*1e-15",
        f"echo $res $&qcc > {outfile}",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def bench_text(cell: str) -> str:
    """The plain bench schematic (the committed cells/<cell>/xschem/tb_strike.sch)."""
    sym = ROOT / "cells" / cell / "xschem" / f"{cell}.sym"
    pins = sym_pins(sym)
    out = [HDR, f"T {{{_esc(f'tb_strike ({cell}): hold state, EXP current on one storage node, class 7 ns after the strike (0 recovered, 1 flipped, 2 stuck)')}}} "
                "0 -400 0 0 0.3 0.3 {}\n"]
    n = [0]

    def lab(x, y, net, right):
        n[0] += 1
        out.append(f"C {{lab_pin.sym}} {x:g} {y:g} {'2 0' if right else '0 0'} {{name=l{n[0]} lab={net}}}\n")

    out.append(f"C {{{cell}.sym}} 0 0 0 0 {{name=x1}}\n")
    for pin, net in zip(("WL", "BL", "BLN", "VDD", "VSS"), ("WL", "BL", "BLN", "VDD", "0")):
        px, py = pins[pin]
        lab(px, py, net, px > 0)
    for k, (name, p, val) in enumerate((("Vdd", "VDD", "{vdd}"), ("Vwl", "WL", "0"),
                                        ("Vbl", "BL", "{vdd}"), ("Vbln", "BLN", "{vdd}"))):
        x = 300 + 160 * k
        out.append(f"C {{vsource.sym}} {x} 200 0 0 {{name={name} value=\"{_esc(val)}\" savecurrent=false}}\n")
        lab(x, 170, p, True)
        lab(x, 230, "0", True)
    # the strike: current from the struck node to ground (sign of ipk sets the polarity)
    out.append("C {isource.sym} 1000 200 0 0 {name=Istrike value=\"" +
               _esc("EXP(0 {ipk} {td} {tau_r} {td} {tau_f})") + "\"}\n")
    lab(1000, 170, f"x1.{DEFAULT_NODE[cell]}", True)
    lab(1000, 230, "0", True)
    out.append("C {sky130_fd_pr/corner.sym} 300 -300 0 0 {name=CORNER only_toplevel=true corner=tt}\n")
    out.append(f"C {{code_shown.sym}} 700 -700 0 0 {{name=SETUP only_toplevel=true value=\"{_esc(setup_text(cell))}\"}}\n")
    out.append(f"C {{code_shown.sym}} 1500 -700 0 0 {{name=CONTROL only_toplevel=true value=\"{_esc(control_text(cell, OUT_PLAIN))}\"}}\n")
    return "".join(out)


def _sub_once(text: str, old: str, new: str) -> str:
    if text.count(old) != 1:
        raise ValueError(f"tb_strike.sch: expected exactly one '{old}', found {text.count(old)}")
    return text.replace(old, new)


def template_text(cell: str, bench: str | None = None) -> str:
    """CACE template derived from the bench text: parameter lines, corner, struck node and the
    output file become CACE placeholders; the DUT netlist is included (CACE makes the cell
    symbol a primitive)."""
    t = bench if bench is not None else bench_path(cell).read_text()
    node = DEFAULT_NODE[cell]
    for plain, tmpl in PARAM_LINES.values():
        t = _sub_once(t, _esc(plain) + "\n", _esc(tmpl) + "\n")
    t = _sub_once(t, " corner=tt}", " corner=CACE\\{corner\\}}")
    t = _sub_once(t, f"lab=x1.{node}}}", "lab=x1.CACE\\{node\\}}")
    t = _sub_once(t, _esc(f".param cls_s={{cls_{node}}}"), _esc(".param cls_s={cls_CACE{node}}"))
    t = _sub_once(t, f"> {OUT_PLAIN}", "> " + _esc(OUT_CACE))
    t = _sub_once(t, _esc(".options method=gear") + "\n",
                  _esc(".options method=gear\n.include CACE{DUT_path}") + "\n")
    return t


def bench_path(cell: str) -> Path:
    return ROOT / "cells" / cell / "xschem" / "tb_strike.sch"


def template_path(cell: str) -> Path:
    return ROOT / "cells" / cell / "cace" / "templates" / "tb_strike.sch"


# ---------------------------------------------------------------------------------------------
# CACE datasheets
# ---------------------------------------------------------------------------------------------
def load_expected(path: Path = EXPECTED) -> dict:
    with open(path, newline="") as fh:
        return {(r["cell"], r["pattern"], int(r["value"])): r["expect"] for r in csv.DictReader(fh)}


def strike_groups(cell: str, expected: dict | None = None, force_tolerant=()) -> list[tuple]:
    """[(value, nodes, tolerant)]: single-node strikes grouped by stored value into those the
    fixed table marks 'recover' (spec: max 0) and the rest (compared only). The 6T is
    compared only. force_tolerant: extra (node, value) given a 'recovered' spec (tests)."""
    exp = expected or load_expected()
    out = []
    for v in (1, 0):
        tol = [n for n in STORAGE[cell] if cell != "sram6t" and
               (exp.get((cell, n, v)) == "recover" or (n, v) in force_tolerant)]
        rest = [n for n in STORAGE[cell] if n not in tol]
        if tol:
            out.append((v, tol, True))
        if rest:
            out.append((v, rest, False))
    return out


def _param_yaml(name: str, display: str, description: str, corner: str, value: int, nodes: list,
                spec: str, charge: float | None, qsearch: int, var: list, ind: str = "  ") -> str:
    c = ngspice.CORNERS[corner]
    cond = [f"corner:\n  enumerate: [{corner}]",
            f"vdd:\n  enumerate: [{c['vdd']}]",
            f"temperature:\n  enumerate: [{c['temp']}]",
            f"node:\n  enumerate: [{', '.join(nodes)}]",
            f"value:\n  enumerate: [{value}]"]
    if charge is not None:
        # unit here too, so the parameter is self-contained (a bare 50 would be 50 C)
        cond.append(f"charge:\n  unit: fC\n  enumerate: [{charge * 1e15:g}]")
    cond.append(f"qsearch:\n  enumerate: [{qsearch}]")
    lines = [f"{name}:", f"  display: {display}", f"  description: {description}",
             "  spec:", *["    " + s for s in spec.strip("\n").splitlines()],
             "  tool:", "    ngspice:", "      template: tb_strike.sch", "      format: ascii",
             "      suffix: .data", f"      variables: [{', '.join(var)}]", "  conditions:"]
    for cblock in cond:
        lines += ["    " + s for s in cblock.splitlines()]
    return "\n".join(ind + s for s in lines) + "\n"


SPEC_STRIKE_TOL = """strike_result:
  description: 0 recovered, 1 flipped, 2 stuck (all storage nodes, 15 % of the rail, 7 ns after)
  maximum:
    value: 0
"""
SPEC_STRIKE_CMP = """strike_result:
  description: 0 recovered, 1 flipped, 2 stuck (compared only, no limit)
  maximum:
    value: any
"""
SPEC_QCRIT = """qcrit:
  description: smallest charge that does not recover (1000 fC = survives the 1 pC bound)
  unit: fC
  minimum:
    value: any
"""


def strike_params_yaml(cell: str, force_tolerant=(), qcrit: bool = True, ind: str = "  ",
                       corners=CORNER_SET) -> str:
    parts = []
    for corner in corners:
        for v, nodes, tol in strike_groups(cell, force_tolerant=force_tolerant):
            kind = "tolerant" if tol else "compared"
            desc = (f"50 fC single-node strike at {corner}, stored {v}, nodes the fixed table "
                    f"(spec/recovery_expected.csv) marks {'recover' if tol else 'upset or any'}")
            parts.append(_param_yaml(
                f"strike_{corner}_v{v}_{kind}", f"Strike {corner} stored {v} ({kind})", desc,
                corner, v, nodes, SPEC_STRIKE_TOL if tol else SPEC_STRIKE_CMP, 50e-15, 0,
                ["strike_result", "null"], ind))
    if qcrit:
        for v in (1, 0):
            parts.append(_param_yaml(
                f"qcrit_tt_v{v}", f"Qcrit tt stored {v}",
                f"critical charge per storage node at tt, stored {v} (bisection to 0.2 %, compared)",
                "tt", v, list(STORAGE[cell]), SPEC_QCRIT, 50e-15, 1, ["null", "qcrit"], ind))
    return "".join(parts)


def datasheet_yaml(cell: str, force_tolerant=(), root: str = "..", qcrit: bool = True,
                   corners=CORNER_SET, build_rel: str = "../../build") -> str:
    kind = "unhardened peer (strike compared only)" if cell == "sram6t" else "hardened cell"
    head = f"""# CACE datasheet of {cell} ({kind}): the strike bench. Generated by
# `python -m plaquad.flow.cace_run draw` from spec/recovery_expected.csv; edit the generator.
name: {cell}
description: {cell} bit cell (Plaquad), particle-strike recovery and critical charge
PDK: sky130A
cace_format: 5.2

authorship:
  designer: Plaquad
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: {root}
  schematic: xschem
  templates: cace/templates
  scripts: cace/scripts
  netlist: {build_rel}/cace/{cell}/netlist
  runs: {build_rel}/cace/{cell}/runs

pins:
  WL:
    description: word line (held low in the strike bench)
    type: signal
    direction: input
  BL:
    description: bit line (held at VDD)
    type: signal
    direction: inout
  BLN:
    description: complementary bit line (held at VDD)
    type: signal
    direction: inout
  VDD:
    description: cell supply
    type: power
    direction: inout
  VSS:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    display: Corner
    typical: tt
  vdd:
    display: VDD
    unit: V
    typical: 1.8
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  charge:
    display: Strike charge
    description: collected charge of the double-exponential pulse
    unit: fC
    typical: 50
  tau_r:
    display: Rise time constant
    unit: ps
    typical: {SHAPES['bulk130'][0] * 1e12:g}
  tau_f:
    display: Fall time constant
    unit: ps
    typical: {SHAPES['bulk130'][1] * 1e12:g}

parameters:
"""
    return head + strike_params_yaml(cell, force_tolerant, qcrit, corners=corners)


def yaml_path(cell: str) -> Path:
    return ROOT / "cells" / cell / "cace" / f"{cell}.yaml"


OWN_YAML = [c for c in CELLS if c != "qccm12t"]   # qccm12t.yaml belongs to another designer


def draw() -> list[Path]:
    written = []
    for cell in CELLS:
        b = bench_path(cell)
        b.write_text(bench_text(cell))
        t = template_path(cell)
        t.parent.mkdir(parents=True, exist_ok=True)
        t.write_text(template_text(cell))
        written += [b, t]
        if cell in OWN_YAML:
            yaml_path(cell).write_text(datasheet_yaml(cell))
            written.append(yaml_path(cell))
    return written


# ---------------------------------------------------------------------------------------------
# staged runs: every CACE start runs a copy of its datasheet written under BUILD_ROOT
# ---------------------------------------------------------------------------------------------
# A committed datasheet names its output folders relative to its source folder (../../build/...),
# and CACE copies the kit's ngspice spinit (no thread setting: 2 threads) into every run folder.
# So no CACE run starts on a committed yaml: stage() writes a copy under
#   BUILD_ROOT/cace_sheets/<name>/<tag>/cace/<name>.yaml
# whose `root` points back at the source folder (relative path; schematic, templates and scripts
# are read there), whose netlist / runs / magic (and layout, documentation) folders are inside
# that stage folder (absolute paths, which CACE joins to root unchanged; with magic and no layout
# CACE would write its GDS into <root>/gds), and whose every `ngspice:` tool block names
# spiceinit_path = the stage's `spiceinit` (the kit's combined spinit + `set num_threads=1`).
# CACE 2.13 takes spiceinit_path as given (os.path.isfile, then a copy to <run folder>/.spiceinit;
# parameter_ngspice.py), so the path is absolute; run_staged checks every copy. Two processes with
# different build roots share no file; two runs of one stage folder in one build root take turns
# (a lock file).
STAGE_DIR = "cace_sheets"
THREADS_LINE = "set num_threads=1"
OUT_PATHS = {"netlist": "netlist", "runs": "runs", "magic": "layout", "layout": "gds",
             "documentation": "doc"}


def stage_dir(name: str, tag: str, build_root: Path | None = None) -> Path:
    if not re.fullmatch(r"[\w.-]+", tag):
        raise ValueError(f"stage tag {tag!r}: letters, digits, '_', '.', '-' only")
    return (build_root or BUILD_ROOT) / STAGE_DIR / name / tag


def spiceinit_text() -> str:
    """The kit's combined spinit with one ngspice thread."""
    kit = (netlist.pdk_root() / "sky130A/libs.tech/combined/spinit").read_text()
    return kit.rstrip("\n") + "\n* one thread a ngspice run (runs go side by side instead)\n" + THREADS_LINE + "\n"


def _path_value(text: str, key: str) -> str | None:
    m = re.search(rf"^  {key}:\s*(\S+)\s*$", text, re.M)
    return m.group(1) if m else None


def stage(source: Path, tag: str = "committed", text: str | None = None,
          build_root: Path | None = None, templates: Path | None = None) -> Path:
    """Write the run copy of a datasheet and its spiceinit; return the staged yaml.
    source: the datasheet's place in the tree (cells|blocks/<x>/cace/<name>.yaml; its `root` is
    read relative to it); text: the datasheet text to stage (default: the file's own; a scratch
    variant passes its changed text); templates: a folder of bench templates written into the
    stage (default: the source's cace/templates)."""
    source = Path(source).resolve()
    text = source.read_text() if text is None else text
    m = re.search(r"^name:\s*(\S+)\s*$", text, re.M)
    if not m:
        raise ValueError(f"{source}: no 'name:'")
    name = m.group(1)
    root_rel = _path_value(text, "root")
    if root_rel is None:
        raise ValueError(f"{source}: no 'root:' entry under 'paths:'")
    src_root = (source.parent / root_rel).resolve()
    S = stage_dir(name, tag, build_root)
    cdir = S / "cace"
    cdir.mkdir(parents=True, exist_ok=True)
    out = re.sub(r"^  root:\s*\S+\s*$", f"  root: {os.path.relpath(src_root, cdir)}", text, count=1, flags=re.M)
    keys = [k for k in OUT_PATHS if _path_value(text, k) is not None]
    if "magic" in keys and "layout" not in keys:
        keys.append("layout")        # CACE writes the GDS it makes from the .mag there
    for k in keys:
        rel = (S / OUT_PATHS[k]).resolve()           # absolute: CACE joins it to root unchanged
        if _path_value(out, k) is None:
            out = re.sub(r"^(  root:.*)$", rf"\1\n  {k}: {rel}", out, count=1, flags=re.M)
        else:
            out = re.sub(rf"^  {k}:\s*\S+\s*$", f"  {k}: {rel}", out, count=1, flags=re.M)
    if templates is not None:
        if S.resolve() not in Path(templates).resolve().parents:
            raise ValueError(f"staged templates {templates} must lie in {S}")
        rel = Path(templates).resolve()
        if _path_value(out, "templates") is None:
            out = re.sub(r"^(  root:.*)$", rf"\1\n  templates: {rel}", out, count=1, flags=re.M)
        else:
            out = re.sub(r"^  templates:\s*\S+\s*$", f"  templates: {rel}", out, count=1, flags=re.M)
    ini = S / "spiceinit"
    ini.write_text(spiceinit_text())
    if re.search(r"^\s*tool:\s*ngspice\s*$", out, re.M):
        raise ValueError(f"{source}: 'tool: ngspice' without a block (write 'tool:' / 'ngspice:' / options)")
    if "spiceinit_path" in out:
        raise ValueError(f"{source}: sets spiceinit_path itself")
    out = re.sub(r"^(\s*)ngspice:\s*$", lambda mm: f"{mm.group(0)}\n{mm.group(1)}  spiceinit_path: {ini}",
                 out, flags=re.M)
    _check_staged(out, S, src_root, cdir, ini)
    y = cdir / f"{name}.yaml"
    y.write_text(out)
    return y


def _check_staged(text: str, S: Path, src_root: Path, cdir: Path, ini: Path) -> None:
    """The staged sheet as CACE reads it: root = the source folder, every output folder inside
    the stage folder, every ngspice block with our spiceinit."""
    import yaml as _yaml
    d = _yaml.safe_load(text)
    p = d["paths"]
    root = (cdir / p["root"]).resolve()
    if root != src_root:
        raise RuntimeError(f"staged root {root} is not {src_root}")
    for k in OUT_PATHS:
        if k in p and S.resolve() not in (root / p[k]).resolve().parents:
            raise RuntimeError(f"staged paths/{k} {p[k]} is outside {S}")
    for pname, par in d.get("parameters", {}).items():
        tool = par.get("tool")
        if isinstance(tool, dict) and "ngspice" in tool:
            if tool["ngspice"].get("spiceinit_path") != str(ini):
                raise RuntimeError(f"staged parameter {pname}: no spiceinit_path")


def stage_env(S: Path) -> dict:
    """The environment of a staged run: HOME in the stage, because xschem (run by CACE) writes
    $HOME/.xschem/recent_files and matplotlib (imported by CACE) its font cache under $HOME: with the
    user's HOME, every run of every worker would write the same files."""
    home = S / "home"
    home.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, HOME=str(home))


def is_staged(yaml: Path) -> bool:
    """<build root>/cace_sheets/<name>/<tag>/cace/<name>.yaml, as stage() writes it."""
    p = Path(yaml).resolve()
    return len(p.parents) > 4 and p.parents[3].name == STAGE_DIR and p.parent.name == "cace" \
        and p.parents[2].name == p.stem


def _lock(S: Path):
    import fcntl
    S.mkdir(parents=True, exist_ok=True)
    fh = open(S / "run.lock", "w")
    fcntl.flock(fh, fcntl.LOCK_EX)
    return fh


def _data_files(yaml: Path, run: Path) -> list[tuple[Path, list]]:
    """[(data file, variables)] of every ngspice run folder of a run, as CACE reads them."""
    import yaml as _yaml
    out = []
    for pname, par in _yaml.safe_load(Path(yaml).read_text())["parameters"].items():
        tool = par.get("tool")
        if not (isinstance(tool, dict) and "ngspice" in tool):
            continue
        cfg = tool["ngspice"]
        stem, suffix = Path(cfg["template"]).stem, cfg.get("suffix", ".data")
        for c in sorted((run / "parameters" / pname).glob("**/conditions.yaml")):
            d = c.parent
            out.append((d / f"{stem}_{int(d.name[4:])}{suffix}", cfg.get("variables") or []))
    return out


def verdict(rc: int, summary: str, data: list[tuple[Path, list]]) -> tuple[int, list[str]]:
    """CACE's exit code with two rules of the project on top (SIGNOFF.md 3, a zero or a NaN is never
    a pass): a judged column that is missing, empty or not a finite number (nan, inf, text) in a
    data file makes the run an error (1) -- CACE 2.13 passes a NaN (it compares with > and <); and
    a table row that says Fail makes it a failure (2) where CACE exits 0 -- CACE 2.13 does not count
    a limit missed by a value of exactly 0 (Parameter.evaluate_result: `if result[entry]:`)."""
    notes = []
    for f, var in data:
        if not f.exists():
            notes.append(f"{f}: no data file")
            continue
        rows = [l.split() for l in f.read_text().splitlines() if l.strip()]
        if not rows:
            notes.append(f"{f}: empty")
        for row in rows:
            for k, v in enumerate(var):
                if v is None:
                    continue
                if k >= len(row):
                    notes.append(f"{f}: no value for {v}")
                    continue
                try:
                    ok = math.isfinite(float(row[k]))
                except ValueError:
                    ok = False
                if not ok:
                    notes.append(f"{f}: {v} = {row[k]!r} is not a finite number")
    if notes and rc in (0, 2):
        return 1, notes
    if rc == 0 and re.search(r"\|\s*Fail\b", summary):
        return 2, ["a row of the summary says Fail while CACE exits 0"]
    return rc, notes


def run_staged(yaml: Path, params: list[str] | None = None, jobs: int | None = None,
               source: str = "schematic") -> dict:
    """Run the CACE CLI of the project venv on a staged datasheet (tool_run, GUARD_SIM hang
    guard: a time-out raises TimedOut). Returns the exit code (0 pass, 2 a spec failed, 1 error;
    CACE's, with the rules of `verdict`: rc_cace is CACE's own, notes say why they differ), the
    summary.md of the new run, wall time, the log and the run folder. Raises if a ngspice run folder
    of the run holds a .spiceinit without the one-thread line."""
    if not is_staged(yaml):
        raise ValueError(f"{yaml} is not a staged datasheet (stage() it first)")
    S = Path(yaml).resolve().parents[1]
    cace = Path(sys.executable).parent / "cace"
    cmd = [str(cace), str(yaml), "-s", source, "-j", str(tool_run.jobs(jobs)), "--no-progress-bar"]
    if params:
        cmd += ["-p", *params]
    runs = S / "runs"
    with _lock(S):
        before = set(runs.glob("RUN_*")) if runs.exists() else set()
        # CACE names a run by the second it starts: never two in one second in one folder
        while before and time.strftime("RUN_%Y-%m-%d_%H-%M-%S") in {p.name for p in before}:
            time.sleep(0.2)
        t = time.time()
        r = tool_run.run(cmd, cwd=S, guard=tool_run.GUARD_SIM, env=stage_env(S))
        wall = time.time() - t
        new = sorted(set(runs.glob("RUN_*")) - before) if runs.exists() else []
    run = new[-1] if new else None
    summary = (run / "summary.md").read_text() if run and (run / "summary.md").exists() else ""
    log = S / f"cace_{source}.log"
    log.write_text(r.stdout + r.stderr)
    # every ngspice run folder (CACE writes conditions.yaml into each) holds our .spiceinit
    sims = sorted(c.parent for c in run.glob("parameters/**/conditions.yaml")) if run else []
    bad = [d for d in sims if not (d / ".spiceinit").exists()
           or THREADS_LINE not in (d / ".spiceinit").read_text().splitlines()]
    if bad:
        raise RuntimeError(f"CACE ran ngspice without '{THREADS_LINE}' in .spiceinit: {bad[:3]}")
    rc, notes = verdict(r.returncode, summary, _data_files(yaml, run) if run else [])
    if notes:
        with open(log, "a") as fh:
            fh.write("\n[plaquad] " + "\n[plaquad] ".join(notes) + "\n")
    return dict(rc=rc, rc_cace=r.returncode, notes=notes, summary=summary, wall=wall, log=log, run=run,
                sim_dirs=sims, staged=Path(yaml))


# Judging finished results again against another datasheet, without simulating: CACE's own
# judgement (Parameter.evaluate_result, the summary of ParameterManager.summarize_datasheet, the
# exit code as cace_cli derives it) on the values CACE's ngspice parameter read from the run's
# data files (read here as parameter_ngspice.py reads them: run_<i>/<template stem>_<i><suffix>,
# space separated, column k = variables[k]). Used where a second simulation would only repeat the
# first one to show that a tighter limit fails (tests/test_06_macro_cace.py); `rejudge` of the
# run's own datasheet must give the run's own exit code and table.
_CACE_REJUDGE = r"""
import csv, json, os, sys
from pathlib import Path
from cace.parameter.parameter_manager import ParameterManager
from cace.parameter.parameter import NamedResult, ResultType
yaml, run, scratch, source, pnames = sys.argv[1], Path(sys.argv[2]), sys.argv[3], sys.argv[4], sys.argv[5:]
pm = ParameterManager()
if pm.load_datasheet(yaml, init_run_dir=False):
    sys.exit(1)
pm.run_dir = scratch
pm.set_runtime_options("netlist_source", source)
for pname in pnames:
    pm.queue_parameter(pname)
    p = pm.queued_threads.pop()
    if p.toolname != "ngspice":
        sys.exit(f"{pname}: not an ngspice parameter")
    cfg = p.config
    stem = os.path.splitext(str(cfg["template"]))[0]
    var = cfg["variables"] or []
    for v in var:
        if v is not None:
            p.add_result(NamedResult(v))
    dirs = sorted((run / "parameters" / pname).glob("run_*"))
    if not dirs or any(q.is_dir() for d in dirs for q in d.glob("run_*")):
        sys.exit(f"{pname}: no run folders, or collated ones, in {run}")
    try:
        for d in dirs:
            i = int(d.name[4:])
            with open(d / f"{stem}_{i}{cfg['suffix']}", newline="") as fh:
                for row in csv.reader(fh, delimiter=" ", skipinitialspace=True):
                    for k, e in enumerate(row):
                        if e != "" and var[k] is not None:
                            p.get_result(var[k]).values.append(float(e))
    except (OSError, ValueError, IndexError) as e:   # as CACE: a missing or unreadable result is an error
        print(f"{pname}: {e}", file=sys.stderr)
        p.result_type = ResultType.ERROR
    else:
        p.result_type = ResultType.SUCCESS
        p.evaluate_result()
    pm.results[pname] = p.results_dict
    pm.result_types[pname] = p.result_type
rc = 0
for t in pm.result_types.values():
    rc = {ResultType.ERROR: 1, ResultType.FAILURE: 2, ResultType.UNKNOWN: 3, ResultType.CANCELED: 4}.get(t, rc)
print("REJUDGE " + json.dumps(dict(rc=rc, summary=pm.summarize_datasheet())))
"""


def rejudge(run: Path, yaml: Path, params: list[str], source: str = "schematic") -> dict:
    """CACE's judgement of the data files of a finished run (its folder `run`) against the staged
    datasheet `yaml` (e.g. a scratch copy with a limit changed): exit code as the CLI gives it (0
    pass, 2 a spec failed, 1 error), summary. Writes the summary into the datasheet's stage."""
    if not is_staged(yaml):
        raise ValueError(f"{yaml} is not a staged datasheet")
    S = Path(yaml).resolve().parents[1]
    scratch = S / "rejudge"
    r = tool_run.run([sys.executable, "-c", _CACE_REJUDGE, str(yaml), str(Path(run).resolve()), str(scratch),
                      source, *params], cwd=S, guard=tool_run.GUARD_SHORT, env=stage_env(S))
    m = re.search(r"^REJUDGE (.*)$", r.stdout, re.M)
    if r.returncode != 0 or not m:
        raise RuntimeError(f"CACE re-judgement failed (exit {r.returncode}):\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    out = json.loads(m.group(1))
    data = [(f, v) for f, v in _data_files(yaml, Path(run)) if f.parts[-3] in params]
    rc, notes = verdict(out["rc"], out["summary"], data)
    scratch.mkdir(parents=True, exist_ok=True)
    (scratch / f"summary_{Path(run).name}.md").write_text(out["summary"])
    return dict(rc=rc, rc_cace=out["rc"], notes=notes, summary=out["summary"], run=Path(run), yaml=Path(yaml))


def scratch_datasheet(cell: str, tag: str, force_tolerant=(), corners=CORNER_SET,
                      qcrit: bool = True) -> Path:
    """A variant datasheet of a cell (e.g. a non-tolerant node given a 'recovered' spec),
    staged as any run: BUILD_ROOT/cace_sheets/<cell>/<tag>/cace/<cell>.yaml."""
    return stage(yaml_path(cell), tag, datasheet_yaml(cell, force_tolerant, qcrit=qcrit, corners=corners))


def run_cace(yaml: Path, params: list[str] | None = None, jobs: int | None = None,
             source: str = "schematic") -> dict:
    """CACE on a datasheet: a committed one is staged first (tag 'committed'), a staged one
    (scratch_datasheet, stage) runs as it is. -j is tool_run.jobs(jobs)."""
    y = Path(yaml) if is_staged(yaml) else stage(Path(yaml))
    return run_staged(y, params, jobs, source)


def check() -> list[str]:
    """Committed bench/template/yaml against the generator (drift)."""
    bad = []
    for cell in CELLS:
        if bench_path(cell).read_text() != bench_text(cell):
            bad.append(str(bench_path(cell).relative_to(ROOT)))
        if template_path(cell).read_text() != template_text(cell):
            bad.append(str(template_path(cell).relative_to(ROOT)))
        if cell in OWN_YAML and yaml_path(cell).read_text() != datasheet_yaml(cell):
            bad.append(str(yaml_path(cell).relative_to(ROOT)))
    return bad


# ---------------------------------------------------------------------------------------------
# plain runner
# ---------------------------------------------------------------------------------------------
_NET: dict = {}


def bench_netlist(cell: str) -> str:
    if cell not in _NET:
        ngspice.prepare_dir(BUILD / cell / "net")     # a testbench deck: one thread, though only read
        p = xschem_netlist(bench_path(cell), BUILD / cell / "net", subckt=False)
        _NET[cell] = p.read_text()
    return _NET[cell]


def _set(text: str, pattern: str, repl: str) -> str:
    new, n = re.subn(pattern, repl, text, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"bench netlist: pattern {pattern!r} matched {n} times")
    return new


@dataclass(frozen=True)
class StrikeCase:
    cell: str
    node: str
    value: int
    charge: float = 50e-15          # coulombs
    corner: str = "tt"
    shape: str = "bulk130"
    qsearch: bool = False
    vdd: float | None = None        # default: the corner's
    temp: float | None = None

    @property
    def tag(self) -> str:
        return (f"{self.cell}_{self.node}_{self.value}_{self.charge * 1e15:g}fC_{self.corner}_"
                f"{self.shape}{'_q' if self.qsearch else ''}")


def deck_text(case: StrikeCase) -> str:
    if case.node not in STORAGE[case.cell]:
        raise ValueError(f"{case.node} is not a storage node of {case.cell}")
    c = ngspice.CORNERS[case.corner]
    vdd = case.vdd if case.vdd is not None else float(c["vdd"])
    temp = case.temp if case.temp is not None else float(c["temp"])
    tr, tf = SHAPES[case.shape]
    t = bench_netlist(case.cell)
    vals = {"vdd": f"{vdd:g}", "value": str(int(case.value)), "q": f"{case.charge:.6g}",
            "tau_r": f"{tr:g}", "tau_f": f"{tf:g}", "qsearch": str(int(case.qsearch))}
    for k, v in vals.items():
        t = _set(t, rf"^\.param {k}=\S+\s*$", f".param {k}={v}")
    t = _set(t, r"^\.temp\s+\S+\s*$", f".temp {temp:g}")
    # the corner's kit models as every bench loads them (ngspice.model_lib: 0.1 s instead of 6.5 s)
    t = _set(t, r"^\.lib\s+\S+sky130\.lib\.spice\s+\S+\s*$", ngspice.model_lib(c["model"]).replace("\\", "\\\\"))
    t = _set(t, r"^(Istrike\s+)x1\.\S+", rf"\g<1>x1.{case.node}")
    t = _set(t, r"^\.param cls_s=\{cls_\w+\}\s*$", f".param cls_s={{cls_{case.node}}}")
    return t


def run_case(case: StrikeCase) -> dict:
    d = BUILD / case.cell / "runs" / case.tag
    deck = d / "tb_strike.spice"
    d.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text(case))
    out = ngspice.run(deck)          # ngspice.run sets the hang guard
    res = ngspice.results(out)
    code = res.get("strike_result", math.nan)
    data = (d / OUT_PLAIN).read_text().split() if (d / OUT_PLAIN).exists() else []
    cls = CODES.get(int(code), "error") if not math.isnan(code) else "error"
    q = res.get("qcrit_fC", math.nan)
    return dict(case=case, code=code, result=cls,
                qcrit_fC=(math.inf if q >= Q_HI * 1e15 else q) if case.qsearch else None,
                finals={n: res.get(f"f_{n.lower()}", math.nan) for n in STORAGE[case.cell]},
                datafile=data)


def run_cases(cases: list[StrikeCase], jobs: int | None = 3) -> list[dict]:
    for c in {k.cell for k in cases}:   # netlist once per cell before the threads start
        bench_netlist(c)
    with ThreadPoolExecutor(max_workers=tool_run.jobs(jobs)) as ex:
        return list(ex.map(run_case, cases))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("draw", help="write tb_strike.sch, CACE templates and datasheets")
    sub.add_parser("check", help="fail if the committed files differ from the generator")
    sub.add_parser("snippet", help="print the strike parameters for cells/qccm12t/cace/qccm12t.yaml")
    c = sub.add_parser("cace", help="CACE on a staged copy of a datasheet (cells|blocks/<x>/cace/<x>.yaml)")
    c.add_argument("yaml", type=Path)
    c.add_argument("-p", "--params", nargs="+")
    c.add_argument("-s", "--source", default="schematic")
    c.add_argument("-j", "--jobs", type=int, default=None)
    r = sub.add_parser("run", help="plain runner on one case")
    r.add_argument("cell")
    r.add_argument("node")
    r.add_argument("value", type=int)
    r.add_argument("charge_fC", type=float, nargs="?", default=50.0)
    r.add_argument("corner", nargs="?", default="tt")
    r.add_argument("--shape", default="bulk130", choices=list(SHAPES))
    r.add_argument("--qcrit", action="store_true")
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        for p in draw():
            print(p.relative_to(ROOT))
    elif a.cmd == "check":
        bad = check()
        for b in bad:
            print("out of date:", b)
        return 1 if bad else 0
    elif a.cmd == "cace":
        if a.yaml.resolve() == (ROOT / "blocks/plaquad/cace/plaquad.yaml").resolve():
            print("the macro's datasheet: python -m plaquad.flow.plaquad_cace run (its DUT on the shared models)")
            return 1
        x = run_cace(a.yaml, a.params, a.jobs, a.source)
        print(x["summary"])
        print(f"exit {x['rc']} in {x['wall']:.0f} s; run {x['run']}; log {x['log']}")
        return x["rc"]
    elif a.cmd == "snippet":
        print(strike_params_yaml("qccm12t"), end="")
    else:
        t = time.time()
        r = run_case(StrikeCase(a.cell, a.node, a.value, a.charge_fC * 1e-15, a.corner, a.shape, a.qcrit))
        print(f"{a.cell} {a.node}={a.value} {a.charge_fC:g} fC {a.corner} {a.shape}: "
              f"{r['result']} (code {r['code']:g})" +
              (f", Qcrit {r['qcrit_fC']:.2f} fC" if a.qcrit else "") + f"  [{time.time() - t:.1f} s]")
        print("  finals:", " ".join(f"{n}={v:.3f}" for n, v in r["finals"].items()))
        return 0 if r["result"] != "error" else 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
