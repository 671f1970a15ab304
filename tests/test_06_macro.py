"""Release 2b, the macro: the plaquad schematic hierarchy, the transistor-level pattern test on
the whole 16x16 schematic (short form: checkerboard corner words at tt/ss/ff, then SLEEP, wake
and read back), the macro figures through the gate, and the two planted faults (patches in
tests/faults/ applied to a copy of the tree, tests/fault_tree.py, where the same bench runs); the shared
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

import fault_tree as ft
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


# ---- planted faults: patches applied to a copy of the tree ----------------------------------------
# In the copy: bench_macro.run_word (the run each fault had in the short form before the faults left
# the product: a write of word (row 0, A4 0) = 0x55 and its read back, or the read alone) and the
# gate's verdict on its rows; the netlist it simulated is read here to show the patch made the same
# fault. The copy solves its own starting operating point (its netlist differs from the checkout's).
WORD_RUN = """
import json
from plaquad.benches import bench_macro as bm
o = bm.run_word({corner!r}, write={write!r})
r = o["run"]
print(json.dumps(dict(ok=r["ok"], errors=r["errors"][:4], read_access=r["read_access"], write_time=r["write_time"],
                      bl_swing=r["bl_swing"], lib=str(bm.GOOD_LIB),
                      status={{f"{{k[0]}}@{{k[1]}}": list(v) for k, v in o["status"].items()}})))
"""


def _in_copy(name: str, corner: str, write: bool) -> tuple[dict, str]:
    tree = ft.fault_tree(name, BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, WORD_RUN.format(corner=corner, write=write))
    return r, Path(r["lib"]).read_text()


def _subckt_of(text: str, name: str) -> str:
    return dict(netlist.subckts(text)).get(name, "")


def test_fault_wl_driver_pfet_min_caught():
    """tests/faults/wl_pfet_min.patch (the row decoder's WL-driver output pfet at W 0.42 nf 1 in
    its own copy of the driver; the control's replica WL driver keeps the drawn one): at ss the
    write and read of word (row 0, A4 0) must fail the gate on read_access or write_time."""
    r, lib = _in_copy("wl_pfet_min", "ss", True)
    # the same fault as before the move, and only in the copy
    drv = {n: re.search(r"^XMP_DRV .*", b, re.M).group(0) for n, b in netlist.subckts(lib) if n.startswith("rowdec_drv")}
    assert set(drv) == {"rowdec_drv", "rowdec_drvf"}, set(drv)
    assert re.search(r"\bW=0.42\b.*\bnf=1\b", drv["rowdec_drvf"]) and not re.search(r"\bW=0.42\b", drv["rowdec_drv"]), drv
    assert set(re.findall(r"^xd\d+ .* (\S+)$", _subckt_of(lib, "rowdec"), re.M)) == {"rowdec_drvf"}
    assert "rowdec_drvf" not in bm.library().read_text()
    failed = [k for k, (v, s) in r["status"].items() if k.endswith("@ss") and not s.startswith("PASS")]
    assert failed, f"WL driver pfet at minimum not caught at ss: {r['status']} ({r['errors']})"
    assert any(k.split("@")[0] in ("read_access", "write_time") for k in failed), r["status"]


def test_fault_replica_half_caught(short):
    """tests/faults/replica_half.patch: replica load halved (8 of the 14 idle replica cells
    removed from the control's drawing, the bench's RBL wire load halved): SE fires early. With
    the 1.68 um detector (control fix d610b16, sized from the MC margins) the swing of the faulty
    macro stays above the 100 mV row (186 / 142 / 240 mV at tt / ss / ff, measured before the
    faults left the product): the row has the margin it was sized for and is not tightened to
    catch the fault; a replica drawn short is LVS's to catch (test_05_control_layout rbl_open), and
    the 40-seed read Monte Carlo row fails on it (tests/test_06_macro_read_mc.py, full form).
    Here: the read of word (row 0, A4 0) at tt, whose swing at SE the fault must cut by more than
    a third against the drawn macro's."""
    r, lib = _in_copy("replica_half", "tt", False)
    idle = lambda t: len(re.findall(r"^xr\d+\s+VSS\s+RBL\b", _subckt_of(t, "control"), re.M | re.I))
    good_lib = bm.library().read_text()
    assert idle(good_lib) - idle(lib) == 8, (idle(good_lib), idle(lib))
    cap = lambda t: float(re.search(r"^Cw_rbl RBL VSS (\S+)", _subckt_of(t, "plaquad"), re.M).group(1))
    assert cap(lib) == pytest.approx(cap(good_lib) / 2, rel=1e-3), (cap(lib), cap(good_lib))
    v = r["status"]["bl_swing@tt"][0]
    g = short["status"][("bl_swing", "tt")][0]
    assert v is not None and g is not None and v < 0.67 * g, (v, g, r["errors"])


def test_new_macro_rows_are_in_the_spec_table():
    """bl_swing_mc, read_mc_wrong and precharge_time are rows of spec/spec.csv, with the sense
    and unit the benches were written for (bench_macro.PROPOSED)."""
    spec = bm.bp.spec_limits()
    missing = [r for r in ("bl_swing_mc", "read_mc_wrong", "precharge_time") if r not in spec]
    assert not missing, f"rows not in spec/spec.csv yet: {missing}"
    for rid, p in bm.PROPOSED.items():
        assert spec[rid]["sense"] == p["sense"] and spec[rid]["unit"] == p["unit"]


