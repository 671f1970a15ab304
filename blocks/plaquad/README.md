# plaquad: the 16 x 16 QCCM12T SRAM macro (top schematic)

32 words x 8 bits, synchronous, one access per CLK rise, array power-gated with a retention rail,
periphery power-gated (blocks/pgate) in sleep.
Schematic: `xschem/plaquad.sch|.sym`, drawn in xschem with wires (blocks as symbols; the glue
`pq_*.sch` likewise). The .sch is the source: after changing a block's pins, edit this sheet and
`plaquad/defs/macro_defs.py` (the instance list the macro layout routes; a test holds it equal). This netlist is the one LVS will
compare the layout against.

<!-- datasheet:begin (written by `python -m plaquad.benches.datasheet` and `make spec`; do not edit) -->

## Datasheet

Generated from the committed results, views and reports by `python -m plaquad.benches.datasheet` (run by `make spec`); a test fails when this differs from what the generator writes. Synchronous 32 words x 8 bits, one access per CLK rise, VDD 1.8 V, array on a 1.0 V retention rail in sleep.

### Pinout

28 pins (symbol `xschem/plaquad.sym`, LEF `views/plaquad.lef`: CLASS BLOCK, 130.690 x 104.960 um = 0.01372 mm2; every pin on the bottom edge, y = 0). Direction as drawn in the symbol; the LEF agrees (checked when this is written).

| pin | direction | LEF use | layer | LEF pin centre x (um) | function |
|---|---|---|---|---|---|
| CLK | in | signal | met3 | 103.40 | clock; an access starts on its rising edge when the captured CE is 1 |
| CE | in | signal | met3 | 115.00 | chip enable, captured at the CLK rise |
| WE | in | signal | met3 | 104.20 | 1 = write, 0 = read, captured at the CLK rise |
| A0 | in | signal | met3 | 119.00 | row address bit 0, captured at the CLK rise |
| A1 | in | signal | met3 | 55.00 | row address bit 1, captured at the CLK rise |
| A2 | in | signal | met3 | 67.00 | row address bit 2, captured at the CLK rise |
| A3 | in | signal | met3 | 79.00 | row address bit 3 (MSB), captured at the CLK rise |
| A4 | in | signal | met3 | 91.00 | column-mux select: word = (row A3..A0, A4), captured at the CLK rise |
| DIN0 | in | signal | met3 | 127.00 | write data bit 0, captured at the CLK rise |
| DIN1 | in | signal | met3 | 10.20 | write data bit 1, captured at the CLK rise |
| DIN2 | in | signal | met3 | 22.20 | write data bit 2, captured at the CLK rise |
| DIN3 | in | signal | met3 | 11.00 | write data bit 3, captured at the CLK rise |
| DIN4 | in | signal | met3 | 23.00 | write data bit 4, captured at the CLK rise |
| DIN5 | in | signal | met3 | 11.80 | write data bit 5, captured at the CLK rise |
| DIN6 | in | signal | met3 | 23.80 | write data bit 6, captured at the CLK rise |
| DIN7 | in | signal | met3 | 116.60 | write data bit 7, captured at the CLK rise |
| SLEEP | in | signal | met3 | 1.80 | asynchronous: 1 = array on the retention rail VRET, periphery off (no access allowed) |
| DOUT0 | out | signal | met3 | 12.60 | read data bit 0, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT1 | out | signal | met3 | 24.60 | read data bit 1, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT2 | out | signal | met3 | 35.00 | read data bit 2, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT3 | out | signal | met3 | 47.00 | read data bit 3, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT4 | out | signal | met3 | 59.00 | read data bit 4, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT5 | out | signal | met3 | 71.00 | read data bit 5, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT6 | out | signal | met3 | 83.00 | read data bit 6, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| DOUT7 | out | signal | met3 | 95.00 | read data bit 7, held until the next read resolves; 0 in sleep and until the periphery is back after the release (pgate's clamps) |
| VDD | inout | power | met4 | 126.59 | 1.8 V supply: of the periphery through pgate's header (VDDP), of the array through blocks/header (VDDA) |
| VRET | inout | power | met4 | 120.59 | retention rail, 1.0 V, feeds the array while SLEEP = 1 |
| VSS | inout | ground | met4 | 123.59 | ground |

### Timing diagram (simulated)

![timing](../../reports/macro_timing.png)

One write then one read of the simulated macro (tt 1.8 V 27 C, 6 ns cycle, schematic macro + bench wire load, word (row 5, A4 1) = 0x55, inputs 1 ns before the CLK rise); drawn from the ngspice waveforms by `plaquad/benches/bench_timing.py`.

| cycle | event | from the CLK 50 % rise (ns) |
|---|---|---|
| 1 | write: PCHB rise (precharge off) | 0.333 |
| 1 | write: WLEN rise | 0.463 |
| 1 | write: WL5 rise | 0.632 |
| 1 | write: last storage node of the word at 90 % of its new rail | 1.060 |
| 1 | write: WL5 fall | 1.675 |
| 1 | write: PCHB fall (precharge back) | 1.744 |
| 2 | read: PCHB rise (precharge off) | 0.333 |
| 2 | read: WLEN rise | 0.463 |
| 2 | read: WL5 rise | 0.634 |
| 2 | read: BLN1 10 % below VDD | 0.704 |
| 2 | read: SE rise | 0.773 |
| 2 | read: WL5 fall | 1.348 |
| 2 | read: PCHB fall (precharge back) | 1.418 |
| 2 | read: last SA output valid | 1.435 |
| 2 | read: last DOUT pin at 50 % (CLK->DOUT) | 1.626 |

Measured on the same waveforms: write time: WL 50 % -> last storage node at 90 % of its new rail = 0.427 ns; read access: WL 50 % -> last SA output valid = 0.801 ns; CLK 50 % -> last DOUT pin at 50 % (15 fF) = 1.626 ns; bitline differential at SE 50 % = 511 mV.

### Figures per corner (the sign-off gate)

From `plaquad/flow/spec_check.py` on `reports/results.csv` (the same gate as the top README): **PASS**, 63 of 63 row/corner entries signed off, 0 open, 0 failing. Sign-off value of the sign-off bench only (`@pex` = extracted layout); OPEN = not met or not measured and listed on `spec/open_items.csv`. Corners: tt 1.8 V 27 C, ss 1.62 V 125 C, ff 1.98 V -40 C (spec/corners.csv).

#### tt

| figure | corner | value | limit | brief | margin | unit | status | sign-off bench |
|---|---|---|---|---|---|---|---|---|
| read_access | tt | 1.43 | <= 2 | 2 | 0.5698 | ns | PASS | plaquad/tb_pattern@pex |
| write_time | tt | 0.46 | <= 1 | 1 | 0.54 | ns | PASS | plaquad/tb_pattern@pex |
| write_wl_pulse | tt | 2.026 | >= 1 | - | 1.026 | ns | PASS | plaquad/tb_pattern@pex |
| bl_swing | tt | 346.7 | >= 100 | 100 | 246.7 | mV | PASS | plaquad/tb_pattern@pex |
| bl_swing_mc | tt | 216.4 | >= 100 | 100 | 116.4 | mV | PASS | plaquad/tb_read_mc |
| read_mc_wrong | tt | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_read_mc |
| sense_offset_3sigma | tt | 11.16 | <= 30 | 30 | 18.84 | mV | PASS | senseamp/tb_offset@pex |
| read_disturb_flips | tt | 0 | <= 0 | 0 | 0 | count | PASS | colpath/tb_read_disturb |
| strike_tolerant_fail | tt | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_strike@pex |
| wake_time | tt | 14.84 | <= 30 | 30 | 15.16 | ns | PASS | plaquad/tb_sleep_wake@pex |
| drv | tt | 0.5688 | <= 0.9 | 0.9 | 0.3312 | V | PASS | plaquad/tb_drv_array@pex |
| retention_1v0_fails | tt | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_drv@pex |
| macro_retention_fails | tt | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_retention@pex |
| wake_write_time | tt | 19.89 | <= 30 | - | 10.11 | ns | PASS | plaquad/tb_sleep_wake@pex |
| read_snm | tt | 259.7 | >= 90 | - | 169.7 | mV | PASS | qccm12t/tb_rsnm@pex |
| write_margin | tt | 522 | >= 130 | - | 392 | mV | PASS | qccm12t/tb_wmargin@pex |
| strike_tolerant_fail_sleep | tt | 0 | <= 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep@pex |
| precharge_time | tt | 1.166 | <= 3 | - | 1.834 | ns | PASS | plaquad/tb_precharge |

#### ss

| figure | corner | value | limit | brief | margin | unit | status | sign-off bench |
|---|---|---|---|---|---|---|---|---|
| read_access | ss | 2.27 | <= 3.5 | 3.5 | 1.23 | ns | PASS | plaquad/tb_pattern@pex |
| write_time | ss | 0.6433 | <= 2 | 2 | 1.357 | ns | PASS | plaquad/tb_pattern@pex |
| write_wl_pulse | ss | 2.97 | >= 2 | - | 0.9704 | ns | PASS | plaquad/tb_pattern@pex |
| bl_swing | ss | 345.6 | >= 100 | 100 | 245.6 | mV | PASS | plaquad/tb_pattern@pex |
| bl_swing_mc | ss | 175.8 | >= 100 | 100 | 75.85 | mV | PASS | plaquad/tb_read_mc |
| read_mc_wrong | ss | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_read_mc |
| sense_offset_3sigma | ss | 10.76 | <= 30 | 30 | 19.24 | mV | PASS | senseamp/tb_offset@pex |
| read_disturb_flips | ss | 0 | <= 0 | 0 | 0 | count | PASS | colpath/tb_read_disturb |
| strike_tolerant_fail | ss | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_strike@pex |
| wake_time | ss | 16.23 | <= 30 | 30 | 13.77 | ns | PASS | plaquad/tb_sleep_wake@pex |
| drv | ss | 0.6081 | <= 0.9 | 0.9 | 0.2919 | V | PASS | plaquad/tb_drv_array@pex |
| retention_1v0_fails | ss | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_drv@pex |
| macro_retention_fails | ss | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_retention@pex |
| wake_write_time | ss | 22.71 | <= 30 | - | 7.289 | ns | PASS | plaquad/tb_sleep_wake@pex |
| read_snm | ss | 264.3 | >= 90 | - | 174.3 | mV | PASS | qccm12t/tb_rsnm@pex |
| write_margin | ss | 349 | >= 130 | - | 219 | mV | PASS | qccm12t/tb_wmargin@pex |
| strike_tolerant_fail_sleep | ss | 0 | <= 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep@pex |
| precharge_time | ss | 1.302 | <= 3 | - | 1.698 | ns | PASS | plaquad/tb_precharge |

#### ff

| figure | corner | value | limit | brief | margin | unit | status | sign-off bench |
|---|---|---|---|---|---|---|---|---|
| read_access | ff | 0.9685 | <= 2 | - | 1.031 | ns | PASS | plaquad/tb_pattern@pex |
| write_time | ff | 0.3342 | <= 1 | - | 0.6658 | ns | PASS | plaquad/tb_pattern@pex |
| write_wl_pulse | ff | 1.399 | >= 1 | - | 0.3986 | ns | PASS | plaquad/tb_pattern@pex |
| bl_swing | ff | 253.3 | >= 100 | 100 | 153.3 | mV | PASS | plaquad/tb_pattern@pex |
| bl_swing_mc | ff | 233.7 | >= 100 | 100 | 133.7 | mV | PASS | plaquad/tb_read_mc |
| read_mc_wrong | ff | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_read_mc |
| sense_offset_3sigma | ff | 10.95 | <= 30 | 30 | 19.05 | mV | PASS | senseamp/tb_offset@pex |
| read_disturb_flips | ff | 0 | <= 0 | 0 | 0 | count | PASS | colpath/tb_read_disturb |
| strike_tolerant_fail | ff | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_strike@pex |
| wake_time | ff | 14.02 | <= 30 | 30 | 15.98 | ns | PASS | plaquad/tb_sleep_wake@pex |
| drv | ff | 0.5224 | <= 0.9 | 0.9 | 0.3776 | V | PASS | plaquad/tb_drv_array@pex |
| retention_1v0_fails | ff | 0 | <= 0 | 0 | 0 | count | PASS | qccm12t/tb_drv@pex |
| macro_retention_fails | ff | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_retention@pex |
| wake_write_time | ff | 19.4 | <= 30 | - | 10.6 | ns | PASS | plaquad/tb_sleep_wake@pex |
| read_snm | ff | 247.9 | >= 90 | - | 157.9 | mV | PASS | qccm12t/tb_rsnm@pex |
| write_margin | ff | 691.8 | >= 130 | - | 561.8 | mV | PASS | qccm12t/tb_wmargin@pex |
| strike_tolerant_fail_sleep | ff | 0 | <= 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep@pex |
| precharge_time | ff | 1.03 | <= 3 | - | 1.97 | ns | PASS | plaquad/tb_precharge |

#### other conditions

| figure | corner | value | limit | brief | margin | unit | status | sign-off bench |
|---|---|---|---|---|---|---|---|---|
| read_disturb_flips | wc | 0 | <= 0 | 0 | 0 | count | PASS | colpath/tb_read_disturb |
| drv | wc | 0.7881 | <= 0.9 | 0.9 | 0.1119 | V | PASS | plaquad/tb_drv_array@pex |
| sleep_leak_tt27 | tt27 | 3.088 | <= 20 | 20 | 16.91 | nA | PASS | qccm12t/tb_leak@pex |
| sleep_leak_ff85 | ff85 | 757.8 | <= 1000 | 1000 | 242.2 | nA | PASS | qccm12t/tb_leak@pex |
| cell_area_ratio | layout | 1.901 | <= 2.5 | 2.5 | 0.5994 | ratio | PASS | qccm12t/magic_area |
| macro_area | layout | 0.01371 | <= 0.04 | 0.04 | 0.02629 | mm2 | PASS | plaquad/magic_area |
| macro_sleep_tt27 | tt27 | 7.94 | <= 20 | - | 12.06 | nA | PASS | plaquad/tb_sleep_current@pex |
| macro_sleep_ff85 | ff85 | 778.8 | <= 1000 | - | 221.2 | nA | PASS | plaquad/tb_sleep_current@pex |
| macro_retention_fails | ff85 | 0 | <= 0 | 0 | 0 | count | PASS | plaquad/tb_retention@pex |

### Liberty views (`views/plaquad__<corner>.lib`)

Characterised by ngspice runs (plaquad/views/views_char.py) of the transistor-level macro; which view each corner's figures come from (frozen netlists listed in views/README.md): tt_025C_1v80: timing, pin capacitance and energy on the **extracted** macro, leakage on the schematic macro; ss_125C_1v62: timing, pin capacitance and energy on the **extracted** macro, leakage on the schematic macro; ff_n40C_1v98: timing, pin capacitance and energy on the **extracted** macro, leakage on the schematic macro; ff_085C_1v98: leakage only, leakage on the schematic macro (schematic = the committed top with the bench wire load; extracted = `make pex BLOCK=plaquad`, R+C).

| figure | tt_025C_1v80 | ss_125C_1v62 | ff_n40C_1v98 | ff_085C_1v98 |
|---|---|---|---|---|
| CLK->DOUT rise, ns (min..max over CLK slew x load, all DOUT) | 2.813..3.088 | 4.215..4.544 | 2.000..2.216 | - |
| CLK->DOUT fall, ns | 3.145..3.335 | 4.656..4.982 | 2.221..2.365 | - |
| ADDR (A0..A4) setup, ns (worst pin) | -0.113 | -0.080 | -0.113 | - |
| ADDR (A0..A4) hold, ns (worst pin) | 0.825 | 1.120 | 0.637 | - |
| DIN setup, ns (worst pin) | -0.113 | -0.080 | -0.113 | - |
| DIN hold, ns (worst pin) | 0.825 | 1.120 | 0.700 | - |
| WE setup, ns (worst pin) | 0.325 | 0.520 | 0.263 | - |
| WE hold, ns (worst pin) | 0.762 | 1.120 | 0.575 | - |
| CE setup, ns (worst pin) | 0.138 | 0.220 | 0.138 | - |
| CE hold, ns (worst pin) | 0.200 | 0.220 | 0.200 | - |
| min CLK period, ns | 5.325 | 7.609 | 3.785 | - |
| min CLK high / low, ns | 0.191 / 2.286 | 0.372 / 3.619 | 0.191 / 1.069 | - |
| CLK max transition, ns | 0.200 | 0.200 | 0.200 | 0.200 |
| pin capacitance CLK / other inputs / SLEEP, fF | 34.44 / 12.590..18.880 / 30.32 | 34.53 / 12.250..17.560 / 30.37 | 34.43 / 12.690..18.980 / 30.29 | - |
| energy per read / write / idle CLK edge, pJ | 9.31 / 8.37 / 1.52 | 7.37 / 7.09 / 1.33 | 12.20 / 9.41 / 1.46 | - |
| leakage power awake / sleep, nW | 142.2 / 6.6 | 1944.0 / 176.2 | 67.8 / 2.1 | 25706.8 / 758.8 |

### Sleep entry: SLEEP rise to VDDA within 50 mV of VRET

The array supply VDDA falls from VDD to the retention rail through the retention pfet after SLEEP rises; the data are held throughout (VDDA stays above VRET) and a wake may come at any time. The sleep current figures (rows macro_sleep_*) hold from t_entry after the SLEEP rise; until then the array leaks at the higher VDDA. t_entry in ns, blocks/header with 3 pF on VDDA and no leakage (pessimistic; reports/header.md; limit 1 us at every point, 100 ns where the macro's benches run; reason in blocks/header/README.md 'Sleep entry time'):

| process | temperature (C) | VDD 1.62 V | VDD 1.8 V | VDD 1.98 V |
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

With the real 16 x 16 array as the load (tb_sleep_entry): ff -40 C 1.98 V 40 ns; ss -40 C 1.98 V 232 ns. The VRET current itself settles later (it sinks the tail of VDDA's charge: next section).

### Retention rail VRET: what its supply must source and sink

VRET (nominal 1.0 V) feeds the array through the header's retention pfet while SLEEP = 1. Its current changes sign: it **sources** the array's sleep current, and it **sinks** twice: the charge of VDDA (VDD -> VRET) at every sleep entry, and the retention pfet's reverse leakage while the macro is awake (VDDA at VDD above VRET). Current > 0: the rail sources.

| corner | awake: VRET current (nA) | asleep: VRET current (nA) | asleep: VDD current (nA) |
|---|---|---|---|
| ff_085C_1v98 | -0.512 | +756.75 | +1.02 |
| ff_n40C_1v98 | -0.001 | +1.61 | +0.26 |
| ss_125C_1v62 | -0.263 | +171.86 | +2.66 |
| tt_025C_1v80 | -0.001 | +4.15 | +1.39 |

At each sleep entry (SLEEP rise; header + the real 16 x 16 array, reports/header.md tb_sleep_entry):

| corner | charge taken back by VRET (pC) | largest sink current | sinks > 1 nA until |
|---|---|---|---|
| ff -40 C 1.98 V | 1.85 | 0.92 mA | 453 ns |
| ss -40 C 1.98 V | 1.89 | 0.75 mA | 1090 ns |

Requirements on the VRET supply (hand analysis from the figures above):

- A regulator that can sink takes the entry charge directly. One that only sources needs decoupling on VRET of at least 1.89 pC / 50 mV = **38 pF** so that an entry lifts VRET by at most 50 mV (the rise decays as the array's sleep current above draws the rail back).
- While the macro is awake the rail must sink up to **0.51 nA** (largest above), or carry a standing load at least as large: otherwise the reverse leakage charges VRET towards VDD over a long awake period. Data are not at risk (VDDA above VRET only raises the hold margin), but the next sleep then starts at the higher rail and draws the awake array leakage until the rail is back at 1.0 V.
- VRET must never fall below the macro DRV (gate row `drv`) while SLEEP = 1, and must stay at or below VDD.

Measured with a VRET supply that cannot sink (reports/vret_supply.md: an ideal 1.0 V source behind a near-ideal diode, the decoupling computed as above from the same run's charge):

| corner | decoupling (pF) | VRET rise (mV) | limit (mV) | cells held | check |
|---|---|---|---|---|---|
| ff -40 C 1.98 V | 37.8 | 48.3 | 50 | yes | PASS |
| ss -40 C 1.98 V | 37.8 | 49.5 | 50 | yes | PASS |

### Shmoo: minimum clock period over VDD and corner (schematic macro)

![shmoo](../../reports/macro_shmoo.png)

Smallest clock period from which every simulated longer period passed a write/read pattern of the corner words (every read right, every write complete); bisection on the **schematic** macro with the bench wire load (`plaquad/benches/bench_shmoo.py`, every trial in `reports/macro_shmoo.md`), not the layout.

| process (temperature) | VDD 1.62 V | VDD 1.80 V | VDD 1.98 V |
|---|---|---|---|
| tt (27 C) | 2.69 ns | 2.20 ns | 1.88 ns |
| ss (125 C) | 3.22 ns | 2.69 ns | 2.34 ns |
| ff (-40 C) | 2.27 ns | 1.85 ns | 1.57 ns |

First error of the 21 failing periods: 18 a read wrong or not resolved, 3 a write incomplete. The wrong reads by cycle of the pattern: cycle 4 (read right after a write): 17, cycle 9 (read right after a write): 1.

The Liberty minimum periods above are from the netlist the views were characterised on (see there); these are today's schematic's, at CLK high = half the period.

### Radiation hardness (QCCM12T cell)

Single-node critical charge (fC; bulk130 double-exponential pulse 5/100 ps; '> bound' = survives 1 pC). Awake = the cell at its corner's VDD (tt 1.8 V, ss 1.62 V, ff 1.98 V); asleep = the cell at the 1.0 V retention level (process and temperature of the corner). Value = the stored bit.

| node | value | awake schematic tt / ss / ff | awake extracted tt / ss / ff | asleep extracted tt / ss / ff | asleep schematic tt / ss / ff |
|---|---|---|---|---|---|
| I1 | 1 | > bound / > bound / > bound | 460 / 372 / 451 | 354 / 307 / 356 | > bound / > bound / > bound |
| I1 | 0 | 37.4 / 25.2 / 52.3 | 42 / 29.6 / 56.4 | 13.2 / 11.7 / 15.5 | 9.8 / 8.6 / 11.9 |
| I2 | 1 | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound |
| I2 | 0 | > bound / > bound / > bound | > bound / > bound / > bound | > bound / 669 / > bound | > bound / > bound / > bound |
| I3 | 1 | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound |
| I3 | 0 | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound | > bound / > bound / > bound |
| I4 | 1 | 37.4 / 25.2 / 52.3 | 40.3 / 28.3 / 54.2 | 12.3 / 10.9 / 14.5 | 9.8 / 8.6 / 11.9 |
| I4 | 0 | > bound / > bound / > bound | 711 / 700 / 673 | 569 / 597 / 550 | > bound / > bound / > bound |
| own 6T, weakest node | - | 12.4 / 9.98 / 15.5 | - | - | 4.8 / 4.9 / 4.8 |

Recovery matrix at 50 fC (reports/recovery_matrix.csv, bulk130 shape, schematic cell) against the fixed table spec/recovery_expected.csv:

| corner | tolerant single nodes (table: recover) recovered | other single nodes (table: any) | pairs recovered | mismatches vs the fixed table |
|---|---|---|---|---|
| tt | 6 of 6 | I1=0: flipped, I4=1: flipped | <I2,I3> | 0 |
| ss | 6 of 6 | I1=0: flipped, I4=1: flipped | <I2,I3> | 0 |
| ff | 6 of 6 | I1=0: recovered, I4=1: recovered | <I2,I3> | 0 |

In sleep (reports/strike_sleep.md): extracted: strike_tolerant_fail_sleep = tt 0, ss 0, ff 0; differences from the awake table (pairs included): 0; schematic: strike_tolerant_fail_sleep = tt 0, ss 0, ff 0; differences from the awake table (pairs included): 0.

Pairs that flip in simulation (<I1,I3>, <I1,I4>, <I2,I4>) rely on layout separation (plaquad/flow/spacing_check.py on the QCCM12T layout, reports/cell_area.md): I1/I3 in-cell 1.550 um (rule 1.500 um, PASS); I1/I4 in-cell 2.901 um (rule 1.500 um, PASS); I2/I4 in-cell 1.730 um (rule 1.500 um, PASS); I1/I3 across cells (2x2 tile) 1.800 um (rule 1.500 um, PASS); I1/I4 across cells (2x2 tile) 3.278 um (rule 1.500 um, PASS); I2/I4 across cells (2x2 tile) 2.850 um (rule 1.500 um, PASS).

Plots: ![recovery matrix](../../reports/recovery_matrix.png)

### Plots and the CACE datasheet

- read Monte Carlo on the whole macro (40 seeds a corner): [reports/macro_read_mc_hist.png](../../reports/macro_read_mc_hist.png)
- sense-amplifier offset Monte Carlo: [reports/column_offset_hist.png](../../reports/column_offset_hist.png)
- cell read/write margins Monte Carlo: [reports/cell_margins.png](../../reports/cell_margins.png)
- strike recovery matrix: [reports/recovery_matrix.png](../../reports/recovery_matrix.png)
- macro waveforms (corner words): [reports/macro_wave.png](../../reports/macro_wave.png)
- floorplan: [reports/macro_floorplan.png](../../reports/macro_floorplan.png)
- CACE datasheet: [cace/plaquad.yaml](cace/plaquad.yaml) (one write + one read of a word on the macro, read access, write time, swing, bits wrong; magic area, DRC, LVS with `-s layout`); last run: [reports/plaquad_cace.md](../../reports/plaquad_cace.md)

<!-- datasheet:end -->

## Design

Schematics as drawn (rendered headless by `make svg`):

![plaquad](plaquad.svg)
![pq_dlat](pq_dlat.svg)
![pq_latctl](pq_latctl.svg)
![pq_colsel](pq_colsel.svg)
![pq_outlat](pq_outlat.svg)

## Pins

Pin list, directions, layers and functions: the generated pinout in the datasheet above.

Word (row r, A4 = c), bit b is the cell in array row r, array column 2b + c: colpath b serves
array columns 2b (its pair 0) and 2b + 1 (pair 1), senseamp b and output latch b sit under it.

## Hierarchy (instances in `plaquad.sch`)

| instance | block | role |
|---|---|---|
| xarr | array | 16 x 16 QCCM12T on VDDA |
| xdec | rowdec | 4 -> 16 decoder + WL drivers, enabled by WLENG (the control's WLEN through pgate) |
| xcp0..7 | colpath | precharge/equalise, 2:1 read (pfet) and write (nfet) mux, write driver |
| xsa0..7 | senseamp | StrongARM latch on SAIN/SAINB, fired by SE |
| xctl | control | self-timed cycle with replica column: PCHB, WLEN, SE, WEN_DRV, LHOLD |
| xhdr | header | VDD -> VDDA header, VRET -> VDDA retention pfet, driven by SLEEP (on VDD) |
| xpg | pgate | VDD -> VDDP header of every other periphery block (off in SLEEP), wake interlock WLENG = WLEN & !SLPX to the decoder, DOUT clamps (on VDD) |
| xlc | pq_latctl | input-latch enable G = !(CLK or LHOLD) |
| xl_a0..a4, xl_din0..7, xl_we, xl_ce | pq_dlat | input capture (D latch, transmission gate + keeper) |
| xcs | pq_colsel | captured A4, WE -> RSELB0/1 (read mux), WSEL0/1 (write mux) |
| xol0..7 | pq_outlat | NOR set/reset latch on the SA outputs -> DOUT pin driver |

Supplies: every block except xhdr and xpg runs on VDDP, the virtual supply behind pgate's 320 um
L = 0.25 header (reasons and sizing: blocks/pgate/README.md); xhdr and xpg stay on VDD.

Everything is drawn from sky130_fd_pr nfet_01v8 / pfet_01v8 (no standard cells). Glue sizes and
reasons: `plaquad/defs/macro_defs.py`.

## Timing

- **Input capture.** The 15 input latches are transparent while CLK is low and no access is
  running (LHOLD, from the control, is low), and close on the CLK rise (one NOR and two
  inverters after it). They stay closed while CLK is high and, if the self-timed access runs past
  the CLK fall, until the control ends it (LHOLD falls). So every input is sampled at the CLK
  rise: it must be stable from a setup time before the rise to a hold time after it. The
  benches drive inputs 1.0 ns before the rise and hold them for the rest of the period; setup and
  hold are not characterised yet (Release 3, Liberty).
- **Access.** CLK rise with captured CE = 1: the control turns the precharge off, raises WLEN
  (the decoder raises the addressed WL), and
  - read: the replica column fires SE; the 8 sense amps resolve; WL falls and the precharge
    returns; SE stays high until CLK falls, then the SA outputs return to 0/0. The output latch
    is set/reset by the resolving SA and holds the word after SE falls, through idle and write
    cycles, until the next read resolves. DOUT changes once per read, CLK-to-DOUT in
    `reports/macro.md`.
  - write: the column select turns the write mux of the addressed pair on for the whole
    cycle (captured WE); the control's WEN_DRV enables the colpath write drivers while the
    precharge is off; the WL pulse is stretched by the control's write delay; SE stays low.
- **Column select.** RSELB<c> (active low) is on for the selected pair while idle (the SA inputs
  precharge through it) and in a read, off in a write cycle; WSEL<c> is on for the selected
  pair in a write cycle only. With WEN_DRV low the write driver holds both write lines at VDD,
  so the write mux being on outside the write window only precharges.
- **Clock.** Verified at a 6 ns period, CLK high 3 ns, at tt, ss (1.62 V, 125 C) and ff
  (1.98 V, -40 C); the access (WL off, precharge back) ends inside the CLK high phase at every
  corner (reports/macro.md).
- **Sleep.** SLEEP is asynchronous. Hold CE low (no CLK edge with CE = 1) from before SLEEP
  rises until after it falls; while SLEEP is 1, VDDA is fed from VRET (about 1.0 V) and pgate's
  header is off: VDDP (the whole periphery: latches, control, decoder, column, sense amps, output
  latches) decays through leakage, the bitlines with it, and DOUT is clamped to 0. After SLEEP
  falls, VDDP is back in 1.0-1.7 ns and pgate releases the decoder's word-line enable (SLPX falls)
  2.3 / 3.3 / 5.0 ns after the release at ff / tt / ss on the schematic, 8.0 ns at ss on the
  extracted macro (reports/sleep.md, sleep_pex.md); a cycle started before that may have its word
  line cut. **The first CLK rise after the release must wait >= 12 ns** (the benches'
  T_FIRST_READ: the extracted ss release x 1.5); wake_time (release to the first read's SA valid)
  is then 13.0-14.2 ns on the schematic (spec <= 30 ns). The latches hold no state through sleep: the first
  access after the wake must present CE/WE/address/data like any other (they are captured at its
  CLK rise); DOUT reads 0 until the first read after the wake.

## Measured (reports/macro.md, whole macro at transistor level, schematic + bench wire load)

Historic figures of the schematic macro before the control fix d610b16 (open item `macro_report`);
the current sign-off values per corner are in the generated datasheet above.

Worst over the corner-word runs (three data patterns), the March C- run and the pre-sleep part of
tb_sleep_wake; limits from spec/spec.csv.

| corner | WL->SA valid (ns) | CLK->DOUT pin (ns) | WL->4 nodes flipped (ns) | BL differential at SE (mV) | wake: SLEEP fall->first SA valid (ns) | VDDA in sleep (V) |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 0.780 (<= 2) | 1.68 | 0.521 (<= 1) | 246 (>= 100) | 2.47 (<= 30) | 1.000 |
| ss 1.62 V 125 C | 1.313 (<= 3.5) | 2.60 | 0.762 (<= 2) | 240 (>= 100) | 3.30 (<= 30) | 0.999 |
| ff 1.98 V -40 C | 0.502 (<= 2) | 1.16 | 0.366 (<= 1) | 226 (>= 100) | 2.02 (<= 30) | 1.000 |

**Since the periphery gate (blocks/pgate) is in the top, this table is not the current macro's**
(it predates the gate and the control fix d610b16; `reports/macro.md` is on the open list): the
gate costs bitline differential at SE - 475 -> 367 mV at tt, 477 -> 399 mV at ff on the
checkerboard corner words (reports/sleep.md: ~30-50 mV the header's IR drop, 26-79 mV WLENG's two
stages, which delay the real word line against the replica's; on the extracted macro 747 -> 351 mV
at tt and 714 -> 270 mV at ff, blocks/pgate/README.md) - and the wake is now measured with
the first CLK 12 ns after the release (13.0-14.2 ns to SA valid on the schematic, reports/sleep.md).

Planted faults on the macro (tests/faults/wl_pfet_min.patch and replica_half.patch, each applied
to a copy of the tree by tests/test_06_macro.py, never to the source): the WL-driver pfet at
minimum (ss) leaves the write of row 0 incomplete and the read wrong (read_access, write_time,
bl_swing FAIL); the replica load halved fires SE early, 186 mV at SE at tt against 367 mV on the
drawn macro (reports/macro.md): a cut of more than a third, which the test holds, still above the
100 mV row (the word is read right); the 40-seed read Monte Carlo row bl_swing_mc FAILS on it
(mean - 3 sigma 70.2 mV at tt, 0 wrong reads of 40; 2026-12-17,
tests/test_06_macro_read_mc.py, full form). At ff, -40 C, the VRET rail sinks ~32 nA in sleep:
the off main header leaks more into VDDA than the cold array draws (noted; the rail must accept
it, or the retention pfet be made a one-way device in Release 3).

Seen in `reports/macro_wave.png` and left for the layout release: in a write the high bitline
of the written pair sits near 1.0 V, not VDD (the nfet write mux passes VDD - Vt while the
precharge is off); the writes still complete with 0.48 / 1.24 / 0.63 ns margin (tt / ss / ff).
Half-selected cells of the written row (same WL, other mux column) see a ~0.2 V bump on their
low node and recover (no disturbed cell in any run).

## Benches

`plaquad/benches/bench_macro.py` (tb_pattern: corner words, data patterns, March C-, one word;
tb_sleep_wake), report `reports/macro.md`, CI `tests/test_06_macro.py` (with the planted faults
`wl_pfet_min`, `replica_half` as patches from tests/faults/ in copies of the tree). The benches
add ideal sources, DOUT pin loads and the wire capacitance of long nets to a copy of the netlist
in build/ only. Sleep, retention and wake with
the periphery gated: `plaquad/benches/bench_sleep.py` (schematic and extracted; reports/sleep.md,
sleep_pex.md; CI `tests/test_07_duty_cycle.py`, blocks/pgate/README.md).

## Layout

`mag/plaquad.mag` (the macro) is drawn by `mag/plaquad.tcl`, which `python -m plaquad.layout.macro_layout`
writes (floorplan, placement, routing) from the committed block layouts and the instance list of
`plaquad/defs/macro_defs.py` (the one `plaquad.sch` is drawn from). The glue cells `mag/pq_dlat`,
`pq_latctl`, `pq_colsel`, `pq_outlat` (and `blocks/header`) are drawn by scripts that
`python -m plaquad.layout.glue_layout` writes from their LVS netlists; `blocks/pgate` by the script
`python -m plaquad.layout.pgate_layout` writes (blocks/pgate/README.md).
Draw: `python -m plaquad.flow.layout_flow draw plaquad --install`; check: `make drc|lvs|pex BLOCK=plaquad`;
figures: `python -m plaquad.benches.bench_macro_layout` (also run by the campaign) ->
`reports/macro_layout.md`, `reports/macro_floorplan.png`, `build/results/macro_area.csv`.

![floorplan](../../reports/macro_floorplan.png)

- **Floorplan.** Array; row decoder on its left (word-line pins abut the array's WL stubs);
  8 colpath under the array (BL/BLN pins abut, 9.2 um pitch) and 8 senseamps under them;
  control with the replica column on the right; header under the row decoder against the array's
  VDDA strap; pgate (24.4 x 20.9 um) in the corner under the control, against the macro's right
  edge (it took the empty corner: the macro outline did not change). Glue: one row under the column periphery (8 output latches under the senseamps,
  column select), the input latches and latch control in the corners under the row decoder and
  under the control block. Glue rows abut (shared rails and taps, every other row mirrored); the
  latches of a row share their full-width G/GB tracks.
- **Glue cells** (all 6.0 um high, metal1/metal2 only, so metal3/4 route over them):
  pq_dlat 12.0 um (10 devices), pq_latctl 9.6 um (8), pq_colsel 43.2 um (36 fingers: the 4 um
  pfets as 2 x 2 um), pq_outlat 12.0 um (10). One device finger per 1.2 um slot, a metal1
  column per terminal to a metal2 track per net; not dense (about 2x a hand-packed cell) but
  correct by construction from the netlist.
- **Routing** (`plaquad/layout/macro_layout.py`): a grid router on metal3 (vertical) and metal4
  (horizontal) on a 0.4 um grid, 0.34 um wires; each pin is reached by a via stack on its own
  metal, one access per pin reserved before any route runs; foreign metal of every block
  (sub-cells flattened) and earlier routes kept at the kit's spacing (exact check for pin stacks,
  a 0.05 um bitmap for the grid); same-net gaps below the spacing rule are filled. Every net of
  the top schematic is routed as one tree, supplies included: VDD, VSS, VRET, VDDA and VDDP as
  0.8 um metal3/metal4 with 2-cut via3 (0.34 um where a wide wire does not fit; two via3 arrays
  of one net 0.8 um apart are drawn as one area, via3.2), one tree per supply between the blocks'
  rails (see "not done"). VDDP joins pgate's header straps to the rails of every periphery
  block; VDD now reaches only the pin, blocks/header and pgate.
- **Pins** at the bottom edge of the macro: signals as metal3 stubs (0.34 x 0.9 um) under their
  first block pin, VDD / VRET / VSS as 2 x 1 um metal4 pads, each with a port label.

| check (2026-12-16, with pgate) | result |
|---|---|
| macro bounding box | 130.59 x 104.96 um = **0.01371 mm2** (origin at the lower-left corner) (limit 0.04; per block: `reports/macro_layout.md`) |
| Magic drc(full), hierarchical and flattened | 0 / 0 (~20 s) |
| KLayout sky130A_mr.drc (feol, beol, offgrid; no density) | 0 (~25 s) |
| netgen LVS vs `xschem/plaquad.sch` | Circuits match uniquely, no property errors; every block (pgate included) compared as its own circuit down to the 256 qccm12t (~30 s) |
| PEX (`make pex BLOCK=plaquad`) | full R+C, flattened: 4465 devices, 34.7k R, 48.8k C, 4.31 pF, ~40 s |
| glue cells + header + pgate | each drc(full) 0, KLayout 0, LVS unique match |
| planted faults (`tests/test_04_macro_layout.py`, `tests/test_05_pgate_layout.py`) | DOUT3 label missing -> LVS fails (pin matching); WLEN route removed -> LVS fails; metal3 island 0.15 um from SE -> both decks fail (m3.2); glue: pin label missing, via1 open -> LVS fails; metal2 spacing -> both decks; pgate: a header drain column's via1 removed, the HG jumper removed -> LVS fails, metal2 island -> both decks |

Supply resistance on the extracted macro (`python -m plaquad.benches.bench_macro_layout --supply-r`:
effective resistance from the source to each transistor's source/drain branch, the device's own
contact branch excluded; table in reports/macro_layout.md): VDDP (from the drains of pgate's 40
header fingers, shorted) median 9.6 ohm over 531 branches, p95 369, worst 809 ohm; VSS median
1.0 ohm (1376), p95 61, worst 565 ohm; VDD (now only header, pgate and the pin) median 7.6,
worst 28 ohm; VRET 0.2-0.4 ohm. The tail sits inside the blocks: before the gate, with the
periphery on VDD, it was VDD p95 367 / worst 744 ohm, by gate net in the row decoder (alone: VDD
p95 313, VSS p95 459 ohm), control and senseamp, not in the top-level routing (a glue latch
alone: 2.5 ohm); the header's own on-resistance (17 ohm at tt) adds to VDDP. Magic's extresist leaves VDDA as one
node in the macro (no R on VDDA in the extracted netlist; the array README notes the same lumping).

Not done in this layout: the supplies are routed as trees (one 0.8 um route per connection
between the blocks' rails, single-cut via2 stacks onto the rails, no power grid or mesh; IR drop
not analysed); the extracted macro has not
been re-simulated here (issue 10 item 4); the glue cells are not area-optimised.
