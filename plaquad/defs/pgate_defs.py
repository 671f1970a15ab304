"""Periphery power gate `pgate` (blocks/pgate), as drawn: device list and sizes.

In sleep the whole 1.8 V periphery (input latches, control with its replica, column select, row
decoder, colpaths, sense amps, output latches) sits on the virtual supply VDDP behind one pfet
header; only this block (and blocks/header, which feeds the array) stays on the always-on VDD.
Sizing and the hand analysis behind it: blocks/pgate/README.md.

Always-on part (VDD, every logic device at L = 0.25 um: the sky130 pfet_01v8 leaks 32 nA/um at
L = 0.15 and 0.4 pA/um at L = 0.25, ff 1.98 V 85 C, Vgs = 0, measured):
  SB    = !SLEEP
  HG    = SLEEP buffered: gate of the periphery header MPG (high = off)
  VPOK  = VDDP detected up (two inverters on VDDP) then delayed (4 long-L inverters) -> VPOKD
  SLPX  = !(SB & VPOKD): high from SLEEP rise until VDDP has been up for the delay after wake
  SLPXB = !SLPX
  DOUT0..7 clamped to VSS by an nfet each while SLPX is high (defined output in sleep and wake)
VDDP part (gated like the periphery it serves; its pfets sit in the block's one n-well, body on
VDD: a reverse-biased body in sleep, no separate well):
  WLENG = WLEN & SLPXB: the row decoder's word-line enable. While the periphery powers up the
          control's ACT latch may come up set (a spurious cycle); with WLENG held low no word line
          can rise, and the replica finishes that cycle, so the control is idle when SLPX falls.

The source is the drawing blocks/pgate/xschem/pgate.sch; tests/test_07_duty_cycle.py holds this
list equal to it.
"""
from __future__ import annotations

from plaquad.flow.xsch import Circuit, Fet

LA = 0.25                  # always-on logic: low-leakage length
HDR_W, HDR_L, HDR_NF = 320.0, 0.25, 32     # periphery header (README: IR drop vs leakage)
HG_DRV = (2.0, 2.0)        # header gate driver n / p (L = LA): sets the VDDP ramp at wake
DLY_L, DLY_N = 1.0, 4      # VPOK -> VPOKD delay chain (long L)
CLAMP_W = 2.0              # DOUT clamp nfet (beats the output latch's 2 um pfet while VDDP comes up)
WG_NAND = (2.0, 2.0)       # WLEN gate NAND2 n / p (VDDP)
WG_INV = (4.0, 8.0, 2)     # WLENG driver n / p / nf: 16 rowdec NAND3 EN inputs (40 um of gate)
NBIT = 8


def _inv(n, a, y, wn, wp, l, sup="VDD", nf=1):
    return [Fet(f"MN_{n}", "n", y, a, "VSS", "VSS", wn, l, nf), Fet(f"MP_{n}", "p", y, a, sup, "VDD", wp, l, nf)]


def _nand2(n, a, b, y, wn, wp, l, sup="VDD"):
    """a nearest the output."""
    return [Fet(f"MN_{n}_0", "n", y, a, f"{n}_s", "VSS", wn, l), Fet(f"MN_{n}_1", "n", f"{n}_s", b, "VSS", "VSS", wn, l),
            Fet(f"MP_{n}_0", "p", y, a, sup, "VDD", wp, l), Fet(f"MP_{n}_1", "p", y, b, sup, "VDD", wp, l)]


def groups(hdr_w: float = HDR_W) -> list[tuple[str, list[Fet]]]:
    g = [("SB = !SLEEP", _inv("SB", "SLEEP", "SB", 0.42, 0.84, LA)),
         ("HG = !SB (header gate)", _inv("HG", "SB", "HG", *HG_DRV, LA)),
         ("periphery header VDD -> VDDP", [Fet("MPG", "p", "VDDP", "HG", "VDD", "VDD", hdr_w, HDR_L, HDR_NF)]),
         ("VDDP detector", _inv("D0", "VDDP", "VPB", 0.42, 0.84, LA) + _inv("D1", "VPB", "VPOK", 0.42, 0.84, LA))]
    x = "VPOK"
    for i in range(DLY_N):
        y = "VPOKD" if i == DLY_N - 1 else f"VD{i}"
        g.append((f"delay {i}", _inv(f"DL{i}", x, y, 0.42, 0.42, DLY_L)))
        x = y
    g.append(("SLPX = !(SB & VPOKD)", _nand2("X", "VPOKD", "SB", "SLPX", 0.84, 0.84, LA)))
    g.append(("SLPXB", _inv("XB", "SLPX", "SLPXB", 0.42, 0.84, LA)))
    g.append(("DOUT clamps", [Fet(f"MC{b}", "n", f"DOUT{b}", "SLPX", "VSS", "VSS", CLAMP_W, 0.15) for b in range(NBIT)]))
    g.append(("WLENG = WLEN & SLPXB (VDDP)", _nand2("W", "WLEN", "SLPXB", "WLNG", *WG_NAND, 0.15, "VDDP")
              + _inv("WG", "WLNG", "WLENG", WG_INV[0], WG_INV[1], 0.15, "VDDP", WG_INV[2])))
    return g


PINS = ([("SLEEP", "in"), ("WLEN", "in"), ("WLENG", "out")] + [(f"DOUT{b}", "inout") for b in range(NBIT)]
        + [("VDDP", "inout"), ("VDD", "inout"), ("VSS", "inout")])


def pgate(hdr_w: float = HDR_W) -> Circuit:
    fets = [f for _, fs in groups(hdr_w) for f in fs]
    return Circuit("pgate", PINS, fets,
                   text="pgate: periphery power gate (VDD -> VDDP), wake interlock and DOUT clamps\n"
                        "Always-on logic at L = 0.25 (low leakage). MPG 320/0.25 nf 32: VDDP for every periphery block.\n"
                        "SLPX = SLEEP, held after wake until VDDP is up + 4 long-L delays: clamps DOUT0..7 to VSS,\n"
                        "and holds WLENG = WLEN & !SLPX low so a control that powers up mid-cycle raises no word line.")


def GATES(c: Circuit = None):
    return groups()


BLOCKS = {"pgate": pgate}
