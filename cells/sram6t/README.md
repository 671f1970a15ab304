# sram6t — the project's own 6T peer cell

Schematic `xschem/sram6t.sch` (nfet_01v8 / pfet_01v8, 1.8 V): storage nodes Q, QB; pull-ups
PU1/PU2 0.42/0.15, pull-downs PD1/PD2 0.65/0.15, access PG1 (BL-Q), PG2 (BLN-QB) 0.42/0.15 —
the same devices as the QCCM12T, so the area ratio compares layouts, not sizing.

![sram6t schematic](sram6t.svg)

(Drawn in xschem, wired: supplies up, ground down. `make svg` re-renders this
picture headless from `xschem/sram6t.sch`; tests/test_01_cell_schematics.py holds the drawing's netlist
equal to the one before the redraw.)

| pin | dir | layout |
|---|---|---|
| WL  | in    | poly across the cell (y 0.470-0.620) + metal1 strap (y 0.505-0.735) |
| BL  | inout | metal2, x 0.110-0.410, full height |
| BLN | inout | metal2, x 2.230-2.530, full height |
| VDD | inout | metal1 rail y 2.880-3.195 over the n-tap strip (top edge) |
| VSS | inout | metal1 rail y 0.000-0.315 over the p-tap strip (bottom edge) |

## Layout

`mag/sram6t.mag`, drawn by the Magic script `mag/sram6t.tcl` (the source; `python -m
plaquad.flow.layout_flow draw sram6t` checks that it still reproduces the .mag). sky130A logic rules.

- **Size 2.640 x 3.195 um = 8.435 um²** (abutment box). Abuts mirrored in X and Y; the tap
  strips and rails at the top and bottom edges are shared with the Y-mirrored neighbour.
- **Floor plan (strip cell).** One n strip BL|PG1|Q|PD1|VSS|PD2|QB|PG2|BLN under one p strip
  Q|PU1|VDD|PU2|QB; each inverter gate is one straight vertical poly through both strips. The
  word-line poly runs under the n strip and the access gates drop into it. The two gate
  contacts sit side by side in the n-p spacing; Q reaches PD2/PU2's gate on a metal1 track over
  the spacing, QB reaches PD1/PU1's gate on a metal1 track over the n strip.
- Taps in every cell (p-tap strip at the bottom edge, n-tap strip at the top edge).

## Sign-off status (`make drc|lvs|pex BLOCK=sram6t`, tests/test_02_cell_layout.py)

| check | result |
|---|---|
| Magic drc(full), cell / 2x2 mirrored tile | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), cell / tile | 0 / 0 |
| netgen LVS vs xschem LVS netlist | Circuits match uniquely, no property errors, pins matched (6 devices) |
| PEX (R+C) | `build/sram6t/pex/sram6t_pex.spice`, pins in schematic order, 37 R, 49 C |

Extracted wiring and coupling capacitance per net (fF): WL 1.51, BL 0.84, BLN 0.83, Q 1.31,
QB 1.33.

This 6T is a logic-rule cell of the same style and rules as the QCCM12T, not a foundry
bit cell with relaxed SRAM rules (those are smaller); QCCM12T / 6T = 1.90 (`reports/cell_area.md`).
