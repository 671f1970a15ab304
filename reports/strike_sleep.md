# Strike in sleep: QCCM12T at the 1.0 V retention supply

Written by `python -m plaquad.bench_strike_sleep`. Bench: plaquad/strike.py (bulk130 shape,
tau_r/tau_f = 5/100 ps), WL low, supply and bitlines at 1.0 V; process and temperature of tt (27 C), ss (125 C),
ff (-40 C). R recovered, F flipped, S stuck. Expected = the fixed table of the awake cell.

Wall time: matrix 21 s, Qcrit 116 s (2 ngspice processes).

## Recovery matrix at 50 fC

| pattern | value | tt | ss | ff | expected (awake table) |
|---|---|---|---|---|---|
| I1 | 1 | R | R | R | recover |
| I1 | 0 | F | F | F | any |
| I2 | 1 | R | R | R | recover |
| I2 | 0 | R | R | R | recover |
| I3 | 1 | R | R | R | recover |
| I3 | 0 | R | R | R | recover |
| I4 | 1 | F | F | F | any |
| I4 | 0 | R | R | R | recover |
| I1+I2 | 1 | S | S | S | upset |
| I1+I2 | 0 | F | F | F | upset |
| I1+I3 | 1 | F | F | F | upset |
| I1+I3 | 0 | F | F | F | any |
| I1+I4 | 1 | F | F | F | upset |
| I1+I4 | 0 | F | F | F | upset |
| I2+I3 | 1 | R | R | R | recover |
| I2+I3 | 0 | R | R | R | recover |
| I2+I4 | 1 | F | F | F | any |
| I2+I4 | 0 | F | F | F | upset |
| I3+I4 | 1 | F | F | F | upset |
| I3+I4 | 0 | S | S | S | upset |

strike_tolerant_fail_sleep (tolerant single nodes not recovering): tt 0, ss 0, ff 0

Differences from the awake table (pairs included, for information): 0

## Critical charge at 1.0 V (single node, fC; ladder search to 1 %)

| cell | node | value | tt | ss | ff |
|---|---|---|---|---|---|
| qccm12t | I1 | 1 | > 1000 | > 1000 | > 1000 |
| qccm12t | I1 | 0 | 9.8 | 8.6 | 11.9 |
| qccm12t | I2 | 1 | > 1000 | > 1000 | > 1000 |
| qccm12t | I2 | 0 | > 1000 | > 1000 | > 1000 |
| qccm12t | I3 | 1 | > 1000 | > 1000 | > 1000 |
| qccm12t | I3 | 0 | > 1000 | > 1000 | > 1000 |
| qccm12t | I4 | 1 | 9.8 | 8.6 | 11.9 |
| qccm12t | I4 | 0 | > 1000 | > 1000 | > 1000 |
| sram6t | Q | 1 | 4.8 | 4.9 | 4.8 |
| sram6t | Q | 0 | 12.5 | 10.5 | 15.6 |
| sram6t | QB | 1 | 12.5 | 10.5 | 15.6 |
| sram6t | QB | 0 | 4.8 | 4.9 | 4.8 |

## Weak node per corner at 1.0 V

| cell | tt | ss | ff |
|---|---|---|---|
| qccm12t | 9.8 (I1=0) | 8.6 (I1=0) | 11.9 (I1=0) |
| sram6t | 4.8 (Q=1) | 4.9 (Q=1) | 4.8 (Q=1) |
