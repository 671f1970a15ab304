# control — self-timed control with a replica column

Schematic `xschem/control.sch` (gates drawn from nfet_01v8 / pfet_01v8, 1.8 V), replica cell
`xschem/qccm12t_rep.sch`, one `rowdec_drv` (from blocks/rowdec) as the replica word-line
driver; drawn in xschem with wires, in six labelled stages. CACE datasheet `cace/control.yaml`
(block alone, lumped loads); the system bench with a real column is `tb_replica` in
`plaquad/bench_periphery.py` (spec row bl_swing, bench name control/tb_replica).

Schematics as drawn (rendered headless by `make svg`):

![control](control.svg)
![qccm12t_rep](qccm12t_rep.svg)

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | a cycle starts on the rising edge when CE is high |
| CE | in | chip enable, sampled during the start pulse after the rising CLK edge (5 inverter delays): keep it stable around the edge |
| WE | in | write enable (1 = write), latched for the cycle (latch transparent while idle) |
| PCHB | out | bitline precharge/equalise, active low; high = precharge off (drives the 8 colpath) |
| WLEN | out | word-line enable to rowdec |
| SE | out | sense enable (reads only): rises from the replica, stays high until CLK falls |
| WEN_DRV | out | write-driver enable: high while the precharge is off in a write cycle |
| LHOLD | out | input latches (5 address + 8 data): transparent when LHOLD = 0, hold when 1 |
| RBL | inout | replica bitline. Brought out for observation and so a bench can hang the replica bitline's wiring capacitance on it; in the macro it is left unconnected (its wiring is in the layout) |
| VDD, VSS | inout | 1.8 V periphery supply, ground |

Symbol pin order: `CLK CE WE PCHB WLEN SE WEN_DRV LHOLD RBL VDD VSS`.

Constraints for the macro: CLK high must last until the data is taken from the sense amp (SE
falls with CLK); the column-select lines of the write mux (colpath WSEL) must be active only in
write cycles (e.g. column select AND WEN_DRV, or the latched WE); VDD is the always-on supply.

## Sequence (what the bench shows, `reports/periphery_control.png`)

1. CLK rises with CE = 1: a pulse (CLK AND NOT CLK-delayed-5) sets the cycle latch ACT.
2. PCHB = ACT OR ACTD rises first (precharge off); WLEN = ACT AND ACTD rises 4 inverter delays
   later (ACTD = ACT through 4 inverters); the rowdec turns one WL on.
3. Read: the replica word line RWL (launched directly by ACT, see below) turns on 2 replica cells
   on the replica bitline RBL; RBL falls through the detector inverter's threshold -> DONE ->
   X1 = NAND(DONE, read) which (a) sets SE (the SE driver is the set NAND of the SE latch itself:
   3 gates from RBL to SE) and (b) resets ACT: WLEN and the WL fall first, then PCHB (ACTD lags),
   so the precharge comes back only after the WL is off. SE stays high until CLK falls.
4. Write: WEN_DRV = PCHB-window AND WE; DONE goes through a 6-inverter chain (5 with L = 0.55 um)
   before it resets ACT, so the WL pulse is stretched to cover the write; SE stays low.
5. Ordering checked in every cycle at every corner: PCHB rises before WL, WL falls before PCHB.

## Replica column and the ratio

- 16 replica cells on RBL = the real bitline's cell load (same junctions); **k = 2 of them pull**
  RBL (the others have WL tied low), so the replica discharges about twice as fast as a real
  bitline with one accessed cell. RBL gets the same wiring as a real bitline (in the bench:
  16 x the extracted BL capacitance per cell).
- The replica cell `qccm12t_rep` is the QCCM12T device list (taken from plaquad/cell_defs.py,
  same sizes) with its QN nodes I2 and I4 tied to VDD, so I1 = I3 = 0 for good: it reads a 0
  onto RBL through N5 and N7 exactly like a real cell (in layout: the cell with a via on I2/I4).
- The detector is an inverter skewed to a low threshold (n 0.84 / p 0.42), so RBL has to swing
  well down before DONE: the replica's own, cell-tracking delay is the largest part of the SE
  timing.
- The sense path after the detector is 3 gates. RWL is launched by ACT AND the second stage of
  the ACT delay chain (one NAND3 + driver, `rowdec_drv` with its enable tied high), i.e. two
  inverter delays after ACT; the real WL comes through ACTD, the WLEN driver and the rowdec
  NAND3 + driver. Logic delays on both sides are of the same kind and track each other over PVT;
  what is left is the replica-vs-real bitline race (cell current, bitline capacitance).
- **Choosing k, the RWL tap and the detector (measured on the whole macro, reports/macro.md).**
  Release 2b first used k = 2, RWL straight from ACT and a detector n 1.68: in this block bench
  that gave 230-290 mV, but on the whole macro (input latches, WLEN and select lines loaded by
  8 colpaths, real WL wiring) the replica tripped before WL0 rose and the differential at SE was
  only 110 / 146 / 151 mV (ff / tt / ss): 10 mV of margin at ff. Tapping RWL two inverters
  later gave 286-318 mV, but a replica with half its load then still gave 99-112 mV (a broken
  replica would pass unseen). A sweep of the detector nfet (macro, tt / ff, good / half load):
  1.68 um 318 / 286 vs 112 / 99 mV; **0.84 um 247 / 224 vs 67 / 57 mV (chosen)**; 0.42 um
  210 / 192 vs 46 / 45 mV. k stays 2 (k = 4 made the SE timing logic-dominated; k = 1 left no
  margin for the lighter replica loading at the macro edge).
- **This block bench is optimistic.** It drives the rowdec straight from the control and lumps
  the column, and reads 368-436 mV where the macro reads 226-246 mV; the macro bench
  (plaquad/tb_pattern) is the sign-off value of bl_swing. Closing that gap in the block bench
  (the macro's select-line and WLEN loading) is left for the layout release.

## Sizing notes

Outputs sized for the macro loads the bench lumps on them (7 more colpath / senseamp / write
drivers as gate capacitance plus ~150 um of wire, 60-75 fF): PCHB, WLEN, SE driver stages
n 2 / p 4 um (SE: NAND2 n 4 / p 4 um, nf 2); WEN_DRV and LHOLD n 1 / p 2 um. Internal gates are
near minimum. The replica precharge pfet (0.84 um) is gated by the internal PCHI so the replica
bitline is released together with RWL.

## Measured (reports/periphery.md, schematic level with extracted cell wiring)

bitline differential at SE, WL -> SA valid, write pulse vs write time, SE in writes, PCHB/WL
order, SE -> precharge-on time (the window the sense amp has to regenerate before the
bitlines are restored) at tt, ss 1.62 V 125 C and ff 1.98 V -40 C, both stored values.

## Planted fault

`replica_half`: 8 of the 14 idle replica cells removed from a copy of the netlist and the
replica wire capacitance halved in the bench: SE fires early. Here the differential at SE
drops by ~58 % (e.g. ss 368 -> 154 mV) but stays above 100 mV, because this bench is optimistic;
on the whole macro the same fault gives 57-67 mV and the bl_swing row FAILS (tests/test_06).
