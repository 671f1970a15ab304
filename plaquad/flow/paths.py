"""Where the project writes: build/ (`make` and every flow step), or the run folder the test
suite gives each of its workers (tests/conftest.py sets PLAQUAD_BUILD before any module of
plaquad is imported), so that two workers never share a deck, a netlist or a results file."""
from __future__ import annotations

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def build_root() -> Path:
    d = os.environ.get("PLAQUAD_BUILD")
    return Path(d).resolve() if d else ROOT / "build"


BUILD_ROOT = build_root()


def rel(p: Path) -> str:
    """A run file as a report names it: relative to the folder holding BUILD_ROOT ("build/...",
    the same text whichever checkout ran it), absolute when it lies elsewhere."""
    p = Path(p)
    return str(p.relative_to(BUILD_ROOT.parent)) if p.is_relative_to(BUILD_ROOT.parent) else str(p)


def resolve(name: str) -> Path:
    """The run file rel() named."""
    p = Path(name)
    return p if p.is_absolute() else BUILD_ROOT.parent / p
