# QCCM12T static margins (40 fixed-seed local-mismatch MC runs per corner)

Written by `python -m plaquad.benches.bench_margin`. Definitions: plaquad/benches/bench_margin.py and
docs/hand_analysis.md 'Cell static margins' (limits). Read SNM: adverse DC noise in series with all
eight storage-driven gates, WL = BL = BLN = VDD. Write margin: bitline voltage at which
the cell flips in a DC bitline sweep with WL = VDD. Per seed the smaller of both stored
values. Figures in mV.

The rows are signed off on the extracted cell (Magic R+C; in DC only the R matters);
the schematic figures are supporting.

| view | figure | corner | mean | sigma | min | mean-3sigma | runs | wall (s) |
|---|---|---|---|---|---|---|---|---|
| extracted | read SNM | tt | 332.7 | 24.3 | 262.4 | 259.7 | 40 | 17.2 |
| extracted | read SNM | ss | 335.1 | 23.6 | 267.3 | 264.3 | 40 | 11.0 |
| extracted | read SNM | ff | 320.0 | 24.0 | 252.4 | 247.9 | 40 | 10.2 |
| extracted | write margin | tt | 646.4 | 41.5 | 553.8 | 522.0 | 40 | 9.0 |
| extracted | write margin | ss | 468.9 | 40.0 | 383.6 | 349.0 | 40 | 8.3 |
| extracted | write margin | ff | 814.7 | 41.0 | 723.6 | 691.8 | 40 | 10.3 |
| schematic | read SNM | tt | 337.1 | 20.8 | 267.4 | 274.7 | 40 | 51.9 |
| schematic | read SNM | ss | 334.3 | 20.1 | 267.3 | 274.0 | 40 | 32.3 |
| schematic | read SNM | ff | 330.2 | 22.1 | 257.4 | 264.0 | 40 | 48.8 |
| schematic | write margin | tt | 653.4 | 42.2 | 573.7 | 526.7 | 40 | 37.1 |
| schematic | write margin | ss | 477.2 | 41.1 | 398.8 | 354.0 | 40 | 28.7 |
| schematic | write margin | ff | 820.3 | 42.1 | 738.8 | 693.9 | 40 | 37.7 |

Definition check on the 6T peer (tt, nominal): noise-source SNM 367.5 mV, largest butterfly square 367.6 mV.

## Which single mis-sized device each margin sees (tt, nominal, no mismatch)

Each device of the cell in turn drawn 3x wider; smaller of both stored values / directions.

| device 3x wider | read SNM (mV) | write margin (mV) |
|---|---|---|
| none | 367.3 | 673.1 |
| P1 | 367.3 | 443.1 |
| N1 | 322.3 | 672.8 |
| P2 | 367.3 | 672.7 |
| N2 | 362.1 | 568.2 |
| P3 | 367.3 | 673.1 |
| N3 | 362.4 | 568.7 |
| P4 | 367.3 | 444.3 |
| N4 | 322.4 | 673.1 |
| N5 | 167.0 | 683.5 |
| N6 | 167.4 | 683.1 |
| N7 | 322.4 | 683.1 |
| N8 | 322.1 | 683.9 |
