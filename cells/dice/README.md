# dice — the project's own DICE peer cell (Calin et al.)

Schematic `xschem/dice.sch` (nfet_01v8 / pfet_01v8, 1.8 V): four nodes A-B-C-D-A, node X's pfet
gated by the previous node and its nfet by the next; A, C hold Q, B, D hold QN. Pull-ups 0.42/0.15,
pull-downs 0.65/0.15, access N5 (BL-A), N6 (BLN-B), N7 (BL-C), N8 (BLN-D) 0.42/0.15. A strike
peer only (no layout): tests/test_01_cell_strike.py.

![dice schematic](dice.svg)

(Drawn in xschem, wired: supplies up, ground down; the ring A-B-C-D left to right. `make svg` re-renders this
picture headless from `xschem/dice.sch`; tests/test_01_cell_schematics.py holds the drawing's netlist
equal to the one before the redraw.)
