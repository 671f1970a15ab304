# senseamp — StrongARM latch sense amplifier (one per mux pair, 8 in the macro)

Schematic `xschem/senseamp.sch` (drawn in xschem with wires, the two halves mirrored), 15 devices,
nfet_01v8 / pfet_01v8 only, 1.8 V. Measured figures: `reports/column.md`.

Schematic as drawn (rendered headless by `make svg`):

![senseamp](senseamp.svg)

## Pins (symbol order = .subckt order)

| pin | dir | function |
|---|---|---|
| SE | in | sense enable: low = reset (internal nodes and both latch outputs to VDD, DOUT = DOUTB = 0); rising edge evaluates |
| INP | in | from the selected BL through the colpath read mux (`SAIN`) |
| INN | in | from the selected BLN (`SAINB`) |
| DOUT | out | stored bit (1 when INP > INN), inverter-buffered |
| DOUTB | out | complement |
| VDD, VSS | inout | 1.8 V, ground |

**SA-valid instant** (used by the read-access row): the first time |DOUT − DOUTB| reaches
0.9·VDD with the sign of the stored bit. While SE is low both outputs are 0, so
`DOUT OR DOUTB` is a ready flag for the control block if it wants one (not drawn here).

## Topology and why

StrongARM (clocked, input pair isolated from the latch): the bitlines only see the gates of
M1/M2 through the pfet read mux, so the SA never discharges a bitline and its kick-back is
through Cgd only; no isolation devices or separate SA precharge are needed, and it draws no
static current. A cross-coupled-inverter latch with pass isolation would need the isolation
timed against SE and loads the bitlines with the latch during sensing; its offset is set by
the same latch devices, so it buys nothing here.

| device | W/L (um) | nf | reason |
|---|---|---|---|
| MT (tail, SE) | 0.42/0.15 | 1 | minimum on purpose: it limits the current, so with inputs near VDD the input pair runs at low overdrive (high gm/I) and the latch mismatch is divided by a larger input gain. A 1.0 um tail raised abs(mean)+3σ from 21 to 30 mV in the sizing runs. |
| M1, M2 (input pair) | 8/0.5 | 4 | offset budget: sky130 nfet σVt ≈ 3.4 mV·um/√(WL) per device (models_global `sw_mm_vth0`, ~5.7 mV·um effective in simulation); 4 um² per device |
| M3, M4 (cross nfets) | 6/0.5 | 3 | second offset term; they regenerate once the input pair has built the imbalance |
| M5, M6 (cross pfets) | 6/0.5 | 3 | third offset term (the pfet σVt is 1.7x the nfet's) |
| MR1..MR4 (reset pfets) | 0.42/0.15 | 1 | restore OM/OP/DP/DN to VDD within the precharge phase |
| output inverters | N 0.65 / P 1.3 | 1 | drive 10 fF (data-out latch + wire in the bench) |

Sizing runs (tt_mm, 40 seeds, abs(mean)+3σ): input 2/0.5, latch 1/0.3 + 0.84/0.3, tail 2 →
~34 mV σ; input 8/0.5 with latch 4/0.5 → 23 mV; final (input 8/0.5, latch 6/0.5, tail 0.42)
→ 16.7 / 16.6 / 17.0 mV at tt / ss / ff in the column campaign (σ 5.3-5.4 mV, mean −0.7 mV,
`reports/column.md`), and 13.6-21.2 mV over the 27-point corner x VDD x T grid of the CACE
datasheet (worst ff, 1.98 V, 125 °C: 21.2 mV, margin 8.8 mV). Larger devices slow the latch: SE to valid is ~0.8 ns at tt and
~1.3 ns at ss, which the read-access budget (2 / 3.5 ns) absorbs easily.

## Offset measurement (`xschem/tb_offset.spice`)

Input common mode VDD − 0.1 V. Per seed k = 1..N: `setseed k`, `mc_source` (local mismatch,
`*_mm` section), then a 10-step bisection of INP − INN over ±100 mV (0.2 mV resolution),
decision = DOUT > DOUTB 2.1 ns after SE; KLU solver, only DOUT/DOUTB saved (the same decisions
as the default solver, checked seed by seed; ~1.4x faster on the extracted netlist). Row value
`sense_offset_3sigma` = |mean| + 3σ (a systematic offset counts).

| bench | DUT | run by | role | tt / ss / ff (40 seeds, mV) |
|---|---|---|---|---|
| `senseamp/tb_offset@pex` | Magic R+C extraction of `mag/senseamp.mag` (`make pex BLOCK=senseamp`) | `plaquad/benches/bench_offset_pex.py` (campaign) | **sign-off** | **11.2 / 10.8 / 11.0** (σ 3.2-3.4, mean −0.9..−1.3) |
| `senseamp/tb_offset` | xschem netlist | `plaquad/benches/bench_column.py` | support | 13.4 / 13.5 / 13.6 (σ 4.4-4.5) |

Same deck, same seeds; only the included netlist differs (tests/test_05_sense_offset_pex.py holds
them equal). Report: `reports/sense_offset_pex.md`. Full form (40 seeds x 3 corners extracted +
the same on the schematic): 5.5 min wall on the shared machine (331 s, 2026-12-17), 2 ngspice at
a time, 150-180 s per extracted corner, 34-47 s per schematic corner. CI: 10 seeds at tt on the
extracted senseamp, ~30-60 s.

Faults that the offset row must catch are patches in `tests/faults/` (table:
`tests/faults/README.md`), each applied by its test to a copy of the tree, never to the product:
`senseamp_m1_2w` (schematic: M1 at twice its width in `senseamp.sch`; the schematic bench, 10 seeds
at tt, tests/test_03_column.py) and `sa_input_2w` (layout: M1 drawn twice as wide in
`senseamp.mag`, everything above the input pair moved up 2.0 um with Magic `stretch` and the
diffusion under M1's four fingers extended by 2.0 um; extracted 4 x W 4.0 against M2's 4 x 2.0;
the extracted bench, 10 seeds at tt, tests/test_05_sense_offset_pex.py). A 40-seed run of the
layout fault before it became a patch (2026-12-16) gave mean −44.9 mV, |mean| + 3σ = 55.7 mV,
against the 30 mV limit. The layout patch `senseamp_input_missized` (M1's first finger 0.20 um
wider) is caught by LVS as a property error on M1's W (tests/test_05_column_layout.py).

## Layout

`mag/senseamp.mag`, drawn by `mag/senseamp.tcl` (the source; it uses `blocks/colpath/mag/fetprocs.tcl`):
`python -m plaquad.flow.layout_flow draw senseamp [--install]`. Picture: `mag/senseamp.png`. Figures and
commands: `reports/column_layout.md`.

![senseamp layout](mag/senseamp.png)

| | |
|---|---|
| size | **9.200 x 15.600 um** (143.5 um²), stacked under its colpath at the same 9.2 um pitch |
| DRC | Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 |
| LVS | netgen: match uniquely, 15 devices (29 fingers merged), 7 pins, no property errors |
| PEX | Magic R+C, 29 devices, 523 R, 290 C (`make pex BLOCK=senseamp`) |

- **Input pair, common centroid.** M1 (INP, "A") and M2 (INN, "B") are 4 fingers of 2.0/0.5 each
  in one diffusion strip, gate order **A A B B B B A A** over 9 columns T D T D T D T D T (T = TAIL,
  shared by both devices; D = DP for the A pairs, DN for the B pairs). Both devices have their
  centroid at x = 4.60, so a linear Vt/tox gradient along the row cancels; each drain column is
  shared by two fingers of the same device. A 2-D (two-row) common centroid would also cancel a
  vertical gradient; it was not drawn because the 9.2 um pitch fits one row of 8 fingers and the
  pair is already 4 um² per device. **Dummies:** one poly stripe beside each end finger (no
  diffusion under it, so no device; tied to VSS), so the end fingers see the same poly
  neighbourhood as the inner ones. The end fingers are both A's: the diffusion-edge (LOD) stress
  is not balanced between A and B; the extracted netlist carries no LOD parameters, so that part
  is not simulated.
- **Latch.** M5 over M3 (gate OP) on the left, M6 over M4 (gate OM) on the right, mirror-symmetric
  about x = 4.60, each pfet/nfet pair sharing its 3 vertical gate fingers across the p/n gap; the
  OM / OP drains join p to n in li1 straight through the gap; the cross connections are two
  metal1 wires of equal length. Extracted: OM 16.50 / OP 16.57 fF, DP 8.19 / DN 8.18 fF.
- **Rows**, top to bottom: OM/OP gate pads of the output pfets | SE rail | reset pfets MR1-4 +
  output pfets | VDD rail + n-tap | M5/M6 | cross-coupling bars | M3/M4 | DP/DN wiring | INN bar |
  input pair | INP bar | TAIL wiring | gate pads | MT + output nfets | VSS rail + p-tap, with p-tap
  strips up both sides to the latch (the nfets are 6-9 um above the VSS rail).
- **Pins**: INP / INN metal2 at the top edge at x 2.30 / 6.90 (the colpath's SAIN / SAINB), DOUT /
  DOUTB metal2 at the bottom edge at x 1.05 / 8.15 (towards the output latches), SE, VDD, VSS metal1
  rails across the full width (continued by abutment). No metal2 in x 2.85-3.75: the colpath's
  DIN is routed through there from the data-in latch below.
- **Extracted offset** (the sign-off, above): |mean| + 3σ = 11.2 / 10.8 / 11.0 mV at tt / ss / ff
  (σ 3.2-3.4 mV, mean -0.9..-1.3 mV: INP carries ~1 fF more wiring than INN), against 13.4-13.6 mV
  for the schematic in the same decks (an earlier column-bench run, reports/column_layout.md:
  11.1 / 10.7 / 11.1 mV). The extracted SA resolves 0.23-0.46 ns later than the
  schematic one (its wiring C); read access stays ≤ 1.25 ns tt and ≤ 1.89 ns ss in the column
  bench.

## CACE

`cace/senseamp.yaml` (written by `python -m plaquad.flow.column_cace`, the limit taken from
spec/spec.csv): the same offset bench as an xschem testbench (`cace/templates/tb_cace_offset.sch`),
40 seeds per PVT point. From `blocks/senseamp`: `cace cace/senseamp.yaml -s schematic -j 3`.
