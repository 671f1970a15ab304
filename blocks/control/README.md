# control — self-timed control with a replica column

Schematic `xschem/control.sch` (gates drawn from nfet_01v8 / pfet_01v8, 1.8 V), replica cell
`xschem/qccm12t_rep.sch`, one `rowdec_drv` (from blocks/rowdec) as the replica word-line
driver; drawn in xschem with wires, in six labelled stages. CACE datasheet `cace/control.yaml`
(block alone, lumped loads); the system bench with a real column is `tb_replica` in
`plaquad/benches/bench_periphery.py` (spec row bl_swing, bench name control/tb_replica).

Schematics as drawn (rendered headless by `make svg`):

![control](control.svg)
![qccm12t_rep](qccm12t_rep.svg)

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | a cycle starts on the rising edge when CE is high |
| CE | in | chip enable, sampled during the start pulse after the rising CLK edge (5 inverters, 4 of them L 0.5: a few hundred ps): keep it stable around the edge |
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
   before it resets ACT, so the WL pulse is stretched to cover the write; SE stays low. The write
   reset is X2 = NAND(DONEW, WER, DONE): DONE itself is an input so that a DONEW left high by the
   previous read (the chain lags DONE's fall too) cannot reset the next cycle (see Fixes below).
5. Ordering checked in every cycle at every corner: PCHB rises before WL, WL falls before PCHB.

## Replica column and the ratio

- 16 replica cells on RBL = the real bitline's cell load (same junctions); **k = 2 of them pull**
  RBL (the others have WL tied low), so the replica discharges about twice as fast as a real
  bitline with one accessed cell. RBL gets the same wiring as a real bitline (in the bench:
  16 x the extracted BL capacitance per cell).
- The replica cell `qccm12t_rep` is the QCCM12T device list (taken from plaquad/defs/cell_defs.py,
  same sizes) with its QN nodes I2 and I4 tied to VDD, so I1 = I3 = 0 for good: it reads a 0
  onto RBL through N5 and N7 exactly like a real cell (in layout: the cell with a via on I2/I4).
- The detector is an inverter skewed to a low threshold (n 1.68 / p 0.42, was n 0.84 until
  2026-12-16: see Replica margin), so RBL has to swing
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
  1.68 um 318 / 286 vs 112 / 99 mV; 0.84 um 247 / 224 vs 67 / 57 mV (chosen then); 0.42 um
  210 / 192 vs 46 / 45 mV. That choice was driven by the planted fault; the 40-seed MC later showed
  0.84 um FAILS the 100 mV MC row at ff, and **1.68 um is drawn since 2026-12-16** (Replica margin
  section: sized from the MC margin, the fault stays caught by the MC row). k stays 2 (k = 4 made the SE timing logic-dominated; k = 1 left no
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

`replica_half` (tests/faults/replica_half.patch, applied to a copy of the tree by the tests, never
to the source): 8 of the 14 idle replica cells removed from the drawing and the bench's replica
wire capacitance halved: SE fires early. Here (1.68 um detector) the differential at SE drops
from 564 to 387 mV at ss (-31 %; tests/test_05_periphery.py holds a cut of more than 20 %) but
stays above 100 mV, because this bench is optimistic; on the whole macro the swing at SE falls by
more than a third (tests/test_06_macro.py) and the 40-seed read Monte Carlo row bl_swing_mc FAILS
(tests/test_06_macro_read_mc.py, full form).

## Layout

`mag/control.mag`, drawn by `mag/control.tcl`, which is WRITTEN by `python -m plaquad.layout.control_layout`
from the xschem LVS netlist (edit the writer, not the .tcl; then `python -m plaquad.flow.layout_flow draw
control --install`). The replica cell `mag/qccm12t_rep.mag` is drawn by `mag/qccm12t_rep.tcl`, which runs
the QCCM12T cell's own script (`cells/qccm12t/mag/qccm12t.tcl`) with `REPTIE 1`: the cell with two li1
ties, I2 bus to the I2-column VDD pad and I4 bus to the I4-column VDD pad (devices, outline,
BL/BLN/WL/rails identical; `qccm12t.mag` regenerates unchanged). sky130A logic rules, no kit cell.

**Size 23.790 x 59.360 um = 1412.2 um² (0.0014 mm²)**, FIXED_BBOX x 0..23.79, y -0.30..59.06
(the replica column is 57.86 um tall, as the array's 16 rows).

| pin | layer | place (block origin = lower-left corner of replica cell xr0) |
|---|---|---|
| CLK CE WE PCHB WLEN SE WEN_DRV LHOLD | metal2 | right edge x = 23.79, 0.32 um tracks; y (centre) CLK 4.02, CE 4.50, WE 27.50, WLEN 27.98, LHOLD 28.94, PCHB 29.42, SE 52.70, WEN_DRV 53.66 (moved by the 2026-12-16 re-layout; the top must re-route them) |
| RBL | metal3 | above the replica column, x 0.36..0.76, y 58.41..58.81 (the replica BL continued up) |
| VDD / VSS | metal2 | straps x 5.40..6.00 / 6.30..6.90, full height (VSS also metal1 underneath) |

Floor plan (left to right):
- **Replica column**, x 0..4.6: 16 `qccm12t_rep` at the array's row pitch, row r at y = 3.485 r +
  0.30 floor(r/2), odd rows mirrored in Y, unmirrored in X, so its BL (= RBL, metal2 x 0.41..0.71) and
  BLN have the array's bit-line geometry (bridged in metal2 across the row-pair gaps like the array).
  xr0/xr1 word lines go to RWL (metal1 stubs, a metal2 riser at x 4.95, a metal3 hop over the straps);
  xr2..xr15 have their WL strap tied to the cell's own VSS rail by a metal1 jog just outside the cell.
  BLN is tied to VDD above the column. The column's left side is the cell's x = 0 edge, as the
  array's side edges.
- **Supply straps**: VDD (inner) and VSS (outer) metal2, fed by every replica and logic rail; the logic
  VDD rails reach the VDD strap over the VSS strap through a metal3 bridge.
- **Logic**, 105 transistors (the control's 97 + the replica WL driver `rowdec_drv`, drawn flat: netgen
  flattens it and matches) in 7 banks. A bank is a row of nfets over a p+ tap strip and VSS rail, a
  row of pfets under an n+ tap strip and VDD rail, facing a metal2 channel; odd banks mirrored so
  neighbours share a rail. Gates vertical on a 0.48 um column pitch; series stacks share diffusion
  without a contact; strips ending on the same net abut. Every signal terminal rises in metal1 to its
  net's track (left-edge packed, no column holds two nets). The 15 nets that run between banks use
  metal3 lines over the logic. Multi-finger devices (PO, WO, GE, the RWL driver) keep the schematic's
  nf. Internal nets carry their schematic names (labels), so the extracted netlist can be probed
  (`v(xctl.act)`). The gate order (`ORDER`) came from a hill climb on area (`--optimise`).
- **ACT is kept short** (`KEEP`, `WIRE_MAX` in the writer). Until 2026-12-16 this was forced: the
  start pulse (SB low for 5 minimum inverters) could not set the ACT latch with 8 fF more on ACT
  (tt / ss, 6 fF at ff, devices-only extraction). Since the start-pulse fix (Fixes below) the latch
  sets with >= 100 fF added at every corner; the budget stays because ACT is on the CLK -> WLEN path
  and costs no area. The GA/GAB latch and DA0, GP, GW sit in one bank (bank 1; the long-L CLK delay
  chain fills bank 0): ACT wire 24.7 um, 10.1 fF extracted (after removing the doubled coupling).

### Sign-off (`make drc|lvs|pex BLOCK=control`, `tests/test_05_control_layout.py`)

| check | result |
|---|---|
| Magic drc(full), hierarchical / flattened | 0 / 0 |
| KLayout sky130A_mr.drc (feol, beol, offgrid; no density) | 0 |
| netgen LVS vs the xschem LVS netlist | Circuits match uniquely, no property errors, 11 pins matched; qccm12t_rep matched as a subcircuit (16 instances), rowdec_drv flattened |
| replica cell alone (`qccm12t_rep.sch`) | DRC 0 / 0 (cell and 2x2 tile), LVS unique |
| PEX (flattened R+C) | `build/control/pex/control_pex.spice`, 313 devices (fingers), 3576 R, 2689 C |

Run times on this (shared, loaded) machine: draw 1 s, DRC 7 s, LVS 2 s, PEX 2 s; the test file
(12 tests) 23-30 s, 0.4 GB.

Planted faults (patches in tests/faults/, each applied to a copy of the tree by
tests/test_05_control_layout.py, which runs the same LVS or DRC there), all caught:
`control_rep_wl_tie_open` (row 2's WL-to-VSS tie cut in control.mag) LVS fails; `control_rbl_open`
(RBL metal2 cut between rows 7 and 8) LVS fails; `control_detector_wide` (the writer draws XMN_DN at
2.00 um instead of 1.68) LVS property error; `control_m2_spacing` (metal2 island 0.07 um from the VSS
strap) Magic 2 / KLayout 2 errors (m2.2). The pre-fix start pulse of item 2 below
(`control_weak_start`, a patch of control.sch) fails the ACT-load margin
(tests/test_05_control_act_margin.py).

### Extracted control in its bench (`python -m plaquad.benches.control_pex_bench`)

tb_replica (read 0 / write 1 / read 1, 6 ns cycle) with the schematic control and with the extracted
control (the layout's replica column and RBL wiring replace the bench's lumped RBL capacitor); rest
of the bench unchanged. Magic's `extresist` writes every coupling capacitor twice (once as coupling,
once moved to substrate on the resistor nodes; Magic issue #550): on ACT the 10.65 fF of coupling
appears again as 10.65 fF to substrate. The bench removes the duplicate (`decoupled()`); the plain
`make pex` netlist still carries it.

Run of 2026-12-16 on the layout BEFORE the fixes (12 runs, 21 min wall on the loaded machine):

| corner | value | swing at SE sch / pex (mV) | WL->SA valid sch / pex (ps) | write margin sch / pex (ps) | all cycles correct sch / pex |
|---|---|---|---|---|---|
| tt | 0 | 381 / 472 | 730 / 779 | 1178 / 2397 | yes / yes |
| ss | 0 | 342 / 416 | 1238 / 1287 | 1664 / - | yes / **no (write cycle)** |
| ff | 0 | 360 / 467 | 460 / 496 | 807 / 1639 | yes / yes |

At ss the write cycle that followed a read did not start: in a read, DONE also runs down the slow
DONE -> DONEW chain (then 6 inverters, 5 with L = 0.55 um, ~2 ns at ss extracted). DONE falls when
RBL is precharged again (~7.0 ns), so DONEW was still high at ~8 ns; the next cycle is a write, WER
rises at ~7.8 ns (WE latched while idle), and X2 = NAND(DONEW, WER) went low 0.3 ns before CLK,
holding ACTB high so the start pulse could not set ACT.

## Fixes of 2026-12-16: schematic, layout and the extracted bench again

1. **Write after read (stale DONEW).** X2 = NAND3(DONEW, WER, **DONE**). DONEW lags DONE on both
   edges; with DONE as an input a DONEW left high after DONE fell cannot pull X2 low, so the next
   cycle starts. Gating X2 with ACT (the other candidate) does not work: ACT sets, then the stale
   DONEW resets it at once. A stale DONEW could still end the next write early if DONE rose again
   before the chain's fall reached DONEW; so DONE must stay low for longer than the chain delay.
   In the 6 ns read / write / read bench the write after the read gets its full pulse at every
   corner (write margins below); the chain delay itself was not measured separately.
2. **Start pulse.** CLK delay stages DC1..DC4 at L 0.5 (was 0.15; DC0 stays minimum: CLK pin load)
   make SB low several times longer, and the ACT set pfet XMP_GA_0 is 2.52 um (was 0.84). ACT-load
   margin (`python -m plaquad.benches.control_act_margin sch|lay`, a read cycle starts when WLEN rises
   within 1.4 ns and stays high >= 200 ps), extra C on ACT swept 0..100 fF:

   | netlist | before (0.15 / 0.84) | after |
   |---|---|---|
   | schematic | tt: fails at 8 fF | tt / ss / ff: starts with 100 fF (largest swept) |
   | devices-only extraction of the layout | tt / ss: fails at 8 fF | starts with 5 x the extracted ACT wire (10.1 fF -> 51 fF) at tt / ss / ff (test) |

   The extracted ACT wire is 10.1 fF, so the set now has >= 5x (devices-only) / ~10x (schematic)
   the wire C as margin. CE must be stable for the longer pulse (a few hundred ps after CLK).
3. **Detector nfet 1.68 um** (was 0.84): Replica margin section below.
4. **Write stretch DW0..DW4 L 0.25** (was 0.55). Found on the extracted run with fixes 1-3: the
   write now started at ss, but its WL pulse was 3.8 ns (write time 0.55 ns), the precharge came back
   only after the next CLK edge and the still-high DONE set SE falsely at the start of the next read
   (order check failed). The WL pulse of a read alone is ~2.9x the write time at ss, so the stretch
   can be short; 0.25 keeps some and gives ~1.5 ns of cycle back at ss.
   **Trade-off left open:** tests/test_05_periphery.py::test_control_sequence asks the write WL pulse
   on the *schematic* bench to cover the spec's write_time limit (ss 2.0 ns, ff 1.0 ns). With 0.25 it
   is 1.49 ns at ss and 0.70 ns at ff (real write times 0.63 / 0.24 ns: the writes complete), so that
   test FAILS at ss and ff. L 0.5 was tried (schematic pulse 2.29 / 1.05 ns: passes) but on the
   extracted control at ss the write pulse is then 3.57 ns, the precharge returns only 185 ps before
   the next CLK, DONE is still high when the WE latch reopens, X1 = NAND(DONE, WERB) fires and SE
   rises before the next read's WL (swing at that SE 161 mV). 0.25 is drawn: clean on the extracted
   control at every corner. A real fix needs SE set gated by the cycle (e.g. X1 also gated by ACT or
   WLEN) or a DONE reset in precharge, and then a longer stretch; or a longer minimum cycle at ss.
   **Measured on the extracted macro, the sign-off:** the write WL pulse there is
   2.03 / 2.97 / 1.40 ns at tt / ss / ff (shortest over the corner words x 3 patterns, March C- on
   rows 0, 1, 14, 15 and the sleep/wake pre-cycles; reports/macro_pex.md), so it covers the
   write_time limit (1 / 2 / 1 ns) at every corner: the extracted control's DONE chain is slower
   than the schematic's. The gate row `write_wl_pulse` (limit = the corner's write_time limit)
   holds it; the schematic block bench above stays a supporting, optimistic figure.

Layout regenerated by the writer (same floor plan, order re-optimised: `ORDER`): 23.79 x 59.36 um
as before, Magic drc(full) 0 / 0, KLayout 0, LVS unique with no property errors, PEX 298.5 fF total.

Extracted bench after the fixes (`control_pex_bench`, value 0, read / write / read, 6 ns cycle):

| corner | swing at SE sch / pex (mV) | WL->SA valid sch / pex (ps) | write WL pulse / write time pex (ps) | write margin sch / pex (ps) | precharge back before next CLK, write cycle, pex (ps) | CLK -> WLEN pex (ps) | all cycles correct and ordered sch / pex |
|---|---|---|---|---|---|---|---|
| tt | 690 / 1333 | 756 / 909 | 1737 / 331 | 637 / 1406 | 2706 | 969 | yes / yes |
| ss | 564 / 978 | 1266 / 1465 | 2531 / 547 | 862 / 1984 | 1236 | 1386 | yes / yes |
| ff | 735 / 1504 | 484 / 595 | 1207 / 224 | 454 / 983 | 3654 | 720 | yes / yes |

The swing at SE in this bench is far above the macro's (the lumped real column here discharges
several mV/ps; see "This block bench is optimistic"): it shows the order and the cycles, not the
sign-off swing, which is the macro's (bl_swing, bl_swing_mc). CLK -> WLEN on the extracted control is
shorter than before the fixes (tt 1376 -> 969 ps, ss 1943 -> 1386, ff 1015 -> 720): the stronger
set drives ACT's wire faster.

### Open (layout release of control)

- Fixed 2026-12-16 (see Fixes): write after read at ss, the ACT start-pulse margin, the detector size.
- The extracted bench after the fixes ran for stored value 0 only (value 1 ran before the last fix).
- tests/test_05_periphery.py: test_control_sequence[ss] and [ff] FAIL (schematic write WL pulse
  1.49 / 0.70 ns < write_time limit 2.0 / 1.0 ns; see fix 4 trade-off), and
  test_fault_replica_half_cuts_bl_swing passes (with the 1.68 um detector the replica_half patch cuts
  the block-bench swing at ss 564 -> 387 mV, -31 %, the test asks for a cut of more than 20 %); on
  the whole macro the same patch fails the read Monte Carlo row bl_swing_mc at tt (70.2 mV, 40 seeds,
  tests/test_06_macro_read_mc.py, marked full; run 2026-12-17). The other tests pass.
- X1 = NAND(DONE, WERB) can set SE before WL whenever DONE is still high at the next cycle's start
  (seen with a longer write stretch at ss extracted): the SE set is not gated by the cycle.
- The whole-macro MC (bench_read_mc) has not been re-run on the changed control; the 1.68 um figures
  are a study on the otherwise old control.
- `make pex` (layout_flow.pex, every block) keeps Magic's doubled coupling capacitance (Magic issue
  #550); only `control_pex_bench` removes it.
- Pins sit at the block's right edge on metal2 (RBL on metal3 above the column) for the macro top to
  route; the replica column has its own VDD/VSS straps (periphery VDD, not the array's VDDA).

## Cycle time at ss (why the macro benches clock ss at 8 ns; tt and ff at 6 ns)

Found on the extracted whole macro (reports/macro_pex.md): at the 6 ns cycle every ss access after
the first failed (the second write's A4 was never latched; later an unselected WL stayed at
1.63 V). The cycle is not a figure of the specification (it gives access and write times), so the benches clock
each corner at a period the design meets, `t_cyc_ns` in spec/corners.csv, read by
`bench_macro.period()`; the datasheet's minimum period per corner comes from the Liberty.

Hand analysis from the extracted ss waveform (write cycle, times after the CLK rise; `build/diag`
run of the checkerboard words at ss with the control's internal nets saved):

| step | ends at | what sets it |
|---|---|---|
| CLK -> ACT set | 0.40 ns | start pulse, GA latch |
| ACT -> ACTD -> WLEN -> WL 50 % | 1.93 ns | 4-inverter ACTD chain (precharge off before WL), WLEN wire, rowdec |
| replica: RBL falls, DONE | 1.6 ns | replica column (fires before the real WL: RWL is launched by ACT) |
| write done (all four nodes) | 2.65 ns | cell + write driver (0.70-0.74 ns after WL) |
| DONE -> DONEW (write stretch) | 2.8 ns | DW0..DW4 at L 0.25 (1.2 ns at ss) |
| DONEW -> X2 -> ACT reset | 3.9 ns | X2 pulls ACTB up through the 0.42 um GAB pfet: 0.8 ns at ss |
| ACT -> WL fall | 4.8 ns | WLEN and rowdec fall (WL is on 2.9 ns, 2.2 ns longer than the write needs) |
| ACTD low -> PCHN up -> LHOLD low (cycle over) | 5.4 ns | GP NOR (two series 1.68 um pfets) driving PCHB/LHOLD buffers |
| LHOLD low -> latch enable G high | ~6.4 ns | pq_latctl NOR + 2/1 um buffers driving 15 latches across the macro: ~1.0 ns at ss |

The next address changes T_SETUP = 1 ns before the next CLK and must pass an open latch
(~0.3 ns) before that CLK closes it, so the period must exceed ~6.4 + 0.3 = 6.7 ns at ss. At 6 ns the
latch enable rose to only 0.3 V before the next CLK (measured): no capture. 8 ns leaves 1.3 ns
(~20 %) for mismatch and global spread. Measured on the extracted macro at 8 ns, ss: every write
and read of the checkerboard corner words right, write 0.72-0.74 ns, WL -> SA valid 2.20-2.34 ns
(limit 3.5), swing at SE 581-735 mV. For reads CLK high is period/2 = 4 ns; the SA output is
valid 4.2 ns after the CLK rise at ss (SE 2.3 ns, the latch resolves 1.9 ns after SE) - after
CLK falls, which the control allows (SE is held by DONE until the replica precharges, not by
CLK) - and DOUT follows at 4.7 ns.

What would bring ss back to 6 ns (not done, listed as `ss_cycle` on the open list): end the write
on the write itself (the WL is on 2.2 ns longer than needed at ss), a stronger ACTB pull-up (the
0.42 um GAB pfets), a stronger latch-enable driver (pq_latctl) and a faster PCHN; and in reads the
sense amp's 0.42 um tail nfet, which makes the latch take 1.9 ns after SE at ss (extracted).

## Replica margin (Monte Carlo of the self-timed read on the whole macro)

`plaquad/tb_read_mc` (reports/macro_read_mc.md): one read of word (row 15, A4 1) = 0x55 through
this control (replica column, RWL driver, detector, SE latch), the row decoder, the 16-cell
columns, the mux and the sense amps of the whole schematic macro; 40 fixed seeds of process
spread + local mismatch per corner (tt: the kit's `mc` section with `mc_mm_switch=1`; ss / ff:
the corner with the same two switches on, i.e. the spread stacked on the corner). The figure is
the per-run smallest swing of the 8 bits at SE 50 %; row `bl_swing_mc` = mean - 3 sigma >= 100 mV.

| detector nfet XMN_DN | corner | swing mean / sigma mV | mean - 3 sigma mV | sense margin mV (vs SA offset abs(mean)+3 sigma, ~17 mV) | WL -> SA valid mean / max ps |
|---|---|---|---|---|---|
| 0.84 um (drawn) | tt | 270 / 47 | 129.7 | 113 | 828 / 911 |
| 0.84 um (drawn) | ss | 248 / 43 | 120.8 | 104 | 1424 / 1652 |
| 0.84 um (drawn) | ff | 225 / 42 | **98.9** | 82 | 519 / 565 |
| 0.42 um | ss / ff | 219 / 41, 192 / 40 | 96.1 / 73.4 | 80 / 56 | 1408 / 1635, 512 / 558 |
| 1.68 um | ss / ff | 304 / 45, 294 / 49 | 169.5 / 148.6 | 153 / 132 | 1456 / 1679, 533 / 579 |
| 0.84 um, replica load halved (fault) | tt | 83 / 28 | 0.5 | -16 | 768 / 832 |
| 1.68 um, replica load halved (fault) | tt | 133 / 34 | 30.0 | 13 | 789 / 855 |

All 40 reads were correct at every corner and size (sense margin positive everywhere), but:

- **0.84 um is not justified by margins.** At ff its mean - 3 sigma swing is 98.9 mV, just under
  the 100 mV row (the row FAILS at ff), while the swing sigma (42-49 mV, mostly the global process
  spread moving the replica against the cell) is about the same for every detector size.
- The detector size costs almost no access time: 0.84 -> 1.68 um adds 27 ps (ss max 1652 -> 1679 ps
  against the 3.5 ns limit) and 14 ps at ff, and buys ~+49 mV of mean - 3 sigma swing at ss and ff.
  0.42 um saves 17 ps and loses 25 mV (ss FAILS the row too).
- The reason the size went to 0.84 (a halved replica had to fail the single-run `bl_swing` row)
  does not hold under Monte Carlo: with 1.68 um the halved replica gives 30 mV mean - 3 sigma and
  fails `bl_swing_mc` as clearly, so the planted fault stays caught without sizing for it.
- How much of the ff shortfall is the stacked process spread: the same 40 seeds with the corner
  and local mismatch only (kit sections `ss_mm` / `ff_mm`, drawn 0.84 um) give mean / sigma
  246 / 38 and 238 / 35 mV, mean - 3 sigma 132.0 / 134.6 mV at ss / ff (0 wrong reads). Most of
  the sigma is local mismatch; the process spread stacked on ff costs ~36 mV and is what takes ff
  under 100 mV. The gate row uses the stacked form (the specification asks process + mismatch at every
  corner); with mismatch only, 0.84 um would pass with ~32 mV.
- **Recommendation: detector nfet 1.68 um** (the earlier size), ~+50 mV of swing margin
  at ss/ff for < 30 ps of access; the `replica_half` fault is then caught by `bl_swing_mc` (40 seeds)
  rather than by the single-run `bl_swing`.
- **Drawn since 2026-12-16: 1.68 um**, the size from the margin: the MC swing sigma is
  42-49 mV at every size, and 1.68 um is the size of the sweep that leaves at least one sigma
  above the 100 mV row at the worst corner (ff 148.6 mV; ss 169.5 mV; 1.26 um, not simulated,
  would sit about half-way, ~124 mV at ff by interpolation, i.e. half a sigma). The extracted
  macro read 73 mV at ff with 0.84 um (reports/macro_pex.md): that shortfall is a top-level /
  wiring effect this size alone does not cover (open item). Confirmation runs on the changed
  control (G2 / start pulse fixes included) are listed under Fixes below.
