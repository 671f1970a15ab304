"""The gate itself (plaquad/flow/spec_check.py) on made-up results, the open list, the committed
results summary and README table, and the brief column of spec.csv against the brief."""
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from plaquad.flow import provenance
from plaquad.flow import spec_check

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec/spec.csv"
ROWS = spec_check.load_spec(SPEC)
ROW = {r["id"]: r for r in ROWS}


def clean_rows() -> list[dict]:
    """A made-up results set that signs every row off inside its limit (half way to the limit
    on the right side), with the runs each row needs."""
    out = []
    for r in ROWS:
        for c in r["corner_list"]:
            lim = spec_check.pick(r["lim"], c)
            v = lim * 0.5 if r["sense"] == "max" else lim * 2
            out.append(dict(id=r["id"], corner=c, value=v, bench=r["bench"], runs=r["runs_needed"] or None, digest=""))
    return out


def status(table, rid, corner):
    return [t for t in table if t["id"] == rid and t["corner"] == corner][0]["status"]


def test_clean_results_set_passes():
    table, ok = spec_check.gate(ROWS, clean_rows(), [])
    assert ok, [t for t in table if t["status"] != "PASS"]


def test_over_limit_fails_both_senses():
    for rid, corner, factor in (("write_time", "tt", 3.0), ("bl_swing", "ss", 0.2)):
        rows = clean_rows()
        for x in rows:
            if x["id"] == rid and x["corner"] == corner:
                x["value"] = spec_check.pick(ROW[rid]["lim"], corner) * factor
        table, ok = spec_check.gate(ROWS, rows, [])
        assert not ok and status(table, rid, corner) == "FAIL"


def test_only_supporting_bench_fails():
    # the header-only wake bench and the column read bench cannot sign their rows off
    rows = [x for x in clean_rows() if x["id"] not in ("wake_time", "read_access")]
    for c in ("tt", "ss", "ff"):
        rows.append(dict(id="wake_time", corner=c, value=1.2, bench="header/tb_wake (header only)", runs=None, digest=""))
        rows.append(dict(id="read_access", corner=c, value=0.9, bench="colpath/tb_read", runs=None, digest=""))
    table, ok = spec_check.gate(ROWS, rows, [])
    assert not ok
    for rid in ("wake_time", "read_access"):
        assert status(table, rid, "tt") == "FAIL(no sign-off value)"
        assert [t for t in table if t["id"] == rid][0]["support"], "supporting value not shown beside"


def test_mc_row_with_too_few_runs_fails():
    rows = clean_rows()
    for x in rows:
        if x["id"] == "sense_offset_3sigma" and x["corner"] == "tt":
            x["runs"] = 10
    table, ok = spec_check.gate(ROWS, rows, [])
    assert not ok and status(table, "sense_offset_3sigma", "tt") == "FAIL(runs)"


def test_nonconverged_value_fails():
    rows = clean_rows()
    rows[0]["value"] = math.nan
    table, ok = spec_check.gate(ROWS, rows, [])
    assert not ok and status(table, rows[0]["id"], rows[0]["corner"]) == "FAIL(no result)"


def test_not_measured_is_open_only_when_listed():
    rows = [x for x in clean_rows() if x["id"] != "macro_area"]
    table, ok = spec_check.gate(ROWS, rows, [])
    assert not ok and status(table, "macro_area", "layout") == "FAIL(no sign-off value)"
    item = dict(id="row:macro_area", what="x", release="2c", since="d", why="y")
    table, ok = spec_check.gate(ROWS, rows, [item])
    assert ok and status(table, "macro_area", "layout") == "OPEN"


def test_open_item_that_is_met_fails():
    item = dict(id="row:macro_area", what="x", release="2c", since="d", why="y")
    table, ok = spec_check.gate(ROWS, clean_rows(), [item])
    assert not ok and status(table, "macro_area", "layout") == "FAIL(open item met)"


def test_open_item_naming_no_row_is_an_error():
    with pytest.raises(spec_check.SpecError):
        spec_check.gate(ROWS, clean_rows(), [dict(id="row:no_such_row", what="x", release="3", since="d", why="y")])


def test_stale_results_fail():
    """A value measured on another circuit than the tree's: digests from plaquad/flow/provenance.py."""
    rows = [x for x in clean_rows() if x["id"] == "cell_area_ratio"]
    spec = [ROW["cell_area_ratio"]]
    rows[0]["digest"] = provenance.digest(rows[0]["bench"])
    assert not rows[0]["digest"].startswith(("unknown", "no-layout"))
    table, ok = spec_check.gate(spec, rows, [], provenance.digest)
    assert ok, table
    rows[0]["digest"] = "0123456789abcdef"
    table, ok = spec_check.gate(spec, rows, [], provenance.digest)
    assert not ok and table[0]["status"] == "FAIL(stale)"


def test_provenance_sees_a_changed_netlist(tmp_path, monkeypatch):
    """The schematic digest changes when a device of the netlist changes, and not when only the
    order of the lines does."""
    net = tmp_path / "x.spice"
    net.write_text(".subckt x a b\nM1 a b 0 0 n W=1\nM2 b a 0 0 n W=1\n.ends\n")
    monkeypatch.setattr("plaquad.flow.netlist.cell_netlist", lambda name: net)
    provenance.netlist_digest.cache_clear()
    d0 = provenance.netlist_digest("x")
    provenance.netlist_digest.cache_clear()
    net.write_text(".subckt x a b\nM2 b a 0 0 n W=1\nM1 a b 0 0 n W=1\n.ends\n")
    assert provenance.netlist_digest("x") == d0
    provenance.netlist_digest.cache_clear()
    net.write_text(".subckt x a b\nM1 a b 0 0 n W=2\nM2 b a 0 0 n W=1\n.ends\n")
    assert provenance.netlist_digest("x") != d0
    provenance.netlist_digest.cache_clear()


def test_bad_table_exits_2(tmp_path):
    text = SPEC.read_text().splitlines()
    res = tmp_path / "r.csv"
    res.write_text("id,corner,value,bench\n")
    args = lambda s: ["--spec", str(s), "--results", str(res), "--no-provenance"]
    bad_unit = tmp_path / "u.csv"
    bad_unit.write_text("\n".join([text[0], text[1].replace(",ns,", ",furlong,", 1)]) + "\n")
    assert spec_check.main(args(bad_unit)) == 2
    bad_line = tmp_path / "l.csv"
    bad_line.write_text("\n".join([text[0], "read_access,too,few"]) + "\n")
    assert spec_check.main(args(bad_line)) == 2
    unrevised = tmp_path / "v.csv"
    unrevised.write_text("\n".join([text[0], text[2].replace(",tt:1;ss:2;ff:1,", ",tt:3;ss:2;ff:1,", 1)
                                    .replace("the brief gives no ff figure; ff is held to the tt figure", "")]) + "\n")
    assert spec_check.main(args(unrevised)) == 2


def test_limits_equal_brief_unless_revised():
    for r in ROWS:
        assert r["lim"] == r["brief"] or r["revision"].strip()


# ---- the brief, read from the brief ------------------------------------------------------
def brief_text() -> str:
    """The brief as delivered (../shared/brief.md) where it is, else the verbatim copy in
    tests/fixtures/; the two must be identical where both exist."""
    fx = (ROOT / "tests/fixtures/brief.md").read_text()
    shared = ROOT.parent / "shared" / "brief.md"
    if shared.exists():
        assert shared.read_text() == fx, "tests/fixtures/brief.md differs from the delivered brief"
    return fx


def brief_figures(text: str) -> dict:
    spec = text.split("Specification", 1)[1].split("Planted faults", 1)[0]
    line = lambda key: next(l for l in spec.splitlines() if l.startswith("- ") and key in l)
    num = lambda s: float(s)
    out = {}
    l = line("read access")
    out["read_access"] = {c: num(v) for v, c in re.findall(r"≤([\d.]+) ns (tt|ss|ff)", l)}
    l = line("write (")
    out["write_time"] = {c: num(v) for v, c in re.findall(r"≤([\d.]+) ns (tt|ss|ff)", l)}
    l = line("bitline swing")
    out["bl_swing"] = {"all": num(re.search(r"≥([\d.]+) mV", l).group(1))}
    out["sense_offset_3sigma"] = {"all": num(re.search(r"3σ ≤([\d.]+) mV", l).group(1))}
    out["_mc_runs"] = int(re.search(r"over (\d+) fixed-seed", l).group(1))
    assert "no flip" in line("read disturb")
    out["read_disturb_flips"] = {"all": 0.0}
    l = line("single-node strike")
    assert "recovers on every tolerant node" in l
    out["strike_tolerant_fail"] = {"all": 0.0}
    out["_strike_fC"] = num(re.search(r"([\d.]+) fC", l).group(1))
    out["wake_time"] = {"all": num(re.search(r"≤([\d.]+) ns", line("wake")).group(1))}
    l = line("data-retention")
    out["drv"] = {"all": num(re.search(r"≤([\d.]+) V", l).group(1))}
    assert "data held at 1.0 V" in l
    out["retention_1v0_fails"] = {"all": 0.0}
    l = line("sleep leakage")
    out["sleep_leak_tt27"] = {"tt27": num(re.search(r"≤([\d.]+) nA tt/27", l).group(1))}
    out["sleep_leak_ff85"] = {"ff85": 1000 * num(re.search(r"≤([\d.]+) µA ff/85", l).group(1))}
    l = line("cell area")
    out["cell_area_ratio"] = {"layout": num(re.search(r"≤([\d.]+)×", l).group(1))}
    out["macro_area"] = {"layout": num(re.search(r"macro area: ≤([\d.]+) mm", l).group(1))}
    return out


def test_brief_column_is_the_brief():
    fig = brief_figures(brief_text())
    for rid, want in fig.items():
        if rid.startswith("_"):
            continue
        assert ROW[rid]["brief"] == want, f"{rid}: spec.csv brief {ROW[rid]['brief']} != brief {want}"
    # every Monte Carlo row needs the brief's run count
    for rid in ("sense_offset_3sigma", "read_disturb_flips", "bl_swing_mc"):
        assert ROW[rid]["runs_needed"] == fig["_mc_runs"]
    assert "50 fC" in ROW["strike_tolerant_fail"]["quantity"] and fig["_strike_fC"] == 50


def test_brief_parser_sees_a_changed_brief():
    text = brief_text().replace("≤3.5 ns ss", "≤3.0 ns ss")
    fig = brief_figures(text)
    assert fig["read_access"]["ss"] == 3.0 != ROW["read_access"]["brief"]["ss"]


# ---- the open list, the committed summary and the README -----------------------------------
def test_open_list_command():
    r = subprocess.run([sys.executable, "-m", "plaquad.flow.spec_check", "open"], cwd=ROOT, capture_output=True, text=True)
    items = spec_check.load_open()
    assert r.returncode == 0 and r.stdout.splitlines()[0] == f"OPEN ITEMS: {len(items)}"


def test_release_refused_while_items_open(tmp_path):
    assert spec_check.load_open(), "empty open list: check release passes instead"
    assert spec_check.main(["release", "--no-provenance"]) == 1
    empty = tmp_path / "o.csv"
    empty.write_text(",".join(spec_check.OPEN_COLUMNS) + "\n")
    res = tmp_path / "r.csv"
    with open(res, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=["id", "corner", "value", "bench", "runs", "digest"])
        w.writeheader()
        for x in clean_rows():
            w.writerow({**x, "runs": x["runs"] or ""})
    assert spec_check.main(["release", "--no-provenance", "--open-list", str(empty), "--results", str(res)]) == 0


def test_committed_results_pass_the_gate():
    """The project's own record: every row signed off, open (listed) or the gate fails CI."""
    table, ok = spec_check.gate(ROWS, spec_check.load_rows(spec_check.SUMMARY), spec_check.load_open(),
                                provenance.digest)
    assert ok, "\n".join(f"{t['id']} {t['corner']}: {t['status']} {t['note']}" for t in table
                         if t["status"].startswith("FAIL"))


def test_readme_table_is_the_gate_output():
    table, ok = spec_check.gate(ROWS, spec_check.load_rows(spec_check.SUMMARY), spec_check.load_open(),
                                provenance.digest)
    want = spec_check.readme_block(table, spec_check.load_open(), ok)
    assert spec_check.readme_section(ROOT / "README.md") == want, "README table differs: run `make spec`"


def test_nothing_is_skipped():
    for t in (ROOT / "tests").glob("*.py"):
        text = t.read_text()
        # spelled in pieces so that this file does not match itself
        for bad in ("pytest." + "skip", "mark." + "skip", "x" + "fail", "skip" + "if", "importor" + "skip"):
            assert bad not in text, f"{t.name} uses {bad}"
