# qccm10t — quadruple cross-coupled 10T bit cell (Yan et al. 2019)

Schematic `xschem/qccm10t.sch`: the QCCM12T storage core (I1..I4, P1..P4, N1..N4) with two
access devices, N5 (BL-I1) and N6 (BLN-I4), 0.42/0.15. Pins WL, BL, BLN, VDD, VSS.

![qccm10t schematic](qccm10t.svg)

(Drawn in xschem, wired: supplies up, ground down; the same ring as QCCM12T with two access devices. `make svg` re-renders this
picture headless from `xschem/qccm10t.sch`; tests/test_01_cell_schematics.py holds the drawing's netlist
equal to the one before the redraw.)

## Layout

`mag/qccm10t.mag`, drawn by `mag/qccm10t.tcl`, which runs the QCCM12T drawing script
(`cells/qccm12t/mag/qccm12t.tcl`, floor plan described in `cells/qccm12t/README.md`) without
the access devices of I2 and I3 and without their bit-line jumpers.

- Size 4.600 x 3.485 um = 16.031 um², the QCCM12T pitch and pin positions: the storage-node
  separation (`spec/layout_rules.csv`), not the device count, sets the width, so dropping N7/N8
  saves no area in this floor plan (paper TABLE 1: 7.79 vs 8.71). It is a drop-in footprint
  for the QCCM12T array.
- Magic drc(full) 0 / 0 and KLayout sky130A_mr.drc 0 / 0 (cell / 2x2 mirrored tile); netgen LVS
  "Circuits match uniquely", no property errors, 10 devices; spacing check PASS with the
  QCCM12T distances (I1/I3 1.550, I1/I4 2.901, I2/I4 1.730 um in the cell; 1.800, 3.278,
  2.850 um to abutting cells; rule 1.5 um).
- PEX: `build/qccm10t/pex/qccm10t_pex.spice`; extracted wiring/coupling C (fF): WL 1.93,
  BL 0.98, BLN 0.98, I1 3.04, I2 1.70, I3 1.50, I4 2.30.

Checked by `make drc|lvs|pex BLOCK=qccm10t` and tests/test_02_cell_layout.py.
