"""The top macro `plaquad` and its I/O glue, as drawn (device lists and instance lists).

Blocks used as they are: array (16 x 16 QCCM12T), rowdec, 8 x colpath, 8 x senseamp, control,
header, pgate (the periphery power gate). The glue drawn here (blocks/plaquad/xschem/), all from nfet_01v8/pfet_01v8:
  pq_latctl  latch enable: transparent (G=1) only while CLK is low AND no cycle runs
             (LHOLD low); closes on the CLK rise, so every input is captured on that edge
  pq_dlat    D latch (transmission gate + clocked-inverter keeper, buffered output); 15 of
             them capture A0..A4, DIN0..7, WE, CE
  pq_colsel  column select from the captured A4 and WE: RSELB0/1 (pfet read mux, active
             low, off in a write cycle) and WSEL0/1 (nfet write mux, on in a write cycle; the
             write itself is timed by the control's WEN_DRV inside the colpath)
  pq_outlat  output latch: NOR set/reset latch set by the SA's DOUT, reset by DOUTB; the SA
             holds both at 0 while SE is low, so the latch keeps the last read after SE falls

Word organisation: word (row r = A3..A0, column c = A4), bit b sits in array column 2b + c,
served by colpath b (its pair 0 = array column 2b, pair 1 = column 2b+1) and senseamp b.

The source is the xschem drawing blocks/plaquad/xschem/*.sch (issue 11: this module no longer
writes schematics). The device and instance lists below are data (the macro layout routes the
nets of `plaquad()`, test_06 reads PINS); tests/test_05_block_schematics.py holds every list
equal to the drawing, so a change to the drawing must be made here too. Timing and pin
description: blocks/plaquad/README.md.
"""
from __future__ import annotations

from pathlib import Path

from plaquad.defs.periphery_defs import inv, nand, nor
from plaquad.flow.xsch import Circuit, Fet, Inst

ROOT = Path(__file__).resolve().parents[2]
L = 0.15
NBIT, NROW = 8, 16
D = "blocks/plaquad/xschem"

# ---- glue sizes (um) -------------------------------------------------------------------------
LAT_OUT = (0.84, 1.68)     # latch output inverter: drives a predecoder (~5 um of gate) or a DIN input
LCTL_BUF = (1.0, 2.0)      # latch-enable buffers: 15 latches x 0.84 um per phase + wire
CS_BUF = (2.0, 4.0)        # mux select drivers: 8 colpaths x 2 x 1.68 um (read) / 1.26 um (write)
OL_OUT = (1.0, 2.0)        # output pin driver (bench load 15 fF)


def pq_dlat() -> Circuit:
    """D latch, transparent while G=1 (GB=0), holds while G=0. Q = D (after two inversions)."""
    f = [Fet("MN_TG", "n", "X", "G", "D", "VSS", 0.42), Fet("MP_TG", "p", "X", "GB", "D", "VDD", 0.42)]
    f += inv("I1", "X", "QB", 0.42, 0.84)
    # keeper: clocked inverter QB -> X, on only while G=0
    f += [Fet("MP_K1", "p", "K_p", "QB", "VDD", "VDD", 0.42), Fet("MP_K2", "p", "X", "G", "K_p", "VDD", 0.42),
          Fet("MN_K2", "n", "X", "GB", "K_n", "VSS", 0.42), Fet("MN_K1", "n", "K_n", "QB", "VSS", "VSS", 0.42)]
    f += inv("O", "QB", "Q", *LAT_OUT)
    pins = [("D", "in"), ("G", "in"), ("GB", "in"), ("Q", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return Circuit("pq_dlat", pins, f, text="pq_dlat: D latch, transparent while G=1, keeper on while G=0")


def pq_latctl() -> Circuit:
    """G = !(CLK | LHOLD): inputs pass only while the clock is low and no access is running."""
    f = nor("N", ["CLK", "LHOLD"], "H", 0.42, 1.68)
    f += inv("B1", "H", "GB", *LCTL_BUF) + inv("B2", "GB", "G", *LCTL_BUF)
    pins = [("CLK", "in"), ("LHOLD", "in"), ("G", "out"), ("GB", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return Circuit("pq_latctl", pins, f, text="pq_latctl: input latches open while CLK=0 and LHOLD=0")


def pq_colsel() -> Circuit:
    """A4 = 0 selects pair 0 of every colpath, A4 = 1 pair 1; WE is the captured write enable.
    WSEL<c> = sel_c & WE: the write mux of the selected pair is on for the whole write cycle.
    Outside the control's write window (WEN_DRV low) the colpath write driver holds both write
    lines at VDD, so an on write mux only helps the precharge; the write itself is timed by
    WEN_DRV inside the colpath. Turning the mux on from the captured WE (known before the
    clock edge) keeps two gate delays and the select-line RC off the write path.
    RSELB<c> = !(sel_c & !WE): the read mux of the selected pair is on while idle (the SA
    inputs precharge through it) and in a read cycle, off for a write cycle."""
    f = inv("IA", "A4", "A4B", 0.42, 0.84) + inv("IW", "WE", "WRB", 0.42, 0.84)
    for c, a in (("0", "A4B"), ("1", "A4")):
        f += nand(f"R{c}", [a, "WRB"], f"RS{c}", 0.84, 0.84)
        f += inv(f"R{c}a", f"RS{c}", f"RSI{c}", 0.65, 1.3) + inv(f"R{c}b", f"RSI{c}", f"RSELB{c}", *CS_BUF)
        f += nand(f"W{c}", ["WE", a], f"WS{c}", 0.84, 0.84)
        f += inv(f"W{c}a", f"WS{c}", f"WSEL{c}", *CS_BUF)
    pins = [("A4", "in"), ("WE", "in"), ("RSELB0", "out"), ("RSELB1", "out"), ("WSEL0", "out"),
            ("WSEL1", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return Circuit("pq_colsel", pins, f, text="pq_colsel: A4, captured WE -> read mux (RSELB, active low) and write mux (WSEL) selects")


def pq_outlat() -> Circuit:
    """NOR SR latch: S (SA DOUT) = 1 -> Q = 1; R (SA DOUTB) = 1 -> Q = 0; S = R = 0 holds."""
    f = nor("NS", ["S", "Q"], "QB", 0.42, 0.84) + nor("NR", ["R", "QB"], "Q", 0.42, 0.84)
    f += inv("O", "QB", "DOUT", *OL_OUT)
    pins = [("S", "in"), ("R", "in"), ("DOUT", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return Circuit("pq_outlat", pins, f, text="pq_outlat: SR latch on the SA outputs, holds after SE falls")


PINS = ([("CLK", "in"), ("CE", "in"), ("WE", "in")] + [(f"A{i}", "in") for i in range(5)]
        + [(f"DIN{b}", "in") for b in range(NBIT)] + [("SLEEP", "in")]
        + [(f"DOUT{b}", "out") for b in range(NBIT)]
        + [("VDD", "inout"), ("VRET", "inout"), ("VSS", "inout")])

# Supplies: every periphery block runs on VDDP, the virtual supply behind the periphery power
# gate blocks/pgate (off in SLEEP); only the array header (xhdr, it holds VDDA on VRET) and pgate
# itself stay on the always-on VDD (blocks/pgate/README.md).
SUP = {"VDD": "VDDP", "VSS": "VSS"}
AON = {"VDD": "VDD", "VSS": "VSS"}


def plaquad() -> Circuit:
    ins = []
    # input capture
    ins.append(Inst("xlc", f"{D}/pq_latctl.sym", {"CLK": "CLK", "LHOLD": "LHOLD", "G": "LG", "GB": "LGB", **SUP}))
    lat = [(f"A{i}", f"AL{i}") for i in range(5)] + [(f"DIN{b}", f"DL{b}") for b in range(NBIT)] \
        + [("WE", "WEL"), ("CE", "CEL")]
    for d, q in lat:
        ins.append(Inst(f"xl_{d.lower()}", f"{D}/pq_dlat.sym", {"D": d, "G": "LG", "GB": "LGB", "Q": q, **SUP}))
    # control, row decoder, header, array
    ins.append(Inst("xctl", "blocks/control/xschem/control.sym",
                    {"CLK": "CLK", "CE": "CEL", "WE": "WEL", "PCHB": "PCHB", "WLEN": "WLEN", "SE": "SE",
                     "WEN_DRV": "WEN_DRV", "LHOLD": "LHOLD", "RBL": "RBL", **SUP}))
    ins.append(Inst("xdec", "blocks/rowdec/xschem/rowdec.sym",
                    {**{f"A{i}": f"AL{i}" for i in range(4)}, "WLEN": "WLENG",
                     **{f"WL{r}": f"WL{r}" for r in range(NROW)}, **SUP}))
    ins.append(Inst("xhdr", "blocks/header/xschem/header.sym",
                    {"SLEEP": "SLEEP", "VDDA": "VDDA", "VRET": "VRET", **AON}))
    ins.append(Inst("xarr", "blocks/array/xschem/array.sym",
                    {**{f"WL{r}": f"WL{r}" for r in range(NROW)},
                     **{f"BL{c}": f"BL{c}" for c in range(16)}, **{f"BLN{c}": f"BLN{c}" for c in range(16)},
                     "VDDA": "VDDA", "VSS": "VSS"}))
    ins.append(Inst("xcs", f"{D}/pq_colsel.sym",
                    {"A4": "AL4", "WE": "WEL", "RSELB0": "RSELB0", "RSELB1": "RSELB1",
                     "WSEL0": "WSEL0", "WSEL1": "WSEL1", **SUP}))
    # 8 bit slices: colpath, senseamp, output latch
    for b in range(NBIT):
        ins.append(Inst(f"xcp{b}", "blocks/colpath/xschem/colpath.sym",
                        {"PCHB": "PCHB", "RSELB0": "RSELB0", "RSELB1": "RSELB1", "WSEL0": "WSEL0",
                         "WSEL1": "WSEL1", "WEN": "WEN_DRV", "DIN": f"DL{b}",
                         "BL0": f"BL{2 * b}", "BLN0": f"BLN{2 * b}", "BL1": f"BL{2 * b + 1}",
                         "BLN1": f"BLN{2 * b + 1}", "SAIN": f"SAIN{b}", "SAINB": f"SAINB{b}", **SUP}))
        ins.append(Inst(f"xsa{b}", "blocks/senseamp/xschem/senseamp.sym",
                        {"SE": "SE", "INP": f"SAIN{b}", "INN": f"SAINB{b}", "DOUT": f"SAQ{b}",
                         "DOUTB": f"SAQB{b}", **SUP}))
        ins.append(Inst(f"xol{b}", f"{D}/pq_outlat.sym",
                        {"S": f"SAQ{b}", "R": f"SAQB{b}", "DOUT": f"DOUT{b}", **SUP}))
    # periphery power gate: VDDP, the wake interlock WLENG = WLEN & !SLPX, DOUT clamps (listed last:
    # the macro layout puts a signal pin under the first block pin of its net, the output latch)
    ins.append(Inst("xpg", "blocks/pgate/xschem/pgate.sym",
                    {"SLEEP": "SLEEP", "WLEN": "WLEN", "WLENG": "WLENG",
                     **{f"DOUT{b}": f"DOUT{b}" for b in range(NBIT)}, "VDDP": "VDDP", **AON}))
    return Circuit("plaquad", PINS, [], ins,
                   text="plaquad: 16x16 QCCM12T SRAM macro, 32 words x 8 bits; inputs captured at CLK rise, "
                        "DOUT held after SE falls; array on VDDA from the header (VRET in SLEEP); periphery on VDDP "
                        "behind pgate (off in SLEEP, WLEN gated to WLENG, DOUT clamped)")


GLUE = [pq_dlat, pq_latctl, pq_colsel, pq_outlat]
BLOCKS = {**{f.__name__: f for f in GLUE}, "plaquad": plaquad}
