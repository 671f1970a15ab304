# Sleep, retention and wake on the whole macro (periphery gated by pgate)

Written by `python -m plaquad.bench_sleep` (plaquad/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 4.65 | 4.12 | 0.037 | 8.81 | -0.68 | 1.000 | 0.241 | 0 | 51 |
| ff85 | 233.95 | 613.45 | 6.403 | 853.80 | -13.02 | 0.998 | 0.116 | 0 | 55 |
| ff85 fault_header_on | 11282.97 | 613.97 | 7.719 | 11904.66 | -11.16 | 0.998 | 1.980 | 0 | 63 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 0.778 | 367.7 | 0.395 | 1.646 |
| ss | 1.294 | 313.8 | 0.606 | 2.551 |
| ff | 0.507 | 392.0 | 0.296 | 1.138 |
| ff85 | 0.598 | 330.6 | 0.341 | 1.254 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt good | 32 | 0 | 0 | 13.431 | 19.063 | 1.299 | 3.283 | 5.24 | 0.101 | 321 |
| ss good | 32 | 0 | 0 | 14.23 | 19.569 | 1.732 | 5.042 | 3.51 | 0.089 | 298 |
| ff good | 32 | 0 | 0 | 12.986 | 18.783 | 0.979 | 2.25 | 8.00 | 0.102 | 403 |
| ff85 good | 32 | 0 | 0 | 13.117 | 18.863 | 1.32 | 2.602 | 8.35 | 0.103 | 360 |
| tt fault_no_wlen_gate | 2 | 0 | 0 | 13.424 | 19.055 | 1.298 | 3.276 | 5.02 | 1.826 | 58 |
| tt kick | 2 | 0 | 0 | 13.43 | 19.064 | 1.293 | 3.277 | 5.27 | 0.103 | 52 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 23.4 pA / 2759 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4242 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5481 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7281 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13521 ohm*um | 0.000287 pA / 16670 ohm*um |

Cost of gating in the read (bench_macro tb_pattern, checkerboard corner words, schematic + bench wire load; `python -m plaquad.bench_sleep --swing`): smallest bitline differential at SE / worst WL -> SA valid over the four reads; the ungated macro is a study variant (pgate removed, periphery on VDD, decoder on WLEN), the no-WLEN-gate variant keeps the header.

| corner | gated (committed) | header only (no WLEN gate) | ungated (study) | cost: header IR | cost: WLENG stages | cost: total |
|---|---|---|---|---|---|---|
| tt | 367.4 mV / 0.798 ns | 446.6 mV / 0.811 ns | 475.4 mV / 0.802 ns | 28.7 mV | 79.2 mV | 108.0 mV |
| ff | 398.6 mV / 0.514 ns | 424.7 mV / 0.520 ns | 476.5 mV / 0.514 ns | 51.8 mV | 26.1 mV | 77.9 mV |

Rows: macro_sleep_tt27 tt27 = 8.805, macro_sleep_ff85 ff85 = 853.798, macro_retention_fails tt = 0, wake_write_time tt = 19.063, macro_retention_fails ss = 0, wake_write_time ss = 19.569, macro_retention_fails ff = 0, wake_write_time ff = 18.783, macro_retention_fails ff85 = 0

