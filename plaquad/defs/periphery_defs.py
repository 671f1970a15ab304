"""The Release 2b periphery blocks as drawn (device lists): `rowdec` (4 -> 16 decoder with
word-line drivers), `control` (self-timed control with replica column) and `header` (pfet
power-gating header with retention rail). Only sky130 nfet_01v8/pfet_01v8 devices; every
gate is drawn here from transistors (no standard cells).

The source is the xschem drawing blocks/{rowdec,control,header}/xschem/*.sch (issue 11: this
module no longer writes schematics). The sizes and device lists below are data (code that
wants a circuit without netlisting reads the lists);
tests/test_05_block_schematics.py holds every list equal to the drawing, so a change to the
drawing must be made here too. Sizing rationale: blocks/<name>/README.md.
"""
from __future__ import annotations

from pathlib import Path

from plaquad.defs.cell_defs import qccm
from plaquad.flow.xsch import Circuit, Fet, Inst

ROOT = Path(__file__).resolve().parents[2]
L = 0.15


# ---- transistor-level gates ----------------------------------------------------------------
def inv(n: str, a: str, y: str, wn: float = 0.42, wp: float = 0.84, l: float = L,
        nfn: int = 1, nfp: int = 1) -> list[Fet]:
    return [Fet(f"MN_{n}", "n", y, a, "VSS", "VSS", wn, l, nfn),
            Fet(f"MP_{n}", "p", y, a, "VDD", "VDD", wp, l, nfp)]


def nand(n: str, ins: list[str], y: str, wn: float, wp: float, nf: int = 1) -> list[Fet]:
    """Series nfets, ins[0] nearest the output (the late-arriving input goes first)."""
    f, top = [], y
    for i, a in enumerate(ins):
        bot = "VSS" if i == len(ins) - 1 else f"{n}_s{i}"
        f.append(Fet(f"MN_{n}_{i}", "n", top, a, bot, "VSS", wn, L, nf))
        f.append(Fet(f"MP_{n}_{i}", "p", y, a, "VDD", "VDD", wp, L, nf))
        top = bot
    return f


def nor(n: str, ins: list[str], y: str, wn: float, wp: float) -> list[Fet]:
    """Series pfets, ins[0] nearest the output."""
    f, bot = [], y
    for i, a in enumerate(ins):
        top = "VDD" if i == len(ins) - 1 else f"{n}_s{i}"
        f.append(Fet(f"MP_{n}_{i}", "p", bot, a, top, "VDD", wp))
        f.append(Fet(f"MN_{n}_{i}", "n", y, a, "VSS", "VSS", wn))
        bot = top
    return f


def chain(n: str, a: str, y: str, stages: int, wn=0.42, wp=0.84, l=L) -> list[Fet]:
    f, x = [], a
    for i in range(stages):
        o = y if i == stages - 1 else f"{n}_{i}"
        f += inv(f"{n}{i}", x, o, wn, wp, l)
        x = o
    return f


# ---- rowdec ----------------------------------------------------------------------------------
# Predecoder outputs drive 4 NAND3 inputs each; the final NAND3 drives the WL driver inverter.
PRE_INV = (0.42, 0.84)          # address complement inverters
PRE_NAND = (1.0, 0.84)          # predecode NAND2 (series nfets 1.0)
PRE_BUF = (1.0, 2.0)            # predecode output inverter (load: 4 NAND3 inputs = 10 um gate)
DRV_NAND = (1.5, 1.0)           # final NAND3: series nfets 1.5, pfets 1.0
# WL driver: load = 16 cells x 4 access gates (W 0.42 L 0.15) + ~72 um wire (see README)
DRV_N, DRV_NF_N = 3.0, 2
DRV_P, DRV_NF_P = 6.0, 4

ROWDEC_PINS = ([(f"A{i}", "in") for i in range(4)] + [("WLEN", "in")]
               + [(f"WL{i}", "out") for i in range(16)] + [("VDD", "inout"), ("VSS", "inout")])


def rowdec_pre() -> Circuit:
    """2 -> 4 predecoder: P0 = !A1!A0, P1 = !A1 A0, P2 = A1 !A0, P3 = A1 A0."""
    f = inv("I0", "A0", "A0B", *PRE_INV) + inv("I1", "A1", "A1B", *PRE_INV)
    for k in range(4):
        a0 = "A0" if k & 1 else "A0B"
        a1 = "A1" if k & 2 else "A1B"
        f += nand(f"G{k}", [a0, a1], f"P{k}B", *PRE_NAND)
        f += inv(f"B{k}", f"P{k}B", f"P{k}", *PRE_BUF)
    pins = [("A0", "in"), ("A1", "in")] + [(f"P{k}", "out") for k in range(4)] + [("VDD", "inout"), ("VSS", "inout")]
    return Circuit("rowdec_pre", pins, f, text="rowdec_pre: 2->4 predecoder (NAND2 + inverter)")


def rowdec_drv(wp_drv: float = DRV_P, nfp_drv: int = DRV_NF_P) -> Circuit:
    """WL = PA & PB & EN: NAND3 (EN on top, the late input) + WL driver inverter."""
    f = nand("G", ["EN", "PA", "PB"], "WLB", *DRV_NAND)
    f += [Fet("MN_DRV", "n", "WL", "WLB", "VSS", "VSS", DRV_N, L, DRV_NF_N),
          Fet("MP_DRV", "p", "WL", "WLB", "VDD", "VDD", wp_drv, L, nfp_drv)]
    pins = [("PA", "in"), ("PB", "in"), ("EN", "in"), ("WL", "out"), ("VDD", "inout"), ("VSS", "inout")]
    return Circuit("rowdec_drv", pins, f, text="rowdec_drv: NAND3 + word-line driver (Wp 6 / Wn 3)")


def rowdec() -> Circuit:
    ins = [Inst("xpa", "blocks/rowdec/xschem/rowdec_pre.sym",
                {"A0": "A0", "A1": "A1", **{f"P{k}": f"PA{k}" for k in range(4)}, "VDD": "VDD", "VSS": "VSS"}),
           Inst("xpb", "blocks/rowdec/xschem/rowdec_pre.sym",
                {"A0": "A2", "A1": "A3", **{f"P{k}": f"PB{k}" for k in range(4)}, "VDD": "VDD", "VSS": "VSS"})]
    for n in range(16):
        ins.append(Inst(f"xd{n}", "blocks/rowdec/xschem/rowdec_drv.sym",
                        {"PA": f"PA{n % 4}", "PB": f"PB{n // 4}", "EN": "WLEN", "WL": f"WL{n}",
                         "VDD": "VDD", "VSS": "VSS"}))
    return Circuit("rowdec", ROWDEC_PINS, [], ins,
                   text="rowdec: 4->16, WL<n> = (A3A2A1A0 == n) & WLEN; 2x predecode 2->4 + NAND3/driver per row")


# ---- control ---------------------------------------------------------------------------------
N_REPLICA = 16          # replica column cells (same bitline load as a real column)
K_PULL = 2              # of which pull the replica bitline down (ratio k)
ACTD_STAGES = 4         # ACT -> ACTD delay (orders PCHB/WLEN on both edges)
RWL_TAP = 2             # RWL = ACT & (PCHI if -1, VDD if 0, else the ACT-chain tap after RWL_TAP inverters)
# 2 (was 0): in the whole macro the real WL comes through the input latches, WLEN and the rowdec,
# later than the block bench modelled; with RWL straight from ACT the replica tripped before WL0
# rose and the swing at SE was 110 / 146 / 151 mV (ff / tt / ss, reports/macro.md history).
WDLY_STAGES = 6         # DONE -> DONEW extra write-pulse delay: 1 min-L + (n-1) long-L inverters
WDLY_L = 0.25           # was 0.55: with the layout's wire the 0.55 chain made the write WL pulse ~3.8 ns at
# ss (write time 0.55 ns) and the write cycle overran the 6 ns cycle (precharge back after the next
# CLK edge, a false SE from the still-high DONE). The WL pulse of a read alone is already ~2.9x the
# write time at ss; 0.25 keeps a short stretch on top and gives ~1.5 ns back at ss (README).
DONE_WN, DONE_WP = 1.68, 0.42   # replica-bitline detector inverter (its trip sets the replica swing)
# 1.68 (was 0.84), from the whole-macro 40-seed MC of the read (bench_read_mc, bl_swing_mc =
# mean - 3 sigma, limit 100 mV; sigma ~45 mV): 0.84 gave tt / ss / ff 129.7 / 120.8 / 98.9 mV (ff
# FAILS); 1.68 gives ss / ff 169.5 / 148.6 mV, i.e. >= 1 sigma above the limit at the worst corner,
# for +14..32 ps of WL -> SA valid. 0.42 gave ss / ff 96.1 / 73.4. A replica column with half its
# bitline load (8 idle cells removed, RBL wire halved) still fails the same MC row on 1.68 (tt
# mean - 3 sigma 70.2 mV, 0 wrong reads, 2026-12-17, tests/test_06_macro_read_mc.py): that case
# did not set the size.
START_L = 0.5           # L of stages 1..4 of the CLK delay chain: the start pulse (SB low) width
GA_SET_WP = 2.52        # the ACT latch's set pfet (gate SB), was 0.84
# Start pulse: with 5 minimum inverters and a 0.84 um set pfet, +8 fF on ACT stopped the latch
# setting (tt / ss, +6 fF at ff). Both the pulse width and the set current were raised so that the
# latch sets with >= 100 fF added on ACT at every corner (control_act_margin; README).

CONTROL_PINS = [("CLK", "in"), ("CE", "in"), ("WE", "in"),
                ("PCHB", "out"), ("WLEN", "out"), ("SE", "out"), ("WEN_DRV", "out"), ("LHOLD", "out"),
                ("RBL", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def qccm12t_rep() -> Circuit:
    """The QCCM12T with its QN storage nodes (I2, I4) tied to VDD: I1 = I3 = 0 for good, so
    on RWL it discharges the replica bitline exactly like a real cell reading a 0 on BL (same
    devices, same sizes: the device list is the cell's own, re-wired)."""
    c = qccm(4)
    tie = {"I2": "VDD", "I4": "VDD"}
    f = [Fet(x.name, x.kind, tie.get(x.d, x.d), tie.get(x.g, x.g), tie.get(x.s, x.s), x.b, x.w, x.l, x.nf)
         for x in c.fets]
    return Circuit("qccm12t_rep", c.pins, f, text="qccm12t_rep: replica cell, qccm12t with I2=I4=VDD (stores 0 on BL)")


def control(n_rep: int = N_REPLICA, k_pull: int = K_PULL, actd: int = ACTD_STAGES,
            rwl_tap: int = RWL_TAP, wdly: int = WDLY_STAGES, wdly_l: float = WDLY_L) -> Circuit:
    f = []
    # cycle start: a low pulse on SB at CLK rise when CE is high
    # (stage 0 minimum L to keep the CLK pin load small; stages 1..4 long L: a wide pulse)
    f += inv("DC0", "CLK", "DC_0")
    for i in range(1, 5):
        f += inv(f"DC{i}", f"DC_{i - 1}", "CLKDB" if i == 4 else f"DC_{i}", l=START_L)
    f += nand("GS", ["CLK", "CLKDB", "CE"], "SB", 0.84, 0.42)
    # ACT: NAND set/reset latch; reset (active low) X1 = read done, X2 = write done
    f += [Fet(x.name, x.kind, x.d, x.g, x.s, x.b, GA_SET_WP if x.name == "MP_GA_0" else x.w, x.l, x.nf)
          for x in nand("GA", ["SB", "ACTB"], "ACT", 0.84, 0.84)]
    f += nand("GAB", ["ACT", "X1", "X2"], "ACTB", 0.84, 0.42)
    f += chain("DA", "ACT", "ACTD", actd)
    # PCHB = ACT | ACTD (precharge off first, on last); WLEN = ACT & ACTD (WL on last, off first)
    f += nor("GP", ["ACT", "ACTD"], "PCHN", 0.84, 1.68)
    f += inv("PI", "PCHN", "PCHI", 0.42, 0.84)
    f += inv("PO", "PCHN", "PCHB", 2.0, 4.0, nfn=2, nfp=4)
    f += inv("LH", "PCHN", "LHOLD", 1.0, 2.0)
    f += nand("GW", ["ACT", "ACTD"], "WLN", 0.84, 0.84)
    f += inv("WO", "WLN", "WLEN", 2.0, 4.0, nfn=2, nfp=4)
    # WE latch: transparent while idle (PCHN=1), holds during the cycle (PCHI=1)
    f += [Fet("MN_TG", "n", "LWE", "PCHN", "WE", "VSS", 0.42),
          Fet("MP_TG", "p", "LWE", "PCHI", "WE", "VDD", 0.42),
          Fet("MP_FB1", "p", "FB_p", "WERB", "VDD", "VDD", 0.42),
          Fet("MP_FB2", "p", "LWE", "PCHN", "FB_p", "VDD", 0.42),
          Fet("MN_FB2", "n", "LWE", "PCHI", "FB_n", "VSS", 0.42),
          Fet("MN_FB1", "n", "FB_n", "WERB", "VSS", "VSS", 0.42)]
    f += inv("WR1", "LWE", "WERB") + inv("WR2", "WERB", "WER")
    # replica column: precharged by PCHB like the real bitlines, RWL launched from ACT & PCHI
    f += [Fet("MP_RPC", "p", "RBL", "PCHI", "VDD", "VDD", 0.84)]
    f += inv("DN", "RBL", "DONE", DONE_WN, DONE_WP)
    # read: done -> reset ACT (WL off) and set SE; write: done delayed by a long-L chain
    f += nand("G1", ["DONE", "WERB"], "X1", 1.68, 1.68)
    f += inv("DW", "DONE", "DW_in") + chain("DW", "DW_in", "DONEW", wdly - 1, 0.42, 0.84, wdly_l)
    # X2 also needs DONE itself: DONEW lags DONE on both edges, so after a read it stays high for
    # the chain delay once DONE has fallen (RBL precharged) and, with the next write's WER, would
    # hold ACT reset through that cycle's start pulse (write after read failed at ss extracted).
    f += nand("G2", ["DONEW", "WER", "DONE"], "X2", 0.84, 0.84)
    # SE latch: the set NAND is the output driver itself (3 gates from RBL to SE); set by X1
    # (read done), reset while CLK is low
    f += nand("GE", ["X1", "SEQB"], "SE", 4.0, 4.0, nf=2)
    f += nand("GEB", ["SE", "CLK"], "SEQB", 0.42, 0.42)
    # write-driver enable for the whole precharge-off window of a write
    f += nand("GD", ["PCHI", "WER"], "WDN", 0.84, 0.84)
    f += inv("WD", "WDN", "WEN_DRV", 1.0, 2.0)
    ins = [Inst("xrwl", "blocks/rowdec/xschem/rowdec_drv.sym",
                {"PA": "ACT", "PB": {-1: "PCHI", 0: "VDD"}.get(rwl_tap, f"DA_{rwl_tap - 1}"), "EN": "VDD", "WL": "RWL",
                 "VDD": "VDD", "VSS": "VSS"})]
    for i in range(n_rep):
        ins.append(Inst(f"xr{i}", "blocks/control/xschem/qccm12t_rep.sym",
                        {"WL": "RWL" if i < k_pull else "VSS", "BL": "RBL", "BLN": "VDD",
                         "VDD": "VDD", "VSS": "VSS"}))
    return Circuit("control", CONTROL_PINS, f, ins,
                   text=f"control: self-timed; replica column {n_rep} cells, {k_pull} pulling RBL; SE when RBL trips DONE")


# ---- header ----------------------------------------------------------------------------------
# Main pfet and inverters at L = 0.25 um: at L = 0.15 the sky130 pfet_01v8 leaks 32 nA/um at
# ff 85 C (0.37 pA/um at L = 0.25); the main pfet's width keeps its L = 0.15 on-resistance (R*W
# 1.58x). The retention pfet is ON in sleep, so its length does not enter the sleep current; at
# L = 0.25 it is near threshold at |Vgs| = VRET with its body at VDD: L = 0.18. Hand analysis:
# blocks/header/README.md 'Sizing'.
HDR_L = 0.25
HDR_W, HDR_NF = 39.6, 12        # main header pfet (VDD -> VDDA), 12 fingers of 3.3 um
RET_W, RET_NF, RET_L = 6.0, 2, 0.18     # retention pfet (VRET -> VDDA)

HEADER_PINS = [("SLEEP", "in"), ("VDDA", "inout"), ("VRET", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def header(hdr_w: float = HDR_W, hdr_nf: int = HDR_NF, l: float = HDR_L) -> Circuit:
    f = inv("S1", "SLEEP", "SLB", 0.42, 0.84, l)
    f += inv("S2", "SLB", "HG", 2.0, 2.0, l)          # main header gate = SLEEP, after 2 stages
    f += inv("S3", "HG", "RG", 0.42, 0.84, l)         # retention gate = !SLEEP, after 3 stages
    f += [Fet("MHDR", "p", "VDDA", "HG", "VDD", "VDD", hdr_w, l, hdr_nf),
          Fet("MRET", "p", "VDDA", "RG", "VRET", "VDD", RET_W, RET_L, RET_NF)]
    return Circuit("header", HEADER_PINS, f,
                   text="header: main pfet VDD->VDDA (off in SLEEP); retention pfet VRET->VDDA (on in SLEEP)")


BLOCKS = {"rowdec_pre": rowdec_pre, "rowdec_drv": rowdec_drv, "rowdec": rowdec,
          "qccm12t_rep": qccm12t_rep, "control": control, "header": header}
