# dnu16t — the project's own 16T double-node-upset peer cell (after Liu et al.)

Schematic `xschem/dnu16t.sch` (nfet_01v8 / pfet_01v8, 1.8 V): eight nodes A..H, each a pfet/nfet
pair gated by nodes of the other class; the gate map is the one the reconstruction search chose
(docs/hand_analysis.md section 1.4, `scripts/gate_map_search.py`). Read-out A, E to BL and B, F to
BLN (N9..N12, 0.42/0.15); pull-ups 0.42/0.15, pull-downs 0.65/0.15. A strike peer only (no layout).

![dnu16t schematic](dnu16t.svg)

(Drawn in xschem, wired: supplies up, ground down; nodes A..H left to right. `make svg` re-renders this
picture headless from `xschem/dnu16t.sch`; tests/test_01_cell_schematics.py holds the drawing's netlist
equal to the one before the redraw.)
