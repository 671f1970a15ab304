# qccm12t — quadruple cross-coupled 12T bit cell (Yan et al. 2019)

Schematic `xschem/qccm12t.sch` (nfet_01v8 / pfet_01v8, 1.8 V): storage nodes I1 I3 (= Q) and
I2 I4 (= QN); pull-ups P1..P4 0.42/0.15, pull-downs N1..N4 0.65/0.15, access N5 (BL-I1),
N6 (BLN-I4), N7 (BL-I3), N8 (BLN-I2) 0.42/0.15.

![qccm12t schematic](qccm12t.svg)

(Drawn in xschem, wired: supplies up, ground down; the ring of input-split inverters I1..I4
left to right, each gate a wire from the node that drives it. `make svg` re-renders this
picture headless from `xschem/qccm12t.sch`; tests/test_01_cell_schematics.py holds the drawing's netlist
equal to the one before the redraw.)

| pin | dir | layout |
|---|---|---|
| WL  | in    | poly across the cell (y 0.265-0.415) + metal1 strap (y 0.430-0.660), one poly contact per cell |
| BL  | inout | metal2, x 0.410-0.710, full height |
| BLN | inout | metal2, x 3.890-4.190, full height |
| VDD | inout | metal1 rail y 2.650-2.880; n-well tap inside the cell |
| VSS | inout | metal1 rail y 0.960-1.190; p-substrate tap inside the cell |

## Layout

`mag/qccm12t.mag`, drawn by the Magic script `mag/qccm12t.tcl` (the source; `python -m
plaquad.flow.layout_flow draw qccm12t` re-draws it into build/ and tells whether it still matches,
`--install` copies it back). sky130A logic rules, no kit cell used.

- **Size 4.600 x 3.485 um = 16.031 um²** (abutment box, Magic FIXED_BBOX / GDS 235/4). The array
  repeats it mirrored in X (shared WL, rails) and in Y (shared BL/BLN diffusion and jumper at the
  bottom edge, shared n-well at the top edge; the well is drawn 0.045 um past the top edge).
  Pitch and pins are recorded in `spec/layout_rules.csv`.
- **Floor plan.** Four node columns, left to right I1 I2 I3 I4 (pitch 1.10, 1.10, 1.28 um).
  Every transistor has a horizontal gate. Rows, bottom to top: access row (BL/BLN contact,
  straight word-line poly, node contact), pull-down row, pull-up row in the n-well. The
  pull-down and pull-up gates sit on two levels so that each gate net is one straight poly
  that passes the column it must not gate: poly c (I4) gates N1 and N3, poly d (I1) gates N2
  and N4 and rises in the I3/I4 gap to its contact; poly u (I2) gates P1 and P3, poly l (I3)
  gates P2 and P4. li1 buses beside each column join a node's drains; metal1 carries the WL
  strap, the rails and the two gate tracks (I4, I1); metal2 the bit lines and the BLN jumper
  from I2's access; metal3 the BL jumper from I3's access.
- **Taps in the cell** (decided for arraying: no strap cell needed): a p-tap butted to the I4
  pull-down source and an n-tap butted to the I4 pull-up source. Every cell is therefore
  latch-up and DRC clean on its own and in any tiling.
- **Separation.** Only the circuit-tolerant neighbours I1/I2, I2/I3, I3/I4 sit side by side.
  The pairs that double-node strikes flip in simulation (I1/I3, I1/I4, I2/I4) are kept apart
  by at least `storage_node_separation_min` = 1.5 um (rule and reason in
  `spec/layout_rules.csv`), checked on the GDS by `plaquad/flow/spacing_check.py`:

  | pair | in the cell | to abutting cells (2x2 tile) | rule |
  |---|---|---|---|
  | I1/I3 | 1.550 um | 1.800 um | 1.5 um |
  | I1/I4 | 2.901 um | 3.278 um | 1.5 um |
  | I2/I4 | 1.730 um | 2.850 um | 1.5 um |

  The separation is a design choice for the dense part of the charge-sharing range; it does
  not make a double upset impossible for a grazing or very high-LET ion.

## Sign-off status (`make drc|lvs|pex BLOCK=qccm12t`, tests/test_02_cell_layout.py)

| check | result |
|---|---|
| Magic drc(full), cell / 2x2 mirrored tile | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid), cell / tile | 0 / 0 |
| netgen LVS vs xschem LVS netlist | Circuits match uniquely, no property errors, pins matched (12 devices) |
| spacing check | PASS (table above) |
| PEX (R+C) | `build/qccm12t/pex/qccm12t_pex.spice`, pins in schematic order, 67 R, 91 C |

Extracted wiring and coupling capacitance per net (fF, device junction/gate caps are in the
models): WL 2.20, BL 1.90, BLN 2.16, I1 3.09, I2 1.78, I3 1.89, I4 2.46. BL/BLN each touch two
access drains and carry a jumper, hence about twice the 6T's bit-line wiring C per cell.

Area: QCCM12T / own 6T = **1.90** (paper TABLE 1: 8.71/4.35 = 2.00; specification's limit 2.5), see
`reports/cell_area.md`.

Faults that the checks must catch are patches in `tests/faults/` (table: tests/faults/README.md),
each applied by a test to a copy of the tree, never to these sources: N2's gate on I3 in the
schematic (`n2_gate_i3`) -> LVS fails; the I1 column moved next to I4, a DRC-clean move
(`i1_i4_adjacent`) -> the spacing check fails; I2's li1 bus cut (`i2_wire_cut`) -> LVS fails;
BL bridged to BLN (`bl_bln_short`) -> LVS fails; a li1 spacing error (`li_spacing`) -> Magic and
KLayout DRC fail. Benches get the extracted cell with `plaquad.flow.layout_flow.pex_netlist("qccm12t")`.

## Static margins (schematic, 40 fixed-seed mismatch runs; `python -m plaquad.benches.bench_margin`)

Read SNM: adverse DC noise in series with all eight storage-driven gates (WL = BL = BLN = VDD;
for a 6T this is the butterfly's largest square - checked: 367.5 vs 367.6 mV). Write margin:
bitline voltage at which a DC bitline sweep flips the cell (WL = VDD). Limits from the noise
budget in docs/hand_analysis.md ('Cell static margins'). Full table and the single-device
sensitivity: `reports/cell_margins.md`.

| row (mean-3sigma, mV) | view | tt | ss | ff | limit |
|---|---|---|---|---|---|
| read_snm | extracted (sign-off) | 259.7 | 264.3 | 247.9 | >= 90 |
| read_snm | schematic | 274.7 | 274.0 | 264.0 | >= 90 |
| write_margin | extracted (sign-off) | 522.0 | 349.0 | 691.8 | >= 130 |
| write_margin | schematic | 526.7 | 354.0 | 693.9 | >= 130 |

Single-device sensitivity (nominal, tt; `reports/cell_margins.md`): an access device on I1 or I4
drawn 3x wider lowers the nominal read SNM from 367 to 167 mV, one on I2 or I3 to 322 mV only (the
ring hides it). No single device drawn 3x wider fails the write margin (worst: pull-up P1 or P4,
443 mV nominal). The margin rows' own faults are patches of the schematic (tests/faults/,
tests/test_01_cell_margins.py): `access_N5_3x` and `access_N6_3x` (the access devices of I1 and I4,
3x wide; the second is run by hand, not in CI) must fail the read SNM at tt, and `pullup_P1_10x`
(a decimal slip, P1 drawn 4.2 um) the write margin. A 3x pull-up is caught by LVS only.

## Strike in sleep (1.0 V retention supply; `python -m plaquad.benches.bench_strike_sleep`)

Recovery matrix at 50 fC equal to the awake table at tt, ss and ff, on the extracted cell
(sign-off) and the schematic: every tolerant node recovers (row `strike_tolerant_fail_sleep` =
0/0/0). Weak node Qcrit at 1.0 V (tt/ss/ff): extracted **12.3 / 10.9 / 14.5 fC** (I4 holding 1;
I1 holding 0: 13.2 / 11.7 / 15.5), schematic 9.8 / 8.6 / 11.9 fC (awake schematic: 37 / 25 / 52
fC); the 6T at 1.0 V: 4.8 / 4.9 / 4.8 fC. On the extracted cell the tolerant nodes are not
unbounded: I1 holding 1 upsets at 307-356 fC, I4 holding 0 at 550-597 fC (ss I2 holding 0 at 669
fC). Report: `reports/strike_sleep.md`.
