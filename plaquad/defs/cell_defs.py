"""The five bit cells' device lists, as data for the benches (storage nodes, sizes, the
replica cell's re-wiring). The source of each cell is its hand-drawn xschem schematic
cells/<name>/xschem/<name>.sch; tests/test_01_cell_schematics.py holds these lists equal to
what that schematic netlists, so the two cannot drift apart.

Topology reconstruction and sizing rationale: docs/hand_analysis.md (section 1).
"""
from __future__ import annotations

from pathlib import Path

from plaquad.flow.xsch import Circuit, Fet

ROOT = Path(__file__).resolve().parents[2]

# Sizes (um). 130 nm-class logic device, L = 0.15 min. Pull-down N wider than access (read
# stability: beta ratio 0.65/0.42 = 1.55), pull-up P at minimum width 0.42 with L 0.15 so
# the access device overpowers it on a write.
WN, WA, WP, L = 0.65, 0.42, 0.42, 0.15

CELL_PINS = [("WL", "in"), ("BL", "inout"), ("BLN", "inout"), ("VDD", "inout"), ("VSS", "inout")]


def qccm(n_access: int) -> Circuit:
    """QCCM10T/12T (Yan et al. 2019, section III). Gate connections read from the text:
    I1 strike turns off N2, N4 -> N2, N4 gated by I1; 'I3 unaffected so P2, P4 still off'
    -> P2, P4 gated by I3; I4 strike turns on N1, N3 -> N1, N3 gated by I4; the <I1,I2> DNU
    turns off P1, P3 -> P1, P3 gated by I2. Read of a 1 discharges BLN through N4, so the
    10T's BLN access sits on I4 (BL on I1); the 12T adds BL-I3 (N7) and BLN-I2 (N8)."""
    f = [
        Fet("P1", "p", "I1", "I2", "VDD", "VDD", WP), Fet("N1", "n", "I1", "I4", "VSS", "VSS", WN),
        Fet("P2", "p", "I2", "I3", "VDD", "VDD", WP), Fet("N2", "n", "I2", "I1", "VSS", "VSS", WN),
        Fet("P3", "p", "I3", "I2", "VDD", "VDD", WP), Fet("N3", "n", "I3", "I4", "VSS", "VSS", WN),
        Fet("P4", "p", "I4", "I3", "VDD", "VDD", WP), Fet("N4", "n", "I4", "I1", "VSS", "VSS", WN),
        Fet("N5", "n", "BL", "WL", "I1", "VSS", WA), Fet("N6", "n", "BLN", "WL", "I4", "VSS", WA),
    ]
    if n_access == 4:
        f += [Fet("N7", "n", "BL", "WL", "I3", "VSS", WA), Fet("N8", "n", "BLN", "WL", "I2", "VSS", WA)]
    name = "qccm12t" if n_access == 4 else "qccm10t"
    return Circuit(name, CELL_PINS, f, text=f"{name}: storage I1 I3 (=Q), I2 I4 (=QN)")


def sram6t() -> Circuit:
    f = [
        Fet("PU1", "p", "Q", "QB", "VDD", "VDD", WP), Fet("PD1", "n", "Q", "QB", "VSS", "VSS", WN),
        Fet("PU2", "p", "QB", "Q", "VDD", "VDD", WP), Fet("PD2", "n", "QB", "Q", "VSS", "VSS", WN),
        Fet("PG1", "n", "BL", "WL", "Q", "VSS", WA), Fet("PG2", "n", "BLN", "WL", "QB", "VSS", WA),
    ]
    return Circuit("sram6t", CELL_PINS, f, text="sram6t: storage Q, QB")


def dice() -> Circuit:
    """Calin DICE: node X has its pfet gated by the previous node and its nfet by the next
    (A->B->C->D->A). A, C hold Q; B, D hold QN. Four access devices (A, C to BL; B, D to BLN)."""
    nodes = "ABCD"
    f = []
    for i, x in enumerate(nodes):
        prv, nxt = nodes[i - 1], nodes[(i + 1) % 4]
        f.append(Fet(f"P{i+1}", "p", x, prv, "VDD", "VDD", WP))
        f.append(Fet(f"N{i+1}", "n", x, nxt, "VSS", "VSS", WN))
    f += [Fet("N5", "n", "BL", "WL", "A", "VSS", WA), Fet("N6", "n", "BLN", "WL", "B", "VSS", WA),
          Fet("N7", "n", "BL", "WL", "C", "VSS", WA), Fet("N8", "n", "BLN", "WL", "D", "VSS", WA)]
    return Circuit("dice", CELL_PINS, f, text="dice: storage A C (=Q), B D (=QN)")


# DNU16T (Liu et al.): eight nodes A..H, each with one pfet and one nfet, both gated by nodes
# of the opposite class. The paper's figure is lost; the gate map below is the one chosen by
# the reconstruction search in docs/hand_analysis.md (section 1.4): of all 46,656 balanced
# maps, the one whose simulated failures miss the most of the paper's claimed pairs.
DNU16T_MAP = {  # node: (pfet gate, nfet gate)
    "A": ("D", "F"), "B": ("E", "A"), "C": ("H", "B"), "D": ("G", "C"),
    "E": ("F", "D"), "F": ("C", "G"), "G": ("B", "H"), "H": ("A", "E"),
}

def dnu16t(gmap: dict | None = None) -> Circuit:
    gmap = gmap or DNU16T_MAP
    f = []
    for i, x in enumerate("ABCDEFGH"):
        pg, ng = gmap[x]
        f.append(Fet(f"P{i+1}", "p", x, pg, "VDD", "VDD", WP))
        f.append(Fet(f"N{i+1}", "n", x, ng, "VSS", "VSS", WN))
    # read-out: A and E to BL, B and F to BLN (the paper omits it; four devices as the 12T)
    f += [Fet("N9", "n", "BL", "WL", "A", "VSS", WA), Fet("N10", "n", "BLN", "WL", "B", "VSS", WA),
          Fet("N11", "n", "BL", "WL", "E", "VSS", WA), Fet("N12", "n", "BLN", "WL", "F", "VSS", WA)]
    return Circuit("dnu16t", CELL_PINS, f, text="dnu16t: storage A C E G (=Q), B D F H (=QN)")


CELLS = {"sram6t": sram6t, "qccm10t": lambda: qccm(2), "qccm12t": lambda: qccm(4),
         "dice": dice, "dnu16t": dnu16t}

# storage nodes and which hold the stored bit (True) or its complement (False)
STORAGE = {
    "sram6t": {"Q": True, "QB": False},
    "qccm10t": {"I1": True, "I2": False, "I3": True, "I4": False},
    "qccm12t": {"I1": True, "I2": False, "I3": True, "I4": False},
    "dice": {"A": True, "B": False, "C": True, "D": False},
    "dnu16t": {n: (i % 2 == 0) for i, n in enumerate("ABCDEFGH")},
}

