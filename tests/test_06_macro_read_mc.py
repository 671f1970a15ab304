"""Release 2b, the self-timed read Monte Carlo of the whole schematic macro (plaquad/tb_read_mc),
CI form: 40 fixed seeds at tt, the rows bl_swing_mc / read_mc_wrong, the row logic on planted
results and the model-validity screen; the planted replica_half fault (a patch applied to a copy of
the tree) fails the same Monte Carlo row (full form only). (Split from test_06_macro.py so that it runs on another
worker.)"""
from __future__ import annotations

import csv
import math
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_read_mc as bmc
from plaquad.flow import models
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(9.6)

# ---- self-timed read Monte Carlo (plaquad/tb_read_mc), CI form: 40 seeds at tt ---------------------
@pytest.fixture(scope="module")
def read_mc():
    return bmc.run(short=True, jobs=2, report=False)


def test_read_mc_40_seeds_all_correct(read_mc):
    r = read_mc["results"][0]
    assert r["corner"] == "tt" and r["seeds"] == bmc.SEEDS == 40
    assert len(r["runs"]) == 40 and all(not math.isnan(x["swing"]) for x in r["runs"])
    assert r["wrong"] == 0, [x["err"] for x in r["runs"] if not x["ok"]]


def test_read_mc_rows_pass(read_mc):
    st = bm.gate_status(read_mc["rows"])
    for rid in ("bl_swing_mc", "read_mc_wrong"):
        v, s = st[(rid, "tt")]
        assert s.startswith("PASS"), (rid, v, s)
    rows = list(csv.DictReader(open(BUILD_ROOT / "results/macro_mc.csv")))
    got = {(x["id"], x["corner"]): x for x in rows}
    assert got[("bl_swing_mc", "tt")]["bench"] == "plaquad/tb_read_mc"
    assert got[("bl_swing_mc", "tt")]["runs"] == "40"


def _planted(swings_mv, wrong=0):
    runs = [dict(ok=k >= wrong, swing=s * 1e-3, access=1e-9, err="" if k >= wrong else "planted")
            for k, s in enumerate(swings_mv)]
    return dict(corner="tt", seeds=len(runs), runs=runs, **bmc.stats(runs))


def test_read_mc_checker_fails_on_planted_results():
    """The row logic on planted per-run results: a good set passes, then a low-swing spread, one
    wrong read, and 39 seeds instead of 40 each fail."""
    import random
    rnd = random.Random(3)
    good = [250 + rnd.gauss(0, 20) for _ in range(40)]
    st = bm.gate_status(bmc.rows([_planted(good)]))
    assert st[("bl_swing_mc", "tt")][1].startswith("PASS") and st[("read_mc_wrong", "tt")][1].startswith("PASS")
    low = [150 + rnd.gauss(0, 25) for _ in range(40)]          # mean fine, mean - 3 sigma < 100
    assert not bm.gate_status(bmc.rows([_planted(low)]))[("bl_swing_mc", "tt")][1].startswith("PASS")
    assert not bm.gate_status(bmc.rows([_planted(good, wrong=1)]))[("read_mc_wrong", "tt")][1].startswith("PASS")
    few = bm.gate_status(bmc.rows([_planted(good[:39])]))
    assert not few[("bl_swing_mc", "tt")][1].startswith("PASS")


def test_read_mc_validity_screen_flags_the_invalid_sample():
    """The model-validity screen (models.vsat_screen_lines, run before every Monte Carlo sample):
    ss seed 17 of the macro's draws gives the L 1.0 / W 0.42 pfet bin a negative vsat at 125 C
    (no drain current: the sample ngspice could not solve) and must be screened out; seed 16 (its
    smallest vsat ~4.4e3 m/s) must pass; the in-deck formula equals models.vsat_at. Parse only, ~10 s."""
    vs = bmc.screen("ss", bm.library(None), 17, tag="ci")
    assert vs[17] <= 0 < vs[16], (vs[16], vs[17])
    assert [k for k, v in vs.items() if v <= 0] == [17], vs
    # the planted check: the same screen, given a valid sample's wint/lint, must not flag it and
    # given seed 17's evaluated wint/lint (read with showmod in the investigation) must
    mf = bm.macro_head("ss", "x", bm.library(None), "ss_mc")[0][1].split(None, 1)[1]
    c = [x for x in models.vsat_classes(Path(mf)) if x["model"] == "pq_pfet_01v8__l1_w0p42_nf1_m"][0]
    assert models.vsat_at(c, 4.47465e-08, -2.08305e-08, 125) < 0 < models.vsat_at(c, 3.98926e-08, -1.88564e-08, 125)
    assert abs(models.vsat_at(c, 4.47465e-08, -2.08305e-08, 125) - vs[17]) < 1.0



# ---- planted fault (full form only): a patch applied to a copy of the tree ------------------------
@pytest.mark.full
@pytest.mark.procs(2)
def test_read_mc_replica_half_fails_the_mc_row():
    """tests/faults/replica_half.patch (8 of the 14 idle replica cells removed from the control's
    drawing, the bench's RBL wire load halved: SE fires early): the same 40-seed read Monte Carlo
    at tt, run in the copy, must FAIL bl_swing_mc. Before the faults left the product this ran only
    in the full form (bench_read_mc's replica_half run at tt), so this test is marked `full`."""
    tree = ft.fault_tree("replica_half", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, """
import json
from plaquad.benches import bench_macro as bm, bench_read_mc as bmc
o = bmc.run(short=True, jobs=2, report=False)
x = o["results"][0]
st = bm.gate_status(o["rows"])
print(json.dumps(dict(corner=x["corner"], seeds=x["seeds"], wrong=x["wrong"], swing_mean=x["swing_mean"],
                      swing_m3s=x["swing_m3s"], status={f"{k[0]}@{k[1]}": list(v) for k, v in st.items()})))
""")
    assert r["corner"] == "tt" and r["seeds"] == bmc.SEEDS, r
    v, s = r["status"]["bl_swing_mc@tt"]
    assert not s.startswith("PASS"), (v, s, r)
