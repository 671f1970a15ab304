# Plaquad — a radiation-hardened 16x16 SRAM macro on SKY130

Plaquad is a 256-bit (32 words x 8 bits) SRAM macro for duty-cycled sensor nodes on a
radiation-exposed payload. Its bit cell is the QCCM12T (Yan et al., IEEE Access 2019): four
interlocked input-split inverters I1..I4 with two pairs of access devices. Measured here: it
recovers from a single-node strike on its tolerant nodes (> 1 pC) but has one weak node per stored
value (Qcrit 25-52 fC over corners, 2.5-3.4x our 6T), recovers from the <I2,I3> double strike by
circuit, and needs layout separation for <I1,I3>, <I1,I4>, <I2,I4>, which flip in simulation (see
"Radiation hardness, as measured" below and `docs/hand_analysis.md`). Built with
`sky130_fd_pr__nfet_01v8` / `__pfet_01v8` only, 1.8 V, logic rules, drawn by us (no kit cell).

Organisation: 16 rows x 16 columns of QCCM12T, 4->16 row decoder with word-line drivers,
precharge + 2:1 column mux + write drivers, 8 latch sense amplifiers, a self-timed control with a
replica column, and a pfet header that drops the array to a 1.0 V retention supply in sleep.

## Set-up on a fresh machine (two commands)

Needs ngspice, xschem, magic, netgen, klayout on PATH, python3.11, and `PDK_ROOT` pointing at a
folder with `sky130A`. The Makefile makes its own venv (`build/venv`, pinned `requirements.txt`).

    make          # main job: sign-off campaign (all benches, corners, reports, the gate)
    make test     # the test suite (what CI runs via .ci/run)

Also: `make open` (the open list), `make spec` (re-run the gate on the committed results),
`make release` (refuses while the open list holds an item).

Per step: `make sim|drc|lvs|pex BLOCK=<cell or block>` writes only into `build/<name>/<step>/`.
Package note: every package named in the brief is served by PyPI (cace 2.13, spicelib 1.6, klayout
0.30, numpy, pandas, pytest); none had to be replaced.

## Radiation hardness, as measured (not as claimed)

- **Single-node strikes** (reports/qcrit.md, bulk130 pulse, 5/100 ps): in each stored value QCCM12T
  has ONE weak node that flips at a modest charge: I4 when the cell stores 1, I1 when it stores 0
  (the paper names this node weak too). Qcrit 37.4 / 25.2 / 52.3 fC (tt / ss / ff), against 12.4 /
  10.0 / 15.5 fC for our 6T. Every other node of QCCM12T survives 1 pC. The row
  `strike_tolerant_fail` counts the tolerant nodes only (the brief's "recovers on every tolerant
  node"); the weak node is not a tolerant node and is reported, not hidden.
- **Node pairs** (reports/recovery_matrix.md): <I2,I3> recovers by circuit. <I1,I3>, <I1,I4> and
  <I2,I4> FLIP in simulation: the paper's claim for them holds only by layout separation, so they are
  drawn >= 1.5 um apart and checked by `plaquad/spacing_check.py` (measured minimum: I1/I3 1.55 um -
  0.05 um of margin -, I1/I4 2.90 um, I2/I4 1.73 um). <I1,I2> and <I3,I4> flip, as the brief says.
- In sleep (1.0 V array supply) the weak node's Qcrit drops to about 9-11 fC: see the open list
  until the strike-in-sleep bench signs it off.

## Figures: the sign-off gate

Every row of `spec/spec.csv` names one sign-off bench (the most complete circuit that measures it:
the whole macro, the extracted view where one exists); supporting benches are shown beside it, never
instead. The table below is written by `make` / `make spec` from the committed results summary
`reports/results.csv` (each row stamped with a digest of the netlist or layout it was measured on),
never by hand; a test fails when it differs from what the gate writes. A figure not yet met or not
yet measured stays on the one open list `spec/open_items.csv`, printed by `make open` and at the end
of every CI run; `make release` refuses while it holds an item.

<!-- gate:begin (written by `make spec` from reports/results.csv; do not edit) -->

Gate: **FAIL** - 4 of 56 row/corner entries signed off, 22 open; 19 items on the open list (spec/open_items.csv). Limits beside the brief's figure ('-': not a brief figure); every value is the sign-off bench's, supporting benches beside it.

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

Open list:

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

<!-- gate:end -->

## Where things are

    spec/            the one spec table (spec.csv), corners, fixed recovery table, layout rules
    cells/<name>/    bit cells: sram6t qccm10t qccm12t dice dnu16t (xschem/, mag/, cace/, README)
    blocks/<name>/   colpath senseamp rowdec control header array plaquad
    plaquad/         runners and checks (netlist, ngspice, strike, bench_*, layout_flow,
                     spacing_check, spec_check, faults*)
    tests/           numbered bottom-up: 00 gate, 01 cell, 02 cell layout, 03 column,
                     04 array, 05 periphery, 06 macro
    docs/            hand analysis (fixes the recovery table and the limits)
    reports/         measured reports and plots written by the benches
