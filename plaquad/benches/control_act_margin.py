"""How much extra capacitance the control's ACT net can carry and still start a cycle.

The cycle starts when the start pulse (SB low for the CLK delay chain) sets the ACT latch
(GA/GAB).  Wire on ACT slows the set; past some load the pulse ends before ACTB has fallen and
the latch falls back: no cycle.  This bench hangs `cact` on ACT inside the control subckt (the
schematic netlist, or the devices-only LVS extraction of the layout) and sweeps it in one ngspice
process: a read cycle starts (CLK rises, CE = 1, WE = 0), and the cycle counts as started when
WLEN rises above VDD/2 within 1.4 ns and stays high for 200 ps (until the read resets ACT).  Outputs carry the tb_replica bench loads;
WLEN the 16 rowdec NAND3 enable gates + wire.  The margin is the largest swept load that still
starts, compared with the extracted ACT wire capacitance (blocks/control/README.md).

    python -m plaquad.benches.control_act_margin [sch|lay] [corner ...]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from plaquad.benches import bench_periphery as bp
from plaquad.flow import netlist
from plaquad.benches import wave
from plaquad.flow import layout_flow as lf
from plaquad.flow import ngspice

OUT = lf.BUILD / "control" / "act_margin"
CACT_FF = (0, 8, 16, 32, 48, 64, 100)
T_CLK = 1e-9


def control_text(view: str, text: str | None = None) -> str:
    """The control subckt (+ its replica cell and RWL driver) as simulated: 'sch' = the xschem
    netlist of the periphery library, 'lay' = the devices-only LVS extraction of the layout."""
    if text is None:
        if view == "sch":
            text = bp.library().read_text()
        else:
            text = (lf.BUILD / "control" / "lvs" / "control_lay.spice").read_text()
    keep = {"control", "qccm12t_rep", "rowdec_drv"}
    return "\n".join(b for n, b in netlist.subckts(text) if n in keep)


def with_act_load(text: str) -> str:
    """Put `Cactx ACT VSS {cact}` into the control subckt (the only place ACT exists)."""
    out, inside = [], False
    for ln in text.splitlines():
        if re.match(r"\s*\.subckt\s+control\s", ln, re.I):
            inside = True
        if inside and re.match(r"\s*\.ends", ln, re.I):
            out.append("Cactx ACT VSS {cact}")
            inside = False
        out.append(ln)
    res = "\n".join(out) + "\n"
    assert "Cactx" in res, "no control subckt"
    return res


def deck(corner: str, subckts: str, path: Path, cacts=CACT_FF) -> Path:
    L, vdd = bp.corner_head(corner, "act_margin")
    ld = bp.loads()
    c_wlen = 16 * (1.5 + 1.0) * bp.C_GATE_PER_UM + 16 * 2 * ld["pitch"]["w"] * bp.C_PER_UM
    L += [".param cact=0", with_act_load(subckts),
          wave.pwl("Vclk", "CLK", wave.edges([(0.0, 0), (T_CLK, 1)], vdd)), f"Vce CE 0 dc {vdd}", "Vwe WE 0 dc 0",
          "xctl CLK CE WE PCHB WLEN SE WEN_DRV LHOLD RBL VDD 0 control",
          f"Crbl RBL 0 {ld['c_rbl']:.4e}", f"Cpchb PCHB 0 {ld['c_pchb']:.4e}", f"Cse SE 0 {ld['c_se']:.4e}",
          f"Cwen WEN_DRV 0 {ld['c_wen']:.4e}", f"Clh LHOLD 0 {ld['c_lhold']:.4e}", f"Cwlen WLEN 0 {c_wlen:.4e}",
          ".control"]
    half = vdd / 2
    for c in cacts:
        L += [f"alterparam cact={c}f", "reset", "tran 2p 3.2n",
              f"meas tran twlen when v(wlen)={half} rise=1",
              f"meas tran twoff when v(wlen)={half} fall=1",
              f"echo RESULT twlen_{c} $&twlen", f"echo RESULT twoff_{c} $&twoff",
              "destroy all"]
    L += ["echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def parse(stdout: str, corner: str, cacts=CACT_FF) -> dict:
    """{cact fF: started?}: WLEN rose within 1.4 ns of CLK and stayed high >= 200 ps (a latched
    ACT holds it until the read completes; a pulse that only nudged ACT gives no or a short WLEN)."""
    r = ngspice.results(stdout)
    out = {}
    for c in cacts:
        t, off = r.get(f"twlen_{c}", float("nan")), r.get(f"twoff_{c}", float("nan"))
        out[c] = bool(t == t and t - T_CLK < 1.4e-9 and (off != off or off - t >= 200e-12))
    return out


def margin(started: dict) -> float:
    """Largest load below which every swept load started the cycle (fF); -1 if 0 fF fails."""
    m = -1.0
    for c in sorted(started):
        if not started[c]:
            break
        m = c
    return m


def run(view: str = "sch", corners=("tt", "ss", "ff"), text: str | None = None, tag: str = "",
        cacts=CACT_FF, jobs: int = 2) -> dict:
    sub = control_text(view, text)
    decks = [deck(c, sub, OUT / f"{view}{tag}_{c}" / "act.sp", cacts) for c in corners]
    outs = ngspice.run_many(decks, jobs)
    return {c: parse(o, c, cacts) for c, o in zip(corners, outs)}


def main(argv=None) -> int:
    a = list(argv if argv is not None else sys.argv[1:])
    view = a.pop(0) if a and a[0] in ("sch", "lay") else "sch"
    res = run(view, tuple(a) or ("tt", "ss", "ff"))
    for c, s in res.items():
        print(f"{view} {c}: margin {margin(s):g} fF  " + " ".join(f"{k}:{'y' if v else 'n'}" for k, v in s.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())


def act_wire_ff() -> float:
    """ACT's extracted wire capacitance (fF): every capacitor of the R+C extraction with an ACT
    node at one end, after removing the coupling that Magic's extresist writes twice."""
    from plaquad.benches.control_pex_bench import decoupled
    tot = 0.0
    for ln in decoupled(lf.pex_netlist("control").read_text()).splitlines():
        m = re.match(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", ln)
        if m and "ACT" in (m.group(1).split(".")[0], m.group(2).split(".")[0]):
            v = m.group(3)
            tot += float(v[:-1]) if v[-1] in "fF" else float(v) * 1e15
    return tot

