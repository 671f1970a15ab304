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

Pins (bottom edge; signals metal3, supplies metal4):

Layout coordinates (um); the macro's bounding box is (2.300, -2.000) - (146.510, 96.960).

| pin | layer | x1 | y1 | x2 | y2 |
|---|---|---|---|---|---|
| CLK | metal3 | 7.630 | -2.000 | 7.970 | -1.100 |
| CE | metal3 | 130.430 | -2.000 | 130.770 | -1.100 |
| WE | metal3 | 118.430 | -2.000 | 118.770 | -1.100 |
| A0 | metal3 | 21.630 | -2.000 | 21.970 | -1.100 |
| A1 | metal3 | 12.030 | -2.000 | 12.370 | -1.100 |
| A2 | metal3 | 24.030 | -2.000 | 24.370 | -1.100 |
| A3 | metal3 | 12.830 | -2.000 | 13.170 | -1.100 |
| A4 | metal3 | 24.830 | -2.000 | 25.170 | -1.100 |
| DIN0 | metal3 | 142.430 | -2.000 | 142.770 | -1.100 |
| DIN1 | metal3 | 119.230 | -2.000 | 119.570 | -1.100 |
| DIN2 | metal3 | 131.230 | -2.000 | 131.570 | -1.100 |
| DIN3 | metal3 | 143.230 | -2.000 | 143.570 | -1.100 |
| DIN4 | metal3 | 120.030 | -2.000 | 120.370 | -1.100 |
| DIN5 | metal3 | 132.030 | -2.000 | 132.370 | -1.100 |
| DIN6 | metal3 | 144.030 | -2.000 | 144.370 | -1.100 |
| DIN7 | metal3 | 120.830 | -2.000 | 121.170 | -1.100 |
| SLEEP | metal3 | 3.630 | -2.000 | 3.970 | -1.100 |
| DOUT0 | metal3 | 13.630 | -2.000 | 13.970 | -1.100 |
| DOUT1 | metal3 | 25.630 | -2.000 | 25.970 | -1.100 |
| DOUT2 | metal3 | 36.830 | -2.000 | 37.170 | -1.100 |
| DOUT3 | metal3 | 48.830 | -2.000 | 49.170 | -1.100 |
| DOUT4 | metal3 | 60.830 | -2.000 | 61.170 | -1.100 |
| DOUT5 | metal3 | 72.830 | -2.000 | 73.170 | -1.100 |
| DOUT6 | metal3 | 84.830 | -2.000 | 85.170 | -1.100 |
| DOUT7 | metal3 | 96.830 | -2.000 | 97.170 | -1.100 |
| VDD | metal4 | 141.510 | -2.000 | 143.510 | -1.000 |
| VRET | metal4 | 135.510 | -2.000 | 137.510 | -1.000 |
| VSS | metal4 | 138.510 | -2.000 | 140.510 | -1.000 |
