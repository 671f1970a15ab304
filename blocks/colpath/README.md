# colpath — precharge/equalise, 2:1 column mux, write driver (one per mux pair, 8 in the macro)

Schematic `xschem/colpath.sch` (drawn in xschem with wires: bitlines top to bottom), 24 devices,
nfet_01v8 / pfet_01v8 only, 1.8 V. One instance serves two bitline pairs (two QCCM12T columns,
pitch 2 x 4.600 um = 9.200 um from `spec/layout_rules.csv`) and one senseamp.
Measured figures (column bench, 2 x 16 QCCM12T): `reports/column.md`.

Schematic as drawn (rendered headless by `make svg`):

![colpath](colpath.svg)

## Pins (symbol order = .subckt order)

| pin | dir | function |
|---|---|---|
| PCHB | in | precharge + equalise of both pairs, active low |
| RSELB0, RSELB1 | in | read mux select, active low (column 0 / 1) |
| WSEL0, WSEL1 | in | write mux select, active high (= write enable AND column address, from the control) |
| WEN | in | write enable of the driver; low: both write lines held at VDD (no write possible) |
| DIN | in | data in (1 writes I1 = I3 = 1, I2 = I4 = 0) |
| BL0, BLN0, BL1, BLN1 | inout | the two bitline pairs (BL on the cell's I1/I3 access devices, BLN on I4/I2) |
| SAIN, SAINB | out | to senseamp INP / INN |
| VDD, VSS | inout | 1.8 V, ground |

## Devices and why

| devices | W/L (um) | reason |
|---|---|---|
| MPC0/MPCN0/MPC1/MPCN1 precharge pfets | 1.26/0.15 | restore a fully written bitline (~50 fF with the cells' junctions) to 90 % VDD in < 1 ns at ss (CACE `t_precharge`) |
| MEQ0/MEQ1 equalise pfets | 0.42/0.15 | only has to cancel the residual difference at the end of precharge |
| MR*/MRN* read mux, pfet | 1.68/0.15 | a read only needs the top ~0.3 V of the bitline, which a pfet passes undegraded (an nfet would cut off near VDD − Vt). 1.68 um because the SA input pair (8/0.5 x 2) loads SAIN/SAINB with its gate C: at 0.84 um the SA saw 142 mV of the 298 mV bitline differential at ss, at 1.68 um 180 mV of 275 mV |
| MW*/MWN* write mux, nfet | 1.26/0.15 | a write is decided by the line that goes to 0, which an nfet passes undegraded; single-rail WSEL keeps the control simple |
| write driver: DIN inverter + two NAND2 (WEN) | NAND n 1.68 (series), p 0.84; inverter 0.42/0.84 | WBL = NAND(WEN, !DIN) = DIN and WBLN = NAND(WEN, DIN) = !DIN when enabled; both high when idle, the precharge level, so a stray WSEL cannot write. The pull-down path is two series nfets + the mux nfet: it must sink the current of two access devices at once (below) |

## How the QCCM12T is written

Each line of the pair reaches two storage nodes: BL through N5 (I1) and N7 (I3), BLN through
N6 (I4) and N8 (I2). The driver drives **both lines of the selected pair, differentially**:

- the line going low pulls both nodes of its class through two access devices at once (for
  DIN = 0: I1 and I3). I1 gates N2/N4 (the pull-downs of I2/I4) and I3 gates P2/P4 (their
  pull-ups), so pulling I1 and I3 together switches off the pull-downs and switches on the
  pull-ups of I2/I4 in the same step - the interlock that protects the cell against a single
  node upset does not resist a write that moves both nodes of a class;
- the other line is held at VDD by the driver (through the nfet mux, so it can sag toward
  VDD − Vt, which is also the most the cell's nfet access devices would pass); it keeps the
  rising nodes I4/I2 from being pulled down as in a read, and I4 then switches on N1/N3 to
  finish I1/I3.

The write bench shows all four nodes crossing (`reports/column_write_wave.png`, t50/t90 of I1..I4
in the report). A full-form design check compares this with a write that drives only the low
line (the other left floating at its precharge level): the cell still flips, about 4-17 %
slower at ss, so the differential drive is a margin, not a necessity. A transmission-gate
write mux would pass a full VDD to the high line but costs 4 devices + complementary selects
per pair, and the access nfets would still cut the '1' at VDD − Vt inside the cell.

## Timing the control block must produce (what the column bench assumes)

Read: PCHB low (precharge) with RSELBx of the addressed column low (SAIN/SAINB precharge
through the bitlines); PCHB high 100 ps before WL starts to rise; WL 0 → VDD in 100 ps;
**SE 50 % at 150 ps after WL 50 %** (bench SE delay: at ss the bitline differential is
then ~275 mV, 100 mV is reached ~65 ps after WL 50 % at ss, ~42 ps at tt, ~26 ps at ff); SA valid
~0.8 ns (tt) / 1.3 ns (ss) after SE; then WL low, PCHB low and SE low (SE low resets the SA).
RSELB of the other column stays high. The SA's input pair kicks SAIN/SAINB (and through the
mux the bitlines) down by ~0.3 V common mode when SE fires; the read is already decided by then,
and the control may raise RSELB at SE to isolate the bitlines if it wants the bitlines undisturbed.

Write: DIN stable, PCHB high and WEN + WSELx high before WL rises; RSELB0/1 high; WL pulse
(bench: 2 ns); WEN/WSELx low after WL falls; then precharge.

## Benches

- `xschem/tb_read.spice`, `xschem/tb_write.spice`: the column (2 x 16 QCCM12T cells from the cell's
  xschem netlist, colpath, senseamp; bitline wiring C = 16 x the BL/BLN capacitance extracted from
  the QCCM12T layout), filled and run by `plaquad/benches/bench_column.py` at tt, ss, ff.
- `xschem/tb_disturb_trip.spice`: static read-disturb trip point used by the worst-corner search.
- `cace/colpath.yaml` (written by `python -m plaquad.flow.column_cace`): the block alone on a lumped
  bitline load — write pull-down through driver + mux, precharge restore, high-line hold — over
  corner x VDD x T. From `blocks/colpath`: `cace cace/colpath.yaml -s schematic -j 3`.

## Layout

`mag/colpath.mag`, drawn by `mag/colpath.tcl` (the source; helpers in `mag/fetprocs.tcl`, shared
with the senseamp): `python -m plaquad.flow.layout_flow draw colpath [--install]`. Picture:
`mag/colpath.png`. Figures and commands: `reports/column_layout.md`.

![colpath layout](mag/colpath.png)

| | |
|---|---|
| size | **9.200 x 14.000 um** (128.8 um²), one column pair; 8 abut unmirrored under the array |
| DRC | Magic drc(full) 0, KLayout sky130A_mr.drc (feol, beol, offgrid) 0 |
| LVS | netgen: match uniquely, 24/24 devices, 15 pins, no property errors |
| PEX | Magic R+C, 24 devices, 450 R, 409 C (`make pex BLOCK=colpath`) |

- **Pitch and bit lines.** BL0 0.41-0.71, BLN0 3.89-4.19, BLN1 5.01-5.31, BL1 8.49-8.79 um on
  metal2, pins at the top edge, which sits on the bottom end of the array's bit-line stubs
  (array column 2k unmirrored, 2k+1 mirrored). Those x positions are mirror-symmetric about
  x = 4.6, and so is every bit-line device, so one cell serves every pair: no mirrored instances.
  Checked by abutment: `python -m plaquad.layout.column_layout row` (array + 8 colpaths + 8 senseamps,
  DRC 0/0, all 32 bit lines and the SA inputs connected by abutment alone).
- **Rows** (every device a horizontal diffusion with vertical gates, W along y): PCHB rail |
  precharge + equalise pfets | VDD rail + n-tap | read-mux pfets | RSELB0, RSELB1, WSEL1, WSEL0
  rails | write-mux nfets | VSS rail + p-tap | write driver (NAND2 / inverter / NAND2, nfets above,
  gate contacts and the WEN rail in the p/n gap, pfets below) | VDD rail + n-tap. Each device row
  sits next to the rail of its gate net and next to a supply rail with its tap strip.
- **Rails** PCHB, RSELB0/1, WSEL0/1, WEN, VDD, VSS: metal1 straight across the 9.2 um, continued by
  abutment. The two VDD rails are tied inside the cell by a metal2 strap (x = 7.70).
- **Vertical nets** on metal2 tracks: SAIN 2.30, SAINB 6.90 (pins at the bottom edge, where the
  senseamp's INP/INN are), DIN 3.30 (pin at the bottom edge; the senseamp leaves x 2.85-3.75 free
  of metal2 for it), WBL 1.06, WBLN 4.60.
- The senseamp's VDD/VSS rails are not joined to the colpath's by abutment (the colpath's bottom
  VDD rail faces the senseamp's OM/OP wiring): the top level straps them.

## Precharge (recovery after an access; row `precharge_time`, bench `plaquad/tb_precharge`)

**Definition.** From the end of the access, the later of the selected WL's 50 % fall and (in a
read) SE's 50 % fall, to the moment after which both bitlines of every accessed pair stay within
50 mV of VDD (below or above: the sense amp's release at CLK fall kicks the bitlines 110-140 mV
above VDD through the read mux, and that counts as not yet restored). Worst of the 8 pairs, after
a full-swing write (word = 0x00, every bit flipping, so BL of every pair is at 0 V when the WL
falls: the bench checks it) and after the read that follows. Whole 16 x 16 macro, 6 ns cycle.

**Limit, by hand from the cycle: 3 ns (max, every corner).** The bench's minimum cycle is
T_CYC = 6 ns with CLK high for T_CYC/2 = 3 ns. Every access ends within the CLK-high half: a read's
WL is dropped by the replica long before CLK falls and its SE falls with CLK (SE low resets the
sense amp); a write's WL pulse is the replica delay plus the 6-inverter DONE chain, ~2.4 ns at ss
from the control's sizing, started ~0.3-0.5 ns after CLK, so it also ends before CLK falls. The
next access's WL rises no earlier than the next CLK rise plus the CLK -> WL path (ACT, 4-inverter
ACTD chain, WLEN driver, NAND3 + WL driver: 7-8 gate delays, ~0.3-0.5 ns). So the restore always
has the CLK-low half, T_CYC/2 = 3 ns, plus the CLK -> WL delay, before the next WL can open a cell
onto the bitlines; the limit takes the 3 ns and keeps the CLK -> WL delay as margin. (The bench
also reports the actual end-of-access -> next-WL budget at the minimum cycle and flags a restore
longer than it: 3.42 / 3.55 / 3.32 ns at tt / ss / ff, i.e. >= 3 ns as derived.)

**What the restore should take (first order).** Bitline ~50 fF (16 cells' junctions + wire, the
extracted cell). A 1.26/0.15 precharge pfet at ss, 1.62 V, 125 C gives ~0.2 mA saturated: the
first ~1.2 V of a full swing in 50 fF x 1.2 V / 0.2 mA ~ 0.3 ns, then the linear tail with
R_on ~ 3-4 kOhm, tau ~ 0.2 ns, ~3 tau to the last 50 mV: ~0.9 ns in all. A minimum 0.42 um pfet is
3x weaker: ~2.5-3 ns, at the limit.

**Measured** (reports/macro_precharge.md): after the write 0.80 / 1.04 / 0.64 ns, after the read
1.22 / 1.07 / 1.06 ns; row value 1.22 / 1.07 / 1.06 ns at tt / ss / ff, margin >= 1.8 ns.
Planted faults at ss (tests/faults/pch_open.patch and pch_pfet_min.patch, applied to a copy of the
tree by tests/test_06_macro_precharge.py): precharge pfets never switched on (`pch_open`) -> bitlines never restored,
the next read wrong, row FAIL. Precharge pfets at the minimum W = 0.42 um (`pch_pfet_min`) -> 2.54 ns
after the write (2.4x slower, as estimated), which is still inside the 3 ns limit and the 3.54 ns
budget: at a 6 ns cycle the minimum-width pfet would still work, so this fault is NOT caught by
the row. The drawn 1.26 um keeps 2.9x margin on the restore; the row would catch a minimum pfet
only at a cycle of ~5 ns or less (CLK-low half < 2.5 ns). (Re-run on the gated macro:
2.05 / 2.13 ns after the write / read at ss, reports/macro_precharge.md.) A device mis-sized
this way is a layout fault, and LVS is the check that catches it: the patch
`tests/faults/cp_pch_pfet_min.patch` (applied to a copy of the tree by
tests/test_05_column_layout.py) draws colpath with MPC0 at 0.42 um and netgen reports the
property error (w 0.42 against 1.26). The row is not tightened to catch it: its limit comes from
the cycle, not from the fault.
