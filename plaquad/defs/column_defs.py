"""Sizes and device lists of the column periphery blocks: `colpath` (precharge/equalise, 2:1
column mux, write driver for one mux pair = two bitline pairs) and `senseamp` (StrongARM latch).

The source is the xschem drawing blocks/<name>/xschem/<name>.sch (issue 11: this module no longer
writes schematics). The device lists below are data for code that wants the circuit without
netlisting it; tests/test_05_block_schematics.py holds them equal to the drawing, so a change to
the drawing must be made here too. Sizing rationale: blocks/colpath/README.md and
blocks/senseamp/README.md.
"""
from __future__ import annotations

from pathlib import Path

from plaquad.flow.xsch import Circuit, Fet

ROOT = Path(__file__).resolve().parents[2]

# ---- colpath sizes (um) -------------------------------------------------------------------
W_PC, W_EQ = 1.26, 0.42          # precharge pfets per bitline, equaliser pfet
W_RMUX = 1.68                    # read mux pfet (passes the near-VDD bitline level undegraded)
W_WMUX = 1.26                    # write mux nfet (passes the 0 the write needs, undegraded)
W_WDN, W_WDP = 1.68, 0.84        # write-driver NAND2: series nfets, parallel pfets
W_INVN, W_INVP = 0.42, 0.84      # data-in inverter

COLPATH_PINS = [("PCHB", "in"), ("RSELB0", "in"), ("RSELB1", "in"), ("WSEL0", "in"),
                ("WSEL1", "in"), ("WEN", "in"), ("DIN", "in"),
                ("BL0", "inout"), ("BLN0", "inout"), ("BL1", "inout"), ("BLN1", "inout"),
                ("SAIN", "out"), ("SAINB", "out"), ("VDD", "inout"), ("VSS", "inout")]


def colpath() -> Circuit:
    f = []
    for c in "01":
        bl, bln = f"BL{c}", f"BLN{c}"
        f += [Fet(f"MPC{c}", "p", bl, "PCHB", "VDD", "VDD", W_PC),
              Fet(f"MPCN{c}", "p", bln, "PCHB", "VDD", "VDD", W_PC),
              Fet(f"MEQ{c}", "p", bl, "PCHB", bln, "VDD", W_EQ)]
    for c in "01":
        f += [Fet(f"MR{c}", "p", "SAIN", f"RSELB{c}", f"BL{c}", "VDD", W_RMUX),
              Fet(f"MRN{c}", "p", "SAINB", f"RSELB{c}", f"BLN{c}", "VDD", W_RMUX)]
    for c in "01":
        f += [Fet(f"MW{c}", "n", f"BL{c}", f"WSEL{c}", "WBL", "VSS", W_WMUX),
              Fet(f"MWN{c}", "n", f"BLN{c}", f"WSEL{c}", "WBLN", "VSS", W_WMUX)]
    # write driver: DINB = !DIN; WBL = NAND(WEN, DINB) = DIN when WEN; WBLN = NAND(WEN, DIN).
    # Idle (WEN=0) both write lines sit at VDD, the precharge level: no write can happen.
    f += [Fet("MDP", "p", "DINB", "DIN", "VDD", "VDD", W_INVP),
          Fet("MDN", "n", "DINB", "DIN", "VSS", "VSS", W_INVN),
          Fet("MAP1", "p", "WBL", "WEN", "VDD", "VDD", W_WDP),
          Fet("MAP2", "p", "WBL", "DINB", "VDD", "VDD", W_WDP),
          Fet("MAN1", "n", "WBL", "DINB", "WA", "VSS", W_WDN),
          Fet("MAN2", "n", "WA", "WEN", "VSS", "VSS", W_WDN),
          Fet("MBP1", "p", "WBLN", "WEN", "VDD", "VDD", W_WDP),
          Fet("MBP2", "p", "WBLN", "DIN", "VDD", "VDD", W_WDP),
          Fet("MBN1", "n", "WBLN", "DIN", "WB", "VSS", W_WDN),
          Fet("MBN2", "n", "WB", "WEN", "VSS", "VSS", W_WDN)]
    return Circuit("colpath", COLPATH_PINS, f,
                   text="colpath: precharge+EQ (PCHB), pfet read mux (RSELB0/1), nfet write mux (WSEL0/1), write driver (DIN, WEN)")


# ---- senseamp sizes (um) ------------------------------------------------------------------
W_IN, L_IN, NF_IN = 8.0, 0.5, 4  # input pair: gate area for matching (offset budget)
W_XN, L_XN, NF_XN = 6.0, 0.5, 3  # cross-coupled nfets: their mismatch is the 2nd offset term
W_XP, L_XP, NF_XP = 6.0, 0.5, 3  # cross-coupled pfets: 3rd offset term
W_TAIL = 0.42                    # SE tail switch, minimum: limits the current so the input pair
                                 # runs at low overdrive (high gm/I) with inputs near VDD
W_RST = 0.42                     # reset pfets
W_ON, W_OP = 0.65, 1.3           # output inverters

SENSEAMP_PINS = [("SE", "in"), ("INP", "in"), ("INN", "in"),
                 ("DOUT", "out"), ("DOUTB", "out"), ("VDD", "inout"), ("VSS", "inout")]


def senseamp() -> Circuit:
    """StrongARM latch. INP (from BL) higher -> OM falls -> DOUT = !OM rises (reads 1)."""
    f = [Fet("MT", "n", "TAIL", "SE", "VSS", "VSS", W_TAIL),
         Fet("M1", "n", "DP", "INP", "TAIL", "VSS", W_IN, L_IN, NF_IN),
         Fet("M2", "n", "DN", "INN", "TAIL", "VSS", W_IN, L_IN, NF_IN),
         Fet("M3", "n", "OM", "OP", "DP", "VSS", W_XN, L_XN, NF_XN),
         Fet("M4", "n", "OP", "OM", "DN", "VSS", W_XN, L_XN, NF_XN),
         Fet("M5", "p", "OM", "OP", "VDD", "VDD", W_XP, L_XP, NF_XP),
         Fet("M6", "p", "OP", "OM", "VDD", "VDD", W_XP, L_XP, NF_XP),
         Fet("MR1", "p", "OM", "SE", "VDD", "VDD", W_RST),
         Fet("MR2", "p", "OP", "SE", "VDD", "VDD", W_RST),
         Fet("MR3", "p", "DP", "SE", "VDD", "VDD", W_RST),
         Fet("MR4", "p", "DN", "SE", "VDD", "VDD", W_RST),
         Fet("MOP", "p", "DOUT", "OM", "VDD", "VDD", W_OP),
         Fet("MON", "n", "DOUT", "OM", "VSS", "VSS", W_ON),
         Fet("MOBP", "p", "DOUTB", "OP", "VDD", "VDD", W_OP),
         Fet("MOBN", "n", "DOUTB", "OP", "VSS", "VSS", W_ON)]
    return Circuit("senseamp", SENSEAMP_PINS, f,
                   text="senseamp: StrongARM latch, SE high evaluates; DOUT=1 when INP>INN; both outputs 0 while SE low")


BLOCKS = {"colpath": colpath, "senseamp": senseamp}
