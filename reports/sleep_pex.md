# Sleep, retention and wake on the whole macro (periphery gated by pgate, R+C-extracted layout)

Written by `python -m plaquad.benches.bench_sleep` (plaquad/benches/bench_sleep.py docstring: method).

| corner | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift last-mid third (nA) | VDDA (V) | VDDP (V) | cells wrong | sim (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | 2.86 | 4.04 | 1.042 | 7.94 | 0.39 | 1.000 | 0.238 | 0 | 413 |
| ff85 | 26.40 | 743.63 | 8.807 | 778.84 | -12.20 | 0.997 | 0.180 | 0 | 269 |

Accesses after the wake (every read and the write of the retention run; the ungated macro's figures are in reports/macro.md):

| corner | worst WL->SA valid (ns) | smallest BL differential at SE (mV) | write WL->4 nodes (ns) | CLK->DOUT (ns) |
|---|---|---|---|---|
| tt | 1.412 | 343.9 | 0.448 | 3.242 |
| ss | 2.198 | 320.8 | 0.633 | 4.847 |
| ff | 0.974 | 263.9 | 0.324 | 2.291 |
| ff85 | 1.057 | 264.7 | 0.392 | 2.406 |

| corner | words read | wrong | cells lost in sleep | wake read (ns) | wake write (ns) | VDDP 95 % (ns) | SLPX fall (ns) | inrush peak (mA) | WL max asleep/waking (V) | sim (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt pex | 32 | 0 | 0 | 14.826 | 19.895 | 1.825 | 5.159 | 5.52 | 0.191 | 3918 |
| ss pex | 32 | 0 | 0 | 16.206 | 22.711 | 2.373 | 7.954 | 3.91 | 0.185 | 3637 |
| ff pex | 32 | 0 | 0 | 14.017 | 19.398 | 2.249 | 3.559 | 7.74 | 0.284 | 4637 |
| ff85 pex | 32 | 0 | 0 | 14.145 | 19.494 | 2.058 | 3.986 | 8.08 | 0.196 | 3991 |

Header sizing data (pfet_01v8, W = 5 um, kit models; `pfet_table`): Ioff per um at Vgs = 0, |Vds| = VDD / R*W at |Vgs| = VDD, |Vds| = 50 mV

| L (um) | ss | tt | ff | ff85 |
|---|---|---|---|---|
| 0.15 | 1.48e+03 pA / 4306 ohm*um | 84.4 pA / 3404 ohm*um | 23.4 pA / 2759 ohm*um | 3.22e+04 pA / 2898 ohm*um |
| 0.25 | 1.28 pA / 6797 ohm*um | 0.000454 pA / 5386 ohm*um | 0 pA / 4242 ohm*um | 0.374 pA / 4582 ohm*um |
| 0.35 | 0.136 pA / 9359 ohm*um | 2.22e-05 pA / 7242 ohm*um | 0 pA / 5481 ohm*um | 0.019 pA / 6219 ohm*um |
| 0.5 | 0.0257 pA / 13089 ohm*um | 2.78e-06 pA / 9902 ohm*um | 0 pA / 7281 ohm*um | 0.00229 pA / 8568 ohm*um |
| 1.0 | 0.0041 pA / 26618 ohm*um | 1.39e-06 pA / 18924 ohm*um | 0 pA / 13521 ohm*um | 0.000287 pA / 16670 ohm*um |

Rows: macro_sleep_tt27 tt27 = 7.94, macro_sleep_ff85 ff85 = 778.84, macro_retention_fails tt = 0, wake_write_time tt = 19.895, macro_retention_fails ss = 0, wake_write_time ss = 22.711, macro_retention_fails ff = 0, wake_write_time ff = 19.398, macro_retention_fails ff85 = 0

