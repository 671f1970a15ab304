"""Each macro bench's run and measurement parser refuses a run that cannot give figures, and says why.

For every way a run can break (tests/fake_ngspice.py CASES: ngspice exits 1 without output; prints
every RESULT line but exits 1; prints nothing; leaves one expected measurement out; prints NaN;
prints an unreadable value line; stops with "Timestep too small" / "simulation(s) aborted" and exit
status 0) a fake `ngspice`, first on PATH, plays it through the run path each bench uses:
  bench_macro.simulate        bench_macro, bench_sleep, bench_precharge, bench_shmoo, bench_timing
  bench_macro._timed_run      bench_macro's speed proof
  bench_macro_pex._timed      bench_macro_pex, bench_macro_ir
  bench_macro_drv._run        bench_macro_drv (never caches a failed deck)
  bench_column.run_deck       the column benches (every expected measurement by name)
  bench_read_mc.parse_screen  the read MC's validity screen
  bench_sleep.pfet_table, bench_header.header_sleep, bench_periphery's measurements, models' bin probe
and the raw-file checks (a raw that stops before the stop time), the extracted macro's unmapped
initial conditions (ic_dropped) and the bitline / periphery loads without an extraction. No case
simulates anything: each costs well under a second."""
from __future__ import annotations

import json
import math
import shutil

import pytest

import fake_ngspice as fake
from plaquad.benches import bench_column as bc
from plaquad.benches import bench_header as bh
from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_macro_drv as drv
from plaquad.benches import bench_macro_pex as bx
from plaquad.benches import bench_periphery as bp
from plaquad.benches import bench_read_mc as rmc
from plaquad.benches import bench_sleep as bs
from plaquad.flow import models, ngspice

pytestmark = pytest.mark.cost(0.5)
CASES = sorted(fake.CASES)
DECK = ("* fake macro deck\n.control\nset filetype=binary\ntran 10p 20n 0 50p uic\nwrite tb_pattern.raw\n"
        "echo RESULT done 1\n.endc\n.end\n")


def _deck(tmp_path, name="tb_pattern.sp", text=DECK):
    d = tmp_path / "deck" / name
    d.parent.mkdir(parents=True, exist_ok=True)
    d.write_text(text)
    return d


@pytest.fixture(scope="module")
def raw20n(tmp_path_factory):
    """A complete binary raw file of a 20 ns transient, made by the real ngspice (a fraction of a second)."""
    d = tmp_path_factory.mktemp("raw") / "r.sp"
    d.write_text("* rc\nV1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p\n.control\nset filetype=binary\n"
                 "tran 10p 20n\nwrite tb_pattern.raw\necho RESULT done 1\n.endc\n.end\n")
    ngspice.run(d, expect=("done",))
    return d.parent / "tb_pattern.raw"


# ---- bench_macro (and the benches on its run path), bench_macro_pex / bench_macro_ir -------------------
RUNNERS = {"bench_macro.simulate": bm.simulate, "bench_macro._timed_run": bm._timed_run,
           "bench_macro_pex._timed": bx._timed}


@pytest.mark.parametrize("runner", sorted(RUNNERS))
@pytest.mark.parametrize("case", CASES)
def test_macro_run_paths_refuse(tmp_path, monkeypatch, raw20n, runner, case):
    out, err, rc, why = fake.output(case, ["done"])
    fake.install(tmp_path, monkeypatch, out, err, rc, files={"tb_pattern.raw": raw20n})
    d = _deck(tmp_path)
    (d.parent / "sim_s.txt").write_text(f"12.0 3 {bm._digest(d)}\n")      # a stamp of an earlier good run
    with pytest.raises(ngspice.SimFailed) as e:
        RUNNERS[runner](d)
    assert why in str(e.value) and str(d) in str(e.value), str(e.value)
    if runner != "bench_macro._timed_run":
        assert not (d.parent / "sim_s.txt").exists()          # REUSE can never take the failed run


@pytest.mark.parametrize("runner", sorted(RUNNERS))
def test_macro_run_paths_refuse_a_short_raw(tmp_path, monkeypatch, raw20n, runner):
    """The run printed `done` and exited 0, but its raw file stops at 20 ns of a 40 ns transient."""
    fake.install(tmp_path, monkeypatch, "RESULT done 1\n", files={"tb_pattern.raw": raw20n})
    d = _deck(tmp_path, text=DECK.replace("tran 10p 20n", "tran 10p 40n"))
    with pytest.raises(ngspice.SimFailed, match="before the transient's stop time"):
        RUNNERS[runner](d)


@pytest.mark.parametrize("runner", sorted(RUNNERS))
def test_macro_run_paths_refuse_a_stale_raw(tmp_path, monkeypatch, raw20n, runner):
    """A complete raw file of an earlier run left in place; this run prints `done`, exits 0 and
    writes none: the old file is deleted before the run, so the run fails naming the raw."""
    fake.install(tmp_path, monkeypatch, "RESULT done 1\n")
    d = _deck(tmp_path)
    shutil.copy(raw20n, d.parent / "tb_pattern.raw")
    with pytest.raises(ngspice.SimFailed, match="no tb_pattern.raw written"):
        RUNNERS[runner](d)


@pytest.mark.parametrize("runner", sorted(RUNNERS))
def test_macro_run_paths_take_a_good_run(tmp_path, monkeypatch, raw20n, runner):
    fake.install(tmp_path, monkeypatch, "RESULT done 1\n", files={"tb_pattern.raw": raw20n})
    RUNNERS[runner](_deck(tmp_path))


def test_run_jobs_measures_nothing_of_a_failed_run(tmp_path, monkeypatch, raw20n):
    """bench_macro._run_jobs (bench_sleep, bench_precharge): the measurement is never called."""
    fake.install(tmp_path, monkeypatch, "RESULT done 1\n", "tran simulation(s) aborted\n", 0,
                 files={"tb_pattern.raw": raw20n})
    d = _deck(tmp_path)
    called = []
    with pytest.raises(ngspice.SimFailed, match="count limit"):
        bm._run_jobs([(d, lambda: called.append(1) or {})], 1)
    assert not called and not (d.parent / "sim_s.txt").exists()


# ---- bench_macro_drv ------------------------------------------------------------------------------------
def _drv_job(tmp_path, seeds=2):
    d = _deck(tmp_path, "tb.sp", "* fake drv deck\n.control\necho RESULT done_1 1\n.endc\n.end\n")
    return dict(deck=d, seeds=seeds, seed0=1, pattern="ckb", keep=set(), tag="fake")


@pytest.mark.parametrize("case", CASES)
def test_drv_refuses_and_never_caches_a_failed_deck(tmp_path, monkeypatch, case):
    out, err, rc, why = fake.output(case, ["done_1", "done_2"])
    fake.install(tmp_path, monkeypatch, out, err, rc)
    job = _drv_job(tmp_path)
    with pytest.raises(ngspice.SimFailed) as e:
        drv._run(job)
    assert why in str(e.value), str(e.value)
    assert not (job["deck"].parent / "result.json").exists()


def test_drv_run_without_its_raw_fails(tmp_path, monkeypatch):
    fake.install(tmp_path, monkeypatch, "RESULT done_1 1\nRESULT done_2 1\n")
    job = _drv_job(tmp_path)
    with pytest.raises(ngspice.SimFailed, match="wrote no run_1.raw"):
        drv._run(job)
    assert not (job["deck"].parent / "result.json").exists()


def test_drv_cached_failed_runs_are_run_again(tmp_path, monkeypatch):
    """A result.json from before (runs with `failed` and NaN) is not a result: the deck runs again
    (here the fake fails, so the bench fails instead of reading NaN as a figure)."""
    job = _drv_job(tmp_path)
    old = dict(key=drv._key(job["deck"]), run_s=1.0,
               runs=[dict(seed=1, drv=0.41), dict(seed=2, drv=math.nan, failed=True)])
    (job["deck"].parent / "result.json").write_text(json.dumps(old))
    assert not drv.cached_runs_complete(json.loads((job["deck"].parent / "result.json").read_text()))
    assert drv.cached_runs_complete(dict(runs=[dict(seed=1, drv=0.41)]))
    assert not drv.cached_runs_complete(dict(runs=[]))
    fake.install(tmp_path, monkeypatch, "", "", 1)
    with pytest.raises(ngspice.SimFailed, match="exit status 1"):
        drv._run(job, reuse=True)
    r = drv._run(job, cached_only=True)          # nothing cached any more: no runs, never NaN runs
    assert r["runs"] == [] and r["missing"]


# ---- bench_column --------------------------------------------------------------------------------------
@pytest.mark.parametrize("kind,d,seeds", [("read", 0, 1), ("write", 1, 1), ("disturb", 0, 3), ("offset", 0, 4),
                                          ("trip", 0, 1), ("search", 1, 1)])
@pytest.mark.parametrize("case", CASES)
def test_column_deck_refuses(tmp_path, monkeypatch, kind, d, seeds, case):
    names = bc.expected(kind, d, seeds)
    out, err, rc, why = fake.output(case, names)
    fake.install(tmp_path, monkeypatch, out, err, rc)
    deck = _deck(tmp_path, "tb.sp", "* fake column deck\n.end\n")
    with pytest.raises(ngspice.SimFailed) as e:
        bc.run_deck(deck, expect=names)
    assert why in str(e.value), str(e.value)
    if case in ("truncated", "nan_value", "unparsable_line"):
        assert names[-1] in str(e.value)                  # the measurement is named


def test_column_expected_names_cover_the_rows():
    """The names the row figures read (read_figures, write_figures, offsets, flips) are all expected."""
    rd = bc.expected("read", 0)
    assert {"access_1", "swing_1", "dfin_1", "f_15_1_i4_1"} <= set(rd)
    assert {"w90_i1_1", "w90_i4_1", "f_0_0_i1_1"} <= set(bc.expected("write", 1))
    assert {"off_1", "off_40"} <= set(bc.expected("offset", 0, 40))
    dist = bc.expected("disturb", 1, 40)
    assert {"f_0_0_i1_40", "dfin_40"} <= set(dist) and len([n for n in dist if n.startswith("f_")]) == 40 * 128
    assert bc.task_expect(("offset", "tt", 0), 40) == bc.expected("offset", 0, 40)


@pytest.mark.parametrize("text,why", [("", "BL, BLN"), ("* truncated\nC0 BL VSS 0.1f\n", "BLN"),
                                      ("C0 BL VSS 0f\nC1 BLN VSS 0.2f\n", "BL")])
def test_column_bitline_load_without_extraction_fails(text, why):
    with pytest.raises(RuntimeError, match=f"no capacitance on {why}$"):
        bc.bitline_caps(text)
    assert bc.bitline_caps("C0 BL VSS 0.5f\nC1 BLN VSS 0.6f\n") == {"BL": 0.5, "BLN": 0.6}


def test_column_and_periphery_loads_have_no_estimate(tmp_path, monkeypatch):
    """No extracted cell netlist: the column's wire_caps and the periphery's loads() raise (both fed
    rows that sign off; they used to fall back to 0.15 fF/um)."""
    from plaquad.flow import layout_flow
    monkeypatch.setattr(layout_flow, "pex_netlist", lambda name: tmp_path / f"{name}_pex.spice")
    monkeypatch.setattr(bp, "_LOADS", None)
    with pytest.raises(RuntimeError, match="no extracted QCCM12T netlist"):
        bc.wire_caps()
    with pytest.raises(RuntimeError, match="no extracted QCCM12T netlist"):
        bp.loads()
    (tmp_path / "qccm12t_pex.spice").write_text("* empty extraction\n")
    with pytest.raises(RuntimeError, match="no capacitance on BL, BLN"):
        bc.wire_caps()
    with pytest.raises(RuntimeError, match="no capacitance on BL, BLN, WL, VDD"):
        bp.loads()


def test_column_and_periphery_loads_from_the_extraction(tmp_path, monkeypatch):
    from plaquad.flow import layout_flow
    (tmp_path / "qccm12t_pex.spice").write_text("C0 BL VSS 0.5f\nC1 BLN VSS 0.6f\nC2 WL VSS 1f\nC3 VDD VSS 2f\n")
    monkeypatch.setattr(layout_flow, "pex_netlist", lambda name: tmp_path / f"{name}_pex.spice")
    monkeypatch.setattr(bp, "_LOADS", None)
    w = bc.wire_caps()
    assert w["CBL"] == pytest.approx(16 * 0.5e-15) and w["CBLN"] == pytest.approx(16 * 0.6e-15)
    ld = bp.loads()
    assert ld["c_bl"] == pytest.approx(16 * 0.5e-15) and ld["c_vdda"] == pytest.approx(256 * 2e-15)
    assert ld["pitch"] == {"w": 4.6, "h": 3.485} and "extracted" in ld["src"]


@pytest.mark.parametrize("rules,why", [
    (None, "no .*layout_rules.csv"),
    ("rule,value_um,reason\nqccm12t_cell_width,4.6,x\n", "no number for qccm12t_cell_height"),
    ("rule,value_um,reason\nqccm12t_cell_width,abc,x\nqccm12t_cell_height,3.485,x\n", "no number for qccm12t_cell_width"),
    ("rule,value_um,reason\nqccm12t_cell_width,0,x\nqccm12t_cell_height,3.485,x\n", "qccm12t_cell_width = 0")])
def test_periphery_pitch_without_rules_fails(tmp_path, rules, why):
    f = tmp_path / "layout_rules.csv"
    if rules is not None:
        f.write_text(rules)
    with pytest.raises(RuntimeError, match=why):
        bp.cell_pitch(f)


def test_periphery_pitch_and_caps_read():
    assert bp.cell_pitch() == {"w": 4.6, "h": 3.485}
    c = bp.cell_caps("C0 BL VSS 0.5f\nC1 BLN VSS 0.6f\nC2 WL VSS 1f\nC3 VDD VSS 2f\n")
    assert c == pytest.approx({"BL": 0.5e-15, "BLN": 0.6e-15, "WL": 1e-15, "VDD": 2e-15})


# ---- bench_read_mc, bench_sleep, bench_header, bench_periphery, models ----------------------------------
@pytest.mark.parametrize("text,why", [
    ("", r"missing for seeds \[1, 2, 3\]"), ("RESULT vsatmin 1 8e4\nRESULT vsatmin 2 7e4\n", r"missing for seeds \[3\]"),
    ("RESULT vsatmin 1 8e4\nRESULT vsatmin 2 nan\nRESULT vsatmin 3 7e4\n", "seed 2: nan"),
    ("RESULT vsatmin 1 8e4\nRESULT vsatmin 2 8.0.4\nRESULT vsatmin 3 7e4\n", "seed 2: '8.0.4'"),
    ("RESULT vsatmin 1 8e4\nRESULT vsatmin 2\nRESULT vsatmin 3 7e4\n", "seed 2: ''")])
def test_read_mc_screen_parser_refuses(text, why):
    with pytest.raises(ngspice.SimFailed, match=why):
        rmc.parse_screen(text, 3)
    assert rmc.parse_screen("RESULT vsatmin 1 8e4\nRESULT vsatmin 2 -3\nRESULT vsatmin 3 7e4\n", 3) == {1: 8e4, 2: -3.0, 3: 7e4}


@pytest.mark.parametrize("case", CASES)
def test_read_mc_screen_run_refuses(tmp_path, monkeypatch, case):
    """The screen's run as screen() makes it (ngspice.run(expect=done), then parse_screen)."""
    out, err, rc, why = fake.output(case, ["done"], extra="RESULT vsatmin 1 8e4\n")
    fake.install(tmp_path, monkeypatch, out, err, rc)
    d = _deck(tmp_path, "tb_read_mc.sp", "* fake screen\n.end\n")
    with pytest.raises(ngspice.SimFailed) as e:
        rmc.parse_screen(ngspice.run(d, expect=("done",)), 1, d)
    assert why in str(e.value), str(e.value)


@pytest.mark.parametrize("case", CASES)
def test_sleep_pfet_table_refuses(tmp_path, monkeypatch, case):
    names = [f"{x}_{k}" for x in ("ioff", "ion") for k in range(len(bs.IV_L))]
    out, err, rc, why = fake.output(case, names)
    fake.install(tmp_path, monkeypatch, out, err, rc)
    with pytest.raises(ngspice.SimFailed) as e:
        bs.pfet_table(jobs=1)
    assert why in str(e.value), str(e.value)


@pytest.mark.parametrize("case", CASES)
def test_header_sleep_refuses(tmp_path, monkeypatch, case):
    out, err, rc, why = fake.output(case, ["i_vdd", "i_vret", "vdda", "i_into_vdda"])
    fake.install(tmp_path, monkeypatch, out, err, rc)
    lib = tmp_path / "header.spice"
    lib.write_text("* not read by the fake ngspice\n")
    with pytest.raises(ngspice.SimFailed) as e:
        bh.header_sleep(("tt27",), jobs=1, lib=lib, tag="fake_parser")
    assert why in str(e.value), str(e.value)


@pytest.mark.parametrize("case", CASES)
def test_periphery_measurement_refuses(tmp_path, monkeypatch, case):
    """bench_periphery's op decks (wl cap `ceq`, row cap `q`, header leakage `ileak`, clamp `va`)
    read their figure as run_many(expect=(name,)) then measurements()."""
    out, err, rc, why = fake.output(case, ["ceq"])
    fake.install(tmp_path, monkeypatch, out, err, rc)
    decks = [_deck(tmp_path / f"c{k}", "tb_wlcap.sp", "* fake\n.end\n") for k in range(2)]
    with pytest.raises(ngspice.SimFailed) as e:
        [ngspice.measurements(o, ["ceq"], d) for d, o in zip(decks, ngspice.run_many(decks, 2, expect=("ceq",)))]
    assert why in str(e.value), str(e.value)


PROBE = ("model       xc0:sky130_fd_pr__nfet_01v8.12   xc1:sky130_fd_pr__pfet_01v8.3\n"
         "rsh                  {a}               {b}\n")


def test_models_probe_parser():
    bins, rsh = models.parse_probe(PROBE.format(a="1.5", b="7.2"))
    assert bins == {0: 12, 1: 3} and rsh == {0: 1.5, 1: 7.2}
    with pytest.raises(ValueError, match="rsh nan for instance xc1"):
        models.parse_probe(PROBE.format(a="1.5", b="nan"))
    with pytest.raises(ValueError):
        models.parse_probe(PROBE.format(a="1.5", b="7.2.1"))
    assert models.parse_probe(PROBE.splitlines()[0]) == ({0: 12, 1: 3}, {})     # truncated: no rsh (refused by the caller)


@pytest.mark.parametrize("out,err,rc,why", [("", "", 1, "exit status 1"),
                                            (PROBE.format(a="1.5", b="7.2"), "", 1, "exit status 1"),
                                            (PROBE.format(a="1.5", b="7.2"), "op simulation(s) aborted\n", 0, "count limit"),
                                            ("", "", 0, "did not report a bin"),
                                            (PROBE.splitlines()[0] + "\n", "", 0, "did not report a bin")])
def test_models_probe_run_refuses(tmp_path, monkeypatch, out, err, rc, why):
    monkeypatch.setattr(models, "BUILD", tmp_path / "models")
    fake.install(tmp_path, monkeypatch, out, err, rc)
    classes = [("sky130_fd_pr__nfet_01v8", 0.15, 0.42, 1), ("sky130_fd_pr__pfet_01v8", 0.15, 0.55, 1)]
    with pytest.raises(RuntimeError, match=why):
        models.probe_bins(classes)
    assert not (tmp_path / "models" / "bins.json").exists()


# ---- bench_macro_pex: initial conditions the extracted netlist cannot take -------------------------------
class _NoNodes:
    """A name map of an extracted netlist that has none of the deck's nodes."""
    pieces: dict = {}

    def net(self, rel):
        return None

    def all_pieces(self):
        return set()

    def probe(self, name):
        return name


def test_pex_ic_dropped_fails(tmp_path):
    d = _deck(tmp_path, "tb_pattern.sp", "* deck (never run: one thread all the same)\n.ic v(xdut.xr0c0.i1)=1.8 v(vret)=1\n.control\nset num_threads=1\n.endc\n.end\n")
    bx.rewrite_deck(d, _NoNodes())
    assert json.loads((d.parent / "vmap.json").read_text())["ic_dropped"] == ["xdut.xr0c0.i1"]
    with pytest.raises(RuntimeError, match=r"initial state not set on the extracted macro for 1 node\(s\) \['xdut.xr0c0.i1'\]"):
        bx.require_ics_mapped(d)
    (d.parent / "vmap.json").write_text(json.dumps(dict(vmap={}, ic_dropped=[])))
    bx.require_ics_mapped(d)
    (d.parent / "vmap.json").write_text(json.dumps(dict(vmap={})))
    with pytest.raises(RuntimeError, match="no ic_dropped entry"):
        bx.require_ics_mapped(d)
    (d.parent / "vmap.json").unlink()
    with pytest.raises(RuntimeError, match="no vmap.json"):
        bx.require_ics_mapped(d)


# ---- the raw-file measurement parsers ---------------------------------------------------------------
def test_raw_parsers_name_a_missing_vector(raw20n):
    """bench_macro.measure (and so bench_precharge, bench_shmoo, bench_timing, bench_sleep, which
    call it first) on a raw file without the macro's vectors: KeyError naming the vector."""
    ops = [dict(op="r", row=0, a4=0)]
    with pytest.raises(KeyError, match=r"v\(xdut\.se\)"):
        bm.measure(raw20n, "tt", ops, bm.initial_memory(ops))


def test_rawwave_refuses_a_truncated_raw(tmp_path, raw20n):
    """wave.RawWave (bench_macro_ir, bench_macro_drv, the sleep runs): a cut file is named truncated."""
    from plaquad.benches import wave
    assert abs(wave.RawWave(raw20n).t[-1] - 20e-9) < 1e-15
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw20n.read_bytes()[:-64])
    with pytest.raises(ValueError, match="truncated raw file"):
        wave.RawWave(cut)
    cut.write_bytes(b"")
    with pytest.raises(ValueError):
        wave.RawWave(cut)
