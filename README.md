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
