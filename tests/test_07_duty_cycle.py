"""Duty cycling (issue 12 items 1-3): the periphery power gate blocks/pgate and the whole-macro
sleep benches of plaquad/benches/bench_sleep.py.

- pgate's drawing is its device list (plaquad/defs/pgate_defs.py), and a planted size drift fails that;
- the committed macro (its periphery on VDDP behind pgate) draws <= 1000 nA in sleep at ff 85 C,
  and the planted fault "periphery header never off" (pgate's MPG gated by VSS) fails that limit;
- waking with the control's ACT latch kicked set (what mismatch may do while VDDP comes up)
  leaves every word line low and the data intact; the planted fault "WLEN not gated" raises a
  word line and fails.
The planted fault and the kick are patches of tests/faults/ (pgate_header_on, sleep_act_kick,
plaquad_no_wlen_gate), each applied to a copy of the tree where the same bench runs.
Whole-macro runs: four transients in parallel pairs (2 cores), a few minutes in all.
"""
from __future__ import annotations

import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_sleep as bs
from plaquad.flow import layout_flow as lf
from plaquad.defs import pgate_defs
from plaquad.flow.netlist import ROOT, xschem_netlist

sys.path.insert(0, str(Path(__file__).parent))
from test_05_block_schematics import defs_vs_drawing  # noqa: E402
from plaquad.flow import models, tool_run
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(6.0), pytest.mark.usefixtures("extracted_macro")]

WORK = BUILD_ROOT / "test_07_duty_cycle"


@pytest.fixture(scope="module")
def drawn():
    return xschem_netlist(ROOT / "blocks/pgate/xschem/pgate.sch", WORK / "net", lvs=True)


def test_pgate_drawing_is_the_device_list(drawn):
    want, got = defs_vs_drawing(pgate_defs.pgate(), drawn)
    assert got == want
    c = pgate_defs.pgate()
    assert lf.subckt_pins(drawn, "pgate") == [p for p, d in c.pins if d == "in"] + [p for p, d in c.pins if d != "in"]
    assert sum(1 for ln in (ROOT / "blocks/pgate/xschem/pgate.sch").read_text().splitlines() if ln.startswith("N ")) >= 10


def test_planted_header_size_drift_fails_the_defs_check(drawn):
    want, got = defs_vs_drawing(pgate_defs.pgate(hdr_w=160.0), drawn)
    assert want != got


# what runs in a patched copy: the same jobs as on the committed top. The no-WLEN-gate top is
# refused by bs.library() (is_gated): its bench reads the netlist without that guard, and the
# guard's verdict is returned beside the measurement.
SLEEP_JOB = """import json
from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_sleep as bs
base = bs._base()
gated = bs.is_gated(base.read_text())
lib = bs.library() if gated else base
job = {job}
r = bm._run_jobs([job], 1)[0]
print(json.dumps(dict({{k: r[k] for k in {keys!r}}}, is_gated=gated), default=float))
"""
CURRENT = ("total", "cells_wrong", "vddp", "vdda")
RETENTION = ("wl_glitch", "cells_lost_in_sleep", "wrong_words", "errors", "wake_write")
COPIES = {"header_on": ("pgate_header_on", 'bs.current_job("ff85", lib, "t07_fault_header_on")', CURRENT),
          "kick": ("sleep_act_kick", 'bs.retention_job("tt", lib, "t07_kick", [(0, 0), bs.WRITE_WORD])', RETENTION),
          "no_wlen_gate": ("plaquad_no_wlen_gate",
                           'bs.retention_job("tt", lib, "t07_fault_no_wlen_gate", [(0, 0), bs.WRITE_WORD])', RETENTION)}


@pytest.fixture(scope="module")
def runs():
    lib = bs.library()                   # the committed top: raises if it is not gated
    good = bs.current_job("ff85", lib, "t07_good")
    trees = {}
    for case, (patch, _, _) in COPIES.items():
        trees[case] = ft.fault_tree(patch, WORK / "faults")
        # the kit's bin for each transistor size class (models.probe_bins' cache, keyed by the class
        # alone: a class a patch added would still be probed in the copy)
        if (models.BUILD / "bins.json").exists():
            (trees[case] / "build" / "models").mkdir(parents=True, exist_ok=True)
            shutil.copy(models.BUILD / "bins.json", trees[case] / "build" / "models" / "bins.json")

    def one(case):
        if case == "good":
            return bm._run_jobs([good], 1)[0]
        _, job, keys = COPIES[case]
        return ft.run_py(trees[case], SLEEP_JOB.format(job=job, keys=keys))
    with ThreadPoolExecutor(max_workers=tool_run.jobs(2)) as ex:
        return dict(zip(["good", *COPIES], ex.map(one, ["good", *COPIES])))


def limit(rid: str, corner: str) -> float:
    from plaquad.benches.bench_periphery import limit as spec_limit
    return float(spec_limit(rid, corner))


def test_gated_macro_sleep_current_ff85_meets_the_row(runs):
    r = runs["good"]
    assert r["cells_wrong"] == 0
    assert r["total"] * 1e9 <= limit("macro_sleep_ff85", "ff85"), r
    assert r["vddp"] < 0.2, "periphery supply not collapsed in sleep"


def test_planted_header_left_on_fails_the_sleep_current_row(runs):
    """pgate_header_on: the sleep current row fails, because VDDP stays up."""
    r = runs["header_on"]
    assert r["total"] * 1e9 > limit("macro_sleep_ff85", "ff85"), r
    assert r["vddp"] > 1.0, r


def test_wake_with_act_kicked_raises_no_word_line_and_keeps_data(runs):
    """sleep_act_kick on the committed design: the interlock holds."""
    r = runs["kick"]
    assert r["wl_glitch"] < bs.WL_GLITCH, r
    assert r["cells_lost_in_sleep"] == 0 and r["wrong_words"] == 0, r["errors"]
    assert not math.isnan(r["wake_write"]) and r["wake_write"] * 1e9 <= limit("wake_write_time", "tt")


def test_planted_ungated_wlen_raises_a_word_line_on_wake(runs):
    """plaquad_no_wlen_gate: a word line rises on the wake; the benches' guard refuses that top too."""
    r = runs["no_wlen_gate"]
    assert r["wl_glitch"] > bs.WL_GLITCH, r
    assert not r["is_gated"], r


def test_committed_top_is_gated_and_the_check_sees_an_ungated_one():
    """The benches refuse a top without the gate: the committed netlist passes the check, the
    two study variants (pgate removed, periphery on VDD; header kept, decoder on WLEN) do not (the
    no-WLEN-gate patch is refused in its copy: test_planted_ungated_wlen_raises_a_word_line_on_wake)."""
    txt = bs._base().read_text()
    assert bs.is_gated(txt)
    assert not bs.is_gated(bs.ungated_study(txt))
    assert not bs.is_gated(bs.ungated_study(txt, keep_header=True))
    xpg = re.compile(r"^xpg\s", re.M)
    assert not xpg.search(bs.ungated_study(txt)) and xpg.search(bs.ungated_study(txt, keep_header=True))


def test_extracted_macro_names_every_sleep_state_node():
    """The extracted-macro form of the sleep benches (bench_sleep --pex) sets the settled sleep
    state on the R+C netlist: pgate's internal nets by their layout labels, the array header's by
    topology; no initial condition may be dropped (a header starting on would charge VDDP)."""
    import json
    lib, nm = bs.pex_setup()
    for n in ("xpg.slpx", "xpg.hg", "xpg.vpokd", "vddp", "wleng", "xhdr.hg", "xhdr.rg", "xhdr.slb"):
        assert nm.net(n), n
    assert nm.net("xhdr.hg") != nm.net("xhdr.rg")
    d, _ = bs.current_job("tt27", lib, "t07_pex_names", nm=nm)
    assert json.loads((d.parent / "vmap.json").read_text())["ic_dropped"] == []
