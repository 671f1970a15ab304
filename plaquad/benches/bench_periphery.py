"""Benches of the Release 2b periphery: row decoder (tb_rowdec), control with replica column
on a real column (tb_replica: read, write, read back), pfet header (tb_wake).

Every deck is generated here into build/periphery/ from the xschem netlists of the blocks
(netlisted headless into build/periphery/net/), with ideal sources and wire capacitances only
in the bench. Waveforms are written as .raw and measured in Python (numpy), so each figure is
from a simulation run here. `run(short, jobs)` writes build/results/periphery.csv for the gate
(rows bl_swing [bench control/tb_replica] and wake_time [bench header/tb_wake, header only])
and reports/periphery.md + reports/periphery_control.png.
"""
from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from plaquad.flow import netlist
from plaquad.flow import ngspice
from plaquad.flow import tool_run
from plaquad.flow.netlist import subckts as _subckts
from plaquad.benches.wave import Wave, at, cross, edges, ic_lines, pwl, window  # noqa: F401
from plaquad.flow.spec_check import load_spec
from plaquad.flow.paths import BUILD_ROOT
from plaquad.benches import report_input as ri

ROOT = Path(__file__).resolve().parents[2]
BUILD = BUILD_ROOT / "periphery"
CORNERS = ("tt", "ss", "ff")

# ---- wire and load model (bench elements) ----------------------------------------------------
# Source: the extracted QCCM12T layout (Release 1b PEX, per-cell wiring + coupling capacitance of
# the BL, BLN, WL and VDD nets; device junctions and gates are in the models) and the cell pitch in
# spec/layout_rules.csv. These loads also go into the macro netlist of the schematic macro benches
# (bench_macro._wire_caps), whose read MC and precharge rows sign off: a missing extraction or pitch
# fails the bench, never an estimate in its place. `loads()` names its sources (printed in the report).
C_PER_UM = 0.15e-15    # F/um, metal line over a dense array: the control outputs' run along the macro
R_WL_PER_UM = 0.9      # ohm/um: met1 strap 0.14 um wide at 0.125 ohm/sq
C_GATE_PER_UM = 1.5e-15  # gate cap per um of width at L=0.15 (with overlap), for lumped fan-out
_LOADS: dict | None = None
RULES = ROOT / "spec" / "layout_rules.csv"


def cell_pitch(rules_csv: Path = RULES) -> dict:
    """{'w': um, 'h': um} of the QCCM12T from the layout rules; raises naming the file and the
    rule that is missing or not a number."""
    import csv
    if not rules_csv.exists():
        raise RuntimeError(f"periphery loads: no {rules_csv}: the cell pitch is not known")
    rules = {r.get("rule"): r for r in csv.DictReader(rules_csv.read_text().splitlines())}
    out = {}
    for k, rule in (("w", "qccm12t_cell_width"), ("h", "qccm12t_cell_height")):
        try:
            out[k] = float(rules[rule]["value_um"])
        except (KeyError, TypeError, ValueError):
            raise RuntimeError(f"periphery loads: {rules_csv} has no number for {rule}") from None
        if not out[k] > 0:
            raise RuntimeError(f"periphery loads: {rules_csv} gives {rule} = {out[k]}")
    return out


def cell_caps(spice: str, where: str = "the extracted QCCM12T netlist") -> dict:
    """{net: F} of one extracted cell's BL, BLN, WL and VDD nets; raises naming every net with
    no capacitance (an empty, truncated or unreadable extraction)."""
    from plaquad.flow import layout_flow
    caps = layout_flow.node_caps(spice, ["BL", "BLN", "WL", "VDD"])
    bad = [n for n, v in caps.items() if not v > 0]
    if bad:
        raise RuntimeError(f"periphery loads: {where} gives no capacitance on {', '.join(bad)}")
    return {k: v * 1e-15 for k, v in caps.items()}


def loads() -> dict:
    global _LOADS
    if _LOADS is not None:
        return _LOADS
    from plaquad.flow import layout_flow
    pitch = cell_pitch()
    net = layout_flow.pex_netlist("qccm12t")
    if not net.exists():
        raise RuntimeError(f"periphery loads: no extracted QCCM12T netlist {net}")
    per = cell_caps(net.read_text(), str(net))
    src, psrc = "extracted QCCM12T layout (PEX)", "spec/layout_rules.csv"
    wire_out = 16 * 2 * pitch["w"] * C_PER_UM          # control outputs run along the 16-column macro
    _LOADS = dict(
        src=src, pitch_src=psrc, pitch=pitch, per_cell=per,
        c_wl_seg=per["WL"], r_wl_seg=pitch["w"] * R_WL_PER_UM,
        c_bl=16 * per["BL"], c_bln=16 * per["BLN"], c_rbl=16 * per["BL"],
        c_vdda=256 * per["VDD"],
        # the bench has one colpath / senseamp; the other 7 of each are lumped as gate cap + wire
        c_pchb=7 * (2 * (2 * 0.84 + 0.42)) * C_GATE_PER_UM + wire_out,
        c_se=7 * (2.0 + 4 * 0.42) * C_GATE_PER_UM + wire_out,
        c_wen=7 * (2 * 1.68 + 2 * 0.84) * C_GATE_PER_UM + wire_out,
        c_lhold=13 * 2.0 * C_GATE_PER_UM + wire_out,
    )
    return _LOADS


def spec_limits() -> dict:
    return {r["id"]: r for r in load_spec(ROOT / "spec" / "spec.csv")}


def limit(row_id: str, corner: str) -> float:
    r = spec_limits()[row_id]
    d = r["lim"]
    return d.get(corner, d.get("all"))


# ---- netlists ------------------------------------------------------------------------------------
BLOCKS_ALL = ("qccm12t", "rowdec", "control", "header", "colpath", "senseamp")


_NETS: dict = {}


def library(blocks=BLOCKS_ALL) -> Path:
    """Netlist the blocks headless into build/periphery/net/ and merge their subckts (each
    defined once; the first definition wins) into one include."""
    nd = BUILD / "net"
    texts = []
    for b in blocks:
        if b not in _NETS:      # netlisted once per process
            _NETS[b] = netlist.xschem_netlist(netlist.sch_path(b), nd / b).read_text()
        texts.append(_NETS[b])
    seen, out = set(), ["* periphery library"]
    for t in texts:
        for name, body in _subckts(t):
            if name not in seen:
                seen.add(name)
                out.append(body)
    sub = "" if tuple(blocks) == BLOCKS_ALL else "_" + "_".join(blocks)
    path = nd / f"lib{sub}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


def corner_head(corner: str, title: str) -> tuple[list[str], float]:
    c = ngspice.CORNERS[corner]
    vdd = float(c["vdd"])
    return [f"* {title} {corner}", ngspice.model_lib(c["model"]), f".temp {c['temp']}",
            f"Vdd VDD 0 {vdd}"], vdd


def wl_row(prefix: str, drv_node: str, cells: list[str], out: list[str], ics: list[str] | None = None):
    """A word line as an RC ladder, one segment per cell; cells[k] = 'BL BLN' of the cell at
    position k (k = 0 nearest the driver). Returns the far-end node."""
    prev = drv_node
    for k, bls in enumerate(cells):
        node = f"{prefix}_{k}"
        out.append(f"R{prefix}_{k} {prev} {node} {loads()['r_wl_seg']:.3g}")
        out.append(f"C{prefix}_{k} {node} 0 {loads()['c_wl_seg']:.3e}")
        out.append(f"x{prefix}c{k} {node} {bls} VDDC 0 qccm12t")
        prev = node
    return prev


def ic_cell(inst: str, value: int, v: float) -> list[str]:
    hi, lo = (v, 0.0) if value else (0.0, v)
    return [f"v({inst}.i1)={hi}", f"v({inst}.i3)={hi}", f"v({inst}.i2)={lo}", f"v({inst}.i4)={lo}"]


# ---- tb_rowdec -------------------------------------------------------------------------------
T_STEP = 3.0e-9
REAL_ROWS = (0, 5, 10, 15)      # WLs carrying their 16 real cells; the others carry C_WL
REAL_ROWS_SHORT = (0, 10)       # short form (CI): the first-step row and the address-step target
TMAX_ROWDEC = "50p"      # WLs carrying their 16 real cells; the other 12 carry C_eq


def wlcap_deck(corner: str, lib: Path, path: Path) -> Path:
    """C_eq of one word line (16 QCCM12T x 4 access gates + wire): an ideal 0 -> VDD ramp drives
    the real row and the charge it delivers is integrated (C_eq = Q / VDD)."""
    L, vdd = corner_head(corner, "tb_wlcap")
    L += [f".include {lib}", f"Vddc VDDC 0 dc {vdd}",
          pwl("Vwl", "WLD", [(0, 0), (0.2e-9, 0), (0.4e-9, vdd)])]
    wl_row("w", "WLD", ["VDDC VDDC"] * 16, L)
    ics = []
    for k in range(16):
        ics += ic_cell(f"xwc{k}", k & 1, vdd)
    L += ic_lines(ics)
    L += [".control", "tran 5p 1.5n", "meas tran q integ i(Vwl) from=0 to=1.5n",
          f"echo RESULT ceq $&q", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def rowdec_deck(corner: str, lib: Path, path: Path, codes: list[int], c_eq: float,
                real_rows=REAL_ROWS) -> Path:
    L, vdd = corner_head(corner, "tb_rowdec")
    L += [f".include {lib}", "Vddc VDDC 0 dc {}".format(vdd)]
    # address steps: code set 0.2 ns into the step, WLEN high from 0.8 to 2.2 ns
    bits = {b: [(0.0, (codes[0] >> b) & 1)] for b in range(4)}
    en = [(0.0, 0)]
    for s, code in enumerate(codes):
        t0 = s * T_STEP
        for b in range(4):
            bits[b].append((t0 + 0.2e-9, (code >> b) & 1))
        en += [(t0 + 0.8e-9, 1), (t0 + 2.2e-9, 0)]
    # last step: WLEN held high while the address changes 0101 -> 1010 (decoder critical path)
    ta = len(codes) * T_STEP
    for b in range(4):
        bits[b] += [(ta + 0.2e-9, (5 >> b) & 1), (ta + 2.0e-9, (10 >> b) & 1)]
    en += [(ta + 1.0e-9, 1), (ta + 3.5e-9, 0)]
    for b in range(4):
        L.append(pwl(f"Va{b}", f"A{b}", edges(bits[b], vdd)))
    L.append(pwl("Ven", "WLEN", edges(en, vdd)))
    L.append("xdec A0 A1 A2 A3 WLEN " + " ".join(f"WL{n}" for n in range(16)) + " VDD 0 rowdec")
    ics = []
    for n in range(16):
        if n in real_rows:
            # the WL drives its 16 cells (bitlines at VDD: precharged, the read-like load)
            wl_row(f"w{n}", f"WL{n}", ["VDDC VDDC"] * 16, L)
            for k in range(16):
                ics += ic_cell(f"xw{n}c{k}", (n + k) & 1, vdd)
        else:
            L += [f"Rw{n} WL{n} w{n}_15 {16 * loads()['r_wl_seg']:.3g}", f"Cw{n} w{n}_15 0 {c_eq:.4e}"]
    L += ic_lines(ics)
    tstop = ta + 4.5e-9
    saves = " ".join(f"v(w{n}_15) v(WL{n})" for n in range(16))
    L += [".control", "set filetype=binary", f"tran 5p {tstop:.4e} 0 {TMAX_ROWDEC}",
          f"write {path.stem}.raw v(WLEN) v(A0) v(A1) v(A2) v(A3) {saves}", "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def rowdec_measure(raw: Path, corner: str, codes: list[int]) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    w = Wave(raw)
    t = w.t
    en = w("v(wlen)")
    onehot_ok, bad = True, []
    hi_min, lo_max = math.inf, -math.inf
    for s, code in enumerate(codes):
        # unselected WLs: from 0.5 ns into the step (the previous row's fall is over) to its end
        a, b = s * T_STEP + 0.5e-9, (s + 1) * T_STEP
        t_mid = s * T_STEP + 2.15e-9         # end of the WLEN pulse: the WL must be up
        for n in range(16):
            y = w(f"v(w{n}_15)")
            if n == code:
                v = at(t, y, t_mid)
                hi_min = min(hi_min, v)
                if v < 0.9 * vdd:
                    onehot_ok = False
                    bad.append((code, n, v))
            else:
                m = float(np.max(window(t, y, a, b)))
                lo_max = max(lo_max, m)
                if m > 0.1 * vdd:
                    onehot_ok = False
                    bad.append((code, n, m))
    # delays on the first step (code codes[0]): WLEN 50% -> far-end WL 50%; 10-90 / 90-10 times
    c0 = codes[0]
    y = w(f"v(w{c0}_15)")
    yn = w(f"v(wl{c0})")
    t_en = cross(t, en, vdd / 2, True, 0.5e-9)
    t_en_f = cross(t, en, vdd / 2, False, t_en)
    t_wl = cross(t, y, vdd / 2, True, 0.5e-9)
    r10, r90 = cross(t, y, 0.1 * vdd, True, 0.5e-9), cross(t, y, 0.9 * vdd, True, 0.5e-9)
    t_wl_f = cross(t, y, vdd / 2, False, t_wl)
    f90, f10 = cross(t, y, 0.9 * vdd, False, t_wl), cross(t, y, 0.1 * vdd, False, t_wl)
    n_r10, n_r90 = cross(t, yn, 0.1 * vdd, True, 0.5e-9), cross(t, yn, 0.9 * vdd, True, 0.5e-9)
    # address -> WL (WLEN high, address 0101 -> 1010 at ta + 2 ns)
    ta = len(codes) * T_STEP + 2.0e-9
    a_cross = cross(t, w("v(a0)"), vdd / 2, False, ta - 0.1e-9)
    t_a = cross(t, w("v(w10_15)"), vdd / 2, True, ta - 0.1e-9)
    t_a5 = cross(t, w("v(w5_15)"), vdd / 2, False, ta - 0.1e-9)
    return dict(corner=corner, onehot=onehot_ok, bad=bad[:5], wl_hi_min=hi_min, wl_lo_max=lo_max,
                en_to_wl=t_wl - t_en, en_to_wl_fall=t_wl_f - t_en_f, wl_rise=r90 - r10, wl_fall=f10 - f90,
                wl_rise_near=n_r90 - n_r10, addr_to_wl=t_a - a_cross, addr_to_wl_off=t_a5 - a_cross)


def rowdec_jobs(corners=CORNERS, jobs: int = 3, codes=None, short: bool = False):
    """-> (decks, finish): the C_WL pre-decks run here (small); finish() measures the raws."""
    codes = codes if codes is not None else list(range(16))
    lib = library()
    cap_decks = [wlcap_deck(c, lib, BUILD / f"tb_wlcap_{c}" / "tb_wlcap.sp") for c in corners]
    ceq = [ngspice.measurements(o, ["ceq"], d)["ceq"] / float(ngspice.CORNERS[c]["vdd"])
           for c, d, o in zip(corners, cap_decks, ngspice.run_many(cap_decks, jobs, expect=("ceq",)))]
    rows = REAL_ROWS_SHORT if short else REAL_ROWS
    decks = [rowdec_deck(c, lib, BUILD / f"tb_rowdec_{c}" / "tb_rowdec.sp", codes, abs(q), rows)
             for c, q in zip(corners, ceq)]

    def finish():
        out = [rowdec_measure(d.parent / "tb_rowdec.raw", c, codes) for d, c in zip(decks, corners)]
        for r, q in zip(out, ceq):
            r["c_wl"] = abs(q)
            r["real_rows"] = rows
        return out
    return decks, finish


def run_rowdec(corners=CORNERS, jobs: int = 3, codes=None, short: bool = False) -> list[dict]:
    decks, finish = rowdec_jobs(corners, jobs, codes, short)
    ngspice.run_many(decks, jobs, expect=("done",))
    return finish()


# ---- tb_replica: control + rowdec + real column + colpath + senseamp ---------------------------
T_CYC = 6e-9
T0 = 2e-9                         # first CLK rise
CYCLES = ("read", "write", "read")
CYCLES_SHORT = ("read",)


def replica_deck(corner: str, lib: Path, path: Path, value: int, rbl_scale: float = 1.0,
                 cycles=CYCLES) -> Path:
    """Row 0, column 0 holds `value`; rows 1..15 of column 0 hold the opposite (the pattern that
    leaks most against the read). Cycle 1 reads it, cycle 2 writes the opposite, cycle 3 reads
    back. Column 0 cell sits at the far end of WL0."""
    L, vdd = corner_head(corner, "tb_replica")
    ld = loads()
    L += [f".include {lib}", f"Vddc VDDC 0 dc {vdd}"]
    n = len(cycles)
    clk, we = [(0.0, 0)], [(0.0, 0)]
    for i, kind in enumerate(cycles):
        tc = T0 + i * T_CYC
        clk += [(tc, 1), (tc + T_CYC / 2, 0)]
        we += [(tc - 1e-9, 1 if kind == "write" else 0)]
    din = [(0.0, value), (T0 + T_CYC - 1e-9, 1 - value)]
    L += [pwl("Vclk", "CLK", edges(clk, vdd)), f"Vce CE 0 dc {vdd}",
          pwl("Vwe", "WE", edges(we, vdd)), pwl("Vwsel", "WSEL0", edges(we, vdd)),
          pwl("Vdin", "DIN", edges(din, vdd)),
          "Vrs0 RSELB0 0 dc 0", f"Vrs1 RSELB1 0 dc {vdd}", "Vws1 WSEL1 0 dc 0",
          "Va0 A0 0 dc 0", "Va1 A1 0 dc 0", "Va2 A2 0 dc 0", "Va3 A3 0 dc 0"]
    L += ["xctl CLK CE WE PCHB WLEN SE WEN_DRV LHOLD RBL VDD 0 control",
          f"Crbl RBL 0 {ld['c_rbl'] * rbl_scale:.4e}",
          f"Cpchb PCHB 0 {ld['c_pchb']:.4e}", f"Cse SE 0 {ld['c_se']:.4e}",
          f"Cwen WEN_DRV 0 {ld['c_wen']:.4e}", f"Clh LHOLD 0 {ld['c_lhold']:.4e}",
          "xdec A0 A1 A2 A3 WLEN " + " ".join(f"WL{k}" for k in range(16)) + " VDD 0 rowdec",
          "xcp PCHB RSELB0 RSELB1 WSEL0 WSEL1 WEN_DRV DIN BL0 BLN0 BL1 BLN1 SAIN SAINB VDD 0 colpath",
          "xsa SE SAIN SAINB DOUT DOUTB VDD 0 senseamp"]
    for b in ("BL0", "BLN0", "BL1", "BLN1"):
        L.append(f"Cw{b} {b} 0 {ld['c_bln' if 'N' in b else 'c_bl']:.4e}")
    ics = []
    # WL0: 14 cells on idle (ideal, precharged) columns near the driver, col 1 then col 0 at the far end
    far = wl_row("r0", "WL0", ["VDDC VDDC"] * 14 + ["BL1 BLN1", "BL0 BLN0"], L)
    for k in range(16):
        ics += ic_cell(f"xr0c{k}", value if k >= 14 else k & 1, vdd)
    # rows 1..15: their two cells on the real columns (the WL wire cap lumped at the driver)
    for r in range(1, 16):
        L.append(f"Cwl{r} WL{r} 0 {16 * ld['c_wl_seg']:.4e}")
        L.append(f"xa{r} WL{r} BL0 BLN0 VDDC 0 qccm12t")
        L.append(f"xb{r} WL{r} BL1 BLN1 VDDC 0 qccm12t")
        ics += ic_cell(f"xa{r}", 1 - value, vdd) + ic_cell(f"xb{r}", r & 1, vdd)
    L += ic_lines(ics)
    tstop = T0 + n * T_CYC
    L += [".control", "set filetype=binary", f"tran 5p {tstop:.4e} 0 20p",
          f"write {path.stem}.raw v(CLK) v(PCHB) v(WLEN) v(SE) v(WEN_DRV) v(LHOLD) v(RBL) v(WL0) v({far})"
          " v(BL0) v(BLN0) v(SAIN) v(SAINB) v(DOUT) v(DOUTB) v(xctl.rwl) v(xctl.done) v(xctl.act)"
          " v(xctl.x1) v(xctl.pchn) v(xctl.actd) v(xctl.wln) v(xctl.donew)"
          " v(xr0c15.i1) v(xr0c15.i2) v(xr0c15.i3) v(xr0c15.i4)",
          "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def replica_measure(raw: Path, corner: str, value: int, cycles=CYCLES) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    w = Wave(raw)
    t = w.t
    far = [k for k in w.names if k.startswith("v(r0_")][0]
    bl, bln, se, wl = w("v(bl0)"), w("v(bln0)"), w("v(se)"), w(far)
    wlen, pchb, dout, doutb = w("v(wlen)"), w("v(pchb)"), w("v(dout)"), w("v(doutb)")
    nodes = {k: w(f"v(xr0c15.{k})") for k in ("i1", "i2", "i3", "i4")}
    res = dict(corner=corner, value=value, cycles=[])
    stored = value
    for i, kind in enumerate(cycles):
        tc = T0 + i * T_CYC
        te = tc + T_CYC
        c = dict(kind=kind, stored=stored)
        c["t_wlen"] = cross(t, wlen, vdd / 2, True, tc, te)
        c["t_wl"] = cross(t, wl, vdd / 2, True, tc, te)
        c["t_wl_off"] = cross(t, wl, vdd / 2, False, c["t_wl"], te) if not math.isnan(c["t_wl"]) else math.nan
        c["t_pchb_on"] = cross(t, pchb, vdd / 2, True, tc, te)     # precharge released
        c["t_pchb_off"] = cross(t, pchb, vdd / 2, False, c["t_pchb_on"], te) if not math.isnan(c["t_pchb_on"]) else math.nan
        c["wl_pulse"] = c["t_wl_off"] - c["t_wl"]
        c["order_ok"] = bool(c["t_pchb_on"] < c["t_wl"] and c["t_wl_off"] < c["t_pchb_off"])
        if kind == "read":
            diff = (bln - bl) if stored == 0 else (bl - bln)
            c["t_se"] = cross(t, se, vdd / 2, True, tc, te)
            c["swing"] = at(t, diff, c["t_se"])
            c["t100"] = cross(t, diff, 0.1, True, tc, te)
            c["se_margin"] = c["t_se"] - c["t100"]
            good, wrong = (doutb, dout) if stored == 0 else (dout, doutb)
            c["t_valid"] = cross(t, good, vdd / 2, True, c["t_se"] if not math.isnan(c["t_se"]) else tc, te)
            wmax = window(t, wrong, c["t_se"], tc + T_CYC / 2) if not math.isnan(c["t_se"]) else np.array([vdd])
            c["read_ok"] = bool(not math.isnan(c["t_valid"]) and (len(wmax) == 0 or wmax.max() < 0.2 * vdd))
            c["access_wl"] = c["t_valid"] - c["t_wl"] if c["read_ok"] else math.nan
            c["access_wlen"] = c["t_valid"] - c["t_wlen"] if c["read_ok"] else math.nan
            c["se_to_pch"] = c["t_pchb_off"] - c["t_se"]
        else:
            c["se_max"] = float(window(t, se, tc, te).max())
            # all four nodes flipped: each crosses VDD/2 toward its new value; last one counts
            newv = 1 - stored
            ts = []
            for k, y in nodes.items():
                q = k in ("i1", "i3")
                target_hi = (newv == 1) == q
                ts.append(cross(t, y, vdd / 2, target_hi, tc, te))
            c["t_flip"] = max(ts) if not any(math.isnan(x) for x in ts) else math.nan
            c["write_time"] = c["t_flip"] - c["t_wl"]
            c["write_margin"] = c["wl_pulse"] - c["write_time"]
            fin = {k: at(t, y, te - 0.5e-9) for k, y in nodes.items()}
            c["write_ok"] = all((fin[k] > 0.9 * vdd) == ((newv == 1) == (k in ("i1", "i3"))) for k in fin)
            stored = newv if c["write_ok"] else stored
        res["cycles"].append(c)
    reads = [c for c in res["cycles"] if c["kind"] == "read"]
    res["swing"] = min((c["swing"] for c in reads), default=math.nan)
    return res


def replica_jobs(corners=CORNERS, values=(0, 1), cycles=CYCLES):
    lib = library()
    jobs_ = [(c, v) for c in corners for v in values]
    decks = [replica_deck(c, lib, BUILD / f"tb_replica_{c}_v{v}" / "tb_replica.sp", v, cycles=cycles)
             for c, v in jobs_]
    return decks, lambda: [replica_measure(d.parent / "tb_replica.raw", c, v, cycles)
                           for d, (c, v) in zip(decks, jobs_)]


def run_replica(corners=CORNERS, values=(0, 1), jobs: int = 3, cycles=CYCLES) -> list[dict]:
    decks, finish = replica_jobs(corners, values, cycles)
    ngspice.run_many(decks, jobs, expect=("done",))
    return finish()


# ---- tb_wake: header + 16x16 QCCM12T array on VDDA -------------------------------------------
T_SLEEP, T_WAKE = 5e-9, 125e-9
ROWS_SHORT = (0, 15)             # short form: two real rows, the other 14 as their measured C


def rowcap_deck(corner: str, lib: Path, path: Path) -> Path:
    """VDDA charge of one row (16 cells, checkerboard) for the wake swing 1.0 V -> VDD: an ideal
    ramp drives the row's supply; C_row = Q / (VDD - 1.0). Used only by the short form."""
    L, vdd = corner_head(corner, "tb_rowcap")
    L += [f".include {lib}", pwl("Vva", "VA", [(0, 1.0), (0.5e-9, 1.0), (1.0e-9, vdd)])]
    ics = []
    for c in range(16):
        L.append(f"xa{c} 0 VDD VDD VA 0 qccm12t")
        hi, lo = (1.0, 0.0) if c & 1 else (0.0, 1.0)
        ics += [f"v(xa{c}.i1)={hi}", f"v(xa{c}.i3)={hi}", f"v(xa{c}.i2)={lo}", f"v(xa{c}.i4)={lo}"]
    L += ic_lines(ics)
    L += [".control", "tran 10p 4n", "meas tran q integ i(Vva) from=0.4n to=4n",
          "echo RESULT q $&q", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def wake_deck(corner: str, lib: Path, path: Path, rows=tuple(range(16)), c_rest: float = 0.0) -> Path:
    L, vdd = corner_head(corner, "tb_wake")
    # the header has its own VDD source (VDDH) so its current is measured alone
    L += [f".include {lib}", "Vret VRET 0 dc 1.0", f"Vddh VDDH 0 dc {vdd}",
          pwl("Vsl", "SLEEP", edges([(0, 0), (T_SLEEP, 1), (T_WAKE, 0)], vdd)),
          "xh SLEEP VDDA VRET VDDH 0 header", f"Cvdda VDDA 0 {loads()['c_vdda'] + c_rest:.4e}"]
    t_rd, t_wr = T_WAKE + 15e-9, T_WAKE + 25e-9
    # bitline precharge (bench pfets, off during the accesses), write pulldowns on columns 0..7
    pch = edges([(0, 0), (t_rd - 0.3e-9, 1), (t_rd + 2.5e-9, 0), (t_wr - 0.3e-9, 1), (t_wr + 2.5e-9, 0)], vdd)
    L.append(pwl("Vpch", "PCH", pch))
    L.append(pwl("Vwen", "WEN", edges([(0, 0), (t_wr - 0.2e-9, 1), (t_wr + 2.2e-9, 0)], vdd)))
    L.append(pwl("Vwl0", "WL0", edges([(0, 0), (t_rd, 1), (t_rd + 2e-9, 0), (t_wr, 1), (t_wr + 2e-9, 0)], vdd)))
    L.append("Vwloff WLOFF 0 dc 0")
    ics = []
    for c in range(16):
        for b in (f"BL{c}", f"BLN{c}"):
            L.append(f"Cb{b} {b} 0 {loads()['c_bl']:.4e}")
            L.append(f"Xp{b} {b} PCH VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15")
        if c < 8:
            # write the row-0 cell of columns 0..7 to the opposite of its checkerboard value
            tgt = f"BL{c}" if ((0 + c) & 1) else f"BLN{c}"
            L.append(f"Xw{c} {tgt} WEN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15")
        for r in rows:
            wl = "WL0" if r == 0 else "WLOFF"
            L.append(f"xa{r}_{c} {wl} BL{c} BLN{c} VDDA 0 qccm12t")
            ics += ic_cell(f"xa{r}_{c}", (r + c) & 1, vdd)
    ics += [f"v(VDDA)={vdd}"] + [f"v(BL{c})={vdd}" for c in range(16)] + [f"v(BLN{c})={vdd}" for c in range(16)]
    L += ic_lines(ics)
    tstop = t_wr + 5e-9
    probes = " ".join(f"v(xa{r}_{c}.i1) v(xa{r}_{c}.i2)" for r in probe_rows(rows) for c in (0, 1, 8, 15))
    L += [".control", "set filetype=binary", f"tran 10p {tstop:.4e} 0 0.5n",
          f"write {path.stem}.raw v(SLEEP) v(VDDA) i(Vddh) i(Vret) v(WL0) v(BL0) v(BLN0) {probes}",
          "echo RESULT done 1", ".endc", ".end"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    return path


def probe_rows(rows) -> list[int]:
    return [r for r in (0, 1, 7, 15) if r in rows]


def wake_measure(raw: Path, corner: str, rows=tuple(range(16))) -> dict:
    vdd = float(ngspice.CORNERS[corner]["vdd"])
    w = Wave(raw)
    t = w.t
    va, sl = w("v(vdda)"), w("v(sleep)")
    t_sl = cross(t, sl, vdd / 2, False, T_WAKE - 1e-9)
    # last upward crossing of 95 % after the release (VDDA stays within 5 % from then on)
    m = t >= t_sl
    tt, vv = t[m], va[m]
    above = vv >= 0.95 * vdd
    if not above.any() or not above[-1]:
        t95 = math.nan
    else:
        k = len(above) - 1
        while k > 0 and above[k - 1]:
            k -= 1
        t95 = cross(tt, vv, 0.95 * vdd, True, tt[k - 1]) if k > 0 else tt[0]
    t_rd, t_wr = T_WAKE + 15e-9, T_WAKE + 25e-9
    sleep_lvl = float(np.mean(window(t, va, T_WAKE - 20e-9, T_WAKE - 1e-9)))
    t_entry = cross(t, va, 1.05, False, T_SLEEP)
    idd = -w("i(vddh)")          # header current = current out of its own source VDDH
    ir_read = vdd - float(window(t, va, t_rd, t_rd + 3e-9).min())
    ir_write = vdd - float(window(t, va, t_wr, t_wr + 3e-9).min())
    i_read_pk = float(window(t, idd, t_rd, t_rd + 3e-9).max())
    i_write_pk = float(window(t, idd, t_wr, t_wr + 3e-9).max())
    # data held through sleep: probed cells (before the write at t_wr) still hold their value
    held = True
    for r in probe_rows(rows):
        for c in (0, 1, 8, 15):
            v1 = at(t, w(f"v(xa{r}_{c}.i1)"), t_rd - 1e-9)
            v2 = at(t, w(f"v(xa{r}_{c}.i2)"), t_rd - 1e-9)
            exp1 = (r + c) & 1
            held &= (v1 > 0.9 * vdd and v2 < 0.1 * vdd) if exp1 else (v1 < 0.1 * vdd and v2 > 0.9 * vdd)
    # the written cells flipped (row 0, columns 0 and 1 probed)
    wrote = True
    for c in (0, 1):
        v1 = at(t, w(f"v(xa0_{c}.i1)"), t_wr + 4.5e-9)
        wrote &= (v1 > 0.9 * vdd) if not (c & 1) else (v1 < 0.1 * vdd)
    return dict(corner=corner, wake=t95 - t_sl, sleep_level=sleep_lvl, entry=t_entry - T_SLEEP,
                ir_read=ir_read, ir_write=ir_write, i_read_pk=i_read_pk, i_write_pk=i_write_pk,
                held=held, wrote=wrote, rows=len(rows))


def wake_jobs(corners=CORNERS, jobs: int = 3, short: bool = False):
    lib = library(blocks=("qccm12t", "header"))
    rows = ROWS_SHORT if short else tuple(range(16))
    c_rest = [0.0] * len(corners)
    if short:
        outs = ngspice.run_many([rowcap_deck(c, lib, BUILD / f"tb_rowcap_{c}" / "tb_rowcap.sp") for c in corners], jobs,
                                expect=("q",))
        c_rest = [abs(ngspice.measurements(o, ["q"])["q"]) / (float(ngspice.CORNERS[c]["vdd"]) - 1.0)
                  * (16 - len(rows)) for c, o in zip(corners, outs)]
    tag = "short" if short else "full"
    decks = [wake_deck(c, lib, BUILD / f"tb_wake_{tag}_{c}" / "tb_wake.sp", rows, cr) for c, cr in zip(corners, c_rest)]

    def finish():
        out = [wake_measure(d.parent / "tb_wake.raw", c, rows) for d, c in zip(decks, corners)]
        for r, cr in zip(out, c_rest):
            r["c_rest"] = cr
        return out
    return decks, finish


def run_wake(corners=CORNERS, jobs: int = 3, short: bool = False) -> list[dict]:
    decks, finish = wake_jobs(corners, jobs, short)
    ngspice.run_many(decks, jobs, expect=("done",))
    return finish()


def suite(short: bool, jobs: int) -> dict:
    """Every bench of this module, all decks in one pool (the longest first) so `jobs` cores stay
    busy. Short form (CI): rowdec with 2 real rows, replica stored 0 only, header with 2 real
    rows + measured C of the rest."""
    parts = {
        "replica": replica_jobs(CORNERS, (0,) if short else (0, 1)),
        "rowdec": rowdec_jobs(CORNERS, jobs, short=short),
        "wake": wake_jobs(CORNERS, jobs, short=short),
    }
    decks = [d for k in ("wake", "replica", "rowdec") for d in parts[k][0]]
    ngspice.run_many(decks, jobs, expect=("done",))
    return {k: fin() for k, (_, fin) in parts.items()}


def header_leak(corners=("tt27", "ff85"), jobs: int = 2) -> dict:
    """DC current the sleeping header draws from VDD (1.8 V) with VDDA = VRET = 1.0 V."""
    lib = library(blocks=("header",))
    decks = []
    for c in corners:
        cc = ngspice.CORNERS[c]
        p = BUILD / f"tb_hleak_{c}" / "tb_hleak.sp"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("\n".join([f"* header leakage {c}", ngspice.model_lib(cc["model"]), f".temp {cc['temp']}",
                                f".include {lib}", "Vdd VDD 0 1.8", "Vsl SLEEP 0 1.8", "Vva VDDA 0 1.0",
                                "Vret VRET 0 1.0", "xh SLEEP VDDA VRET VDD 0 header", ".control", "op",
                                "let il = i(Vva)", "echo RESULT ileak $&il", ".endc", ".end"]) + "\n")
        decks.append(p)
    outs = ngspice.run_many(decks, jobs, expect=("ileak",))
    # the current into the forced VDDA node from the header (the inverters' leakage is not in it)
    return {c: abs(ngspice.measurements(o, ["ileak"])["ileak"]) for c, o in zip(corners, outs)}


def clamp_study(corners=("tt27", "ff85"), jobs: int = 2) -> dict:
    """The rejected alternative, simulated for the README: VDDA made by a stack of two
    diode-connected pfets (W 1 um) from VDD = 1.8 V, loaded by the 256-cell array (DC)."""
    lib = library(blocks=("qccm12t",))
    decks = []
    for c in corners:
        cc = ngspice.CORNERS[c]
        L = [f"* diode clamp {c}", ngspice.model_lib(cc["model"]), f".temp {cc['temp']}", f".include {lib}",
             "Vdd VDD 0 1.8", "Xd1 M M VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15",
             "Xd2 VA VA M VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15"]
        ns = []
        for k in range(256):
            L.append(f"xa{k} 0 VDD VDD VA 0 qccm12t")
            hi, lo = (1.0, 0.0) if k & 1 else (0.0, 1.0)
            ns.append(f"v(xa{k}.i1)={hi} v(xa{k}.i3)={hi} v(xa{k}.i2)={lo} v(xa{k}.i4)={lo}")
        L += [".nodeset " + x for x in ns]
        L += [".control", "op", "let va = v(VA)", "echo RESULT va $&va", ".endc", ".end"]
        p = BUILD / f"tb_clamp_{c}" / "tb_clamp.sp"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text("\n".join(L) + "\n")
        decks.append(p)
    outs = ngspice.run_many(decks, jobs, expect=("va",))
    return {c: ngspice.measurements(o, ["va"])["va"] for c, o in zip(corners, outs)}


# ---- campaign entry, results and report --------------------------------------------------------
def swing_rows(reps: list[dict]) -> list[tuple]:
    """bl_swing per corner = the smallest differential at SE over the reads run there (mV)."""
    rows = []
    for c in sorted({r["corner"] for r in reps}, key=CORNERS.index):
        v = min((r["swing"] for r in reps if r["corner"] == c), default=math.nan)
        rows.append(("bl_swing", c, round(v * 1e3, 2) if not math.isnan(v) else math.nan, "control/tb_replica"))
    return rows


def wake_rows(wk: list[dict]) -> list[tuple]:
    return [("wake_time", r["corner"], round(r["wake"] * 1e9, 4) if not math.isnan(r["wake"]) else math.nan,
             "header/tb_wake (header only)") for r in wk]


CONTROL_POINTS = 800       # samples of the control-sequence plot kept in the report input


def control_wave(raw: Path, points: int = CONTROL_POINTS) -> dict:
    """The signals plot_control draws, read from the raw file and thinned for the report input:
    {"t": [...], "sig": {name: [...]}} (the far-end WL under the name 'wl_far')."""
    import numpy as np
    w = Wave(raw)
    far = [k for k in w.names if k.startswith("v(r0_")][0]
    names = [n for _, sigs in _panels("wl_far") for n, _ in sigs]
    keep = np.linspace(0, len(w.t) - 1, min(points, len(w.t))).astype(int)
    return {"t": [float(f"{x:.5g}") for x in w.t[keep]],
            "sig": {n: [float(f"{x:.4g}") for x in np.asarray(w(far if n == "wl_far" else n))[keep]] for n in names}}


def _panels(far: str) -> list:
    return [
        ("clock / cycle", [("v(clk)", "CLK"), ("v(xctl.act)", "ACT (internal)")]),
        ("precharge / word line", [("v(pchb)", "PCHB"), ("v(wlen)", "WLEN"), (far, "WL0 (far end)")]),
        ("replica", [("v(xctl.rwl)", "RWL"), ("v(rbl)", "RBL"), ("v(xctl.done)", "DONE")]),
        ("sense / write enables", [("v(se)", "SE"), ("v(wen_drv)", "WEN_DRV")]),
        ("real bitline pair (column 0)", [("v(bl0)", "BL0"), ("v(bln0)", "BLN0")]),
        ("sense amp output", [("v(dout)", "DOUT"), ("v(doutb)", "DOUTB")]),
        ("accessed cell (row 0, col 0)", [("v(xr0c15.i1)", "I1"), ("v(xr0c15.i2)", "I2"),
                                          ("v(xr0c15.i3)", "I3"), ("v(xr0c15.i4)", "I4")]),
    ]


def plot_control(wave: dict, corner: str, png: Path) -> None:
    """The control sequence from control_wave()'s numbers."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    t = np.array(wave["t"]) * 1e9
    panels = _panels("wl_far")
    fig, axs = plt.subplots(len(panels), 1, figsize=(10, 13), sharex=True)
    for ax, (title, sigs) in zip(axs, panels):
        for n, lab in sigs:
            ax.plot(t, wave["sig"][n], label=lab, lw=1)
        ax.set_title(title, fontsize=9, loc="left")
        ax.legend(fontsize=7, loc="right")
        ax.set_ylabel("V", fontsize=8)
    axs[-1].set_xlabel("time (ns)")
    fig.suptitle(f"control sequence, tb_replica {corner}: read 0 / write 1 / read 1 (bench-simulated)", fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)
    plt.close(fig)


def _nan(x) -> bool:
    return x is None or (isinstance(x, float) and math.isnan(x))


def _n(x, spec: str) -> str:
    return "-" if _nan(x) else spec.format(x)


def _ps(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e12:.0f}"


def _mv(x):
    return "-" if x is None or (isinstance(x, float) and math.isnan(x)) else f"{x * 1e3:.0f}"


def write_report(path: Path, rd, reps, wk, wall, short, hleak=None, clamp=None, ld: dict | None = None) -> None:
    ld = ld or loads()
    lim_sw = {c: limit("bl_swing", c) for c in CORNERS}
    lim_wk = {c: limit("wake_time", c) for c in CORNERS}
    lim_wt = {c: limit("write_time", c) for c in CORNERS}
    lim_ra = {c: limit("read_access", c) for c in CORNERS}
    L = ["# Periphery (Release 2b blocks): row decoder, control with replica column, header", "",
         f"Generated by `python -m plaquad.benches.bench_periphery{' --short' if short else ''}` "
         f"(wall time {_n(wall, '{:.0f}')} s). Every number is measured from an ngspice run of the xschem "
         "netlists (schematic level; cell wiring capacitance from the extracted QCCM12T layout when it "
         "exists, other wiring estimated, see the block READMEs). "
         "Limits are read from spec/spec.csv.", "",
         "How to run: `PYTHONPATH=. build/venv/bin/python -m plaquad.benches.bench_periphery [--short] [--jobs N]` "
         "(full form: this report; short form: build/periphery/periphery.md); CI: "
         "`build/venv/bin/python -m pytest -q tests/test_05_periphery.py` (the short form in one pool of 2 "
         "ngspice processes). Results for the gate: build/results/periphery.csv "
         "(bl_swing from control/tb_replica, wake_time from header/tb_wake, header-only).", ""]
    L += ["## Row decoder (tb_rowdec)", "",
          f"WL load: rows {', '.join(map(str, rd[0]['real_rows'])) if rd else '-'} carry 16 real QCCM12T cells on an RC ladder ({ld['c_wl_seg'] * 1e15:.2f} fF "
          f"wiring per cell from the {ld['src']}, {ld['r_wl_seg']:.1f} ohm per {ld['pitch']['w']} um "
          "cell of met1 strap); the other rows carry C_WL measured on a real row at that corner.", "",
          "| corner | C_WL (fF, measured) | WLEN->WL rise (ps) | WLEN->WL fall (ps) | address->WL (ps) | "
          "WL rise 10-90 far end (ps) | WL fall 90-10 (ps) | one-hot (16 codes) | max unselected WL (mV) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in rd:
        L.append(f"| {r['corner']} | {_n(r['c_wl'] * 1e15, '{:.1f}')} | {_ps(r['en_to_wl'])} | {_ps(r['en_to_wl_fall'])} | "
                 f"{_ps(r['addr_to_wl'])} | {_ps(r['wl_rise'])} | {_ps(r['wl_fall'])} | "
                 f"{'PASS' if r['onehot'] else 'FAIL'} | {_mv(r['wl_lo_max'])} |")
    L += ["", "## Control + replica on a real column (tb_replica)", "",
          "Control, row decoder, colpath (colleague's block) and senseamp on a column of 16 QCCM12T "
          "(accessed cell at the far end of WL0; the 15 others hold the opposite value), bitline wire "
          f"wiring {ld['c_bl'] * 1e15:.1f} fF (BL) / {ld['c_bln'] * 1e15:.1f} fF (BLN) from the "
          f"{ld['src']}, the BL value also on the replica bitline. Cycles: "
          + ", ".join(CYCLES) + (" (value 0 only, short form)" if short else " for stored 0 and stored 1") + ".", "",
          "| corner | value | SE-WL (ps) | WL->100 mV (ps) | timing margin (ps) | dV at SE (mV) | limit (mV) | margin (mV) | "
          "WL->SA valid (ps) | WLEN->SA valid (ps) | read-access limit (ns) | read-back OK |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in reps:
        c0, c2 = r["cycles"][0], r["cycles"][-1]
        lim = lim_sw[r["corner"]]
        L.append(f"| {r['corner']} | {r['value']} | {_ps(c0['t_se'] - c0['t_wl'])} | {_ps(c0['t100'] - c0['t_wl'])} | "
                 f"{_ps(c0['se_margin'])} | {_mv(c0['swing'])} | {lim:g} | {_n(c0['swing'] * 1e3 - lim, '{:.0f}')} | "
                 f"{_ps(c0['access_wl'])} | {_ps(c0['access_wlen'])} | {lim_ra[r['corner']]:g} | "
                 f"{'yes' if c2['read_ok'] else 'NO'} (dV {_mv(c2['swing'])} mV) |")
    L += ["", "| corner | value | write: WL->4 nodes flipped (ps) | write-time limit (ns) | WL write pulse (ps) | "
          "pulse - write time (ps) | pulse >= write limit | SE max in write (mV) | read WL pulse (ps) | "
          "SE -> precharge on (ps) | PCHB/WL order |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in reps:
        c0, c1 = r["cycles"][0], r["cycles"][1]
        c = r["corner"]
        L.append(f"| {c} | {r['value']} | {_ps(c1['write_time'])} | {lim_wt[c]:g} | {_ps(c1['wl_pulse'])} | "
                 f"{_ps(c1['write_margin'])} | {'yes' if c1['wl_pulse'] * 1e9 >= lim_wt[c] else 'NO'} | "   # NaN: NO
                 f"{_mv(c1['se_max'])} | {_ps(c0['wl_pulse'])} | {_ps(c0['se_to_pch'])} | "
                 f"{'OK' if all(x['order_ok'] for x in r['cycles']) else 'BAD'} |")
    L += ["", "![control sequence](periphery_control.png)", "",
          "## Header (tb_wake)", "",
          ("Short form: rows 0 and 15 real, the other 14 rows as their measured VDDA capacitance (1.0 V -> VDD)."
           if short else "Full 16x16 array of QCCM12T on VDDA (checkerboard)") +
          f" plus {ld['c_vdda'] * 1e12:.2f} pF VDDA wiring (256 x the cell's VDD net, {ld['src']}). "
          "VRET = 1.0 V (chip-level rail). "
          "The wake time is the header-only wake (SLEEP fall 50 % to VDDA within 5 % of VDD); the full "
          "macro wake (to the first valid read) is measured later at macro level.", "",
          "| corner | VDDA in sleep (V) | sleep entry to 1.05 V (ns) | wake (ns) | limit (ns) | margin (ns) | "
          "IR drop, read of a row (mV) / peak header current (uA) | IR drop, write of 8 columns (mV) / peak (uA) | "
          "data held | write after wake |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in wk:
        c = r["corner"]
        L.append(f"| {c} | {_n(r['sleep_level'], '{:.3f}')} | {_n(r['entry'] * 1e9, '{:.1f}')} | "
                 f"{_n(r['wake'] * 1e9, '{:.2f}')} | {lim_wk[c]:g} | "
                 f"{_n(lim_wk[c] - r['wake'] * 1e9, '{:.2f}')} | {_n(r['ir_read'] * 1e3, '{:.1f}')} / "
                 f"{_n(r['i_read_pk'] * 1e6, '{:.0f}')} | "
                 f"{_n(r['ir_write'] * 1e3, '{:.1f}')} / {_n(r['i_write_pk'] * 1e6, '{:.0f}')} | {'yes' if r['held'] else 'NO'} | "
                 f"{'yes' if r['wrote'] else 'NO'} |")
    if hleak:
        L += ["", "Header off-state current in sleep (VDD 1.8 V, VDDA = VRET = 1.0 V, SLEEP high; DC operating "
              "point): the current the main header leaks from VDD into VDDA, which the retention pfet returns to "
              "VRET. For Release 3's leakage budget (the spec rows there are the array's).", "",
              "| corner | header leakage VDD -> VDDA (nA) |", "|---|---|"]
        L += [f"| {c} | {_n(v * 1e9, '{:.2f}')} |" for c, v in hleak.items()]
    if clamp:
        L += ["", "Rejected alternative (why the header uses a VRET rail): VDDA made by two diode-connected "
              "pfets (W 1 um) from VDD = 1.8 V with the 256-cell array as the only load (DC):", "",
              "| corner | VDDA from the diode clamp (V) |", "|---|---|"]
        L += [f"| {c} | {_n(v, '{:.3f}')} |" for c, v in clamp.items()]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ri.no_nan("\n".join(L) + "\n"))


def run(short: bool = False, jobs: int = 3) -> dict:
    jobs = max(1, min(jobs, 3))
    t0 = time.time()
    r = suite(short, jobs)
    rd, reps, wk = r["rowdec"], r["replica"], r["wake"]
    hleak = header_leak(("tt27", "ff85"), jobs)
    clamp = {} if short else clamp_study(("tt27", "ff85"), jobs)
    ngspice.write_results(BUILD_ROOT / "results" / "periphery.csv", swing_rows(reps) + wake_rows(wk))
    out = BUILD if short else ROOT / "reports"      # the short (CI) form does not touch the committed report
    inp = dict(rowdec=rd, replica=reps, wake=wk, wall=time.time() - t0, short=short,
               header_leak=hleak, clamp=clamp, loads=loads(),
               control_wave=ri.optional("bench_periphery control wave", control_wave,
                                        BUILD / "tb_replica_tt_v0" / "tb_replica.raw"))
    ri.save(REPORT_INPUT, "bench_periphery", inp,
            f"python -m plaquad.benches.bench_periphery{' --short' if short else ''}")
    write_reports(inp, out)
    return r


REPORT_INPUT = "periphery_report"


def write_reports(inp: dict, out: Path) -> list[Path]:
    """periphery.md and periphery_control.png from the saved results (report_input.json)."""
    written = [out / "periphery.md"]
    if inp.get("control_wave"):         # left out of the input when the raw file could not be read
        plot_control(inp["control_wave"], "tt", out / "periphery_control.png")
        written.append(out / "periphery_control.png")
    write_report(out / "periphery.md", inp["rowdec"], inp["replica"], inp["wake"], inp["wall"],
                 inp["short"], inp.get("header_leak"), inp.get("clamp"), inp["loads"])
    return written


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--short", action="store_true")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("cmd", nargs="?", default="run", choices=["run", "report"])
    ap.add_argument("--input", default=str(ri.path_of(REPORT_INPUT)), help="report: the saved results")
    ap.add_argument("--out", default=str(ROOT / "reports"), help="report: the folder written")
    a = ap.parse_args()
    if a.cmd == "report":
        for p in write_reports(ri.load(Path(a.input))[1], Path(a.out)):
            print(f"written {p}")
    else:
        run(a.short, a.jobs)
