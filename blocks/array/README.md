# array — 16 x 16 QCCM12T bit-cell array (256 bits)

Schematic `xschem/array.sch|.sym` (drawn by `python -m plaquad.defs.array_defs`): 256 instances
`x_r<r>_c<c>` of `cells/qccm12t/xschem/qccm12t.sym`. Layout `mag/array.mag`, drawn by the Magic
script `mag/array.tcl` (the source; `python -m plaquad.flow.layout_flow draw array [--install]`).
No kit cell, no edge or strap cell, no device outside the 256 bit cells.

| pin | dir | layout (array origin = lower-left corner of cell x_r0_c0) |
|---|---|---|
| WL0..WL15 | in | metal1 WL strap of row r, continued 2.0 um past the left edge; pin at x -2.0..-1.8 (row-decoder side) |
| BL0..BL15, BLN0..BLN15 | inout | metal2 0.30 um lines (over each column's I1 / I4 side), continued 0.5 um below the bottom edge (pins, column-periphery side) and 0.5 um above the top |
| VDDA | inout | array supply (driven by the power-gating header; a net of its own, not the periphery VDD): outer metal2 strap 0.6 um on each side, x -1.8..-1.2 and 74.8..75.4 |
| VSS | inout | inner metal2 strap 0.6 um on each side, x -0.9..-0.3 and 73.9..74.5 |

Every row's VDD and VSS metal1 rails run through the cells and end on both side straps with one
via1 each; the straps are the supply pins (one port label each, on the left straps).

## Floor plan and decisions

- Column c at x = 4.600 c, mirrored left-right for odd c; row r at y = 3.485 r + 0.30 floor(r/2),
  mirrored top-bottom for odd r. Side neighbours share the WL poly/strap and the rails; rows 2k and
  2k+1 share the n-well.
- **No edge or strap cells.** Every QCCM12T has its own p-substrate and n-well tap, and its WL poly is
  contacted to the metal1 strap in every cell. So a row, a column or the array edge needs nothing
  more for latch-up or WL RC. The array edge has only top-level metal: WL stubs, supply straps and
  BL stubs.
- **Row-pair gap G = 0.30 um.** The cell's bottom edge is documented as "shared BL/BLN diffusion and
  jumper", but its BL/BLN contacts sit 0.04 um inside the edge, with via2 and the metal3 jumper at the
  edge. Mirrored onto itself, that edge fails licon.2, li.3, mcon.2 and via2.2: 1792 Magic / 1568
  KLayout errors. The cell's 2x2 sign-off tile never abutted that edge (nor the cell's x=0 edge). So row
  pairs are stacked 0.30 um apart (metal3 spacing sets the size; diffusion needs 0.27). The bit lines are
  bridged in metal2 across the gap. Cost: 7 x 0.30 x 77.4 = 163 um² (3.6 %). The patch
  `tests/faults/array_no_row_gap.patch` sets G = 0 in a copy of `array.tcl`; the array it draws
  fails both decks (tests/test_04_array.py). If the cell is redrawn with
  a contact that straddles its bottom edge, set G to 0 in `array.tcl` (re-check DRC and spacing).
- Both side edges of the array are the cell's x=0 edge, which keeps the left and right straps symmetric.

## Sign-off (`python -m plaquad.layout.array_flow signoff|rc|report`, `make drc|lvs|pex BLOCK=array`)

Figures from the runs of 2026-12-16 on this machine (2 cores); the full table, with the run commands,
is in `reports/array.md`.

| check | result |
|---|---|
| area | 77.400 x 58.860 um = **4555.8 um²** (cells 4103.9 um², efficiency 90.1 %) |
| Magic drc(full), hierarchical / flattened | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid; no density) | 0 |
| netgen LVS vs `cell_netlist('array')` | Circuits match uniquely, no property errors, 50 pins matched; qccm12t matched as a subcircuit (12 devices), array 256 instances |
| PEX | flattened R+C (Magic extresist): 3072 devices, 18965 R, 31492 C, ~12 s |
| spacing, all 1860 neighbour pairs | PASS: I1/I3 1.800, I1/I4 3.188, I2/I4 2.170 um across cells (rule 1.5) |
| faults (patches in tests/faults/, applied to a copy by tests/test_04_array.py) | `array_bl_bln_short` (BL7-BLN7 metal2 bridge) -> LVS fails; `array_columns_unmirrored` (odd columns unmirrored) -> spacing fails (I1/I4); `array_no_row_gap` (G = 0) -> DRC fails |

Run times: DRC 8-12 s, LVS 11-15 s, PEX 12-16 s, spacing 1 s, R/C figures 132 s;
`tests/test_04_array.py` (10 tests) 51 s on 2 cores.

### Retention (the macro's DRV)

The extracted array behind the extracted header in sleep, VRET ramped down, the first of the 256
cells to lose its data (`plaquad/benches/bench_macro_drv.py`, reports/macro_drv.md, row `drv`):
the array's own cells are not what limits it; the retention pfet of blocks/header is (its
sub-threshold current against the array's total leakage, blocks/header/README.md). In gated
sleep the bit lines float (nothing on VDDP drives them) and settle near 0 V.

### Loads for the column and row-decoder designers (tt, extracted)

| line | C total fF (AC on PEX, incl. devices) | of which wiring + coupling fF | line R ohm (metal, pin to far cell) |
|---|---|---|---|
| BL (mid column, BL7) | **41.6** (2.60 / cell) | 33.0 | **24.5** (metal2 58.86 um / 0.30 um) |
| BLN (BLN7) | **46.0** (2.88 / cell) | 37.4 | **24.2** |
| BL at the array edge (BL0) | 38.2 | 29.6 | 24.5 |
| WL (mid row, WL7), WL at 0 V | **63.1** (3.94 / cell) | 39.5 | **41.1** (metal1 strap 75.6 um / 0.23 um) |
| WL7 at 1.8 V (row reading) | 63.0 | | |
| WL at the array edge (WL0) | 59.2 | 35.6 | 41.1 |

Each cell hangs on these lines through its contact branches (PEX): about 240-246 ohm of licon per
access drain on BL/BLN, and up to 360 ohm of poly from the cell's WL contact to an access gate. Magic's
extresist lumps a straight metal line into one node, so the line R comes from the extracted line
geometry times the kit's sheet resistance (0.125 ohm/sq for metal1 and metal2). Magic's own lumped node
R is 17.8 ohm (BL) and 25.0 ohm (WL). BLN carries the metal2 jumper from I2's access device, so it has
more C than BL. BL's jumper is on metal3.
