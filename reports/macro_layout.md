# Macro layout (blocks/plaquad/mag/plaquad.mag)

Written by `python -m plaquad.benches.bench_macro_layout` (campaign); layout drawn by
`blocks/plaquad/mag/plaquad.tcl`, which `python -m plaquad.layout.macro_layout` writes.

Macro bounding box 130.590 x 104.960 um = **13706.7 um2 = 0.01371 mm2** (limit 0.04 mm2, aim 0.015 mm2).

![floorplan](macro_floorplan.png)

| block | placed | w x h (um) | area each (um2) | total (um2) | share of macro |
|---|---|---|---|---|---|
| array | 1 | 77.400 x 58.860 | 4555.8 | 4555.8 | 33.2 % |
| rowdec | 1 | 26.900 x 58.860 | 1583.3 | 1583.3 | 11.6 % |
| control | 1 | 23.790 x 59.360 | 1412.2 | 1412.2 | 10.3 % |
| senseamp | 8 | 9.200 x 15.600 | 143.5 | 1148.2 | 8.4 % |
| pq_dlat | 15 | 12.000 x 6.000 | 72.0 | 1080.0 | 7.9 % |
| colpath | 8 | 9.200 x 14.000 | 128.8 | 1030.4 | 7.5 % |
| pq_outlat | 8 | 12.000 x 6.000 | 72.0 | 576.0 | 4.2 % |
| pgate | 1 | 24.400 x 20.880 | 509.5 | 509.5 | 3.7 % |
| pq_colsel | 1 | 43.200 x 6.000 | 259.2 | 259.2 | 1.9 % |
| header | 1 | 24.000 x 6.000 | 144.0 | 144.0 | 1.1 % |
| pq_latctl | 1 | 9.600 x 6.000 | 57.6 | 57.6 | 0.4 % |
| (all blocks) | | | | 12356.1 | 90.1 % |
| routing, gaps, pins | | | | 1350.6 | 9.9 % |

| check | result | time (s) |
|---|---|---|
| Magic drc(full), hierarchical | 0 | |
| Magic drc(full), flattened | 0 | |
| KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 | 103 |
| netgen LVS vs blocks/plaquad/xschem/plaquad.sch | Circuits match uniquely., no property errors; 742 X lines (devices and sub-cells) in the extracted netlist | 187 |

Pins (bottom edge; signals metal3, supplies metal4):

Layout coordinates (um); the macro's bounding box is (0.000, 0.000) - (130.590, 104.960).

| pin | layer | x1 | y1 | x2 | y2 |
|---|---|---|---|---|---|
| CLK | metal3 | 103.230 | 0.000 | 103.570 | 0.900 |
| CE | metal3 | 114.830 | 0.000 | 115.170 | 0.900 |
| WE | metal3 | 104.030 | 0.000 | 104.370 | 0.900 |
| A0 | metal3 | 118.830 | 0.000 | 119.170 | 0.900 |
| A1 | metal3 | 54.830 | 0.000 | 55.170 | 0.900 |
| A2 | metal3 | 66.830 | 0.000 | 67.170 | 0.900 |
| A3 | metal3 | 78.830 | 0.000 | 79.170 | 0.900 |
| A4 | metal3 | 90.830 | 0.000 | 91.170 | 0.900 |
| DIN0 | metal3 | 126.830 | 0.000 | 127.170 | 0.900 |
| DIN1 | metal3 | 10.030 | 0.000 | 10.370 | 0.900 |
| DIN2 | metal3 | 22.030 | 0.000 | 22.370 | 0.900 |
| DIN3 | metal3 | 10.830 | 0.000 | 11.170 | 0.900 |
| DIN4 | metal3 | 22.830 | 0.000 | 23.170 | 0.900 |
| DIN5 | metal3 | 11.630 | 0.000 | 11.970 | 0.900 |
| DIN6 | metal3 | 23.630 | 0.000 | 23.970 | 0.900 |
| DIN7 | metal3 | 116.430 | 0.000 | 116.770 | 0.900 |
| SLEEP | metal3 | 1.630 | 0.000 | 1.970 | 0.900 |
| DOUT0 | metal3 | 12.430 | 0.000 | 12.770 | 0.900 |
| DOUT1 | metal3 | 24.430 | 0.000 | 24.770 | 0.900 |
| DOUT2 | metal3 | 34.830 | 0.000 | 35.170 | 0.900 |
| DOUT3 | metal3 | 46.830 | 0.000 | 47.170 | 0.900 |
| DOUT4 | metal3 | 58.830 | 0.000 | 59.170 | 0.900 |
| DOUT5 | metal3 | 70.830 | 0.000 | 71.170 | 0.900 |
| DOUT6 | metal3 | 82.830 | 0.000 | 83.170 | 0.900 |
| DOUT7 | metal3 | 94.830 | 0.000 | 95.170 | 0.900 |
| VDD | metal4 | 125.590 | 0.000 | 127.590 | 1.000 |
| VRET | metal4 | 119.590 | 0.000 | 121.590 | 1.000 |
| VSS | metal4 | 122.590 | 0.000 | 124.590 | 1.000 |

Supply resistance on the extracted macro (`python -m plaquad.benches.bench_macro_layout --supply-r`, the PEX of this layout): effective resistance from the source (the pin; for VDDP the drains of pgate's 40 header fingers, shorted) to each transistor source/drain branch on the net, the transistors excluded (VDDA: one node in Magic's extresist, no figure).

| net | branches | median (ohm) | p95 (ohm) | worst (ohm) |
|---|---|---|---|---|
| VDD | 46 | 7.56 | 27.68 | 27.76 |
| VSS | 1376 | 0.98 | 61.36 | 565.48 |
| VRET | 2 | 0.23 | 0.39 | 0.41 |
| VDDP | 531 | 9.61 | 369.04 | 808.5 |
