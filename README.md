# Plaquad — a radiation-hardened 16x16 SRAM macro on SKY130

Plaquad is a 256-bit (32 words x 8 bits) SRAM macro for duty-cycled sensor nodes on a
radiation-exposed payload. Its bit cell is the QCCM12T (Yan et al., IEEE Access 2019): four
interlocked input-split inverters I1..I4 with two pairs of access devices, which recovers from a
single-node strike on its tolerant nodes and from the <I2,I3> double strike by circuit, and from
<I1,I3>, <I1,I4>, <I2,I4> by layout separation (see `docs/hand_analysis.md`). Built with
`sky130_fd_pr__nfet_01v8` / `__pfet_01v8` only, 1.8 V, logic rules, drawn by us (no kit cell).

Organisation: 16 rows x 16 columns of QCCM12T, 4->16 row decoder with word-line drivers,
precharge + 2:1 column mux + write drivers, 8 latch sense amplifiers, a self-timed control with a
replica column, and a pfet header that drops the array to a 1.0 V retention supply in sleep.

## Set-up on a fresh machine (two commands)

Needs ngspice, xschem, magic, netgen, klayout on PATH, python3.11, and `PDK_ROOT` pointing at a
folder with `sky130A`. The Makefile makes its own venv (`build/venv`, pinned `requirements.txt`).

    make          # main job: sign-off campaign (all benches, corners, reports, spec check)
    make test     # the test suite (what CI runs via .ci/run)

Per step: `make sim|drc|lvs|pex BLOCK=<cell or block>` writes only into `build/<name>/<step>/`.
Package note: every package named in the brief is served by PyPI (cace 2.13, spicelib 1.6, klayout
0.30, numpy, pandas, pytest); none had to be replaced.

## Figures (measured; spec beside; brief figure beside the limit)

Snapshot of `make` on 2026-12-16 (schematic and, where marked @pex, extracted cell; each row is the worst corner over tt, ss
1.62 V 125 C, ff 1.98 V -40 C and over every bench that measures it). No limit has been revised:
the hand analysis (`docs/hand_analysis.md` section 3) found every brief figure reachable.
The rows also measured on the whole 16x16 macro at transistor level (read access, write, swing,
wake; `reports/macro.md`, release 2b) hold there at every corner: WL->SA valid 0.78 / 1.31 /
0.50 ns, write 0.52 / 0.76 / 0.37 ns, swing 246 / 240 / 226 mV, wake 2.47 / 3.30 / 2.02 ns
(tt / ss / ff); CLK->DOUT pin 1.68 / 2.60 / 1.16 ns.

| row | unit | limit (brief) | worst measured (corner, bench) | margin | status |
|---|---|---|---|---|---|
| read access WL rise to SA output valid | ns | tt 2;ss 3.5;ff 2 (brief tt 2;ss 3.5;ff 2) | 0.933 (tt, colpath/tb_read) | 1.07 | PASS |
| write WL rise to all four nodes flipped | ns | tt 1;ss 2;ff 1 (brief tt 1;ss 2;ff 1) | 0.5827 (tt, qccm12t/tb_write@pex) | 0.417 | PASS |
| bitline differential at sense enable | mV | all 100 (brief all 100) | 225.8 (ff, plaquad/tb_pattern, whole macro) | 126 | PASS |
| sense-amp input offset 3 sigma over 40 fixed-seed MC runs | mV | all 30 (brief all 30) | 17.14 (ss, senseamp/tb_offset) | 12.9 | PASS |
| cells flipped by a read over 40 fixed-seed MC runs | count | all 0 (brief all 0) | 0 (tt, colpath/tb_read_disturb) | 0 | PASS |
| tolerant nodes of QCCM12T not recovering from a 50 fC single-node strike | count | all 0 (brief all 0) | 0 (tt, qccm12t/tb_strike) | 0 | PASS |
| sleep release to first valid read | ns | all 30 (brief all 30) | 3.30 (ss, plaquad/tb_sleep_wake, whole macro) | 26.7 | PASS |
| data-retention voltage of the array | V | all 0.9 (brief all 0.9) | 0.36 (ss, qccm12t/tb_drv) | 0.54 | PASS |
| cells losing data at 1.0 V sleep supply | count | all 0 (brief all 0) | 0 (tt, qccm12t/tb_drv) | 0 | PASS |
| array sleep leakage at 1.0 V (tt 27 C) | nA | tt27 20 (brief tt27 20) | 3.09 (tt27, qccm12t/tb_leak) | 16.9 | PASS |
| array sleep leakage at 1.0 V (ff 85 C) | nA | ff85 1000 (brief ff85 1000) | 757.9 (ff85, qccm12t/tb_leak) | 242 | PASS |
| QCCM12T cell area over own 6T | ratio | layout 2.5 (brief layout 2.5) | 1.901 (layout, qccm12t/magic_area) | 0.599 | PASS |
| macro area | mm2 | layout 0.04 (brief layout 0.04) | not yet measured (release 2c) | - | NOT-YET-MEASURED |

The full per-corner table with margins is `reports/spec_check.md` (written by `make`).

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
