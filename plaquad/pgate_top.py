"""The gated macro candidate: the committed top netlist (blocks/plaquad/xschem/plaquad.sch) with
every periphery block moved from VDD to the virtual supply VDDP of blocks/pgate, the row
decoder's WLEN taken through pgate (WLENG) and the DOUT pins clamped by pgate.

This is the development copy the issue asks for (verify on a copy, change the committed top in
one final step): it is written into build/ only, from the xschem netlists of plaquad.sch and
pgate.sch, so the benches can compare the ungated top (as committed) with the gated one.
ALWAYS_ON lists what stays on VDD and why.
"""
from __future__ import annotations

import re
from pathlib import Path

from . import netlist

ROOT = Path(__file__).resolve().parents[1]
# on the always-on VDD: the array header (it must hold VDDA on VRET in sleep) and pgate itself
ALWAYS_ON = ("xhdr", "xpg")
NBIT = 8


def gate_top(text: str, wlen_gate: bool = True, header_on: bool = False) -> str:
    """text: an xschem netlist holding `.subckt plaquad` and its blocks (pgate appended here).
    wlen_gate=False: planted fault, the decoder takes WLEN straight from the control (no wake
    interlock). header_on=True: planted fault, the periphery header's gate tied to VSS (never off)."""
    m = re.search(r"^\.subckt plaquad .*?^\.ends", text, re.M | re.S)
    top = m.group(0)
    lines, seen = [], set()
    for ln in top.replace("\n+", " ").splitlines():
        f = ln.split()
        if f and f[0][0] in "xX" and f[0] not in ALWAYS_ON:
            f = ["VDDP" if x == "VDD" else x for x in f]
            if f[0] == "xdec" and wlen_gate:
                f = ["WLENG" if x == "WLEN" else x for x in f]
            seen.add(f[0])
            ln = " ".join(f)
        lines.append(ln)
    if "xdec" not in seen or "xctl" not in seen:
        raise RuntimeError("plaquad top without xdec/xctl: netlist changed?")
    pg = "xpg SLEEP WLEN WLENG " + " ".join(f"DOUT{b}" for b in range(NBIT)) + " VDDP VDD VSS pgate"
    lines.insert(len(lines) - 1, pg)
    pgate_txt = netlist.xschem_netlist(ROOT / "blocks/pgate/xschem/pgate.sch", ROOT / "build/pgate/net").read_text()
    sub = re.search(r"^\.subckt pgate .*?^\.ends", pgate_txt, re.M | re.S).group(0)
    if header_on:
        sub, n = re.subn(r"^(XMPG VDDP) HG ", r"\1 VSS ", sub, flags=re.M)
        if n != 1:
            raise RuntimeError("header_on: XMPG not found in pgate")
    return text.replace(top, "\n".join(lines)) + "\n" + sub + "\n"
