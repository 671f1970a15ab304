"""Release 3 views: the clock trial of the Liberty min_period / min CLK low / min CLK high searches
(plaquad/views/views_char.clock_trials; open item min_period_wr, closed by this trial).

- What the trial exercises, from a model of the memory (no ngspice): two writes back to back, a
  read right after a write of the same row's other column pair, read after read, a write and the
  read-back of the SAME word in the next cycle (the old word is its complement, so a read of the
  old word fails), and a write followed by a read of ANOTHER row on the same column pair; every
  read's DOUT differs from the one before it in every bit (a read that launches nothing fails).
  The new trial keeps the old one as its first four cycles. The first forms of the trial, as
  patches on a copy of the tree (tests/faults/clock_trial_first_form.patch: write a, write b,
  read a, read b for the period and low searches; tests/faults/high_trial_first_form.patch:
  write a, read a for the high search), lack the read-back and the other-row read.
- The Liberty writer refuses a min_period / min_low / min_high record not searched with this
  trial (input case: the record's trial tag set to a first form).
- On the extracted macro at tt (two ngspice runs of three cycles, ~20 ns each, ~2 min each on
  a quiet machine, plus the seed operating point if not cached): the trial's read b -> write c ->
  read-back c at the first form's min period (5.2125 ns, its recorded figure) reads the wrong word,
  and at the committed record's min_period it reads right.
"""
from __future__ import annotations

import json
import threading
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.flow import layout_flow as lf
from plaquad.views import views_char as vc
from plaquad.views import views_liberty as vl
from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(7.1), pytest.mark.procs(2), pytest.mark.usefixtures("extracted_macro")]     # two extracted-macro decks side by side

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"
P_FIRST_FORM = 5.2125e-9    # the tt min_period the first form of the trial gave (its record before the trial changed)
NEEDED = {"w->w", "w->r same row, other columns", "r->r", "w->r same word", "w->r other row, same columns"}
# the trial tags of the first forms, as a record searched with them would carry (input case of the writer)
FIRST_FORM_TAG = {"min_period": "w a, w b, r a, r b", "min_low": "w a, w b, r a, r b", "min_high": "w a, r a"}


def _exercised(cycles, words, d0) -> set[str]:
    """Transitions between consecutive accesses, on a model of the memory; asserts that every
    expectation is the model's and that every write flips every bit of its word and every read's
    DOUT is the complement of the DOUT before it."""
    mem, dout, out = dict(words), d0, set()
    for i, c in enumerate(cycles):
        w = (c["row"], c["a4"])
        if c["op"] == "w":
            assert mem[w] ^ c["data"] == 0xFF, f"cycle {i}: the write does not flip every bit"
            mem[w] = c["data"]
        elif c["op"] == "r":
            assert c["exp_dout"] == mem[w], f"cycle {i}: expectation is not the stored word"
            assert c["exp_dout"] ^ dout == 0xFF, f"cycle {i}: DOUT does not toggle every bit"
            dout = c["exp_dout"]
        if c["exp_word"] is not None:
            assert c["exp_word"] == mem[w], f"cycle {i}: stored-word expectation"
        if i == 0:
            continue
        p = cycles[i - 1]
        pw = (p["row"], p["a4"])
        kind = f"{p['op']}->{c['op']}"
        if kind == "w->r":
            kind += (" same word" if pw == w else " same row, other columns" if pw[0] == w[0]
                     else " other row, same columns" if pw[1] == w[1] else " other row, other columns")
        out.add(kind)
    return out


@pytest.mark.parametrize("kind", ["period", "low", "high"])
def test_clock_trial_reads_back_right_after_a_write(kind):
    P = vc.period(CORNER)
    v = {"period": 0.9 * P, "low": 0.4 * P, "high": 0.1 * P}[kind]
    new = vc.clock_trials(kind, [v], P)
    assert NEEDED <= _exercised(*[new[i] for i in (0, 1, 3)])


def _trials_in(tree: Path, kinds: list[str]) -> dict:
    """views_char.clock_trials of the copy for each kind, at the values of the test above: the
    cycles, the preloaded words (row, A4, word) and the first DOUT, as JSON."""
    code = ("import json\nfrom plaquad.views import views_char as vc\n"
            f"P = vc.period({CORNER!r})\nout = {{}}\n"
            f"for kind in {kinds!r}:\n"
            "    v = {'period': 0.9 * P, 'low': 0.4 * P, 'high': 0.1 * P}[kind]\n"
            "    cycles, words, idx, d0 = vc.clock_trials(kind, [v], P)\n"
            "    out[kind] = [cycles, [[r, a, w] for (r, a), w in words.items()], d0]\n"
            "print(json.dumps(out))")
    got = ft.run_py(tree, code)
    return {k: (cycles, {(r, a): w for r, a, w in words}, d0) for k, (cycles, words, d0) in got.items()}


@pytest.mark.parametrize("name", ["clock_trial_first_form", "high_trial_first_form"])
def test_first_forms_of_the_clock_trial_are_caught(name, tmp_path):
    """The first forms of the trial, each a patch on a copy of the tree: the same model of the
    memory, on the copy's trial, finds the transitions they never exercise."""
    tree = ft.fault_tree(name, tmp_path)
    P = vc.period(CORNER)
    if name == "high_trial_first_form":      # write a, read a: the same word, no other row
        old = _trials_in(tree, ["high"])["high"]
        assert [c["op"] for c in old[0]] == ["w", "r"]
        assert "w->r other row, same columns" in NEEDED - _exercised(*old)
        return
    got = _trials_in(tree, ["period", "low"])
    for kind, old in got.items():
        v = {"period": 0.9 * P, "low": 0.4 * P}[kind]
        new = vc.clock_trials(kind, [v], P)
        new_json = json.loads(json.dumps(new[0]))       # tuples as the copy's JSON gives them
        assert new_json[:4] == old[0] and new[3] == old[2]      # the first form: the first four cycles
        # the first form misses exactly the two transitions of the open item
        assert NEEDED - _exercised(*old) == {"w->r same word", "w->r other row, same columns"}, kind


def test_writer_refuses_a_clock_record_of_the_first_trial(tmp_path, monkeypatch):
    rec = json.loads((vl.VIEWS / "char" / f"{CORNER}.json").read_text())
    assert all(rec[k].get("trial") == vc.CLOCK_TRIAL for k in ("min_period", "min_low", "min_high"))
    (tmp_path / CORNER).mkdir()
    monkeypatch.setattr(vl, "CHAR", tmp_path)
    for key in ("min_period", "min_low", "min_high"):
        bad = dict(rec, **{key: dict(rec[key], trial=FIRST_FORM_TAG[key])})
        (tmp_path / CORNER / "char.json").write_text(json.dumps(bad))
        with pytest.raises(vl.IncompleteChar, match=key):
            vl.write(CORNER, tmp_path)
        assert not (tmp_path / f"plaquad__{CORNER}.lib").exists()


def _read_back(lib: Path, per: float, tag: str) -> list[dict]:
    """The trial's read b -> write c -> read-back c (its cycles 4 to 6) at period `per` on the
    extracted macro, from the awake idle state with the words and DOUT the trial has there
    (views_char's deck and checker). The read before the write matters: from idle, write c and its
    read-back alone read right at 5.2125 ns on this extraction (measured while writing this test)."""
    cycles, words, _, d0 = vc.clock_trials("period", [per])
    i0 = 3
    part = cycles[i0:i0 + 3]
    assert [c["op"] for c in part] == ["r", "w", "r"] and (part[1]["row"], part[1]["a4"]) == (part[2]["row"], part[2]["a4"])
    mem, dout = dict(words), d0
    for c in cycles[:i0]:           # the state the trial has before cycle 4
        if c["op"] == "w":
            mem[(c["row"], c["a4"])] = c["data"]
        elif c["op"] == "r":
            dout = c["exp_dout"]
    d, tcs = vc.deck(CORNER, lib, vc.OUT / CORNER / f"readback_{tag}_p{per * 1e12:.0f}" / "char.sp", part,
                     vc.mem_with(mem), dout, words=list(mem), t0=4e-9)
    vc._sim(d)
    return vc.check(d.parent / "char.raw", CORNER, part, tcs)


def test_first_form_min_period_fails_the_read_back(monkeypatch):
    """The first form's recorded tt min_period 5.2125 ns; the read-back of the word just
    written must be wrong there (the open item: DOUT keeps 0xaa, which is both the word's old value
    and the DOUT before it), and right at the committed record's min_period."""
    lf.pex_netlist("plaquad")
    lib, nm = vc.extracted_library()
    rec = json.loads((vl.VIEWS / "char" / f"{CORNER}.json").read_text())
    p_new = rec["min_period"]["value"]
    assert rec["min_period"]["view"] == "extracted" and rec["min_period"]["trial"] == vc.CLOCK_TRIAL
    assert p_new > P_FIRST_FORM
    monkeypatch.setattr(vc, "NM", nm)
    monkeypatch.setattr(vc, "OUT", BUILD_ROOT / "views" / "clock_test")
    monkeypatch.setattr(vc, "_SEM", vc._FileSlots(BUILD_ROOT / "views" / "slots", tool_run.jobs(2)))
    monkeypatch.setattr(bm, "GOOD_LIB", lib)
    bm.seed_op(vc.LIB_CORNERS[CORNER][3], lib)
    res = {}

    def one(per, tag):
        vc._CTX.corner = CORNER
        res[tag] = _read_back(lib, per, tag)
    th = [threading.Thread(target=one, args=a) for a in ((P_FIRST_FORM, "first_form"), (p_new, "record"))]
    for t in th:
        t.start()
    for t in th:
        t.join()
    assert set(res) == {"first_form", "record"}
    assert res["first_form"][1]["ok"], res["first_form"]          # the write itself is right
    assert not res["first_form"][2]["ok"], res["first_form"]      # its read-back is wrong
    assert all(r["ok"] for r in res["record"]), res["record"]
