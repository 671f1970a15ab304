"""The control's cycle start must survive load on ACT (defect 2 of 2026-12-16): with 5x the
extracted ACT wire capacitance added on ACT of the devices-only LVS extraction of the layout, a
read cycle still starts at tt, ss and ff. Planted fault: the pre-fix start pulse (minimum-L CLK
delay chain, 0.84 um set pfet), a patch of control.sch (tests/faults/control_weak_start.patch)
applied to a copy of the tree, must fail the same load on the copy's schematic netlist."""
from __future__ import annotations

import math

import pytest

import fault_tree as ft
from plaquad.benches import control_act_margin as am
from plaquad.flow import layout_flow as lf
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.4)


@pytest.fixture(scope="module")
def load_ff():
    # the devices-only extraction of the control layout is this bench's input: build it here,
    # since a clean clone has no build/ and test order must not matter
    if not (lf.BUILD / "control" / "lvs" / "control_lay.spice").exists():
        r = lf.lvs("control")
        assert r["pass"], r
    c = am.act_wire_ff()
    assert 2.0 < c < 40.0, f"ACT wire C {c} fF: extraction missing or broken"
    return float(math.ceil(5 * c))


def test_act_load_margin_on_extracted_layout(load_ff):
    res = am.run("lay", ("tt", "ss", "ff"), cacts=(0, load_ff), tag="_test")
    for corner, s in res.items():
        assert s[0] and s[load_ff], (corner, load_ff, s)


def test_planted_weak_start_pulse_fails(load_ff):
    # the load comes from the committed layout's extraction, which the patch (control.sch only)
    # cannot change; the copy simulates its own schematic netlist
    tree = ft.fault_tree("control_weak_start", BUILD_ROOT / "faults")
    res = ft.run_py(tree, "import json\nfrom plaquad.benches import control_act_margin as am\n"
                          f"r = am.run('sch', ('tt',), tag='_weak', cacts=(0, {load_ff!r}))['tt']\n"
                          "print(json.dumps([[k, v] for k, v in r.items()]))")
    started = {k: v for k, v in res}
    assert started[0], "the weak start must still start unloaded (else the fault tests nothing)"
    assert not started[load_ff], started
