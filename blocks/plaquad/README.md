# plaquad: the 16 x 16 QCCM12T SRAM macro (top schematic)

32 words x 8 bits, synchronous, one access per CLK rise, array power-gated with a retention rail,
periphery power-gated (blocks/pgate) in sleep.
Schematic: `xschem/plaquad.sch|.sym`, drawn in xschem with wires (blocks as symbols; the glue
`pq_*.sch` likewise). The .sch is the source: after changing a block's pins, edit this sheet and
`plaquad/macro_defs.py` (the instance list the macro layout routes; a test holds it equal). This netlist is the one LVS will
compare the layout against.

Schematics as drawn (rendered headless by `make svg`):

![plaquad](plaquad.svg)
![pq_dlat](pq_dlat.svg)
![pq_latctl](pq_latctl.svg)
![pq_colsel](pq_colsel.svg)
![pq_outlat](pq_outlat.svg)

## Pins

| pin | dir | function |
|---|---|---|
| CLK | in | clock; an access starts on its rising edge when the captured CE is 1 |
| CE | in | chip enable, captured at the CLK rise |
| WE | in | 1 = write, 0 = read, captured at the CLK rise |
| A0..A3 | in | row address (A3 = MSB), captured at the CLK rise |
| A4 | in | column-mux select: word = (row, A4); captured at the CLK rise |
| DIN0..DIN7 | in | write data, captured at the CLK rise |
| DOUT0..DOUT7 | out | read data, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| SLEEP | in | asynchronous: 1 = array on the retention rail, periphery off (no access allowed) |
| VDD | inout | 1.8 V supply: of the periphery through pgate's header (VDDP), of the array through blocks/header (VDDA) |
| VRET | inout | retention rail, 1.0 V, feeds the array during SLEEP |
| VSS | inout | ground |

Word (row r, A4 = c), bit b is the cell in array row r, array column 2b + c: colpath b serves
array columns 2b (its pair 0) and 2b + 1 (pair 1), senseamp b and output latch b sit under it.

## Hierarchy (instances in `plaquad.sch`)

| instance | block | role |
|---|---|---|
| xarr | array | 16 x 16 QCCM12T on VDDA |
| xdec | rowdec | 4 -> 16 decoder + WL drivers, enabled by WLENG (the control's WLEN through pgate) |
| xcp0..7 | colpath | precharge/equalise, 2:1 read (pfet) and write (nfet) mux, write driver |
| xsa0..7 | senseamp | StrongARM latch on SAIN/SAINB, fired by SE |
| xctl | control | self-timed cycle with replica column: PCHB, WLEN, SE, WEN_DRV, LHOLD |
| xhdr | header | VDD -> VDDA header, VRET -> VDDA retention pfet, driven by SLEEP (on VDD) |
| xpg | pgate | VDD -> VDDP header of every other periphery block (off in SLEEP), wake interlock WLENG = WLEN & !SLPX to the decoder, DOUT clamps (on VDD) |
| xlc | pq_latctl | input-latch enable G = !(CLK or LHOLD) |
| xl_a0..a4, xl_din0..7, xl_we, xl_ce | pq_dlat | input capture (D latch, transmission gate + keeper) |
| xcs | pq_colsel | captured A4, WE -> RSELB0/1 (read mux), WSEL0/1 (write mux) |
| xol0..7 | pq_outlat | NOR set/reset latch on the SA outputs -> DOUT pin driver |

Supplies: every block except xhdr and xpg runs on VDDP, the virtual supply behind pgate's 320 um
L = 0.25 header (reasons and sizing: blocks/pgate/README.md); xhdr and xpg stay on VDD.

Everything is drawn from sky130_fd_pr nfet_01v8 / pfet_01v8 (no standard cells). Glue sizes and
reasons: `plaquad/macro_defs.py`.

## Timing

- **Input capture.** The 15 input latches are transparent while CLK is low and no access is
  running (LHOLD, from the control, is low), and close on the CLK rise (one NOR and two
  inverters after it). They stay closed while CLK is high and, if the self-timed access runs past
  the CLK fall, until the control ends it (LHOLD falls). So every input is sampled at the CLK
  rise: it must be stable from a setup time before the rise to a hold time after it. The
  benches drive inputs 1.0 ns before the rise and hold them for the rest of the period; setup and
  hold are not characterised yet (Release 3, Liberty).
- **Access.** CLK rise with captured CE = 1: the control turns the precharge off, raises WLEN
  (the decoder raises the addressed WL), and
  - read: the replica column fires SE; the 8 sense amps resolve; WL falls and the precharge
    returns; SE stays high until CLK falls, then the SA outputs return to 0/0. The output latch
    is set/reset by the resolving SA and holds the word after SE falls, through idle and write
    cycles, until the next read resolves. DOUT changes once per read, CLK-to-DOUT in
    `reports/macro.md`.
  - write: the column select turns the write mux of the addressed pair on for the whole
    cycle (captured WE); the control's WEN_DRV enables the colpath write drivers while the
    precharge is off; the WL pulse is stretched by the control's write delay; SE stays low.
- **Column select.** RSELB<c> (active low) is on for the selected pair while idle (the SA inputs
  precharge through it) and in a read, off in a write cycle; WSEL<c> is on for the selected
  pair in a write cycle only. With WEN_DRV low the write driver holds both write lines at VDD,
  so the write mux being on outside the write window only precharges.
- **Clock.** Verified at a 6 ns period, CLK high 3 ns, at tt, ss (1.62 V, 125 C) and ff
  (1.98 V, -40 C); the access (WL off, precharge back) ends inside the CLK high phase at every
  corner (reports/macro.md).
- **Sleep.** SLEEP is asynchronous. Hold CE low (no CLK edge with CE = 1) from before SLEEP
  rises until after it falls; while SLEEP is 1, VDDA is fed from VRET (about 1.0 V) and pgate's
  header is off: VDDP (the whole periphery: latches, control, decoder, column, sense amps, output
  latches) decays through leakage, the bitlines with it, and DOUT is clamped to 0. After SLEEP
  falls, VDDP is back in 1.0-1.7 ns and pgate releases the decoder's word-line enable (SLPX falls)
  2.3 / 3.3 / 5.0 ns after the release at ff / tt / ss on the schematic, 8.0 ns at ss on the
  extracted macro (reports/sleep.md, sleep_pex.md); a cycle started before that may have its word
  line cut. **The first CLK rise after the release must wait >= 12 ns** (the benches'
  T_FIRST_READ: the extracted ss release x 1.5); wake_time (release to the first read's SA valid)
  is then 13.0-14.2 ns on the schematic (spec <= 30 ns). The latches hold no state through sleep: the first
  access after the wake must present CE/WE/address/data like any other (they are captured at its
  CLK rise); DOUT reads 0 until the first read after the wake.

## Measured (reports/macro.md, whole macro at transistor level, schematic + bench wire load)

Worst over the corner-word runs (three data patterns), the March C- run and the pre-sleep part of
tb_sleep_wake; limits from spec/spec.csv.

| corner | WL->SA valid (ns) | CLK->DOUT pin (ns) | WL->4 nodes flipped (ns) | BL differential at SE (mV) | wake: SLEEP fall->first SA valid (ns) | VDDA in sleep (V) |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 0.780 (<= 2) | 1.68 | 0.521 (<= 1) | 246 (>= 100) | 2.47 (<= 30) | 1.000 |
| ss 1.62 V 125 C | 1.313 (<= 3.5) | 2.60 | 0.762 (<= 2) | 240 (>= 100) | 3.30 (<= 30) | 0.999 |
| ff 1.98 V -40 C | 0.502 (<= 2) | 1.16 | 0.366 (<= 1) | 226 (>= 100) | 2.02 (<= 30) | 1.000 |

**Since the periphery gate (blocks/pgate) is in the top, this table is not the current macro's**
(it predates the gate and the control fix d610b16; `reports/macro.md` is on the open list): the
gate costs bitline differential at SE - 475 -> 367 mV at tt, 477 -> 399 mV at ff on the
checkerboard corner words (reports/sleep.md: ~30-50 mV the header's IR drop, 26-79 mV WLENG's two
stages, which delay the real word line against the replica's; on the extracted macro 747 -> 351 mV
at tt and 714 -> 270 mV at ff, blocks/pgate/README.md) - and the wake is now measured with
the first CLK 12 ns after the release (13.0-14.2 ns to SA valid on the schematic, reports/sleep.md).

Planted faults on the macro: the WL-driver pfet at minimum (ss) leaves the write of row 0
incomplete and the read wrong (read_access, write_time, bl_swing FAIL); the replica load halved
fires SE at 86 / 85 / 71 mV (tt / ss / ff): bl_swing FAILS at every corner (the word is still
read right: the sense-amp offset is 17 mV). At ff, -40 C, the VRET rail sinks ~32 nA in sleep:
the off main header leaks more into VDDA than the cold array draws (noted; the rail must accept
it, or the retention pfet be made a one-way device in Release 3).

Seen in `reports/macro_wave.png` and left for the layout release: in a write the high bitline
of the written pair sits near 1.0 V, not VDD (the nfet write mux passes VDD - Vt while the
precharge is off); the writes still complete with 0.48 / 1.24 / 0.63 ns margin (tt / ss / ff).
Half-selected cells of the written row (same WL, other mux column) see a ~0.2 V bump on their
low node and recover (no disturbed cell in any run).

## Benches

`plaquad/bench_macro.py` (tb_pattern: corner words, data patterns, March C-; tb_sleep_wake;
planted faults `wl_pfet_min`, `replica_half`), report `reports/macro.md`, CI
`tests/test_06_macro.py`. The benches add ideal sources, DOUT pin loads and the wire
capacitance of long nets to a copy of the netlist in build/ only. Sleep, retention and wake with
the periphery gated: `plaquad/bench_sleep.py` (schematic and extracted; reports/sleep.md,
sleep_pex.md; CI `tests/test_07_duty_cycle.py`, blocks/pgate/README.md).

## Layout

`mag/plaquad.mag` (the macro) is drawn by `mag/plaquad.tcl`, which `python -m plaquad.macro_layout`
writes (floorplan, placement, routing) from the committed block layouts and the instance list of
`plaquad/macro_defs.py` (the one `plaquad.sch` is drawn from). The glue cells `mag/pq_dlat`,
`pq_latctl`, `pq_colsel`, `pq_outlat` (and `blocks/header`) are drawn by scripts that
`python -m plaquad.glue_layout` writes from their LVS netlists; `blocks/pgate` by the script
`python -m plaquad.pgate_layout` writes (blocks/pgate/README.md).
Draw: `python -m plaquad.layout_flow draw plaquad --install`; check: `make drc|lvs|pex BLOCK=plaquad`;
figures: `python -m plaquad.bench_macro_layout` (also run by the campaign) ->
`reports/macro_layout.md`, `reports/macro_floorplan.png`, `build/results/macro_area.csv`.

![floorplan](../../reports/macro_floorplan.png)

- **Floorplan.** Array; row decoder on its left (word-line pins abut the array's WL stubs);
  8 colpath under the array (BL/BLN pins abut, 9.2 um pitch) and 8 senseamps under them;
  control with the replica column on the right; header under the row decoder against the array's
  VDDA strap; pgate (24.4 x 20.9 um) in the corner under the control, against the macro's right
  edge (it took the empty corner: the macro outline did not change). Glue: one row under the column periphery (8 output latches under the senseamps,
  column select), the input latches and latch control in the corners under the row decoder and
  under the control block. Glue rows abut (shared rails and taps, every other row mirrored); the
  latches of a row share their full-width G/GB tracks.
- **Glue cells** (all 6.0 um high, metal1/metal2 only, so metal3/4 route over them):
  pq_dlat 12.0 um (10 devices), pq_latctl 9.6 um (8), pq_colsel 43.2 um (36 fingers: the 4 um
  pfets as 2 x 2 um), pq_outlat 12.0 um (10). One device finger per 1.2 um slot, a metal1
  column per terminal to a metal2 track per net; not dense (about 2x a hand-packed cell) but
  correct by construction from the netlist.
- **Routing** (`plaquad/macro_layout.py`): a grid router on metal3 (vertical) and metal4
  (horizontal) on a 0.4 um grid, 0.34 um wires; each pin is reached by a via stack on its own
  metal, one access per pin reserved before any route runs; foreign metal of every block
  (sub-cells flattened) and earlier routes kept at the kit's spacing (exact check for pin stacks,
  a 0.05 um bitmap for the grid); same-net gaps below the spacing rule are filled. Every net of
  the top schematic is routed as one tree, supplies included: VDD, VSS, VRET, VDDA and VDDP as
  0.8 um metal3/metal4 with 2-cut via3 (0.34 um where a wide wire does not fit; two via3 arrays
  of one net 0.8 um apart are drawn as one area, via3.2), one tree per supply between the blocks'
  rails (see "not done"). VDDP joins pgate's header straps to the rails of every periphery
  block; VDD now reaches only the pin, blocks/header and pgate.
- **Pins** at the bottom edge of the macro: signals as metal3 stubs (0.34 x 0.9 um) under their
  first block pin, VDD / VRET / VSS as 2 x 1 um metal4 pads, each with a port label.

| check (2026-12-16, with pgate) | result |
|---|---|
| macro bounding box | 130.59 x 104.96 um = **0.01371 mm2** (origin at the lower-left corner) (limit 0.04; per block: `reports/macro_layout.md`) |
| Magic drc(full), hierarchical and flattened | 0 / 0 (~20 s) |
| KLayout sky130A_mr.drc (feol, beol, offgrid; no density) | 0 (~25 s) |
| netgen LVS vs `xschem/plaquad.sch` | Circuits match uniquely, no property errors; every block (pgate included) compared as its own circuit down to the 256 qccm12t (~30 s) |
| PEX (`make pex BLOCK=plaquad`) | full R+C, flattened: 4465 devices, 34.7k R, 48.8k C, 4.31 pF, ~40 s |
| glue cells + header + pgate | each drc(full) 0, KLayout 0, LVS unique match |
| planted faults (`tests/test_04_macro_layout.py`, `tests/test_05_pgate_layout.py`) | DOUT3 label missing -> LVS fails (pin matching); WLEN route removed -> LVS fails; metal3 island 0.15 um from SE -> both decks fail (m3.2); glue: pin label missing, via1 open -> LVS fails; metal2 spacing -> both decks; pgate: a header drain column's via1 removed, the HG jumper removed -> LVS fails, metal2 island -> both decks |

Supply resistance on the extracted macro (`python -m plaquad.bench_macro_layout --supply-r`:
effective resistance from the source to each transistor's source/drain branch, the device's own
contact branch excluded; table in reports/macro_layout.md): VDDP (from the drains of pgate's 40
header fingers, shorted) median 9.6 ohm over 531 branches, p95 369, worst 809 ohm; VSS median
1.0 ohm (1376), p95 61, worst 565 ohm; VDD (now only header, pgate and the pin) median 7.6,
worst 28 ohm; VRET 0.2-0.4 ohm. The tail sits inside the blocks: before the gate, with the
periphery on VDD, it was VDD p95 367 / worst 744 ohm, by gate net in the row decoder (alone: VDD
p95 313, VSS p95 459 ohm), control and senseamp, not in the top-level routing (a glue latch
alone: 2.5 ohm); the header's own on-resistance (17 ohm at tt) adds to VDDP. Magic's extresist leaves VDDA as one
node in the macro (no R on VDDA in the extracted netlist; the array README notes the same lumping).

Not done in this layout: the supplies are routed as trees (one 0.8 um route per connection
between the blocks' rails, single-cut via2 stacks onto the rails, no power grid or mesh; IR drop
not analysed); the extracted macro has not
been re-simulated here (issue 10 item 4); the glue cells are not area-optimised.
