# Spec check (sign-off gate)

Written by `make spec` from reports/results.csv (plaquad/flow/spec_check.py); statuses are defined in its docstring.

| row | corner | sign-off bench | measured | limit | brief | margin | unit | status | supporting (bench = value) |
|---|---|---|---|---|---|---|---|---|---|
| read_access | tt | plaquad/tb_pattern@pex | 1.431 | 2 | 2 | 0.5685 | ns | PASS | colpath/tb_read = 0.9265; plaquad/tb_pattern = 0.8041 |
| read_access | ss | plaquad/tb_pattern@pex | 2.269 | 3.5 | 3.5 | 1.231 | ns | PASS | colpath/tb_read = 1.413; plaquad/tb_pattern = 1.347 |
| read_access | ff | plaquad/tb_pattern@pex | 0.9696 | 2 | - | 1.03 | ns | PASS | colpath/tb_read = 0.6714; plaquad/tb_pattern = 0.5181 |
| write_time | tt | plaquad/tb_pattern@pex | 0.4474 | 1 | 1 | 0.5526 | ns | PASS | colpath/tb_write = 0.2669; plaquad/tb_pattern = 0.4395; qccm12t/tb_write@pex = 0.4529 |
| write_time | ss | plaquad/tb_pattern@pex | 0.644 | 2 | 2 | 1.356 | ns | PASS | colpath/tb_write = 0.567; plaquad/tb_pattern = 0.6781; qccm12t/tb_write@pex = 0.7655 |
| write_time | ff | plaquad/tb_pattern@pex | 0.3342 | 1 | - | 0.6658 | ns | PASS | colpath/tb_write = 0.1459; plaquad/tb_pattern = 0.3211; qccm12t/tb_write@pex = 0.3151 |
| bl_swing | tt | plaquad/tb_pattern@pex | 350.4 | 100 | 100 | 250.4 | mV | PASS | colpath/tb_read = 688.1; plaquad/tb_pattern = 475.4 |
| bl_swing | ss | plaquad/tb_pattern@pex | 373.1 | 100 | 100 | 273.1 | mV | PASS | colpath/tb_read = 350.8; plaquad/tb_pattern = 423.8 |
| bl_swing | ff | plaquad/tb_pattern@pex | 269.7 | 100 | 100 | 169.7 | mV | PASS | colpath/tb_read = 1193; plaquad/tb_pattern = 476.5 |
| bl_swing_mc | tt | plaquad/tb_read_mc | 216.4 | 100 | 100 | 116.4 | mV | PASS | - |
| bl_swing_mc | ss | plaquad/tb_read_mc | - | 100 | 100 | - | mV | OPEN(FAIL(no result)) | - |
| bl_swing_mc | ff | plaquad/tb_read_mc | 233.7 | 100 | 100 | 133.7 | mV | PASS | - |
| read_mc_wrong | tt | plaquad/tb_read_mc | 0 | 0 | 0 | 0 | count | PASS | - |
| read_mc_wrong | ss | plaquad/tb_read_mc | 1 | 0 | 0 | -1 | count | OPEN(FAIL) | - |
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
| wake_time | tt | plaquad/tb_sleep_wake@pex | 14.84 | 30 | 30 | 15.16 | ns | PASS | plaquad/tb_sleep_wake = 2.421 |
| wake_time | ss | plaquad/tb_sleep_wake@pex | 16.23 | 30 | 30 | 13.77 | ns | PASS | plaquad/tb_sleep_wake = 3.227 |
| wake_time | ff | plaquad/tb_sleep_wake@pex | 14.02 | 30 | 30 | 15.98 | ns | PASS | plaquad/tb_sleep_wake = 1.98 |
| drv | tt | plaquad/tb_drv_array@pex | 0.5688 | 0.9 | 0.9 | 0.3312 | V | PASS | qccm12t/tb_drv@pex = 0.34 |
| drv | ss | plaquad/tb_drv_array@pex | 0.6081 | 0.9 | 0.9 | 0.2919 | V | PASS | qccm12t/tb_drv@pex = 0.37 |
| drv | ff | plaquad/tb_drv_array@pex | 0.5197 | 0.9 | 0.9 | 0.3803 | V | OPEN(FAIL(runs)) (2 of 40 MC runs) | qccm12t/tb_drv@pex = 0.31 |
| drv | wc | plaquad/tb_drv_array@pex | 0.7881 | 0.9 | 0.9 | 0.1119 | V | PASS | plaquad/tb_drv_array = 0.7932 |
| retention_1v0_fails | tt | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ss | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| retention_1v0_fails | ff | qccm12t/tb_drv@pex | 0 | 0 | 0 | 0 | count | PASS | - |
| sleep_leak_tt27 | tt27 | qccm12t/tb_leak@pex | 3.088 | 20 | 20 | 16.91 | nA | PASS | - |
| sleep_leak_ff85 | ff85 | qccm12t/tb_leak@pex | 757.8 | 1000 | 1000 | 242.2 | nA | PASS | - |
| cell_area_ratio | layout | qccm12t/magic_area | 1.901 | 2.5 | 2.5 | 0.5994 | ratio | PASS | - |
| macro_area | layout | plaquad/magic_area | 0.01371 | 0.04 | 0.04 | 0.02629 | mm2 | PASS | - |
| macro_sleep_tt27 | tt27 | plaquad/tb_sleep_current | 8.318 | 20 | - | 11.68 | nA | PASS | - |
| macro_sleep_ff85 | ff85 | plaquad/tb_sleep_current | 779.2 | 1000 | - | 220.8 | nA | PASS | - |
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
| precharge_time | tt | plaquad/tb_precharge | 1.166 | 3 | - | 1.834 | ns | PASS | - |
| precharge_time | ss | plaquad/tb_precharge | 1.302 | 3 | - | 1.698 | ns | PASS | - |
| precharge_time | ff | plaquad/tb_precharge | 1.03 | 3 | - | 1.97 | ns | PASS | - |

```
OPEN ITEMS: 19
  [1b] row:drv@ff: macro DRV at ff 1.98 V -40 C on the extracted array + header measured with 2 mismatch seeds x 2 patterns, not 40 (since 2026-12-17) - -40 C costs ~4 min of CPU per seed on the extracted array (7-15 s at 27 / 125 C): the ramp runs to a lower VRET and the leakage that moves the nodes is 2-3 decades smaller; 40 seeds x 2 patterns is ~5 h of CPU. ff -40 C is the corner furthest from the limit (nominal 0.48 V on the schematic view; reports/macro_drv.md); tt / ss / worst corner carry 40 seeds
  [2b] row:read_mc_wrong@ss: 1 of 40 process+mismatch MC samples at ss gives no read: seed 17 has no solution at all (uic start: 'timestep too small' at the initial time point after 34 min; from its own operating point: gmin, source stepping and transient op all fail); the other 39 read right (since 2026-12-16) - session 4 on the gated top at the 8 ns ss period: seeds 9 and 36 (the old 2 wrong) now read right through the operating-point retry; seed 17 is a sample ngspice cannot solve (ss spread stacked on the ss corner, 125 C), not a wrong read of a simulated circuit; not yet analysed which device parameters make it singular
  [2b] row:bl_swing_mc@ss: bl_swing_mc at ss has no mean-3sigma: 39 of 40 samples give a swing (seed 17 unsolvable, above) (since 2026-12-16) - as row:read_mc_wrong@ss; the smallest swing over the 39 solved samples is 210 mV (reports/macro_read_mc.md)
  [3] row:wake_write_time: sleep release to first correct write on the extracted macro (since 2026-12-16) - the sign-off view (plaquad/tb_sleep_wake@pex from bench_sleep's extracted form) was not run in session 4's campaign (stopped for CPU); the periphery-gate helper's extracted run on its branch wrote right after the wake at tt / ff / ff 85 C (19.9 / 19.4 / 19.5 ns) and failed at ss because bench_sleep still clocked ss at 6 ns; bench_sleep now uses bench_macro.period() (8 ns at ss); schematic supporting values 19.1 / 19.6 / 18.8 ns
  [2c] macro_pex_patterns: extracted macro: March C- (rows 0 1 14 15) and the all0/all1 corner words not run in session 4's sign-off run, and tb_sleep_wake@pex ran with the CI hold (60 ns asleep, VDDA settled; the schematic form holds 200 ns) (since 2026-12-16) - session 4 ran the extracted form as checkerboard corner words + tb_sleep_wake (60 ns hold) at tt/ss/ff on a machine loaded 20-30 (1 h wall, reports/macro_pex.md); `python -m plaquad.benches.bench_macro_pex --march` runs the rest (~1 h a corner for March)
  [2b] march_32_words: March C- on all 32 words of the macro (today rows 0 1 14 15 = 8 words) (since 2026-12-16) - a 32-word run is 36 min per corner even with shared models; not yet scheduled in the full form
  [3] vret_sink: VRET takes back VDDA's charge at every sleep entry (~1.9 pC; peak 0.9 mA; sinks > 1 nA for ~450 ns at ff -40 C) and the retention pfet's off-current while active (0.5 nA at ff 85 C); asleep it sources (+1.6 nA ff -40 C; +754 nA ff 85 C): the rail must be specified to sink and source (since 2026-12-16) - measured after the header redraw (reports/header.md tb_sleep_entry): the 26-32 nA seen 150-200 ns into the macro's sleep was this entry tail; not the off main header (0.021 nA into VDDA at ff -40 C before the redraw; 0.002 nA now); no VRET rail spec in the datasheet/views yet
  [3] views_liberty: Liberty ss_125C_1v62 and ff_n40C_1v98 (timing, pin cap, energy) still from the SCHEMATIC macro of before control fix d610b16 and before the periphery gate: optimistic - their min_period (5.16 / 2.63 ns) and CLK->DOUT are not the extracted macro's (extracted ss needs an 8 ns period; extracted tt CLK->DOUT 2.8-3.3 ns against 1.5-1.8 ns on the schematic); tt_025C_1v80 is characterised on the extracted R+C macro (views/README.md) (since 2026-12-16) - session 4: views_char runs on the extracted macro (--pex; harness = bench on the tt corner words); the extracted ss/ff characterisations (~4x the schematic's ngspice time) did not finish inside the session on a machine loaded 20-30
  [3] input_hold: macro ADDR/DIN/WE hold 0.187 ns at ff -40 C exceeds an hd dfxtp_1 clock-to-Q (0.178 ns): a bare flop-to-macro path fails hold by 9 ps; integrators must hold-buffer (since 2026-12-16) - the input latches close one NOR + two buffers after CLK; a data-path delay in pq_dlat would trade the 0.05 ns of negative setup for hold; tests/test_07_views_liberty keeps the bare path measured
  [3] clk_slew: CLK edges slower than 0.2 ns (20-80 %) are not characterised: at tt a 0.45 ns edge launched no access (since 2026-12-16) - measured before control fix d610b16 (longer-L start delay); Liberty sets CLK max_transition 0.2 ns
  [2b] pch_pfet_min_uncaught: a minimum-width precharge pfet still restores within the 3 ns window at the 6 ns cycle (2.54 ns at ss): only LVS catches it (since 2026-12-16) - the precharge row is held at the benches' 6 ns cycle; a shorter characterised minimum period would tighten the budget
  [2b] write_pulse_vs_limit: the control's write WL pulse (1.49 / 0.70 ns at ss / ff on the block bench) no longer covers the spec's write-time limit (2 / 1 ns): a cell as slow as the limit allows would not be written (since 2026-12-16) - a longer write stretch made the extracted control's SE fire into the next read at ss; needs the SE set gated by the cycle (blocks/control/README.md)
  [2b] replica_half_ci: the halved-replica fault (8 of 14 idle replica cells removed) fails no gate row: the full-form 40-seed macro MC gives bl_swing_mc 179 mV mean-3s at tt (> 100; reports/macro_read_mc.md) and the nominal swing stays above 100 mV (since 2026-12-16) - corrected in session 4 (the earlier text said the full-form MC failed it; its own report says PASS): the swing margin of the 1.68 um detector is large enough that half a replica still leaves > 100 mV. Caught today only by LVS (device count) and by test_06's relative check (swing cut > 1/3 against the good macro); a gate row on SE timing against the real bitline (e.g. a minimum swing-per-offset ratio) is not defined
  [2b] macro_report: reports/macro.md (schematic whole-macro report) still shows figures from before the control fix d610b16 (since 2026-12-16) - bench_macro (the schematic whole-macro bench: corner words x 3 patterns, 8-word March C-, tb_sleep_wake, faults) was started on the gated top in session 4 and stopped for CPU (the extracted sign-off runs came first); its supporting rows in the gate (plaquad/tb_pattern, plaquad/tb_sleep_wake) are from the ungated top; re-run `python -m plaquad.flow.campaign --only bench_macro`
  [2c] supply_ir: supply resistance tails inside blocks on the extracted macro (VDD up to 744 ohm / VSS up to 565 ohm; rowdec p95 313 / 459 ohm); IR drop under switching not analysed (since 2026-12-16) - found by the macro supply-resistance check (reports/macro_layout.md); no block rail was widened yet
  [2c] ss_cycle: the macro needs an 8 ns clock period at ss (6 ns at tt/ff): the extracted write cycle at ss ends 5.4 ns after CLK (WL on 2.2 ns past the flip; ACT reset 0.8 ns through the 0.42 um GAB pfet; latch enable ~1 ns) and the sense amp resolves 1.9 ns after SE (0.42 um tail nfet) (since 2026-12-16) - found on the extracted macro in session 4; benches clock ss at 8 ns with the hand analysis in blocks/control/README.md 'Cycle time at ss'; the control/latch/SA resizing that would restore 6 ns is not done (re-layout of control, glue and senseamp)
  [3] shmoo_pex: minimum clock period over VDD x corner on the EXTRACTED macro (reports/macro_shmoo.md is the schematic macro's: tt 2.20 / ss 3.18 / ff 1.54 ns at the corners' own VDD) (since 2026-12-16) - the extracted macro fails at ss at the 6 ns cycle (row:read_access@ss); a shmoo of it waits for that fix. The schematic shmoo took 104 runs / 134 ngspice-min; bench_shmoo runs the schematic netlist only
  [3] views_wake_recovery: Liberty recovery SLEEP fall -> CLK rise and the Verilog model's T_WAKE still 0 (characterised on the ungated macro); the gated macro needs the first CLK >= 12 ns after the release (since 2026-12-16) - blocks/pgate holds the decoder's WLENG low until VDDP is back and its delay chain has run (SLPX falls 2.3 / 3.3 / 5.0 ns after the release at ff / tt / ss on the schematic and 8.0 ns at ss extracted; reports/sleep.md and sleep_pex.md); the benches start the first access 12 ns after the release; views/ not re-characterised here (views_liberty)
  [3] header_mret: blocks/header's retention pfet MRET (L 0.18 W 6, on in sleep) is slow at ss -40 C: 206 kohm, VDDA reaches VRET + 50 mV 366 ns after SLEEP (the header CACE's window reads 1.071 V > 1.05 V); L 0.15 W 4 enters in 157 ns but leaks 24 nA from VDDA into VRET while awake at ff 85 C (since 2026-12-16) - found by the header redraw helper after the sign-off campaign of session 4 had started on L 0.18 W 6 (reports/header.md is to be re-run with the MRET study); the choice (size, or a longer specified entry time at ss -40 C) and the campaign re-run are left to the next session
```
