# Sense-amp offset on the extracted sense amp (sign-off of `sense_offset_3sigma`)

Written by `python -m plaquad.benches.bench_offset_pex` (the campaign's full form). Deck: `blocks/senseamp/xschem/tb_offset.spice` filled by `bench_column.offset_deck`, the same deck as the schematic bench; DUT = the Magic R+C extraction of `blocks/senseamp/mag/senseamp.mag` (`make pex BLOCK=senseamp`). Input common mode VDD - 0.1 V; per seed k = 1..N `setseed k` + `mc_source` (local mismatch, `*_mm` sections), a 10-step bisection of INP - INN over +-100 mV (0.2 mV), decision DOUT > DOUTB 2.1 ns after SE; KLU solver, only DOUT/DOUTB saved. Row value = |mean| + 3 sigma (a systematic offset counts). The schematic senseamp runs in the same decks with the same seeds (its gate row `senseamp/tb_offset` is written by bench_column and is shown as support).

| corner | extracted: abs(mean)+3 sigma mV | mean mV | sigma mV | max abs mV | seeds | limit mV | schematic, same deck: abs(mean)+3 sigma mV | mean | sigma | ngspice s extracted / schematic |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | **11.2** | -1.24 | 3.31 | 7.9 | 40 | 30 | 13.4 | -0.28 | 4.38 | 159 / 34 |
| ss | **10.8** | -1.26 | 3.17 | 6.9 | 40 | 30 | 13.5 | -0.37 | 4.36 | 150 / 35 |
| ff | **11.0** | -0.85 | 3.37 | 7.9 | 40 | 30 | 13.6 | -0.26 | 4.45 | 179 / 47 |

![offset histograms](sense_offset_pex_hist.png)

Wall time of this run: 331 s (6 decks, 2 at a time, one thread each, on the shared 8-core machine).
