# blocks/header: sleep current, VRET sign, wake, IR drop (L = 0.25 redraw)

Written by `python -m plaquad.benches.bench_header` (plaquad/benches/bench_header.py docstring: benches) in 2 min. 'now': blocks/header/xschem/header.sch of this tree; '69047a2': the same schematic as of git revision 69047a2 (the L = 0.15 drawing), netlisted from a copy in build/ and put through the same benches in the same run. Currents are DC operating points unless said otherwise; a VRET current > 0 means the rail sources.

## The header alone, asleep (tb_header_sleep)

VDD at the periphery's supply (1.8 V tt 27 C, 1.98 V ff), SLEEP = VDD, VRET = 1.0 V. 'open': only the header on VDDA (VRET takes back whatever the header pushes into VDDA); 'held': VDDA held at 1.0 V by a bench source (the current the header pushes into it).

| corner | header | VDD (nA) | VRET, VDDA open (nA) | into held VDDA (nA) |
|---|---|---|---|---|
| tt27 | now | 0.00822 | -0.00243 (sinks) | 0.00162 |
| tt27 | 69047a2 | 0.817 | -0.331 (sinks) | 0.331 |
| ff85 | now | 0.0441 | -0.0204 (sinks) | 0.0175 |
| ff85 | 69047a2 | 214 | -140 (sinks) | 140 |
| ffm40 | now | 0.0093 | -0.00294 (sinks) | 0.00196 |
| ffm40 | 69047a2 | 0.116 | -0.0213 (sinks) | 0.0203 |
| ssm40 | now | 0.0101 | -0.00294 (sinks) | 0.00196 |
| ssm40 | 69047a2 | 0.0154 | -0.00295 (sinks) | 0.00197 |

## Whole macro asleep, periphery gated (bench_sleep tb_sleep_current)

The committed top (periphery on VDDP, gated off by blocks/pgate in sleep), this header or the earlier one in a copy of the netlist; the run starts in the settled sleep state, average of the last third of 300 ns. 'header share' = the header alone's VDD current above. 'drift' = total of the last third minus the middle third: a run whose start transient has not died out (|drift| comparable to the VRET current) does not give the DC VRET current (then see the sleep-entry table below).

| corner | header | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift (nA) | VDDA (V) | header share (nA) | cells wrong |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | now | 3.838 | +4.44 (sources) | 0.0368 | 8.318 | 0.822 | 1.0000 | 0.00822 | 0 |
| tt27 | 69047a2 | 4.645 | +4.12 (sources) | 0.0368 | 8.805 | -0.68 | 1.0000 | 0.817 | 0 |
| ff85 | now | 19.25 | +754 (sources) | 6.41 | 779.2 | -13.1 | 0.9969 | 0.0441 | 0 |
| ff85 | 69047a2 | 233.9 | +613 (sources) | 6.4 | 853.8 | -13 | 0.9981 | 214 | 0 |
| ffm40 | now | 0.8547 | -11.4 (sinks) | 0.025 | 12.24 | -42 | 1.0004 | 0.0093 | 0 |
| ffm40 | 69047a2 | 0.8797 | +1.41 (sources) | 0.0252 | 2.32 | -3.08 | 1.0000 | 0.116 | 0 |

## VRET after a sleep entry (tb_sleep_entry, header + 16 x 16 array, ff 1.98 V -40 C)

The array (checkerboard) at VDD, SLEEP rises and stays high, bitlines held precharged, WLs low. VRET current averaged (over time) over +-10 % around each time after the SLEEP rise; 'VDDA within 50 mV of VRET' is the entry time with the real array as the load:

| time after SLEEP rise | now VRET (nA) / VDDA (V) | 69047a2 VRET (nA) / VDDA (V) |
|---|---|---|
| 0.05 us | -1.6e+03 (sinks) / 1.0404 | -1.21e+03 (sinks) / 1.0162 |
| 0.1 us | -493 (sinks) / 1.0162 | -166 (sinks) / 1.0025 |
| 0.2 us | -94.6 (sinks) / 1.0035 | -3.58 (sinks) / 1.0001 |
| 0.5 us | +0.146 (sources) / 1.0000 | +1.6 (sources) / 1.0000 |
| 1 us | +1.61 (sources) / 0.9999 | +1.6 (sources) / 1.0000 |
| VDDA within 50 mV of VRET | 40 ns | 25 ns |
| charge into VRET, SLEEP rise to 1 us | -1.85 pC | -1.83 pC |
| largest sink current | 0.92 mA | 0.72 mA |
| VRET sinks > 1 nA (20 ns mean) until | 453 ns | 218 ns |

## VRET after a sleep entry (tb_sleep_entry, header + 16 x 16 array, ss 1.98 V -40 C)

The array (checkerboard) at VDD, SLEEP rises and stays high, bitlines held precharged, WLs low. VRET current averaged (over time) over +-10 % around each time after the SLEEP rise; 'VDDA within 50 mV of VRET' is the entry time with the real array as the load:

| time after SLEEP rise | now VRET (nA) / VDDA (V) | 69047a2 VRET (nA) / VDDA (V) |
|---|---|---|
| 0.05 us | -2e+03 (sinks) / 1.1178 | -2.18e+03 (sinks) / 1.0843 |
| 0.1 us | -842 (sinks) / 1.0848 | -830 (sinks) / 1.0498 |
| 0.2 us | -377 (sinks) / 1.0560 | -300 (sinks) / 1.0235 |
| 0.5 us | -115 (sinks) / 1.0232 | -40.9 (sinks) / 1.0038 |
| 1 us | -29.3 (sinks) / 1.0067 | -1.22 (sinks) / 1.0001 |
| VDDA within 50 mV of VRET | 232 ns | 99 ns |
| charge into VRET, SLEEP rise to 1 us | -1.89 pC | -1.88 pC |
| largest sink current | 0.75 mA | 0.60 mA |
| VRET sinks > 1 nA (20 ns mean) until | 1090 ns | 1007 ns |

## Sleep entry time over PVT (entry_pvt: header alone, 3 pF on VDDA, no array leakage)

SLEEP rise (50 %) to VDDA within 50 mV of VRET (1.0 V), header schematic of this tree. This is the entry time the macro datasheet specifies per corner (the lumped 3 pF is ~1.6x the VDDA charge the real array takes: the tb_sleep_entry rows above give the real-array figure). Limits: 100 ns at the corners the macro's benches run (tt27, ff85, ffm40, ss125: tt27 32 ns, ff85 20 ns, ffm40 65 ns, ss125 19 ns); 1000 ns over the whole grid (hand analysis: plaquad/benches/bench_header.py ENTRY_MAX_PVT, blocks/header/README.md 'Sleep entry time'). Slowest: ss -40 C 1.98 V, 366 ns; check: PASS.

| corner | temp (C) | VDD 1.62 V (ns) | VDD 1.8 V (ns) | VDD 1.98 V (ns) |
|---|---|---|---|---|
| tt | -40 | 74 | 107 | 151 |
| tt | 27 | 26 | 32 | 38 |
| tt | 85 | 19 | 22 | 25 |
| tt | 125 | 17 | 19 | 21 |
| ss | -40 | 148 | 236 | 366 |
| ss | 27 | 35 | 45 | 57 |
| ss | 85 | 23 | 27 | 32 |
| ss | 125 | 19 | 22 | 26 |
| ff | -40 | 40 | 51 | 65 |
| ff | 27 | 20 | 23 | 26 |
| ff | 85 | 16 | 18 | 20 |
| ff | 125 | 14 | 16 | 18 |

## Array leakage awake and asleep (tb_array_leak: header + 16 x 16 array, DC)

What a sleep entry that has not finished costs: at most (awake - asleep) x the entry time (the array at a VDDA between VDD and VRET). Current from VDD and VRET together:

| corner | awake, VDDA = VDD (nA) | asleep, VDDA = VRET (nA) | difference (nA) | VDDA asleep (V) |
|---|---|---|---|---|
| ff -40 C 1.98 V | 4.462 | 1.632 | 2.83 | 0.9999 |
| ss -40 C 1.98 V | 6.576 | 1.551 | 5.03 | 0.9996 |
| tt -40 C 1.8 V | 3.383 | 1.553 | 1.83 | 0.9999 |
| tt 27 C 1.8 V | 10.27 | 4.619 | 5.66 | 1.0000 |
| tt 125 C 1.8 V | 1459 | 843 | 616 | 0.9970 |
| ss 27 C 1.62 V | 3.207 | 1.788 | 1.42 | 1.0000 |
| ss 125 C 1.62 V | 238.9 | 171.9 | 67 | 0.9993 |
| ff 27 C 1.98 V | 112.6 | 33.91 | 78.7 | 0.9997 |
| ff 85 C 1.98 V | 1896 | 754.1 | 1.14e+03 | 0.9969 |
| ff 125 C 1.98 V | 7959 | 3581 | 4.38e+03 | 0.9887 |

## Wake and IR drop (bench_periphery tb_wake, header + full 16 x 16 array)

SLEEP high 5-125 ns, then a read of row 0 and a write of 8 columns of row 0; wake = SLEEP fall 50 % to VDDA within 5 % of VDD; IR drop = VDD - lowest VDDA in the access (design target <= 2 % of VDD). 'now, extracted': the header's R+C extraction (make pex BLOCK=header) in place of its schematic.

| corner | header | VDDA asleep (V) | entry to 1.05 V (ns) | wake (ns) | IR read (mV) / peak (uA) | IR write (mV) / peak (uA) | IR write / VDD | data held | write after wake |
|---|---|---|---|---|---|---|---|---|---|
| tt | now | 1.000 | 20.2 | 1.15 | 2.5 / 18 | 24.0 / 160 | 1.34 % | yes | yes |
| ss | now | 0.999 | 12.8 | 1.40 | 2.3 / 13 | 24.6 / 130 | 1.52 % | yes | yes |
| ff | now | 1.014 | 40.1 | 0.90 | 2.9 / 25 | 26.2 / 217 | 1.32 % | yes | yes |
| tt | 69047a2 | 1.000 | 17.6 | 1.07 | 2.6 / 16 | 25.1 / 149 | 1.39 % | yes | yes |
| ss | 69047a2 | 0.999 | 13.4 | 1.21 | 2.3 / 12 | 25.4 / 124 | 1.57 % | yes | yes |
| ff | 69047a2 | 1.002 | 24.9 | 0.93 | 3.0 / 22 | 27.3 / 194 | 1.38 % | yes | yes |
| tt | now, extracted | 1.000 | 21.6 | 1.32 | 2.5 / 17 | 24.4 / 152 | 1.36 % | yes | yes |
| ss | now, extracted | 0.999 | 14.2 | 1.60 | 2.3 / 13 | 24.8 / 124 | 1.53 % | yes | yes |
| ff | now, extracted | 1.014 | 41.1 | 1.07 | 2.9 / 24 | 26.5 / 203 | 1.34 % | yes | yes |

## Retention pfet length (mret_study)

R: |Vds| = 20 mV, gate 0, source VRET + 20 mV, body at VDD (the sleep state). Reverse leak: the active state (gate, body, VDDA at VDD; VRET 1.0 V), current into VRET. Entry: the header alone with 3 pF on VDDA, SLEEP rise to VDDA within 50 mV of VRET (runs of 3 us; VDDA at 300 ns if never).

| MRET | tt27 R (kohm) / rev. leak (nA) / entry (ns) | ff85 R (kohm) / rev. leak (nA) / entry (ns) | ffm40 R (kohm) / rev. leak (nA) / entry (ns) | ssm40 R (kohm) / rev. leak (nA) / entry (ns) |
|---|---|---|---|---|
| L 0.15 W 4.0 | 5.9 / 0.0548 / 28 | 2.9 / 23.9 / 20 | 12.7 / 0.00321 / 41 | 81.0 / 2.19e-06 / 157 |
| L 0.18 W 6.0 | 8.7 / 0.000498 / 32 | 3.7 / 0.513 / 20 | 31.3 / 1.64e-06 / 65 | 206.3 / 0 / 366 |
| L 0.18 W 12.0 | 5.1 / 0.000385 / 17 | 2.0 / 0.357 / 11 | 19.1 / 1.12e-06 / 37 | 126.4 / 1.39e-08 / 224 |
| L 0.25 W 6.0 | 31.3 / 3.84e-06 / 80 | 10.0 / 0.00266 / 39 | 352.2 / 0 / 589 | 1252.2 / 0 / 2128 |
| L 0.25 W 12.0 | 20.9 / 2.73e-06 / 51 | 6.3 / 0.00241 / 23 | 235.0 / 1.39e-08 / 410 | 844.7 / 0 / 1479 |

