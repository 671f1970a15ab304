"""A views check that cannot run fails (issue 17): `make views` on a tree without characterisation,
and the Liberty, LEF, Verilog and STA checks of plaquad/views/ on removed or garbled inputs.

`make views` (plaquad.views.views_make, run as the Makefile runs it: `python -m
plaquad.views.views_make --jobs 2`) runs in a copy of the source tree with an empty run folder
(no characterisation in its build/). Designed exit status: 0 when every view was made and
checked (a corner not characterised in build/ keeps its committed record and Liberty file, and
the output says so), 1 when anything could not be made or checked, and then nothing is replaced.
Every file of the copy must be byte-identical afterwards unless a complete new characterisation
was given.

The garbled inputs are the committed views (views/*.lib, views/plaquad.lef, views/plaquad.v,
tests/cases/vectors/*.vec) or a report of a real run made here, copied into the test's folder and
altered there; a broken tool is a script this file writes into its tmp folder, first on PATH. Each
case must fail with a message that names what is wrong; the unaltered input passes. Seconds each
(OpenSTA, Magic's GDS write, Icarus; no ngspice)."""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from plaquad.views import views_lef, views_liberty as vl, views_sta, views_vectors as vv, views_verilog as vlog

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(0.5)

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
TIMING = ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
ALL = TIMING + ("ff_085C_1v98",)
TT = TIMING[0]


# ---- helpers: fake tools, PATH, a copy of the tree -----------------------------------------------
def fake_tool(tmp: Path, name: str, body: str) -> Path:
    """A stand-in for `name` in tmp/bin (first on PATH once path_with is used)."""
    d = tmp / "bin"
    d.mkdir(exist_ok=True)
    p = d / name
    p.write_text(f"#!/bin/sh\n# deliberate test stand-in for {name} (tests/test_07_views_inputs.py)\n{body}\n")
    p.chmod(0o755)
    return p


def path_with(tmp: Path) -> str:
    return f"{tmp / 'bin'}{os.pathsep}{os.environ['PATH']}"


def path_without(tool: str, tmp: Path) -> str:
    """PATH with `tool` gone: each PATH folder holding it is replaced by a folder of links to
    everything else in it."""
    out = []
    for i, d in enumerate(os.environ["PATH"].split(os.pathsep)):
        if d and (Path(d) / tool).exists():
            farm = tmp / f"path{i}"
            farm.mkdir()
            for e in Path(d).iterdir():
                if e.name != tool:
                    (farm / e.name).symlink_to(e)
            d = str(farm)
        out.append(d)
    assert not shutil.which(tool, path=os.pathsep.join(out))
    return os.pathsep.join(out)


def copy_tree(dest: Path) -> Path:
    """The source tree as it is (tracked and changed files; not build/ or .git)."""
    top = {"build", ".git", "runs", ".pytest_cache"}
    shutil.copytree(ROOT, dest, symlinks=True,
                    ignore=lambda d, names: [n for n in names if n == "__pycache__" or (Path(d) == ROOT and n in top)])
    return dest


def digests(tree: Path) -> dict[str, str]:
    return {p.relative_to(tree).as_posix(): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in tree.rglob("*") if p.is_file() and "build" not in p.relative_to(tree).parts[:1]
            and "__pycache__" not in p.parts}


def make_views(tree: Path, path: str | None = None) -> tuple[int, str]:
    """`make views`' command in `tree`, run folder tree/build (empty unless the test put files there)."""
    env = dict(os.environ, PYTHONPATH=str(tree), PLAQUAD_BUILD=str(tree / "build"), PATH=path or os.environ["PATH"])
    r = subprocess.run([sys.executable, "-m", "plaquad.views.views_make", "--jobs", "2"], cwd=tree, env=env,
                       capture_output=True, text=True, timeout=1800)
    return r.returncode, r.stdout + r.stderr


def changed(before: dict, after: dict) -> list[str]:
    return sorted(k for k in before.keys() | after.keys() if before.get(k) != after.get(k))


@pytest.fixture
def tree(tmp_path):
    t = copy_tree(tmp_path / "tree")
    return t, digests(t)


# ---- make views ------------------------------------------------------------------------------------
def test_make_views_without_characterisation_keeps_every_view(tree):
    """Fresh tree, nothing characterised in build/: exit 0, every committed file byte-identical,
    and the output says each corner's committed record and Liberty file are kept."""
    t, before = tree
    rc, out = make_views(t)
    assert changed(before, digests(t)) == [], out
    assert rc == 0, out
    for c in ALL:
        assert re.search(rf"^{c}: not characterised in build/ .* views/plaquad__{c}\.lib is made from it", out, re.M), out
        assert f"kept views/plaquad__{c}.lib (as committed)" in out, out
    assert "removed" not in out and "FAILED" not in out, out


def test_make_views_remakes_a_liberty_file_from_its_committed_record(tree):
    """tt's committed Liberty file differs from the writer's output of its committed record (a
    line added, as a writer change would): exit 0, the file is made again from that record (the
    repository's file), said so; nothing else changes."""
    t, before = tree
    lib = t / "views" / f"plaquad__{TT}.lib"
    lib.write_text(lib.read_text() + "/* an edit the record does not hold */\n")
    edited = digests(t)
    rc, out = make_views(t)
    assert rc == 0, out
    assert changed(edited, digests(t)) == [f"views/plaquad__{TT}.lib"], out
    assert lib.read_text() == (VIEWS / f"plaquad__{TT}.lib").read_text()
    assert f"wrote views/plaquad__{TT}.lib from its committed record views/char/{TT}.json" in out, out
    assert changed(before, digests(t)) == []


def test_make_views_refuses_a_bad_build_record_and_replaces_nothing(tree):
    """ss characterised in build/ with one search failed (din_hold has no value), ff -40 C's record
    cut short mid-file, tt not characterised: exit 1 naming ss (din_hold) and ff -40 C (not
    readable), not tt; every file as it was."""
    t, before = tree
    ss = json.loads((VIEWS / "char" / "ss_125C_1v62.json").read_text())
    ss["din_hold"] = dict(ss["din_hold"], value=None)
    for c, txt in (("ss_125C_1v62", json.dumps(ss, indent=1)),
                   ("ff_n40C_1v98", (VIEWS / "char" / "ff_n40C_1v98.json").read_text()[:5000])):
        p = t / "build" / "views" / "char" / c / "char.json"
        p.parent.mkdir(parents=True)
        p.write_text(txt)
    rc, out = make_views(t)
    assert changed(before, digests(t)) == [], out
    assert rc == 1, out
    fails = [l for l in out.splitlines() if l.startswith("FAILED:")]
    assert any("ss_125C_1v62" in l and "din_hold" in l for l in fails), out
    assert any("ff_n40C_1v98" in l and "not readable" in l for l in fails), out
    assert not any(TT in l for l in fails), out
    assert "NOTHING REPLACED" in out


def test_make_views_replaces_a_corner_only_with_a_complete_new_record(tree):
    """A complete new record of ff 85 C (sleep leakage 2 % higher) in build/: exit 0; its record,
    its Liberty file and the README's leakage row change, nothing else; the new file passes the
    Liberty check and carries the new figure."""
    t, before = tree
    c = "ff_085C_1v98"
    rec = json.loads((VIEWS / "char" / f"{c}.json").read_text())
    rec["leakage"] = dict(rec["leakage"], p_sleep=rec["leakage"]["p_sleep"] * 1.02)
    p = t / "build" / "views" / "char" / c / "char.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(rec, indent=1))
    rc, out = make_views(t)
    assert rc == 0, out
    assert changed(before, digests(t)) == sorted([f"views/char/{c}.json", f"views/plaquad__{c}.lib", "views/README.md"]), out
    lib = (t / "views" / f"plaquad__{c}.lib").read_text()
    assert vl.lib_problems(lib, c) == []
    assert f"value : {rec['leakage']['p_sleep'] * 1e9:.4f};" in lib
    assert (t / "views" / "char" / f"{c}.json").read_text() == p.read_text()


def test_make_views_fails_when_sta_cannot_give_the_hold_slack(tree, tmp_path):
    """An OpenSTA that reads Liberty files as the real one but exits 1 without output on the tiny
    design: the README's hold-slack lines cannot be had -> exit 1 naming the hold slack and sta's
    exit status; the README (and every other file) as it was, never a shorter README."""
    t, before = tree
    real = shutil.which("sta")
    fake_tool(tmp_path, "sta", f'grep -q tiny.v run.tcl && exit 1\nexec "{real}" "$@"')
    rc, out = make_views(t, path_with(tmp_path))
    assert changed(before, digests(t)) == [], out
    assert rc == 1, out
    for c in TIMING:
        assert re.search(rf"^FAILED: views/README.md: hold slack of {c} \(OpenSTA\): StaFailed: sta exited 1", out, re.M), out


def test_make_views_fails_without_sta(tree, tmp_path):
    """No sta on PATH: exit 1 naming it; nothing replaced."""
    t, before = tree
    rc, out = make_views(t, path_without("sta", tmp_path))
    assert changed(before, digests(t)) == [], out
    assert rc == 1, out
    assert "OpenSTA (sta) is not on PATH" in out, out


def test_make_views_fails_when_a_corner_has_neither_record_nor_liberty(tree):
    """ss's committed record and Liberty file gone and no characterisation in build/: exit 1
    naming ss and its record; no file is written (the two stay gone: nothing to make them from)."""
    t, before = tree
    for rel in ("views/plaquad__ss_125C_1v62.lib", "views/char/ss_125C_1v62.json"):
        (t / rel).unlink()
    rc, out = make_views(t)
    after = digests(t)
    assert changed(before, after) == ["views/char/ss_125C_1v62.json", "views/plaquad__ss_125C_1v62.lib"], out
    assert "views/char/ss_125C_1v62.json" not in after
    assert rc == 1, out
    assert re.search(r"^FAILED: ss_125C_1v62: no Liberty can be made: .*views/char/ss_125C_1v62\.json", out, re.M), out


def test_make_views_fails_when_magic_fails_with_a_stale_gds_in_place(tree, tmp_path):
    """Magic exits 1 without writing while a GDS of an earlier run sits where it writes: exit 1
    naming magic's status, the LEF (and every file) as it was."""
    t, before = tree
    gds = t / "build" / "views" / "plaquad.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"stale GDS of an earlier run")
    fake_tool(tmp_path, "magic", "exit 1")
    rc, out = make_views(t, path_with(tmp_path))
    assert changed(before, digests(t)) == [], out
    assert rc == 1, out
    assert re.search(r"^FAILED: views/plaquad.lef: StepFailed: magic exited with status 1 ", out, re.M), out


# ---- Liberty checks -----------------------------------------------------------------------------
def _lib(corner: str = TT) -> str:
    return (VIEWS / f"plaquad__{corner}.lib").read_text()


def _group_span(txt: str, start: int) -> tuple[int, int]:
    """[start of the line holding txt[start], end of the group that opens on it] (balanced braces)."""
    a = txt.rindex("\n", 0, start) + 1
    k, depth = txt.index("{", start), 0
    for i in range(k, len(txt)):
        depth += {"{": 1, "}": -1}.get(txt[i], 0)
        if depth == 0:
            return a, txt.index("\n", i) + 1
    raise AssertionError("unbalanced")


def _drop_group(txt: str, anchor: str, after: str = "") -> str:
    """txt without the group whose first line holds `anchor` (the first one after `after`)."""
    i = txt.index(anchor, txt.index(after) if after else 0)
    a, b = _group_span(txt, i)
    return txt[:a] + txt[b:]


def _drop_timing(txt: str, pin: str, ttype: str) -> str:
    """txt without pin's timing group of timing_type ttype."""
    p = txt.index(f"pin ({pin})")
    k = txt.index(f"timing_type : {ttype};", p)
    a, b = _group_span(txt, txt.rindex("timing () {", p, k))
    return txt[:a] + txt[b:]


def test_liberty_check_passes_the_committed_files():
    assert vl.check_libs(ALL) == []


@pytest.mark.parametrize("case,expect", [
    ("empty", "empty file"),
    ("truncated", "is not closed (file cut short)"),
    ("no DIN3 hold", "pin DIN3: no hold_rising timing group"),
    ("no cell leakage", "cell plaquad: no cell_leakage_power"),
    ("no sleep leakage", "no leakage_power when SLEEP"),
    ("no DOUT5 cell_fall", "pin DOUT5: no cell_fall table"),
    ("NaN in DOUT5 cell_rise", "pin DOUT5 cell_rise: values not finite"),
    ("unparsable line", "unparsable: 'this is not liberty'"),
    ("pin A2 gone", "pin A2: missing"),
])
def test_liberty_check_fails_a_garbled_file(case, expect):
    txt = _lib()
    dout5 = txt.index("pin (DOUT5)")
    if case == "empty":
        bad = ""
    elif case == "truncated":
        bad = txt[:len(txt) // 2]
    elif case == "no DIN3 hold":
        bad = _drop_timing(txt, "DIN3", "hold_rising")
    elif case == "no cell leakage":
        bad = re.sub(r"^\s*cell_leakage_power : .*\n", "", txt, count=1, flags=re.M)
    elif case == "no sleep leakage":
        bad = _drop_group(txt, 'when : "SLEEP";')
    elif case == "no DOUT5 cell_fall":
        bad = _drop_group(txt, "cell_fall (plaquad_delay)", "pin (DOUT5)")
    elif case == "NaN in DOUT5 cell_rise":
        k = txt.index('"', txt.index("cell_rise (plaquad_delay)", dout5))
        bad = txt[:k + 1] + "nan" + txt[txt.index(",", k):]
    elif case == "unparsable line":
        bad = txt.replace("  cell (plaquad) {\n", "  cell (plaquad) {\nthis is not liberty\n", 1)
    else:
        bad = _drop_group(txt, "pin (A2)")
    assert bad != txt
    got = vl.lib_problems(bad, TT)
    assert any(expect in g for g in got), got


def test_liberty_check_names_the_one_timing_group_missing():
    """DIN3's hold_rising group removed (its setup and every other pin intact): exactly that."""
    bad = _drop_timing(_lib(), "DIN3", "hold_rising")
    assert vl.lib_problems(bad, TT) == ["pin DIN3: no hold_rising timing group"]
    bad = _drop_timing(_lib(), "SLEEP", "recovery_rising")
    assert vl.lib_problems(bad, TT) == ["pin SLEEP: no recovery_rising timing group"]


def test_liberty_check_names_the_one_bad_corner(tmp_path):
    """All four files copied, ss's truncated and ff 85 C's cell leakage removed: the problems name
    ss and ff_085C_1v98, and nothing of tt or ff -40 C; a missing file is named as missing."""
    for c in ALL:
        shutil.copy(VIEWS / f"plaquad__{c}.lib", tmp_path)
    p = tmp_path / "plaquad__ss_125C_1v62.lib"
    p.write_text(p.read_text()[:len(p.read_text()) // 2])
    q = tmp_path / "plaquad__ff_085C_1v98.lib"
    q.write_text(re.sub(r"^\s*cell_leakage_power : .*\n", "", q.read_text(), count=1, flags=re.M))
    got = vl.check_libs(ALL, tmp_path)
    assert got and {g.split(":")[0] for g in got} == {"ss_125C_1v62", "ff_085C_1v98"}, got
    (tmp_path / f"plaquad__{TT}.lib").unlink()
    assert any(g.startswith(f"{TT}: ") and g.endswith("missing") for g in vl.check_libs(ALL, tmp_path))


def test_liberty_writer_refuses_a_record_with_a_nan(tmp_path, monkeypatch):
    """A NaN in the record's NLDM table (a failed measurement) -> no file, the table named."""
    rec = json.loads((VIEWS / "char" / f"{TT}.json").read_text())
    rec["nldm"]["cell_rise"][1][2] = float("nan")
    (tmp_path / TT).mkdir()
    (tmp_path / TT / "char.json").write_text(json.dumps(rec))
    monkeypatch.setattr(vl, "CHAR", tmp_path)
    with pytest.raises(vl.IncompleteChar, match="nldm cell_rise: missing point"):
        vl.write(TT, tmp_path)
    assert not (tmp_path / f"plaquad__{TT}.lib").exists()


def test_opensta_read_fails_when_sta_crashes(tmp_path, monkeypatch):
    """A real read leaves a clean sta.log; then an sta that exits 1 without writing: StaFailed
    naming the exit status (the clean log is not read), the old log gone."""
    lib = VIEWS / f"plaquad__{TT}.lib"
    cwd = tmp_path / "read"
    assert views_sta.read_warnings(lib, cwd) == []
    assert (cwd / "sta.log").exists()
    fake_tool(tmp_path, "sta", "exit 1")
    monkeypatch.setenv("PATH", path_with(tmp_path))
    with pytest.raises(views_sta.StaFailed, match="sta exited 1 .*no output"):
        views_sta.read_warnings(lib, cwd)
    assert (cwd / "sta.log").read_text() == ""


def test_opensta_read_fails_when_sta_stops_early(tmp_path, monkeypatch):
    """An sta that exits 0 having printed nothing: the script's end was never reached."""
    fake_tool(tmp_path, "sta", "exit 0")
    monkeypatch.setenv("PATH", path_with(tmp_path))
    with pytest.raises(views_sta.StaFailed, match="stops before the end of its script"):
        views_sta.read_warnings(VIEWS / f"plaquad__{TT}.lib", tmp_path / "read")


def test_opensta_read_fails_on_a_missing_or_truncated_file(tmp_path):
    with pytest.raises(views_sta.StaFailed, match="sta exited 1 .*cannot read file"):
        views_sta.read_warnings(tmp_path / "none.lib", tmp_path / "r1")
    cut = tmp_path / "cut.lib"
    cut.write_text(_lib()[:20000])
    with pytest.raises(views_sta.StaFailed, match="sta exited 1"):
        views_sta.read_warnings(cut, tmp_path / "r2")


# ---- STA of the tiny design (views_sta.time_tiny) --------------------------------------------------
@pytest.fixture(scope="module")
def good_sta(tmp_path_factory):
    """A real OpenSTA run of the tiny design on the tt Liberty: its result and its log."""
    d = tmp_path_factory.mktemp("sta_good")
    r = views_sta.time_tiny(VIEWS / f"plaquad__{TT}.lib", TT, d, 10.0)
    return r, (d / "sta.log").read_text()


def test_sta_reads_every_report_of_a_good_run(good_sta):
    r, log = good_sta
    assert set(r["slack"]) == {"max", "min", "max_from_clk", "max_to_a0", "min_to_a0"}
    assert min(r["slacks"]) >= 0 and r["through_macro"] and r["to_macro"]
    assert views_sta.parse_tiny(log) == r["slack"]


def _run_fake_report(tmp_path, monkeypatch, report: str, rc: int = 0) -> None:
    (tmp_path / "report.txt").write_text(report)
    fake_tool(tmp_path, "sta", f'cat "{tmp_path / "report.txt"}"\nexit {rc}')
    monkeypatch.setenv("PATH", path_with(tmp_path))
    views_sta.time_tiny(VIEWS / f"plaquad__{TT}.lib", TT, tmp_path / "run", 10.0)


def _in_section(log: str, section: str, pattern: str, repl: str) -> str:
    """log with the first match of pattern after the section's start replaced."""
    head, sep, rest = log.partition(f"{views_sta.SECTION} {section}\n")
    assert sep, section
    return head + sep + re.sub(pattern, repl, rest, count=1, flags=re.M)


@pytest.mark.parametrize("case,expect", [
    ("crash", r"sta exited 1 .*no output"),
    ("crash, stale log", r"sta exited 1 .*no output"),
    ("empty", r"stops before the end of its script"),
    ("truncated", r"stops before the end of its script"),
    ("no slack line", r"report min_to_a0: no slack line"),
    ("NaN slack", r"report max_to_a0: unreadable slack line"),
    ("unparsable slack", r"report max: unreadable slack line"),
    ("no wns", r"no readable 'wns max' line"),
])
def test_sta_fails_on_a_broken_run_or_report(good_sta, tmp_path, monkeypatch, case, expect):
    log = good_sta[1]
    if case.startswith("crash"):
        if case.endswith("stale log"):
            (tmp_path / "run").mkdir()
            (tmp_path / "run" / "sta.log").write_text(log)      # a clean report of an earlier run
        fake_tool(tmp_path, "sta", "exit 1")
        monkeypatch.setenv("PATH", path_with(tmp_path))
        with pytest.raises(views_sta.StaFailed, match=expect):
            views_sta.time_tiny(VIEWS / f"plaquad__{TT}.lib", TT, tmp_path / "run", 10.0)
        assert (tmp_path / "run" / "sta.log").read_text() == ""
        return
    bad = {"empty": "",
           "truncated": log[:len(log) // 2],
           "no slack line": _in_section(log, "min_to_a0", r"^.*slack \(MET\)\n", ""),
           "NaN slack": _in_section(log, "max_to_a0", r"^(\s*)\S+(\s+slack \(MET\))", r"\1nan\2"),
           "unparsable slack": _in_section(log, "max", r"^(\s*)\S+(\s+slack \(MET\))", r"\1 6.6x48\2"),
           "no wns": re.sub(r"^wns max .*\n", "", log, flags=re.M)}[case]
    assert bad != log
    with pytest.raises(views_sta.StaFailed, match=expect):
        _run_fake_report(tmp_path, monkeypatch, bad)


@pytest.mark.parametrize("case,expect", [
    ("no DIN3 hold", "pin DIN3: no hold_rising timing group"),
    ("NaN", "pin DOUT2 cell_fall: values not finite"),
])
def test_sta_refuses_a_liberty_opensta_reads_silently(tmp_path, case, expect):
    """OpenSTA reads these without a warning (shown), so the tiny design's slacks would be a pass
    of checks never made: time_tiny refuses the file, naming what is wrong."""
    txt = _lib()
    if case == "no DIN3 hold":
        bad = _drop_timing(txt, "DIN3", "hold_rising")
    else:
        k = txt.index('"', txt.index("cell_fall (plaquad_delay)", txt.index("pin (DOUT2)")))
        bad = txt[:k + 1] + "nan" + txt[txt.index(",", k):]
    p = tmp_path / f"plaquad__{TT}.lib"
    p.write_text(bad)
    assert views_sta.read_warnings(p, tmp_path / "read") == []
    with pytest.raises(views_sta.StaFailed, match=re.escape(expect)):
        views_sta.time_tiny(p, TT, tmp_path / "run", 10.0)


def test_sta_fails_on_a_missing_liberty(tmp_path):
    with pytest.raises(views_sta.StaFailed, match="no Liberty file"):
        views_sta.time_tiny(tmp_path / "none.lib", TT, tmp_path / "run", 10.0)


def test_bare_hold_slack_fails_without_sta(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", path_without("sta", tmp_path))
    with pytest.raises(views_sta.StaFailed, match=r"OpenSTA \(sta\) is not on PATH"):
        views_sta.bare_hold_slack(VIEWS / f"plaquad__{TT}.lib", TT, tmp_path / "run")


def test_sta_names_the_one_bad_corner(tmp_path):
    """The tiny design timed at the three timing corners, ss's Liberty cut short: only ss fails,
    named as cut short; tt and ff time as before."""
    libs = {c: VIEWS / f"plaquad__{c}.lib" for c in TIMING}
    libs["ss_125C_1v62"] = tmp_path / "ss.lib"
    libs["ss_125C_1v62"].write_text(_lib("ss_125C_1v62")[:len(_lib("ss_125C_1v62")) // 2])
    failed = {}
    for c, lib in libs.items():
        try:
            views_sta.time_tiny(lib, c, tmp_path / c, 10.0)
        except views_sta.StaFailed as e:
            failed[c] = str(e)
    assert list(failed) == ["ss_125C_1v62"], failed
    assert "fails the Liberty check" in failed["ss_125C_1v62"] and "file cut short" in failed["ss_125C_1v62"]


# ---- LEF check ----------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lef_gds():
    """The macro layout written to GDS by Magic in this worker's run folder (what make views checks against)."""
    return views_lef.mag_to_gds(ROOT / "blocks" / "plaquad" / "mag" / "plaquad.mag",
                                views_lef.BUILD / "inputs" / "plaquad.gds")


def _lef_check(txt: str, gds: Path) -> list[str]:
    return views_lef.check(txt, gds, views_lef.sym_dirs("plaquad"), views_lef.tech_lef())


def _pin_block(txt: str, pin: str) -> tuple[int, int]:
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", txt, re.M | re.S)
    return m.start(), m.end()


def test_lef_check_passes_the_committed_file(lef_gds):
    assert views_lef.check_file(VIEWS / "plaquad.lef", lef_gds, views_lef.sym_dirs("plaquad"), views_lef.tech_lef()) == []


@pytest.mark.parametrize("case,expect", [
    ("empty", "empty LEF"),
    ("truncated", "no END LIBRARY (file cut short)"),
    ("no PIN A3", "pin A3 missing"),
    ("no PORT of DIN2", "pin DIN2: no PORT"),
    ("NaN in a RECT", "unparsable: 'RECT nan"),
    ("unparsable line", "unparsable: 'GARBLED LINE'"),
    ("RECT cut off", "unparsable: 'RECT"),
])
def test_lef_check_fails_a_garbled_file(lef_gds, case, expect):
    txt = (VIEWS / "plaquad.lef").read_text()
    if case == "empty":
        bad = ""
    elif case == "truncated":
        bad = txt[:len(txt) // 2]
    elif case == "no PIN A3":
        a, b = _pin_block(txt, "A3")
        bad = txt[:a] + txt[b:]
    elif case == "no PORT of DIN2":
        a, b = _pin_block(txt, "DIN2")
        blk = re.sub(r"^    PORT\n.*?^    END\n", "", txt[a:b], flags=re.M | re.S)
        bad = txt[:a] + blk + txt[b:]
    elif case == "NaN in a RECT":
        bad = re.sub(r"RECT \S+", "RECT nan", txt, count=1)
    elif case == "unparsable line":
        bad = txt.replace("  CLASS BLOCK ;\n", "  CLASS BLOCK ;\nGARBLED LINE\n", 1)
    else:
        bad = re.sub(r"RECT (\S+ \S+ \S+) \S+ ;", r"RECT \1", txt, count=1)
    assert bad != txt
    got = _lef_check(bad, lef_gds)
    assert any(expect in g for g in got), got


def test_lef_check_names_the_one_bad_pin(lef_gds):
    """DIN2's PORT removed, every other pin intact: the only problem is DIN2's."""
    txt = (VIEWS / "plaquad.lef").read_text()
    a, b = _pin_block(txt, "DIN2")
    bad = txt[:a] + re.sub(r"^    PORT\n.*?^    END\n", "", txt[a:b], flags=re.M | re.S) + txt[b:]
    assert _lef_check(bad, lef_gds) == ["pin DIN2: no PORT"]


def test_lef_check_fails_a_missing_file(lef_gds, tmp_path):
    got = views_lef.check_file(tmp_path / "plaquad.lef", lef_gds, views_lef.sym_dirs("plaquad"), views_lef.tech_lef())
    assert got == [f"{tmp_path / 'plaquad.lef'} missing"]


@pytest.mark.parametrize("rc,expect", [(1, r"magic exited with status 1 "), (0, "magic wrote no GDS")])
def test_lef_gds_fails_when_magic_writes_nothing(tmp_path, monkeypatch, rc, expect):
    """Magic exits rc without writing while a GDS of an earlier run sits at the output: raises
    (exit status, or no GDS), and the earlier GDS is not left to be read."""
    out = tmp_path / "gds" / "plaquad.gds"
    out.parent.mkdir()
    out.write_bytes(b"stale GDS of an earlier run")
    fake_tool(tmp_path, "magic", f"exit {rc}")
    monkeypatch.setenv("PATH", path_with(tmp_path))
    with pytest.raises(RuntimeError, match=expect):
        views_lef.mag_to_gds(ROOT / "blocks" / "plaquad" / "mag" / "plaquad.mag", out)
    assert not out.exists()


# ---- Verilog checks -----------------------------------------------------------------------------
MODEL = VIEWS / "plaquad.v"
VEC = vv.VEC_DIR / "corner_ckb.vec"


def test_verilog_checks_pass_the_committed_model(tmp_path):
    assert vlog.check(MODEL, tmp_path) == []


@pytest.mark.parametrize("case,expect", [
    ("empty", ["empty model"]),
    ("truncated", ["no endmodule (file cut short)"]),
    ("no DIN3 setuphold", ["DIN3: no $setuphold check"]),
    ("no period", ["no $period check"]),
    ("NaN", ["A2 $setuphold: 'nan' is not a time >= 0"]),
    ("DOUT4 delay cut", ["DOUT4: no CLK -> DOUT4 path delay"]),
])
def test_verilog_model_check_names_what_is_missing(case, expect):
    txt = MODEL.read_text()
    if case == "empty":
        bad = ""
    elif case == "truncated":
        bad = txt[:len(txt) // 2]
    elif case == "no DIN3 setuphold":
        bad = re.sub(r"^\s*\$setuphold\(posedge CLK, DIN3,.*\n", "", txt, flags=re.M)
    elif case == "no period":
        bad = re.sub(r"^\s*\$period\(.*\n", "", txt, flags=re.M)
    elif case == "NaN":
        bad = re.sub(r"(\$setuphold\(posedge CLK, A2, )[\d.]+", r"\1nan", txt)
    else:
        bad = re.sub(r"(\(posedge CLK => \(DOUT4 : 1'bx\)\) = )\(.*\);", r"\1(", txt)
    assert bad != txt
    got = vlog.model_problems(bad)
    if case == "truncated":
        assert all(e in got for e in expect) and len(got) > 1, got
    else:
        assert got == expect, got


def test_verilog_check_fails_a_missing_or_broken_model(tmp_path):
    assert vlog.check(tmp_path / "plaquad.v", tmp_path) == [f"{tmp_path / 'plaquad.v'} missing"]
    cut = tmp_path / "cut.v"
    cut.write_text(MODEL.read_text()[:3000])
    got = vlog.vector_problems(cut, VEC, tmp_path / "run")
    assert got and "iverilog exited" in got[0], got
    assert any("verilator" in g and "exited" in g for g in vlog.lint(cut)), vlog.lint(cut)


def _compile_once(tmp: Path) -> Path:
    """A good run in tmp/run: leaves sim.vvp and sim.log of a passing run (the stale report)."""
    run = tmp / "run"
    assert vlog.vector_problems(MODEL, VEC, run) == []
    assert (run / "sim.vvp").exists() and "VEC PASS" in (run / "sim.log").read_text()
    return run


@pytest.mark.parametrize("tool,expect", [("iverilog", "iverilog exited 1, no sim.vvp"), ("vvp", "vvp exited 1")])
def test_icarus_crash_fails_with_a_stale_run_in_place(tmp_path, monkeypatch, tool, expect):
    """A good run's sim.vvp and sim.log left in place, then iverilog (resp. vvp) exits 1 without
    writing: a failure naming the tool and its status."""
    run = _compile_once(tmp_path)
    fake_tool(tmp_path, tool, "exit 1")
    monkeypatch.setenv("PATH", path_with(tmp_path))
    got = vlog.vector_problems(MODEL, VEC, run)
    assert len(got) == 1 and expect in got[0], got


@pytest.mark.parametrize("report,expect", [
    ("", "testbench printed no VEC line"),
    ("VEC MISMATCH line 40: read 03 got 00 expected 5a\n", "no 'VEC PASS n reads' line (VEC MISMATCH"),
    ("VEC PASS 3 reads\n", "VEC PASS 3 reads, the vector file has 4"),
    ("VEC PASS nan reads\n", "no 'VEC PASS n reads' line"),
])
def test_vector_run_fails_on_a_garbled_report(tmp_path, monkeypatch, report, expect):
    """vvp stand-ins that exit 0 with an empty, truncated, short-counted or unreadable report."""
    (tmp_path / "report.txt").write_text(report)
    fake_tool(tmp_path, "vvp", f'cat "{tmp_path / "report.txt"}"')
    monkeypatch.setenv("PATH", path_with(tmp_path))
    got = vlog.vector_problems(MODEL, VEC, tmp_path / "run")
    assert len(got) == 1 and expect in got[0], got


def test_sleep_bench_fails_on_a_report_without_its_pass_line(tmp_path, monkeypatch):
    fake_tool(tmp_path, "vvp", 'echo "SLEEPX FAIL read in sleep gave 5a, not X"')
    monkeypatch.setenv("PATH", path_with(tmp_path))
    got = vlog.sleep_problems(MODEL, tmp_path / "run")
    assert len(got) == 1 and "no 'SLEEPX PASS' (SLEEPX FAIL read in sleep" in got[0], got


def test_verilator_crash_fails_the_lint(tmp_path, monkeypatch):
    fake_tool(tmp_path, "verilator", "exit 1")
    monkeypatch.setenv("PATH", path_with(tmp_path))
    got = vlog.lint(MODEL)
    assert len(got) == 2 and all("exited 1: no output" in g for g in got), got


@pytest.mark.parametrize("case,expect", [
    ("unparsable line", "line 40: bad line 'R zz 5a'"),
    ("cut mid-line", "bad line 'R"),
    ("empty", "no T line or no cycles"),
    ("missing", "No such file"),
])
def test_vector_run_fails_on_a_garbled_vector_file(tmp_path, case, expect):
    lines = VEC.read_text().splitlines(keepends=True)
    vec = tmp_path / "v.vec"
    if case == "unparsable line":
        lines[39] = "R zz 5a\n"
        vec.write_text("".join(lines))
    elif case == "cut mid-line":
        i = max(k for k, l in enumerate(lines) if l.startswith("R "))
        vec.write_text("".join(lines[:i]) + lines[i][:4] + "\n")
    elif case == "empty":
        vec.write_text("")
    got = vlog.vector_problems(MODEL, vec, tmp_path / "run")
    assert len(got) == 1 and expect in got[0], got
