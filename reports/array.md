# Array (blocks/array): 16 x 16 QCCM12T — layout sign-off

Written by `python -m plaquad.layout.array_flow report` from the runs of `signoff` and `rc` (build/array/signoff.json, build/array/rc.json); every figure below is from those runs.

## Area

- array block (FIXED_BBOX, incl. WL pin stubs, supply straps, BL stubs): **77.400 x 58.860 um = 4555.8 um²**
- 256 cells alone: 4103.9 um² (4.600 x 3.485 um each); array efficiency 90.1 %
- brief macro limit 0.04 mm² = 40000 um²: the array uses 11.4 % of it
- of the overhead, 7 row-pair gaps of 0.30 um (163 um²): the cell's bottom edge (BL/BLN contacts 0.04 um from the edge, via2 and metal3 jumper at the edge) does not abut its own mirror image (1792 Magic / 1568 KLayout errors with no gap: licon.2, li.3, mcon.2, via2.2); the cell's 2x2 sign-off tile only ever abutted its top edge and its x=W edge. See blocks/array/README.md.

## DRC

| check | Magic drc(full) | KLayout sky130A_mr.drc (feol, beol, offgrid) |
|---|---|---|
| hierarchical array | 0 | 0 |
| flattened array (Magic) | 0 | - |

Run time (Magic both + KLayout, 2 threads): 7.7 s.

## LVS

netgen (kit setup) layout extraction vs `netlist.cell_netlist('array')` (xschem, LVS mode): **Circuits match uniquely.**, property errors: False, pin mismatches: 0. qccm12t is matched as a subcircuit (12 devices), then the array (256 instances); 268 X-lines in the layout netlist. Run time 10.5 s.

## PEX

Flattened R+C extraction (Magic extresist, tolerance 10): 3072 devices, 18965 R, 31492 C in `build/array/pex/array_pex.spice` (pins in schematic order); run time 11.4 s — full RC is practical, no C-only fallback needed.

### Bit-line and word-line loads (for the column and row-decoder designers)

| line | C wiring+coupling (PEX) fF | C total (AC, PEX + devices) fF | per cell fF | line R (metal, ohm) | per cell ohm | geometry | Magic lumped R ohm | largest branch R ohm |
|---|---|---|---|---|---|---|---|---|
| BL0 | 29.57 | 38.15 | 2.384 | 24.52 | 1.533 | m2 58.86 um x 0.30 um, 196 sq | 17.819 | 245.94 |
| BL7 | 33.03 | 41.61 | 2.601 | 24.52 | 1.533 | m2 58.86 um x 0.30 um, 196 sq | 17.819 | 245.94 |
| BLN7 | 37.43 | 46.00 | 2.875 | 24.23 | 1.514 | m2 58.86 um x 0.30 um, 194 sq | 17.828 | 240.15 |
| WL0 | 35.65 | 59.19 | 3.699 | 41.09 | 2.568 | m1 75.60 um x 0.23 um, 329 sq | 24.983 | 359.89 |
| WL7 | 39.53 | 63.08 | 3.942 | 41.09 | 2.568 | m1 75.60 um x 0.23 um, 329 sq | 24.983 | 359.89 |
| BLN0 | 37.43 | 46.00 | 2.875 | 24.23 | 1.514 | m2 58.86 um x 0.30 um, 194 sq | 17.828 | 240.15 |

WL7 with the word line on (1.8 V, row 7 reading): C total 62.96 fF.
Sheet resistance used (kit Magic tech file): {'m1': 0.125, 'm2': 0.125, 'poly': 48.2} ohm/sq. Run time of the R/C figures: 132.0 s.

C total: ngspice AC at 1 MHz on the PEX netlist, tt, VDDA 1.8 V, bit lines at 1.8 V, word lines at 0 V (unless stated), every other line AC-grounded; two lines per run 90° apart. Line R: Magic's extresist lumps a straight metal line into one node, so the metal R is from the line's extracted geometry (squares of the merged polygon) x sheet R; the contact/via branches to each cell (largest shown: licon contact on a bit line, the poly between the cell's WL contact and an access gate on a word line) are the PEX netlist's. Line R is end to end, pin to the far cell.

## Spacing check (storage-node separation across all neighbours)

`plaquad/flow/spacing_check.py` on the array GDS: the cell's node diffusions placed by each of the 256 instance transforms, every protected pair (I1/I3, I1/I4, I2/I4) measured between every two cells whose abutment boxes come within the rule (1860 ordered pairs: side, top/bottom, corner and across-gap neighbours). The array adds two abutments that the cell's 2x2 tile never had (the cells' x=0 edges face each other between columns 1|2, and the bottom edges across the row-pair gap): I1/I4 falls from 3.278 (tile) to 3.188 um and I2/I4 from 2.850 to 2.170 um, both above the 1.5 um rule.

```
spacing check array: build/array/drc/array.gds  (tile: build/array/drc/array.gds, 256 cells), cell qccm12t, 1860 neighbour pairs
pair     scope                       distance um  rule um  result
I1/I3    in-cell                           1.550    1.500  PASS
I1/I4    in-cell                           2.901    1.500  PASS
I2/I4    in-cell                           1.730    1.500  PASS
I1/I3    across cells (256 placed)         1.800    1.500  PASS
I1/I4    across cells (256 placed)         3.188    1.500  PASS
I2/I4    across cells (256 placed)         2.170    1.500  PASS
spacing check PASS
```

