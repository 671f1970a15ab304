"""Planted layout fault of the sense amp, built only under build/faults/ (never by editing sources).

  sa_input_2w   senseamp.mag copy with the input device M1 (INP; fingers A of the A A B B B B A A
                pair) drawn twice as wide: everything above the input pair is stretched up 2.0 um
                (Magic `stretch`: the A and B gate poly, the drain straps, the INP/INN metal2 and
                the p-tap strips grow across the cut, nothing is redrawn), then the diffusion under
                the four A fingers is extended by 2.0 um (x from the outer tail column to the centre
                of the shared tail column, so M2's B fingers keep 2.0 um). Extracted: four INP
                fingers of W 4.0 (M1 = 16 um against M2's 8 um), the brief's "one sense-amp input
                device doubled in width", drawn as a layout fault. The offset row must FAIL on it
                (tests/test_05_sense_offset_pex.py); LVS also flags it (property error on M1's W).

    python -m plaquad.planted.senseamp_layout_faults      builds it, prints the INP device widths
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from plaquad.flow import layout_flow as lf
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
FAULTS_DIR = BUILD_ROOT / "faults"

# blocks/senseamp/mag/senseamp.tcl: input pair diffusion y 3.42..5.42 (W 2.0), columns at
# x = 1.40 + 0.8 k (k = 0..8, T D T D T D T D T), A gates 0, 1, 6, 7 (poly to y 5.55); the cut at
# y 5.45 lies between the diffusion top and the A gates' poly end, below every other device.
Y_CUT, DW = 5.45, 2.0
INPUT_2W_TCL = f"""box 0um {Y_CUT}um 9.2um 15.6um
select area
stretch up {DW}um
select clear
box 1.275um 5.42um 3.00um {5.42 + DW:.2f}um
paint ndiff
box 6.20um 5.42um 7.925um {5.42 + DW:.2f}um
paint ndiff
"""


def input_widths(spice: str) -> dict:
    """{'INP': [W of each finger gated by INP], 'INN': [...]} from an extracted senseamp netlist."""
    out: dict = {"INP": [], "INN": []}
    for m in re.finditer(r"^X\S*\s+\S+\s+(INP|INN)(?:\.\S*)?\s+\S+\s+\S+\s+\S+.*?\bw=([0-9.]+)", spice, re.M):
        out[m.group(1)].append(float(m.group(2)))
    return out


def input_2w() -> dict:
    """Build the fault copy, extract it (Magic R+C, as `make pex`), check that it is the fault it
    claims to be (INP's total width twice INN's and twice the good layout's INP). Returns
    {'mag', 'netlist', 'widths', 'good_widths', 'pex'}."""
    d = FAULTS_DIR / "sa_input_2w"
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("*.mag"):
        f.unlink()
    lf.run_magic(lf._load(lf.mag_path("senseamp")) + INPUT_2W_TCL + f"\nsave {d / 'senseamp'}\n", d, "make_fault")
    mag = d / "senseamp.mag"
    if not mag.exists():
        raise RuntimeError("fault sa_input_2w: Magic wrote no layout copy")
    p = lf.pex("senseamp", mag=mag, out=d / "pex")
    net = Path(p["netlist"])
    w = input_widths(net.read_text())
    good = input_widths(lf.pex_netlist("senseamp").read_text())
    if not (p["pass"] and abs(sum(w["INP"]) - 2 * sum(good["INP"])) < 1e-6
            and abs(sum(w["INN"]) - sum(good["INN"])) < 1e-6):
        raise RuntimeError(f"fault sa_input_2w is not the planted fault: INP {w['INP']} INN {w['INN']} "
                           f"(good INP {good['INP']}), pex pass {p['pass']}")
    return dict(mag=mag, netlist=net, widths=w, good_widths=good, pex=p)


if __name__ == "__main__":
    r = input_2w()
    print(f"{r['mag']}\n  INP fingers {r['widths']['INP']} (good {r['good_widths']['INP']}), "
          f"INN fingers {r['widths']['INN']}")
    sys.exit(0)
