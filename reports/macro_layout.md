# Macro layout (blocks/plaquad/mag/plaquad.mag)

Written by `python -m plaquad.bench_macro_layout` (campaign); layout drawn by
`blocks/plaquad/mag/plaquad.tcl`, which `python -m plaquad.macro_layout` writes.

Macro bounding box 144.210 x 98.960 um = **14271.0 um2 = 0.01427 mm2** (limit 0.04 mm2, aim 0.015 mm2).

![floorplan](macro_floorplan.png)

| block | placed | w x h (um) | area each (um2) | total (um2) | share of macro |
|---|---|---|---|---|---|
| array | 1 | 77.400 x 58.860 | 4555.8 | 4555.8 | 31.9 % |
| control | 1 | 37.710 x 59.360 | 2238.5 | 2238.5 | 15.7 % |
| rowdec | 1 | 26.900 x 58.860 | 1583.3 | 1583.3 | 11.1 % |
| senseamp | 8 | 9.200 x 15.600 | 143.5 | 1148.2 | 8.0 % |
| pq_dlat | 15 | 12.000 x 6.000 | 72.0 | 1080.0 | 7.6 % |
| colpath | 8 | 9.200 x 14.000 | 128.8 | 1030.4 | 7.2 % |
| pq_outlat | 8 | 12.000 x 6.000 | 72.0 | 576.0 | 4.0 % |
| pq_colsel | 1 | 43.200 x 6.000 | 259.2 | 259.2 | 1.8 % |
| header | 1 | 24.000 x 6.000 | 144.0 | 144.0 | 1.0 % |
| pq_latctl | 1 | 9.600 x 6.000 | 57.6 | 57.6 | 0.4 % |
| (all blocks) | | | | 12672.9 | 88.8 % |
| routing, gaps, pins | | | | 1598.1 | 11.2 % |

| check | result | time (s) |
|---|---|---|
| Magic drc(full), hierarchical | 0 | |
| Magic drc(full), flattened | 0 | |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 | 23 |
| netgen LVS vs blocks/plaquad/xschem/plaquad.sch | Circuits match uniquely., no property errors; 659 X lines (devices and sub-cells) in the extracted netlist | 32 |
