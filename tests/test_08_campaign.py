"""The main job (plaquad/flow/campaign.py) on tiny fake bench modules the tests write into their
own tmp folder: a bench that raises stops the campaign with a non-zero exit naming it (never a
silent skip); progress lines; resuming (a fresh bench is skipped; a changed or unknown digest, a
changed bench source or a missing completion record runs it again); and the benches' recorded
run times read from the committed reports, equal to the README's table. Nothing here simulates:
the digests of the fake benches' circuits are a table the test sets (provenance.digest replaced
for the test)."""
from __future__ import annotations

import csv
import importlib
import itertools
import json
import re
import sys
from pathlib import Path

import pytest

from plaquad.flow import campaign
from plaquad.flow import provenance
from plaquad.flow import spec_check

ROOT = Path(__file__).resolve().parents[1]
_uid = itertools.count()

FAKE = '''"""A deliberate test stand-in for a bench (tests/test_08_campaign.py): {what}."""
from pathlib import Path
from plaquad.flow import ngspice


def run(short=False, jobs=1):
    with open(Path(r"{log}"), "a") as fh:
        fh.write("{name}\\n")
{body}
'''
WRITE = '    ngspice.write_results(Path(r"{results}") / "{name}.csv", [("{row}", "tt", 1.0, "{bench}")])\n'


class Fakes:
    """A folder of fake bench modules (a package of its own: module names never repeat across
    tests, so no import cache is shared), their results, summary and completion records."""

    def __init__(self, tmp_path: Path, monkeypatch):
        self.pkg = f"fakebenches_{next(_uid)}_{tmp_path.name[-12:].replace('-', '_')}"
        self.dir = tmp_path / "src" / self.pkg
        self.dir.mkdir(parents=True)
        (self.dir / "__init__.py").write_text("")
        monkeypatch.syspath_prepend(str(tmp_path / "src"))
        self.log = tmp_path / "ran.log"
        self.results = tmp_path / "results"
        self.summary = tmp_path / "summary.csv"
        self.records = tmp_path / "records"
        self.digests: dict[str, str] = {}
        monkeypatch.setattr(provenance, "digest", lambda bench: self.digests.get(bench.split(" ")[0],
                                                                                  "unknown(FileNotFoundError)"))

    def add(self, name: str, bench: str | None = None, raises: str | None = None, rows: bool = True) -> tuple:
        body = WRITE.format(results=self.results, name=name, row=f"row_{name}", bench=bench) if rows and bench else ""
        if raises:
            body += f"    raise RuntimeError({raises!r})\n"
        what = "raises" if raises else "writes one results row" if body else "writes no results row"
        (self.dir / f"{name}.py").write_text(FAKE.format(what=what, log=self.log, name=name, body=body or "    pass\n"))
        sys.modules.pop(f"{self.pkg}.{name}", None)      # a rewritten module is imported anew
        importlib.invalidate_caches()
        return ("fake", f"{self.pkg}.{name}")

    def ran(self) -> list[str]:
        return self.log.read_text().split() if self.log.exists() else []

    def run(self, benches, capsys, **kw) -> tuple[list, str]:
        if self.log.exists():
            self.log.unlink()
        t = campaign.run_benches(benches, jobs=1, results=self.results, summary=self.summary,
                                 records=self.records, **kw)
        return t, capsys.readouterr().out


@pytest.fixture
def fakes(tmp_path, monkeypatch):
    return Fakes(tmp_path, monkeypatch)


# ---- a bench that raises ----------------------------------------------------------------------
def test_bench_that_raises_stops_the_campaign(fakes, capsys):
    a = fakes.add("a_ok", "blka/tb_a")
    b = fakes.add("b_bad", "blkb/tb_b", raises="deck missing: tb_b.sp")
    c = fakes.add("c_ok", "blkc/tb_c")
    fakes.digests.update({"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb", "blkc/tb_c": "cccc"})
    with pytest.raises(campaign.BenchFailed, match=r"bench 2 of 3, fakebenches_\w+\.b_bad, raised RuntimeError: "
                                                   r"deck missing: tb_b\.sp"):
        fakes.run([a, b, c], capsys)
    assert fakes.ran() == ["a_ok", "b_bad"], "the campaign went on after a bench raised"
    assert campaign.record_path(fakes.records, a[1], False).exists()
    assert not campaign.record_path(fakes.records, b[1], False).exists(), "a failed bench left a completion record"
    # mended, the campaign takes up at the bench that failed
    fakes.add("b_bad", "blkb/tb_b")
    t, out = fakes.run([a, b, c], capsys)
    assert fakes.ran() == ["b_bad", "c_ok"], out


def test_main_exits_non_zero_naming_the_bench(fakes, capsys, monkeypatch):
    """Through main (what `make` runs): exit 1, the bench named, nothing after it run, the gate
    and the datasheet never written."""
    monkeypatch.setattr(campaign, "RECORDS", fakes.records)
    monkeypatch.setattr(campaign, "RESULTS", fakes.results)
    monkeypatch.setattr(spec_check, "SUMMARY", fakes.summary)
    monkeypatch.setattr(spec_check, "main", lambda *a, **k: pytest.fail("the gate ran after a bench failed"))
    bad = fakes.add("first_bad", "blkx/tb_x", raises="planted: no netlist")
    ok = fakes.add("second_ok", "blky/tb_y")
    rc = campaign.main(["--jobs", "1"], benches=[bad, ok])
    out = capsys.readouterr()
    assert rc == 1
    assert re.search(r"CAMPAIGN STOPPED: bench 1 of 2, fakebenches_\w+\.first_bad, raised RuntimeError: "
                     r"planted: no netlist", out.out), out.out
    assert "planted: no netlist" in out.err            # the traceback
    assert fakes.ran() == ["first_bad"]
    assert not fakes.summary.exists()


def test_a_failed_merge_leaves_no_completion_record(fakes, capsys):
    a = fakes.add("a", "blka/tb_a")
    fakes.digests["blka/tb_a"] = "aaaa"
    fakes.summary.mkdir()                              # the summary cannot be written
    with pytest.raises(campaign.BenchFailed, match=r"fakebenches_\w+\.a, raised"):
        fakes.run([a], capsys)
    assert not campaign.record_path(fakes.records, a[1], False).exists()


def test_only_that_matches_nothing_fails(fakes, capsys):
    a = fakes.add("a", "blka/tb_a")
    with pytest.raises(campaign.BenchFailed, match="--only bench_nothing: no bench"):
        fakes.run([a], capsys, only="bench_nothing")


# ---- progress ------------------------------------------------------------------------------------
def test_progress_lines(fakes, capsys):
    a, b = fakes.add("a", "blka/tb_a"), fakes.add("b", "blkb/tb_b")
    fakes.digests.update({"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb"})
    t, out = fakes.run([a, b], capsys)
    lines = out.splitlines()
    assert all(re.match(r"\[\d\d:\d\d:\d\d\] ", l) for l in lines if not l.startswith("  ")), out
    assert re.search(rf"\] bench 1 of 2: {a[1]} \(last recorded time none recorded\)", out), out
    assert re.search(rf"\] bench 2 of 2: {b[1]} \(last recorded time ", out), out
    assert re.search(rf"\] {a[1]} done in \d+ s, elapsed \d+ s", out), out
    t, out = fakes.run([a, b], capsys)
    assert re.search(rf"bench 1 of 2: {a[1]} \(last recorded time \d+ s, run of 20\d\d-", out), out


# ---- resuming ------------------------------------------------------------------------------------
def _summary_digests(p: Path) -> dict:
    return {r["bench"]: r["digest"] for r in csv.DictReader(open(p, newline=""))}


def test_fresh_bench_is_skipped(fakes, capsys):
    a, b = fakes.add("a", "blka/tb_a"), fakes.add("b", "blkb/tb_b")
    fakes.digests.update({"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb"})
    t, out = fakes.run([a, b], capsys)
    assert fakes.ran() == ["a", "b"]
    assert _summary_digests(fakes.summary) == {"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb"}
    rec = json.loads(campaign.record_path(fakes.records, a[1], False).read_text())
    assert rec["digests"] == {"blka/tb_a": "aaaa"} and rec["form"] == "full" and rec["source"]
    t, out = fakes.run([a, b], capsys)
    assert fakes.ran() == [], out
    assert out.count("skipped, fresh") == 2 and t == [(a[1], None), (b[1], None)]
    # --force runs every bench
    t, out = fakes.run([a, b], capsys, force=True)
    assert fakes.ran() == ["a", "b"] and out.count("runs: --force") == 2


def test_changed_digest_runs_again(fakes, capsys):
    a, b = fakes.add("a", "blka/tb_a"), fakes.add("b", "blkb/tb_b")
    fakes.digests.update({"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb"})
    fakes.run([a, b], capsys)
    fakes.digests["blkb/tb_b"] = "bbb2"
    t, out = fakes.run([a, b], capsys)
    assert fakes.ran() == ["b"], out
    assert "blkb/tb_b: circuit changed since (bbbb -> bbb2)" in out
    assert _summary_digests(fakes.summary)["blkb/tb_b"] == "bbb2"


def test_unknown_digest_runs_again(fakes, capsys):
    a = fakes.add("a", "blka/tb_a")
    fakes.digests["blka/tb_a"] = "aaaa"
    fakes.run([a], capsys)
    fakes.digests["blka/tb_a"] = "unknown(FileNotFoundError)"        # the circuit cannot be read now
    t, out = fakes.run([a], capsys)
    assert fakes.ran() == ["a"] and "blka/tb_a: digest now unknown(FileNotFoundError)" in out, out
    # recorded unknown, still unknown: equal, and still never fresh
    t, out = fakes.run([a], capsys)
    assert fakes.ran() == ["a"] and "recorded digest unknown(FileNotFoundError) is unknown" in out, out


def test_missing_or_unreadable_record_runs_again(fakes, capsys):
    a, b = fakes.add("a", "blka/tb_a"), fakes.add("b", "blkb/tb_b")
    fakes.digests.update({"blka/tb_a": "aaaa", "blkb/tb_b": "bbbb"})
    fakes.run([a, b], capsys)
    campaign.record_path(fakes.records, a[1], False).unlink()
    campaign.record_path(fakes.records, b[1], False).write_text('{"module": ')
    t, out = fakes.run([a, b], capsys)
    assert fakes.ran() == ["a", "b"], out
    assert "no completion record" in out and "unreadable" in out


def test_changed_bench_source_runs_again(fakes, capsys):
    a = fakes.add("a", "blka/tb_a")
    fakes.digests["blka/tb_a"] = "aaaa"
    fakes.run([a], capsys)
    p = fakes.dir / "a.py"
    p.write_text(p.read_text() + "# a changed line\n")
    t, out = fakes.run([a], capsys)
    assert fakes.ran() == ["a"] and "source changed since" in out, out


def test_bench_without_rows_always_runs(fakes, capsys):
    a = fakes.add("a", rows=False)
    fakes.run([a], capsys)
    t, out = fakes.run([a], capsys)
    assert fakes.ran() == ["a"] and "its rows name no circuit" in out, out


def test_short_and_full_records_apart(fakes, capsys):
    """A short-form completion never makes the full form fresh (and merges nothing)."""
    a = fakes.add("a", "blka/tb_a")
    fakes.digests["blka/tb_a"] = "aaaa"
    fakes.run([a], capsys, short=True)
    assert not fakes.summary.exists()
    t, out = fakes.run([a], capsys)
    assert fakes.ran() == ["a"] and "no completion record" in out, out
    t, out = fakes.run([a], capsys, short=True)
    assert fakes.ran() == [], out


# ---- the product's own list and the short form --------------------------------------------------
def test_product_benches_unchanged():
    mods = [m for _, m in campaign.BENCHES]
    assert len(mods) == 18 and mods[0] == "plaquad.benches.bench_strike" and mods[-1] == "plaquad.benches.bench_shmoo"
    for m in mods:
        assert campaign.known(campaign.source_digest(m)), m
    assert campaign.select(campaign.BENCHES, "bench_macro") == [("plaquad", "plaquad.benches.bench_macro")]


def test_short_form_runs_in_a_copy(monkeypatch, tmp_path):
    """Outside its copy the short form never runs a bench in the source tree; the copy holds the
    sources and the mark, none of build/ or .git."""
    called = []
    monkeypatch.setattr(campaign, "short_in_copy", lambda argv: called.append(argv) or 0)
    monkeypatch.setattr(campaign, "run_benches", lambda *a, **k: pytest.fail("short form ran in the source tree"))
    assert campaign.main(["--short", "--jobs", "2"]) == 0 and called == [["--short", "--jobs", "2"]]
    dst = campaign.short_copy(tmp_path / "tree")
    assert (dst / campaign.SHORT_MARK).exists() and (dst / "plaquad/flow/campaign.py").exists()
    assert (dst / "reports/results.csv").read_text() == (ROOT / "reports/results.csv").read_text()
    assert not (dst / "build").exists() and not (dst / ".git").exists()
    # made again: the copy's own build/ (its runs, its completion records) kept, stale sources gone
    (dst / "build/campaign").mkdir(parents=True)
    (dst / "build/campaign/x.short.json").write_text("{}")
    (dst / "plaquad/stale.py").write_text("")
    campaign.short_copy(dst)
    assert (dst / "build/campaign/x.short.json").exists() and not (dst / "plaquad/stale.py").exists()


def test_short_limit_check(tmp_path, capsys):
    """A sign-off bench's value just past its limit fails the short form; a supporting bench's
    value past the limit is listed, as the gate shows it, and does not."""
    res = tmp_path / "res"
    res.mkdir()
    sign = "read_access,tt,{},plaquad/tb_pattern@pex\n"
    (res / "a.csv").write_text("id,corner,value,bench\n" + sign.format(1.98))
    assert campaign.short_limits(res)
    (res / "a.csv").write_text("id,corner,value,bench\n" + sign.format(2.02))     # just past 2 ns
    assert not campaign.short_limits(res)
    assert "FAIL: read_access tt = 2.02 ns (limit 2, plaquad/tb_pattern@pex: sign-off bench)" in capsys.readouterr().out
    (res / "a.csv").write_text("id,corner,value,bench\nread_access,tt,2.02,colpath/tb_read\n")
    assert campaign.short_limits(res)
    assert "colpath/tb_read: supporting bench, not judged by the gate" in capsys.readouterr().out
    (res / "a.csv").write_text("id,corner,value,bench\n" + sign.format(""))        # no measurement
    assert not campaign.short_limits(res)


# ---- recorded run times ------------------------------------------------------------------------
def test_every_bench_has_its_recorded_times():
    """Every bench of the campaign is in RUN_TIMES, and every time it names is found in its report
    (a report rewritten without its time line fails here, naming it)."""
    assert set(RUN := campaign.RUN_TIMES) == {m.rsplit(".", 1)[-1] for _, m in campaign.BENCHES}
    t = campaign.report_times()
    for bench, spec in RUN.items():
        got = {(s["report"], s["kind"]) for s in t[bench]["sources"]}
        for rep, kind, what in spec["sources"]:
            assert (f"reports/{rep}", kind) in got, f"{bench}: no {kind} time ({what}) in reports/{rep}"
    assert t["bench_macro"]["wall_s"] == pytest.approx(136.1 * 60)
    assert t["bench_macro_drv"]["ngspice_s"] == pytest.approx(7.9 * 3600)
    assert t["bench_layout"]["est_s"] is None


def test_time_parsers(tmp_path):
    p = tmp_path / "r.md"
    p.write_text("x\nWall time (2 ngspice processes): matrix 19 s, Qcrit 2 min; other 1.5 h\n"
                 "| run | sim s |\n|---|---|\n| a | 10 |\n| b | 5.5 |\n\n| sim s |\n|---|\n| 1 |\n")
    assert campaign.read_time(p, r"^Wall time \([^)]*\): (.*)") == (19 + 120 + 5400, 2)
    assert campaign.read_time(p, "column:sim s") == (16.5, 5)
    assert campaign.read_time(p, r"nothing here (.*)") == (None, 0)
    assert campaign.read_time(tmp_path / "gone.md", "column:sim s") == (None, 0)


def test_readme_times_table_is_generated():
    """The README's table of recorded run times is what `python -m plaquad.flow.campaign times` prints."""
    text = (ROOT / "README.md").read_text()
    assert campaign.TIMES_BEGIN in text and campaign.TIMES_END in text
    block = text.split(campaign.TIMES_BEGIN, 1)[1].split(campaign.TIMES_END, 1)[0].strip()
    assert block == campaign.times_table(campaign.report_times(dates=True)), \
        "README run-time table differs: run `python -m plaquad.flow.campaign times --readme README.md`"
