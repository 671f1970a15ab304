# VRET from a supply that only sources (tb_vret_supply)

Written by `python -m plaquad.benches.bench_header --vret-supply` in 17 min (plaquad/benches/bench_header.py vret_supply). The sleep entry of tb_sleep_entry (header + the 16 x 16 array, checkerboard, from the active state; SLEEP rises at 5 ns, run to 1.2 us), first with VRET on an ideal 1.0 V source (the charge the rail takes back), then with VRET from the ideal source behind a near-ideal diode (it cannot sink: ~4 mV forward at nA, fA reverse; bench elements) and c_dec = largest charge / VRET_RISE_MAX (50 mV) on VRET: the decoupling the macro datasheet asks of a regulator that cannot sink. Rise = highest VRET after the SLEEP rise minus 1.0 V; held = the probed cells (row 0, columns 0 and 1) hold their data at the end.

| corner | charge into VRET, ideal source (pC) | decoupling (pF) | VRET rise (mV) | limit (mV) | VDDA at the end (V) | cells held | check |
|---|---|---|---|---|---|---|---|
| ff -40 C 1.98 V | -1.85 | 37.8 | 48.3 | 50 | 1.0482 | yes | PASS |
| ss -40 C 1.98 V | -1.89 | 37.8 | 49.5 | 50 | 1.0494 | yes | PASS |
