# pgate — periphery power gate, wake interlock and output clamps (Release 3, issue 12 items 1-3)

Schematic `xschem/pgate.sch|.sym` (nfet_01v8 / pfet_01v8 only, no ideal element), drawn in xschem
with wires; device list and sizes as data in `plaquad/defs/pgate_defs.py` (held equal to the drawing by
`tests/test_07_duty_cycle.py`). Layout `mag/pgate.mag`, drawn by `mag/pgate.tcl`, which
`python -m plaquad.layout.pgate_layout` writes from the LVS netlist. Whole-macro benches:
`plaquad/benches/bench_sleep.py` (tb_sleep_current, tb_retention, tb_sleep_wake; `--pex` on the extracted
macro; `--swing` the cost in the read), reports `reports/sleep.md` and `reports/sleep_pex.md`.

**Status: in the committed top** (`blocks/plaquad/xschem/plaquad.sch`: instance `xpg`, every
periphery block on VDDP, the decoder on WLENG, DOUT clamped) **and in the macro layout** (the
corner under the control; macro outline unchanged). Signed off here: drc 0/0, LVS unique, PEX;
sleep current, retention, wake on the schematic and the extracted macro (below). Open: the
bitline-swing margin the gate costs (below, "Not done").

Schematic as drawn (rendered headless by `make svg`):

![pgate](pgate.svg)

## Pins

| pin | dir | function |
|---|---|---|
| SLEEP | in | 1 = sleep (always-on VDD domain, the same pin that drives blocks/header) |
| WLEN | in | word-line enable from the control (VDDP domain) |
| WLENG | out | WLEN & !SLPX, to the row decoder's WLEN input |
| DOUT0..7 | inout | the macro's output pins: pulled to VSS while SLPX is high |
| VDDP | inout | virtual supply of every periphery block |
| VDD, VSS | inout | always-on 1.8 V, ground |

## What is gated and what is not

In the gated macro every periphery block (15 input latches and their enable, control with its
replica column, column select, row decoder, 8 colpaths, 8 sense amps, 8 output latches) runs from
VDDP. On the always-on VDD stay only blocks/header (it must hold VDDA on VRET) and pgate itself.

- **Why the control is gated too**: it is ~105 devices at L = 0.15 um, mostly minimum length; at
  ff 85 C the sky130 pfet_01v8 leaks 32 nA per um of width at L = 0.15 (Vgs = 0, |Vds| = 1.98 V,
  measured), so any always-on block of that style costs uA. The state it would keep is not needed:
  after a wake the control only has to be idle, which the interlock below guarantees.
- **Why the output latches are gated**: eight pq_outlat (NOR latch + a 1/2 um driver) would leak
  ~0.1 uA each at ff 85 C. Instead DOUT is **clamped to 0** by one nfet per pin from SLEEP until the
  periphery is back (SLPX): a defined, documented value in sleep. The last read word is not kept;
  DOUT is valid again after the first read following the wake (the behavioural model gives X).

## Circuit

- **MPG**, pfet VDD -> VDDP, W = 320 um, **L = 0.25 um**, nf = 32, body VDD, gate HG = SLEEP
  (two inverters, driver n/p 2/2 um at L = 0.25).
- **Always-on logic at L = 0.25 um**: SB = !SLEEP; a VDDP detector (two inverters whose input is
  VDDP itself); four inverters at L = 1.0 um as a delay; SLPX = !(SB & VPOKD); SLPXB = !SLPX.
  SLPX rises with SLEEP at once, and after the release falls only when VDDP has come up and the
  delay has run out (measured 3.3 ns after the release at tt, the table below).
- **Wake interlock WLENG = WLEN & SLPXB** (NAND2 2/2 + inverter 4/8 nf 2, on VDDP): the control
  powers up from 0 V with its ACT set/reset latch in a state set by mismatch; if ACT comes up set
  it starts a cycle. With WLENG held low no word line can rise; the replica column (on VDDP, the
  same supply) ends the cycle, so the control is idle when SLPX falls. Word lines during the
  power-up: the decoder's NAND3 has WLENG as an input, so with WLENG low its pfet ties the driver
  input to VDDP as VDDP rises, and the WL driver's nfet holds the WL low; below one threshold of
  VDDP nothing in the decoder conducts.
- **CLK/CE in sleep**: the latches and the control are unpowered (VDDP ~0.1 V), so a clock or CE
  reaches only gates of unpowered devices and starts nothing; WLENG and the DOUT clamps are held
  by the always-on SLPX. (A kick of the control's ACT during the wake, below, shows that even a
  started cycle reaches no word line.)
- **DOUT clamps** MC0..7: nfet W = 2 um, gate SLPX: stronger than the output latch's 2 um pfet
  while VDDP comes up before SLPX falls.

## Sizing (hand analysis, then measured)

Device data measured here (kit models, one pfet, W = 5 um; `bench_sleep.pfet_table`, in reports/sleep.md):

| pfet_01v8 | Ioff per um, Vgs = 0, \|Vds\| = VDD: tt 27 C / ff 85 C | R·W at \|Vds\| = 50 mV, \|Vgs\| = VDD: ss 125 C / tt / ff |
|---|---|---|
| L = 0.15 | 0.084 nA / 32 nA | 4.3 / 3.4 / 2.9 kOhm·um |
| L = 0.25 | 0.46 fA / 0.37 pA | 6.8 / 5.4 / 4.6 kOhm·um |
| L = 0.35 | 0.02 fA / 0.019 pA | 9.4 / 7.2 / 6.2 kOhm·um |

L = 0.25 costs 1.6x in on-resistance and gains five orders of magnitude in off-current (the
sky130 L = 0.15 pfet sits in a leaky short-channel bin): with L = 0.25 the header's own leakage is
no longer the constraint at all (320 um: 0.12 nA at ff 85 C), so **the width is set by the IR drop
alone**, and the area.

- Peak VDD current of the ungated macro in an access (tb_sleep_wake cycles, measured): 5.3 mA tt,
  3.8 mA ss, 6.5 mA ff, 3.4-4.9 pC per 6 ns cycle (mean 0.57-0.71 mA). The peak is a spike of a few
  hundred ps (precharge of the bitlines and the SA/latch nodes) that the periphery's own
  capacitance partly supplies.
- Target: static drop at the peak current <= 5 % of VDD. W = 320 um gives 21 / 17 / 14 Ohm
  (ss / tt / ff): 80 / 89 / 93 mV at the peak, ~12 mV at the mean current. A footer (nfet) would be
  ~2.5x narrower for the same R, but would leave every periphery node floating high in sleep and
  put the inputs' ESD/leakage paths and the array's VSS on different grounds; the header keeps VSS
  common and is the same structure as blocks/header.
- Wake: HG's 2 um L = 0.25 pull-down sets the header's turn-on and so the inrush; measured VDDP to
  95 % in 1.3 ns at tt (1.8 ns extracted), inrush peak 5.2 mA (5.4 mA extracted): about the access
  peak, so the same supply network copes.
- Delay VPOK -> SLPX: four L = 1.0 inverters, long enough for a spurious control cycle (replica
  read ~1 ns, write path ~2 ns at ss) to finish before WLENG is released.

## Layout

`mag/pgate.mag`, 24.40 x 20.88 um (509 um2, 3.7 % of the macro), drawn by `mag/pgate.tcl`, which
`python -m plaquad.layout.pgate_layout` writes from the LVS netlist of `xschem/pgate.sch` (style and
floor plan: the module's docstring). One flat cell, metal1/metal2 except three metal3 jumpers, so
the macro routes metal3/metal4 over it.

![pgate](pgate.png)

- **Header MPG** (top, 22.3 x 8.8 um): 40 fingers of 8 um at L = 0.25 in one diffusion (the
  schematic's W = 320 um, nf = 32: netgen adds the parallel fingers, nf is not compared), source
  and drain columns alternating at a 0.54 um pitch (licon 0.17 + 2 x 0.06 to the gate), VDD at
  both ends. The gates join in a poly bar under the diffusion, contacted along its whole length
  (metal1 bar HG). Each column is a contact strip under a metal1 column; four metal2 straps
  (VDDP, VDD, VDDP, VDD, 1.55 um each) take each column by a via1 strip under the straps of its
  net. n-tap strips on both sides (LU.3: every p-diffusion within 15 um of a tap) under metal1
  bars that join the VDD straps; the right one comes down to the logic's VDD rail.
- **Logic** (bottom, two rows of 6 um): the glue_layout row style (VSS rail / n row / p row /
  VDD rail, the upper row mirrored to share the VDD rail), with a slot holding the n and the p
  of one gate when their diffusions leave room for the shared gate contact (pc 0.19 um to n-,
  0.235 um to p-diffusion) and no column would carry two track nets, and the slot widened by the
  gate length (L = 0.25 always-on logic, L = 1.0 delay chain). Row 0: SLPXB, the 8 DOUT clamps
  (left end: their pins face the output latches), WLEN gate and WLENG driver (on VDDP); row 1:
  SLPX NAND, SB, HG driver, delay chain, VDDP detector. A metal1 bar on the left joins the VSS
  rails. Internal nets carry a plain label (no port): the extracted macro names them xpg.<net>.
- **Jumpers** (metal3, via2 at each end): SLPX row 1 -> row 0, HG row 1 -> the gate bar, VDDP a
  VDDP strap -> both rows; placed in the common span of their tracks, as far from the signal
  pins as it allows (the macro router lands a metal3 pad on each pin).
- **Pins**: SLEEP, WLEN, WLENG, DOUT0..7 on their metal2 tracks; VDDP and VDD on a metal2 strap;
  VSS on the metal1 bar.

| check (`make drc|lvs|pex BLOCK=pgate`, tests/test_05_pgate_layout.py) | result |
|---|---|
| Magic drc(full) / KLayout sky130A_mr.drc | 0 / 0 |
| netgen LVS | Circuits match uniquely, no property errors (80 extracted devices: 40 header fingers + 40 logic fingers = 37 schematic devices) |
| PEX | 80 devices, 970 R, 808 C; each capacitance once (177.19 fF, C-only 177.19 fF); VDDP 84 fF, VDD 131 fF of wiring |
| planted faults (patches of pgate.tcl in tests/faults/: pgate_via_open, pgate_hg_jumper_open, pgate_m2_spacing; drawn in a copy of the tree) | a header drain column's via1 strips removed -> LVS fails; HG jumper removed -> LVS fails; metal2 island 0.07 um from a metal2 track -> both decks fail |

In the macro (`plaquad/layout/macro_layout.py`): right-aligned under the control, 0.4 um above the
glue row below it (metal1 0.14, p-tap to n-well 0.13, n-diffusion to n-well 0.34 hold), VDDP
routed as a 0.8 um supply tree from its VDDP strap to every periphery block.

## Measured (the committed macro, schematic + bench wire load; extracted below)

`python -m plaquad.benches.bench_sleep` -> `reports/sleep.md` (schematic), `--pex` -> `reports/sleep_pex.md`
(the R+C-extracted macro), `--swing` -> the cost in the read (in reports/sleep.md). Method and its
limits: docstring of `plaquad/benches/bench_sleep.py` (runs start in the settled sleep state; bitlines at
0 V is the worst case for the cells' access leakage, so the currents are upper bounds).

Sleep current, total from VDD + VRET + every input pin (each by magnitude), VRET = 1.0 V:

| corner | VDD | VRET | pins | total | limit |
|---|---|---|---|---|---|
| tt 1.8 V 27 C, before the gate (ungated top, reports of 764b78d) | 57.0 nA | 4.3 nA | 1.6 nA | 62.8 nA (FAIL) | 20 nA |
| ff 1.98 V 85 C, before the gate | 10983 nA | 614 nA | 7.7 nA | 11604 nA (FAIL) | 1000 nA |
| tt 1.8 V 27 C, schematic | 4.65 nA | 4.12 nA | 0.04 nA | **8.81 nA** | 20 nA |
| ff 1.98 V 85 C, schematic | 234 nA | 613 nA | 6.4 nA | **854 nA** | 1000 nA |
| tt 1.8 V 27 C, extracted | 3.67 nA | 3.79 nA | 1.04 nA | **8.50 nA** | 20 nA |
| ff 1.98 V 85 C, extracted | 248 nA | 597 nA | 8.8 nA | **854 nA** | 1000 nA |
| ff 85 C, planted fault (tests/faults/pgate_header_on.patch): MPG gated by VSS (header never off), schematic | 11283 nA | 614 nA | 7.7 nA | 11905 nA (FAIL) | 1000 nA |

What is left at ff 85 C: the array on VRET (613 nA; the array rows' own figure) and blocks/header
(measured alone, asleep: 215 nA from VDD, its 24 um L = 0.15 main pfet leaking into VDDA and
its L = 0.15 SLEEP inverters). pgate itself draws 0.21 nA from VDD asleep (measured alone).
Redrawing blocks/header at L = 0.25 (main pfet ~38 um for the same on-resistance) would remove
most of the 215 nA: not done (header is not this block).

Retention and wake (checkerboard in every word, 40 ns asleep from the settled state, release,
read (0, 0) 12 ns after the release, write word (5, A4 = 1) with the complement, read back all
32 words):

| view, corner | words wrong | cells lost asleep | VDDP at 95 % | SLPX falls | wake: first read SA valid | wake: first write done | VDD inrush peak | WL max asleep/waking |
|---|---|---|---|---|---|---|---|---|
| schematic tt | 0 / 32 | 0 | 1.30 ns | 3.28 ns | 13.43 ns | 19.06 ns | 5.24 mA | 0.10 V |
| schematic ss 1.62 V 125 C | 0 / 32 | 0 | 1.73 ns | 5.04 ns | 14.23 ns | 19.57 ns | 3.51 mA | 0.09 V |
| schematic ff 1.98 V -40 C | 0 / 32 | 0 | 0.98 ns | 2.25 ns | 12.99 ns | 18.78 ns | 8.00 mA | 0.10 V |
| schematic ff 1.98 V 85 C | 0 / 32 | 0 | 1.32 ns | 2.60 ns | 13.12 ns | 18.86 ns | 8.35 mA | 0.10 V |
| extracted tt | 0 / 32 | 0 | 1.83 ns | 5.17 ns | 14.83 ns | 19.90 ns | 5.35 mA | 0.21 V |
| extracted ss | 31 / 32 (the control's ss failure, below) | 0 | 2.37 ns | 7.95 ns | 16.23 ns (right) | - (write fails) | 3.89 mA | 0.19 V |
| extracted ff | 0 / 32 | 0 | 2.19 ns | 3.56 ns | 14.02 ns | 19.40 ns | 7.56 mA | 0.24 V |
| extracted ff 85 C | 0 / 32 | 0 | 2.06 ns | 4.00 ns | 14.15 ns | 19.50 ns | 7.96 mA | 0.23 V |

On the extracted macro at ss every read after the wake's first one is wrong: the write that
follows it leaves an unselected word line at 1.63 V (the control's write WL pulse overruns the
6 ns cycle at ss on the extracted macro, known before the gate: open items row:*@ss,
reports/macro_pex.md). No cell is lost asleep at any corner (all 256 checked at the release).
The word lines' highest level asleep and while waking is 0.19-0.24 V on the extracted macro
(0.09-0.10 V on the schematic): coupling from VDDP's ramp, below the 0.3 V the benches hold it to.

The first CLK comes 12 ns after the release (bench_macro.T_FIRST_READ, the benches' and the
datasheet's wake recovery): SLPX, which releases the word-line enable, falls 2.3-5.0 ns after it
on the schematic and 8.0 ns at ss on the extracted macro (the L = 1.0 delay chain and the VDDP
detector with their wiring), so 12 ns is the extracted ss release x 1.5. `wake_time` and
`wake_write_time` (<= 30 ns) hold with >= 10 ns to spare. The inrush peak is about the access
peak (5.3 / 3.8 / 6.5 mA tt / ss / ff).

Cost in the read (`--swing`: bench_macro's checkerboard corner words on the committed macro, on
the no-WLEN-gate variant (header kept) and on a study variant with pgate removed, the periphery
on VDD and the decoder on WLEN; schematic + bench wire load):

| corner | BL differential at SE: gated / header only / ungated | cost: header IR drop | cost: WLENG's two stages | WL -> SA valid: gated / ungated |
|---|---|---|---|---|
| tt | **367 mV** / 447 mV / 475 mV | 29 mV | 79 mV | 0.798 / 0.802 ns |
| ff | **399 mV** / 425 mV / 477 mV | 52 mV | 26 mV | 0.514 / 0.514 ns |

WLENG's NAND2 + driver delay the real word line against the replica word line (the control
launches it itself), so the replica fires SE at a smaller bitline differential: -108 mV at tt,
-78 mV at ff. The read access (WL -> SA valid) does not change. The corner-word figures still
hold >= 3.6x the 100 mV row; the Monte Carlo row (bl_swing_mc, mean - 3 sigma over 40 seeds of
process + mismatch, bench_read_mc on the gated schematic macro) reads 220 mV at tt (364 mV before
the gate) and 263 mV at ff (mean 412, sigma 50 mV; 305 mV before), 0 of 40 reads wrong at both:
still >= 2.2x the 100 mV row (ss not re-run here: 2 of 40 wrong before the gate, open).
On the extracted macro (bench_macro_pex's checkerboard corner words, the campaign's sign-off bench
for read_access / write_time / bl_swing) the gate costs more: the bitline differential at SE goes
from 747 / 714 mV (the ungated layout, reports/results.csv) to **351 / 270 mV** at tt / ff, with
WL -> SA valid 1.49 -> 1.43 ns and 1.00 -> 0.97 ns and the write 0.52 -> 0.45 ns, 0.38 -> 0.34 ns
(all reads right). The enable now runs control -> pgate (67 um of metal3/4) -> decoder (132 um)
through two gates, against 109 um straight before, while the replica path is unchanged; the
extracted swing is still >= 2.7x the 100 mV row. tb_sleep_wake on the extracted macro (200 ns of
sleep from an active state, first CLK 12 ns after the release): wake_time 14.84 / 14.02 ns at
tt / ff, every read after the wake right.

**Re-centring the replica** (the control's RWL tap, or WLEN gated inside the control at its WLEN
driver, which removes the two stages and the detour through pgate) would give the margin back:
not done here (it is a change of blocks/control).

Wake interlock, planted fault (tt, tests/faults/sleep_act_kick.patch: a 200 uA, 1 ns current pulse
into the control's ACT 0.3 ns after the release, what a latch powering up set would do): with WLENG
the highest word line stays at 0.10 V (coupling) and every word reads back; with the decoder fed by
WLEN directly (tests/faults/plaquad_no_wlen_gate.patch, the same kick) a word line rises to 1.83 V
while the array is still coming up from VRET (tests/test_07_duty_cycle.py applies each patch to a
copy of the tree and asserts both, WL_GLITCH = 0.3 V).

## Not done

- bl_swing margin after gating (above): replica re-centring in blocks/control.
- blocks/header's own 215 nA at ff 85 C (L = 0.15 main pfet and inverters): the largest part of
  the macro's sleep current after the array; a redraw at L = 0.25 is the header owner's.
- (done) views: the Liberty recovery (SLEEP fall -> CLK) is characterised on the extracted gated
  macro at tt/ss/ff from the settled sleep state, the first access and two after it checked; the
  Verilog T_WAKE is the slowest corner's (views/README.md). The benches' 12 ns to the first access
  is margin over it, not a need.
- The extracted macro fails at ss at the 6 ns cycle (the control's write WL overruns, known before
  the gate; blocks/control): after the wake at ss extracted every read but the first is wrong.
