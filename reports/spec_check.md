# Spec check (sign-off gate)

Written by `make spec` from reports/results.csv (plaquad/spec_check.py); statuses are defined in its docstring.

| row | corner | sign-off bench | measured | limit | brief | margin | unit | status | supporting (bench = value) |
|---|---|---|---|---|---|---|---|---|---|
| read_access | tt | plaquad/tb_pattern@pex | 1.486 | 2 | 2 | 0.5144 | ns | PASS | colpath/tb_read = 0.9265; plaquad/tb_pattern = 0.8041 |
| read_access | ss | plaquad/tb_pattern@pex | - | 3.5 | 3.5 | - | ns | OPEN(FAIL(no result)) | colpath/tb_read = 1.413; plaquad/tb_pattern = 1.347 |
| read_access | ff | plaquad/tb_pattern@pex | 1.002 | 2 | - | 0.9979 | ns | PASS | colpath/tb_read = 0.6714; plaquad/tb_pattern = 0.5181 |
| write_time | tt | plaquad/tb_pattern@pex | 0.517 | 1 | 1 | 0.483 | ns | PASS | colpath/tb_write = 0.2669; plaquad/tb_pattern = 0.4395; qccm12t/tb_write@pex = 0.4529 |
| write_time | ss | plaquad/tb_pattern@pex | - | 2 | 2 | - | ns | OPEN(FAIL(no result)) | colpath/tb_write = 0.567; plaquad/tb_pattern = 0.6781; qccm12t/tb_write@pex = 0.7655 |
| write_time | ff | plaquad/tb_pattern@pex | 0.3759 | 1 | - | 0.6241 | ns | PASS | colpath/tb_write = 0.1459; plaquad/tb_pattern = 0.3211; qccm12t/tb_write@pex = 0.3151 |
| bl_swing | tt | plaquad/tb_pattern@pex | 746.6 | 100 | 100 | 646.6 | mV | PASS | colpath/tb_read = 688.1; plaquad/tb_pattern = 475.4 |
| bl_swing | ss | plaquad/tb_pattern@pex | - | 100 | 100 | - | mV | OPEN(FAIL(no result)) | colpath/tb_read = 350.8; plaquad/tb_pattern = 423.8 |
| bl_swing | ff | plaquad/tb_pattern@pex | 714.2 | 100 | 100 | 614.2 | mV | PASS | colpath/tb_read = 1193; plaquad/tb_pattern = 476.5 |
| bl_swing_mc | tt | plaquad/tb_read_mc | 364.2 | 100 | 100 | 264.2 | mV | PASS | - |
| bl_swing_mc | ss | plaquad/tb_read_mc | - | 100 | 100 | - | mV | OPEN(FAIL(no result)) | - |
| bl_swing_mc | ff | plaquad/tb_read_mc | 304.5 | 100 | 100 | 204.5 | mV | PASS | - |
| read_mc_wrong | tt | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| read_mc_wrong | ss | plaquad/tb_read_mc | 2 | 0 | 0 | -2 | count | OPEN(FAIL) | - |
| read_mc_wrong | ff | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| sense_offset_3sigma | tt | senseamp/tb_offset | 13.41 | 30 | 30 | 16.59 | mV | PASS | - |
| sense_offset_3sigma | ss | senseamp/tb_offset | 13.45 | 30 | 30 | 16.55 | mV | PASS | - |
| sense_offset_3sigma | ff | senseamp/tb_offset | 13.61 | 30 | 30 | 16.39 | mV | PASS | - |
| read_disturb_flips | tt | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | ss | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | ff | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | wc | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| strike_tolerant_fail | tt | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ss | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ff | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| wake_time | tt | plaquad/tb_sleep_wake@pex | 3.793 | 30 | 30 | 26.21 | ns | PASS | plaquad/tb_sleep_wake = 2.421 |
| wake_time | ss | plaquad/tb_sleep_wake@pex | - | 30 | 30 | - | ns | OPEN(FAIL(no result)) | plaquad/tb_sleep_wake = 3.227 |
| wake_time | ff | plaquad/tb_sleep_wake@pex | 2.99 | 30 | 30 | 27.01 | ns | PASS | plaquad/tb_sleep_wake = 1.98 |
| drv | tt | qccm12t/tb_drv@pex | 0.34 | 0.9 | 0.9 | 0.56 | V | PASS | - |
| drv | ss | qccm12t/tb_drv@pex | 0.37 | 0.9 | 0.9 | 0.53 | V | PASS | - |
| drv | ff | qccm12t/tb_drv@pex | 0.31 | 0.9 | 0.9 | 0.59 | V | PASS | - |
| retention_1v0_fails | tt | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ss | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ff | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| sleep_leak_tt27 | tt27 | qccm12t/tb_leak@pex | 3.088 | 20 | 20 | 16.91 | nA | PASS | - |
| sleep_leak_ff85 | ff85 | qccm12t/tb_leak@pex | 757.8 | 1000 | 1000 | 242.2 | nA | PASS | - |
| cell_area_ratio | layout | qccm12t/magic_area | 1.901 | 2.5 | 2.5 | 0.5994 | ratio | PASS | - |
| macro_area | layout | plaquad/magic_area | 0.01371 | 0.04 | 0.04 | 0.02629 | mm2 | PASS | - |
| macro_sleep_tt27 | tt27 | plaquad/tb_sleep_current | 62.61 | 20 | - | -42.61 | nA | OPEN(FAIL) | - |
| macro_sleep_ff85 | ff85 | plaquad/tb_sleep_current | 1.161e+04 | 1000 | - | -1.061e+04 | nA | OPEN(FAIL) | - |
| macro_retention_fails | tt | plaquad/tb_retention | 0 | 0 | 0 | 0 | count | PASS | - |
| macro_retention_fails | ss | plaquad/tb_retention | 0 | 0 | 0 | 0 | count | PASS | - |
| macro_retention_fails | ff | plaquad/tb_retention | 0 | 0 | 0 | 0 | count | PASS | - |
| macro_retention_fails | ff85 | plaquad/tb_retention | 0 | 0 | 0 | 0 | count | PASS | - |
| wake_write_time | tt | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| wake_write_time | ss | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| wake_write_time | ff | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| read_snm | tt | qccm12t/tb_rsnm@pex | 259.7 | 90 | - | 169.7 | mV | PASS | qccm12t/tb_rsnm = 274.7 |
| read_snm | ss | qccm12t/tb_rsnm@pex | 264.3 | 90 | - | 174.3 | mV | PASS | qccm12t/tb_rsnm = 274 |
| read_snm | ff | qccm12t/tb_rsnm@pex | 247.9 | 90 | - | 157.9 | mV | PASS | qccm12t/tb_rsnm = 264 |
| write_margin | tt | qccm12t/tb_wmargin@pex | 522 | 130 | - | 392 | mV | PASS | qccm12t/tb_wmargin = 526.7 |
| write_margin | ss | qccm12t/tb_wmargin@pex | 349 | 130 | - | 219 | mV | PASS | qccm12t/tb_wmargin = 354 |
| write_margin | ff | qccm12t/tb_wmargin@pex | 691.8 | 130 | - | 561.8 | mV | PASS | qccm12t/tb_wmargin = 693.9 |
| strike_tolerant_fail_sleep | tt | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| strike_tolerant_fail_sleep | ss | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| strike_tolerant_fail_sleep | ff | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| precharge_time | tt | plaquad/tb_precharge | 1.181 | 3 | - | 1.819 | ns | PASS | - |
| precharge_time | ss | plaquad/tb_precharge | 1.065 | 3 | - | 1.935 | ns | PASS | - |
| precharge_time | ff | plaquad/tb_precharge | 1.024 | 3 | - | 1.976 | ns | PASS | - |

```
OPEN ITEMS: 25
  [2c] row:read_access@ss: read_access on the extracted whole macro at ss (since 2026-12-16) - the extracted macro at ss fails at the 6 ns cycle (input latches never reopen: the write cycle ends 5.4 ns after CLK; blocks/control/README.md 'Cycle time at ss'); the benches now clock ss at 8 ns (spec/corners.csv t_cyc_ns), where a diagnostic run of the checkerboard words reads and writes right (write 0.72-0.74 ns, WL->SA 2.20-2.34 ns, swing >= 581 mV); the row awaits the campaign re-run
  [2c] row:write_time@ss: write_time on the extracted whole macro at ss (since 2026-12-16) - the extracted macro at ss fails at the 6 ns cycle (input latches never reopen: the write cycle ends 5.4 ns after CLK; blocks/control/README.md 'Cycle time at ss'); the benches now clock ss at 8 ns (spec/corners.csv t_cyc_ns), where a diagnostic run of the checkerboard words reads and writes right (write 0.72-0.74 ns, WL->SA 2.20-2.34 ns, swing >= 581 mV); the row awaits the campaign re-run
  [2c] row:bl_swing@ss: bl_swing on the extracted whole macro at ss (since 2026-12-16) - the extracted macro at ss fails at the 6 ns cycle (input latches never reopen: the write cycle ends 5.4 ns after CLK; blocks/control/README.md 'Cycle time at ss'); the benches now clock ss at 8 ns (spec/corners.csv t_cyc_ns), where a diagnostic run of the checkerboard words reads and writes right (write 0.72-0.74 ns, WL->SA 2.20-2.34 ns, swing >= 581 mV); the row awaits the campaign re-run
  [2c] row:wake_time@ss: wake_time on the extracted whole macro at ss (since 2026-12-16) - the extracted macro at ss fails at the 6 ns cycle (input latches never reopen: the write cycle ends 5.4 ns after CLK; blocks/control/README.md 'Cycle time at ss'); the benches now clock ss at 8 ns (spec/corners.csv t_cyc_ns), where a diagnostic run of the checkerboard words reads and writes right (write 0.72-0.74 ns, WL->SA 2.20-2.34 ns, swing >= 581 mV); the row awaits the campaign re-run
  [2b] row:read_mc_wrong@ss: 2 of 40 process+mismatch MC reads wrong at ss on the schematic macro with the fixed control (d610b16) (since 2026-12-16) - cause found 2026-12-16 (session 4): not the circuit - ss seeds 9 and 36 stopped at t = 0.1 ps (ngspice 'timestep too small' from the nominal idle state given with uic) and the 1 ps retry stopped too; bench_read_mc now retries such a sample from its own DC operating point with the same initial conditions held: seeds 9 and 36 then read right (swing 468 / 429 mV); the 40-seed ss row awaits the campaign re-run
  [2b] row:bl_swing_mc@ss: bl_swing_mc at ss has no mean-3sigma: 2 of the 40 samples gave no swing at SE (the wrong reads above) (since 2026-12-16) - cause found 2026-12-16 (session 4): not the circuit - ss seeds 9 and 36 stopped at t = 0.1 ps (ngspice 'timestep too small' from the nominal idle state given with uic) and the 1 ps retry stopped too; bench_read_mc now retries such a sample from its own DC operating point with the same initial conditions held: seeds 9 and 36 then read right (swing 468 / 429 mV); the 40-seed ss row awaits the campaign re-run
  [3] row:wake_write_time: sleep release to first correct write on the extracted macro (since 2026-12-16) - measured on the schematic macro only (supporting 18.8-19.6 ns); the extracted bench has no write-after-wake measurement yet
  [2c] macro_pex_patterns: extracted macro: March C- (rows 0 1 14 15) and the all0/all1 corner words not run; only checkerboard corner words and sleep/wake are in the campaign's extracted form (since 2026-12-16) - about 1 h per corner for March on the extracted macro on this machine
  [2b] march_32_words: March C- on all 32 words of the macro (today rows 0 1 14 15 = 8 words) (since 2026-12-16) - a 32-word run is 36 min per corner even with shared models; not yet scheduled in the full form
  [3] row:macro_sleep_tt27: whole-macro sleep current tt 27 C <= 20 nA (62.6 nA measured: the 1.8 V periphery is not gated) (since 2026-12-16) - gating designed and verified on a build/ copy (blocks/pgate: 8.8 nA tt27 / 854 nA ff85; reports/sleep_candidate.md) but not integrated: pgate has no layout; the macro router has no VDDP net; gating costs ~60 mV of swing (replica re-centring)
  [3] row:macro_sleep_ff85: whole-macro sleep current ff 85 C <= 1 uA (11.6 uA measured: periphery not gated) (since 2026-12-16) - as row:macro_sleep_tt27; also blocks/header's own 215 nA at ff 85 C (L 0.15 switch) should be redrawn at L 0.25
  [3] macro_drv: DRV of the macro (lowest VRET at which every cell holds; 40 mismatch seeds; worst corner) (since 2026-12-16) - no bench yet (cell DRV 0.31-0.37 V extracted is the row's sign-off)
  [3] vret_sink: VRET sinks about 26-32 nA at ff -40 C in sleep (off main header leaks into VDDA); the rail must be specified to sink and source (since 2026-12-16) - found on the schematic macro; no design change yet
  [3] views_liberty: Liberty per corner characterised on the EXTRACTED macro with the fixed control (since 2026-12-16) - views/*.lib are characterised on the schematic macro frozen before control fix d610b16 (views/README.md); re-characterise (85-100 ngspice-min per corner)
  [3] views_datasheet: macro datasheet (pinout; timing diagram; per-corner tables from the gate and Liberty; shmoo; radiation table) and a CACE datasheet for plaquad (since 2026-12-16) - not done yet
  [2c] sense_offset_pex: sense offset signed off on the extracted senseamp (measured 11.1 / 10.7 / 11.1 mV |mean|+3s over 40 seeds in reports/column_layout.md; not in the campaign) (since 2026-12-16) - the 40-seed extracted offset run is ~30 min a corner on a loaded machine; row still signed off on the schematic senseamp
  [3] input_hold: macro ADDR/DIN/WE hold 0.187 ns at ff -40 C exceeds an hd dfxtp_1 clock-to-Q (0.178 ns): a bare flop-to-macro path fails hold by 9 ps; integrators must hold-buffer (since 2026-12-16) - the input latches close one NOR + two buffers after CLK; a data-path delay in pq_dlat would trade the 0.05 ns of negative setup for hold; tests/test_07_views_liberty keeps the bare path measured
  [3] clk_slew: CLK edges slower than 0.2 ns (20-80 %) are not characterised: at tt a 0.45 ns edge launched no access (since 2026-12-16) - measured before control fix d610b16 (longer-L start delay); Liberty sets CLK max_transition 0.2 ns
  [2b] pch_pfet_min_uncaught: a minimum-width precharge pfet still restores within the 3 ns window at the 6 ns cycle (2.54 ns at ss): only LVS catches it (since 2026-12-16) - the precharge row is held at the benches' 6 ns cycle; a shorter characterised minimum period would tighten the budget
  [2b] write_pulse_vs_limit: the control's write WL pulse (1.49 / 0.70 ns at ss / ff on the block bench) no longer covers the spec's write-time limit (2 / 1 ns): a cell as slow as the limit allows would not be written (since 2026-12-16) - a longer write stretch made the extracted control's SE fire into the next read at ss; needs the SE set gated by the cycle (blocks/control/README.md)
  [2b] replica_half_ci: the halved-replica fault (8 of 14 idle replica cells removed) fails no gate row: the full-form 40-seed macro MC gives bl_swing_mc 179 mV mean-3s at tt (> 100; reports/macro_read_mc.md) and the nominal swing stays above 100 mV (since 2026-12-16) - corrected in session 4 (the earlier text said the full-form MC failed it; its own report says PASS): the swing margin of the 1.68 um detector is large enough that half a replica still leaves > 100 mV. Caught today only by LVS (device count) and by test_06's relative check (swing cut > 1/3 against the good macro); a gate row on SE timing against the real bitline (e.g. a minimum swing-per-offset ratio) is not defined
  [2b] package_shape: issue 11 item 5: plaquad/ is one flat folder of 56 modules (flow steps; benches per level; layout writers; views); not yet grouped into sub-packages with one shared waveform-measurement module (since 2026-12-16) - deferred: moving modules while every helper's benches were running would have broken them
  [2b] macro_report: reports/macro.md (schematic whole-macro report) still shows figures from before the control fix d610b16 (since 2026-12-16) - the campaign's run of bench_macro measured today's rows (in the gate) but its report writer crashed before writing; re-run `python -m plaquad.campaign --only bench_macro`
  [2c] supply_ir: supply resistance tails inside blocks on the extracted macro (VDD up to 744 ohm / VSS up to 565 ohm; rowdec p95 313 / 459 ohm); IR drop under switching not analysed (since 2026-12-16) - found by the macro supply-resistance check (reports/macro_layout.md); no block rail was widened yet
  [2c] ss_cycle: the macro needs an 8 ns clock period at ss (6 ns at tt/ff): the extracted write cycle at ss ends 5.4 ns after CLK (WL on 2.2 ns past the flip; ACT reset 0.8 ns through the 0.42 um GAB pfet; latch enable ~1 ns) and the sense amp resolves 1.9 ns after SE (0.42 um tail nfet) (since 2026-12-16) - found on the extracted macro in session 4; benches clock ss at 8 ns with the hand analysis in blocks/control/README.md 'Cycle time at ss'; the control/latch/SA resizing that would restore 6 ns is not done (re-layout of control, glue and senseamp)
```
