"""Release 3 views: the Liberty files views/plaquad__<corner>.lib.

Each file must exist for the three timing corners (a corner that is not characterised is red
here: its file must not exist, see plaquad/views/views_liberty.py), be what the writer makes of the
committed characterisation record views/char/<corner>.json (no hand-edited number), load in
OpenSTA without a warning, and time a tiny design (hd flops around the macro) with every check
met at a 10 ns clock. Faults of tests/faults/, patches on views/plaquad__tt_025C_1v80.lib in a copy
of the tree: a misspelt attribute (lib_misspelt_timing_type) must give an OpenSTA warning; a
CLK->DOUT table 100x slower (lib_clk_dout_100x) must make the tiny design fail. The record checks
are shown on input cases, records edited here (a search from the schematic macro, a search
without its value, a recovery without its follow_period). Seconds; no ngspice."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.views import views_liberty as vl
from plaquad.views import views_sta

ROOT = Path(__file__).resolve().parents[1]
TIMING = ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98")
ALL = TIMING + ("ff_085C_1v98",)
PERIOD = 10.0


def _lib(corner) -> Path:
    p = ROOT / "views" / f"plaquad__{corner}.lib"
    assert p.exists(), f"{p.name}: corner not characterised (make views VIEWS_CHAR={corner})"
    return p


@pytest.fixture(autouse=True)
def _sta_on_path():
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"


@pytest.mark.parametrize("corner", ALL)
def test_lib_is_the_characterisation(corner, tmp_path, monkeypatch):
    lib = _lib(corner)
    rec = vl.VIEWS / "char" / f"{corner}.json"
    assert rec.exists(), f"no characterisation record {rec.name}"
    d = tmp_path / corner
    d.mkdir()
    (d / "char.json").write_text(rec.read_text())
    monkeypatch.setattr(vl, "CHAR", tmp_path)
    assert vl.text(corner) == lib.read_text(), f"{lib.name} differs from the writer's output"


def _not_extracted(rec: dict) -> list[str]:
    """Timing parts of a record (NLDM, pin cap, energy, every search) not measured on the R+C
    extracted macro (views_char --pex); leakage is a DC state and comes from the schematic."""
    return [k for k in vl.TIMING_KEYS if k != "leakage" and (rec.get(k) or {}).get("view") != "extracted"]


@pytest.mark.parametrize("corner", TIMING)
def test_timing_is_from_the_extracted_macro(corner):
    rec = json.loads((vl.VIEWS / "char" / f"{corner}.json").read_text())
    assert _not_extracted(rec) == []
    # input case: the same record with one search from the schematic macro is refused
    bad = dict(rec, min_period=dict(rec["min_period"], view="schematic"))
    assert _not_extracted(bad) == ["min_period"]


def test_incomplete_characterisation_writes_nothing(tmp_path, monkeypatch):
    """The writer refuses a record with a failed search (input case: one search's value removed)."""
    rec = json.loads((vl.VIEWS / "char" / f"{TIMING[0]}.json").read_text())
    rec["din_hold"] = dict(rec["din_hold"], value=None)
    (tmp_path / TIMING[0]).mkdir()
    (tmp_path / TIMING[0] / "char.json").write_text(json.dumps(rec))
    monkeypatch.setattr(vl, "CHAR", tmp_path)
    with pytest.raises(vl.IncompleteChar, match="din_hold"):
        vl.write(TIMING[0], tmp_path)
    assert not (tmp_path / f"plaquad__{TIMING[0]}.lib").exists()


def test_recovery_without_a_following_access_writes_nothing(tmp_path, monkeypatch):
    """The writer refuses a recovery whose trials had no access after the first one (the first
    form of the trial; input case: the record's follow_period removed)."""
    rec = json.loads((vl.VIEWS / "char" / f"{TIMING[0]}.json").read_text())
    assert rec["sleep_setup"].get("follow_period")
    (tmp_path / TIMING[0]).mkdir()
    monkeypatch.setattr(vl, "CHAR", tmp_path)
    bad = dict(rec, sleep_setup={k: v for k, v in rec["sleep_setup"].items() if k != "follow_period"})
    (tmp_path / TIMING[0] / "char.json").write_text(json.dumps(bad))
    with pytest.raises(vl.IncompleteChar, match="sleep_setup"):
        vl.write(TIMING[0], tmp_path)
    assert not (tmp_path / f"plaquad__{TIMING[0]}.lib").exists()


@pytest.mark.parametrize("corner", ALL)
def test_opensta_reads_without_warnings(corner, tmp_path):
    assert views_sta.read_warnings(_lib(corner), tmp_path) == []


def _lib_fault(name: str, tmp: Path) -> Path:
    """views/plaquad__tt_025C_1v80.lib of a copy of the tree with tests/faults/<name>.patch
    applied. The patch changes that file only (no Python file), so the product's check run from
    here on the copy's file is the check the copy would run."""
    assert ft.files(name) == [f"views/plaquad__{TIMING[0]}.lib"], ft.files(name)
    return ft.fault_tree(name, tmp / "tree") / "views" / f"plaquad__{TIMING[0]}.lib"


def test_opensta_warns_on_a_planted_fault(tmp_path):
    """Patch lib_misspelt_timing_type: OpenSTA warns on the copy's file."""
    assert views_sta.read_warnings(_lib_fault("lib_misspelt_timing_type", tmp_path), tmp_path)


@pytest.mark.parametrize("corner", TIMING)
def test_tiny_design_times(corner, tmp_path):
    r = views_sta.time_tiny(_lib(corner), corner, tmp_path, PERIOD)
    assert r["warnings"] == [], r["warnings"]
    assert r["through_macro"] and r["to_macro"], r["out"][-3000:]
    assert len(r["slacks"]) >= 4 and min(r["slacks"]) >= 0, r["out"][-4000:]


def test_bare_flop_to_macro_hold_is_measured_short_at_ff(tmp_path):
    """The known red on the open list (`input_hold`): without the integrator's hold buffers the
    ff path flop -> macro input fails hold; the day the macro's hold comes down this test fails
    and the item is closed."""
    r = views_sta.time_tiny(_lib("ff_n40C_1v98"), "ff_n40C_1v98", tmp_path, PERIOD, hold_buffers=False)
    assert r["slacks"] and min(r["slacks"]) < 0, r["out"][-3000:]


def test_tiny_design_fails_with_a_slow_macro(tmp_path):
    """Patch lib_clk_dout_100x: every CLK->DOUT delay x100 -> the capture flops' setup fails."""
    r = views_sta.time_tiny(_lib_fault("lib_clk_dout_100x", tmp_path), TIMING[0], tmp_path, PERIOD)
    assert min(r["slacks"]) < 0, r["out"][-3000:]
