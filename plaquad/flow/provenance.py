"""Which sources a figure came from: a digest of the netlists (or layouts) behind each bench.

A results row carries the digest of its device under test at the time the bench ran; the gate
recomputes it from the current tree and calls the row stale when they differ, so a figure can
never outlive the circuit it was measured on.

The device under test is named by the bench: `<block>/<tb>` is the schematic of <block> (its
xschem netlist with every subcircuit below it), `<block>/<tb>@pex` and `<block>/magic_area`
its layout (the .mag hierarchy). A bench whose circuit spans several blocks lists them in
EXTRA (the column bench builds a column from colpath, senseamp and 16 QCCM12T cells).
"""
from __future__ import annotations

import hashlib
import re
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

EXTRA = {
    "colpath": ["colpath", "senseamp", "qccm12t"],
    "qccm12t/magic_area": ["qccm12t", "sram6t"],
    "plaquad/tb_drv_array": ["array", "header"],      # the array behind its header (bench_macro_drv)
}


def dut(bench: str) -> tuple[str, list[str]]:
    """bench name -> ('sch' | 'lay', [cell or block names])."""
    base = bench.split(" ")[0]                 # 'header/tb_wake (header only)' -> 'header/tb_wake'
    layout = "@pex" in base or base.endswith("/magic_area")
    base = base.split("@")[0]
    block = base.split("/")[0]
    names = EXTRA.get(base, EXTRA.get(block, [block]))
    return ("lay" if layout else "sch"), names


def _canon(lines: list[str]) -> str:
    # order-free: a redrawn schematic that lists the same devices in another order is the same circuit
    return "\n".join(sorted(l for l in lines if l))


@lru_cache(maxsize=None)
def netlist_digest(name: str) -> str:
    from plaquad.flow.netlist import cell_netlist
    text = cell_netlist(name).read_text()
    text = re.sub(r"\n\+", " ", text)            # join continuation lines
    keep = [" ".join(l.split()) for l in text.splitlines()
            if l.strip() and not l.lstrip().startswith("*") and not l.lower().startswith((".include", ".lib"))]
    return hashlib.sha256(_canon(keep).encode()).hexdigest()[:16]


def _find_mag(cell: str) -> Path | None:
    for kind in ("cells", "blocks"):
        for p in (ROOT / kind).glob(f"*/mag/{cell}.mag"):
            return p
    return None


@lru_cache(maxsize=None)
def layout_digest(name: str) -> str:
    """The .mag of `name` and of every own subcell it uses (kit cells are not ours to track)."""
    seen, todo, h = set(), [name], hashlib.sha256()
    while todo:
        c = todo.pop()
        if c in seen:
            continue
        seen.add(c)
        p = _find_mag(c)
        if p is None:
            continue
        lines = [l for l in p.read_text().splitlines() if not l.startswith("timestamp")]
        h.update(f"== {c}\n".encode() + "\n".join(lines).encode())
        todo += re.findall(r"^use\s+(\S+)", p.read_text(), re.M)
    return h.hexdigest()[:16] if seen and _find_mag(name) else "no-layout"


def digest(bench: str) -> str:
    kind, names = dut(bench)
    f = layout_digest if kind == "lay" else netlist_digest
    from plaquad.flow import tool_run
    try:
        return "+".join(f(n) for n in names)
    except tool_run.TimedOut:
        raise                                           # a hung netlister never stamps a digest
    except (FileNotFoundError, RuntimeError) as e:     # no schematic: nothing to compare against
        return f"unknown({type(e).__name__})"


def known(d: str | None) -> bool:
    """A digest that stands for a circuit: not empty, not `unknown(...)` (no netlist could be made)
    and not `no-layout` (no .mag found); each part of a `+`-joined digest counts."""
    if not d or not d.strip():
        return False
    return not any(p.startswith("unknown") or p == "no-layout" or not p for p in d.strip().split("+"))


def stale_reason(recorded: str | None, now: str | None) -> str | None:
    """None when a figure measured on `recorded` still stands for the tree's `now`, else why not.
    A digest that is not known() on either side is stale: an unknown never equals an unknown."""
    if not known(recorded):
        return f"measured on an unknown circuit (digest '{recorded or ''}'), tree is {now or 'unknown'}"
    if not known(now):
        return f"measured on {recorded}, the tree's circuit cannot be digested now ('{now or ''}')"
    if recorded != now:
        return f"measured on {recorded}, tree is {now}"
    return None
