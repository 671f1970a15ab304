"""The CACE datasheet of blocks/header (blocks/header/cace/header.yaml, written by
plaquad/flow/periphery_cace.py): sleep entry, sleep level and wake at -40 / 27 / 125 C over tt/ss/ff
and VDD 1.62 / 1.8 / 1.98 V, each temperature with the array's leakage at that temperature as the
VDDA load (HEADER_LEAK).

* CACE -s schematic passes (exit 0): entry within 1 us (bench_header.ENTRY_MAX_PVT), VDDA in sleep
  within 0.95-1.05 V after the entry, wake within the wake_time limit;
* planted: the same datasheet with the -40 C entry limit at 100 ns (the cold entry takes ~270 ns on
  this load) must make CACE report a spec failure (exit 2), not pass and not error.
The two CACE runs go in parallel (2 ngspice processes, small decks), about 3 min.
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from plaquad.flow import plaquad_cace as pc
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[1]
YAML = ROOT / "blocks/header/cace/header.yaml"
BUILD = BUILD_ROOT / "header/cace"


def scratch(tag: str, old: str, new: str) -> Path:
    """A copy of the header datasheet with one text change, under build/ (root pointing back at
    blocks/header, its own netlist and run folders)."""
    d = BUILD / "sheets" / tag / "cace"
    d.mkdir(parents=True, exist_ok=True)
    txt = YAML.read_text()
    txt = txt.replace("  root: ..\n", f"  root: {os.path.relpath(ROOT / 'blocks/header', d)}\n", 1)
    for k in ("netlist", "runs"):
        txt = re.sub(rf"^  {k}: \S+$", f"  {k}: " + os.path.relpath(BUILD / "sheets" / tag / k, ROOT / "blocks/header"),
                     txt, count=1, flags=re.M)
    assert old in txt, old
    p = d / "header.yaml"
    p.write_text(txt.replace(old, new, 1))       # the first occurrence
    return p


@pytest.fixture(scope="module")
def runs():
    txt = YAML.read_text()
    # the first parameter is the -40 C one; its entry limit is the first 'value: 1000'
    assert txt.index("sleep_wake_m40:") < txt.index("          value: 1000\n") < txt.index("sleep_wake_27:")
    bad = scratch("tight_entry", "          value: 1000\n", "          value: 100\n")
    with ThreadPoolExecutor(max_workers=2) as ex:
        good, tight = ex.map(lambda y: pc.run_cace(y, "schematic", jobs=1, timeout=1500), (YAML, bad))
    return good, tight


def test_header_cace_passes(runs):
    good, _ = runs
    assert good["rc"] == 0, good["log"].read_text()[-3000:]
    s = good["summary"]
    assert "Fail" not in s and s.count("Pass") == 9, s


def test_header_cace_fails_on_an_entry_limit_it_cannot_meet(runs):
    _, tight = runs
    assert tight["rc"] == 2, tight["log"].read_text()[-3000:]
    assert re.search(r"\| entry .*Fail", tight["summary"]), tight["summary"]
