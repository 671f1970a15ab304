# Sleep, retention and wake on the whole macro (ungated top)

Written by `python -m plaquad.bench_sleep` (plaquad/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 56.75 | 4.28 | 1.580 | 62.61 | -3.32 | 1.000 | nan | 0 | 52 |
| ff85 | 10989.44 | 613.97 | 7.726 | 11611.13 | -3.68 | 0.998 | nan | 0 | 44 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 0.808 | 472.7 | 0.425 | 1.637 |
| ss | 1.358 | 421.3 | 0.652 | 2.554 |
| ff | 0.516 | 476.6 | 0.321 | 1.112 |
| ff85 | 0.617 | 453.5 | 0.374 | 1.224 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt ungated | 32 | 0 | 0 | 13.441 | 19.059 | nan | nan | 2.66 | 0.113 | 1080 |
| ss ungated | 32 | 0 | 0 | 14.262 | 19.555 | nan | nan | 1.72 | 0.104 | 973 |
| ff ungated | 32 | 0 | 0 | 12.987 | 18.787 | nan | nan | 3.62 | 0.118 | 752 |
| ff85 ungated | 32 | 0 | 0 | 13.11 | 18.868 | nan | nan | 3.67 | 0.116 | 609 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 23.4 pA / 2759 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4242 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5481 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7281 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13521 ohm*um | 0.000287 pA / 16670 ohm*um |

Rows: macro_sleep_tt27 tt27 = 62.612, macro_sleep_ff85 ff85 = 11611.134, macro_retention_fails tt = 0, wake_write_time tt = 19.059, macro_retention_fails ss = 0, wake_write_time ss = 19.555, macro_retention_fails ff = 0, wake_write_time ff = 18.787, macro_retention_fails ff85 = 0

