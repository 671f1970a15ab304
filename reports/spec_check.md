# Spec check (sign-off gate)

Written by `make spec` from reports/results.csv (plaquad/flow/spec_check.py); statuses are defined in its docstring.

| row | corner | sign-off bench | measured | limit | brief | margin | unit | status | supporting (bench = value) |
|---|---|---|---|---|---|---|---|---|---|
| read_access | tt | plaquad/tb_pattern@pex | 1.43 | 2 | 2 | 0.5698 | ns | PASS | colpath/tb_read = 0.9265; plaquad/tb_pattern = 0.8017 |
| read_access | ss | plaquad/tb_pattern@pex | 2.27 | 3.5 | 3.5 | 1.23 | ns | PASS | colpath/tb_read = 1.413; plaquad/tb_pattern = 1.343 |
| read_access | ff | plaquad/tb_pattern@pex | 0.9685 | 2 | - | 1.031 | ns | PASS | colpath/tb_read = 0.6714; plaquad/tb_pattern = 0.5177 |
| write_time | tt | plaquad/tb_pattern@pex | 0.46 | 1 | 1 | 0.54 | ns | PASS | colpath/tb_write = 0.2669; plaquad/tb_pattern = 0.3952; qccm12t/tb_write@pex = 0.4529 |
| write_time | ss | plaquad/tb_pattern@pex | 0.6433 | 2 | 2 | 1.357 | ns | PASS | colpath/tb_write = 0.567; plaquad/tb_pattern = 0.6217; qccm12t/tb_write@pex = 0.7655 |
| write_time | ff | plaquad/tb_pattern@pex | 0.3342 | 1 | - | 0.6658 | ns | PASS | colpath/tb_write = 0.1459; plaquad/tb_pattern = 0.3094; qccm12t/tb_write@pex = 0.3151 |
| write_wl_pulse | tt | plaquad/tb_pattern@pex | 2.026 | 1 | - | 1.026 | ns | PASS | - |
| write_wl_pulse | ss | plaquad/tb_pattern@pex | 2.97 | 2 | - | 0.9704 | ns | PASS | - |
| write_wl_pulse | ff | plaquad/tb_pattern@pex | 1.399 | 1 | - | 0.3986 | ns | PASS | - |
| bl_swing | tt | plaquad/tb_pattern@pex | 346.7 | 100 | 100 | 246.7 | mV | PASS | colpath/tb_read = 688.1; plaquad/tb_pattern = 367.4 |
| bl_swing | ss | plaquad/tb_pattern@pex | 345.6 | 100 | 100 | 245.6 | mV | PASS | colpath/tb_read = 350.8; plaquad/tb_pattern = 315.3 |
| bl_swing | ff | plaquad/tb_pattern@pex | 253.3 | 100 | 100 | 153.3 | mV | PASS | colpath/tb_read = 1193; plaquad/tb_pattern = 396.7 |
| bl_swing_mc | tt | plaquad/tb_read_mc | 216.4 | 100 | 100 | 116.4 | mV | PASS | - |
| bl_swing_mc | ss | plaquad/tb_read_mc | 175.8 | 100 | 100 | 75.85 | mV | PASS | - |
| bl_swing_mc | ff | plaquad/tb_read_mc | 233.7 | 100 | 100 | 133.7 | mV | PASS | - |
| read_mc_wrong | tt | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| read_mc_wrong | ss | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| read_mc_wrong | ff | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| sense_offset_3sigma | tt | senseamp/tb_offset@pex | 11.16 | 30 | 30 | 18.84 | mV | PASS | senseamp/tb_offset = 13.41 |
| sense_offset_3sigma | ss | senseamp/tb_offset@pex | 10.76 | 30 | 30 | 19.24 | mV | PASS | senseamp/tb_offset = 13.45 |
| sense_offset_3sigma | ff | senseamp/tb_offset@pex | 10.95 | 30 | 30 | 19.05 | mV | PASS | senseamp/tb_offset = 13.61 |
| read_disturb_flips | tt | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | ss | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | ff | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| read_disturb_flips | wc | colpath/tb_read_disturb | 0 | 0 | 0 | 0 | count | PASS | - |
| strike_tolerant_fail | tt | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ss | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ff | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| wake_time | tt | plaquad/tb_sleep_wake@pex | 14.84 | 30 | 30 | 15.16 | ns | PASS | plaquad/tb_sleep_wake = 13.44 |
| wake_time | ss | plaquad/tb_sleep_wake@pex | 16.23 | 30 | 30 | 13.77 | ns | PASS | plaquad/tb_sleep_wake = 14.25 |
| wake_time | ff | plaquad/tb_sleep_wake@pex | 14.02 | 30 | 30 | 15.98 | ns | PASS | plaquad/tb_sleep_wake = 12.99 |
| drv | tt | plaquad/tb_drv_array@pex | 0.5688 | 0.9 | 0.9 | 0.3312 | V | PASS | qccm12t/tb_drv@pex = 0.34 |
| drv | ss | plaquad/tb_drv_array@pex | 0.6081 | 0.9 | 0.9 | 0.2919 | V | PASS | qccm12t/tb_drv@pex = 0.37 |
| drv | ff | plaquad/tb_drv_array@pex | 0.5224 | 0.9 | 0.9 | 0.3776 | V | PASS | qccm12t/tb_drv@pex = 0.31 |
| drv | wc | plaquad/tb_drv_array@pex | 0.7881 | 0.9 | 0.9 | 0.1119 | V | PASS | plaquad/tb_drv_array = 0.7932 |
| retention_1v0_fails | tt | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ss | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ff | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| sleep_leak_tt27 | tt27 | qccm12t/tb_leak@pex | 3.088 | 20 | 20 | 16.91 | nA | PASS | - |
| sleep_leak_ff85 | ff85 | qccm12t/tb_leak@pex | 757.8 | 1000 | 1000 | 242.2 | nA | PASS | - |
| cell_area_ratio | layout | qccm12t/magic_area | 1.901 | 2.5 | 2.5 | 0.5994 | ratio | PASS | - |
| macro_area | layout | plaquad/magic_area | 0.01371 | 0.04 | 0.04 | 0.02629 | mm2 | PASS | - |
| macro_sleep_tt27 | tt27 | plaquad/tb_sleep_current@pex | 7.94 | 20 | - | 12.06 | nA | PASS | plaquad/tb_sleep_current = 8.318 |
| macro_sleep_ff85 | ff85 | plaquad/tb_sleep_current@pex | 778.8 | 1000 | - | 221.2 | nA | PASS | plaquad/tb_sleep_current = 779.2 |
| macro_retention_fails | tt | plaquad/tb_retention@pex | 0 | 0 | 0 | 0 | count | PASS | plaquad/tb_retention = 0 |
| macro_retention_fails | ss | plaquad/tb_retention@pex | 0 | 0 | 0 | 0 | count | PASS | plaquad/tb_retention = 0 |
| macro_retention_fails | ff | plaquad/tb_retention@pex | 0 | 0 | 0 | 0 | count | PASS | plaquad/tb_retention = 0 |
| macro_retention_fails | ff85 | plaquad/tb_retention@pex | 0 | 0 | 0 | 0 | count | PASS | plaquad/tb_retention = 0 |
| wake_write_time | tt | plaquad/tb_sleep_wake@pex | 19.89 | 30 | - | 10.11 | ns | PASS | - |
| wake_write_time | ss | plaquad/tb_sleep_wake@pex | 22.71 | 30 | - | 7.289 | ns | PASS | - |
| wake_write_time | ff | plaquad/tb_sleep_wake@pex | 19.4 | 30 | - | 10.6 | ns | PASS | - |
| read_snm | tt | qccm12t/tb_rsnm@pex | 259.7 | 90 | - | 169.7 | mV | PASS | qccm12t/tb_rsnm = 274.7 |
| read_snm | ss | qccm12t/tb_rsnm@pex | 264.3 | 90 | - | 174.3 | mV | PASS | qccm12t/tb_rsnm = 274 |
| read_snm | ff | qccm12t/tb_rsnm@pex | 247.9 | 90 | - | 157.9 | mV | PASS | qccm12t/tb_rsnm = 264 |
| write_margin | tt | qccm12t/tb_wmargin@pex | 522 | 130 | - | 392 | mV | PASS | qccm12t/tb_wmargin = 526.7 |
| write_margin | ss | qccm12t/tb_wmargin@pex | 349 | 130 | - | 219 | mV | PASS | qccm12t/tb_wmargin = 354 |
| write_margin | ff | qccm12t/tb_wmargin@pex | 691.8 | 130 | - | 561.8 | mV | PASS | qccm12t/tb_wmargin = 693.9 |
| strike_tolerant_fail_sleep | tt | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| strike_tolerant_fail_sleep | ss | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| strike_tolerant_fail_sleep | ff | qccm12t/tb_strike_sleep@pex | 0 | 0 | - | 0 | count | PASS | qccm12t/tb_strike_sleep = 0 |
| precharge_time | tt | plaquad/tb_precharge | 1.166 | 3 | - | 1.834 | ns | PASS | - |
| precharge_time | ss | plaquad/tb_precharge | 1.302 | 3 | - | 1.698 | ns | PASS | - |
| precharge_time | ff | plaquad/tb_precharge | 1.03 | 3 | - | 1.97 | ns | PASS | - |

```
OPEN ITEMS: 10
  [3] input_hold: macro ADDR/DIN/WE hold on the extracted macro 0.825 / 1.120 / 0.700 ns at tt / ss / ff exceeds an hd dfxtp_1 clock-to-Q at every corner: a bare flop-to-macro path fails hold (slack -0.512 / -0.510 / -0.496 ns, views/README.md); integrators must hold-buffer (the tests' tiny design needs two sky130_fd_sc_hd__dlygate4sd3_1 in series per input: with one, ff hold slack is -0.13 ns) (since 2026-12-16) - the input latches close one NOR + two buffers after CLK; on the schematic macro the ff hold was 0.187 ns (9 ps short), the extracted wiring made it 0.64-0.70 ns at ff; a data-path delay in pq_dlat would trade the negative setup for hold; tests/test_07_views_liberty keeps the bare path measured
  [2c] ss_cycle: the macro needs an 8 ns clock period at ss (6 ns at tt/ff): the extracted write cycle at ss ends 5.4 ns after CLK (WL on 2.2 ns past the flip; ACT reset 0.8 ns through the 0.42 um GAB pfet; latch enable ~1 ns) and the sense amp resolves 1.9 ns after SE (0.42 um tail nfet) (since 2026-12-16) - found on the extracted macro (2026-12-16); benches clock ss at 8 ns with the hand analysis in blocks/control/README.md 'Cycle time at ss'; the control/latch/SA resizing that would restore 6 ns is not done (re-layout of control, glue and senseamp)
  [3] shmoo_pex: minimum clock period over VDD x corner on the EXTRACTED macro (reports/macro_shmoo.md is the schematic gated macro's: tt 2.20 / ss 3.22 / ff 1.57 ns at the corners' own VDD; the extracted macro is far slower: the tt Liberty on the extracted macro gives a 5.325 ns minimum period (reports of 2026-12-16, with write -> read-back in the trial) and CLK->DOUT 2.8-3.3 ns against 1.6-1.7 ns on the schematic) (since 2026-12-16) - an extracted shmoo point costs ~10x a schematic one (the extracted runs take 25-60 min each on this machine); the extracted minimum period at each corner's own VDD is the Liberty's (views_char min_period, --pex). The schematic-vs-extracted gap (WL->SA +68-89 %, reports/macro_pex.md) is itself a design item: the supply rails explain only 9-16 % of it (reports/macro_ir.md: ideal rails move read access -4 to -7 %), so it sits in the signal wiring (see ss_cycle)
  [3] data_slew: Liberty default_max_transition 1.5 ns on ADDR/DIN/WE/CE/SLEEP, but their setup/hold/recovery were searched with 0.03 ns input edges: input slews above that are not characterised (since 2026-12-17) - found while the Liberty files were characterised; either a max_transition on the data pins equal to the characterised edge or setup/hold searched at slower edges (views_char)
  [4] macro_wiring_estimate: the schematic macro's control-line wiring is estimated (bench_macro._wire_caps: 0.15 fF/um x 2 cell widths x 16 columns on PCHB, SE, WEN_DRV and the like; 2 fF SAIN; lumped gate fan-out), and that macro signs off bl_swing_mc, read_mc_wrong and precharge_time (since 2026-12-17) - a stated bench assumption, not a fallback for a missing extraction (those now stop the bench); these rows move to the extracted macro in issue 21
  [4] lenient_parsers: parsers that read a missing measurement as NaN instead of failing the run by name: bench_cell (write/read/leak), bench_header (t50), cace_run (RESULT lines), views_char, array_flow, rowdec_layout, column_layout, control_act_margin, strike, bench_margin; each NaN is FAIL(no result) at the gate, never a pass, but the run does not stop naming the deck and the measurement (since 2026-12-17) - ngspice.run now fails every one of them on a non-zero exit or a count-limit line; the strict expect= list (ngspice.measurements) is used by the macro, column, periphery, header-op and sleep benches so far
  [4] report_plots_unrecorded: the recorded report inputs of bench_macro_ir (worst-stage plot), bench_read_mc (per-seed histograms) and bench_macro_drv (per-seed VDDA curves) hold no per-seed values or waveforms: tests/test_08_report_writers.py runs those plot branches on empty data (since 2026-12-17) - those inputs were transcribed from the committed reports (the full runs take hours); the next full run's report_input.json replaces them
  [4] writers_outside_campaign: bench_header.write_report and control_pex_bench.write_summary are not called by the campaign, so they have no recorded input and no run in CI; macro_report.write_speed is called by nothing (since 2026-12-17) - the campaign's own writers all run in CI (tests/test_08_report_writers.py); these three are reached only by their blocks' own commands
  [4] resume_rowless: a resumed campaign (make, run again) always re-runs bench_macro_ir, bench_timing, bench_shmoo and the short bench_macro_drv: their rows name no circuit, so no digest can show them fresh (since 2026-12-17) - each needs its own list of the circuits it simulates before it can be skipped
  [4] campaign_time_bound: the main job's time in the README (python -m plaquad.flow.campaign times) is partly a lower bound: bench_layout and bench_timing record no time, bench_sleep records only ngspice time, bench_strike's extracted part is untimed (since 2026-12-17) - the benches write their wall time into their reports from the next full run on
```
