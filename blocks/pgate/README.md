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

See `reports/sleep_candidate.md` for every corner (written by `python -m plaquad.bench_sleep
--candidate`); the ungated committed top: `reports/sleep.md`.
