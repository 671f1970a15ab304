# pgate — periphery power gate, wake interlock and output clamps (Release 3, issue 12 items 1-3)

Schematic `xschem/pgate.sch|.sym` (nfet_01v8 / pfet_01v8 only, no ideal element), drawn in xschem
with wires; device list and sizes as data in `plaquad/pgate_defs.py` (held equal to the drawing by
`tests/test_07_duty_cycle.py`). Whole-macro benches: `plaquad/bench_sleep.py`
(tb_sleep_current, tb_retention, tb_sleep_wake), report `reports/sleep_candidate.md`.

**Status: the block and the gated macro are verified in simulation on a development copy of the
top (`plaquad/pgate_top.py`, written into build/); the committed top schematic and layout are NOT
gated yet, and pgate has no layout.** See "Not done" below.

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

Device data measured here (kit models, one pfet, W = 5 um; `build/pgate_dev/iv`):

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
  95 % in 1.7 ns at tt, inrush peak 5.6 mA (about the access peak, so the same supply network
  copes).
- Delay VPOK -> SLPX: four L = 1.0 inverters, long enough for a spurious control cycle (replica
  read ~1 ns, write path ~2 ns at ss) to finish before WLENG is released.

## Measured (whole macro, gated development copy, schematic + bench wire load)

`python -m plaquad.bench_sleep --candidate` -> `reports/sleep_candidate.md` (every figure below);
the ungated committed top with the same bench -> `reports/sleep.md`. All runs on one frozen
netlist of the committed design (blocks as of commit 2674da0, the state at 13:22 UTC; another helper's uncommitted
control edit appeared in the working tree mid-run and was kept out). Method and its limits:
docstring of `plaquad/bench_sleep.py` (runs start in the settled sleep state; bitlines at 0 V is
the worst case for the cells' access leakage, so the gated currents are upper bounds).

Sleep current, total from VDD + VRET + every input pin (each by magnitude), VRET = 1.0 V:

| corner | VDD | VRET | pins | total | limit |
|---|---|---|---|---|---|
| tt 1.8 V 27 C, ungated (committed top) | 57.0 nA | 4.3 nA | 1.6 nA | 62.8 nA (FAIL) | 20 nA |
| ff 1.98 V 85 C, ungated (committed top) | 10983 nA | 614 nA | 7.7 nA | 11604 nA (FAIL) | 1000 nA |
| tt 1.8 V 27 C, gated | 4.7 nA | 4.1 nA | 0.05 nA | **8.8 nA** | 20 nA |
| ff 1.98 V 85 C, gated | 234 nA | 613 nA | 6.4 nA | **854 nA** | 1000 nA |
| ff 85 C, planted fault: MPG gate tied low (header never off) | 11273 nA | 614 nA | 7.7 nA | 11895 nA (FAIL) | 1000 nA |

What is left at ff 85 C: the array on VRET (613 nA; the array rows' own figure) and blocks/header
(measured alone, asleep: 215 nA from VDD, its 24 um L = 0.15 main pfet leaking into VDDA and
its L = 0.15 SLEEP inverters). pgate itself draws 0.21 nA from VDD asleep (measured alone).
Redrawing blocks/header at L = 0.25 (main pfet ~38 um for the same on-resistance) would remove
most of the 215 nA: not done (header is not this block).

Retention and wake (checkerboard in every word, 40 ns asleep from the settled state, release,
read (0, 0) 12 ns after the release, write word (5, A4 = 1) with the complement, read back all
32 words):

| corner | words wrong | cells lost asleep | VDDP at 95 % | SLPX falls | wake: first read SA valid | wake: first write done | VDD inrush peak | WL max asleep/waking |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 32 | 0 | 1.69 ns | 3.28 ns | 13.48 ns | 19.19 ns | 5.55 mA | 0.075 V |
| ss 1.62 V 125 C | 0 / 32 | 0 | 2.32 ns | 5.03 ns | 14.30 ns | 19.78 ns | 3.83 mA | 0.071 V |
| ff 1.98 V -40 C | 0 / 32 | 0 | 1.24 ns | 2.27 ns | 13.03 ns | 18.90 ns | 8.37 mA | 0.080 V |
| ff 1.98 V 85 C | 0 / 32 | 0 | 1.38 ns | 2.60 ns | 13.17 ns | 18.98 ns | 8.79 mA | 0.083 V |

The wake figures are set by the bench's choice of the first CLK at 12 ns; the macro is ready as
soon as SLPX falls (2.3-5.0 ns), so `wake_time` and `wake_write_time` (<= 30 ns) hold with >= 10 ns
to spare. The inrush peak is about the access peak (5.3 / 3.8 / 6.5 mA tt / ss / ff).

Cost in the accesses (all reads and the write after the wake, against reports/macro.md):

| corner | WL->SA valid | BL differential at SE | write WL->4 nodes | CLK->DOUT |
|---|---|---|---|---|
| tt | 0.753 ns (ungated 0.780) | **164 mV (246)** | 0.448 ns (0.521) | 1.69 ns (1.68) |
| ss | 1.273 ns (1.313) | **168 mV (240)** | 0.722 ns (0.762) | 2.62 ns (2.60) |
| ff | 0.491 ns (0.502) | **175 mV (226)** | 0.349 ns (0.366) | 1.18 ns (1.16) |

The bitline differential at SE drops by 50-80 mV: the two gates of WLENG delay the real word line
against the replica word line (which the control launches itself). The no-interlock fault run
reads 227 mV at tt, so the header's IR drop costs ~20 mV and WLENG ~60 mV. Still >= 149 mV
(ff 85 C) against the 100 mV row, but it eats the margin the Monte Carlo row (bl_swing_mc, mean -
3 sigma, 99-130 mV on the ungated macro) needs: **the replica tap must be re-centred when the top
is gated** (control's RWL_TAP 2 -> 3, or WLEN gated inside the control at the WLEN driver, which
removes the extra stages): not done here, the control is another helper's block in flux.

Wake interlock, planted fault (tt, `kick`: a 200 uA, 1 ns current pulse into the control's ACT
0.3 ns after the release, what a latch powering up set would do): with WLENG the highest word line
stays at 0.082 V (0.07-0.10 V in every run, gated or not: coupling) and every word reads back; with the decoder fed by WLEN directly (fault
`no_wlen_gate`) a word line rises to 1.8 V while the array is still coming up from VRET
(tests/test_07_duty_cycle.py asserts both, WL_GLITCH = 0.3 V).

## Not done

- The committed top (`blocks/plaquad/xschem/plaquad.sch`, `plaquad/macro_defs.py`) is not gated:
  the gated macro exists only as the build/ copy written by `plaquad/pgate_top.py`.
- No layout for pgate; the macro layout (`plaquad/macro_layout.py`) has no VDDP net: every
  periphery block's rails would have to be fed from VDDP and the 320 um header placed (with
  glue_layout's 2 um fingers that is 160 slots, 192 um: it needs a multi-row header cell).
- bl_swing margin after gating (above): replica re-centring needed.
- blocks/header's own 215 nA at ff 85 C (L = 0.15 main pfet and inverters).
