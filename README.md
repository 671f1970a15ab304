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
folder with `sky130A`; the tests also use openroad, sta, iverilog, vvp, verilator and GNU time
(`.ci/run` installs the Debian ones when missing and names any other that is missing). The
Makefile makes its own venv (`build/venv`, pinned `requirements.txt`).

    make          # main job: sign-off campaign (all benches, corners, reports, the gate): many hours
    make short    # the same benches in their short (CI) forms, into build/short/ only: under an hour
    make test     # the test suite (what CI runs via .ci/run)

Also: `make faults` (the planted faults whose catcher is a full-form run, tests marked `full`:
tests/faults/README.md), `make open` (the open list), `make spec` (re-run the gate on the committed results),
`make release` (refuses while the open list holds an item, the gate fails or cannot read its
inputs), `make times` (the benches' recorded run times, below).

### The main job (`make`)

`make` runs the 18 benches of `plaquad/flow/campaign.py` bottom-up (cells, column, periphery, the
schematic macro, the extracted macro), merges each bench's rows into `reports/results.csv`, then
writes the gate table (below, `reports/spec_check.md`) and the macro datasheet. It prints as it
goes, each line with the time of day: `bench i of 18: <module> (last recorded time ...)`, why it
runs or is skipped, and `<module> done in T, elapsed E`. A bench that raises stops the job with
exit 1 naming it. Run again, it takes up where it stopped: a bench is skipped when it completed
in an earlier run (record `build/campaign/<module>.json`, written after its results were merged),
its module's source is unchanged and every circuit its rows name has the same digest
(`plaquad/flow/provenance.py`; an unknown digest is never fresh); `make FORCE=1` runs every bench.

The full job's time on this machine, summed from the benches' recorded run times: each committed
report states its run's wall time (or, where that run re-measured earlier simulations, the
ngspice time behind it, counted here divided by the processes the report names).
`python -m plaquad.flow.campaign times` prints this table from the reports; the date is that of
the commit that wrote the report's time line. Where a report holds only ngspice time, or only part
of a bench's run is timed, the share is a lower bound. It comes to roughly 14 hours.

<!-- times:begin (written by `python -m plaquad.flow.campaign times --readme README.md`) -->

| bench | recorded wall (min) | ngspice time (min) | share of a fresh job (min) | from (report, date) | note |
|---|---|---|---|---|---|
| bench_strike | 3.8 | - | 3.8 | reports/recovery_matrix.md (wall, 2026-12-16); reports/qcrit.md (wall, 2026-12-16) | the extracted cell's matrix and Qcrit (recovery_matrix_pex.md) have no recorded time |
| bench_layout | - | - | - | no recorded time |  |
| bench_cell | 6.5 | - | 6.5 | reports/cell_figures.md (wall, 2026-12-16) |  |
| bench_margin | 5.0 | - | 5.0 | reports/cell_margins.md (wall, 2026-12-16) | sum of the per-corner runs; the butterfly and sensitivity studies not timed |
| bench_strike_sleep | 3.9 | - | 3.9 | reports/strike_sleep.md (wall, 2026-12-16) |  |
| bench_column | 14.0 | - | 14.0 | reports/column.md (wall, 2026-12-16) |  |
| bench_offset_pex | 5.5 | - | 5.5 | reports/sense_offset_pex.md (wall, 2026-12-17) |  |
| bench_periphery | 14.2 | - | 14.2 | reports/periphery.md (wall, 2026-12-16) |  |
| bench_macro | 136.1 | - | 136.1 | reports/macro.md (wall, 2026-12-17) |  |
| bench_precharge | 12.6 | - | 12.6 | reports/macro_precharge.md (wall, 2026-12-16) |  |
| bench_read_mc | 8.9 | 142.4 | 71.2 (ngspice / 2) | reports/macro_read_mc.md (wall, 2026-12-16); reports/macro_read_mc.md (ngspice, 2026-12-16) | its recorded call re-ran ss only (tt, ff carried): the ngspice time of the three corners, 2 at a time |
| bench_macro_layout | 4.8 | - | 4.8 | reports/macro_layout.md (wall, 2026-12-16) | KLayout DRC and netgen LVS; Magic DRC not timed |
| bench_macro_pex | 0.2 | 366.0 | 91.5 (ngspice / 4) | reports/macro_pex.md (wall, 2026-12-17); reports/macro_pex.md (ngspice, 2026-12-17) | its recorded run re-measured earlier simulations (REUSE): their ngspice time, 4 at a time |
| bench_macro_ir | 0.2 | 58.8 | 29.4 (ngspice / 2) | reports/macro_ir.md (wall, 2026-12-17); reports/macro_ir.md (ngspice, 2026-12-17) | its recorded run re-measured earlier simulations (--reuse): their ngspice time, 2 at a time |
| bench_sleep | - | 368.9 | 184.4 (ngspice / 2) | reports/sleep.md (ngspice, 2026-12-17); reports/sleep_pex.md (ngspice, 2026-12-17) | no wall time recorded: the ngspice time of its runs, 2 at a time |
| bench_macro_drv | 19.0 | 474.0 | 118.5 (ngspice / 4) | reports/macro_drv.md (wall, 2026-12-17); reports/macro_drv.md (ngspice, 2026-12-17) | its recorded run took 51 of 55 decks from its cache: the ngspice time of all 55, 4 at a time |
| bench_timing | - | - | - | no recorded time |  |
| bench_shmoo | 0.1 | 247.0 | 123.5 (ngspice / 2) | reports/macro_shmoo.md (wall, 2026-12-17); reports/macro_shmoo.md (ngspice, 2026-12-17) | its recorded run re-measured earlier simulations: their ngspice time, 2 at a time |

Sum of the shares: 825 min = 13.8 h; no recorded time: bench_layout, bench_timing.

<!-- times:end -->

`make short` runs the same 18 benches in their short (CI) forms (fewer seeds and corners; no
planted fault: those are patches the tests apply, tests/faults/) in a copy of the tree, `build/short/tree` (its build folder the copy's own
`build/`): it never writes reports/, `reports/results.csv`, this README or a datasheet,
prints the same progress, resumes the same way, and ends with a limit check of the values it
measured (short-form values are not sign-off figures): it fails on a value of a row's sign-off
bench only; a supporting figure outside a limit is listed, as the gate shows it.

Measured: `make short JOBS=2` on a clean clone of commit db90939 (`git clone`, HOME an empty
folder), this 8-core machine shared with other jobs (load average 5-7 when sampled), 2026-12-17: **44.3 min** wall
(2656 s: the venv 0.5 min, the 18 benches 43.8 min). Nothing is left out. Longest: bench_macro_ir
7.8 min, bench_read_mc 6.2, bench_macro_pex 5.8, bench_sleep 4.6,
bench_macro 4.1, bench_strike 3.1; every other bench under 2.5 min. That run exited 1 at its end:
its limit check then judged every bench's value, and the schematic macro's write word-line pulse
(a supporting figure of row write_wl_pulse: 1.57 ns at ss, 0.77 ns at ff, against 2 / 1 ns; the
row is signed off on the extracted macro, 2.97 / 1.40 ns) was outside. Run again on the same
clone at commit d2345a1 (the check as above): 14 benches skipped as fresh, the 4 whose rows name
no circuit (bench_macro_ir, bench_macro_drv, bench_timing, bench_shmoo) run again, 6.2 min, exit 0.

Per step: `make sim|drc|lvs|pex BLOCK=<cell or block>` writes only into `build/<name>/<step>/`.

### The test suite (`make test`, what `.ci/run` runs)

pytest with pytest-xdist: one worker a core (`JOBS`, default `nproc`), each in its own run folder
`build/tests/<worker>/`; the cores are slots shared by the workers (a test that runs N processes
at once declares `procs(N)`), every ngspice run has one thread, and every external tool runs under
a hang guard that fails with "timed out" (never a verdict by the clock). `.ci/run` installs or
checks every tool the tests use and passes with an empty HOME. Each run prints the 20 largest
tests by CPU time (user + sys of the tools they ran) and writes all of them to
build/tests/cpu.csv. Measured: `bash .ci/run` on a clean clone of commit 365b92e
with HOME an empty folder, this 8-core machine, 2026-12-17: 1002 passed in 10.7 min wall, 74.6 min
CPU (user + sys of the whole run, GNU time; the tests' own records add up to 73.7 min). Largest:
the 40-seed read Monte Carlo of the whole macro (7.4 min), the macro's corner words at three
corners (5.1), the first form of the clock trial (4.5), the column bench (4.0), the macro CACE
datasheet (3.9). The 66 planted faults (tests/faults/, each applied to a copy of the tree) and
their apply checks are part of it; tests/test_00_faults.py, which copies the tree and applies
every patch, took 6.6 CPU-s. The tests of a check that cannot run (fake tools, garbled and
recorded reports, the report writers on recorded inputs) cost 1.1 CPU-min together in the run of
afceee3 (442 of its 857 tests). The CPU time of a memory-heavy deck moves with the machine's load:
the suite of afceee3 took 74.7 min of CPU on a quieter run of the machine, 81.4 min on a clean
clone and 89.8 min beside a main job; before the faults became patches (b7da3b8) the clean-clone
run took 93.3 min of CPU and 13.0 min wall.
Before the parallel set-up (one test at a time, 2 ngspice threads, the kit's whole model section in
every deck, two whole-macro CACE runs on the kit's private models) the suite took 99.9 min wall
and 173 min CPU. On a 2-core machine the wall time is expected near half the CPU time (about 40
min); that was not measured.

Package note: every package named in the specification is served by PyPI (cace 2.13, spicelib 1.6, klayout
0.30, numpy, pandas, pytest); none had to be replaced. The suite adds pytest-xdist 3.9 (its workers).

## Radiation hardness, as measured (not as claimed)

- **Single-node strikes** (reports/qcrit.md, bulk130 pulse, 5/100 ps): in each stored value QCCM12T
  has ONE weak node that flips at a modest charge: I4 when the cell stores 1, I1 when it stores 0
  (the paper names this node weak too). Qcrit 37.4 / 25.2 / 52.3 fC (tt / ss / ff), against 12.4 /
  10.0 / 15.5 fC for our 6T. Every other node of QCCM12T survives 1 pC. The row
  `strike_tolerant_fail` counts the tolerant nodes only (the specification's "recovers on every
  tolerant node"); the weak node is not a tolerant node and is reported, not hidden.
- **Node pairs** (reports/recovery_matrix.md): <I2,I3> recovers by circuit. <I1,I3>, <I1,I4> and
  <I2,I4> FLIP in simulation: the paper's claim for them holds only by layout separation, so they are
  drawn >= 1.5 um apart and checked by `plaquad/flow/spacing_check.py` (measured minimum: I1/I3 1.55 um -
  0.05 um of margin -, I1/I4 2.90 um, I2/I4 1.73 um). <I1,I2> and <I3,I4> flip, as the specification says.
- In sleep (1.0 V array supply, reports/strike_sleep.md) every tolerant node still recovers from
  50 fC at tt/ss/ff (row `strike_tolerant_fail_sleep`, extracted cell), but the weak node's Qcrit
  drops to 12.3 / 10.9 / 14.5 fC (extracted; 9.8 / 8.6 / 11.9 fC on the schematic), against
  4.8 fC for our 6T at 1.0 V.

## Figures: the sign-off gate

Every row of `spec/spec.csv` names one sign-off bench (the most complete circuit that measures it:
the whole macro, the extracted view where one exists); supporting benches are shown beside it, never
instead. The table below is written by `make` / `make spec` from the committed results summary
`reports/results.csv` (each row stamped with a digest of the netlist or layout it was measured on),
never by hand; a test fails when it differs from what the gate writes. A figure not yet met or not
yet measured stays on the one open list `spec/open_items.csv`, printed by `make open` and at the end
of every CI run; `make release` refuses while it holds an item.

<!-- gate:begin (written by `make spec` from reports/results.csv; do not edit) -->

Gate: **PASS** - 63 of 63 row/corner entries signed off, 0 open; 10 items on the open list (spec/open_items.csv). Limits beside the specification's own figure (column brief; '-': the specification gives none); every value is the sign-off bench's, supporting benches beside it.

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

Open list:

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

<!-- gate:end -->

## Where things are

    spec/            the one spec table (spec.csv), the one open list (open_items.csv), corners,
                     fixed recovery table, layout rules
    cells/<name>/    bit cells: sram6t qccm10t qccm12t dice dnu16t (xschem/, mag/, cace/, README)
    blocks/<name>/   array rowdec colpath senseamp control header plaquad (macro top + I/O glue);
                     pgate (periphery power gate: VDDP for every periphery block, wake
                     interlock, DOUT clamps; in the top schematic and layout)
    views/           integrator views: plaquad.lef, plaquad__<corner>.lib, plaquad.v (`make views`)
    plaquad/flow/    flow steps: netlist, ngspice, models, layout_flow (drc/lvs/pex), pex_caps,
                     spacing_check, provenance, spec_check (the gate), campaign, CACE glue
    plaquad/benches/ benches per level (bench_cell ... bench_macro, bench_macro_pex, bench_read_mc,
                     bench_sleep, bench_shmoo), their reports, wave.py (shared waveform helpers)
    plaquad/layout/  layout writers (Magic Tcl from the LVS netlist) and the array tiling
    plaquad/defs/    device lists kept as data
    plaquad/views/   integrator views (Liberty characterisation, LEF, Verilog, vectors, STA)
    tests/           numbered bottom-up: 00 gate, 01 cell, 02 cell layout/PEX, 03 column,
                     04 array/macro layout, 05 periphery, 06 macro (schematic, extracted),
                     07 duty cycling and views; tests/faults/ the planted faults, patches a
                     test applies to a copy of the tree (its README is the table)
    docs/            hand analysis (fixes the recovery table and the limits)
    reports/         measured reports and plots written by the benches; results.csv is the
                     summary the gate reads

## State (2026-12-17)

The whole macro is laid out (130.6 x 105.0 um = 0.0137 mm2; Magic drc(full) 0, KLayout 0, netgen
LVS unique down to its 256 cells), with the 1.8 V periphery gated in sleep by blocks/pgate.
Extracted (R+C, each capacitance once) and re-simulated at tt, ss and ff: the corner words x 3
data patterns, the trimmed March C- (rows 0, 1, 14, 15, 80 cycles) and sleep/wake all pass
(reports/macro_pex.md: WL->SA 1.43 / 2.27 / 0.97 ns, write 0.46 / 0.64 / 0.33 ns, swing 347 / 346 /
253 mV, wake read 14.8 / 16.2 / 14.0 ns, first write after a wake 19.9 / 22.7 / 19.4 ns); the
write word-line pulse covers the write_time limit at every corner (row write_wl_pulse, 2.03 /
2.97 / 1.40 ns). All 32 words read back right after a settled sleep at tt/ss/ff/ff85; sleep current
7.9 nA tt27 / 779 nA ff85 (limits 20 / 1000 nA). The schematic macro passes March C- on all 32
words. The benches clock ss at 8 ns and tt/ff at 6 ns (blocks/control/README.md 'Cycle time at
ss'). Supply IR drop under switching is analysed on the extracted macro (reports/macro_ir.md:
worst local droop 7.5 / 5.7 / 9.0 % of VDD, limit 10 %; the rails explain only 9-16 % of the
schematic-to-extracted slow-down). The VRET rail is specified (datasheet: it sinks at every sleep
entry; a supply that cannot sink needs >= 38 pF, measured 48-50 mV of rise, reports/vret_supply.md).
The 40-seed read Monte Carlo reads every sample right at tt, ss and ff; the sense offset is signed
off on the extracted sense amp (11.2 / 10.8 / 11.0 mV); the macro DRV on the extracted array
behind its header, 40 seeds x 2 patterns at every corner, is 0.57 / 0.61 / 0.52 V at tt / ss / ff and
0.79 V at the worst corner fs 1.98 V 125 C (limit 0.9 V; ss and sf at -40 C hold below 0.15 V): the
header's retention pfet, not the cell (0.31-0.37 V), sets it (reports/macro_drv.md).
All three Liberty files are characterised on the extracted macro; the clock trials now write and
read back the same word (min period tt 5.325 / ss 7.609 / ff 3.785 ns), and CLK edges of 0.30-1.00 ns
read and write right at every corner (max_transition kept at the 0.2 ns the constraints were
searched with). The shmoo covers all nine VDD x corner points of the schematic macro (tt 1.62 V:
2.69 ns, started from a solved operating point). Still open: the input hold (an integrator must
hold-buffer), the ss cycle (8 ns) and the extracted shmoo: one control/input-latch redesign and a
re-run of the extracted campaign. Every open figure is on the open list above.
