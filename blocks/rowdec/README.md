# rowdec — 4 -> 16 row decoder with word-line drivers

Schematics `xschem/rowdec.sch` (top), `xschem/rowdec_pre.sch` (2 -> 4 predecoder, used twice),
`xschem/rowdec_drv.sch` (NAND3 + WL driver, used 16 times; the control block uses one more as
the replica word-line driver), drawn in xschem with wires (the sizes are also kept as data in
`plaquad/defs/periphery_defs.py`, held equal to the drawing by a test). Only sky130 `nfet_01v8` / `pfet_01v8`, L = 0.15 um, 1.8 V.
CACE datasheet `cace/rowdec.yaml`; system bench `tb_rowdec` in `plaquad/benches/bench_periphery.py`.

Schematics as drawn (rendered headless by `make svg`):

![rowdec](rowdec.svg)
![rowdec_pre](rowdec_pre.svg)
![rowdec_drv](rowdec_drv.svg)

## Pins

| pin | dir | function |
|---|---|---|
| A0..A3 | in | row address (A0 = LSB), from the macro's input latches (held while LHOLD = 1) |
| WLEN | in | word-line enable from `control` |
| WL0..WL15 | out | word lines: WL<n> = (A3A2A1A0 == n) AND WLEN |
| VDD, VSS | inout | 1.8 V periphery supply (not the gated VDDA), ground |

The symbol's pin order (= `.subckt` order): `A0 A1 A2 A3 WLEN WL0 .. WL15 VDD VSS`.

## Architecture and why

- **2 x (2 -> 4) predecode + NAND3 per row.** Each address bit drives one inverter and two NAND2
  inputs instead of 16 row gates; each predecode line (PA0..3 from A1A0, PB0..3 from A3A2) drives 4
  rows. The row gate is a NAND3 (PA_i, PB_j, WLEN) followed by one inverting WL driver, so
  WLEN -> WL is two stages.
- **NAND rather than NOR final stage**: the series stack is made of nfets (about 2.5x the mobility
  of the pfets), so a 3-high stack costs 1.5 um per device instead of the 3-4 um pfets a NOR3 would
  need for the same pull-up; and the NAND's output falls (the driver's pfet turns on, the WL rises)
  through the fast nfet stack.
- **WLEN on the top nfet of the stack** (nearest the output): the address is set up long before
  WLEN arrives, so the lower nodes of the stack are already discharged when WLEN switches.
- WLEN gates every row: address changes while WLEN is low cannot glitch a WL (checked: the
  highest unselected WL over all 16 codes stays within a few mV of ground).

## Sizing

| device | W / L (um) | reason |
|---|---|---|
| address inverters | n 0.42 / p 0.84 | drive two NAND2 inputs |
| predecode NAND2 | n 1.0 (series) / p 0.84 | drives one inverter |
| predecode buffer | n 1.0 / p 2.0 | drives 4 NAND3 inputs (~10 um of gate, ~15 fF) plus the line |
| row NAND3 | n 1.5 (3 series) / p 1.0 | drives the WL driver (9 um of gate, ~14 fF) |
| WL driver | n 3.0 (nf 2) / p 6.0 (nf 4) | WL load ~60 fF (below) at a fan-out of ~4.5 |

**Word-line load.** 16 QCCM12T cells x 4 access gates (nfet W 0.42, L 0.15) plus the WL wiring.
The bench takes the wiring per cell from the extracted QCCM12T layout (Release 1b PEX: WL net
2.2 fF per 4.6 um cell, i.e. ~0.48 fF/um for the poly line plus the metal1 strap and their
coupling; the fallback estimate without a layout is 4.5 um x 0.15 fF/um = 0.68 fF per cell) and
4.1 ohm per cell of metal1 strap (0.14 um wide, 0.125 ohm/sq). The whole row, measured in the
bench by integrating the charge a 0 -> VDD ramp delivers to a real row, is **C_WL ~ 59 fF** at
all three corners (35 fF wiring + ~24 fF of gates and overlap). The WL driver's pfet (6 um)
charges it with a 10-90 % rise of about 0.16 ns at tt and 0.2 ns at ss: well below the 2 ns /
3.5 ns read-access budget, and the bitline differential develops only once the WL is up.

Design targets of the block (asserted in tests/test_05_periphery.py and the CACE datasheet):
WL 10-90 % rise and fall at the far end <= 0.25 ns, WLEN -> WL <= 0.25 ns, one-hot over all 16
codes at tt, ss (1.62 V, 125 C), ff (1.98 V, -40 C). Measured figures: `reports/periphery.md`.

## Bench (tb_rowdec)

The decoder drives 16 word lines; rows 0, 5, 10 and 15 carry their 16 real QCCM12T cells on an
RC ladder (one segment per cell, far-end cell measured), the other 12 rows the C_WL measured at
the same corner on a real row (keeps the 16-code bench short; the decoder sees the same load).
Each of the 16 codes is applied with WLEN low, then WLEN pulses for 1.4 ns: the selected WL must
exceed 90 % VDD at the end of the pulse and every other WL stay below 10 % VDD. A last step keeps
WLEN high while the address changes 0101 -> 1010 (address -> WL, the predecode path).

## Planted fault

`wl_pfet_min` (tests/faults/wl_pfet_min.patch, applied to a copy of the tree by
tests/test_05_periphery.py and tests/test_06_macro.py, never to the source): the row decoder's WL
driver (its own copy, `rowdec_drvf`; the control's replica WL driver keeps the drawn one) has its
output pfet shrunk to W = 0.42, nf = 1. At ss the WL no longer reaches half VDD before the
replica-timed SE: the bl_swing row fails (and there is no valid read).

## Layout

`mag/rowdec.mag` with sub-cells `mag/rowdec_drv.mag` and `mag/rowdec_pre.mag`, drawn by the Magic
scripts `mag/rowdec.tcl`, `mag/rowdec_drv.tcl`, `mag/rowdec_pre.tcl` (the source; procedures and
floor plan in `mag/rowdec_lib.tcl`): `python -m plaquad.flow.layout_flow draw rowdec [--install]`.
Devices drawn by the script (no generator, no kit cell); li1, metal1 and metal2 only.

**Floor plan.** The block uses the array's coordinates: y = 0 is the bottom of array row 0, and
its right edge abuts the array's left edge (array x = -2.0, the outer end of the WL<r> metal1
pins), i.e. the top level places rowdec's origin at array (-28.9, 0).

- **One `rowdec_drv` per array row**, 8.80 x 3.485 um (exactly one cell high), row r at
  y = 3.485 r + 0.30 floor(r/2), odd rows mirrored top-bottom, like the array. Each row is a
  "slice": input pads | NAND3 nfets (series, PB at VSS, EN next to the output) | NAND3 pfets |
  poly comb | driver pfet 4 x 1.5 um | driver nfet 4 x 0.75 um | VSS strap. Gates are horizontal
  poly (W along x) so the 6 um / 3 um driver fits the row height as four fingers (netgen adds
  parallel fingers; the NAND3 stack keeps its three 1.5 um devices). WL leaves on metal1 at
  0.43-0.66 um in the row (mirrored in odd rows): the array's WL strap height. p-tap at the row's
  bottom edge (faces the 0.30 um row-pair gap), n-tap at its top edge (shared with the mirrored
  partner, as the array's rows share their n-well).
- **Two `rowdec_pre`** (11.275 x 21.51 um, six slices on the same row grid: A0 and A1
  inverters, four buffered NAND2) at the left, over rows 0-5 (PA0..3 from A0 A1) and rows 6-11
  (PB0..3 from A2 A3). Each predecoder output leaves at the WL height of its row, so it never
  meets the drivers' input stubs (1.0-2.1 um in the row).
- **Bus**: nine vertical metal2 lines PA0..PA3, PB0..PB3, WLEN (0.30 um, 0.60 um pitch, x 12.9-17.7)
  between the predecoders and the drivers; each driver reaches its PA<r%4>, PB<r/4> and WLEN on
  metal1 with one via1.
- **Supplies**: four full-height metal2 straps (predecoder VDD x 6.52 / VSS x 11.975, driver
  VDD x 21.60 / VSS x 26.385); VSS joined by a metal1 rail along the bottom edge, VDD along the top.

| pin | layer | position (rowdec frame, um) |
|---|---|---|
| A2, A3, A0, A1 | metal2 0.30 wide | x = 0.35, 0.85, 1.60, 2.10; bottom edge y -0.50..-0.20 |
| WLEN | metal2 | x = 17.70, bottom edge |
| VDD, VSS | metal2 | x = 21.60 (VDD), 26.385 (VSS), bottom edge (the straps run the full height) |
| WL0..WL15 | metal1 | right edge x 26.70..26.90, y of the array's WL<r> strap |

**For the top level**: metal3 and above are free over the whole block; A0..A3, WLEN, VDD, VSS
can be reached with a via2 anywhere along their metal2 lines below row 0 (y < 0) or on the
straps (a via2 on them is not yet DRC-checked here: the top level does that). The WL pins meet the array by abutment (no routing).

**Sign-off** (runs of 2026-12-16 on this machine, shared with other jobs):

| check | result |
|---|---|
| size | **26.90 x 58.86 um = 1583 um²** (same height as the array; drivers 16 x 30.7 um², predecoders 2 x 242.5 um²) |
| `make drc BLOCK=rowdec` | Magic drc(full) 0 (hierarchical) and 0 (flattened); KLayout sky130A_mr.drc (feol, beol, offgrid) 0; 8 s |
| `make drc BLOCK=rowdec_drv` / `rowdec_pre` | 0 / 0 and 0 / 0 (each cell clean on its own) |
| `make lvs BLOCK=rowdec` | Circuits match uniquely, no property errors, pins equivalent (rowdec_drv, rowdec_pre matched as sub-circuits); 2 s |
| `make pex BLOCK=rowdec` | flattened R+C: 280 devices, 2510 R, 1825 C; 1.5 s. Extracted wiring C inside the block: WL<r> 2.1 fF, WLEN 27.6 fF, A0..A3 10-19 fF |
| abutment with the array (`python -m plaquad.layout.rowdec_layout abut`) | rowdec placed at array (-28.9, 0): WL<r> of both one net for all 16 rows (hierarchical extraction); Magic drc(full) 0 (hier + flat) and KLayout 0 on the pair; 32 s |

**Extracted vs schematic** (`python -m plaquad.layout.rowdec_layout pex_timing`: tb_rowdec short form,
rows 0 and 10 with their 16 real cells, the others the measured C_WL, all 16 codes; the rowdec
subcircuit swapped for its flattened extraction with all C, no R - see the odd item below):

| corner | view | one-hot (16 codes) | WLEN -> WL ps | WL rise 10-90 ps | WL fall ps | address -> WL ps | unselected WL max mV |
|---|---|---|---|---|---|---|---|
| tt | schematic | yes | 156.2 | 164.3 | 130.6 | 351.0 | 1.2 |
| tt | extracted | yes | 153.1 | 149.7 | 132.6 | 486.4 | 1.2 |
| ss | schematic | yes | 213.2 | 204.5 | 175.4 | 479.6 | 1.6 |
| ss | extracted | yes | 214.6 | 196.6 | 183.3 | 664.5 | 1.7 |
| ff | schematic | yes | 120.1 | 136.3 | 114.8 | 268.6 | 1.1 |
| ff | extracted | yes | 115.2 | 126.9 | 114.1 | 371.4 | 0.9 |

The WLEN -> WL path and the WL edges stay within the block's 0.25 ns targets at all three corners
after extraction. The address -> WL path slows by 35-40 % (the predecode lines carry 10-16 fF of
bus wiring and coupling): the address is latched and settled while WLEN is low, so this path
is not in the access time, but a top-level timing check must keep WLEN's rise later than
address + 0.67 ns at ss. (The extracted driver rises slightly faster: its fingers' drain areas,
from the layout, are smaller than the schematic's nf-based estimate.)

**Odd, left alone**: the R+C netlist of `make pex BLOCK=rowdec` (Magic `extresist`) carries 29
negative capacitances to VSS (down to -32 fF, on the PB1..PB3 lines); the C-only extraction of
the same layout has none. ngspice ran tb_rowdec on the R+C netlist for > 30 min without finishing
(schematic: 1 min), so the timing above uses the C-only netlist. The same may hit other blocks'
PEX netlists.

**Tests** `tests/test_05_rowdec_layout.py` (14 tests, 88 s on a loaded machine): the scripts draw
the committed .mag files; DRC (both decks) 0 and LVS unique match for rowdec, rowdec_drv,
rowdec_pre; the drivers are one array row high and the block as high as the array; the abutment
check. Planted faults (patches in tests/faults/, each applied to a copy of the tree where the same
check runs), each seen failing: `rowdec_wl_open` (rowdec.tcl flattens row 5's driver and cuts its WL
metal1 between driver and pin: LVS "Top level cell failed pin matching"), `rowdec_wl_swap` (WL3 / WL4
pin labels exchanged in rowdec.mag: LVS fails), `rowdec_abut_shift` (the abutment check places the
rowdec 0.30 um low against the array: no WL joins its array pin).
