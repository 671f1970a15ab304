# header — pfet power-gating header with a 1.0 V retention rail

Schematic `xschem/header.sch` (nfet_01v8 / pfet_01v8 only, no ideal element), drawn in xschem
with wires. CACE datasheet `cace/header.yaml` (lumped array load);
system bench `tb_wake` in `plaquad/benches/bench_periphery.py` (the real 16x16 QCCM12T array on VDDA;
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

- **Main header** MHDR: pfet VDD -> VDDA, W = 39.6 um (nf 12), **L = 0.25 um**, gate = SLEEP after
  two inverters.
- **Retention header** MRET: pfet VRET -> VDDA, W = 6 um (nf 2), **L = 0.18 um**, gate = SLEEP after
  three inverters, i.e. low (on) in sleep. Body of both pfets on VDD (the n-well stays at the
  highest potential, so the VDDA/VRET junctions are never forward biased).
- **SLEEP inverters** S1 (n/p 0.42/0.84 um), S2 (2.0/2.0 um, drives MHDR's gate HG), S3 (0.42/0.84
  um, drives MRET's gate RG), all at **L = 0.25 um**.
- **Why a second rail and not a clamp**: the specification asks for data held at a 1.0 V sleep supply.
  A diode-connected stack from VDD settles wherever the array's leakage crosses the clamp's
  subthreshold curve. Simulated (DC, the 256-cell array as the load, `clamp_study` in
  plaquad/benches/bench_periphery.py): two diode-connected pfets (W 1 um) give 1.02 V at tt/27 C but
  0.82 V at ff/85 C, below the 0.9 V data-retention limit of the spec, and the level -- and so the
  sleep leakage figure -- would depend on the array's leakage. A switch to a chip-level 1.0 V rail
  sets the level independently of leakage and is the same structure as the main header.
- **Ordering**: entering sleep the main header turns off one inverter delay before the retention
  pfet turns on (no VDD -> VRET current); on wake both swap within one inverter delay (a short
  overlap current through the retention pfet). The retention pfet also pulls VDDA down from VDD to
  VRET on sleep entry, returning VDDA's charge to VRET (below, 'VRET sources and sinks').

## Sizing (hand analysis; figures measured in reports/header.md)

**Why L = 0.25 for the main pfet and the inverters.** Off-current of pfet_01v8 per um of width
(kit models, `bench_sleep.pfet_table`, Vgs = 0, |Vds| = VDD): 84 pA at tt 27 C and 32 nA at
ff 85 C for L = 0.15 (a short-channel bin), 0.45 fA and 0.37 pA for L = 0.25. Asleep, MHDR
has |Vds| = VDD - VRET = 0.98 V at ff: 4.1 nA/um at L = 0.15 (24 um: ~98 nA) against 0.22 pA/um
at L = 0.25 (39.6 um: ~9 pA); the two inverter pfets that are off in sleep (S1, S3, 0.84 um at
|Vds| = VDD) add 2 x 27 nA at L = 0.15 and ~0.6 pA at L = 0.25; the off nfet (S2, 2 um) ~12 pA at
L = 0.25 (6 pA/um, ff 85 C). Expected at ff 85 C: ~0.02-0.05 nA for the redrawn header against the
L = 0.15 drawing's ~150-210 nA. Measured (header alone, VDD 1.98 V): 0.044 nA against 214 nA.
Longer than 0.25 buys nothing (the header is then 4 orders below everything else asleep) and
costs on-resistance (R*W 1.6x per step, table in reports/sleep_candidate.md).

**Main pfet width: IR drop in the worst write.** A read draws little from VDDA (the bitline
current flows through the access and pull-down devices to VSS; VDDA only restores the disturbed
node): peak 13-25 uA, 2-3 mV. The worst VDDA draw is a write of 8 columns (8 cells flipping, their
pull-ups recharging a node each): peak 130 / 160 / 217 uA (ss / tt / ff, measured with the full
array). Design target: IR drop <= 2 % of VDD (32 / 36 / 40 mV). Drop ~ I x R_on with
R_on = (R*W) / W and R*W at L = 0.25 = 6.8 / 5.4 / 4.2 kohm*um (ss 125 C / tt / ff -40 C,
|Vgs| = VDD): W >= 27 / 24 / 23 um meets 2 % with no margin; with ~30 % kept for the layout's
source/drain and track resistance and the macro's VDDA straps, W >= 39 um: **W = 39.6 um**, 12
fingers of 3.3 um (one per slot of the kept footprint). That is about the L = 0.15 drawing's
on-resistance (172 / 136 / 107 ohm against 179 / 142 / 115 ohm), so the macro's accesses see the
VDDA they were signed off with. Measured IR drop of the 8-column write: 24.6 / 24.0 / 26.2 mV =
**1.52 / 1.34 / 1.32 % of VDD** (L = 0.15 drawing, same bench: 25.4 / 25.1 / 27.3 mV); with the
extracted header (its layout R and C) 24.8 / 24.4 / 26.5 mV = 1.53 / 1.36 / 1.34 %.

**Gate driver S2.** MHDR's gate is ~39.6 x 0.25 um of oxide (~85 fF) plus overlap, ~100 fF, 2.4x
the L = 0.15 header's. S2's nfet, which turns MHDR on at wake, goes from 1.0 um (L 0.15) to
2.0 um (L 0.25): the HG fall is then ~1.9x the earlier one (2.4 x 1.6 / 2), a ~0.1-0.2 ns cost
inside a wake set mostly by R_on x C_VDDA. Its pfet (2.0 um) turns MHDR off on sleep entry. S1 and S3
drive 10-20 fF and keep their sizes at L = 0.25.

**Retention pfet: L = 0.18, not 0.25 (the specification asked 0.25 "or longer where hand analysis says
so"; here it says shorter).** MRET is ON in sleep, so its off-current is not part of the sleep
current at all; what it must do asleep is hold VDDA at VRET and, on entry, bring VDDA from VDD
down to VRET. In that state its gate is at 0, its source at VRET = 1.0 V and its body at VDD:
|Vgs| = 1.0 V with ~1 V of reverse body bias. At L = 0.25 the device is then near threshold:
352 kohm at ff -40 C for 6 um (31 kohm at tt 27 C), and a sleep entry on 3 pF left VDDA 77 mV
above VRET after 300 ns (measured, `mret_study`). Its length matters for one more thing: in the
ACTIVE state it is off with VDD across it (VDDA -> VRET), a current VRET must take back: 24 nA at
ff 85 C for the L = 0.15, 4 um device. L = 0.18, W = 6 um: 31 / 8.7 / 3.7 kohm (ff -40 C / tt
27 C / ff 85 C), entry on 3 pF 65 / 32 / 20 ns (L 0.15: 41 / 28 / 20), active-state reverse
current 0.5 nA at ff 85 C (50x less). Asleep it holds VDDA within 3.1 mV of VRET against the
array's 754 nA at ff 85 C (measured on the macro). Entry limits: below.

**Sleep entry time (open item `header_mret`, closed): MRET kept at L 0.18 W 6, the entry specified
per corner.** Entry = SLEEP rise to VDDA within 50 mV of VRET; header alone with 3 pF on VDDA and no
array leakage (`entry_pvt`, ~1.6x the charge the real array takes, so pessimistic), over tt/ss/ff x
-40/27/85/125 C x 1.62/1.8/1.98 V (table in reports/header.md, copied into the macro datasheet):
14-65 ns everywhere but at tt and ss -40 C: tt -40 C 74 / 107 / 151 ns and ss -40 C 148 / 236 /
**366 ns** at 1.62 / 1.8 / 1.98 V (with the real array as the load, tb_sleep_entry: 232 ns at ss
-40 C 1.98 V, 40 ns at ff -40 C). Why slow there: in sleep MRET has |Vgs| = VRET = 1.0 V and its
body at VDD, ~1 V of reverse body bias on the ss threshold at -40 C: 206 kohm at ss -40 C 1.98 V
(31 kohm at ff -40 C); the higher VDD, the more body bias (148 ns at 1.62 V, 366 ns at 1.98 V).
What an entry that has not finished costs, and what it does not:
- data: nothing. VDDA falls monotonically from VDD towards VRET; the cells sit above their
  retention supply throughout (a higher supply: more margin, higher Qcrit).
- wake: nothing. SLEEP may fall at any time; a wake from a higher VDDA is shorter.
- VRET: the same charge whatever the speed (C_VDDA x (VDD - VRET), 1.85 pC at ff -40 C); a slower
  entry only spreads it (a lower peak sink current; the rail's requirement is in the macro datasheet).
- sleep current: until the entry ends the array leaks at the higher VDDA, so the macro's sleep
  current reaches its datasheet value t_entry after SLEEP (the datasheet says so). Measured
  (`array_leak`, header + array, DC): 6.6 nA awake against 1.6 nA asleep at ss -40 C 1.98 V:
  <= 5 nA x 366 ns x 1.98 V = 3.6 fJ per entry, 0.1 % of the ~3.7 pJ the VDDA recharge costs at
  every sleep/wake cycle anyway. Hot, where the array leaks ~1 uA (1.90 uA awake, 0.75 uA asleep at
  ff 85 C), the entry takes ~20 ns.
Against that, the faster options cost something that lasts: L 0.15 W 4 (157 ns at ss -40 C 1.98 V)
leaks 24 nA from VDDA into VRET at ff 85 C for the whole time the macro is awake, a DC current the
VRET rail would have to sink while its load (the array) is on VDD (L 0.15 is the leaky
short-channel bin). L 0.18 W 12 (224 ns; 0.36 nA reverse leak, its 6 um fingers fall in another
bin) costs no leakage but two more 3 um fingers in a footprint whose 20 slots are all used (six
inverter devices, 12 MHDR, 2 MRET): a re-layout of the header and of its place in the macro, for
366 -> 224 ns of a figure that costs 0.1 % of the cycle energy. None of them changes a figure the
macro is specified on; each changes the macro netlist (every committed macro figure stale). So the
device stays (mret_study in reports/header.md has all five options at the four sleep corners).
Limits: **100 ns** where the macro's benches run (tt 27 C, ss 125 C, ff -40 C and ff 85 C: their
sleep/wake bench sleeps 200 ns and reads VDDA at its end; measured 32 / 19 / 65 / 20 ns), and
**1 us** at every point of the grid (new: the hand analysis above; 1 us x 5 nA x 1.98 V = 10 fJ,
0.3 % of a cycle's recharge). The planted MRET at L 0.25 (tests/faults/header_mret_l025.patch) fails both (589 ns at
ff -40 C; 2.1 us at ss -40 C 1.98 V). The header's CACE datasheet measures the entry as its own figure (limit 1 us) and
reads the sleep level at the end of a 2 us sleep: its earlier window (90-99 ns after SLEEP) read
the entry, not the level (1.071 V at ss -40 C 1.98 V on its 2.2 pF + 1 Mohm load). Its leakage
load is now the array's, per temperature: one 1 Mohm (1 uA) at every temperature held VDDA at
0.54 V at the end of a 2 us sleep at ss -40 C 1.98 V (MRET at 206 kohm cannot carry 1 uA there),
but the real array leaks 1.6 nA at -40 C (`array_leak`, 600x less; 3.6 uA at ff 125 C, more than
1 uA). The datasheet's load is 2x the worst measured over tt/ss/ff at each temperature (-40 / 27 /
125 C: 3.3 nA / 68 nA / 7.2 uA; plaquad/flow/periphery_cace.py HEADER_LEAK). Measured there
(`cace cace/header.yaml -s schematic`, 27 points): entry <= 268 ns (-40 C), 42 ns (27 C), 16 ns
(125 C); VDDA in sleep 0.958-1.001 V; wake <= 1.59 ns. With the real array on VRET the sleep level
is 0.989 V at ff 125 C and >= 0.997 V elsewhere (reports/header.md).

**Wake**: VDDA from VRET to within 5 % of VDD in 1.15 / 1.40 / 0.90 ns (tt / ss / ff; extracted
header 1.32 / 1.60 / 1.07 ns; L = 0.15 drawing 1.07 / 1.21 / 0.93 ns), far inside the 30 ns wake
budget.

## Measured (reports/header.md, `python -m plaquad.benches.bench_header`; CI: tests/test_05_header_sleep.py, tests/test_05_header_cace.py)

Header alone asleep (VDD = 1.8 V at tt, 1.98 V at ff; SLEEP = VDD, VRET = 1.0 V, DC):

| corner | from VDD | VRET (VDDA open) | L = 0.15 drawing: from VDD / VRET |
|---|---|---|---|
| tt 27 C | 0.008 nA | -0.002 nA (sinks) | 0.82 nA / -0.33 nA |
| ff 85 C | 0.044 nA | -0.020 nA (sinks) | 214 nA / -140 nA |
| ff -40 C | 0.009 nA | -0.003 nA (sinks) | 0.12 nA / -0.021 nA |
| ss -40 C (1.98 V) | 0.010 nA | -0.003 nA (sinks) | 0.015 nA / -0.003 nA |

Its share in the whole macro asleep (periphery gated by blocks/pgate; bench_sleep
tb_sleep_current, the same run as the rows macro_sleep_*): at ff 85 C 19.3 nA from VDD + 754 nA from
VRET = 779 nA (the L = 0.15 drawing in the same top: 234 + 613 = 854 nA: 214 nA of its leakage
went into VDDA and fed the array, which VRET now supplies); at tt 27 C 8.3 nA (8.8 nA). The array on
VRET is nearly all of the macro's sleep current.

**VRET sources and sinks (specified in the macro datasheet).** The off main header is not what made VRET sink
at ff -40 C: the L = 0.15 header pushed 0.021 nA into VDDA there (the redrawn one 0.002 nA). The
26-32 nA seen on the macro 150-200 ns into a sleep was the tail of the sleep entry: VDDA's charge
(~1.9 pC, C_VDDA x (VDD - VRET)) returns to VRET through MRET, peaking at 0.9 mA, and VRET sinks
(> 1 nA, 20 ns mean) for 450 ns at ff -40 C (220 ns with the L = 0.15 drawing; tb_sleep_entry)
and for 1.09 us at ss -40 C 1.98 V, where MRET is weakest (VDDA within 50 mV of VRET after 232 ns
with the real array, 6.7 mV above VRET and 29 nA still sunk at 1 us; 1.0 us and 99 ns with the
L = 0.15 drawing). After it VRET sources the array's leakage: +1.6 nA at ff -40 C, +4.6 nA at tt
27 C, +754 nA at ff 85 C. So the rail must accept that charge at every sleep entry, and in the active state MRET's
off-current (0.5 nA at ff 85 C, was 24 nA). A 300 ns macro sleep-current run at ff -40 C started
from the settled state has not died out either (-11 nA at its end, drift -44 nA): not a DC figure.
What the VRET supply must therefore do is the macro datasheet's 'Retention rail VRET' section
(blocks/plaquad/README.md): sink, or carry >= 38 pF of decoupling (1.89 pC / 50 mV) and a standing
load >= the awake reverse leak; measured with a supply that cannot sink, VRET rises 48 / 50 mV at
ff / ss -40 C 1.98 V and the data hold (reports/vret_supply.md, `bench_header --vret-supply`).

## Retention range: MRET sets the macro's DRV (reports/macro_drv.md)

Measured on the extracted array behind the extracted header in sleep, VRET ramped down slowly
(`plaquad/benches/bench_macro_drv.py`, row `drv`, sign-off `plaquad/tb_drv_array@pex`): in sleep
MRET's gate is at 0 V and its n-well on VDD, so at a low VRET it is a sub-threshold pfet with
|Vgs| = VRET and VDD - VRET of reverse body bias. When its current falls to the array's leakage,
VDDA drops below VRET and then collapses, and the cells lose their data with it. Nominal devices
(the bench's worst-corner search, schematic view; the extracted view gives the same, e.g. 0.537 V
at tt and 0.753 V at the worst corner): the first cell is lost at VRET = 0.54 V at tt 27 C (VDDA
0.18 V then; the cell alone holds to 0.34 V on its own supply), 0.58 V at ss 1.62 V 125 C, 0.48 V
at ff 1.98 V -40 C and **0.76 V at fs 1.98 V 125 C**, the worst corner of the search (fast leaky
nfets, slow pfets: a weak MRET and weak cell pull-ups).
The VDD dependence is MRET's body effect: fs 125 C 0.71 / 0.74 / 0.76 V at VDD 1.62 / 1.8 / 1.98 V.
With mismatch the row (worst over seeds and both stored patterns) is in reports/macro_drv.md and
the gate table. Everything stays under the specification's 0.9 V and the 1.0 V sleep supply, but the margin
at the worst corner is ~0.1 V, not the ~0.5 V the cell alone suggests. Directions that would
widen it, none simulated here: MRET's n-well on VRET instead of VDD (a separate well: less body
bias), a wider MRET (its sub-threshold current scales with W against the same array leakage), or
MRET's gate driven below 0 V in sleep.

## Layout

`mag/header.mag`, drawn by `mag/header.tcl`, which `python -m plaquad.layout.header_layout` writes from
the LVS netlist of `xschem/header.sch` (every finger from the netlist's W, L, nf and nets). Style:
the row-cell style of the I/O glue (`plaquad/layout/glue_layout.py`: one finger per 1.2 um slot, its
source, gate and drain each on a metal1 column of their own, one metal2 track per net: SLEEP, SLB,
HG, RG, VDDA, VRET; VSS and VDD metal1 rails over continuous p- and n-tap strips), generalised for
this cell: contacts 0.06 um from a gate of any length, and p fingers taller than 2 um in slots
without an n device (diffusion down to 1.96 um above the cell bottom, the n-well lowered with it,
gate contact 0.4 um under the diffusion). 20 fingers: the six inverter devices, MHDR as 12 x 3.3 um,
MRET as 2 x 3.0 um (netgen adds parallel fingers: LVS compares W = 39.6 / 6 um, L = 0.25 / 0.18,
no property error). The tall fingers' source li strip is 0.30 um wide and their drain has metal1
over the contacts between the gate column and 4.6 um (lower source/drain resistance).

**Footprint and pins kept** (24.0 x 6.0 um, 144 um2, the same 20 slots): the macro top
(`plaquad/layout/macro_layout.py`) places the header as before and reaches its pins through the pins'
own metal (the rails with the VDD/VSS columns touching them; the SLEEP, VDDA and VRET tracks with
their via1 tiles), keeping clear of the other metal1/metal2. So the labels, the tracks (same y, same
x extent), the supply columns and the via1s stay where the L = 0.15 drawing had them, and a tall
finger's drain/VRET terminal leaves its li strip at the height a 2 um finger had its contact (same
metal1 column, same via1 tile). Re-running the router gives the same routes, vias and pins; the only
change to `blocks/plaquad/mag/plaquad.tcl` is two same-net metal1 gap fills at x = 29.13 um
(colpath 0, not the header) written in the other order (identical geometry): the router numbers
pin shapes, and the header's VDD/VSS pin metal now has more tiles (contacts of an L = 0.25 gate
overlap the rail column's mcon). `plaquad.mag` changed only in timestamps.

- In the macro the header sits under the row decoder against the array's left edge; its VDDA
  track reaches the array's left VDDA strap (metal2) through ~7 um of metal3/metal4 (the array's
  row rails carry VDDA to the right strap). The header's own VDDA track is 0.28 um metal2 across
  the 12 fingers (~16 um, distributed).
- Sign-off (`make drc|lvs|pex BLOCK=header`, `tests/test_04_macro_layout.py`): Magic drc(full) 0,
  KLayout sky130A_mr.drc 0, LVS "Circuits match uniquely", no property errors; PEX 20 devices,
  371 R, 203 C; extracted wiring C: VDDA 11.0 fF, VRET 1.9 fF, SLEEP 1.3 fF. With the header then
  the macro: `make drc BLOCK=plaquad` 0 / 0 (cell and flat), `make lvs BLOCK=plaquad` unique, no
  property errors. Planted fault (tests/faults/header_mhdr_finger_short.patch on header.tcl, drawn in a
  copy of the tree by tests/test_04_glue_header_faults.py): one main-pfet finger 1 um short (38.6 um)
  fails LVS on W.
