"""Device-list data types (Fet, Inst, Circuit), xschem symbol pin reading, and a grid writer.

The cells and blocks are drawn in xschem with wires; their .sch/.sym are the source and are
edited in xschem (issue 11). What stays here: the data types the *_defs modules use for their
device lists, `sym_pins` (pin positions read from a .sym, for benches that place a symbol), and
the grid writer (`write_sch`/`write_sym`, a net label on every terminal) kept for the generated
array tiling (array_defs) - the one schematic that is generated, as arrays are.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

HDR = "v {xschem version=3.4.4 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
FET_SYM = {"n": "sky130_fd_pr/nfet_01v8.sym", "p": "sky130_fd_pr/pfet_01v8.sym"}
FET_PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}


@dataclass
class Fet:
    name: str          # e.g. N1, P3 (the paper's names are kept)
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float = 0.15
    nf: int = 1


@dataclass
class Inst:
    name: str          # e.g. x3
    sym: str           # symbol path relative to the repo (or a library symbol)
    conn: dict         # pin name -> net
    attrs: str = ""


@dataclass
class Circuit:
    name: str
    pins: list                      # [(name, 'in'|'out'|'inout')]
    fets: list = field(default_factory=list)
    insts: list = field(default_factory=list)
    text: str = ""                  # free comment shown on the sheet


def _lab(x, y, net, flip=False):
    rot = "2 0" if flip else "0 0"
    return f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l_{x}_{y} lab={net}}}\n"


def sym_pins(sym_path: Path) -> dict:
    """Pin name -> (x, y) centre, read from a .sym file's pin boxes."""
    pins = {}
    for line in sym_path.read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def write_sch(c: Circuit, path: Path, sym_root: Path, per_row: int = 8) -> None:
    out = [HDR]
    if c.text:
        out.append(f"T {{{c.text}}} 0 -260 0 0 0.3 0.3 {{}}\n")
    # ports on the left
    for i, (p, d) in enumerate(ordered_pins(c)):
        sym = {"in": "ipin.sym", "out": "opin.sym"}.get(d, "iopin.sym")
        y = -200 + 30 * i
        out.append(f"C {{{sym}}} -300 {y} 0 0 {{name=p{i} lab={p}}}\n")
    for k, f in enumerate(c.fets):
        x, y = 160 * (k % per_row), 140 * (k // per_row)
        attrs = f"name={f.name} W={f.w} L={f.l} nf={f.nf} mult=1 model={'nfet_01v8' if f.kind == 'n' else 'pfet_01v8'} spiceprefix=X"
        out.append(f"C {{{FET_SYM[f.kind]}}} {x} {y} 0 0 {{{attrs}}}\n")
        for pin, net in (("D", f.d), ("G", f.g), ("S", f.s), ("B", f.b)):
            px, py = FET_PINS[f.kind][pin]
            out.append(_lab(x + px, y + py, net, flip=(pin != "G")))
    base_y = 140 * ((len(c.fets) + per_row - 1) // per_row) + 200
    for k, ins in enumerate(c.insts):
        x, y = 400 * (k % 6), base_y + 400 * (k // 6)
        sp = sym_root / ins.sym
        pins = sym_pins(sp)
        rel = os.path.relpath(sp, path.parent)
        out.append(f"C {{{rel}}} {x} {y} 0 0 {{name={ins.name} {ins.attrs}}}\n")
        for pin, net in ins.conn.items():
            px, py = pins[pin]
            out.append(_lab(x + px, y + py, net, flip=px > 0))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(out))


def ordered_pins(c: Circuit) -> list:
    """Inputs first, then outputs/inouts: the symbol's pin order and so the .subckt order."""
    return [p for p in c.pins if p[1] == "in"] + [p for p in c.pins if p[1] != "in"]


def write_sym(c: Circuit, path: Path) -> None:
    """A plain box symbol: inputs left, outputs and inouts right, pin pitch 20."""
    left = [p for p in c.pins if p[1] == "in"]
    right = [p for p in c.pins if p[1] != "in"]
    h = 20 * max(len(left), len(right), 1) + 20
    out = [
        "v {xschem version=3.4.4 file_version=1.2}\nG {}\n",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}\n',
        "V {}\nS {}\nE {}\n",
        f"B 4 -80 -20 80 {h - 20} {{}}\n",
        f"T {{@symname}} -70 {h - 15} 0 0 0.25 0.25 {{}}\nT {{@name}} -70 -40 0 0 0.25 0.25 {{}}\n",
    ]
    for i, (p, d) in enumerate(left):
        y = 20 * i
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={p} dir={d}}}\n")
        out.append(f"L 4 -100 {y} -80 {y} {{}}\nT {{{p}}} -75 {y - 6} 0 0 0.15 0.15 {{}}\n")
    for i, (p, d) in enumerate(right):
        y = 20 * i
        out.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={p} dir={d}}}\n")
        out.append(f"L 4 80 {y} 100 {y} {{}}\nT {{{p}}} 75 {y - 6} 0 1 0.15 0.15 {{}}\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(out))
