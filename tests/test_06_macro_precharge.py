"""Release 2b, precharge recovery of the whole schematic macro (plaquad/tb_precharge) at tt/ss/ff
after a full-swing write and after a read, with its two planted faults (patches in tests/faults/
applied to a copy of the tree, tests/fault_tree.py, where the same bench runs at ss). (Split from
test_06_macro.py so that it runs on another worker.)"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_precharge as bpc
from plaquad.flow import netlist
from plaquad.flow.paths import BUILD_ROOT

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(3.2)

# ---- precharge recovery (plaquad/tb_precharge) ---------------------------------------------------
@pytest.fixture(scope="module")
def precharge():
    return bpc.run(jobs=2, report=False)


def test_precharge_time_passes_at_three_corners(precharge):
    for r in precharge["results"]:
        vdd = float(ngspice_corners()[r["corner"]]["vdd"])
        assert r["ok"], (r["corner"], r["errors"])
        assert r["accesses"][0]["bl_low_at_end"] < 0.1 * vdd      # the write really pulled a bitline down
        v, s = precharge["status"][("precharge_time", r["corner"])]
        assert s.startswith("PASS"), (r["corner"], v, s)


# ---- planted faults: patches applied to a copy of the tree ----------------------------------------
# In the copy: tb_precharge at ss (the corner each fault ran at before the faults left the product)
# and the gate's verdict on its row; the colpath subckt it simulated is read here to show the patch
# made the same fault. The copy solves its own starting operating point.
PRECHARGE_SS = """
import json
from plaquad.benches import bench_macro as bm, bench_precharge as bpc
o = bpc.run(corners=("ss",), jobs=1, report=False)
r = o["results"][0]
v, s = o["status"][("precharge_time", "ss")]
print(json.dumps(dict(value=v, status=s, write_rec=r["write_rec"], read_rec=r["read_rec"], errors=r["errors"][:4],
                      lib=str(bm.GOOD_LIB))))
"""
PCH_PFETS = ("XMPC0", "XMPCN0", "XMPC1", "XMPCN1")     # the four bitline precharge pfets of a colpath


def _precharge_pfets(lib: str) -> dict:
    """{instance: (gate net, W)} of the colpath's four precharge pfets."""
    body = dict(netlist.subckts(lib))["colpath"]
    out = {}
    for line in body.splitlines():
        f = line.split()
        if f and f[0] in PCH_PFETS:
            out[f[0]] = (f[2], re.search(r"\bW=(\S+)", line).group(1))
    return out


def _in_copy(name: str) -> tuple[dict, dict]:
    tree = ft.fault_tree(name, BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, PRECHARGE_SS)
    return r, _precharge_pfets(Path(r["lib"]).read_text())


def test_precharge_fault_open_caught():
    """tests/faults/pch_open.patch: the four precharge pfets of every colpath never switch on
    (gate at VDD, as an open PCHB branch would leave them; the equalise pfets still work): the
    bitlines are not restored -> the precharge_time row FAILS at ss."""
    r, pf = _in_copy("pch_open")
    assert pf == {k: ("VDD", "1.26") for k in PCH_PFETS}, pf
    assert not r["status"].startswith("PASS"), (r["value"], r["status"], r["errors"])


def test_precharge_min_pfet_seen(precharge):
    """tests/faults/pch_pfet_min.patch: the four precharge pfets of every colpath at the minimum
    W = 0.42 um (drawn 1.26 um). The bench must see the weaker restore at ss (slower after the
    full-swing write than the drawn pfets); whether the row fails is the cycle budget's call
    (reports/macro_precharge.md, blocks/colpath/README.md)."""
    r, pf = _in_copy("pch_pfet_min")
    assert pf == {k: ("PCHB", "0.42") for k in PCH_PFETS}, pf
    good = [x for x in precharge["results"] if x["corner"] == "ss"][0]
    assert not math.isnan(r["write_rec"]) and r["write_rec"] > 1.5 * good["write_rec"], (r["write_rec"], good["write_rec"])


def ngspice_corners():
    from plaquad.flow import ngspice
    return ngspice.CORNERS


