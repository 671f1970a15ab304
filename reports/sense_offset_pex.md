# Sense-amp offset on the extracted sense amp (sign-off of `sense_offset_3sigma`)

Written by `python -m plaquad.benches.bench_offset_pex` (the campaign's full form). Deck: `blocks/senseamp/xschem/tb_offset.spice` filled by `bench_column.offset_deck`, the same deck as the schematic bench; DUT = the Magic R+C extraction of `blocks/senseamp/mag/senseamp.mag` (`make pex BLOCK=senseamp`). Input common mode VDD - 0.1 V; per seed k = 1..N `setseed k` + `mc_source` (local mismatch, `*_mm` sections), a 10-step bisection of INP - INN over +-100 mV (0.2 mV), decision DOUT > DOUTB 2.1 ns after SE; KLU solver, only DOUT/DOUTB saved. Row value = |mean| + 3 sigma (a systematic offset counts). The schematic senseamp runs in the same decks with the same seeds (its gate row `senseamp/tb_offset` is written by bench_column and is shown as support).

| corner | extracted: abs(mean)+3 sigma mV | mean mV | sigma mV | max abs mV | seeds | limit mV | schematic, same deck: abs(mean)+3 sigma mV | mean | sigma | ngspice s extracted / schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | **11.2** | -1.24 | 3.31 | 7.9 | 40 | 30 | 13.4 | -0.28 | 4.38 | 109 / 23 |
| ss | **10.8** | -1.26 | 3.17 | 6.9 | 40 | 30 | 13.5 | -0.37 | 4.36 | 105 / 22 |
| ff | **11.0** | -0.85 | 3.37 | 7.9 | 40 | 30 | 13.6 | -0.26 | 4.45 | 106 / 21 |

## Planted fault: one input device drawn twice as wide (layout)

`plaquad/planted/senseamp_layout_faults.py` `sa_input_2w`: a copy of senseamp.mag in build/ with everything above the input pair stretched up 2.0 um and the diffusion under M1's four fingers (A) extended by 2.0 um; extracted: INP fingers [4.0, 4.0, 4.0, 4.0] um (good layout [2.0, 2.0, 2.0, 2.0]), INN fingers [2.0, 2.0, 2.0, 2.0] um. Same deck at tt:

| | abs(mean)+3 sigma mV | mean mV | sigma mV | seeds | limit | status | ngspice s |
|---|---|---|---|---|---|---|---|
| sa_input_2w (extracted) | 55.7 | -44.87 | 3.60 | 40 | 30 | FAIL (caught) | 104 |

The doubled M1 moves the mean to -44.9 mV (INP - INN at which the decision turns): a systematic offset that alone exceeds the limit, while sigma stays that of the good layout. The CI short form (tests/test_05_sense_offset_pex.py: 10 seeds at tt, extracted good and fault) shows the same pass / fail.

![offset histograms](sense_offset_pex_hist.png)

Wall time of this run: 255 s (7 decks, 2 at a time, one thread each, on the shared 8-core machine).
