# header — pfet power-gating header with a 1.0 V retention rail

Schematic `xschem/header.sch` (nfet_01v8 / pfet_01v8 only, no ideal element), drawn in xschem
with wires. CACE datasheet `cace/header.yaml` (lumped array load);
system bench `tb_wake` in `plaquad/bench_periphery.py` (the real 16x16 QCCM12T array on VDDA;
spec row wake_time, header-only wake).

Schematic as drawn (rendered headless by `make svg`):

![header](header.svg)

## Pins

| pin | dir | function |
|---|---|---|
| SLEEP | in | 1 = sleep: main header off, VDDA held at VRET; 0 = active (VDD domain signal) |
| VDDA | inout | gated array supply (the 256 cells' VDD) |
| VRET | inout | 1.0 V retention rail, supplied at chip level |
| VDD | inout | 1.8 V always-on supply |
| VSS | inout | ground |

Symbol pin order: `SLEEP VDDA VRET VDD VSS`. During sleep the macro must keep every WL low
(CE low, no cycles) and may keep the bitlines precharged at VDD (access devices are off).

## Circuit and why

- **Main header** MHDR: pfet VDD -> VDDA, W = 24 um (nf 12), gate = SLEEP after two inverters.
- **Retention header** MRET: pfet VRET -> VDDA, W = 4 um (nf 2), gate = SLEEP after three
  inverters, i.e. low (on) in sleep. Body of both pfets on VDD (the n-well stays at the highest
  potential, so the VDDA/VRET junctions are never forward biased).
- **Why a second rail and not a clamp**: the brief asks for data held at a 1.0 V sleep supply.
  A diode-connected stack from VDD settles wherever the array's leakage crosses the clamp's
  subthreshold curve. Simulated (DC, the 256-cell array as the load, `clamp_study` in the bench):
  two diode-connected pfets (W 1 um) give 1.02 V at tt/27 C but 0.82 V at ff/85 C, below the
  0.9 V data-retention limit of the spec, and the level -- and so the sleep leakage figure --
  would depend on the array's leakage. A switch to a chip-level 1.0 V rail sets the level
  independently of leakage, needs only a small pfet (the array leakage is <= 1 uA) and is the
  same structure as the main header.
- **Ordering**: entering sleep the main header turns off one inverter delay before the retention
  pfet turns on (no VDD -> VRET current); on wake both swap within one inverter delay (a brief,
  small overlap current through the 4 um retention pfet). The retention pfet also actively pulls
  VDDA down from 1.8 V to 1.0 V on sleep entry (tens of ns), so sleep leakage is at 1.0 V soon.

## Sizing

- **IR drop during accesses** sets the main header. A read draws almost nothing from VDDA (the
  bitline current flows from the precharged bitline through the access and pull-down devices to
  VSS; VDDA only restores the disturbed storage node): measured peak 10-18 uA and ~2 mV for a
  read of a whole row (16 cells, 8 columns selected by the mux). The worst VDDA draw is a write of
  8 columns (8 cells flipping, their pull-ups recharging a node each): peak 110-175 uA. Design
  target: IR drop <= 2 % of VDD in that write; with 24 um the measured drop is ~21-24 mV
  (1.2-1.3 %), at a header on-resistance of ~100-150 ohm.
- **Wake**: VDDA goes from 1.0 V to within 5 % of VDD in 1.06-1.39 ns (ff-ss) (array capacitance: the
  cells plus ~0.95 pF of VDDA wiring, 256 x the extracted VDD net of the cell) -- far inside the
  30 ns wake budget, which is left for the rest of the macro's wake (Release 3 measures the full
  sleep-release-to-first-read figure).
- **Cost in sleep**: the off main header leaks from VDD into VDDA, and the retention pfet returns
  that current to VRET: ~0.3 nA at tt/27 C and ~90 nA at ff/85 C (measured, `reports/periphery.md`);
  a smaller header would leak less but the write IR drop grows as 1/W.

Measured figures per corner: `reports/periphery.md` (VDDA in sleep, entry time, wake, IR drops
with currents, data held through sleep, write after wake).

## Layout

`mag/header.mag`, drawn by `mag/header.tcl`, which `python -m plaquad.glue_layout header` writes
from the LVS netlist of `xschem/header.sch` (the same row-cell style as the I/O glue: see the
docstring of `plaquad/glue_layout.py`). 24.0 x 6.0 um (144 um2): 20 transistor fingers, one per
1.2 um slot; the 24 um main header is 12 fingers of 2 um, the 4 um retention pfet 2 fingers of
2 um (netgen adds parallel fingers: LVS compares W = 24 / 4 um, no property error). VSS and VDD
metal1 rails over continuous p- and n-tap strips; every finger's source/drain/gate has its own
metal1 column to a metal2 track (one track per net: SLEEP, VDDA, VRET, HG, RG, SLB), VDD sources
straight to the rail.

- In the macro the header sits under the row decoder against the array's left edge; its VDDA
  track reaches the array's left VDDA strap (metal2) through ~7 um of metal3/metal4 (the array's
  row rails carry VDDA to the right strap). The header's own VDDA track is 0.28 um metal2 across
  the 12 fingers (~16 um, distributed).
- Sign-off (`make drc|lvs|pex BLOCK=header`, `tests/test_04_macro_layout.py`): Magic drc(full) 0,
  KLayout sky130A_mr.drc 0, LVS "Circuits match uniquely", no property errors; PEX 20 devices,
  371 R, 192 C; extracted wiring C: VDDA 12.5 fF, VRET 2.2 fF, SLEEP 1.3 fF. DRC ~4 s, LVS ~2 s.
