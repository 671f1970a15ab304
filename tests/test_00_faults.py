"""The planted faults themselves (tests/faults/, tests/fault_tree.py): every patch has its header,
applies to a fresh copy of the current tree and changes each file it names; the table in
tests/faults/README.md lists exactly the patches there; no fault switch is left in plaquad/.
Whether each fault is caught is tested beside the check that catches it (the table's last column).
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.flow import tool_run

ROOT = Path(__file__).resolve().parents[1]
README = ft.FAULTS / "README.md"
# what a fault switch in the product looks like: the words, and the switches of earlier bugs by
# name ('default' does not match: \b before 'fault')
SWITCH = re.compile(r"""(?i)\bfault|_fault|planted|OLD_[A-Z_]*TRIAL|wrong_bins|weak_start|\bIkick\b|recipe\s*=\s*["']magic""")

GOOD = """Deliberate test bug: a probe patch of this test; never applied to the product
Breaks: nothing (a comment line)
Caught by: tests/fault_tree.apply itself
Test: tests/test_00_faults.py::test_apply_fails_for_each_kind_of_bad_patch
diff --git a/spec/probe.txt b/spec/probe.txt
--- a/spec/probe.txt
+++ b/spec/probe.txt
@@ -1,2 +1,2 @@
 one
-two
+TWO
"""


def table() -> dict[str, list[str]]:
    rows = {}
    for line in README.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")] if line.startswith("|") else []
        if len(cells) == 5 and cells[0] not in ("fault", "---") and not set(cells[0]) <= set("-"):
            name = cells[0].strip("`")
            assert name not in rows, f"tests/faults/README.md lists {name} twice"
            rows[name] = cells
    return rows


def test_the_patches_are_there():
    """The parametrised checks below would be skipped, not failed, over an empty folder."""
    assert len(ft.names()) >= 10, f"tests/faults/ holds {len(ft.names())} patches"


def test_table_lists_exactly_the_patches():
    rows, present = table(), set(ft.names())
    assert set(rows) == present, (f"patches without a table row: {sorted(present - set(rows))}; "
                                  f"rows without a patch: {sorted(set(rows) - present)}")


@pytest.mark.parametrize("name", ft.names())
def test_patch_has_its_header_and_names_a_real_test(name):
    h = ft.header(name)
    assert "never applied to the product" in h["Deliberate test bug"], name
    test_file, _, func = h["Test"].partition("::")
    src = ROOT / test_file
    assert src.is_file() and func, f"{name}: Test names {h['Test']}"
    assert re.search(rf"^def {re.escape(func.split('[')[0])}\(", src.read_text(), re.M), \
        f"{name}: {h['Test']} is not a test function"
    assert name in src.read_text(), f"{name}: {test_file} never names the patch"
    assert table()[name][4].strip("`") == h["Test"], f"{name}: the table's test differs from the header's"


@pytest.mark.parametrize("name", ft.names())
def test_patch_applies_to_a_fresh_copy(name, tmp_path):
    before = {f: (ROOT / f).read_bytes() for f in ft.files(name) if (ROOT / f).exists()}
    ft.fault_tree(name, tmp_path)                 # raises unless it applies and changes each file
    assert before == {f: (ROOT / f).read_bytes() for f in before}, "the checkout itself was patched"


def _probe_tree(tmp_path: Path) -> Path:
    t = tmp_path / "tree"
    (t / "spec").mkdir(parents=True)
    (t / "spec/probe.txt").write_text("one\ntwo\n")
    return t


def test_apply_changes_the_copy(tmp_path):
    t = _probe_tree(tmp_path)
    assert ft.apply("probe", t, GOOD) == ["spec/probe.txt"]
    assert (t / "spec/probe.txt").read_text() == "one\nTWO\n"
    assert not (t / ".git").exists()


@pytest.mark.parametrize("kind", ["no_header", "header_out_of_order", "empty_field", "no_diff",
                                  "context_gone", "file_missing", "garbled_hunk"])
def test_apply_fails_for_each_kind_of_bad_patch(kind, tmp_path):
    t = _probe_tree(tmp_path)
    text = GOOD
    if kind == "no_header":
        text = GOOD[GOOD.index("diff --git"):]
    elif kind == "header_out_of_order":
        a, b, *rest = GOOD.splitlines(keepends=True)
        text = "".join([b, a, *rest])
    elif kind == "empty_field":
        text = GOOD.replace("Caught by: tests/fault_tree.apply itself", "Caught by:  ")
    elif kind == "no_diff":
        text = GOOD[:GOOD.index("diff --git")]
    elif kind == "context_gone":
        (t / "spec/probe.txt").write_text("one\nthree\n")
    elif kind == "file_missing":
        (t / "spec/probe.txt").unlink()
    elif kind == "garbled_hunk":
        text = GOOD.replace("@@ -1,2 +1,2 @@", "@@ -1,2 +1,2 @").replace(" one\n", "one\n")
    with pytest.raises(ft.PatchError):
        ft.apply("probe", t, text)


def test_apply_inside_a_repository_does_not_skip_paths(tmp_path):
    """A copy inside another repository (the checkout's build/ is one): git apply would take the
    outer repository as its own and skip the patch's paths; the copy is made a repository first."""
    outer = tmp_path / "outer"
    assert tool_run.run(["git", "init", "-q", str(outer)]).returncode == 0
    t = _probe_tree(outer)
    ft.apply("probe", t, GOOD)
    assert (t / "spec/probe.txt").read_text() == "one\nTWO\n"


def test_missing_patch_is_an_error():
    with pytest.raises(ft.PatchError):
        ft.patch_path("nokit_no_such_fault")


def test_run_py_crash_and_missing_result_are_errors(tmp_path):
    t = _probe_tree(tmp_path)
    assert ft.run_py(t, "import json; print('noise'); print(json.dumps({'a': 1}))") == {"a": 1}
    for code in ("raise SystemExit(3)", "print('no json')", "pass"):
        with pytest.raises(ft.PatchError):
            ft.run_py(t, code)


def switches(text: str) -> list[int]:
    return [i for i, line in enumerate(text.splitlines(), 1) if SWITCH.search(line)]


def test_switch_pattern_finds_each_kind():
    for bad in ("def run(fault=None):", "FAULTS = {}", "from plaquad.planted import x",
                "OLD_HIGH_TRIAL = 1", "def sleep_hold_trials():", "model_file(wrong_bins=True)", "weak_start: bool", "Ikick n1 0 1m",
                "x = run_fault('a')", 'extract_rc(recipe="magic")'):
        assert switches(bad) == [1], bad
    assert switches("default = 3\n# the default value") == []


def test_no_fault_switch_in_the_product():
    r = tool_run.run(["git", "ls-files", "plaquad"], cwd=ROOT)
    assert r.returncode == 0, r.stderr
    files = r.stdout.split()
    assert files, "git ls-files found no product file"
    hits = [f"{f}:{n}" for f in files if f.endswith(".py") for n in switches((ROOT / f).read_text())]
    assert not hits, f"fault switches left in plaquad/: {hits[:40]} ({len(hits)} lines)"
