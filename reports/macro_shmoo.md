# Shmoo: minimum clock period of the macro over VDD and corner

Written by `python -m plaquad.benches.bench_shmoo` (plaquad/benches/bench_shmoo.py; method in its docstring). Device: the **schematic** macro (xschem netlist of blocks/plaquad/xschem/plaquad.sch + the bench wire load of plaquad/benches/bench_macro.py, shared size-class models). The extracted macro fails at ss at the 6 ns cycle (control timing, on the open list: reports/macro_pex.md), so these periods are not the extracted macro's.

Pattern: write the four corner words (checkerboard, every bit flips), read them back (first the word just written), write one word again and read it; 10 cycles, CLK high half the period, inputs 1 ns before each rise. Pass = every read right on DOUT 50 ps before the next rise, every write complete (4 nodes at 90 %) inside its cycle, no stray WL or SE. Bisection to 0.05 ns on a 10 ps grid, then the periods +0.05, +0.1, +0.2, +0.4 ns above the minimum simulated too (pass/fail is not exactly monotonic at the edge); the minimum is the smallest period from which every simulated longer period passed.

![shmoo](macro_shmoo.png)

## Minimum period (ns)

| process (temperature) | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt (27 C) | **2.66** (fails 2.62) | **2.20** (fails 2.16) | **1.88** (fails 1.85) |
| ss (125 C) | **3.18** (fails 3.14) | **2.66** (fails 2.62) | **2.30** (fails 2.27) |
| ff (-40 C) | **2.24** (fails 2.20) | **1.82** (fails 1.78) | **1.54** (fails 1.50) |

First error of the 19 failing periods: 16 a read wrong or not resolved, 3 a write incomplete. The wrong reads by cycle of the pattern: cycle 4 (read right after a write): 14, cycle 9 (read right after a write): 2.

## Every simulated period

| process | VDD | period ns | result | read access ns | write ns | swing mV | CLK->DOUT ns | first error | ngspice s |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 2.62 | FAIL | - | 0.5206 | 398.8 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 62 |
| tt | 1.62 | 2.66 | pass | 1.0384 | 0.5134 | 414.4 | 2.0458 | - | 65 |
| tt | 1.62 | 2.69 | pass | 1.0314 | 0.5129 | 435.8 | 2.0352 | - | 69 |
| tt | 1.62 | 2.71 | pass | 1.0212 | 0.5099 | 438.6 | 2.0265 | - | 76 |
| tt | 1.62 | 2.76 | pass | 1.0141 | 0.5354 | 436.4 | 2.0136 | - | 66 |
| tt | 1.62 | 2.86 | pass | 0.9954 | 0.5268 | 451.1 | 2.0051 | - | 87 |
| tt | 1.62 | 2.90 | pass | 0.9961 | 0.5204 | 451.8 | 1.998 | - | 72 |
| tt | 1.62 | 3.06 | pass | 0.9944 | 0.5252 | 458.2 | 2.0112 | - | 81 |
| tt | 1.62 | 3.18 | pass | 0.9988 | 0.5164 | 458.4 | 2.008 | - | 78 |
| tt | 1.62 | 3.75 | pass | 0.9958 | 0.5175 | 463.1 | 2.0093 | - | 85 |
| tt | 1.62 | 6.00 | pass | 0.9962 | 0.5181 | 466.9 | 2.0085 | - | 101 |
| tt | 1.80 | 2.06 | FAIL | - | 0.4194 | 413.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 62 |
| tt | 1.80 | 2.13 | FAIL | - | 0.4245 | 431.3 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 67 |
| tt | 1.80 | 2.16 | FAIL | - | 0.4211 | 437.3 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 65 |
| tt | 1.80 | 2.20 | pass | 0.8429 | 0.4282 | 431.0 | 1.6763 | - | 78 |
| tt | 1.80 | 2.25 | pass | 0.8352 | 0.4267 | 440.8 | 1.6621 | - | 79 |
| tt | 1.80 | 2.30 | pass | 0.8229 | 0.4283 | 452.5 | 1.6558 | - | 86 |
| tt | 1.80 | 2.34 | pass | 0.8089 | 0.4306 | 455.6 | 1.6425 | - | 72 |
| tt | 1.80 | 2.40 | pass | 0.8053 | 0.428 | 460.3 | 1.6355 | - | 78 |
| tt | 1.80 | 2.60 | pass | 0.8078 | 0.4264 | 464.8 | 1.6416 | - | 82 |
| tt | 1.80 | 2.62 | pass | 0.8029 | 0.4295 | 467.6 | 1.6353 | - | 78 |
| tt | 1.80 | 3.75 | pass | 0.7997 | 0.4258 | 471.0 | 1.6297 | - | 93 |
| tt | 1.80 | 6.00 | pass | 0.8 | 0.4273 | 475.3 | 1.6301 | - | 83 |
| tt | 1.98 | 1.78 | FAIL | - | 0.3585 | 440.0 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 64 |
| tt | 1.98 | 1.85 | FAIL | - | 0.362 | 464.3 | - | cycle 9: read r0 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 71 |
| tt | 1.98 | 1.88 | pass | 0.7364 | 0.3665 | 475.6 | 1.4517 | - | 60 |
| tt | 1.98 | 1.92 | pass | 0.7285 | 0.3743 | 489.2 | 1.4429 | - | 71 |
| tt | 1.98 | 1.93 | pass | 0.7267 | 0.3749 | 514.1 | 1.4412 | - | 78 |
| tt | 1.98 | 1.98 | pass | 0.7104 | 0.3726 | 494.4 | 1.4272 | - | 82 |
| tt | 1.98 | 2.06 | pass | 0.7011 | 0.375 | 502.2 | 1.4163 | - | 70 |
| tt | 1.98 | 2.08 | pass | 0.6953 | 0.3748 | 506.6 | 1.4129 | - | 102 |
| tt | 1.98 | 2.28 | pass | 0.6839 | 0.3753 | 516.0 | 1.4089 | - | 89 |
| tt | 1.98 | 2.62 | pass | 0.6842 | 0.3708 | 521.7 | 1.3979 | - | 73 |
| tt | 1.98 | 3.75 | pass | 0.684 | 0.3721 | 523.8 | 1.3983 | - | 85 |
| tt | 1.98 | 6.00 | pass | 0.6846 | 0.3728 | 530.1 | 1.3992 | - | 98 |
| ss | 1.62 | 2.62 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 58 |
| ss | 1.62 | 2.90 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 61 |
| ss | 1.62 | 3.04 | FAIL | - | 0.6481 | 372.9 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 66 |
| ss | 1.62 | 3.11 | FAIL | - | 0.6612 | 384.0 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 65 |
| ss | 1.62 | 3.14 | FAIL | - | 0.6597 | 397.2 | - | cycle 9: read r0 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 55 |
| ss | 1.62 | 3.18 | pass | 1.3389 | 0.6612 | 398.1 | 2.5302 | - | 64 |
| ss | 1.62 | 3.23 | pass | 1.3417 | 0.6638 | 401.6 | 2.5235 | - | 81 |
| ss | 1.62 | 3.28 | pass | 1.3442 | 0.666 | 404.8 | 2.5226 | - | 96 |
| ss | 1.62 | 3.38 | pass | 1.3466 | 0.6692 | 408.5 | 2.531 | - | 81 |
| ss | 1.62 | 3.58 | pass | 1.345 | 0.6744 | 412.9 | 2.5368 | - | 99 |
| ss | 1.62 | 3.75 | pass | 1.3472 | 0.6692 | 415.3 | 2.5332 | - | 64 |
| ss | 1.62 | 6.00 | pass | 1.346 | 0.6692 | 422.7 | 2.5363 | - | 81 |
| ss | 1.80 | 2.62 | FAIL | - | 0.5548 | 419.2 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 68 |
| ss | 1.80 | 2.66 | pass | 1.1185 | 0.5589 | 435.0 | 2.115 | - | 66 |
| ss | 1.80 | 2.69 | pass | 1.1137 | 0.557 | 438.8 | 2.1092 | - | 63 |
| ss | 1.80 | 2.71 | pass | 1.11 | 0.5588 | 440.5 | 2.1074 | - | 87 |
| ss | 1.80 | 2.76 | pass | 1.1018 | 0.563 | 444.6 | 2.106 | - | 69 |
| ss | 1.80 | 2.86 | pass | 1.1081 | 0.5659 | 450.8 | 2.0997 | - | 90 |
| ss | 1.80 | 2.90 | pass | 1.1056 | 0.5659 | 452.8 | 2.0957 | - | 59 |
| ss | 1.80 | 3.06 | pass | 1.1082 | 0.5659 | 456.8 | 2.1054 | - | 104 |
| ss | 1.80 | 3.18 | pass | 1.1116 | 0.5659 | 459.9 | 2.1129 | - | 90 |
| ss | 1.80 | 3.75 | pass | 1.1088 | 0.5659 | 462.4 | 2.1005 | - | 76 |
| ss | 1.80 | 6.00 | pass | 1.1107 | 0.5659 | 466.2 | 2.1107 | - | 94 |
| ss | 1.98 | 2.06 | FAIL | - | - | - | - | cycle 1: write r0 A4=1 did not flip every cell within the cycle | 69 |
| ss | 1.98 | 2.20 | FAIL | - | 0.4743 | 433.2 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 72 |
| ss | 1.98 | 2.27 | FAIL | - | 0.4784 | 444.8 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 65 |
| ss | 1.98 | 2.30 | pass | 0.9882 | 0.4799 | 476.0 | 1.8524 | - | 71 |
| ss | 1.98 | 2.34 | pass | 0.9781 | 0.4838 | 477.2 | 1.8471 | - | 55 |
| ss | 1.98 | 2.35 | pass | 0.9757 | 0.4839 | 479.2 | 1.8423 | - | 91 |
| ss | 1.98 | 2.40 | pass | 0.965 | 0.4893 | 484.6 | 1.8349 | - | 97 |
| ss | 1.98 | 2.50 | pass | 0.9562 | 0.4895 | 496.5 | 1.8261 | - | 118 |
| ss | 1.98 | 2.62 | pass | 0.9575 | 0.4893 | 501.9 | 1.8244 | - | 84 |
| ss | 1.98 | 2.70 | pass | 0.9595 | 0.4879 | 504.2 | 1.8287 | - | 111 |
| ss | 1.98 | 3.75 | pass | 0.9573 | 0.492 | 509.7 | 1.8265 | - | 83 |
| ss | 1.98 | 6.00 | pass | 0.9562 | 0.4927 | 516.2 | 1.8277 | - | 99 |
| ff | 1.62 | 2.06 | FAIL | - | 0.424 | - | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 47 |
| ff | 1.62 | 2.20 | FAIL | - | 0.4314 | 352.3 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 61 |
| ff | 1.62 | 2.24 | pass | 0.8661 | 0.441 | 373.1 | 1.7198 | - | 64 |
| ff | 1.62 | 2.27 | pass | 0.8538 | 0.4406 | 374.6 | 1.7022 | - | 64 |
| ff | 1.62 | 2.29 | pass | 0.8422 | 0.4497 | 390.7 | 1.6925 | - | 122 |
| ff | 1.62 | 2.34 | pass | 0.8201 | 0.4373 | 399.4 | 1.6752 | - | 52 |
| ff | 1.62 | 2.44 | pass | 0.7897 | 0.4407 | 408.7 | 1.6472 | - | 110 |
| ff | 1.62 | 2.62 | pass | 0.7605 | 0.4486 | 414.9 | 1.6285 | - | 46 |
| ff | 1.62 | 2.64 | pass | 0.7586 | 0.4409 | 423.3 | 1.6252 | - | 100 |
| ff | 1.62 | 3.75 | pass | 0.7616 | 0.4423 | 432.0 | 1.6208 | - | 81 |
| ff | 1.62 | 6.00 | pass | 0.7671 | 0.4355 | 434.2 | 1.6281 | - | 108 |
| ff | 1.80 | 1.78 | FAIL | - | 0.3406 | 377.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 62 |
| ff | 1.80 | 1.82 | pass | 0.6927 | 0.3522 | 388.9 | 1.3961 | - | 64 |
| ff | 1.80 | 1.85 | pass | 0.676 | 0.3582 | 394.2 | 1.3808 | - | 66 |
| ff | 1.80 | 1.87 | pass | 0.6695 | 0.3574 | 397.6 | 1.373 | - | 93 |
| ff | 1.80 | 1.92 | pass | 0.651 | 0.3632 | 404.5 | 1.355 | - | 68 |
| ff | 1.80 | 2.02 | pass | 0.6295 | 0.3567 | 419.7 | 1.3344 | - | 85 |
| ff | 1.80 | 2.06 | pass | 0.622 | 0.3596 | 423.8 | 1.3317 | - | 57 |
| ff | 1.80 | 2.22 | pass | 0.6035 | 0.3575 | 430.4 | 1.3143 | - | 86 |
| ff | 1.80 | 2.62 | pass | 0.6083 | 0.357 | 435.1 | 1.3111 | - | 58 |
| ff | 1.80 | 3.75 | pass | 0.6082 | 0.3604 | 435.1 | 1.3121 | - | 74 |
| ff | 1.80 | 6.00 | pass | 0.6083 | 0.361 | 439.4 | 1.3124 | - | 118 |
| ff | 1.98 | 1.50 | FAIL | - | 0.3058 | 357.6 | - | cycle 4: read r15 A4=1: got [0, 1, 0, 1, 0, 1, 0, 1] expected [1, 0, 1, 0, 1, 0, 1, 0] (t_valid nan) | 62 |
| ff | 1.98 | 1.54 | pass | 0.6073 | 0.3075 | 393.3 | 1.2149 | - | 65 |
| ff | 1.98 | 1.57 | pass | 0.5921 | 0.3105 | 406.2 | 1.1997 | - | 58 |
| ff | 1.98 | 1.59 | pass | 0.5848 | 0.3116 | 420.6 | 1.1945 | - | 80 |
| ff | 1.98 | 1.64 | pass | 0.5621 | 0.3091 | 426.2 | 1.174 | - | 56 |
| ff | 1.98 | 1.74 | pass | 0.5379 | 0.3111 | 443.3 | 1.1484 | - | 83 |
| ff | 1.98 | 1.78 | pass | 0.5328 | 0.3106 | 457.0 | 1.1429 | - | 72 |
| ff | 1.98 | 1.94 | pass | 0.5131 | 0.3194 | 463.0 | 1.1273 | - | 72 |
| ff | 1.98 | 2.06 | pass | 0.5165 | 0.3128 | 467.3 | 1.122 | - | 60 |
| ff | 1.98 | 2.62 | pass | 0.516 | 0.3202 | 469.4 | 1.1223 | - | 73 |
| ff | 1.98 | 3.75 | pass | 0.516 | 0.3208 | 470.6 | 1.1225 | - | 102 |
| ff | 1.98 | 6.00 | pass | 0.516 | 0.3211 | 475.7 | 1.1226 | - | 102 |

104 simulated periods, 134 ngspice-min in all (the last column). Wall time of the run that wrote this: 24.4 min with 2 ngspice processes on the shared 8-core machine (a deck already simulated on the same netlist is re-measured, not re-run).
