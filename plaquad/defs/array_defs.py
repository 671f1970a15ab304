"""The bit-cell array `array`: 16 rows x 16 columns of QCCM12T (256 bits), as drawn.

Ports: WL0..WL15 (row r's word line), BL0..BL15 / BLN0..BLN15 (column c's bit-line pair),
VDDA (the array supply, driven by the power-gating header, a net of its own, separate from the
periphery VDD) and VSS.  Cell x_r<r>_c<c> sits in row r, column c; every cell's VDD pin is
on VDDA.

`python -m plaquad.defs.array_defs` redraws blocks/array/xschem/array.sch|.sym with the project's
schematic writer helpers (plaquad/flow/xsch.py): the 256 cell symbols are placed on a 16 x 16
grid like the layout (row 0 at the bottom), each pin joined to its net by a label.
The layout is drawn by blocks/array/mag/array.tcl.
"""
from __future__ import annotations

import os
from pathlib import Path

from plaquad.flow.xsch import HDR, Circuit, _lab, ordered_pins, sym_pins, write_sym

ROOT = Path(__file__).resolve().parents[2]
ROWS = COLS = 16
CELL_SYM = "cells/qccm12t/xschem/qccm12t.sym"

PINS = ([(f"WL{r}", "in") for r in range(ROWS)]
        + [(f"BL{c}", "inout") for c in range(COLS)] + [(f"BLN{c}", "inout") for c in range(COLS)]
        + [("VDDA", "inout"), ("VSS", "inout")])


def cell_conn(r: int, c: int) -> dict:
    return {"WL": f"WL{r}", "BL": f"BL{c}", "BLN": f"BLN{c}", "VDD": "VDDA", "VSS": "VSS"}


def array() -> Circuit:
    return Circuit("array", PINS, text="array: 16 x 16 QCCM12T, row r on WL<r>, column c on BL<c>/BLN<c>, cells on VDDA")


def write_array_sch(path: Path) -> None:
    c = array()
    out = [HDR, f"T {{{c.text}}} 0 -260 0 0 0.3 0.3 {{}}\n"]
    for i, (p, d) in enumerate(ordered_pins(c)):
        sym = {"in": "ipin.sym", "out": "opin.sym"}.get(d, "iopin.sym")
        out.append(f"C {{{sym}}} -300 {-200 + 30 * i} 0 0 {{name=p{i} lab={p}}}\n")
    sp = ROOT / CELL_SYM
    pins = sym_pins(sp)
    rel = os.path.relpath(sp, path.parent)
    for r in range(ROWS):
        for col in range(COLS):
            x, y = 320 * col, 160 * (ROWS - 1 - r)      # row 0 drawn at the bottom, as in layout
            out.append(f"C {{{rel}}} {x} {y} 0 0 {{name=x_r{r}_c{col}}}\n")
            for pin, net in cell_conn(r, col).items():
                px, py = pins[pin]
                out.append(_lab(x + px, y + py, net, flip=px > 0))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(out))


def draw() -> None:
    d = ROOT / "blocks" / "array" / "xschem"
    write_sym(array(), d / "array.sym")
    write_array_sch(d / "array.sch")


if __name__ == "__main__":
    draw()
