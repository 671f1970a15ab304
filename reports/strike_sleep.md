# Strike in sleep: QCCM12T at the 1.0 V retention supply

Written by `python -m plaquad.benches.bench_strike_sleep`. Bench: plaquad/benches/strike.py (bulk130 shape,
tau_r/tau_f = 5/100 ps), WL low, supply and bitlines at 1.0 V; process and temperature of tt (27 C), ss (125 C),
ff (-40 C). R recovered, F flipped, S stuck. Expected = the fixed table of the awake cell.
The row is signed off on the extracted cell (Magic R+C), the schematic is supporting.

Wall time (2 ngspice processes): extracted matrix 19 s, Qcrit 125 s; schematic matrix 20 s, Qcrit 70 s

## Recovery matrix at 50 fC (extracted / schematic)

| pattern | value | tt | ss | ff | expected (awake table) |
|---|---|---|---|---|---|
| I1 | 1 | R/R | R/R | R/R | recover |
| I1 | 0 | F/F | F/F | F/F | any |
| I2 | 1 | R/R | R/R | R/R | recover |
| I2 | 0 | R/R | R/R | R/R | recover |
| I3 | 1 | R/R | R/R | R/R | recover |
| I3 | 0 | R/R | R/R | R/R | recover |
| I4 | 1 | F/F | F/F | F/F | any |
| I4 | 0 | R/R | R/R | R/R | recover |
| I1+I2 | 1 | S/S | S/S | S/S | upset |
| I1+I2 | 0 | F/F | F/F | F/F | upset |
| I1+I3 | 1 | F/F | F/F | F/F | upset |
| I1+I3 | 0 | F/F | F/F | F/F | any |
| I1+I4 | 1 | F/F | F/F | F/F | upset |
| I1+I4 | 0 | F/F | F/F | F/F | upset |
| I2+I3 | 1 | R/R | R/R | R/R | recover |
| I2+I3 | 0 | R/R | R/R | R/R | recover |
| I2+I4 | 1 | F/F | F/F | F/F | any |
| I2+I4 | 0 | F/F | F/F | F/F | upset |
| I3+I4 | 1 | F/F | F/F | F/F | upset |
| I3+I4 | 0 | S/S | S/S | S/S | upset |

extracted: strike_tolerant_fail_sleep = tt 0, ss 0, ff 0; differences from the awake table (pairs included): 0

schematic: strike_tolerant_fail_sleep = tt 0, ss 0, ff 0; differences from the awake table (pairs included): 0

## Critical charge at 1.0 V (single node, fC; ladder search to 1 %)

| view | cell | node | value | tt | ss | ff |
|---|---|---|---|---|---|---|
| extracted | qccm12t | I1 | 1 | 354.0 | 307.3 | 356.0 |
| extracted | qccm12t | I1 | 0 | 13.2 | 11.7 | 15.5 |
| extracted | qccm12t | I2 | 1 | > 1000 | > 1000 | > 1000 |
| extracted | qccm12t | I2 | 0 | > 1000 | 669.4 | > 1000 |
| extracted | qccm12t | I3 | 1 | > 1000 | > 1000 | > 1000 |
| extracted | qccm12t | I3 | 0 | > 1000 | > 1000 | > 1000 |
| extracted | qccm12t | I4 | 1 | 12.3 | 10.9 | 14.5 |
| extracted | qccm12t | I4 | 0 | 569.2 | 596.8 | 550.3 |
| schematic | qccm12t | I1 | 1 | > 1000 | > 1000 | > 1000 |
| schematic | qccm12t | I1 | 0 | 9.8 | 8.6 | 11.9 |
| schematic | qccm12t | I2 | 1 | > 1000 | > 1000 | > 1000 |
| schematic | qccm12t | I2 | 0 | > 1000 | > 1000 | > 1000 |
| schematic | qccm12t | I3 | 1 | > 1000 | > 1000 | > 1000 |
| schematic | qccm12t | I3 | 0 | > 1000 | > 1000 | > 1000 |
| schematic | qccm12t | I4 | 1 | 9.8 | 8.6 | 11.9 |
| schematic | qccm12t | I4 | 0 | > 1000 | > 1000 | > 1000 |
| schematic | sram6t | Q | 1 | 4.8 | 4.9 | 4.8 |
| schematic | sram6t | Q | 0 | 12.5 | 10.5 | 15.6 |
| schematic | sram6t | QB | 1 | 12.5 | 10.5 | 15.6 |
| schematic | sram6t | QB | 0 | 4.8 | 4.9 | 4.8 |

## Weak node per corner at 1.0 V

| view | cell | tt | ss | ff |
|---|---|---|---|---|
| extracted | qccm12t | 12.3 (I4=1) | 10.9 (I4=1) | 14.5 (I4=1) |
| schematic | qccm12t | 9.8 (I1=0) | 8.6 (I1=0) | 11.9 (I1=0) |
| schematic | sram6t | 4.8 (Q=1) | 4.9 (Q=1) | 4.8 (Q=1) |
