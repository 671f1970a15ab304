"""Release 3 views: the Liberty characterisation harness (plaquad/views/views_char.py) itself.

- On the extracted macro (make pex BLOCK=plaquad): every deck the harness writes for a corner
  (NLDM, each setup/hold and clock search, the recovery runs from the settled sleep state, the
  SLEEP hold trials) is rewritten to the extracted node names with nothing lost: every saved
  schematic node has an extracted probe, every initial condition lands on a node of the netlist.
  Input case: a schematic node that does not exist in the macro must stop the rewrite.
- The checker (views_char.check): a run whose DOUT or stored word is right passes, a wrong one
  fails (input cases: one DOUT bit wrong, one cell unresolved).
- The search (multi-point bisection): on a synthetic pass/fail threshold it returns the
  conservative end of a bracket that holds the threshold, reports an error when the safe end
  fails and a bound when the whole range passes.
No ngspice (the seed operating point is replaced by the idle state); about 1 min (PEX if absent).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np
import pytest

from plaquad.benches import bench_macro as bm
from plaquad.flow import layout_flow as lf
from plaquad.views import views_char as vc

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(1.1), pytest.mark.usefixtures("extracted_macro")]

CORNER = "tt_025C_1v80"


class _Stop(Exception):
    pass


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The extracted macro (PEX if not current) and its name map; decks go to a temporary OUT."""
    lf.pex_netlist("plaquad")
    lib, nm = vc.extracted_library()
    return lib, nm


@pytest.fixture()
def dry(extracted, tmp_path, monkeypatch):
    """Harness pointed at the extracted macro, decks written but not simulated."""
    lib, nm = extracted
    decks = []

    def no_sim(d):
        decks.append(d)
        raise _Stop()
    monkeypatch.setattr(vc, "NM", nm)
    monkeypatch.setattr(vc, "OUT", tmp_path)
    monkeypatch.setattr(vc, "_sim", no_sim)
    monkeypatch.setattr(bm, "GOOD_LIB", lib)
    monkeypatch.setattr(bm, "seed_op", lambda *a, **k: {})      # the idle ICs of init_state only
    return lib, nm, decks


def _nodes(lib: Path) -> set[str]:
    """Every node name of the extracted netlist (lower case), as seen from the deck (xdut.<node>)."""
    nodes = set()
    for ln in lib.read_text().lower().splitlines():
        if ln.startswith(("x", "r", "c")):
            f = ln.split()
            nodes.update(f[1:5] if ln.startswith("x") else f[1:3])
    return {"xdut." + n for n in nodes}


def test_every_extracted_deck_maps_every_node(dry):
    lib, nm, decks = dry
    try:
        vc.nldm_run(CORNER, lib)
    except _Stop:
        pass
    for name, kind, g in vc.SEARCHES:
        with pytest.raises(_Stop):
            vc.search(CORNER, lib, name, kind, g, rounds=1)
    kinds = {re.sub(r"_r0.*", "", d.parent.name) for d in decks}
    assert kinds == {"nldm"} | {n for n, _, _ in vc.SEARCHES}, kinds
    nodes = _nodes(lib)
    for d in decks:
        vm = json.loads((d.parent / "vmap.json").read_text())
        assert vm["ic_dropped"] == [], (d.parent.name, vm["ic_dropped"][:5])
        txt = d.read_text()
        saved = [v for ln in txt.splitlines() if ln.startswith("save ") for v in ln.split()[1:]]
        internal = [v[2:-1].lower() for v in saved if v.lower().startswith("v(xdut.")]
        assert internal and all(n in nodes for n in internal), [n for n in internal if n not in nodes][:5]
        # every schematic cell node the check reads is mapped (the stored words)
        assert any("x_r" in k for k in vm["vmap"]), d.parent.name
        ics = re.findall(r"v\((xdut\.[^)]+)\)=", txt, re.I)
        assert ics and all(n.lower() in nodes for n in ics), [n for n in ics if n.lower() not in nodes][:5]
        assert f".include {lib.with_name(lib.stem + '__shared.spice')}" in txt


def test_rewrite_refuses_an_unknown_node(dry):
    """Input case: a saved schematic node that is not in the macro (a cell of row 16)."""
    lib, nm, decks = dry
    with pytest.raises(KeyError):
        vc.deck(CORNER, lib, vc.OUT / "unknown_node" / "char.sp", [vc.cyc("r", 0, 0, exp_dout=0)], vc.mem_with({}), 0,
                saves=["v(xdut.xarr.x_r16_c0.i1)"])


class _FakeWave:
    """A waveform set the checker reads: DOUT pins and the I1/I2 nodes of word (0, A4 0)."""

    def __init__(self, dout: int, word: int, vdd: float, bad_cell: int | None = None):
        self.t = np.linspace(0, 20e-9, 2001)
        self.v = {f"v(dout{b})": vdd * ((dout >> b) & 1) for b in range(vc.NB)}
        for b in range(vc.NB):
            r, c = bm.cell_of(0, 0, b)
            hi = (word >> b) & 1
            self.v[f"v({bm.cell_node(r, c, 'i1')})"] = vdd * hi if b != bad_cell else vdd / 2
            self.v[f"v({bm.cell_node(r, c, 'i2')})"] = vdd * (1 - hi) if b != bad_cell else vdd / 2

    def __call__(self, name):
        return np.full_like(self.t, self.v[name])


@pytest.mark.parametrize("case", [None, "dout_bit", "cell_unresolved"])
def test_check_catches_a_wrong_read_or_word(case, monkeypatch):
    vdd = vc.LIB_CORNERS[CORNER][2]
    d = 0x5A
    w = _FakeWave(d ^ (0x08 if case == "dout_bit" else 0), d, vdd, 3 if case == "cell_unresolved" else None)
    monkeypatch.setattr(vc, "_wave", lambda raw: w)
    cycles = [vc.cyc("r", 0, 0, period=6e-9, exp_dout=d, exp_word=d)]
    res = vc.check(Path("unused.raw"), CORNER, cycles, [4e-9])
    assert res[0]["ok"] is (case is None), res


@pytest.mark.parametrize("threshold, expect", [(0.37e-9, "bracket"), (5e-9, "error"), (-5e-9, "bound")])
def test_search_brackets_a_threshold(threshold, expect, monkeypatch, tmp_path):
    """Synthetic macro: a trial passes iff its offset >= threshold (setup-like)."""
    monkeypatch.setattr(vc, "OUT", tmp_path)
    (tmp_path / CORNER).mkdir()

    def fake_round(corner, lib, name, kind, group, rnd, pts):
        ok = [p >= threshold for p in pts]
        return ok, {}, 1.0
    monkeypatch.setattr(vc, "_round", fake_round)
    safe, risky = vc.ranges(CORNER, "setup")
    for k, rounds in ((1, 5), (3, 2)):
        r = vc.search(CORNER, Path("unused"), "din_setup", "setup", "DIN", k_points=k, rounds=rounds)
        step = (safe - risky) / (k + 1) ** rounds
        tested = [p for h in r["history"] for p in h["points"]]
        if expect == "error":
            assert r["value"] is None and "no trial passed" in r["error"]
        elif expect == "bound":
            assert r["bounded"] and r["value"] == pytest.approx(risky + step)
        else:
            assert not r["bounded"] and r["fail_at"] < threshold <= r["value"]
            assert r["value"] - r["fail_at"] == pytest.approx(step)
            assert r["value"] in tested         # the figure is a tested, passing point
