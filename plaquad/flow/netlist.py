"""Netlist xschem schematics headless into build/ (never into the source tree)."""
from __future__ import annotations

import os
import re
from pathlib import Path

from plaquad.flow import tool_run
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]


def pdk_root() -> Path:
    p = os.environ.get("PDK_ROOT")
    if not p or not (Path(p) / "sky130A").is_dir():
        raise RuntimeError("PDK_ROOT is not set or has no sky130A (see README set-up)")
    return Path(p)


def sch_path(name: str) -> Path:
    for kind in ("cells", "blocks"):
        p = ROOT / kind / name / "xschem" / f"{name}.sch"
        if p.exists():
            return p
    raise FileNotFoundError(f"no schematic for {name} under cells/ or blocks/")


def xschem_home() -> Path:
    """xschem's HOME: a folder of the run (under BUILD_ROOT) holding the .xschem folder xschem
    wants (without it some runs started together exit 1 with no netlist); the user's HOME,
    empty in CI, is never written."""
    h = BUILD_ROOT / "xschem_home"
    (h / ".xschem").mkdir(parents=True, exist_ok=True)
    return h


def xschem_netlist(sch: Path, out_dir: Path, subckt: bool = True, lvs: bool = False) -> Path:
    """Netlist `sch` into out_dir/<stem>.spice (a .subckt when subckt=True)."""
    out_dir.mkdir(parents=True, exist_ok=True)
    rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    # undo_type memory: xschem runs started in the same second otherwise share undo files and
    # some exit 1 without a netlist (TOOLCHAIN.md, seen with ten or more)
    tcl = f"set top_is_subckt {1 if subckt else 0}; set undo_type memory"
    if lvs:
        tcl += "; set lvs_netlist 1"
    cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", tcl,
           "-o", str(out_dir), "-N", f"{sch.stem}.spice", str(sch)]
    env = dict(os.environ, PDK=os.environ.get("PDK", "sky130A"), HOME=str(xschem_home()))
    out = out_dir / f"{sch.stem}.spice"
    out.unlink(missing_ok=True)          # a failed run must not leave an earlier netlist to be read
    r = tool_run.run(cmd, cwd=sch.parent, guard=tool_run.GUARD_SHORT, env=env)
    if r.returncode != 0 or not out.exists():
        raise RuntimeError(f"xschem netlisting of {sch} failed:\n{r.stdout}\n{r.stderr}")
    return out


def cell_netlist(name: str, lvs: bool = False) -> Path:
    return xschem_netlist(sch_path(name), BUILD_ROOT / name / ("lvs" if lvs else "net"), lvs=lvs)


def subckts(text: str) -> list[tuple[str, str]]:
    """[(name lower-case, text)] of every .subckt ... .ends block of a netlist."""
    out, cur, name = [], [], None
    for line in text.splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m:
            name, cur = m.group(1).lower(), [line]
        elif name is not None:
            cur.append(line)
            if re.match(r"\s*\.ends", line, re.I):
                out.append((name, "\n".join(cur)))
                name = None
    return out
