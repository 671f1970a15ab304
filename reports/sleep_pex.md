# Sleep, retention and wake on the whole macro (periphery gated by pgate, R+C-extracted layout)

Written by `python -m plaquad.benches.bench_sleep` (plaquad/benches/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 3.67 | 3.79 | 1.042 | 8.50 | -0.40 | 1.000 | 0.238 | 0 | 396 |
| ff85 | 247.75 | 596.96 | 8.810 | 853.52 | -12.23 | 0.998 | 0.180 | 0 | 347 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 1.412 | 344.1 | 0.451 | 3.242 |
| ss | nan | nan | 0.656 | nan |
| ff | 0.96 | 264.6 | 0.326 | 2.291 |
| ff85 | 1.057 | 265.0 | 0.395 | 2.406 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt pex | 32 | 0 | 0 | 14.827 | 19.898 | 1.826 | 5.168 | 5.35 | 0.211 | 2418 |
| ss pex | 32 | 31 | 0 | 16.228 | nan | 2.371 | 7.953 | 3.89 | 0.193 | 1776 |
| ff pex | 32 | 0 | 0 | 14.017 | 19.401 | 2.188 | 3.56 | 7.56 | 0.241 | 3627 |
| ff85 pex | 32 | 0 | 0 | 14.145 | 19.497 | 2.063 | 3.998 | 7.96 | 0.228 | 2716 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 23.4 pA / 2759 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4242 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5481 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7281 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13521 ohm*um | 0.000287 pA / 16670 ohm*um |

Rows: macro_sleep_tt27 tt27 = 8.498, macro_sleep_ff85 ff85 = 853.52, macro_retention_fails tt = 0, wake_write_time tt = 19.898, macro_retention_fails ss = 31, wake_write_time ss = nan, macro_retention_fails ff = 0, wake_write_time ff = 19.401, macro_retention_fails ff85 = 0

