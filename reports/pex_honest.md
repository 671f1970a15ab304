# R+C extraction: each capacitance once

`make pex BLOCK=<name>` (plaquad/flow/layout_flow.py `pex`) now writes R+C netlists whose capacitors
add up to the C-only extraction of the same run, with no negative capacitor.  Checked by
tests/test_02_pex_honest.py (about 10 s) and by the `pex` step itself (fails otherwise).

## The defect (Magic 8.3.629, extresist; RTimothyEdwards/magic issue #550)

Two parallel metal1 wires, 20 um long, 0.14 um wide and 0.14 um apart, each ending on a gate
(layout in the test, built in build/test_02_pex_honest/):

| netlist | A to substrate (fF) | A-B coupling (fF) | A total (fF) |
|---|---|---|---|
| C-only extraction (`extract all; ext2spice`) | 1.245 | 2.308 | 3.55 |
| Magic's R+C recipe (extresist, `ext2spice extresist on`) | 3.555 | 2.308 | 5.86 |
| the flow's recipe now | 1.245 (1.167 + 0.077 on the two pieces) | 2.308 | 3.55 |

extresist adds every coupling capacitor to both nets' capacitance (and drops the net's own
substrate capacitance), spreads that over the resistor-network nodes, and ext2spice writes
those node caps to ground next to the node's substrate cap and the coupling capacitor: the
coupling is counted twice.  On nets that extresist renames completely (`killnode`) the
substrate cap is lost and their coupling capacitors are not written at all.  On the predecoder
nets P1..P3 of the row decoder the spread goes negative (down to -31.7 fF).

## The fix (plaquad/flow/pex_caps.py)

After `extresist all`, copies of the `.ext`/`.res.ext` pair are rewritten in
build/<name>/pex/rc/ and ext2spice writes the R+C netlist from them:
each split net's substrate cap (from the `.ext`) goes onto its resistor-network nodes, in
proportion to extresist's own split where that is all >= 0, else to the halves of the resistors
at each node; the `.ext` node cap of those nets is set to 0 (so it is not added again at the
root); a renamed net's heaviest node takes the `.ext` name back so its coupling caps are written;
negative coupling caps of the `.ext` (shielding corrections, a few aF) are dropped.  The
original `.ext` files stay as they were (bench_macro_pex.py reads plaquad_flat.ext).
Devices and resistors are exactly extresist's.

## Every block (this run)

Total C in fF. "Magic recipe" = the netlists of `make pex` before this change (same layouts).

| block | C-only extraction | Magic recipe total | Magic recipe negative C (min) | flow now | negative C now | worst net vs C-only (%) | R | renamed nets restored |
|---|---|---|---|---|---|---|---|---|
| qccm12t | 8.5 | 15.6 | 0 | 8.5 | 0 | 0.00 | 67 | 0 |
| array | 2012.6 | not kept | - | 2012.6 | 0 | 0.00 | 18965 | 0 |
| rowdec | 227.0 | 416.6 | 29 (-31.7) | 227.0 | 0 | 0.00 | 2510 | 68 |
| colpath | 37.5 | 79.4 | 0 | 37.5 | 0 | 0.00 | 450 | 0 |
| senseamp | 37.7 | 83.5 | 0 | 37.7 | 0 | 0.00 | 523 | 0 |
| control | 295.5 | 584.5 | 0 | 295.5 | 0 | 0.00 | 3576 | 15 |
| header | 29.0 | 44.0 | 0 | 29.0 | 0 | 0.00 | 371 | 3 |
| pq_colsel | 68.2 | not kept | - | 68.2 | 0 | 0.00 | 669 | 12 |
| pq_dlat | 19.7 | 30.1 | 0 | 19.7 | 0 | 0.00 | 164 | 4 |
| pq_latctl | 11.7 | not kept | - | 11.7 | 0 | 0.00 | 136 | 2 |
| pq_outlat | 15.7 | not kept | - | 15.7 | 0 | 0.00 | 168 | 4 |
| plaquad | 3998.0 | 7309.8 | 29 (-31.8) | 3997.9 | 0 | 0.01 | 33668 | 209 |

Run times (whole `pex` step, 2 Magic runs): cells and small blocks 1-4 s, array 20-30 s,
plaquad 44-98 s (machine shared), under 90 MB.

## QCCM12T figures on the extracted cell

Same benches (plaquad/benches/bench_cell.py, `--dut build/qccm12t/pex/qccm12t_pex.spice`, bitline wire
C 0: each extracted cell carries its own bitline metal).  Write time = WL rise to the storage
nodes crossing (the bench's `write`, worse of 0 and 1), ns:

| corner | schematic (8 fF bitline wire) | extracted, Magic recipe (double count) | extracted, now |
|---|---|---|---|
| tt | 0.303 | 0.583 | 0.453 |
| ss | 0.513 | 0.982 | 0.765 |
| ff | 0.208 | 0.404 | 0.315 |

Of the tt increase after extraction (0.30 -> 0.58 ns), 0.13 ns (46 %) was the double count; the
rest (0.30 -> 0.45 ns) is the cell's real wiring R and C.  Read current is unchanged (231.8 uA
tt, 124.0 ss, 383.1 ff in both), the read bench's 100 mV time moves 29.7 -> 25.5 ps (tt).

Static figures on the extracted cell with the corrected netlist (same run: write, leak, drv; 2
ngspice processes, 1069 s wall on a machine loaded ~27 on 8 cores, 2.6 GB peak), rows in
build/results/qccm12t_tb_{write,leak,drv}_pex.csv; schematic values from build/results for
comparison.  Not re-run with the Magic recipe (they are DC or quasi-static and change little
with C):

| figure | corner | schematic | extracted, now |
|---|---|---|---|
| DRV, 40 seeds (V) | tt / ss / ff | 0.32 / 0.36 / 0.30 | 0.34 / 0.37 / 0.31 |
| cells failing at 1.0 V | tt / ss / ff | 0 / 0 / 0 | 0 / 0 / 0 |
| array sleep leakage (nA) | tt27 / ff85 | 3.09 / 757.9 | 3.09 / 757.8 |

Read disturb @pex (40 seeds x 3 corners + the WL-boost search) was not re-run: on the loaded
machine the first two corners had not finished after 20 min.

## The row decoder's R+C netlist in ngspice

Before, the row decoder's R+C netlist (negative caps) never finished in ngspice and
plaquad/layout/rowdec_layout.py fell back to a C-only extraction.  The corrected R+C netlist runs
`rowdec_layout.pex_timing` at tt in 120 s (both views in parallel; the script that swaps it in,
output under build/pex_honest/, is not part of the flow): one-hot on all 16 codes, WLEN -> WL
172.1 ps (schematic 145.4), WL rise 168.7 ps (139.7), WL fall 141.0 ps (120.0), address -> WL
560.5 ps (339.6).  The C-only numbers in blocks/rowdec/README.md (153.1 / 149.7 / 132.6 / 486.4 ps)
leave out the wire R.
