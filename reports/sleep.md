# Sleep, retention and wake on the whole macro (periphery gated by pgate)

Written by `python -m plaquad.benches.bench_sleep` (plaquad/benches/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 3.84 | 4.44 | 0.037 | 8.32 | 0.82 | 1.000 | 0.241 | 0 | 172 |
| ff85 | 19.25 | 753.54 | 6.413 | 779.21 | -13.07 | 0.997 | 0.117 | 0 | 180 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 0.778 | 367.7 | 0.395 | 1.646 |
| ss | 1.297 | 315.0 | 0.605 | 2.555 |
| ff | 0.507 | 391.7 | 0.295 | 1.138 |
| ff85 | 0.598 | 330.6 | 0.345 | 1.254 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt good | 32 | 0 | 0 | 13.431 | 19.062 | 1.306 | 3.286 | 5.41 | 0.096 | 1196 |
| ss good | 32 | 0 | 0 | 14.23 | 21.567 | 1.738 | 5.047 | 3.69 | 0.089 | 1176 |
| ff good | 32 | 0 | 0 | 12.986 | 18.782 | 0.976 | 2.262 | 8.19 | 0.106 | 1348 |
| ff85 good | 32 | 0 | 0 | 13.117 | 18.867 | 1.321 | 2.624 | 8.71 | 0.103 | 1196 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 22.7 pA / 2760 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4219 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5484 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7291 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13522 ohm*um | 0.000287 pA / 16670 ohm*um |

Cost of gating in the read (bench_macro tb_pattern, checkerboard corner words, schematic + bench wire load; `python -m plaquad.benches.bench_sleep --swing`): smallest bitline differential at SE / worst WL -> SA valid over the four reads; the ungated macro is a study variant (pgate removed, periphery on VDD, decoder on WLEN), the header-only study variant keeps the header (decoder on WLEN).

| corner | gated (committed) | header only (no WLEN gate) | ungated (study) | cost: header IR | cost: WLENG stages | cost: total |
|---|---|---|---|---|---|---|

Rows: macro_sleep_tt27 tt27 = 8.318, macro_sleep_ff85 ff85 = 779.208, macro_retention_fails tt = 0, wake_write_time tt = 19.062, macro_retention_fails ss = 0, wake_write_time ss = 21.567, macro_retention_fails ff = 0, wake_write_time ff = 18.782, macro_retention_fails ff85 = 0

