"""Duty cycling (issue 12 items 1-3): the periphery power gate blocks/pgate and the whole-macro
sleep benches of plaquad/benches/bench_sleep.py.

- pgate's drawing is its device list (plaquad/defs/pgate_defs.py), and a planted size drift fails that;
- the committed macro (its periphery on VDDP behind pgate) draws <= 1000 nA in sleep at ff 85 C,
  and the planted fault "periphery header never off" (pgate's MPG gated by VSS) fails that limit;
- waking with the control's ACT latch kicked set (what mismatch may do while VDDP comes up)
  leaves every word line low and the data intact; the planted fault "WLEN not gated" raises a
  word line and fails.
Whole-macro runs: three transients in parallel pairs (2 cores), a few minutes in all.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import pytest

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_sleep as bs
from plaquad.flow import layout_flow as lf
from plaquad.defs import pgate_defs
from plaquad.flow.netlist import ROOT, xschem_netlist

sys.path.insert(0, str(Path(__file__).parent))
from test_05_block_schematics import defs_vs_drawing  # noqa: E402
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


@pytest.fixture(scope="module")
def runs():
    lib = bs.library()                   # the committed top: raises if it is not gated
    lib_on = bs.library("header_on")
    lib_nw = bs.library("no_wlen_gate")
    words = [(0, 0), bs.WRITE_WORD]
    jobs = [bs.current_job("ff85", lib, "t07_good"),
            bs.current_job("ff85", lib_on, "t07_fault_header_on"),
            bs.retention_job("tt", lib, "t07_kick", words, kick=True),
            bs.retention_job("tt", lib_nw, "t07_fault_no_wlen_gate", words, kick=True)]
    res = bm._run_jobs(jobs, 2)
    return dict(zip(("good", "header_on", "kick", "no_wlen_gate"), res))


def limit(rid: str, corner: str) -> float:
    from plaquad.benches.bench_periphery import limit as spec_limit
    return float(spec_limit(rid, corner))


def test_gated_macro_sleep_current_ff85_meets_the_row(runs):
    r = runs["good"]
    assert r["cells_wrong"] == 0
    assert r["total"] * 1e9 <= limit("macro_sleep_ff85", "ff85"), r
    assert r["vddp"] < 0.2, "periphery supply not collapsed in sleep"


def test_planted_header_left_on_fails_the_sleep_current_row(runs):
    r = runs["header_on"]
    assert r["total"] * 1e9 > limit("macro_sleep_ff85", "ff85"), r


def test_wake_with_act_kicked_raises_no_word_line_and_keeps_data(runs):
    r = runs["kick"]
    assert r["wl_glitch"] < bs.WL_GLITCH, r
    assert r["cells_lost_in_sleep"] == 0 and r["wrong_words"] == 0, r["errors"]
    assert not math.isnan(r["wake_write"]) and r["wake_write"] * 1e9 <= limit("wake_write_time", "tt")


def test_planted_ungated_wlen_raises_a_word_line_on_wake(runs):
    r = runs["no_wlen_gate"]
    assert r["wl_glitch"] > bs.WL_GLITCH, r


def test_committed_top_is_gated_and_the_check_sees_an_ungated_one():
    """The benches refuse a top without the gate: the committed netlist passes the check, the
    ungated study variant (pgate removed, periphery on VDD) and the no-WLEN-gate fault do not."""
    txt = bs._base().read_text()
    assert bs.is_gated(txt)
    assert not bs.is_gated(bs.ungated_study(txt))
    assert not bs.is_gated(bs.fault_no_wlen_gate(txt))
    assert "XMPG VDDP VSS " in bs.fault_header_on(txt)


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
