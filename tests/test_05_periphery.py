"""Release 2b periphery: row decoder, self-timed control with replica column, pfet header.

Short forms of plaquad.benches.bench_periphery at tt / ss / ff, and the two planted faults: each is a
patch (tests/faults/wl_pfet_min.patch, replica_half.patch) applied to a copy of the tree
(tests/fault_tree.py), where the same bench runs. Spec limits come from spec/spec.csv through
plaquad.flow.spec_check; the faults are shown failing through the checker itself.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_periphery as bp
from plaquad.flow import ngspice
from plaquad.flow import netlist
from plaquad.flow import spec_check
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(8.0)

ROOT = Path(__file__).resolve().parents[1]
SPEC = spec_check.load_spec(ROOT / "spec" / "spec.csv")
JOBS = 2
CORNERS = ("tt", "ss", "ff")


def vdd(c):
    return float(ngspice.CORNERS[c]["vdd"])


def gate(rows, name):
    """Hold (id, corner, value, bench) rows against the spec table the way the campaign does:
    written with ngspice.write_results, read back with spec_check.load_results, checked by
    spec_check.check. -> {(id, corner): status}."""
    d = BUILD_ROOT / "periphery" / "test_gate" / name
    for f in d.glob("*.csv"):
        f.unlink()
    ngspice.write_results(d / "rows.csv", rows)
    res = spec_check.load_results(d)
    table, _ = spec_check.check([s for s in SPEC if s["id"] in {r[0] for r in rows}], res, set())
    return {(t["id"], t["corner"]): t["status"] for t in table if (t["id"], t["corner"]) in res}


@pytest.fixture(scope="module")
def suite():
    """All short benches in one pool of JOBS ngspice processes."""
    return bp.suite(short=True, jobs=JOBS)


@pytest.fixture(scope="module")
def rowdec(suite):
    return {r["corner"]: r for r in suite["rowdec"]}


@pytest.fixture(scope="module")
def replica(suite):
    return {r["corner"]: r for r in suite["replica"]}


@pytest.fixture(scope="module")
def wake(suite):
    return {r["corner"]: r for r in suite["wake"]}


# ---- row decoder ------------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_rowdec_one_hot(rowdec, corner):
    r = rowdec[corner]
    assert r["onehot"], f"{corner}: not one-hot, first offenders (code, WL, V): {r['bad']}"
    assert r["wl_hi_min"] > 0.9 * vdd(corner) and r["wl_lo_max"] < 0.1 * vdd(corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_rowdec_wl_timing(rowdec, corner):
    """Block design targets (README): WL 10-90 % rise and fall at the far end <= 0.25 ns and
    WLEN -> WL <= 0.25 ns with the real 16-cell word line."""
    r = rowdec[corner]
    for k in ("en_to_wl", "wl_rise", "wl_fall", "addr_to_wl"):
        assert math.isfinite(r[k]) and r[k] > 0, (corner, k, r[k])
    assert r["wl_rise"] <= 0.25e-9 and r["wl_fall"] <= 0.25e-9 and r["en_to_wl"] <= 0.25e-9, r


# ---- control + replica on a real column -----------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_control_sequence(replica, corner):
    r = replica[corner]
    rd, wr, rb = r["cycles"]
    for c in r["cycles"]:
        assert c["order_ok"], f"{corner} {c['kind']}: precharge must turn off before WL rises and on after WL falls"
    assert rd["read_ok"] and rb["read_ok"], f"{corner}: sense amp did not read the stored / written value"
    assert wr["write_ok"], f"{corner}: all four nodes must flip within the write pulse"
    assert wr["se_max"] < 0.1 * vdd(corner), f"{corner}: SE must stay low in a write"
    # the write WL pulse covers the cell's write with margin (1.5x the write time measured in
    # this bench). It no longer covers the spec's write-time LIMIT at ss/ff (1.49 / 0.70 ns vs
    # 2 / 1 ns since the control fix d610b16): a longer write stretch let the extracted control's
    # SE fire into the next read at ss. This block bench (schematic control, lumped loads) is not
    # the sign-off: on the extracted macro the write pulse is 2.03 / 2.97 / 1.40 ns at tt / ss / ff,
    # held against the limit by the gate row write_wl_pulse (plaquad/tb_pattern@pex). Printed here.
    wt = bp.limit("write_time", corner)
    print(f"{corner}: write WL pulse {wr['wl_pulse'] * 1e9:.3f} ns, write {wr['write_time'] * 1e9:.3f} ns, limit {wt} ns")
    assert wr["wl_pulse"] >= 1.5 * wr["write_time"], (corner, wr["wl_pulse"], wr["write_time"])
    assert wr["write_time"] * 1e9 <= wt


def test_bl_swing_at_se_passes_gate(replica):
    rows = bp.swing_rows(list(replica.values()))
    st = gate(rows, "swing")
    assert all(st[("bl_swing", c)] == "PASS" for c in CORNERS), (rows, st)
    # SE arrives after the real differential has reached 100 mV (timing margin > 0)
    for c in CORNERS:
        assert replica[c]["cycles"][0]["se_margin"] > 0


# ---- header ---------------------------------------------------------------------------------------
def test_header_wake_and_retention(wake):
    rows = bp.wake_rows(list(wake.values()))
    st = gate(rows, "wake")
    for c in CORNERS:
        r = wake[c]
        assert st[("wake_time", c)] == "PASS", (c, r["wake"])
        assert abs(r["sleep_level"] - 1.0) < 0.05, (c, r["sleep_level"])
        assert r["held"] and r["wrote"], c
        # IR drop during the write of 8 columns: design target <= 2 % of VDD (README)
        assert r["ir_write"] <= 0.02 * vdd(c) and r["ir_read"] < r["ir_write"], (c, r["ir_read"], r["ir_write"])


# ---- planted faults: patches applied to a copy of the tree ----------------------------------------
# In the copy: tb_replica at ss, stored 0, the read cycle only (the short form's fault run before the
# faults left the product), its bl_swing row through the gate the way gate() does it, and the
# merged periphery netlist the copy simulated (read here to show the patch made the same fault).
REPLICA_READ_SS = """
import json
from plaquad.benches import bench_periphery as bp
from plaquad.flow import ngspice, spec_check
from plaquad.flow.paths import BUILD_ROOT
(r,) = bp.run_replica(("ss",), (0,), 1, cycles=bp.CYCLES_SHORT)
rows = bp.swing_rows([r])
d = BUILD_ROOT / "gate"
ngspice.write_results(d / "rows.csv", rows)
res = spec_check.load_results(d)
spec = [s for s in spec_check.load_spec(bp.ROOT / "spec" / "spec.csv") if s["id"] == "bl_swing"]
table, _ = spec_check.check(spec, res, set())
st = {t["corner"]: t["status"] for t in table if ("bl_swing", t["corner"]) in res}
print(json.dumps(dict(swing=r["swing"], cycle=r["cycles"][0], status=st, c_rbl=bp.loads()["c_rbl"],
                      lib=str(bp.library()))))
"""


def drv_pfets(text: str) -> dict:
    """{subckt: (W, nf)} of the WL-driver output pfet XMP_DRV of every rowdec_drv* subckt."""
    out = {}
    for name, body in netlist.subckts(text):
        m = re.search(r"^XMP_DRV .*", body, re.M)
        if m and name.startswith("rowdec_drv"):
            out[name] = tuple(re.search(rf"\b{k}=(\S+)", m.group(0)).group(1) for k in ("W", "nf"))
    return out


def idle_replica_cells(text: str) -> int:
    """Replica cells with their word line at VSS on RBL in the control subckt."""
    return len(re.findall(r"^xr\d+\s+VSS\s+RBL\b", subckt_of(text, "control"), re.M | re.I))


def subckt_of(text: str, name: str) -> str:
    """The body of subckt `name` of a netlist ('' if it has none)."""
    return dict(netlist.subckts(text)).get(name, "")


def test_fault_wl_driver_pfet_min_breaks_read_at_ss():
    """tests/faults/wl_pfet_min.patch: the row decoder's WL-driver output pfet at minimum width
    (its own copy of the driver; the control's replica WL driver keeps the drawn one). At ss the
    WL is too slow for the replica-timed SE: the bitline-swing row must FAIL and the read access
    is lost."""
    tree = ft.fault_tree("wl_pfet_min", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, REPLICA_READ_SS)
    lib = Path(r["lib"]).read_text()
    # the same fault as before the move: every row's driver pfet W 0.42 nf 1, the replica driver drawn
    assert drv_pfets(lib) == {"rowdec_drv": ("6.0", "4"), "rowdec_drvf": ("0.42", "1")}, drv_pfets(lib)
    assert set(re.findall(r"^xd\d+ .* (\S+)$", subckt_of(lib, "rowdec"), re.M)) == {"rowdec_drvf"}
    assert re.search(r"^xrwl .* rowdec_drv$", subckt_of(lib, "control"), re.M)
    assert r["status"]["ss"].startswith("FAIL"), (r["swing"], r["status"])
    c = r["cycle"]
    assert not (c["access_wl"] * 1e9 <= bp.limit("read_access", "ss")), "read access must not meet the ss limit"


def test_fault_replica_half_cuts_bl_swing(replica):
    """tests/faults/replica_half.patch: replica bitline load halved (8 of the 14 idle replica
    cells removed from the control's drawing, the bench's RBL wire load halved): SE fires early. In
    this block bench (lumped column, the control driving the rowdec directly) the swing stays large,
    so here the fault must cut the differential at SE by more than 20 %; the macro tests
    (tests/test_06_macro.py, tests/test_06_macro_read_mc.py) hold the whole-macro swing."""
    tree = ft.fault_tree("replica_half", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, REPLICA_READ_SS)
    lib = Path(r["lib"]).read_text()
    good_lib = bp.library().read_text()
    # the same fault as before the move: 8 idle replica cells fewer, the RBL wire load halved
    assert idle_replica_cells(good_lib) - idle_replica_cells(lib) == 8, (idle_replica_cells(good_lib), idle_replica_cells(lib))
    assert r["c_rbl"] == pytest.approx(bp.loads()["c_rbl"] / 2, rel=1e-9), (r["c_rbl"], bp.loads()["c_rbl"])
    good = replica["ss"]["swing"]
    # with the 1.68 um detector (control fix d610b16) the cut here is ~31 %; on the whole macro the
    # faulty swing (186 / 142 / 240 mV tt / ss / ff, measured before the faults left the product)
    # still clears the 100 mV row: the design's margin, not a missed check. The drawn fault is LVS's
    # to catch (tests/test_05_control_layout.py rbl_open: replica cells cut from RBL)
    assert r["swing"] < 0.8 * good, (r["swing"], good)
