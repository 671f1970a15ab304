# Working on Plaquad

## Where things go
- `cells/<name>/` (bit cells) and `blocks/<name>/` (periphery, array, macro `plaquad`), each with
  `xschem/<name>.sch|.sym`, benches `xschem/tb_<bench>.sch`, `mag/<name>.mag`, `cace/<name>.yaml`
  (+ `templates/`, `scripts/`), `README.md` (short datasheet).
- `plaquad/` Python, grouped by role (one module per job; `python -m plaquad.<group>.<module>`):
  - `flow/` the flow steps: `netlist.py` (xschem -> build/; `subckts()`), `ngspice.py` (run decks,
    parse `echo RESULT name value` lines, write results), `models.py` (shared size-class BSIM4
    models), `layout_flow.py` (`make drc|lvs|pex BLOCK=`), `pex_caps.py`, `spacing_check.py`,
    `provenance.py`, `spec_check.py` (the gate), `campaign.py` (every bench, the summary), the CACE
    glue (`cace_run.py`, `*_cace.py`) and the schematic grid writer `xsch.py`.
  - `benches/` one `bench_<x>.py` per bench family with `run(short, jobs)`, registered in
    `flow/campaign.py`, bottom-up (cell, strike, margin, column, periphery, macro, macro@pex, MC,
    sleep, shmoo, ...), their report writers, and `wave.py`: the waveform and stimulus helpers every
    bench shares (Wave / RawWave readers, cross, at, window, pwl, edges, ic_lines).
  - `layout/` the layout writers (Magic Tcl from the LVS netlist: column, rowdec, control, glue,
    pgate, header, macro top; the array tiling).
  - `defs/` device lists kept as data (cells, array tiling, block sizes held equal to the drawings).
  - `planted/` planted faults (schematic, layout, control, macro), built in build/ only.
  - `views/` integrator views (Liberty characterisation and writer, LEF, Verilog, vectors, STA).
- `spec/spec.csv`: the ONE spec table (checker, benches, datasheets read it). `spec/corners.csv`.
- `tests/test_NN_<level>_*.py`, numbered bottom-up: 01 cell, 02 cell layout, 03 column,
  04 array, 05 periphery, 06 macro, 07 duty cycling/views; 00 the checker itself.
- Everything generated goes to `build/<name>/<step>/`; results for the gate to `build/results/*.csv`.
  Code names the root as `plaquad.flow.paths.BUILD_ROOT` (never `ROOT / "build"`): the test suite
  points it at one run folder a worker.
- The test suite (`make test`, tests/conftest.py): pytest-xdist with one worker a core, `--dist
  loadscope` (a module's tests, and so its fixtures, on one worker), each worker in its own run
  folder `build/tests/<worker>/` (PLAQUAD_BUILD), emptied at the start of every run. The cores are
  slots shared by the workers (tests/suite_slots.py): a test holds one, or N with
  `@pytest.mark.procs(N)` when it runs N processes at once (the product reads the count as
  PLAQUAD_JOBS through `tool_run.jobs()`); a module's `cost(minutes)` mark (CPU minutes measured in
  CI) starts the heavy modules first. At the end the suite prints the 20 largest CPU times per test
  (user + sys of the tools it ran included; all of them in build/tests/cpu.csv) and fails if any
  deck or `.spiceinit` under build/tests/ lacks `set num_threads=1` (plaquad/flow/threads_check.py).
- CACE runs are staged (plaquad/flow/cace_run.py `stage`): a copy of the datasheet under
  `BUILD_ROOT/cace_sheets/<name>/<tag>/` whose netlist, runs, layout and HOME are there and whose
  ngspice blocks name a one-thread spiceinit; start one with `python -m plaquad.flow.cace_run cace
  <yaml>` (a bare `cace <yaml>` writes into ../../build with the kit's 2-thread spinit). The macro
  datasheet needs `python -m plaquad.flow.plaquad_cace run` (its DUT on the shared size-class
  models). A planted limit is judged by CACE's own code on the values a run simulated
  (`cace_run.rejudge`), and `cace_run.verdict` fails a NaN or a missed limit CACE 2.13 lets pass.
- Kit models in a deck: `ngspice.model_lib(section)`; at a plain corner it includes only the
  files the two devices read (0.1 s instead of 6.5 s to load, equal currents: tests/test_00_model_lib.py).
- The gate (`plaquad/flow/spec_check.py`): every row of spec.csv names ONE sign-off bench (`bench`,
  the most complete circuit: the whole macro, `@pex` = the extracted view) and supporting benches
  (`support`, shown beside, never instead), and `min_runs` for Monte Carlo rows. The campaign stamps
  each row its benches wrote (`campaign` column of build/results) with a digest of the netlist or
  layout it was measured on (`plaquad/flow/provenance.py`) and merges it into the committed summary
  `reports/results.csv`; the gate recomputes the digests, so a figure of a circuit that changed
  since is FAIL(stale). `make spec` rewrites reports/spec_check.md and the README table.
- The macro datasheet (blocks/plaquad/README.md, between its datasheet markers) is written by
  `plaquad/benches/datasheet.py` from the gate, views/*.lib, views/plaquad.lef, the symbol and the committed
  reports; `make spec` (and the campaign) write it with the README table; never edit it by hand
  (tests/test_07_datasheet.py holds it equal to the generator).
- The one open list `spec/open_items.csv`: a figure not met or not measured, a known red, a release
  item not done. A row not signed off is FAIL unless listed (`row:<id>` or `row:<id>@<corner>`); a
  listed row that passes everywhere is FAIL too (close the item). `make open` prints it; CI prints
  it last; `make release` refuses while it holds an item. No pytest skip/xfail anywhere (a test
  checks). Partial campaigns: `python -m plaquad.flow.campaign --only bench_macro,bench_sleep`.

## Conventions
- Schematics are drawn in xschem with wires and edited there (the .sch is the source); only the
  array tiling is generated (`array_defs.py` with the grid writer `plaquad/flow/xsch.py`). Block sizes
  kept as data in `*_defs.py` are held equal to the drawings by tests/test_05_block_schematics.py.
- Netlists: `netlist.cell_netlist(name)` (works for cells and blocks) -> build/<name>/net/<name>.spice.
- Models: `ngspice.model_lib(section)` (combined library; `tt`, `ss`, `ff`, `tt_mm`, ...).
- External tools start through `plaquad/flow/tool_run.run(cmd, cwd=, guard=)` only (the test
  tests/test_00_tool_run.py scans for any other start): the guard (`GUARD_SHORT`, `GUARD_LAYOUT`,
  `GUARD_SIM`) is a hang guard, >= 10x a normal run, and reaching it raises `tool_run.TimedOut`,
  never caught as a result; no `timeout N` prefixes. Magic: `layout_flow.magic()` / `run_magic()`.
  ngspice: `ngspice.run()` / `launch()` only, one thread a run (`prepare_dir` writes
  `set num_threads=1`), several decks side by side instead. Processes or KLayout threads at once:
  `tool_run.jobs(wanted)`, capped by `PLAQUAD_JOBS` (else the core count).
- Corners: `spec/corners.csv` (tt 1.8 V 27 C; ss 1.62 V 125 C; ff 1.98 V -40 C; tt27/ff85 at 1.0 V).
- Monte Carlo: one ngspice process, `setseed $&k` + `mc_source` loop, fixed seeds 1..N. A sample whose
  drawn process puts a size class outside the model's physical range (binned vsat <= 0 at the run's
  temperature, `models.vsat_screen_lines`) is screened out before it is simulated and reported; the
  whole-macro read MC takes the first N valid seeds.
- A missing or non-converged measurement is written as an empty value: the gate counts it FAIL.
- Big decks (the macro, the array + header): shared size-class models (`models.shared_deck_lib`),
  never the kit subckts' private model per transistor (a 256-cell deck held 2.4 GB and timed out).
- Starting state: the macro benches start with `tran ... uic` from cached initial values; `uic` starts
  the BSIM4 body-network nodes (which `.ic` cannot name) at 0 V and kicks pfet-driven nodes above
  VDD in the first 0.1 ps. Where that crawls (the shmoo's tt 1.62 V), `bench_macro.deck(start='op')`
  holds the same values as `.ic` in a solved operating point (bench_shmoo docstring).
- Re-measuring without re-simulating: the extracted macro bench keeps `sim_s.txt` with each deck's
  digest; `bench_macro_pex.REUSE = True` then measures the existing raw files (used when a new row is
  read off runs already made, e.g. `write_wl_pulse`).

## The main job: progress, resuming, `make short`, recorded times; the gate's inputs (issue 17)
- `plaquad/flow/campaign.py`: `main(argv, benches=None)` / `run_benches(benches, short=, jobs=,
  force=, only=, results=, summary=, records=)`; `benches` defaults to BENCHES (tests pass tiny
  fake bench modules). Progress lines carry the time of day and are flushed (`bench i of N:
  <module> (last recorded time ...)`, why it runs or is skipped, `<module> done in T, elapsed E`).
  Each bench runs under its own PLAQUAD_CAMPAIGN id, so its rows are told apart. A bench that
  raises stops the campaign (BenchFailed names it; exit 1; the gate is not run).
- Resuming: after a bench's run and the merge of its rows, a completion record
  `BUILD_ROOT/campaign/<module>[.short].json` (form, time, wall, digest of the module's source,
  the digest of every bench name its rows carry). Fresh (skipped) = a record of the same form,
  the same source digest, and every bench name's current `provenance.digest` equal to the
  recorded one; an `unknown(...)` (or `no-layout`) digest is never fresh, nor is a bench whose
  rows name no circuit (bench_macro_ir, bench_timing, ...: they always run). `--force` /
  `make FORCE=1` runs everything.
- `make short` = `campaign --short`: copies the source tree to `BUILD_ROOT/short/tree` (the bench
  modules write their reports beside their sources: a copy is the only way the short forms
  cannot touch reports/) and runs there, its build folder the copy's own `build/` (benches name decks relative to
  the tree; `.short_form_copy` in the copy's root marks it); it ends with `spec_check.check` of the values
  it measured, not the gate.
- Recorded run times: `campaign.RUN_TIMES` names, per bench, the report lines or table columns
  that hold its run's wall time or ngspice time; `python -m plaquad.flow.campaign times
  [--readme README.md]` prints (writes) the README table, the date of each figure from `git blame`
  of its line. A bench report that changes how it states its time must keep RUN_TIMES matching
  (tests/test_08_campaign.py fails naming the report otherwise); rewrite the README table after
  a bench run.
- The gate's inputs (`spec_check.read_csv`): a missing, empty or cut (no line end at its end) spec
  table, results file or open list, a row with more or fewer fields than its header, a results
  header without id/corner/value, a non-finite or unparsable limit: exit 2, `SPEC CHECK CANNOT
  RUN: <file>: <why>` (release: `RELEASE REFUSED`). `spec_check open` never prints `OPEN ITEMS`
  for a list it cannot read. A value that is empty, NaN or not a number is FAIL(no result) with
  `<file>:<line>: <why>` in the note; a row or summary digest `unknown(...)` is FAIL(stale) even
  when both sides are the same unknown. Tests: tests/test_00_spec_gate_inputs.py, tests/test_08_campaign.py.
