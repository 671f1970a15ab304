# Cell areas (layout, Release 1b)

Written by `python -m plaquad.benches.bench_layout` from the committed layouts (`cells/<cell>/mag/<cell>.mag`). Area = the abutment box that the array repeats (Magic FIXED_BBOX), sky130A logic rules, own drawing.

| cell | width um | height um | area um^2 | DRC magic cell/tile | DRC klayout cell/tile | LVS | spacing |
|---|---|---|---|---|---|---|---|
| qccm12t | 4.600 | 3.485 | 16.031 | 0/0 | 0/0 | match | PASS |
| sram6t | 2.640 | 3.195 | 8.435 | 0/0 | 0/0 | match | n/a |
| qccm10t | 4.600 | 3.485 | 16.031 | 0/0 | 0/0 | match | PASS |

| figure | value |
|---|---|
| QCCM12T / 6T area ratio (this layout) | **1.901** |
| paper ratio, TABLE 1 of Yan et al. (8.71 / 4.35) | 2.002 (compared, not a limit) |
| brief limit (spec row `cell_area_ratio`) | <= 2.5 (margin +0.599) |
| QCCM10T / 6T (this layout; paper 7.79 / 4.35 = 1.791) | 1.901 |

Both cells use the same devices (pull-down 0.65/0.15, access 0.42/0.15, pull-up 0.42/0.15), the same rules and the same in-cell taps. The 6T is a conventional strip cell (two straight inverter gates); the QCCM12T is a four-column cell whose storage nodes are ordered I1 I2 I3 I4 so that the pairs the circuit does not protect are at least `storage_node_separation_min` apart (spec/layout_rules.csv); that separation is what sets its column pitch. The QCCM10T is the same floor plan without N7/N8 and their bit-line jumpers: it keeps the 12T's pitch, because the node separation, not the device count, sets the width, so it saves no area in this style.

Spacing check of qccm12t (plaquad/flow/spacing_check.py):

```
spacing check qccm12t: build/qccm12t/drc/qccm12t.gds  (tile: build/qccm12t/drc/tile_qccm12t.gds, 4 cells)
pair     scope                       distance um  rule um  result
I1/I3    in-cell                           1.550    1.500  PASS
I1/I4    in-cell                           2.901    1.500  PASS
I2/I4    in-cell                           1.730    1.500  PASS
I1/I3    across cells (2x2 tile)           1.800    1.500  PASS
I1/I4    across cells (2x2 tile)           3.278    1.500  PASS
I2/I4    across cells (2x2 tile)           2.850    1.500  PASS
spacing check PASS
```

Spacing check of qccm10t (plaquad/flow/spacing_check.py):

```
spacing check qccm10t: build/qccm10t/drc/qccm10t.gds  (tile: build/qccm10t/drc/tile_qccm10t.gds, 4 cells)
pair     scope                       distance um  rule um  result
I1/I3    in-cell                           1.550    1.500  PASS
I1/I4    in-cell                           2.901    1.500  PASS
I2/I4    in-cell                           1.730    1.500  PASS
I1/I3    across cells (2x2 tile)           1.800    1.500  PASS
I1/I4    across cells (2x2 tile)           3.278    1.500  PASS
I2/I4    across cells (2x2 tile)           2.850    1.500  PASS
spacing check PASS
```
