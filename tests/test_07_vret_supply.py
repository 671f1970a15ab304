"""The retention rail's supply (the macro datasheet's 'Retention rail VRET' requirement, open item
vret_sink closed): a VRET supply that cannot sink needs decoupling of at least the
sleep entry's charge / VRET_RISE_MAX.

- the committed run (reports/vret_supply.md, full 1.2 us entry at ff and ss -40 C) passes and its
  decoupling is the one the datasheet prints;
- short form (CI): the first 0.3 us of the entry at ff -40 C 1.98 V (where the charge flows fastest)
  with that decoupling keeps VRET within the limit, and the planted fault, a quarter of it (the
  regulator's decoupling left out but for a small cap), lifts VRET past the limit.
Two header + 16 x 16 array transients side by side on the shared models, a few minutes.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from plaquad.benches import bench_header as bh
from plaquad.benches import datasheet
from plaquad.flow import tool_run
from plaquad.flow.netlist import ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(3.2)

T_SHORT = 0.3e-6


def committed() -> list[list[str]]:
    txt = (ROOT / "reports" / "vret_supply.md").read_text()
    return datasheet.md_table(txt, "| corner | charge into VRET")


def c_committed() -> float:
    return float(committed()[0][2]) * 1e-12


def test_committed_run_passes_and_is_in_the_datasheet():
    rows = committed()
    assert {r[0] for r in rows} == {"ff -40 C 1.98 V", "ss -40 C 1.98 V"}
    for r in rows:
        assert float(r[3]) <= bh.VRET_RISE_MAX * 1e3 and r[6] == "yes" and r[7] == "PASS", r
    # the decoupling is the largest charge over the limit, and the datasheet asks for it
    q = max(-float(r[1]) for r in rows)
    assert float(rows[0][2]) == pytest.approx(q / bh.VRET_RISE_MAX, abs=0.1)      # pC / V = pF
    sheet = (ROOT / "blocks" / "plaquad" / "README.md").read_text()
    m = re.search(r"= \*\*(\d+) pF\*\* so that an entry lifts VRET", sheet)
    assert m and abs(int(m.group(1)) - float(rows[0][2])) <= 0.5, m


@pytest.fixture(scope="module")
def short():
    c = c_committed()
    cases = {"good": c, "fault_quarter_cap": c / 4}
    lib = bh.bp.library(blocks=("qccm12t", "header"))     # once: two threads writing it would race

    def one(item):
        tag, cap = item
        return tag, bh.sleep_entry(("ffm40",), lib=lib, tag=f"ci_{tag}", tstop=T_SHORT, c_dec=cap)["ffm40"]
    with ThreadPoolExecutor(tool_run.jobs(2)) as ex:
        return dict(ex.map(one, cases.items()))


def test_short_entry_within_limit(short):
    r = short["good"]
    assert r["held"], r
    assert 0.5 * bh.VRET_RISE_MAX < r["vret_rise"] <= bh.VRET_RISE_MAX, r["vret_rise"]


def test_planted_small_decoupling_fails(short):
    r = short["fault_quarter_cap"]
    assert r["vret_rise"] > bh.VRET_RISE_MAX, r["vret_rise"]
