# blocks/header: sleep current, VRET sign, wake, IR drop (L = 0.25 redraw)

Written by `python -m plaquad.benches.bench_header` (plaquad/benches/bench_header.py docstring: benches) in 0 min. 'now': blocks/header/xschem/header.sch of this tree; '69047a2': the same schematic as of git revision 69047a2 (the L = 0.15 drawing), netlisted from a copy in build/ and put through the same benches in the same run. Currents are DC operating points unless said otherwise; a VRET current > 0 means the rail sources.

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

## Whole macro asleep, periphery not gated (bench_sleep tb_sleep_current)

The committed top with the ungated 1.8 V periphery (the rows macro_sleep_* stay open until the periphery gate is integrated), this header or the earlier one in a copy of the netlist; the run starts in the settled sleep state, average of the last third of 300 ns. 'header share' = the header alone's VDD current above. 'drift' = total of the last third minus the middle third: a run whose start transient has not died out (|drift| comparable to the VRET current) does not give the DC VRET current (then see the sleep-entry table below).

| corner | header | VDD (nA) | VRET (nA) | input pins (nA) | total (nA) | drift (nA) | VDDA (V) | header share (nA) | cells wrong |
|---|---|---|---|---|---|---|---|---|---|
| tt27 | now | 56.37 | +4.6 (sources) | 1.58 | 62.55 | -1.83 | 1.0000 | 0.00822 | 0 |
| tt27 | 69047a2 | 57.17 | +4.28 (sources) | 1.58 | 63.03 | -3.32 | 1.0000 | 0.817 | 0 |
| ff85 | now | 1.077e+04 | +754 (sources) | 7.73 | 1.154e+04 | -3.68 | 0.9969 | 0.0441 | 0 |
| ff85 | 69047a2 | 1.099e+04 | +614 (sources) | 7.73 | 1.161e+04 | -3.68 | 0.9981 | 214 | 0 |
| ffm40 | now | 18.06 | -11.1 (sinks) | 1.64 | 30.84 | -43.9 | 1.0004 | 0.0093 | 0 |
| ffm40 | 69047a2 | 18.09 | +1.43 (sources) | 1.64 | 21.16 | -5.67 | 1.0000 | 0.116 | 0 |

## VRET after a sleep entry (tb_sleep_entry, header + 16 x 16 array, ff 1.98 V -40 C)

The array (checkerboard) at VDD, SLEEP rises and stays high, bitlines held precharged, WLs low. VRET current averaged (over time) over +-10 % around each time after the SLEEP rise:

| time after SLEEP rise | now VRET (nA) / VDDA (V) | 69047a2 VRET (nA) / VDDA (V) |
|---|---|---|
| 0.05 us | -1.6e+03 (sinks) / 1.0404 | -1.21e+03 (sinks) / 1.0162 |
| 0.1 us | -493 (sinks) / 1.0162 | -166 (sinks) / 1.0025 |
| 0.2 us | -94.6 (sinks) / 1.0035 | -3.58 (sinks) / 1.0001 |
| 0.5 us | +0.146 (sources) / 1.0000 | +1.6 (sources) / 1.0000 |
| 1 us | +1.61 (sources) / 0.9999 | +1.6 (sources) / 1.0000 |
| charge into VRET, SLEEP rise to 1 us | -1.85 pC | -1.83 pC |
| largest sink current | 0.92 mA | 0.72 mA |
| VRET sinks > 1 nA (20 ns mean) until | 453 ns | 218 ns |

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

R: |Vds| = 20 mV, gate 0, source VRET + 20 mV, body at VDD (the sleep state). Reverse leak: the active state (gate, body, VDDA at VDD; VRET 1.0 V), current into VRET. Entry: the header alone with 3 pF on VDDA, SLEEP rise to VDDA within 50 mV of VRET (VDDA at 300 ns if never).

| MRET | tt27 R (kohm) / rev. leak (nA) / entry (ns) | ff85 R (kohm) / rev. leak (nA) / entry (ns) | ffm40 R (kohm) / rev. leak (nA) / entry (ns) |
|---|---|---|---|
| L 0.15 W 4.0 | 5.9 / 0.0548 / 28 | 2.9 / 23.9 / 20 | 12.7 / 0.00321 / 41 |
| L 0.18 W 6.0 | 8.7 / 0.000499 / 32 | 3.7 / 0.513 / 20 | 31.3 / 1.64e-06 / 65 |
| L 0.25 W 6.0 | 31.3 / 3.84e-06 / 80 | 10.0 / 0.00266 / 39 | 352.2 / 0 / > 400 (1.077 V at 300 ns) |
| L 0.25 W 12.0 | 20.9 / 2.73e-06 / 51 | 6.3 / 0.00241 / 23 | 235.0 / 1.39e-08 / > 400 (1.063 V at 300 ns) |

