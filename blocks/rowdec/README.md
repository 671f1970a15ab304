# rowdec — 4 -> 16 row decoder with word-line drivers

Schematics `xschem/rowdec.sch` (top), `xschem/rowdec_pre.sch` (2 -> 4 predecoder, used twice),
`xschem/rowdec_drv.sch` (NAND3 + WL driver, used 16 times; the control block uses one more as
the replica word-line driver), drawn in xschem with wires (the sizes are also kept as data in
`plaquad/periphery_defs.py`, held equal to the drawing by a test). Only sky130 `nfet_01v8` / `pfet_01v8`, L = 0.15 um, 1.8 V.
CACE datasheet `cace/rowdec.yaml`; system bench `tb_rowdec` in `plaquad/bench_periphery.py`.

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

`wl_pfet_min` (built in build/periphery/net/lib_wl_pfet_min.spice, never in the source): the WL
driver's output pfet shrunk to W = 0.42, nf = 1. At ss the WL no longer reaches half VDD before
the replica-timed SE: the bl_swing row fails (and there is no valid read); see
`reports/periphery.md`.
