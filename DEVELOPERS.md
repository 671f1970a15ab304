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
  - `views/` integrator views (Liberty characterisation and writer, LEF, Verilog, vectors, STA).
- `spec/spec.csv`: the ONE spec table (checker, benches, datasheets read it). `spec/corners.csv`.
- `tests/test_NN_<level>_*.py`, numbered bottom-up: 01 cell, 02 cell layout, 03 column,
  04 array, 05 periphery, 06 macro, 07 duty cycling/views; 00 the checker itself.
- `tests/faults/<name>.patch`: every planted fault or earlier bug, a patch on a design source or on
  product code that a test applies to a copy of the tree (`tests/fault_tree.py`) before it runs,
  in the copy, the check that must catch it. The product has no fault switch (no flag, argument,
  table or environment variable; `tests/test_00_faults.py` greps `plaquad/` for one), and `make`
  runs no fault. A new fault: edit the source in a checkout, `git diff -- <file>`, restore the
  file, put the four header lines (tests/faults/README.md) above the diff, add the table row and a
  test that names the patch. When a patched source changes, the patch may stop applying:
  tests/test_00_faults.py then fails, and the patch is made again on the new source. Tests marked
  `full` (a fault whose catcher is a full-form run) run by `make faults`, not by `make test`.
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
  `tool_run.jobs(wanted)`, capped by `PLAQUAD_JOBS` (else the core count). Stopping a run
  (Ctrl-C, SIGTERM) kills the process group of every tool running at that moment and refuses any
  later start (`tool_run.Stopped`): a pool's threads would otherwise each wait for their tool and
  then start the queued ones, and the tools (each in its own process group) would outlive the run.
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

## `make views` never loses a committed view; the views' checks fail when they cannot run (issue 17)
- `make views` (plaquad/views/views_make.py, `main(argv) -> exit status`) makes every view in
  `BUILD_ROOT/views/stage/` and checks it there: vectors parsed back; each corner's Liberty file
  by `views_liberty.lib_problems` and OpenSTA's read; `views/plaquad.v` by
  `views_verilog.check` (text, Verilator, Icarus on every vector file and the sleep bench);
  `views/plaquad.lef` by `views_lef.check` against the GDS Magic wrote; `views/README.md` with
  every timing corner's bare hold slack (`views_sta.bare_hold_slack`). Only when all of that
  passed are the files that changed moved into place (temporary file beside each, renamed);
  otherwise it prints `FAILED: ...` lines and `NOTHING REPLACED` and exits 1.
- Records: a corner whose `build/views/char/<corner>/char.json` is complete replaces its
  committed `views/char/<corner>.json`; a corner with no build record keeps its committed
  record and Liberty file and says so (exit 0: a fresh clone's `make views` leaves `git status`
  clean). A build record that is there but incomplete or unreadable, or whose timing parts come
  from the schematic where the committed ones are from the extracted macro, is a failure. No
  sta (or a failed sta run, or a missing Liberty file) fails the README: never a shorter one.
- Checks that name what is wrong (all return a list of problems or raise with the reason):
  `views_liberty.lib_problems(text, corner)` / `check_libs(corners, folder)` (a small Liberty
  parser: unparsable statement, group not closed = cut short, every pin, setup/hold per input,
  SLEEP recovery/hold, the four DOUT tables, leakage, every number finite; OpenSTA reads a NaN or
  a missing timing group silently); `views_sta.sta` (old `sta.log` deleted first; exit status;
  an end marker the script prints last) and `parse_tiny` (each report between `PLAQUAD_SECTION`
  markers must hold one finite slack; wns/tns); `views_sta.time_tiny` refuses a Liberty file that
  fails `lib_problems`; `views_lef.syntax_problems` / `check_file` (unparsable line, END LIBRARY,
  a PIN without PORT); `views_lef.mag_to_gds` deletes the old GDS first; `views_verilog.
  model_problems`, `lint`, `simulate` (old `sim.vvp`/`sim.log` deleted; iverilog and vvp exit
  status), `vector_problems` (`VEC PASS n` with n the file's reads); `views_vectors.parse` names a
  bad line. `views_char.characterize` writes its record through a temporary file.
- tests/test_07_views_inputs.py: `make views` in a copy of the tree (fresh, bad build records, a
  new complete record, sta failing or missing, a corner with neither record nor Liberty, Magic
  failing with a stale GDS), and each check on empty, truncated, one-part-missing, NaN,
  unparsable and missing inputs and with tools (sta, magic, iverilog, vvp, verilator) replaced by
  stand-ins that exit 1 (with a stale report left in place) or print a garbled report. ~0.5 CPU-min.

## Layout gates that cannot run fail (issue 17: DRC, LVS, PEX, spacing)
- Each step of `plaquad/flow/layout_flow.py` deletes what its previous run left before it starts
  (`clear`: DRC the GDS, lyrdbs and their logs, drc.log, drc_summary.json; LVS lvs_report.txt/.json,
  netgen.log, the layout netlist and .ext files, lvs_summary.json; PEX every netlist, .ext/.sim/.nodes,
  rc/ and pex_summary.json), so a crashed tool never leaves an earlier clean report to be read.
- A tool's non-zero exit is a FAIL naming the tool and its status even when it wrote a report
  (`exit_problem`). `drc` and `lvs` return `pass` False with `reasons`; `pex` with `problems`; Magic
  inside a step raises `layout_flow.StepFailed` (a RuntimeError; never the hang guard's TimedOut),
  which the step turns into its FAIL. `pex_netlist` raises StepFailed rather than hand a bench a
  netlist whose extraction failed (it re-extracts when pex_summary.json beside it does not pass).
- Sections each verdict requires: Magic's `MAGICDRC <part> <n>` line for every part run (cell,
  tile of a bit cell, flat of a block; `parse_magic_drc`, an unparsable line fails); the lyrdb as
  whole XML with `<items>` and, for each deck part run (feol, beol, offgrid), every category the part
  always writes, read from the kit deck itself (`deck_categories`: outputs of `if FEOL`...`end` not
  inside a nested `if`; each category of a clean report belongs to one part); netgen's final line
  and, for every cell both netlists define (`compared_cells`), its device and net counts, its
  `Netlists match ...` line and a passing pin result (`Cell pin lists are equivalent.` / `... altered
  to match.` / no pins); PEX netlists that are whole (`.subckt` ... `.ends`), hold C cards whose
  values all parse and, for R+C, resistors (`pex_caps.check_files`); the spacing check a readable
  GDS, the layers it builds nodes from, the abutment boundary 235/4 (no more falling back to the
  paint box), a tile GDS that places >= 2 copies when one is named, a numeric rule, and at least one
  abutting pair (`spacing_check.check` `errors`). Its CLI runs `drc` first unless `--gds` is given.
- DRC `reasons` name each failing part (`magic drc(full) tile: 1 errors`, `klayout cell offgrid: 1
  errors (m1_OFFGRID)`); `by_part` counts KLayout items per deck part.
- Tests: tests/test_02_layout_gate_inputs.py (Magic DRC, KLayout DRC, netgen LVS, PEX capacitance
  check, and bench_layout's area row) and tests/test_04_spacing_inputs.py put stand-in tools first
  on PATH (tests/fake_layout_tools.py writes them into the test's tmp folder) that exit 1, write
  nothing, or replay the recorded clean run of tests/cases/layout_reports/ as recorded (PASS) or
  garbled by the test (FAIL with the reason). One real KLayout run on the recorded GDS holds the
  required categories to the installed deck. 68 tests, about 11 s of wall time, 0.2 CPU-min (2 workers).

## Report writers run on recorded results (issue 17)
- A bench's full form ends in a report writer after minutes to hours of simulation. Each bench in
  `campaign.BENCHES` saves what its writer reads, as plain JSON, to `BUILD_ROOT/<folder>/report_input.json`
  (`REPORT_INPUT` names the folder) BEFORE the writer runs, and has `write_reports(data, folder) -> [paths]`,
  which writes every report of the bench into `folder` from that structure only (no file of build/ is read).
  After a writer crash: `python -m plaquad.benches.<bench> report [--input FILE] [--out DIR]` rewrites the
  reports from the saved input (default: the last run's input, into reports/). Helpers: `plaquad/benches/report_input.py`
  (`save`/`load`: tuples, sets and non-string keys tagged, NaN kept; `fmt` prints None/NaN as '-';
  `no_nan` turns any figure that formatted as 'nan' into '-' in the report text; `optional` for the parts
  read off raw files, e.g. a thinned waveform for a plot: an unreadable file leaves the plot out with a
  message, never the results). Waveforms a writer plots are kept thinned (60-300 samples) in the input.
- The short (CI) forms of bench_strike, bench_column and bench_macro write their reports beside their runs in
  build/ (as bench_periphery's does), never over the committed ones in reports/.
- The writers recompute the gate's verdict from the rows they print (a stale 'PASS' cannot reach a report);
  a row without a figure prints '-' and FAIL; a spec row without a brief figure prints '-'.
- `tests/cases/report_inputs/<bench>.json`: one recorded input per bench (tens of KB, no waveforms beyond
  thinned plot traces, no paths of a machine); its `recorded_by` field says how it was made (a reduced real
  run, or the figures of the committed report of a full run transcribed into the input's structure).
  `tests/test_08_report_writers.py` runs every writer on it into the test's folder (spot values), with every
  figure NaN, without each optional section, and fails for a bench in BENCHES without a writer entry or a
  recorded input. A new bench: give it `REPORT_INPUT`, `write_reports`, save before writing, record an input.

## A simulation that cannot give figures fails (issue 17: runs, parsers, loads, provenance)
- `ngspice.run(deck, expect=names)` (and `run_many(..., expect=)`, `check(deck, launch_result,
  expect)` after a `launch` under a wrapper) raise `ngspice.SimFailed` (a RuntimeError) naming the
  deck, the exit status and why: any non-zero exit (also after every RESULT line was printed, or a
  kill by a signal); a run stopped at one of its count limits, seen in its output whatever the exit
  status (`ngspice.LIMIT_MARKS`: "Timestep too small", "simulation(s) aborted", "too many
  iterations without convergence", "Transient op failed", ...: a deck ending in `quit` exits 0 after
  an aborted transient); a name of `expect` missing, printed without a value (a failed `meas`), NaN,
  infinite or unreadable. `ngspice.measurements(stdout, names, deck)` is that check on its own and
  returns the values; `ngspice.results()` stays the lenient reader for figures that do not sign off.
  A control section without an analysis makes ngspice exit 1 ("no simulations run!"): such a deck
  ends in `quit` (bench_read_mc's screen). `stop when` (bench_macro_drv) prints "interrupted", not a
  limit.
- `ngspice.launch` deletes the raw files a deck writes under a fixed name (`write x.raw`) before
  the run, so a raw of an earlier run is never read as this run's; `ngspice.require_complete(deck)`:
  every such raw file exists and reaches the stop time of the deck's one transient (read from the
  raw's header and last row only); `wave.RawWave` names a truncated raw file.
  `bench_macro.simulate(deck)` = run(expect done) + require_complete, after deleting the deck's
  `sim_s.txt` stamp (so REUSE never takes a failed run): used by bench_macro's jobs (and so
  bench_sleep, bench_precharge), bench_shmoo and bench_timing; `bench_macro_pex._timed` (also
  bench_macro_ir) does the same under /usr/bin/time. The models' bin probe and I-V decks, the
  column decks (`bench_column.expected(kind, d, seeds)`: every measurement of its rows by name),
  the periphery's op decks, header_sleep, array_leak, pfet_table and the DRV decks (`done_k` of
  every seed) name what they need.
- bench_macro_drv caches no failed deck (result.json is deleted before a run and written after a
  good one; a cache holding `failed`/NaN runs is run again); its header op key is deleted before a
  run. bench_read_mc: a sample still short of its stop time after the retry from its own operating
  point fails the bench (it was counted as a wrong read).
- No estimate in place of an extraction: `bench_column.wire_caps` (`bitline_caps`) and
  `bench_periphery.loads` (`cell_pitch`, `cell_caps`; its loads go into the schematic macro, whose
  read MC and precharge rows sign off) raise naming the missing file, rule or net.
- bench_macro_pex refuses a rewritten deck whose `.ic` names nodes the extracted netlist lacks
  (`require_ics_mapped`, vmap.json `ic_dropped`), as bench_sleep and views_char do.
- Provenance: `provenance.known(d)` / `stale_reason(recorded, now)`; the gate calls a row stale when
  either digest is empty, `unknown(...)` or `no-layout` (an unknown never equals an unknown).
- Tests: tests/test_00_ngspice_run.py, tests/test_00_provenance.py, tests/test_06_macro_parsers.py,
  with the fake `ngspice` of tests/fake_ngspice.py (a script each test writes into its tmp folder,
  first on PATH) playing: exit 1 without output, all RESULT lines then exit 1, empty output, one
  measurement left out, NaN, an unreadable value line, "Timestep too small" with exit 0.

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
