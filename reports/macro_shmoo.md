# Shmoo: minimum clock period of the macro over VDD and corner

Written by `python -m plaquad.benches.bench_shmoo` (plaquad/benches/bench_shmoo.py; method in its docstring). Device: the **schematic** macro (xschem netlist of blocks/plaquad/xschem/plaquad.sch + the bench wire load of plaquad/benches/bench_macro.py, shared size-class models). The extracted macro fails at ss at the 6 ns cycle (control timing, on the open list: reports/macro_pex.md), so these periods are not the extracted macro's.

Pattern: write the four corner words (checkerboard, every bit flips), read them back (first the word just written), write one word again and read it; 10 cycles, CLK high half the period, inputs 1 ns before each rise. Pass = every read right on DOUT 50 ps before the next rise, every write complete (4 nodes at 90 %) inside its cycle, no stray WL or SE. Bisection to 0.05 ns on a 10 ps grid, then the periods +0.05, +0.1, +0.2, +0.4 ns above the minimum simulated too (pass/fail is not exactly monotonic at the edge); the minimum is the smallest period from which every simulated longer period passed.

Starting state of the trials: the deck's initial state held in a DC operating point (bench START = 'op'): tt 1.62 V; `tran ... uic` (the bench's first form): tt 1.80 V, tt 1.98 V, ss 1.62 V, ss 1.80 V, ss 1.98 V, ff 1.62 V, ff 1.80 V, ff 1.98 V. Why the start changed and what it moves: 'Starting state' below.

![shmoo](macro_shmoo.png)

## Minimum period (ns)

| process (temperature) | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt (27 C) | **2.69** (fails 2.66) | **2.20** (fails 2.16) | **1.88** (fails 1.85) |
| ss (125 C) | **3.22** (fails 3.18) | **2.69** (fails 2.66) | **2.34** (fails 2.30) |
| ff (-40 C) | **2.27** (fails 2.24) | **1.85** (fails 1.82) | **1.57** (fails 1.54) |

First error of the 21 failing periods: 18 a read wrong or not resolved, 3 a write incomplete. The wrong reads by cycle of the pattern: cycle 4 (read right after a write): 17, cycle 9 (read right after a write): 1.

## Starting state

The bench starts every trial from the deck's initial state held in a DC operating point (`START = 'op'`; the docstring says why `tran ... uic` crawled at tt 1.62 V: the BSIM4 body nodes, which `.ic` cannot name, started at 0 V). The committed bracket of one point per process, and of tt 1.62 V, simulated from both starts (`python -m plaquad.benches.bench_shmoo --start-check`, reports/macro_shmoo_start.csv); differences op - uic:

| process | VDD | period ns | pass uic / op | read access ps | write ps | swing mV | CLK->DOUT ps | ngspice s uic / op |
|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 2.69 | pass / pass | -3.6 | -0.1 | -4.1 | +0.5 | 1670 / 79 |
| tt | 1.62 | 2.66 | FAIL / FAIL | - | +0.0 | +0.0 | - | 1671 / 128 |
| tt | 1.80 | 2.20 | pass / pass | +1.0 | -8.3 | -1.1 | -1.6 | 61 / 59 |
| tt | 1.80 | 2.16 | FAIL / FAIL | - | +0.1 | -2.8 | - | 59 / 57 |
| ff | 1.98 | 1.57 | pass / pass | +2.0 | -0.1 | -0.5 | +2.0 | 73 / 167 |
| ff | 1.98 | 1.54 | FAIL / FAIL | - | +1.5 | +0.0 | - | 66 / 183 |
| ss | 1.62 | 3.22 | pass / pass | +2.6 | +0.0 | -2.0 | +4.0 | 59 / 69 |
| ss | 1.62 | 3.18 | FAIL / FAIL | - | -0.2 | +0.0 | - | 66 / 72 |

The uic runs reproduce the committed uic rows of the same periods: 6 of 6 with pass/fail and all four figures equal.

## Every simulated period

| process | VDD | period ns | result | read access ns | write ns | swing mV | CLK->DOUT ns | first error | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 2.62 | FAIL | - | 0.4837 | 282.2 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 65 |
| tt | 1.62 | 2.66 | FAIL | - | 0.4796 | 288.8 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 128 |
| tt | 1.62 | 2.69 | pass | 1.0501 | 0.4871 | 308.5 | 2.1179 | - | 79 |
| tt | 1.62 | 2.74 | pass | 1.034 | 0.4808 | 320.0 | 2.1013 | - | 124 |
| tt | 1.62 | 2.76 | pass | 1.0285 | 0.4899 | 316.8 | 2.0995 | - | 72 |
| tt | 1.62 | 2.79 | pass | 1.0173 | 0.4808 | 325.1 | 2.0748 | - | 106 |
| tt | 1.62 | 2.89 | pass | 1.0037 | 0.4828 | 336.7 | 2.0562 | - | 90 |
| tt | 1.62 | 2.90 | pass | 1.0 | 0.49 | 334.7 | 2.0579 | - | 70 |
| tt | 1.62 | 3.09 | pass | 0.9914 | 0.4836 | 343.4 | 2.063 | - | 69 |
| tt | 1.62 | 3.18 | pass | 0.9911 | 0.4808 | 346.1 | 2.05 | - | 63 |
| tt | 1.62 | 3.75 | pass | 0.9892 | 0.4808 | 352.3 | 2.059 | - | 84 |
| tt | 1.62 | 6.00 | pass | 0.9899 | 0.4808 | 352.9 | 2.0579 | - | 96 |
| tt | 1.80 | 2.06 | FAIL | - | 0.3782 | 268.1 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 59 |
| tt | 1.80 | 2.13 | FAIL | - | 0.3833 | 290.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 76 |
| tt | 1.80 | 2.16 | FAIL | - | 0.3799 | 313.0 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 70 |
| tt | 1.80 | 2.20 | pass | 0.872 | 0.3931 | 323.4 | 1.7386 | - | 59 |
| tt | 1.80 | 2.25 | pass | 0.8499 | 0.3885 | 333.7 | 1.72 | - | 75 |
| tt | 1.80 | 2.30 | pass | 0.8315 | 0.3883 | 339.5 | 1.7006 | - | 232 |
| tt | 1.80 | 2.34 | pass | 0.8186 | 0.3942 | 345.9 | 1.6951 | - | 43 |
| tt | 1.80 | 2.40 | pass | 0.8033 | 0.3939 | 349.7 | 1.6826 | - | 142 |
| tt | 1.80 | 2.60 | pass | 0.7996 | 0.384 | 362.7 | 1.6739 | - | 140 |
| tt | 1.80 | 2.62 | pass | 0.799 | 0.3948 | 357.9 | 1.6808 | - | 73 |
| tt | 1.80 | 3.75 | pass | 0.803 | 0.3948 | 363.2 | 1.6689 | - | 74 |
| tt | 1.80 | 6.00 | pass | 0.8032 | 0.3952 | 367.9 | 1.6691 | - | 84 |
| tt | 1.98 | 1.78 | FAIL | - | 0.3338 | 283.4 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 39 |
| tt | 1.98 | 1.85 | FAIL | - | 0.3233 | 327.7 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 74 |
| tt | 1.98 | 1.88 | pass | 0.7546 | 0.3359 | 335.7 | 1.503 | - | 70 |
| tt | 1.98 | 1.92 | pass | 0.7375 | 0.3455 | 352.3 | 1.4828 | - | 59 |
| tt | 1.98 | 1.93 | pass | 0.7341 | 0.3471 | 350.3 | 1.4775 | - | 87 |
| tt | 1.98 | 1.98 | pass | 0.7212 | 0.3404 | 355.1 | 1.4655 | - | 230 |
| tt | 1.98 | 2.06 | pass | 0.6995 | 0.3447 | 370.7 | 1.446 | - | 63 |
| tt | 1.98 | 2.08 | pass | 0.6978 | 0.3399 | 381.4 | 1.4435 | - | 143 |
| tt | 1.98 | 2.28 | pass | 0.677 | 0.3411 | 396.1 | 1.4351 | - | 144 |
| tt | 1.98 | 2.62 | pass | 0.6869 | 0.3364 | 402.1 | 1.4308 | - | 74 |
| tt | 1.98 | 3.75 | pass | 0.6863 | 0.3382 | 403.9 | 1.4292 | - | 78 |
| tt | 1.98 | 6.00 | pass | 0.6849 | 0.3387 | 408.3 | 1.4291 | - | 85 |
| ss | 1.62 | 2.62 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 87 |
| ss | 1.62 | 3.18 | FAIL | - | 0.6016 | 277.4 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 147 |
| ss | 1.62 | 3.22 | pass | 1.347 | 0.6113 | 290.7 | 2.5977 | - | 179 |
| ss | 1.62 | 3.25 | pass | 1.3445 | 0.6115 | 291.8 | 2.594 | - | 187 |
| ss | 1.62 | 3.27 | pass | 1.342 | 0.6113 | 293.2 | 2.5892 | - | 178 |
| ss | 1.62 | 3.32 | pass | 1.3445 | 0.6109 | 296.6 | 2.5909 | - | 179 |
| ss | 1.62 | 3.42 | pass | 1.3444 | 0.6062 | 303.2 | 2.5964 | - | 129 |
| ss | 1.62 | 3.46 | pass | 1.3434 | 0.6044 | 304.5 | 2.5985 | - | 157 |
| ss | 1.62 | 3.62 | pass | 1.341 | 0.6093 | 308.5 | 2.5957 | - | 191 |
| ss | 1.62 | 3.75 | pass | 1.3425 | 0.6086 | 308.8 | 2.6023 | - | 108 |
| ss | 1.62 | 6.00 | pass | 1.3425 | 0.6121 | 313.9 | 2.5975 | - | 151 |
| ss | 1.80 | 2.62 | FAIL | - | 0.5035 | 305.0 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 99 |
| ss | 1.80 | 2.66 | FAIL | - | 0.5013 | 308.8 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 172 |
| ss | 1.80 | 2.69 | pass | 1.1188 | 0.5024 | 319.4 | 2.1661 | - | 176 |
| ss | 1.80 | 2.74 | pass | 1.1098 | 0.5087 | 323.3 | 2.1559 | - | 178 |
| ss | 1.80 | 2.76 | pass | 1.1037 | 0.5083 | 328.8 | 2.1531 | - | 186 |
| ss | 1.80 | 2.79 | pass | 1.0968 | 0.5157 | 328.6 | 2.1474 | - | 142 |
| ss | 1.80 | 2.89 | pass | 1.0968 | 0.512 | 334.6 | 2.1431 | - | 196 |
| ss | 1.80 | 2.90 | pass | 1.0947 | 0.5056 | 336.1 | 2.1402 | - | 189 |
| ss | 1.80 | 3.09 | pass | 1.0999 | 0.5102 | 343.9 | 2.1512 | - | 183 |
| ss | 1.80 | 3.18 | pass | 1.1016 | 0.511 | 345.7 | 2.1532 | - | 145 |
| ss | 1.80 | 3.75 | pass | 1.0984 | 0.5121 | 349.9 | 2.1468 | - | 119 |
| ss | 1.80 | 6.00 | pass | 1.0996 | 0.5139 | 350.9 | 2.154 | - | 195 |
| ss | 1.98 | 2.06 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 120 |
| ss | 1.98 | 2.20 | FAIL | - | 0.4347 | 292.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 107 |
| ss | 1.98 | 2.27 | FAIL | - | 0.4402 | 326.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 85 |
| ss | 1.98 | 2.30 | FAIL | - | 0.4425 | 331.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 63 |
| ss | 1.98 | 2.34 | pass | 0.9846 | 0.4426 | 355.0 | 1.8928 | - | 119 |
| ss | 1.98 | 2.39 | pass | 0.9701 | 0.4471 | 351.7 | 1.8824 | - | 44 |
| ss | 1.98 | 2.44 | pass | 0.9622 | 0.4492 | 371.1 | 1.8739 | - | 47 |
| ss | 1.98 | 2.54 | pass | 0.9456 | 0.4492 | 372.2 | 1.8596 | - | 52 |
| ss | 1.98 | 2.62 | pass | 0.9386 | 0.4492 | 377.0 | 1.8526 | - | 171 |
| ss | 1.98 | 2.74 | pass | 0.9511 | 0.4492 | 381.4 | 1.8636 | - | 87 |
| ss | 1.98 | 3.75 | pass | 0.9484 | 0.4492 | 388.8 | 1.8579 | - | 204 |
| ss | 1.98 | 6.00 | pass | 0.9484 | 0.4492 | 392.2 | 1.8582 | - | 249 |
| ff | 1.62 | 2.06 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 119 |
| ff | 1.62 | 2.20 | FAIL | - | 0.4304 | 253.7 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 71 |
| ff | 1.62 | 2.24 | FAIL | - | 0.4333 | 269.9 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 44 |
| ff | 1.62 | 2.27 | pass | 0.9143 | 0.434 | 289.0 | 1.7993 | - | 44 |
| ff | 1.62 | 2.32 | pass | 0.8804 | 0.4347 | 289.3 | 1.7745 | - | 50 |
| ff | 1.62 | 2.34 | pass | 0.8689 | 0.4351 | 297.9 | 1.7646 | - | 88 |
| ff | 1.62 | 2.37 | pass | 0.8523 | 0.4357 | 304.8 | 1.7503 | - | 87 |
| ff | 1.62 | 2.47 | pass | 0.8052 | 0.4361 | 313.7 | 1.7088 | - | 83 |
| ff | 1.62 | 2.62 | pass | 0.7759 | 0.4361 | 329.7 | 1.6815 | - | 120 |
| ff | 1.62 | 2.67 | pass | 0.7686 | 0.4361 | 336.7 | 1.6715 | - | 94 |
| ff | 1.62 | 3.75 | pass | 0.7682 | 0.4361 | 344.5 | 1.6635 | - | 186 |
| ff | 1.62 | 6.00 | pass | 0.7645 | 0.4361 | 346.5 | 1.6682 | - | 245 |
| ff | 1.80 | 1.78 | FAIL | - | 0.318 | 263.1 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 180 |
| ff | 1.80 | 1.82 | FAIL | - | 0.3298 | 304.4 | - | cycle 9: read r0 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 133 |
| ff | 1.80 | 1.85 | pass | 0.7112 | 0.3417 | 311.7 | 1.4389 | - | 124 |
| ff | 1.80 | 1.90 | pass | 0.6882 | 0.3449 | 325.4 | 1.4164 | - | 174 |
| ff | 1.80 | 1.92 | pass | 0.678 | 0.3372 | 320.9 | 1.4091 | - | 174 |
| ff | 1.80 | 1.95 | pass | 0.6672 | 0.3455 | 331.2 | 1.3973 | - | 281 |
| ff | 1.80 | 2.05 | pass | 0.6382 | 0.3395 | 343.2 | 1.3727 | - | 295 |
| ff | 1.80 | 2.06 | pass | 0.6379 | 0.3374 | 346.8 | 1.3761 | - | 176 |
| ff | 1.80 | 2.25 | pass | 0.6042 | 0.3395 | 358.5 | 1.3495 | - | 336 |
| ff | 1.80 | 2.62 | pass | 0.6115 | 0.3392 | 364.5 | 1.3459 | - | 196 |
| ff | 1.80 | 3.75 | pass | 0.6112 | 0.3411 | 365.9 | 1.3459 | - | 170 |
| ff | 1.80 | 6.00 | pass | 0.6114 | 0.342 | 370.0 | 1.3462 | - | 126 |
| ff | 1.98 | 1.54 | FAIL | - | 0.2946 | 281.2 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 287 |
| ff | 1.98 | 1.57 | pass | 0.6215 | 0.297 | 326.5 | 1.2446 | - | 202 |
| ff | 1.98 | 1.62 | pass | 0.5956 | 0.2899 | 354.7 | 1.2193 | - | 363 |
| ff | 1.98 | 1.64 | pass | 0.5832 | 0.2915 | 340.1 | 1.2096 | - | 172 |
| ff | 1.98 | 1.67 | pass | 0.568 | 0.2929 | 343.1 | 1.2032 | - | 263 |
| ff | 1.98 | 1.77 | pass | 0.5446 | 0.2983 | 363.8 | 1.1768 | - | 265 |
| ff | 1.98 | 1.78 | pass | 0.5439 | 0.2999 | 373.5 | 1.1768 | - | 161 |
| ff | 1.98 | 1.97 | pass | 0.5147 | 0.3009 | 389.4 | 1.1545 | - | 249 |
| ff | 1.98 | 2.06 | pass | 0.5156 | 0.3016 | 391.1 | 1.1475 | - | 186 |
| ff | 1.98 | 2.62 | pass | 0.517 | 0.3037 | 389.9 | 1.1493 | - | 247 |
| ff | 1.98 | 3.75 | pass | 0.5157 | 0.3089 | 391.0 | 1.147 | - | 252 |
| ff | 1.98 | 6.00 | pass | 0.5176 | 0.3094 | 397.3 | 1.1505 | - | 214 |

107 simulated periods, 247 ngspice-min in all (the last column). Wall time of the run that wrote this: 0.1 min with 1 ngspice processes on the shared 8-core machine (a deck already simulated on the same netlist is re-measured, not re-run).
