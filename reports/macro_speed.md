# Whole-macro ngspice runs: shared size-class models (plaquad/flow/models.py)

The kit's `.model` cards sit inside the `sky130_fd_pr__nfet_01v8` / `pfet_01v8` subckts and `rsh = {swx_nrds}` depends on each instance's W and nf, so ngspice builds a private BSIM4 model per transistor. plaquad/flow/models.py gives every (device, L, W, nf) size class one wrapper subckt (the kit's own `.param` block and M line, so per-instance mismatch is unchanged) pointing at one top-level model: the bin ngspice picks INSIDE the kit subckt (asked with a probe deck), `swx_nrds` evaluated for the class, and a trimmed per-section model file (`parameters_fet_<corner>`, res/cap nom, `models_global`). Every whole-macro run uses it (bench_macro.SHARED_MODELS; the kit path is kept for this comparison).

## Same deck, kit models vs shared models (tt; write word (0, A4 0) = 0x55 with every bit flipping, read it back; 14 ns)

| models | threads | wall s | peak memory MB | read access ps | write ps | swing mV | max abs difference of every saved waveform vs kit |
|---|---|---|---|---|---|---|---|
| kit | 1 | 101.3 | 3260 | 765.054 | 493.408 | 254.1203 | - |
| shared | 1 | 53.7 | 85 | 765.054 | 493.408 | 254.1203 | 1.3e-10 V |
| shared_2thr | 2 | 51.2 | 85 | 765.054 | 493.408 | 254.1203 | 1.3e-10 V |

Wall times were taken on the shared 8-core machine with other jobs running (load 14-22): compare within a row set, not across reports.

## Drain currents, every size class of the macro, kit subckt vs shared model

Gate and drain bias magnitudes 0..1.8 V (0.45 V steps), body at 0 and 0.4 V reverse; largest |dI| / max |I| of a class:

| corner | classes | worst relative difference |
|---|---|---|
| tt | 28 | 9.6e-14 |
| ss | 28 | 4.0e-13 |
| ff | 28 | 5.6e-12 |

A wrong bin is seen (patch model_bins_by_total_width on a copy of the tree, tests/test_06_macro_models.py): the first multi-finger class whose total width falls in another bin than W/nf, given that bin (binning by W instead of W/nf, as a model chosen outside the kit subckt would be), differs by 5.2 % at tt (measured on the 38 size classes the macro has at this revision). On a bin edge (W = 1.0, W/nf = 2.0, L = 0.5) the two bins that both cover the size give equal DC currents (within 1e-9): the probe still fixes the kit's choice, since capacitance parameters are not compared here.

## CI short form of the macro bench (tests/test_06 fixture as it was then: tb_sleep_wake at tt/ss/ff + two fault runs, which now run from tests/faults/ patches in copies of the tree; 2 jobs)

| models | wall | figures |
|---|---|---|
| kit .lib (before; tests/test_06 docstring, earlier run) | 7.5 min, ~3.3 GB per process | reports/macro.md |
| shared (this change) | 6.8 min (411 s; runs 223 / 205 / 183 s, faults 41 / 21 s), ~85 MB per process | identical to reports/macro.md: read access 774 / 1311 / 498 ps, swing 248.1 / 241.7 / 225.8 mV, wake 2.46 / 3.29 / 2.02 ns (tt / ss / ff) |

The transient itself is not faster: BSIM4 evaluation per device is the same work. What the shared models remove is the 3.2 GB of model copies and their set-up (half the wall time of a short deck), which is what lets several macro runs share the machine (bench_macro.GB_PER_RUN_SHARED). ngspice num_threads = 2 or 4 gave no gain here (machine load 14-22 from other jobs): bench_macro.THREADS = 1.

## tests/test_06_macro.py as a whole (2 ngspice jobs, loaded machine)

962 s = 16.0 min: macro short form 330 s, read Monte Carlo 40 seeds at tt (two processes of 20) 426 s, kit-vs-shared macro deck 91 s, tb_precharge (3 corners + 2 faults) 85 s, drain-current comparisons 24 s. The ~8 min target is not met: the 40-seed read MC alone is ~7 min of it (~20 s a sample on the whole macro, 14 s unloaded). On a 2-core machine with nothing else running expect about the same wall time (the runs are already 2 at a time).
