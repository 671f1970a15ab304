"""Planted faults of the header (blocks/header/mag) and of the I/O glue cells (blocks/plaquad/mag/pq_*),
whose clean drawings tests/test_04_macro_layout.py checks (drawing script = committed .mag, both DRC
decks 0, LVS unique). Each fault is a patch of tests/faults/ on a cell's drawing script, applied to a
copy of the tree; in the copy the patched script is drawn and the check that must catch it runs on
the drawing: LVS for a pin label left out, a via1 left out and a header finger 1 um short (property
error on W), both DRC decks for a metal2 island 0.07 um from a track. About 15 CPU-s; output under
build/faults/<patch>/."""
from __future__ import annotations

import pytest

import fault_tree as ft
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(0.2)

# the cell's drawing script of the copy (the patched one) drawn, then the check of the clean cell
LVS = """import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
r = lf.lvs("{cell}", mag=Path(lf.draw("{cell}")["drawn"]))
print(json.dumps({{k: r[k] for k in ("pass", "final", "property_errors", "reasons")}}))
"""
DRC = """import json
from pathlib import Path
from plaquad.flow import layout_flow as lf
r = lf.drc("{cell}", mag=Path(lf.draw("{cell}")["drawn"]))
m, k = r["magic"]["cell"], r["klayout"]["cell"]
print(json.dumps({{"pass": r["pass"], "magic": m["count"], "klayout": k["count"], "klayout_rules": sorted(k["by_rule"])}}))
"""
FAULTS = {"pq_dlat_pin_label_missing": ("pq_dlat", LVS), "pq_dlat_via_open": ("pq_dlat", LVS),
          "pq_outlat_m2_spacing": ("pq_outlat", DRC), "header_mhdr_finger_short": ("header", LVS)}


@pytest.mark.parametrize("name", list(FAULTS))
def test_planted_fault_caught(name):
    cell, code = FAULTS[name]
    r = ft.run_py(ft.fault_tree(name, BUILD_ROOT / "faults"), code.format(cell=cell))
    assert not r["pass"], f"{name}: not caught ({r})"
    if code is DRC:
        assert r["magic"] > 0 and r["klayout"] > 0, r
        assert any("m2.2" in k for k in r["klayout_rules"]), r
    elif name == "header_mhdr_finger_short":
        assert r["property_errors"], r
