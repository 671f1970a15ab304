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

## Offset measurement (`xschem/tb_offset.spice`, run by `plaquad/bench_column.py`)

Input common mode VDD − 0.1 V. Per seed k = 1..N: `setseed k`, `mc_source` (local mismatch,
`*_mm` section), then a 10-step bisection of INP − INN over ±100 mV (0.2 mV resolution),
decision = DOUT > DOUTB 2.1 ns after SE. Row value `sense_offset_3sigma` = |mean| + 3σ (a
systematic offset counts). Planted fault: M1 at twice its width in a netlist copy in build/
(`bench_column.faulty_senseamp`) → ~43 mV systematic offset → the row fails.

## CACE

`cace/senseamp.yaml` (written by `python -m plaquad.column_cace`, the limit taken from
spec/spec.csv): the same offset bench as an xschem testbench (`cace/templates/tb_cace_offset.sch`),
40 seeds per PVT point. From `blocks/senseamp`: `cace cace/senseamp.yaml -s schematic -j 3`.
