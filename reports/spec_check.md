# Spec check (sign-off gate)

Written by `make spec` from reports/results.csv (plaquad/spec_check.py); statuses are defined in its docstring.

| row | corner | sign-off bench | measured | limit | brief | margin | unit | status | supporting (bench = value) |
|---|---|---|---|---|---|---|---|---|---|
| read_access | tt | plaquad/tb_pattern@pex | - | 2 | 2 | - | ns | OPEN | - |
| read_access | ss | plaquad/tb_pattern@pex | - | 3.5 | 3.5 | - | ns | OPEN | - |
| read_access | ff | plaquad/tb_pattern@pex | - | 2 | - | - | ns | OPEN | - |
| write_time | tt | plaquad/tb_pattern@pex | - | 1 | 1 | - | ns | OPEN | - |
| write_time | ss | plaquad/tb_pattern@pex | - | 2 | 2 | - | ns | OPEN | - |
| write_time | ff | plaquad/tb_pattern@pex | - | 1 | - | - | ns | OPEN | - |
| bl_swing | tt | plaquad/tb_pattern@pex | - | 100 | 100 | - | mV | OPEN | - |
| bl_swing | ss | plaquad/tb_pattern@pex | - | 100 | 100 | - | mV | OPEN | - |
| bl_swing | ff | plaquad/tb_pattern@pex | - | 100 | 100 | - | mV | OPEN | - |
| bl_swing_mc | tt | plaquad/tb_read_mc | - | 100 | 100 | - | mV | FAIL(no sign-off value) | - |
| bl_swing_mc | ss | plaquad/tb_read_mc | - | 100 | 100 | - | mV | FAIL(no sign-off value) | - |
| bl_swing_mc | ff | plaquad/tb_read_mc | - | 100 | 100 | - | mV | FAIL(no sign-off value) | - |
| read_mc_wrong | tt | plaquad/tb_read_mc | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| read_mc_wrong | ss | plaquad/tb_read_mc | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| read_mc_wrong | ff | plaquad/tb_read_mc | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| sense_offset_3sigma | tt | senseamp/tb_offset | - | 30 | 30 | - | mV | FAIL(no sign-off value) | - |
| sense_offset_3sigma | ss | senseamp/tb_offset | - | 30 | 30 | - | mV | FAIL(no sign-off value) | - |
| sense_offset_3sigma | ff | senseamp/tb_offset | - | 30 | 30 | - | mV | FAIL(no sign-off value) | - |
| read_disturb_flips | tt | colpath/tb_read_disturb | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| read_disturb_flips | ss | colpath/tb_read_disturb | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| read_disturb_flips | ff | colpath/tb_read_disturb | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| read_disturb_flips | wc | colpath/tb_read_disturb | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| strike_tolerant_fail | tt | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ss | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| strike_tolerant_fail | ff | qccm12t/tb_strike@pex | 0 | 0 | 0 | 0 | count | PASS | qccm12t/tb_strike = 0 |
| wake_time | tt | plaquad/tb_sleep_wake@pex | - | 30 | 30 | - | ns | OPEN | - |
| wake_time | ss | plaquad/tb_sleep_wake@pex | - | 30 | 30 | - | ns | OPEN | - |
| wake_time | ff | plaquad/tb_sleep_wake@pex | - | 30 | 30 | - | ns | OPEN | - |
| drv | tt | qccm12t/tb_drv@pex | - | 0.9 | 0.9 | - | V | FAIL(no sign-off value) | - |
| drv | ss | qccm12t/tb_drv@pex | - | 0.9 | 0.9 | - | V | FAIL(no sign-off value) | - |
| drv | ff | qccm12t/tb_drv@pex | - | 0.9 | 0.9 | - | V | FAIL(no sign-off value) | - |
| retention_1v0_fails | tt | qccm12t/tb_drv@pex | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| retention_1v0_fails | ss | qccm12t/tb_drv@pex | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| retention_1v0_fails | ff | qccm12t/tb_drv@pex | - | 0 | 0 | - | count | FAIL(no sign-off value) | - |
| sleep_leak_tt27 | tt27 | qccm12t/tb_leak@pex | - | 20 | 20 | - | nA | FAIL(no sign-off value) | - |
| sleep_leak_ff85 | ff85 | qccm12t/tb_leak@pex | - | 1000 | 1000 | - | nA | FAIL(no sign-off value) | - |
| cell_area_ratio | layout | qccm12t/magic_area | 1.901 | 2.5 | 2.5 | 0.5994 | ratio | PASS | - |
| macro_area | layout | plaquad/magic_area | - | 0.04 | 0.04 | - | mm2 | OPEN | - |
| macro_sleep_tt27 | tt27 | plaquad/tb_sleep_current | - | 20 | - | - | nA | OPEN | - |
| macro_sleep_ff85 | ff85 | plaquad/tb_sleep_current | - | 1000 | - | - | nA | OPEN | - |
| macro_retention_fails | tt | plaquad/tb_retention | - | 0 | 0 | - | count | OPEN | - |
| macro_retention_fails | ss | plaquad/tb_retention | - | 0 | 0 | - | count | OPEN | - |
| macro_retention_fails | ff | plaquad/tb_retention | - | 0 | 0 | - | count | OPEN | - |
| macro_retention_fails | ff85 | plaquad/tb_retention | - | 0 | 0 | - | count | OPEN | - |
| wake_write_time | tt | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| wake_write_time | ss | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| wake_write_time | ff | plaquad/tb_sleep_wake@pex | - | 30 | - | - | ns | OPEN | - |
| read_snm | tt | qccm12t/tb_rsnm | - | 90 | - | - | mV | FAIL(no sign-off value) | - |
| read_snm | ss | qccm12t/tb_rsnm | - | 90 | - | - | mV | FAIL(no sign-off value) | - |
| read_snm | ff | qccm12t/tb_rsnm | - | 90 | - | - | mV | FAIL(no sign-off value) | - |
| write_margin | tt | qccm12t/tb_wmargin | - | 130 | - | - | mV | FAIL(no sign-off value) | - |
| write_margin | ss | qccm12t/tb_wmargin | - | 130 | - | - | mV | FAIL(no sign-off value) | - |
| write_margin | ff | qccm12t/tb_wmargin | - | 130 | - | - | mV | FAIL(no sign-off value) | - |
| strike_tolerant_fail_sleep | tt | qccm12t/tb_strike_sleep | - | 0 | - | - | count | FAIL(no sign-off value) | - |
| strike_tolerant_fail_sleep | ss | qccm12t/tb_strike_sleep | - | 0 | - | - | count | FAIL(no sign-off value) | - |
| strike_tolerant_fail_sleep | ff | qccm12t/tb_strike_sleep | - | 0 | - | - | count | FAIL(no sign-off value) | - |

```
OPEN ITEMS: 19
  [2c] row:read_access: read access signed off on the extracted whole macro (since 2026-12-16) - the macro layout and its extraction do not exist yet; the schematic macro value is shown as supporting
  [2c] row:write_time: write time signed off on the extracted whole macro (since 2026-12-16) - the macro layout and its extraction do not exist yet; the schematic macro value is shown as supporting
  [2c] row:bl_swing: bitline swing at SE signed off on the extracted whole macro (since 2026-12-16) - the macro layout and its extraction do not exist yet; the schematic macro value is shown as supporting
  [2c] row:wake_time: wake (sleep release to first valid read) signed off on the extracted whole macro (since 2026-12-16) - the macro layout and its extraction do not exist yet; the schematic macro value is shown as supporting
  [2c] row:macro_area: macro area from the layout bounding box (since 2026-12-16) - the top plaquad layout does not exist yet
  [2c] macro_layout: top plaquad layout: every block in Magic; drc(full) 0 and KLayout 0; LVS of the whole macro down to its 256 cells (since 2026-12-16) - periphery blocks are being laid out; no top assembly yet
  [2c] macro_pex: extraction of the whole macro and re-simulation at tt ss ff (corner words x3 March C- rows 0 1 14 15 sleep/wake) (since 2026-12-16) - needs the macro layout
  [2c] macro_layout_faults: planted faults on the macro layout run by CI (BL-BLN short; WL open; SA input mis-sized; metal spacing cut; I1/I4 adjacent in the macro's cells) (since 2026-12-16) - needs the macro layout
  [2b] march_32_words: March C- on all 32 words of the macro (today rows 0 1 14 15 = 8 words) (since 2026-12-16) - a 32-word run is 36 min per corner even with shared models; not yet scheduled in the full form
  [3] row:macro_sleep_tt27: whole-macro sleep current tt 27 C <= 20 nA (periphery gated) (since 2026-12-16) - the 1.8 V periphery is not gated in sleep (about 64 nA measured ungated)
  [3] row:macro_sleep_ff85: whole-macro sleep current ff 85 C <= 1 uA (periphery gated) (since 2026-12-16) - the 1.8 V periphery is not gated in sleep (about 11.6 uA measured ungated)
  [3] row:macro_retention_fails: read back of every word after sleep at VRET 1.0 V on the whole macro at tt ss ff ff85 (since 2026-12-16) - no bench yet
  [3] row:wake_write_time: sleep release to first correct write on the extracted macro (since 2026-12-16) - no bench yet; needs the extracted macro
  [3] macro_drv: DRV of the macro (lowest VRET at which every cell holds; 40 mismatch seeds; worst corner) (since 2026-12-16) - no bench yet
  [3] vret_sink: VRET sinks about 32 nA at ff -40 C in sleep (off main header leaks into VDDA); the rail must be specified to sink and source (since 2026-12-16) - found on the schematic macro; no design change yet
  [3] views_lef: LEF of the macro (CLASS BLOCK; pins on tech LEF metals; OBS) placed in OpenROAD (since 2026-12-16) - needs the macro layout
  [3] views_liberty: Liberty per corner characterised on the extracted macro (NLDM; setup/hold; min period; pin cap; leakage; energy) (since 2026-12-16) - not characterised yet
  [3] views_verilog: behavioural Verilog passing the transistor-level vectors in Icarus (since 2026-12-16) - not done yet
  [3] views_datasheet: macro datasheet (pinout; timing diagram; per-corner tables from the gate and Liberty; shmoo; radiation table) and a CACE datasheet for plaquad (since 2026-12-16) - not done yet
```
