# Macro data-retention voltage (array + header in sleep, extracted)

Written by `python -m plaquad.benches.bench_macro_drv` (the campaign's full form); method in its docstring. Circuit: the R+C-extracted 16x16 array (3072 devices) on VDDA behind the R+C-extracted blocks/header in sleep (SLEEP = VDD: main pfet off, retention pfet MRET on), word lines at 0 V, bit lines floating (as in the gated macro), VRET from 1.0 V down to 0.15 V in 1 s (quasi-static, below), at most 5 mV per time step. Both patterns (checkerboard and its complement: every cell holds 0 and 1). A cell has lost its data the first time one of its four storage nodes is on the wrong side of VDDA / 2; the macro DRV of a run is VRET at the first such loss in any of the 256 cells; the row is the worst over seeds and patterns.

## Result (row `drv`, limit 0.9 V)

| corner | macro DRV, worst (V) | seeds x patterns | mean of seeds (V) | spread of seeds (V) | VDDA at the first loss (V) | cells lost in that run | nominal devices (V) | ngspice s |
|---|---|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | **0.57** | 40 x 2 | 0.559 | 0.55-0.57 | 0.29 | 1 | 0.53 | 2028 |
| ss 1.62 V 125 C | **0.61** | 40 x 2 | 0.598 | 0.59-0.61 | 0.35 | 1 | - | 1882 |
| ff 1.98 V -40 C | **0.52** | 40 x 2 | 0.512 | 0.50-0.52 | 0.26 | 1 | - | 21703 |
| **wc** = fs 1.98 V 125 C | **0.79** | 40 x 2 | 0.779 | 0.77-0.79 | 0.55 | 2 | 0.75 | 897 |

Schematic view (xschem array + header, same deck) at the worst corner, 40 seeds x 2 patterns: worst 0.79 V, seeds 0.77-0.79 V (support row `plaquad/tb_drv_array`), 370 ngspice-s.

## Worst corner (nominal devices, schematic view, checkerboard)

| process | VDD (V) | T (C) | macro DRV (V) | VDDA at the first loss (V) | VRET - VDDA then (mV) | ngspice s |
|---|---|---|---|---|---|---|
| fs | 1.98 | 125 | 0.76 | 0.42 | 335 | 4 |
| fs | 1.8 | 125 | 0.74 | 0.43 | 314 | 3 |
| fs | 1.62 | 125 | 0.71 | 0.42 | 292 | 3 |
| ff | 1.98 | 125 | 0.70 | 0.27 | 432 | 3 |
| fs | 1.98 | 27 | 0.68 | 0.39 | 284 | 3 |
| tt | 1.98 | 125 | 0.67 | 0.24 | 429 | 6 |
| ss | 1.98 | 125 | 0.63 | 0.21 | 421 | 5 |
| fs | 1.98 | -40 | 0.60 | 0.35 | 245 | 6 |
| sf | 1.98 | 125 | 0.59 | 0.08 | 514 | 3 |
| ff | 1.98 | 27 | 0.59 | 0.20 | 386 | 4 |
| ss | 1.62 | 125 | 0.58 | 0.21 | 375 | 3 |
| tt | 1.98 | 27 | 0.55 | 0.18 | 378 | 7 |
| tt | 1.8 | 27 | 0.54 | 0.18 | 361 | 4 |
| ss | 1.98 | 27 | 0.52 | 0.14 | 384 | 19 |
| sf | 1.98 | 27 | 0.51 | 0.06 | 453 | 7 |
| ff | 1.98 | -40 | 0.48 | 0.14 | 341 | 15 |
| tt | 1.98 | -40 | 0.22 | 0.06 | 159 | 834 |
| ss | 1.98 | -40 | < 0.15 (none lost) | (0.22 at the end) | - | 435 |
| sf | 1.98 | -40 | < 0.15 (none lost) | (0.09 at the end) | - | 163 |

ss -40 C and sf -40 C ran with abstol 1e-14 (the other points 1e-15): at 1e-15 those decks take ~0.1 us steps from the start of the ramp (0.57 ms of the 1 s ramp in 5 min of CPU at ss), since ngspice's truncation-error tolerance on a capacitor current is abstol + reltol |i| and the ramp's displacement currents there are ~fA. The same change at tt 1.98 V -40 C: 0.221 V at 1e-15, 0.230 V at 1e-14 (127 s against 834 s).

## Checks of the method (extracted, nominal, worst corner, checkerboard)

| variant | macro DRV (V) |
|---|---|
| as run: ramp 1 s, bit lines floating | 0.753 |
| ramp 10x slower (10 s) | 0.754 |
| bit lines held at 0 V | 0.753 |
| bit lines tied to VDDA | 0.758 |

## What a designer should know

- **The header, not the cell, sets the macro's DRV.** In sleep MRET's gate is at 0 V and its n-well on VDD, so at a low VRET it is a sub-threshold pfet with |Vgs| = VRET and 1-1.5 V of reverse body bias. Once its current falls to the array's leakage, VDDA drops below VRET and then collapses (VRET - VDDA at the first loss: 361 mV at tt 27 C, 335 mV at the worst corner, nominal). The first cell loses its data at VDDA 0.55 V (worst corner, worst seed) while VRET is still 0.79 V. The cell alone (qccm12t/tb_drv@pex, 40 seeds, its supply driven directly) holds to 0.31 V ff / 0.37 V ss / 0.34 V tt.
- **VDD matters in sleep.** MRET's body bias grows with VDD: at the worst process and temperature the nominal macro DRV is 0.71 V at VDD 1.62 V, 0.74 V at VDD 1.8 V, 0.76 V at VDD 1.98 V.
- **In gated sleep the bit lines float.** The precharge, mux and write devices sit on VDDP, which collapses in sleep, so nothing drives BL/BLN; they settle where the access leakage of their 16 cells balances: 0.002 / 0.002 V (BL0 / BLN0 at the first loss, worst corner), 0.033 V at tt: near 0 V, so every cell's high nodes see about VDDA across their access devices. Held at 0 V the bit lines give 0.753 V, tied to VDDA 0.758 V, floating 0.753 V (nominal, worst corner). After the wake the bit lines start from ~0 V: the precharge must restore them before the first word line rises (blocks/pgate holds the word lines off until VDDP is back).
- **Ramp rate.** The loss is quasi-static: a ten times slower VRET ramp moves the DRV by 1 mV.

![VDDA against VRET, macro DRV per seed](macro_drv.png)

The plot is the one this report's run drew: that run also simulated the extracted array with one cell's pull-up P1 left out (the red dash-dot line, 0.95 V), which is now a test (tests/test_04_macro_drv.py, marked full) and no longer part of the bench; the next full run draws the plot without it.

ngspice time of all 55 decks (search, parts and studies): 7.9 h, at most 4 ngspice at a time, one thread each, on the shared 8-core machine. This report's run took 51 of them from the cache (decks, netlists and models unchanged since they ran: result.json beside each deck) and ran 4; its wall time: 19 min.
