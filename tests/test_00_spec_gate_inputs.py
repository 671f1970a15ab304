"""The gate's own inputs removed or garbled (issue 17 item 6): the spec gate over spec/spec.csv and
a results summary, the open list (`make open` = `spec_check open`) and `make release`
(`spec_check release`). Each broken input must FAIL (exit 2 when the gate cannot read it, 1 when
a row fails) with a message that says why; each has its good twin that passes. Every input is a
file this test writes into its own tmp folder from the committed spec table."""
from __future__ import annotations

import csv
import subprocess
import sys
from pathlib import Path

from plaquad.flow import spec_check

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec/spec.csv"
ROWS = spec_check.load_spec(SPEC)
RES_FIELDS = ["id", "corner", "value", "bench", "runs", "digest"]
ITEM = dict(id="some_item", what="a release item not done", release="3", since="2026-12-17", why="test")


def clean_rows() -> list[dict]:
    """Every row/corner signed off by its sign-off bench, half way inside the limit."""
    out = []
    for r in ROWS:
        for c in r["corner_list"]:
            lim = spec_check.pick(r["lim"], c)
            out.append(dict(id=r["id"], corner=c, value=lim * 0.5 if r["sense"] == "max" else lim * 2,
                            bench=r["bench"], runs=r["runs_needed"] or "", digest=""))
    return out


def write_results(path: Path, rows: list[dict], fields=RES_FIELDS) -> Path:
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=fields, extrasaction="ignore")
        w.writeheader()
        for x in rows:
            w.writerow(x)
    return path


def write_open(path: Path, items: list[dict]) -> Path:
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=spec_check.OPEN_COLUMNS)
        w.writeheader()
        for it in items:
            w.writerow(it)
    return path


def gate(capsys, tmp_path, results=None, spec=SPEC, open_list=None, cmd="gate") -> tuple[int, str]:
    """spec_check.main on these inputs (no provenance: planted rows carry no digest); (exit, all output)."""
    results = results if results is not None else write_results(tmp_path / "good.csv", clean_rows())
    open_list = open_list if open_list is not None else write_open(tmp_path / "open_empty.csv", [])
    rc = spec_check.main([cmd, "--spec", str(spec), "--results", str(results), "--open-list", str(open_list),
                          "--no-provenance"])
    out = capsys.readouterr()
    return rc, out.out + out.err


def cannot_run(rc: int, out: str, *why: str) -> None:
    assert rc == 2, out[-2000:]
    assert "SPEC CHECK CANNOT RUN" in out, out[-2000:]
    for w in why:
        assert w in out, f"message does not say '{w}':\n{out[-2000:]}"
    assert "SPEC CHECK: PASS" not in out


# ---- the spec gate: results ------------------------------------------------------------------
def test_good_results_pass(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path)
    assert rc == 0 and "SPEC CHECK: PASS" in out, out[-2000:]


def test_missing_results_file_fails(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, results=tmp_path / "no_such_results.csv")
    cannot_run(rc, out, "no_such_results.csv", "results file missing")


def test_missing_results_folder_fails(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, results=tmp_path / "no_such_folder")
    cannot_run(rc, out, "no_such_folder", "missing")


def test_empty_results_file_fails(tmp_path, capsys):
    (tmp_path / "empty.csv").write_text("")
    rc, out = gate(capsys, tmp_path, results=tmp_path / "empty.csv")
    cannot_run(rc, out, "empty.csv", "empty")


def test_header_only_results_fail_every_row(tmp_path, capsys):
    """A summary with its header and no row: nothing measured, every row FAIL(no sign-off value)."""
    rc, out = gate(capsys, tmp_path, results=write_results(tmp_path / "head.csv", []))
    assert rc == 1 and "FAIL(no sign-off value)" in out and "SPEC CHECK: FAIL" in out


def test_truncated_results_file_fails(tmp_path, capsys):
    """Cut inside a line (the file's end lost: several cut points, one inside the last field, where
    the row keeps its field count) -> cannot run; cut at a line end -> the rows cut off are FAIL."""
    good = write_results(tmp_path / "good.csv", clean_rows()).read_bytes()
    ends = [i + 1 for i, b in enumerate(good) if b == ord("\n")]
    cuts = [len(good) // 3, len(good) // 2, len(good) - 2]
    for k, cut in enumerate(cuts):
        assert cut not in ends
        p = tmp_path / f"cut{k}.csv"
        p.write_bytes(good[:cut])
        rc, out = gate(capsys, tmp_path, results=p)
        cannot_run(rc, out, f"cut{k}.csv", "truncated")
    p = tmp_path / "cut_at_line.csv"
    p.write_bytes(good[:ends[len(ends) // 2]])
    rc, out = gate(capsys, tmp_path, results=p)
    assert rc == 1 and "FAIL(no sign-off value)" in out, out[-2000:]


def test_row_with_fields_missing_fails(tmp_path, capsys):
    p = write_results(tmp_path / "r.csv", clean_rows())
    lines = p.read_text().splitlines(keepends=True)
    lines[3] = ",".join(lines[3].split(",")[:3]) + "\r\n"
    p.write_text("".join(lines))
    rc, out = gate(capsys, tmp_path, results=p)
    cannot_run(rc, out, "r.csv:4", "3 fields", "header 6")


def test_row_with_extra_field_fails(tmp_path, capsys):
    p = write_results(tmp_path / "r.csv", clean_rows())
    lines = p.read_text().splitlines(keepends=True)
    lines[5] = lines[5].rstrip("\r\n") + ",surplus\r\n"
    p.write_text("".join(lines))
    rc, out = gate(capsys, tmp_path, results=p)
    cannot_run(rc, out, "r.csv:6", "7 fields")


def test_binary_results_file_fails(tmp_path, capsys):
    p = tmp_path / "bin.csv"
    p.write_bytes(b"id,corner,value\n\xff\xfe\x00\x81garbage\n")
    rc, out = gate(capsys, tmp_path, results=p)
    cannot_run(rc, out, "bin.csv", "unreadable")


def _one_value(tmp_path, value: str) -> Path:
    rows = clean_rows()
    x = next(r for r in rows if r["id"] == "read_access" and r["corner"] == "ss")
    x["value"] = value
    return write_results(tmp_path / "one.csv", rows)


def test_nan_value_fails(tmp_path, capsys):
    for v in ("nan", "NaN", "-nan"):
        rc, out = gate(capsys, tmp_path, results=_one_value(tmp_path, v))
        assert rc == 1 and "SPEC CHECK: FAIL" in out, out[-2000:]
        line = next(l for l in out.splitlines() if l.startswith("| read_access | ss |"))
        assert "FAIL(no result)" in line and "value is NaN" in line and "one.csv:" in line, line
    rc, out = gate(capsys, tmp_path, results=_one_value(tmp_path, "1.75"))     # inside the 3.5 ns limit
    assert rc == 0, out[-2000:]


def test_unparsable_value_fails(tmp_path, capsys):
    for v in ("1.2.3", "fast", "1,5"):
        rc, out = gate(capsys, tmp_path, results=_one_value(tmp_path, v))
        assert rc == 1, (v, out[-2000:])
        line = next(l for l in out.splitlines() if l.startswith("| read_access | ss |"))
        assert "FAIL(no result)" in line and "not a number" in line, line


def test_empty_value_fails(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, results=_one_value(tmp_path, ""))
    line = next(l for l in out.splitlines() if l.startswith("| read_access | ss |"))
    assert rc == 1 and "FAIL(no result)" in line and "no value" in line, line


def test_missing_column_fails(tmp_path, capsys):
    for drop in ("value", "corner", "id"):
        p = write_results(tmp_path / f"no_{drop}.csv", clean_rows(), [f for f in RES_FIELDS if f != drop])
        rc, out = gate(capsys, tmp_path, results=p)
        cannot_run(rc, out, f"no_{drop}.csv", f"lacks column(s) {drop}")


def test_missing_runs_column_fails_the_mc_rows(tmp_path, capsys):
    """Without `runs` a Monte Carlo row cannot show its run count: FAIL(runs), the others pass."""
    p = write_results(tmp_path / "no_runs.csv", clean_rows(), [f for f in RES_FIELDS if f != "runs"])
    rc, out = gate(capsys, tmp_path, results=p)
    assert rc == 1 and "FAIL(runs)" in out, out[-2000:]


# ---- the spec gate: the spec table -----------------------------------------------------------
def test_missing_spec_file_fails(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, spec=tmp_path / "no_spec.csv")
    cannot_run(rc, out, "no_spec.csv", "spec table missing")


def test_empty_and_headless_spec_fail(tmp_path, capsys):
    (tmp_path / "s0.csv").write_text("")
    rc, out = gate(capsys, tmp_path, spec=tmp_path / "s0.csv")
    cannot_run(rc, out, "s0.csv", "empty")
    (tmp_path / "s1.csv").write_text(SPEC.read_text().splitlines()[0] + "\n")
    rc, out = gate(capsys, tmp_path, spec=tmp_path / "s1.csv")
    cannot_run(rc, out, "s1.csv", "no row")


def test_truncated_spec_fails(tmp_path, capsys):
    text = SPEC.read_text()
    (tmp_path / "cut.csv").write_text(text[: len(text) // 2])
    rc, out = gate(capsys, tmp_path, spec=tmp_path / "cut.csv")
    cannot_run(rc, out, "cut.csv")
    assert "truncated" in out or "fields" in out, out[-2000:]


def test_spec_row_with_unparsable_limit_fails(tmp_path, capsys):
    lines = SPEC.read_text().splitlines()
    row = next(i for i, l in enumerate(lines) if l.startswith("read_access,"))
    assert ",tt:2;ss:3.5;ff:2," in lines[row]
    for bad in ("tt:2;ss:3.5x;ff:2", "tt:2;ss:;ff:2", "tt:2;ss:nan;ff:2", "tt:2;ss 3.5;ff:2"):
        s = list(lines)
        s[row] = s[row].replace(",tt:2;ss:3.5;ff:2,", f",{bad},", 1)
        p = tmp_path / "bad_limit.csv"
        p.write_text("\n".join(s) + "\n")
        rc, out = gate(capsys, tmp_path, spec=p)
        cannot_run(rc, out, f"bad_limit.csv:{row + 1}")
        assert "limit" in out, out[-2000:]
    p = tmp_path / "same.csv"                          # the same table rewritten: passes
    p.write_text("\n".join(lines) + "\n")
    rc, out = gate(capsys, tmp_path, spec=p)
    assert rc == 0, out[-2000:]


# ---- the spec gate: provenance ---------------------------------------------------------------
def test_unknown_digest_is_stale():
    """provenance.digest returns unknown(...) when it cannot read the circuit: never fresh, also
    when the row carries the same unknown digest; a known equal digest passes."""
    spec = [r for r in ROWS if r["id"] == "macro_area"]
    row = [dict(id="macro_area", corner="layout", value=0.02, bench=spec[0]["bench"], runs=None,
                digest="0123456789abcdef")]
    table, ok = spec_check.gate(spec, row, [], lambda b: "0123456789abcdef")
    assert ok and table[0]["status"] == "PASS", table
    for carried, now in (("unknown(FileNotFoundError)", "unknown(FileNotFoundError)"),
                         ("0123456789abcdef", "unknown(RuntimeError)"),
                         ("unknown(RuntimeError)", "0123456789abcdef")):
        row[0]["digest"] = carried
        table, ok = spec_check.gate(spec, row, [], lambda b, now=now: now)
        assert not ok and table[0]["status"] == "FAIL(stale)", (carried, now, table)
        assert "unknown" in table[0]["note"], table[0]["note"]


# ---- the open list (`make open`) -------------------------------------------------------------
def garbled_open_lists(tmp_path: Path) -> dict[str, tuple[Path, str]]:
    """name -> (file, what the message must say)."""
    good = write_open(tmp_path / "good_open.csv", [ITEM]).read_text()
    head, row = good.splitlines()[0], good.splitlines()[1]
    cases = {
        "empty": ("", "empty"),
        "wrong_header": (head.replace("why", "reason") + "\n" + row + "\n", "header"),
        "cut_mid_row": (good[: len(head) + 1 + len(row) // 2], "truncated"),
        "short_row": (head + "\n" + ",".join(row.split(",")[:3]) + "\n", "fields"),
        "long_row": (head + "\n" + row + ",extra\n", "fields"),
        "blank_field": (head + "\n" + row.replace("2026-12-17", "") + "\n", "must be filled"),
        "duplicate": (head + "\n" + row + "\n" + row + "\n", "duplicate"),
    }
    out = {}
    for name, (text, why) in cases.items():
        p = tmp_path / f"open_{name}.csv"
        p.write_text(text)
        out[name] = (p, why)
    p = tmp_path / "open_binary.csv"
    p.write_bytes(b"\xff\xfe\x00garbage\x81\n")
    out["binary"] = (p, "unreadable")
    return out


def test_open_list_good_prints_its_count(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, open_list=write_open(tmp_path / "o1.csv", [ITEM]), cmd="open")
    assert rc == 0 and out.splitlines()[0] == "OPEN ITEMS: 1", out
    rc, out = gate(capsys, tmp_path, open_list=write_open(tmp_path / "o0.csv", []), cmd="open")
    assert rc == 0 and out.splitlines()[0] == "OPEN ITEMS: 0", out      # a real empty list


def test_open_list_missing_fails(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, open_list=tmp_path / "no_open.csv", cmd="open")
    cannot_run(rc, out, "no_open.csv", "open list missing")
    assert "OPEN ITEMS" not in out


def test_open_list_garbled_fails(tmp_path, capsys):
    for name, (p, why) in garbled_open_lists(tmp_path).items():
        rc, out = gate(capsys, tmp_path, open_list=p, cmd="open")
        assert rc == 2, (name, out)
        assert "OPEN ITEMS" not in out, (name, out)
        assert p.name in out and why in out, (name, why, out)


def test_open_command_as_make_runs_it(tmp_path):
    """The process `make open` starts (python -m plaquad.flow.spec_check open): a missing open
    list exits non-zero saying so, never `OPEN ITEMS: 0`; a good one prints its count."""
    miss = subprocess.run([sys.executable, "-m", "plaquad.flow.spec_check", "open", "--open-list",
                           str(tmp_path / "gone.csv")], cwd=ROOT, capture_output=True, text=True)
    assert miss.returncode == 2 and "OPEN ITEMS" not in miss.stdout, miss
    assert "gone.csv: open list missing" in miss.stderr, miss.stderr
    good = subprocess.run([sys.executable, "-m", "plaquad.flow.spec_check", "open", "--open-list",
                           str(write_open(tmp_path / "o.csv", [ITEM]))], cwd=ROOT, capture_output=True, text=True)
    assert good.returncode == 0 and good.stdout.splitlines()[0] == "OPEN ITEMS: 1", good


# ---- `make release` ---------------------------------------------------------------------------
def refused(rc: int, out: str, why: str) -> None:
    assert rc != 0, out[-2000:]
    assert "RELEASE REFUSED" in out and why in out, out[-2000:]


def test_release_passes_only_when_all_is_clean(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, cmd="release")
    assert rc == 0 and "RELEASE REFUSED" not in out and "OPEN ITEMS: 0" in out, out[-2000:]


def test_release_refused_with_an_open_item(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, open_list=write_open(tmp_path / "o1.csv", [ITEM]), cmd="release")
    refused(rc, out, "the open list holds 1 items")


def test_release_refused_when_the_gate_fails(tmp_path, capsys):
    rows = clean_rows()
    x = next(r for r in rows if r["id"] == "read_access" and r["corner"] == "ss")
    x["value"] = 3.54                                  # just past the 3.5 ns limit
    rc, out = gate(capsys, tmp_path, results=write_results(tmp_path / "over.csv", rows), cmd="release")
    assert rc == 1
    refused(rc, out, "the gate fails")
    x["value"] = 3.46                                  # just inside
    rc, out = gate(capsys, tmp_path, results=write_results(tmp_path / "in.csv", rows), cmd="release")
    assert rc == 0, out[-2000:]


def test_release_refused_without_an_open_list(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, open_list=tmp_path / "none.csv", cmd="release")
    assert rc == 2
    refused(rc, out, "open list missing")


def test_release_refused_with_a_garbled_open_list(tmp_path, capsys):
    for name, (p, why) in garbled_open_lists(tmp_path).items():
        rc, out = gate(capsys, tmp_path, open_list=p, cmd="release")
        assert rc == 2, (name, out)
        refused(rc, out, why)


def test_release_refused_when_the_gate_cannot_run(tmp_path, capsys):
    rc, out = gate(capsys, tmp_path, results=tmp_path / "gone.csv", cmd="release")
    assert rc == 2
    refused(rc, out, "results file missing")
    (tmp_path / "e.csv").write_text("")
    rc, out = gate(capsys, tmp_path, results=tmp_path / "e.csv", cmd="release")
    refused(rc, out, "empty")
