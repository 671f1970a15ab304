# Column periphery layout: colpath + senseamp (issue 10, items 1 and 6)

Runs of 2026-12-16 on this machine (shared, 8 cores, ~8 other sessions). Commands:
`make drc|lvs|pex BLOCK=colpath|senseamp`, `python -m plaquad.layout.column_layout row|extracted`,
`tests/test_05_column_layout.py`.

## Sign-off

| | colpath | senseamp |
|---|---|---|
| size (um) | 9.200 x 14.000 | 9.200 x 15.600 |
| area (um²) | 128.8 | 143.5 |
| Magic drc(full) / KLayout sky130A_mr.drc (feol, beol, offgrid) | 0 / 0 | 0 / 0 |
| netgen LVS | match uniquely, no property errors, 15 pins | match uniquely, no property errors, 7 pins |
| devices schematic / layout | 24 / 24 | 15 / 29 (multi-finger devices drawn as fingers, merged by netgen) |
| PEX (Magic R+C) | 24 devices, 450 R, 409 C | 29 devices, 523 R, 290 C |
| `make drc` / `lvs` / `pex` wall time | 6.7 / 1.0 / 1.0 s | 6.1 / 0.8 / 0.8 s |

One column pair (colpath + senseamp) = 9.2 x 29.6 um = 272.3 um²; the 8 pairs under the array
73.6 x 29.6 um = **2179 um²** (the array is 4556 um²).

**Under the array** (`python -m plaquad.layout.column_layout row`): the 16x16 array with 8 colpaths and 8
senseamps placed at x = 9.2 k, unmirrored, colpath top edge on the array's bit-line stub ends:
Magic drc(full) 0 (hierarchical and flattened), KLayout 0; hierarchical extraction shows all 32
bit lines joined by abutment alone (32 distinct nets, array BL/BLN c = colpath k BL/BLN), each
colpath's SAIN/SAINB = its senseamp's INP/INN, and every rail (PCHB, RSELB0/1, WSEL0/1, WEN, SE,
VDD, VSS) one net across the 8 instances. ~40 s DRC + ~20 s extraction.

## Layout faults (patches in tests/faults/, all caught)

Each fault is a patch, `tests/faults/<name>.patch` (table: tests/faults/README.md), that
tests/test_05_column_layout.py applies to a copy of the tree; the check runs in that copy. Run of
2026-12-17 (`pytest tests/test_05_column_layout.py`, 2 workers):

| fault (patch) | patched | result |
|---|---|---|
| senseamp_input_missized | senseamp.mag: M1's first finger 0.20 um wider | LVS: "Circuits match uniquely." + property error `w 8.2 vs 8 (2.47 %)` -> FAIL |
| cp_bl_bln_short | colpath.mag: metal1 bridge BL0-BLN0 at the equaliser | LVS: "Top level cell failed pin matching." (colpath: netlists do not match) -> FAIL |
| cp_m1_spacing | colpath.mag: BL0 wire 0.07 um from BLN0's | DRC: Magic 2, KLayout 1 (m1.2) -> FAIL |
| column_row_misaligned | column_layout.row_tcl: colpath 3 and senseamp 3 placed 0.46 um right | connectivity: colpath 3 BL0/BLN0/BL1/BLN1 not the array's BL6/BLN6/BL7/BLN7, colpath rails split in two nets -> FAIL |
| cp_pch_pfet_min | colpath.tcl and the colpath.mag it draws: MPC0 at 0.42 um | LVS: property error `w 0.42 vs 1.26` (and failed pin matching) -> FAIL |

## Extracted vs schematic (block-level column benches)

`plaquad/benches/bench_column.py` decks unchanged (2 x 16 QCCM12T schematic cells, bit-line wiring C from
the array extraction, 2 fF mux-to-SA wire per input), DUT = the xschem netlists ("sch") or the
Magic R+C extraction of colpath.mag and senseamp.mag ("pex"). Offset: tt_mm/ss_mm/ff_mm, seeds
1..40, |mean| + 3σ. Read/write: both stored values, worst of the two shown.

| corner | read access sch / pex (ns) | BL swing at SE sch / pex (mV) | SA-input swing sch / pex (mV) | write sch / pex (ns) | offset row sch / pex (mV) | offset mean pex (mV) |
|---|---|---|---|---|---|---|
| tt | 0.933 / 1.246 | 531 / 454 | 365 / 236 | 0.341 / 0.416 | 13.4 / 11.1 | -1.46 |
| ss | 1.423 / 1.883 | 274 / 237 | 180 / 113 | 0.696 / 0.801 | 13.5 / 10.7 | -1.38 |
| ff | 0.676 / 0.909 | 909 / 770 | 610 / 415 | 0.176 / 0.218 | 13.6 / 11.1 | -1.27 |

Spec (tt / ss): read ≤ 2 / 3.5 ns, write ≤ 1 / 2 ns, swing ≥ 100 mV, offset ≤ 30 mV: all met on
the extracted blocks. No read flips, no disturbed cell in any write, read bumps equal (0.19-0.26 V).

- The extracted SA is **0.23-0.46 ns slower** to resolve: its internal nodes carry the wiring of a
  9.2 um wide latch (OM/OP 16.5 fF, DP/DN 8.2 fF of extracted wiring + junction each, symmetric to
  0.5 %), and the colpath's read path adds ~6 fF per SA input (SAIN 6.5, SAINB 6.1 fF), so the SA
  sees 35-40 % less differential at SE. The 2 fF bench wire C is kept in both views, so the mux
  wire is counted twice in "pex" (conservative).
- The extracted offset σ is smaller (3.1-3.3 vs 4.4-4.5 mV) and its mean moves to -1.3..-1.5 mV
  (INP is ~1 fF heavier than INN: its metal2 runs down to the INP bar below the pair). Both
  views draw mismatch per instance (`/sqrt(l*w*mult)`); the layout view has 4 + 4 + 3 + 3 + 3 + 3
  finger instances instead of 6 devices, so its draws are not the schematic's and the 40-sample
  σ differ; why by this much is not established here (see the open list).
- **Since then** the extracted offset is the sign-off of `sense_offset_3sigma` in the campaign: `senseamp/tb_offset@pex`, plaquad/benches/bench_offset_pex.py, reports/sense_offset_pex.md (11.2 / 10.8 / 11.0 mV with the KLU deck, ~105 s per corner).
- Run time: a 40-seed offset on the extracted SA took 1780-1790 s (tt, ss; 2 runs in parallel on
  the loaded machine) against 27 s on the schematic, 216 s at ff once the machine was quieter.
  Read/write decks 9-19 s either way.

The schematic decks here strip `.GLOBAL VDD` / `.GLOBAL VSS` lines: when these runs were made, the
redrawn schematics' vdd/gnd symbols emitted them, and with them the schematic offset deck read
±100 mV (the bisection bound) on most seeds (σ 88 mV); stripped, 4.4 mV. Commit f152317 (another
session) has since replaced those symbols by net labels, so the lines no longer appear and the
strip is a no-op.
