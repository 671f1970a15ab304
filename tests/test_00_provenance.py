"""An unknown digest is stale (plaquad/flow/provenance.py, the gate in plaquad/flow/spec_check.py):
provenance.digest returns `unknown(<error>)` when no netlist can be made and layout_digest
`no-layout` when no .mag is found; such a digest stands for no circuit, so it never matches,
not even an equal unknown on the other side, and the gate says why."""
from __future__ import annotations

import pytest

from plaquad.flow import provenance
from plaquad.flow import spec_check

pytestmark = pytest.mark.cost(0.2)

ROWS = {r["id"]: r for r in spec_check.load_spec()}
UNKNOWN = "unknown(FileNotFoundError)"


def _row(rid: str, digest: str) -> list[dict]:
    r = ROWS[rid]
    out = []
    for c in r["corner_list"]:
        lim = spec_check.pick(r["lim"], c)
        out.append(dict(id=rid, corner=c, value=lim * 0.5 if r["sense"] == "max" else lim * 2, bench=r["bench"],
                        runs=r["runs_needed"] or None, digest=digest))
    return out


@pytest.mark.parametrize("d,ok", [("0123456789abcdef", True), ("0123456789abcdef+fedcba9876543210", True),
                                  ("", False), ("  ", False), (None, False), (UNKNOWN, False),
                                  ("unknown(RuntimeError)", False), ("0123456789abcdef+" + UNKNOWN, False),
                                  ("no-layout", False), ("0123456789abcdef+", False)])
def test_known(d, ok):
    assert provenance.known(d) is ok


def test_unknown_never_equals_unknown():
    assert "unknown" in provenance.stale_reason(UNKNOWN, UNKNOWN)
    assert "unknown" in provenance.stale_reason("no-layout", "no-layout")
    assert "cannot be digested" in provenance.stale_reason("0123456789abcdef", UNKNOWN)
    assert "unknown circuit" in provenance.stale_reason(UNKNOWN, "0123456789abcdef")
    assert "tree is fedcba9876543210" in provenance.stale_reason("0123456789abcdef", "fedcba9876543210")
    assert provenance.stale_reason("0123456789abcdef", "0123456789abcdef") is None


@pytest.mark.parametrize("recorded,now", [(UNKNOWN, UNKNOWN), ("no-layout", "no-layout"),
                                          ("", UNKNOWN), ("0123456789abcdef", UNKNOWN), (UNKNOWN, "0123456789abcdef")])
def test_gate_calls_an_unknown_digest_stale(recorded, now):
    """A row inside its limit, measured on an unknown circuit (or the tree's circuit now unknown):
    FAIL(stale) at every corner, the note naming the unknown side."""
    table, ok = spec_check.gate([ROWS["read_access"]], _row("read_access", recorded), [], lambda b: now)
    assert not ok
    assert {t["status"] for t in table} == {"FAIL(stale)"}, table
    assert all("unknown" in t["note"] or "cannot be digested" in t["note"] for t in table), table


def test_gate_passes_a_known_equal_digest():
    table, ok = spec_check.gate([ROWS["read_access"]], _row("read_access", "0123456789abcdef"), [],
                                lambda b: "0123456789abcdef")
    assert ok, table


def test_digest_of_a_missing_block_is_unknown_and_stale():
    """provenance.digest of a bench whose block has no schematic: `unknown(...)`, then stale in the gate."""
    d = provenance.digest("nokit_block/tb_x")
    assert d.startswith("unknown("), d
    assert provenance.stale_reason(d, provenance.digest("nokit_block/tb_x"))
    assert provenance.digest("nokit_block/tb_x@pex") == "no-layout"
    assert not provenance.known(provenance.digest("nokit_block/tb_x@pex"))
