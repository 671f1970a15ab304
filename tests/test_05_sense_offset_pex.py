"""sense_offset_3sigma signed off on the EXTRACTED sense amp (senseamp/tb_offset@pex, bench
plaquad/benches/bench_offset_pex.py). Short form: 10 fixed seeds at tt on the extracted senseamp;
the same deck in a copy of the tree with tests/faults/sa_input_2w.patch (input device M1 drawn
twice as wide in senseamp.mag), extracted there, must fail the row. Two ngspice processes of
~30-60 s. The full form (40 seeds x tt/ss/ff) is the campaign's.
Limits come from spec/spec.csv; nothing here re-types a limit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_column as bc
from plaquad.benches import bench_offset_pex as bop
from plaquad.flow import campaign, layout_flow as lf, spec_check
from plaquad.flow.netlist import cell_netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.0)

ROOT = Path(__file__).resolve().parents[1]
ROW = {r["id"]: r for r in spec_check.load_spec(ROOT / "spec/spec.csv")}["sense_offset_3sigma"]


def _status(corner, value):
    table, _ = spec_check.check([ROW], {("sense_offset_3sigma", corner): (value, "test")}, set())
    return [t for t in table if t["corner"] == corner][0]["status"]


@pytest.fixture(scope="module")
def short():
    return bop.run(short=True, jobs=2, report=False)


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


def test_extracted_offset_passes(short):
    (rid, corner, v, bench, n), = bop.rows(short)
    assert (rid, corner, bench, n) == ("sense_offset_3sigma", "tt", bop.BENCH, bop.SEEDS_SHORT)
    assert not math.isnan(v)
    assert _status("tt", v) == "PASS", v


def input_widths(spice: str) -> dict:
    """{'INP': [W of each finger gated by INP], 'INN': [...]} of an extracted senseamp netlist."""
    out: dict = {"INP": [], "INN": []}
    for m in re.finditer(r"^X\S*\s+\S+\s+(INP|INN)(?:\.\S*)?\s+\S+\s+\S+\s+\S+.*?\bw=([0-9.]+)", spice, re.M):
        out[m.group(1)].append(float(m.group(2)))
    return out


# run in the patched copy: the copy's senseamp.mag extracted in the copy's run folder (as
# `make pex`), then the short form's deck at tt on it
OFFSET_IN_COPY = """
import json
from plaquad.benches import bench_column as bc
from plaquad.benches import bench_offset_pex as bop
from plaquad.flow import layout_flow as lf
from plaquad.flow.paths import BUILD_ROOT
net = lf.pex_netlist("senseamp")
deck = bc.offset_deck(BUILD_ROOT / "pex_tt" / "tb.sp", bc.corner("tt"), bop.SEEDS_SHORT, net)
offs, _ = bop._run(deck)
print(json.dumps(dict(bc.offset_stats(offs), netlist=net.read_text())))
"""


def test_sa_input_2w_fails_offset_row(short):
    """tests/faults/sa_input_2w.patch in a copy of the tree: its extraction has M1 at twice the
    good layout's width (M2 unchanged), and the row fails on it where the good layout passes."""
    good = bop.rows(short)[0][2]
    assert _status("tt", good) == "PASS"
    tree = ft.fault_tree("sa_input_2w", BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, OFFSET_IN_COPY)
    w, g = input_widths(r["netlist"]), input_widths(lf.pex_netlist("senseamp").read_text())
    assert g["INP"] and sum(w["INP"]) == pytest.approx(2 * sum(g["INP"]))
    assert sum(w["INN"]) == pytest.approx(sum(g["INN"]))          # M2 as in the good layout
    assert sum(g["INN"]) == pytest.approx(sum(g["INP"]))          # which is balanced
    assert r["n"] == bop.SEEDS_SHORT
    assert not math.isnan(r["row_mV"])
    assert _status("tt", r["row_mV"]).startswith("FAIL"), r["row_mV"]
    assert r["row_mV"] > 2 * good
