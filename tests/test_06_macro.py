"""Release 2b, the macro: the plaquad schematic hierarchy, the transistor-level pattern test on
the whole 16x16 schematic (short form: checkerboard corner words at tt/ss/ff, then SLEEP, wake
and read back), the macro figures through the gate, and the two planted faults; the shared
size-class models (same currents as the kit at tt/ss/ff, same macro figures); the self-timed
read Monte Carlo (40 seeds at tt, the CI form of plaquad/tb_read_mc); precharge recovery
(plaquad/tb_precharge). Limits come from spec/spec.csv. The shared models, the read Monte Carlo
and the precharge bench are in test_06_macro_models.py, test_06_macro_read_mc.py and
test_06_macro_precharge.py, so that the suite runs them on other workers; everything under the
run folder (the committed reports are not rewritten here)."""
from __future__ import annotations

import csv
import math
import os
import re
from pathlib import Path

import pytest

from plaquad.benches import bench_macro as bm
from plaquad.defs import macro_defs
from plaquad.flow import netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(12.0)

ROOT = Path(__file__).resolve().parents[1]
MACRO_ROWS = ("read_access", "write_time", "bl_swing")


@pytest.fixture(scope="module")
def short():
    return bm.run(short=True, jobs=2, report=False)


def _subckt(text, name):
    m = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, name
    return m.group(1).replace("\n+", " ")       # an instance may continue on '+' lines


def test_schematic_hierarchy():
    txt = netlist.cell_netlist("plaquad").read_text()
    pins = bm.pin_order(netlist.cell_netlist("plaquad"))
    assert pins == [p for p, d in macro_defs.PINS if d == "in"] + [p for p, d in macro_defs.PINS if d != "in"]
    body = _subckt(txt, "plaquad")
    cells = re.findall(r"^x\S+ .* (\S+)$", body, re.M)
    count = {c: cells.count(c) for c in set(cells)}
    assert count == {"array": 1, "rowdec": 1, "colpath": 8, "senseamp": 8, "control": 1, "header": 1,
                     "pgate": 1, "pq_latctl": 1, "pq_dlat": 15, "pq_colsel": 1, "pq_outlat": 8}
    # every periphery block on the gated supply VDDP; only the array header and pgate on VDD
    on_vdd = sorted(ln.split()[0] for ln in body.splitlines() if ln.startswith("x") and " VDD " in ln + " ")
    assert on_vdd == ["xhdr", "xpg"], on_vdd
    assert re.search(r"^xdec (\S+ ){4}WLENG ", body, re.M), "the decoder's enable is not pgate's WLENG"
    # no transistor at the top level, and only the two kit devices anywhere
    assert not re.search(r"^X\S+ .*sky130_fd_pr", body, re.M)
    models = set(re.findall(r"\bsky130_fd_pr__\w+", txt))
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    # bit b of the word sits on array columns 2b (A4=0) and 2b+1 (A4=1)
    for b in range(8):
        m = re.search(rf"^xcp{b} (.*) colpath$", body, re.M)
        n = m.group(1).split()
        assert n[7:11] == [f"BL{2 * b}", f"BLN{2 * b}", f"BL{2 * b + 1}", f"BLN{2 * b + 1}"]
    # no path of this machine (checkout or kit) in the committed schematics
    machine = [m for m in (str(ROOT), os.environ.get("PDK_ROOT")) if m]
    for p in (ROOT / "blocks/plaquad/xschem").glob("*.s*"):
        assert not [m for m in machine if m in p.read_text()], p


def test_corner_words_read_back_at_three_corners(short):
    for r in short["sleep"]:
        pre = r["pre"]
        assert pre["ok"], (r["corner"], pre["errors"])
        assert pre["n_reads"] == 4 and pre["final_bad"] == 0
        assert all(c["read_ok"] for c in pre["cycles"] if c["op"] == "r")


@pytest.mark.parametrize("rid", MACRO_ROWS + ("wake_time",))
def test_macro_rows_pass(short, rid):
    for c in bm.CORNERS:
        v, st = short["status"][(rid, c)]
        assert v is not None and not math.isnan(v), f"{rid} {c}: no measurement"
        assert st == "PASS", f"{rid} {c} = {v}"


def test_sleep_level_and_data_after_wake(short):
    for r in short["sleep"]:
        assert r["ok"], (r["corner"], r["errors"])
        assert abs(r["vdda_sleep"] - bm.V_RET) < 0.05, r["vdda_sleep"]


def test_results_csv(short):
    rows = list(csv.DictReader(open(BUILD_ROOT / "results/macro.csv")))
    got = {(r["id"], r["corner"]): r["bench"] for r in rows}
    for c in bm.CORNERS:
        for rid in MACRO_ROWS:
            assert got[(rid, c)] == "plaquad/tb_pattern"
        assert got[("wake_time", c)] == "plaquad/tb_sleep_wake"


def test_fault_copies_only():
    good = bm.library(None).read_text()
    for f in ("wl_pfet_min", "replica_half"):
        bad = bm.library(f).read_text()
        assert bad != good
        assert bm.BUILD in bm.library(f).parents
    assert "rowdec_drvf" in bm.library("wl_pfet_min").read_text()
    assert "rowdec_drvf" not in netlist.cell_netlist("plaquad").read_text()


def test_fault_wl_driver_pfet_min_caught(short):
    st = short["fault_status"]["wl_pfet_min"]
    failed = [k for k, (v, s) in st.items() if k[1] == "ss" and not s.startswith("PASS")]
    assert failed, f"WL driver pfet at minimum not caught at ss: {st}"
    assert any(k[0] in ("read_access", "write_time") for k in failed)


def test_fault_replica_half_caught(short):
    """Replica load halved: SE fires early. With the 1.68 um detector (control fix d610b16, sized
    from the MC margins) the swing of the faulty macro stays above the 100 mV row (186 / 142 /
    240 mV, reports/macro.md): the row has the margin it was sized for and is not tightened to
    catch the fault; a replica drawn short is LVS's to catch (test_05_control_layout rbl_open).
    Here: the fault cuts the swing at SE by more than a third at every corner it ran, against the
    good macro."""
    st = short["fault_status"]["replica_half"]
    good = {k: v for k, (v, s) in short["status"].items() if k[0] == "bl_swing"}
    cut = {k: (v, good[k]) for k, (v, s) in st.items() if k[0] == "bl_swing" and k in good}
    assert cut, (st, good)
    assert all(v < 0.67 * g for v, g in cut.values()), cut


def test_new_macro_rows_are_in_the_spec_table():
    """bl_swing_mc, read_mc_wrong and precharge_time are rows of spec/spec.csv, with the sense
    and unit the benches were written for (bench_macro.PROPOSED)."""
    spec = bm.bp.spec_limits()
    missing = [r for r in ("bl_swing_mc", "read_mc_wrong", "precharge_time") if r not in spec]
    assert not missing, f"rows not in spec/spec.csv yet: {missing}"
    for rid, p in bm.PROPOSED.items():
        assert spec[rid]["sense"] == p["sense"] and spec[rid]["unit"] == p["unit"]


