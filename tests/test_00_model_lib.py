"""ngspice.model_lib: at a plain kit corner the deck includes only the files the two devices read
(0.1 s to load instead of 6.5 s); it must give the same device behaviour as the kit's whole
section. Compared at tt, ss, ff, sf and fs on the same deck: DC drain currents of nfet_01v8 and
pfet_01v8 at several sizes (multi-finger and long channel included) over Vgs x Vds, and the
period of an 11-stage ring oscillator (gate and junction capacitances). A Monte Carlo section
keeps the whole kit section (its random draws depend on everything parsed)."""
from __future__ import annotations

import re

import pytest

from plaquad.flow import ngspice
from plaquad.flow.netlist import pdk_root
from plaquad.flow.paths import BUILD_ROOT

WORK = BUILD_ROOT / "test_model_lib"
SIZES = [("n", 0.42, 0.15, 1), ("n", 2.0, 0.15, 2), ("n", 0.5, 0.5, 1), ("p", 1.26, 0.15, 1),
         ("p", 0.42, 1.0, 1), ("p", 6.0, 0.5, 3)]


def _deck(path, head: str) -> None:
    L = ["* model_lib equivalence", head, "Vg g 0 0", "Vd d 0 0", "Vdd vdd 0 1.8"]
    for k, (t, w, l, nf) in enumerate(SIZES):
        dev = "nfet" if t == "n" else "pfet"
        # nfets: source/body at 0 V; pfets: source/body at 1.8 V (gate and drain swept from 0)
        s = "0" if t == "n" else "vdd"
        L.append(f"Vm{k} d dm{k} 0")
        L.append(f"X{k} dm{k} g {s} {s} sky130_fd_pr__{dev}_01v8 w={w} l={l} nf={nf}")
    N = 11
    for i in range(N):
        a, b = f"r{i}", f"r{(i + 1) % N}"
        L.append(f"Xrp{i} {b} {a} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15")
        L.append(f"Xrn{i} {b} {a} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    L += [".ic v(r0)=0", ".control"]
    for vg in (0.6, 1.2, 1.8):
        for vd in (0.1, 0.9, 1.8):
            L += [f"alter Vg dc = {vg}", f"alter Vd dc = {vd}", "op"]
            L += [f"echo RESULT i{k}_{int(vg * 10)}_{int(vd * 10)} $&i(vm{k})" for k in range(len(SIZES))]
    L += ["tran 2p 5n 0 2p uic",
          "meas tran t1 when v(r0)=0.9 rise=2", "meas tran t2 when v(r0)=0.9 rise=4",
          "echo RESULT period $&t2 $&t1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")


def _run(tag: str, head: str) -> dict:
    d = WORK / tag / "tb.sp"
    _deck(d, head)
    out = ngspice.run(d)
    res = ngspice.results(out)
    m = re.search(r"RESULT period (\S+) (\S+)", out)
    assert m, out[-2000:]
    res["period"] = float(m.group(1)) - float(m.group(2))
    assert len(res) == 9 * len(SIZES) + 1 and all(v == v for v in res.values()), res
    return res


def _kit(section: str) -> str:
    return f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {section}"


@pytest.mark.parametrize("section", ngspice.PLAIN_SECTIONS)
def test_trimmed_section_equals_the_kit_section(section):
    assert "sky130.lib.spice" not in ngspice.model_lib(section)
    full, trim = _run(f"{section}_kit", _kit(section)), _run(f"{section}_trim", ngspice.model_lib(section))
    for k in full:
        assert trim[k] == pytest.approx(full[k], rel=1e-9, abs=1e-15), (section, k, full[k], trim[k])


def test_the_comparison_sees_another_corner():
    """The same comparison between the trimmed tt and the kit's ss must fail (so equal means equal)."""
    a, b = _run("tt_trim_x", ngspice.model_lib("tt")), _run("ss_kit_x", _kit("ss"))
    assert any(b[k] != pytest.approx(a[k], rel=1e-3) for k in a)


def test_monte_carlo_sections_keep_the_whole_kit_section():
    for s in ("tt_mm", "ss_mm", "mc"):
        assert ngspice.model_lib(s) == _kit(s)
