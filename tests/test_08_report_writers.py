"""The campaign level: every report writer the main job ends with runs here, on recorded results.

`make` runs each bench of plaquad.flow.campaign.BENCHES in full form; most end, after hours of
simulation, in a report writer. Each bench saves what its writer reads as a plain JSON structure
(BUILD_ROOT/<folder>/report_input.json) before the writer runs, and `write_reports(data, folder)`
writes its reports from it (plaquad/benches/report_input.py). Here every writer runs on its recorded
input, tests/cases/report_inputs/<bench>.json (how each was made: its "recorded_by" field), into
this test's own folder (never reports/):

* every bench in BENCHES has a writer entry and a recorded input, small and free of this machine's
  paths (a bench added without them fails here);
* each writer writes every report it names, non-empty, holding figures of its input (spot values);
* each writer survives its input with every figure NaN (a result that did not come), and a gated row
  then shows FAIL; and an input without its optional sections;
* a spec row without a figure in the specification's brief column prints '-' (the crash of issue 17);
* the datasheet, the campaign's last writer, writes into a copy of its README.
No simulation: seconds.
"""
from __future__ import annotations

import importlib
import json
import math
import re
import shutil
import tempfile
from pathlib import Path

import pytest

from plaquad.benches import report_input as ri
from plaquad.flow import campaign

ROOT = Path(__file__).resolve().parents[1]
BENCH_NAMES = [mod.rsplit(".", 1)[-1] for _, mod in campaign.BENCHES]
MAX_BYTES = 64_000      # a recorded input is results, not waveforms

# figures of each recorded input as its reports must print them: (report file, text)
SPOT = {
    "bench_strike": [("qcrit.md", "| sram6t | Q | 1 | 12.36 | 9.98 | 15.49 |"),
                     ("recovery_matrix_pex.md", "| I1 | 1 | 460.4 | 372.0 | 450.9 |"),
                     ("recovery_matrix.md", "shapes): 169.5 s."), ("recovery_matrix.csv", "sram6t,Q,1,tt,bulk130,50.0,flipped")],
    "bench_layout": [("cell_area.md", "| QCCM12T / 6T area ratio (this layout) | **1.901** |"),
                     ("cell_area.md", "I1/I3    in-cell                           1.550")],
    "bench_cell": [("cell_figures.md", "| write_time | tt | 0.3026 | 1 | 1 | 0.6974 | ns | PASS |"),
                   ("cell_figures.md", "| sleep_leak_ff85 | ff85 | 757.9 | 1000 | 1000 | 242.1 | nA | PASS |"),
                   ("cell_figures.md", "## 6T peer, write and read"), ("cell_figures.md", "| ff (worst of seeds 1-5, V) |")],
    "bench_margin": [("cell_margins.md", "| extracted | read SNM | tt | 345.3 |"),
                     ("cell_margins.md", "largest butterfly square 367.6 mV"), ("cell_margins.md", "| N5 | 167.0 | 683.5 |")],
    "bench_strike_sleep": [("strike_sleep.md", "| extracted | qccm12t | I1 | 1 | 354.0 | 307.3 | 356.0 |"),
                           ("strike_sleep.md", "| extracted | qccm12t | 12.3 (I4=1) | 10.9 (I4=1) | 14.5 (I4=1) |")],
    "bench_column": [("column.md", "| read_access | tt | 0.9265 | 2 | 2 | 1.073 | ns | PASS |"),
                     ("column.md", "Worst: **sf_1.62V_-40C** (margin 0.416 V)."),
                     ("column.md", "Design check, full form only")],
    "bench_offset_pex": [("sense_offset_pex.md", "| tt | **10.0** | -2.39 | 2.55 | 4.6 | 4 | 30 | 18.2 |"),
                         ("sense_offset_pex.md", "| ss | **9.4** | -2.49 | 2.32 | 4.4 | 4 | 30 | 20.8 |")],
    "bench_periphery": [("periphery.md", "| tt | 48.9 | 145 | 194 | 340 | 140 | 120 | PASS | 1 |"),
                        ("periphery.md", "| tt | 1.000 | 20.1 | 1.14 | 30 | 28.86 |"), ("periphery.md", "Rejected alternative"),
                        ("periphery_control.png", "PNG")],
    "bench_macro": [("macro.md", "| read_access | tt | 0.802 | 2 | 2 | 1.198 | ns | PASS | plaquad/tb_pattern |"),
                    ("macro.md", "| tt | 1.000 | 20.2 | 3.2 | 1.12 | 773 / 375 | 13.44 | 30 | 16.56 | all correct |"),
                    ("macro.md", "| tb_sleep_wake | tt |")],
    "bench_precharge": [("macro_precharge.md", "| tt | 0.663 | 1.166 | 0.663 / 0.000 | 0.005 | 1.902 | 3.38 | 1.166 | PASS | - |"),
                        ("macro_precharge.md", "| ss | 0.886 | 1.302 | 0.886 / 0.000 |")],
    "bench_read_mc": [("macro_read_mc.md", "| tt | 40 | 0 | 401.3 | 61.6 | 216.4 | 267.4 | 13.4 | 203.0 | 849 / 917 | 3671 |"),
                      ("macro_read_mc.md", "ss: seed 17 (smallest vsat -43 m/s)")],
    "bench_macro_layout": [("macro_layout.md", "= 0.01371 mm2**"), ("macro_layout.md", "| VSS | 1376 | 0.98 | 61.36 | 565.48 |")],
    "bench_macro_pex": [("macro_pex.md", "| read_access | tt | 0.802 | 1.430 | +0.628 (+78 %) | 2 | PASS |"),
                        ("macro_pex.md", "| March C- (8 words) | ss | PASS | 2114 | - | 346 | 4078 | 215 |")],
    "bench_macro_ir": [("macro_ir.md", "| tt | read access WL->SA (ps) | 1430 | 1354 |"),
                       ("macro_ir.md", "peak 3.18 mA"), ("macro_ir.md", "| WL15 driver | 254 / 246 | 97 | 5.4 | 66 | 32 |")],
    "bench_sleep": [("sleep.md", "| tt27 | 3.84 | 4.44 | 0.037 | 8.32 |"),
                    ("sleep_pex.md", "| tt pex | 32 | 0 | 0 | 14.826 | 19.895 |")],
    "bench_macro_drv": [("macro_drv.md", "| tt 1.8 V 27 C | **0.57** | 40 x 2 |"),
                        ("macro_drv.md", "| bit lines held at 0 V | 0.753 |"), ("macro_drv.md", "| fs | 1.98 | 125 | 0.76 | 0.42 |")],
    "bench_timing": [("macro_timing.csv", "1,write: WL5 rise,0.6684,"),
                     ("macro_timing.csv", "-,read access: WL 50 % -> last SA output valid,0.7999,interval")],
    "bench_shmoo": [("macro_shmoo.md", "107 simulated periods"), ("macro_shmoo.md", "## Starting state")],
}

# optional parts of an input a writer must do without (the full form has them; a partial or older
# run may not): key paths into the recorded data
OPTIONAL = {
    "bench_cell": [("res", "leak_mm"), ("res", "_wave")],
    "bench_column": [("write1side",), ("_waves",), ("disturb_wc", "search")],
    "bench_periphery": [("header_leak",), ("clamp",), ("control_wave",)],
    "bench_timing": [("wave",)],
    "bench_macro_pex": [("sch_rows",)],
    "bench_margin": [("bfly",), ("sens",), ("res_x",)],
    "bench_macro": [("wave",)],
    "bench_macro_ir": [("plot_data",)],
    "bench_sleep": [("pex",), ("sch", "pfet"), ("sch", "swing")],
    "bench_macro_drv": [("abstol_check",), ("cell_drv",)],
    "bench_read_mc": [("study",)],
    "bench_shmoo": [("start_rows",)],
}


def _mod(name: str):
    return importlib.import_module(f"plaquad.benches.{name}")


def _data(name: str):
    return ri.load(ri.recorded(name))[1]


def _write(name: str, data, out: Path) -> list[Path]:
    paths = _mod(name).write_reports(data, out)
    assert paths, f"{name}.write_reports returned no report"
    for p in paths:
        assert Path(p).exists() and Path(p).stat().st_size > 0, f"{name}: {p} not written or empty"
        assert out in Path(p).resolve().parents, f"{name}: {p} written outside the folder it was given"
    return [Path(p) for p in paths]


def problems(benches: list[tuple[str, str]]) -> list[str]:
    """What a bench list lacks for its writers to run here: a write_reports entry and REPORT_INPUT,
    a recorded input with its header, small and free of this machine's paths."""
    bad = []
    for _, mod in benches:
        name = mod.rsplit(".", 1)[-1]
        m = importlib.import_module(mod)
        if not callable(getattr(m, "write_reports", None)) or not getattr(m, "REPORT_INPUT", None):
            bad.append(f"{name}: no write_reports(data, folder) / REPORT_INPUT")
        p = ri.recorded(name)
        if not p.exists():
            bad.append(f"{name}: no recorded input {p.relative_to(ROOT)}")
            continue
        txt = p.read_text()
        head = json.loads(txt)
        if head.get("bench") != name or not head.get("recorded_by"):
            bad.append(f"{name}: header bench/recorded_by missing")
        if len(txt) > MAX_BYTES:
            bad.append(f"{name}: {len(txt)} bytes > {MAX_BYTES}")
        for local in (str(ROOT), str(ROOT.parent) + "/", tempfile.gettempdir() + "/", "/home/"):
            if local in txt:
                bad.append(f"{name}: a path of this machine ({local}) in the recorded input")
    return bad


def test_every_bench_has_a_writer_and_a_recorded_input():
    """A bench in BENCHES without a writer entry, a recorded input or its header fails here."""
    bad = problems(campaign.BENCHES)
    assert not bad, "\n".join(bad)


def test_a_bench_without_writer_or_recorded_input_is_caught():
    """The check above on BENCHES plus a real module that has neither (control_act_margin)."""
    bad = problems(campaign.BENCHES + [("control", "plaquad.benches.control_act_margin")])
    assert bad == ["control_act_margin: no write_reports(data, folder) / REPORT_INPUT",
                   "control_act_margin: no recorded input tests/cases/report_inputs/control_act_margin.json"], bad


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_writer_on_recorded_input(name, tmp_path):
    out = tmp_path / name
    paths = _write(name, _data(name), out)
    for fname, text in SPOT.get(name, []):
        f = out / fname
        assert f in paths or f.exists(), f"{name}: {fname} not written"
        assert text in f.read_text(errors="replace"), f"{name}: {fname} does not hold {text!r}"
    assert name in SPOT, f"{name}: no spot values in SPOT"


WAVES = {"_waves", "wave", "_wave", "control_wave", "plot_data", "curve"}     # plotted traces, not figures


def _nan_all(x):
    """Every figure (float) of an input NaN: what a run whose measurements all failed gives."""
    if isinstance(x, dict):
        return {k: v if k in WAVES else _nan_all(v) for k, v in x.items()}
    if isinstance(x, list):
        return [_nan_all(v) for v in x]
    if isinstance(x, tuple):
        return tuple(_nan_all(v) for v in x)
    if isinstance(x, float):
        return math.nan
    return x


@pytest.mark.parametrize("name", BENCH_NAMES)
def test_writer_survives_nan_figures(name, tmp_path):
    """No writer crashes when every figure of its input is NaN; a missing figure prints '-', never
    'nan'; the gated rows it prints show FAIL."""
    from plaquad.flow.spec_check import load_spec
    ids = {r["id"] for r in load_spec(ROOT / "spec" / "spec.csv")}
    out = tmp_path / name
    paths = _write(name, _nan_all(_data(name)), out)
    bad = []
    for p in paths:
        if p.suffix != ".md":
            continue
        bad += [f"{p.name}: 'nan' printed: {ln}" for ln in p.read_text().splitlines() if re.search(r"\bnan\b", ln)]
        for line in p.read_text().splitlines():
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            # a gated row (row id, corner, measured, ...) whose figure is missing must not PASS
            if len(cells) > 3 and cells[0] in ids and cells[2].lower() in ("-", "nan", "") \
                    and any(c.startswith("PASS") for c in cells[3:]):
                bad.append(line)
    assert not bad, f"{name}: rows without a figure that PASS:\n" + "\n".join(bad)


def _drop(data, path: tuple):
    d = data
    for k in path[:-1]:
        d = d[k]
    d.pop(path[-1], None)
    return data


@pytest.mark.parametrize("name,path", [(n, p) for n, ps in OPTIONAL.items() for p in ps])
def test_writer_without_optional_section(name, path, tmp_path):
    _write(name, _drop(_data(name), path), tmp_path / name)


def test_spec_table_row_without_brief_and_nan_figure(tmp_path):
    """bench_cell's spec table: write_time at ff has no brief figure ('-'); a NaN figure is FAIL."""
    from plaquad.benches import bench_cell
    res = _data("bench_cell")["res"]
    lines = bench_cell.spec_table(res)
    assert any(ln.startswith("| write_time | ff |") and "| - |" in ln for ln in lines), lines
    res["write"]["tt"]["write"] = math.nan
    row = [ln for ln in bench_cell.spec_table(res) if ln.startswith("| write_time | tt |")][0]
    assert "FAIL" in row and "| - |" in row, row


def test_gated_nan_in_column_and_macro_tables_is_fail(tmp_path):
    """A NaN in a gated row prints '-' and FAIL in the column and macro spec tables."""
    from plaquad.benches import column_report
    s = _data("bench_column")
    for d in (0, 1):
        s["read"][("tt", d)]["access_ns"] = math.nan
    row = [ln for ln in column_report.spec_table(s) if ln.startswith("| read_access | tt |")][0]
    assert "FAIL" in row and "| - |" in row, row
    m = _data("bench_macro")
    out = tmp_path / "macro"
    m["rows"] = [(r[0], r[1], math.nan if (r[0], r[1]) == ("read_access", "tt") else r[2], r[3]) for r in m["rows"]]
    from plaquad.benches import bench_macro
    m["status"] = bench_macro.gate_status(m["rows"])
    _write("bench_macro", m, out)
    row = [ln for ln in (out / "macro.md").read_text().splitlines() if ln.startswith("| read_access | tt |")][0]
    assert "FAIL" in row and "| - |" in row, row


def test_report_cli_rewrites_from_the_saved_input(tmp_path):
    """`python -m plaquad.benches.<bench> report --input F --out D` (the entry after a writer crash)."""
    from plaquad.benches import bench_layout
    rc = ri.cli(["--input", str(ri.recorded("bench_layout")), "--out", str(tmp_path)], bench_layout.REPORT_INPUT,
                "bench_layout", bench_layout.write_reports)
    assert rc == 0 and "**1.901**" in (tmp_path / "cell_area.md").read_text()


def test_saved_input_round_trips(tmp_path, monkeypatch):
    """ri.save -> ri.load gives back tuples, non-string keys, sets and NaN."""
    monkeypatch.setattr(ri, "BUILD_ROOT", tmp_path)
    data = {"status": {("drv", "tt"): (0.5, "PASS")}, "seeds": {17: -43.0}, "x": math.nan, "s": {1, 2}}
    p = ri.save("probe", "bench_probe", data, "test")
    head, back = ri.load(p)
    assert head["recorded_by"] == "test" and back["status"] == data["status"] and back["seeds"] == data["seeds"]
    assert math.isnan(back["x"]) and back["s"] == {1, 2}


def test_datasheet_writes_into_a_copy(tmp_path):
    """The campaign's last writer (plaquad/benches/datasheet.py) on the committed reports and views,
    into a copy of blocks/plaquad/README.md."""
    from plaquad.benches import datasheet
    readme = tmp_path / "README.md"
    shutil.copy(datasheet.README, readme)
    datasheet.write(readme)
    txt = readme.read_text()
    assert datasheet.BEGIN in txt and "## Datasheet" in txt and txt.count(datasheet.END) == 1


# ---- the step between the simulation and the save: a full run's result -> its report input ----------
def test_cell_report_input_without_waveform_files(tmp_path):
    """bench_cell.report_input on a full result whose waveform files are gone: the input is made
    (the waveform figures left out, '-'), saved, and the writer runs on it."""
    from plaquad.benches import bench_cell
    rec = _data("bench_cell")
    res, peer = rec["res"], rec["peer"]
    res.pop("_wave", None)
    res["_dirs"] = {("write", c): tmp_path / "gone" / c for c in bench_cell.SPEC_CORNERS}
    for c, d in res["_studies"]["floating"].items():
        d.pop("bln_min", None)
        d["dir"] = tmp_path / "gone" / f"floating_{c}"
    inp = bench_cell.report_input(res, peer)
    assert "_dirs" not in inp["res"] and inp["res"]["_wave"] == {}
    txt = json.dumps(ri.encode(inp, strict=True))
    assert str(tmp_path) not in txt
    _write("bench_cell", ri.decode(json.loads(txt)), tmp_path / "out")


def test_macro_compact_keeps_the_figures_and_counts_the_cycles():
    from plaquad.benches import macro_report
    cyc = [dict(i=i, op="w" if i % 2 == 0 else "r", row=0, a4=i % 2, data=0x55, t_clk=(i + 1) * 6e-9) for i in range(20)]
    r = dict(corner="tt", cycles=cyc, errors=[], ok=True, read_access=8e-10, write_time=4e-10, bl_swing=0.3,
             clk_dout=1.6e-9, wl_pulse_w=1e-9, deck="build/plaquad/x/tb_pattern.sp")
    sw = dict(corner="tt", wake=1.3e-8, run=r, pre=dict(r, cycles=cyc[:8]), hold=2e-7)
    c = macro_report.compact(sw)
    assert c["run"]["n_cycles"] == 20 and "ops" not in c["run"] and abs(c["run"]["t_last_clk"] - 1.2e-7) < 1e-15
    assert c["pre"]["n_cycles"] == 8 and len(c["pre"]["ops"]) == 8 and c["pre"]["read_access"] == 8e-10
    json.dumps(ri.encode(c, strict=True))


def test_drv_report_input_without_decks():
    """bench_macro_drv.report_input: jobs lose their deck paths; a missing raw file gives no curve."""
    from plaquad.benches import bench_macro_drv as bd
    rec = _data("bench_macro_drv")
    for k, v in rec["by"].items():
        v["jobs"] = [dict(j, deck=f"/nonexistent/{k}/deck.sp", tag=k) for j in v["jobs"]]
    rec["missing"] = []
    inp = bd.report_input(rec)
    assert all("deck" not in j and "curve" not in j for v in inp["by"].values() for j in v["jobs"])
    assert "/nonexistent" not in json.dumps(ri.encode(inp, strict=True))


def test_layout_area_input_drops_what_the_report_does_not_read():
    from plaquad.benches import bench_layout
    rec = _data("bench_layout")["qccm12t"]
    full = dict(rec, drc=dict(rec["drc"], pass_=True, mag="/x/y.mag"), lvs={"pass": True, "report": "/x/lvs.txt"},
                pex={"pass": True}, clean=True)
    a = bench_layout.area_input(full)
    assert set(a) == {"name", "w", "h", "area", "drc", "lvs", "spacing", "failures"} and a["lvs"] == {"pass": True}
    assert "/x/" not in json.dumps(ri.encode(a, strict=True))


def test_optional_part_left_out_says_so(capsys):
    assert ri.optional("probe wave", lambda: 1 / 0) is None
    assert "probe wave left out (ZeroDivisionError" in capsys.readouterr().out


def test_gate_report_and_readme_table_into_copies(tmp_path):
    """The campaign's gate writer (spec_check: reports/spec_check.md and the README table) on the
    committed results, into this test's folder (digests not recomputed: the writer is what runs here)."""
    from plaquad.flow import spec_check
    readme = tmp_path / "README.md"
    shutil.copy(ROOT / "README.md", readme)
    rep = tmp_path / "spec_check.md"
    rc = spec_check.main(["--no-provenance", "--report", str(rep), "--readme", str(readme)])
    assert rc in (0, 1), rc
    txt = rep.read_text()
    assert txt.startswith("# Spec check (sign-off gate)") and "| read_access |" in txt and "OPEN ITEMS" in txt
    assert readme.read_text() != "" and "read_access" in readme.read_text()


# ---- a bench's run() saves its input before its writer (the simulations stubbed with recorded results) --
def test_strike_run_saves_its_input_before_writing(tmp_path, monkeypatch):
    """bench_strike.run with the strike simulations replaced by the recorded results: the input is in
    BUILD_ROOT/strike/report_input.json and the reports in the folder given; a writer that crashes
    leaves the saved input (and the results CSV) behind."""
    from plaquad.benches import bench_strike as bs, strike
    from plaquad.flow import layout_flow, netlist
    rec = _data("bench_strike")
    monkeypatch.setattr(netlist, "cell_netlist", lambda c: tmp_path / f"{c}.spice")
    monkeypatch.setattr(layout_flow, "pex_netlist", lambda c: tmp_path / f"{c}_pex.spice")
    monkeypatch.setattr(strike, "matrix", lambda cells, *a, **k: rec["rows_pex"] if cells == ["qccm12t"] else rec["rows"])
    monkeypatch.setattr(strike, "qcrit", lambda cells, *a, **k: rec["qcrit_pex"] if cells == ["qccm12t"] else rec["qcrit"])
    bs.run(short=False, jobs=1, out=tmp_path / "reports")
    saved = ri.path_of(bs.REPORT_INPUT)
    assert saved.exists() and ri.load(saved)[1]["qcrit"] == rec["qcrit"]
    assert "12.36" in (tmp_path / "reports" / "qcrit.md").read_text()
    saved.unlink()

    def crash(*a, **k):
        raise ZeroDivisionError("planted in the test")
    monkeypatch.setattr(bs, "write_qcrit_report", crash)
    with pytest.raises(ZeroDivisionError):
        bs.run(short=False, jobs=1, out=tmp_path / "reports2")
    assert ri.load(saved)[1]["rows_pex"] == rec["rows_pex"], "the writer's crash cost the saved results"
    assert (ri.BUILD_ROOT / "results" / "strike.csv").exists()


def test_strike_sleep_run_saves_its_input_before_writing(tmp_path, monkeypatch):
    from plaquad.benches import bench_strike_sleep as bss
    from plaquad.flow import layout_flow, netlist
    rec = _data("bench_strike_sleep")
    monkeypatch.setattr(netlist, "cell_netlist", lambda c: tmp_path / f"{c}.spice")
    monkeypatch.setattr(layout_flow, "pex_netlist", lambda c: tmp_path / f"{c}_pex.spice")
    view = lambda work: "@pex" if str(work).endswith("@pex") else "sch"
    monkeypatch.setattr(bss, "run_matrix", lambda nets, cells, work, jobs: rec[view(work)]["rows"])
    monkeypatch.setattr(bss, "run_qcrit", lambda nets, corners, cells, jobs, rel, work: rec[view(work)]["qcrit"])
    bss.run(short=False, jobs=1, out_dir=tmp_path)
    saved = ri.load(ri.path_of(bss.REPORT_INPUT))[1]
    assert saved["@pex"]["qcrit"] == rec["@pex"]["qcrit"]
    assert "| extracted | qccm12t | I1 | 1 | 354.0 |" in (tmp_path / "strike_sleep.md").read_text()


def test_no_committed_report_names_a_test_run_folder():
    """A committed report, view or datasheet is written by the main job, never by a test: a test
    run's folder (build/tests/<worker>/) in one means a test wrote over the committed file."""
    root = Path(__file__).resolve().parents[1]
    files = [p for d in ("reports", "views") for p in (root / d).rglob("*") if p.suffix in (".md", ".csv", ".json", ".lib", ".lef", ".v")]
    files += list(root.glob("cells/*/README.md")) + list(root.glob("blocks/*/README.md"))
    assert len(files) > 20, "the committed reports were not found"
    bad = [str(p.relative_to(root)) for p in files if "build/tests/" in p.read_text(errors="replace")]
    assert not bad, f"committed files naming a test run folder: {bad}"
