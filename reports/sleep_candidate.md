# Sleep, retention and wake on the whole macro (gated top, development copy)

Written by `python -m plaquad.bench_sleep` (plaquad/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 4.66 | 4.12 | 0.046 | 8.83 | -0.70 | 1.000 | 0.241 | 0 | 0 |
| ff85 | 233.97 | 613.45 | 6.405 | 853.82 | -13.03 | 0.998 | 0.116 | 0 | 0 |
| ff85 fault_header_on | 11273.09 | 613.97 | 7.743 | 11894.80 | -9.27 | 0.998 | 1.980 | 0 | 0 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 0.753 | 163.7 | 0.448 | 1.693 |
| ss | 1.273 | 167.8 | 0.722 | 2.616 |
| ff | 0.491 | 174.8 | 0.349 | 1.182 |
| ff85 | 0.596 | 149.3 | 0.407 | 1.292 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt gated | 32 | 0 | 0 | 13.48 | 19.189 | 1.69 | 3.276 | 5.55 | 0.075 | 0 |
| ss gated | 32 | 0 | 0 | 14.302 | 19.776 | 2.324 | 5.03 | 3.83 | 0.071 | 0 |
| ff gated | 32 | 0 | 0 | 13.031 | 18.898 | 1.244 | 2.27 | 8.37 | 0.080 | 0 |
| ff85 gated | 32 | 0 | 0 | 13.165 | 18.981 | 1.38 | 2.602 | 8.79 | 0.083 | 0 |
| tt fault_no_wlen_gate | 2 | 0 | 0 | 13.472 | 19.204 | 1.289 | 3.273 | 5.21 | 1.815 | 0 |
| tt kick | 2 | 0 | 0 | 13.478 | 19.19 | 1.285 | 3.275 | 5.49 | 0.082 | 0 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 23.4 pA / 2759 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4242 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5481 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7281 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13521 ohm*um | 0.000287 pA / 16670 ohm*um |

Rows: macro_sleep_tt27 tt27 = 8.833, macro_sleep_ff85 ff85 = 853.822, macro_retention_fails tt = 0, wake_write_time tt = 19.189, macro_retention_fails ss = 0, wake_write_time ss = 19.776, macro_retention_fails ff = 0, wake_write_time ff = 18.898, macro_retention_fails ff85 = 0

