"""Planted faults on netlists: each builds a faulty copy in build/faults/<name>/ from the real
netlist (sources are never edited). Layout faults live in faults_layout.py, column/periphery
faults beside their benches; all are asserted caught in tests.
"""
from __future__ import annotations

import re
from pathlib import Path
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]


def rewire_gate(src: Path, dst: Path, device: str, old: str, new: str) -> Path:
    """Move the gate of `device` (instance name without the X prefix) from net old to new."""
    lines, hit = [], 0
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == f"X{device.upper()}" and len(tok) > 3 and tok[2] == old:
            tok[2] = new
            line, hit = " ".join(tok), hit + 1
        lines.append(line)
    if hit != 1:
        raise ValueError(f"fault: device {device} with gate {old} not found exactly once in {src}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(lines) + "\n")
    return dst


def scale_width(src: Path, dst: Path, device: str, factor: float) -> Path:
    """Multiply W of one device instance (e.g. a sense-amp input device doubled)."""
    out, hit = [], 0
    for line in src.read_text().splitlines():
        tok = line.split()
        if tok and tok[0].upper() == f"X{device.upper()}":
            line = re.sub(r"\bW=([0-9.eE+-]+)", lambda m: f"W={float(m.group(1)) * factor:g}", line)
            hit += 1
        out.append(line)
    if hit != 1:
        raise ValueError(f"fault: device {device} not found exactly once in {src}")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def qccm12t_n2_gate_to_i3(src: Path) -> Path:
    """Brief's planted fault: N2's gate rewired from I1 to I3."""
    return rewire_gate(src, BUILD_ROOT / "faults/n2_gate_i3/qccm12t.spice", "N2", "I1", "I3")
