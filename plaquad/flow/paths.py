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
