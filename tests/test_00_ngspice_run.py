"""ngspice runs that cannot give figures fail, and say why (plaquad/flow/ngspice.py): a non-zero exit
(also after every RESULT line was printed), a run stopped at one of its count limits (time step too
small, simulation aborted: also with exit status 0, as a deck ending in `quit` gives), a measurement
missing, printed without a value, NaN or unreadable, and a raw file that stops before the
transient's end. A fake `ngspice` first on PATH (tests/fake_ngspice.py) plays each broken run; a few
real ngspice decks (under a second each) show that the real tool's words are the ones detected."""
from __future__ import annotations

import math
import shutil

import pytest

from plaquad.flow import ngspice
import fake_ngspice as fake

pytestmark = pytest.mark.cost(0.3)

NAMES = ["a", "b", "done"]


def _deck(tmp_path, text: str = "* deck\n.control\ntran 10p 20n\nwrite tb.raw\necho RESULT done 1\n.endc\n.end\n"):
    d = tmp_path / "run" / "tb.sp"
    d.parent.mkdir(parents=True, exist_ok=True)
    d.write_text(text)
    return d


@pytest.mark.parametrize("case", sorted(fake.CASES))
def test_run_fails_on_each_garbled_output(tmp_path, monkeypatch, case):
    why = fake.install_case(tmp_path, monkeypatch, case)
    d = _deck(tmp_path)
    with pytest.raises(ngspice.SimFailed) as e:
        ngspice.run(d, expect=NAMES)
    msg = str(e.value)
    assert why in msg and str(d) in msg, msg
    assert (d.parent / "tb.log").exists()          # the log beside the deck, also of a failed run


def test_run_names_exit_status_and_missing_measurement(tmp_path, monkeypatch):
    fake.install(tmp_path, monkeypatch, "RESULT a 1\n", "", 3)
    d = _deck(tmp_path)
    with pytest.raises(ngspice.SimFailed, match=r"exit status 3"):
        ngspice.run(d, expect=NAMES)
    fake.install(tmp_path, monkeypatch, "RESULT a 1\nRESULT done 1\n", "", 0)
    with pytest.raises(ngspice.SimFailed, match=r"tb\.sp: exit status 0, but .*tb\.sp: 1 expected measurement\(s\) "
                       r"not measured: b: missing"):
        ngspice.run(d, expect=NAMES)


def test_run_fails_on_a_killed_ngspice(tmp_path, monkeypatch):
    fake.install(tmp_path, monkeypatch, fake.GOOD, signal=True)
    with pytest.raises(ngspice.SimFailed, match="killed by signal 9"):
        ngspice.run(_deck(tmp_path), expect=NAMES)


def test_run_fails_on_a_meas_printed_without_value(tmp_path, monkeypatch):
    # what `echo RESULT b $&b` prints after a failed `meas` (seen with ngspice-45)
    fake.install(tmp_path, monkeypatch, "RESULT a 1\nRESULT b\nRESULT done 1\n")
    with pytest.raises(ngspice.SimFailed, match="b: printed without a value"):
        ngspice.run(_deck(tmp_path), expect=NAMES)


def test_run_many_fails_when_one_deck_fails(tmp_path, monkeypatch):
    fake.install(tmp_path, monkeypatch, "RESULT a 1\n")
    decks = [_deck(tmp_path / f"d{k}") for k in range(2)]
    with pytest.raises(ngspice.SimFailed, match="done: missing"):
        ngspice.run_many(decks, 2, expect=("done",))


def test_good_output_passes(tmp_path, monkeypatch):
    fake.install(tmp_path, monkeypatch, fake.GOOD)
    out = ngspice.run(_deck(tmp_path), expect=NAMES)
    assert ngspice.measurements(out, NAMES) == {"a": 1.5e-9, "b": 0.25, "done": 1.0}


@pytest.mark.parametrize("text,why", [
    ("", "a: missing"), ("RESULT a inf\nRESULT b 1\n", "a: inf"), ("RESULT a 1 2\nRESULT b 1\n", "unreadable"),
    ("RESULT a 1\nRESULT b nan\n", "b: nan"), ("RESULT a 1\nRESULT b\n", "b: printed without a value")])
def test_measurements_refuses(text, why):
    with pytest.raises(ngspice.SimFailed, match=why):
        ngspice.measurements(text, ["a", "b"], "x.sp")


def test_limit_hit_words():
    assert ngspice.limit_hit("ok\nno trouble\ntran simulation interrupted\n") is None    # `stop when`: on purpose
    for line in ('doAnalyses: TRAN:  Timestep too small; time = 1e-9', 'tran simulation(s) aborted',
                 'op simulation(s) aborted', 'Too many iterations without convergence',
                 'Error: Transient op failed, timestep too small'):
        assert ngspice.limit_hit("x\n" + line + "\n") == line


# ---- the real tool: its words for these failures are the ones detected ----------------------------
REAL = "* {title}\n{body}\n.control\n{ctl}\n.endc\n.end\n"
STIFF = ("V1 a 0 PULSE(0 1 1n 1p 1p 5n 20n)\nB1 b 0 I = v(b) > 0.5 ? 1e-3*(v(a)+1) : -1e-3\nR1 b a 1k\n"
         ".options itl4=2")


@pytest.mark.parametrize("ctl,why", [
    ("tran 10p 20n uic\necho RESULT done 1", "exit status 1"),                # aborted transient: exit 1
    ("tran 10p 20n uic\necho RESULT done 1\nquit", "timestep too small"),     # the same ending in quit: exit 0
    ("echo RESULT done 1", "exit status 1")])                                 # no analysis: "no simulations run!"
def test_real_ngspice_failures_are_caught(tmp_path, ctl, why):
    d = _deck(tmp_path, REAL.format(title="stiff", body=STIFF, ctl=ctl))
    with pytest.raises(ngspice.SimFailed) as e:
        ngspice.run(d, expect=("done",))
    assert why in str(e.value).lower(), str(e.value)


def test_real_failed_meas_is_missing(tmp_path):
    body = "V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p"
    ctl = ("tran 10p 20n\nmeas tran tr trig v(b) val=0.5 rise=1 targ v(b) val=0.9 rise=1\n"
           "meas tran bad trig v(b) val=5 rise=1 targ v(b) val=0.9 rise=1\necho RESULT tr $&tr\necho RESULT bad $&bad")
    d = _deck(tmp_path, REAL.format(title="meas", body=body, ctl=ctl))
    out = ngspice.run(d, expect=("tr",))
    assert 1e-9 < ngspice.measurements(out, ["tr"])["tr"] < 3e-9
    with pytest.raises(ngspice.SimFailed, match="bad: printed without a value"):
        ngspice.measurements(out, ["tr", "bad"], d)


def test_raw_that_stops_early_is_refused(tmp_path):
    body = "V1 a 0 PULSE(0 1 1n 1n 1n 5n 20n)\nR1 a b 1k\nC1 b 0 1p"
    d = _deck(tmp_path, REAL.format(title="raw", body=body,
                                    ctl="set filetype=binary\ntran 10p 20n\nwrite tb.raw\necho RESULT done 1"))
    ngspice.run(d, expect=("done",))
    ngspice.require_complete(d)                            # a complete raw passes
    assert abs(ngspice.raw_end_time(d.parent / "tb.raw") - 20e-9) < 1e-15
    raw = d.parent / "tb.raw"
    keep = raw.read_bytes()
    # the deck asked for more than the raw holds: stopped before its end time
    d.write_text(d.read_text().replace("tran 10p 20n", "tran 10p 40n"))
    with pytest.raises(ngspice.SimFailed, match="before the transient's stop time"):
        ngspice.require_complete(d)
    d.write_text(d.read_text().replace("tran 10p 40n", "tran 10p 20n"))
    raw.write_bytes(keep[:len(keep) - 100])                # truncated file
    with pytest.raises(ngspice.SimFailed, match="truncated"):
        ngspice.require_complete(d)
    raw.write_bytes(b"")                                   # empty file
    with pytest.raises(ngspice.SimFailed, match="no 'Binary:' section"):
        ngspice.require_complete(d)
    raw.unlink()
    with pytest.raises(ngspice.SimFailed, match="no tb.raw written"):
        ngspice.require_complete(d)
