"""sense_offset_3sigma signed off on the EXTRACTED sense amp (senseamp/tb_offset@pex, bench
plaquad/benches/bench_offset_pex.py). Short form: 10 fixed seeds at tt on the extracted senseamp
and on the planted layout fault sa_input_2w (input device M1 drawn twice as wide, extracted):
two ngspice processes of ~30-60 s. The full form (40 seeds x tt/ss/ff) is the campaign's.
Limits come from spec/spec.csv; nothing here re-types a limit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from plaquad.benches import bench_column as bc
from plaquad.benches import bench_offset_pex as bop
from plaquad.flow import campaign, layout_flow as lf, spec_check
from plaquad.flow.netlist import cell_netlist

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.0)

ROOT = Path(__file__).resolve().parents[1]
ROW = {r["id"]: r for r in spec_check.load_spec(ROOT / "spec/spec.csv")}["sense_offset_3sigma"]


def _status(corner, value):
    table, _ = spec_check.check([ROW], {("sense_offset_3sigma", corner): (value, "test")}, set())
    return [t for t in table if t["corner"] == corner][0]["status"]


@pytest.fixture(scope="module")
def short():
    return bop.run(short=True, jobs=2, fault=True, report=False)


def test_signoff_bench_is_the_extracted_senseamp():
    assert ROW["bench"] == bop.BENCH == "senseamp/tb_offset@pex"
    assert "senseamp/tb_offset" in ROW["support_list"]
    assert ("senseamp", "plaquad.benches.bench_offset_pex") in campaign.BENCHES


def test_same_deck_as_the_schematic_bench(tmp_path):
    """The extracted bench differs from the schematic one in the netlist it includes, nothing else."""
    a = bc.offset_deck(tmp_path / "sch" / "tb.sp", bc.corner("tt"), 40, cell_netlist("senseamp")).read_text()
    b = bc.offset_deck(tmp_path / "pex" / "tb.sp", bc.corner("tt"), 40, lf.pex_netlist("senseamp")).read_text()
    strip = lambda t: [l for l in t.splitlines() if not l.startswith(".include")]
    assert strip(a) == strip(b)
    assert re.search(r"^\.include .*senseamp_pex\.spice$", b, re.M)


def test_planted_fault_is_one_input_device_doubled(short):
    w, g = short["fault"]["widths"], short["fault"]["good_widths"]
    assert sum(w["INP"]) == pytest.approx(2 * sum(g["INP"]))
    assert sum(w["INN"]) == pytest.approx(sum(g["INP"]))


def test_extracted_offset_passes(short):
    (rid, corner, v, bench, n), = bop.rows(short)
    assert (rid, corner, bench, n) == ("sense_offset_3sigma", "tt", bop.BENCH, bop.SEEDS_SHORT)
    assert not math.isnan(v)
    assert _status("tt", v) == "PASS", v


def test_layout_fault_fails_offset_row(short):
    bad = bop.fault_row(short)
    assert not math.isnan(bad)
    assert _status("tt", bad).startswith("FAIL"), bad
    good = bop.rows(short)[0][2]
    assert bad > 2 * good
