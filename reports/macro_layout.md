# Macro layout (blocks/plaquad/mag/plaquad.mag)

Written by `python -m plaquad.bench_macro_layout` (campaign); layout drawn by
`blocks/plaquad/mag/plaquad.tcl`, which `python -m plaquad.macro_layout` writes.

Macro bounding box 144.510 x 98.960 um = **14300.7 um2 = 0.01430 mm2** (limit 0.04 mm2, aim 0.015 mm2).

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
| (all blocks) | | | | 12672.9 | 88.6 % |
| routing, gaps, pins | | | | 1627.8 | 11.4 % |

| check | result | time (s) |
|---|---|---|
| Magic drc(full), hierarchical | 0 | |
| Magic drc(full), flattened | 0 | |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 | 22 |
| netgen LVS vs blocks/plaquad/xschem/plaquad.sch | Circuits match uniquely., no property errors; 659 X lines (devices and sub-cells) in the extracted netlist | 32 |

Pins (bottom edge; signals metal3, supplies metal4):

Layout coordinates (um); the macro's bounding box is (0.000, 0.000) - (144.510, 98.960).

| pin | layer | x1 | y1 | x2 | y2 |
|---|---|---|---|---|---|
| CLK | metal3 | 5.630 | 0.000 | 5.970 | 0.900 |
| CE | metal3 | 128.430 | 0.000 | 128.770 | 0.900 |
| WE | metal3 | 116.430 | 0.000 | 116.770 | 0.900 |
| A0 | metal3 | 19.630 | 0.000 | 19.970 | 0.900 |
| A1 | metal3 | 10.030 | 0.000 | 10.370 | 0.900 |
| A2 | metal3 | 22.030 | 0.000 | 22.370 | 0.900 |
| A3 | metal3 | 10.830 | 0.000 | 11.170 | 0.900 |
| A4 | metal3 | 22.830 | 0.000 | 23.170 | 0.900 |
| DIN0 | metal3 | 140.430 | 0.000 | 140.770 | 0.900 |
| DIN1 | metal3 | 117.230 | 0.000 | 117.570 | 0.900 |
| DIN2 | metal3 | 129.230 | 0.000 | 129.570 | 0.900 |
| DIN3 | metal3 | 141.230 | 0.000 | 141.570 | 0.900 |
| DIN4 | metal3 | 118.030 | 0.000 | 118.370 | 0.900 |
| DIN5 | metal3 | 130.030 | 0.000 | 130.370 | 0.900 |
| DIN6 | metal3 | 142.030 | 0.000 | 142.370 | 0.900 |
| DIN7 | metal3 | 118.830 | 0.000 | 119.170 | 0.900 |
| SLEEP | metal3 | 1.630 | 0.000 | 1.970 | 0.900 |
| DOUT0 | metal3 | 11.630 | 0.000 | 11.970 | 0.900 |
| DOUT1 | metal3 | 23.630 | 0.000 | 23.970 | 0.900 |
| DOUT2 | metal3 | 34.830 | 0.000 | 35.170 | 0.900 |
| DOUT3 | metal3 | 46.830 | 0.000 | 47.170 | 0.900 |
| DOUT4 | metal3 | 58.830 | 0.000 | 59.170 | 0.900 |
| DOUT5 | metal3 | 70.830 | 0.000 | 71.170 | 0.900 |
| DOUT6 | metal3 | 82.830 | 0.000 | 83.170 | 0.900 |
| DOUT7 | metal3 | 94.830 | 0.000 | 95.170 | 0.900 |
| VDD | metal4 | 139.510 | 0.000 | 141.510 | 1.000 |
| VRET | metal4 | 133.510 | 0.000 | 135.510 | 1.000 |
| VSS | metal4 | 136.510 | 0.000 | 138.510 | 1.000 |
