"""The macro datasheet: `python -m plaquad.benches.datasheet` writes the datasheet section of
blocks/plaquad/README.md (between the datasheet markers) from committed sources only, never by hand:

  pinout        blocks/plaquad/xschem/plaquad.sym (pins, directions) x views/plaquad.lef (direction,
                use, layer, position); a pin missing from either, or a direction that disagrees, is
                an error (the generator refuses to write)
  timing        reports/macro_timing.png|csv (plaquad/benches/bench_timing.py: one write and one read of
                the simulated macro)
  gate tables   plaquad/spec_check.gate() on reports/results.csv with the provenance digests, the
                same call `make spec` makes for the README table: one table per corner
  Liberty       views/plaquad__<corner>.lib (parsed), and the netlist they were characterised on
  shmoo         reports/macro_shmoo.png|csv (plaquad/benches/bench_shmoo.py)
  radiation     reports/qcrit.csv (awake, schematic), reports/recovery_matrix_pex.md (awake,
                extracted), reports/strike_sleep.md (asleep), reports/recovery_matrix.csv +
                spec/recovery_expected.csv (matrix summary), reports/cell_area.md (spacing check)
  CACE          blocks/plaquad/cace/plaquad.yaml and its run summary reports/plaquad_cace.md

`make spec` runs it after the gate, so the README gate table and this datasheet are written
together; tests/test_07_datasheet.py fails when the committed section differs from the output.
`python -m plaquad.benches.datasheet --check` exits 1 when it differs (writes nothing).
"""
from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from plaquad.flow import spec_check

ROOT = Path(__file__).resolve().parents[2]
README = ROOT / "blocks/plaquad/README.md"
SYM = ROOT / "blocks/plaquad/xschem/plaquad.sym"
LEF = ROOT / "views/plaquad.lef"
VIEWS = ROOT / "views"
REPORTS = ROOT / "reports"
BEGIN = "<!-- datasheet:begin (written by `python -m plaquad.benches.datasheet` and `make spec`; do not edit) -->"
END = "<!-- datasheet:end -->"


class DatasheetError(Exception):
    pass


# What each pin does (the one place this text lives; the CACE datasheet reads it too).
PIN_FUNCTION = {
    "CLK": "clock; an access starts on its rising edge when the captured CE is 1",
    "CE": "chip enable, captured at the CLK rise",
    "WE": "1 = write, 0 = read, captured at the CLK rise",
    "A0": "row address bit 0, captured at the CLK rise",
    "A1": "row address bit 1, captured at the CLK rise",
    "A2": "row address bit 2, captured at the CLK rise",
    "A3": "row address bit 3 (MSB), captured at the CLK rise",
    "A4": "column-mux select: word = (row A3..A0, A4), captured at the CLK rise",
    **{f"DIN{b}": f"write data bit {b}, captured at the CLK rise" for b in range(8)},
    **{f"DOUT{b}": f"read data bit {b}, held until the next read resolves; 0 in sleep and until the "
       "periphery is back after the release (pgate's clamps)" for b in range(8)},
    "SLEEP": "asynchronous: 1 = array on the retention rail VRET, periphery off (no access allowed)",
    "VDD": "1.8 V supply: of the periphery through pgate's header (VDDP), of the array through blocks/header (VDDA)",
    "VRET": "retention rail, 1.0 V, feeds the array while SLEEP = 1",
    "VSS": "ground",
}
SYM_TO_LEF_DIR = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}


def fmt(x, nd: int = 4) -> str:
    if x is None or (isinstance(x, float) and (math.isnan(x))):
        return "-"
    if isinstance(x, float) and math.isinf(x):
        return "> bound"
    return f"{x:.{nd}g}"


# ---- sources ------------------------------------------------------------------------------------
def sym_pins(path: Path = SYM) -> list[tuple[str, str]]:
    """(pin, dir) in symbol order."""
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=(\w+)", line)
        if m:
            out.append((m.group(1), m.group(2)))
    if not out:
        raise DatasheetError(f"{path}: no pins")
    return out


def lef_macro(path: Path = LEF) -> dict:
    """SIZE and pins (direction, use, layer, rects) of the macro LEF."""
    txt = path.read_text()
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", txt, re.M)
    if not m:
        raise DatasheetError(f"{path}: no SIZE")
    pins = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", txt, re.M | re.S):
        body = pm.group(2)
        d = re.search(r"DIRECTION\s+(\w+)", body)
        u = re.search(r"USE\s+(\w+)", body)
        layers = re.findall(r"LAYER\s+(\S+)\s*;", body)
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT\s+([\d.-]+)\s+([\d.-]+)\s+([\d.-]+)\s+([\d.-]+)", body)]
        pins[pm.group(1)] = dict(direction=d.group(1) if d else "", use=u.group(1) if u else "",
                                 layers=sorted(set(layers)), rects=rects)
    return dict(w=float(m.group(1)), h=float(m.group(2)), pins=pins)


def md_table(text: str, heading: str) -> list[list[str]]:
    """Data rows (cells as text) of the first markdown table at or after the first line starting
    with `heading` (a section title, or the table's own header line)."""
    lines = text.splitlines()
    try:
        i = next(k for k, l in enumerate(lines) if l.startswith(heading))
    except StopIteration:
        raise DatasheetError(f"no '{heading}' in the report") from None
    rows = []
    for l in lines[i:]:
        if l.startswith("|"):
            rows.append([c.strip() for c in l.strip().strip("|").split("|")])
        elif rows:
            break
    sep = next((k for k, r in enumerate(rows) if all(re.fullmatch(r":?-+:?", c) for c in r)), None)
    if sep is None or sep + 1 >= len(rows):
        raise DatasheetError(f"no table after '{heading}'")
    return rows[sep + 1:]


def _q(s: str) -> float:
    s = s.strip()
    return math.inf if s.startswith(">") else float(s)


# ---- Liberty ------------------------------------------------------------------------------------
def _block(txt: str, start: int) -> str:
    """Text of the brace block that opens at or after `start`."""
    i = txt.index("{", start)
    depth = 0
    for k in range(i, len(txt)):
        if txt[k] == "{":
            depth += 1
        elif txt[k] == "}":
            depth -= 1
            if depth == 0:
                return txt[i + 1:k]
    raise DatasheetError("unbalanced braces in a Liberty file")


def _values(block: str, table: str) -> list[float]:
    m = re.search(rf"{table}\s*\([^)]*\)\s*\{{\s*values\s*\((.*?)\)\s*;", block, re.S)
    if not m:
        return []
    return [float(x) for x in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", m.group(1))]


def liberty(path: Path) -> dict:
    txt = path.read_text()
    corner = re.search(r"library\s*\(plaquad__(\S+?)\)", txt).group(1)
    # the writer's header names the netlist of each part: "timing, pin capacitance, energy: <net> (<view>)"
    # and "leakage: <net> (<view>)"
    tim = re.search(r"timing, pin capacitance, energy:\s*(build/\S+?\.spice)\s*\((\w+)\)", txt)
    leak = re.search(r"leakage:\s*(build/\S+?\.spice)\s*\((\w+)\)", txt)
    out = dict(corner=corner, timing_view=tim.group(2) if tim else None, leakage_view=leak.group(2) if leak else None,
               netlist=tim.group(1) if tim else None, pins={})
    for pm in re.finditer(r"^\s*pin\s*\((\w+)\)", txt, re.M):
        b = _block(txt, pm.end())
        p = dict()
        for key in ("capacitance", "min_period", "min_pulse_width_high", "min_pulse_width_low", "max_transition"):
            m = re.search(rf"^\s*{key}\s*:\s*([-\d.eE]+)\s*;", b, re.M)
            if m:
                p[key] = float(m.group(1))
        for tm in re.finditer(r"timing\s*\(\s*\)", b):
            tb = _block(b, tm.end())
            ty = re.search(r"timing_type\s*:\s*(\w+)", tb).group(1)
            if ty in ("setup_rising", "hold_rising", "recovery_falling", "removal_falling", "recovery_rising",
                      "removal_rising"):
                p[ty] = max(_values(tb, "rise_constraint") + _values(tb, "fall_constraint"))
            elif ty == "rising_edge":
                p["cell_rise"] = _values(tb, "cell_rise")
                p["cell_fall"] = _values(tb, "cell_fall")
        for ip in re.finditer(r"internal_power\s*\(\s*\)", b):
            ib = _block(b, ip.end())
            w = re.search(r'when\s*:\s*"([^"]+)"', ib)
            rp = _values(ib, "rise_power")
            if w and rp:
                p.setdefault("energy", {})[w.group(1)] = rp[0]
        out["pins"][pm.group(1)] = p
    out["leakage"] = {w: float(v) for w, v in re.findall(
        r'leakage_power\s*\(\s*\)\s*\{\s*when\s*:\s*"([^"]+)"\s*;\s*value\s*:\s*([-\d.eE]+)', txt)}
    return out


def liberty_files() -> list[Path]:
    # the three spec corners first (tt, ss, ff -40 C), other characterised corners after them
    order = {"tt_025C_1v80": 0, "ss_125C_1v62": 1, "ff_n40C_1v98": 2}
    fs = sorted(VIEWS.glob("plaquad__*.lib"), key=lambda p: (order.get(p.stem.split("__")[1], 9), p.stem))
    if not fs:
        raise DatasheetError("no views/plaquad__*.lib")
    return fs


# ---- sections -----------------------------------------------------------------------------------
def sec_pinout(sym: Path = SYM, lef_path: Path = LEF) -> list[str]:
    sp = sym_pins(sym)
    lef = lef_macro(lef_path)
    names = [p for p, _ in sp]
    missing_lef = [p for p in names if p not in lef["pins"]]
    missing_sym = [p for p in lef["pins"] if p not in names]
    if missing_lef or missing_sym:
        raise DatasheetError(f"symbol and LEF pins differ: not in LEF {missing_lef}, not in symbol {missing_sym}")
    bad = [p for p, d in sp if SYM_TO_LEF_DIR[d] != lef["pins"][p]["direction"]]
    if bad:
        raise DatasheetError(f"pin directions differ between symbol and LEF: {bad}")
    nofunc = [p for p in names if p not in PIN_FUNCTION]
    if nofunc:
        raise DatasheetError(f"no function text for pins {nofunc} (datasheet.PIN_FUNCTION)")
    L = ["### Pinout", "",
         f"{len(names)} pins (symbol `xschem/plaquad.sym`, LEF `views/plaquad.lef`: CLASS BLOCK, "
         f"{lef['w']:.3f} x {lef['h']:.3f} um = {lef['w'] * lef['h'] * 1e-6:.5f} mm2; every pin on the bottom "
         "edge, y = 0). Direction as drawn in the symbol; the LEF agrees (checked when this is written).", "",
         "| pin | direction | LEF use | layer | LEF pin centre x (um) | function |",
         "|---|---|---|---|---|---|"]
    for p, d in sp:
        lp = lef["pins"][p]
        xs = [(r[0] + r[2]) / 2 for r in lp["rects"]]
        L.append(f"| {p} | {d} | {lp['use'].lower()} | {', '.join(lp['layers'])} | "
                 f"{', '.join(f'{x:.2f}' for x in xs)} | {PIN_FUNCTION[p]} |")
    return L + [""]


def sec_timing() -> list[str]:
    png, tcsv = REPORTS / "macro_timing.png", REPORTS / "macro_timing.csv"
    L = ["### Timing diagram (simulated)", ""]
    if not (png.exists() and tcsv.exists()):
        return L + ["Not yet simulated (`python -m plaquad.benches.bench_timing`).", ""]
    rows = list(csv.DictReader(open(tcsv, newline="")))
    meta = {r["event"]: r for r in rows}
    L += ["![timing](../../reports/macro_timing.png)", "",
          f"One write then one read of the simulated macro ({meta['_conditions']['note']}); drawn from the "
          "ngspice waveforms by `plaquad/benches/bench_timing.py`.", "",
          "| cycle | event | from the CLK 50 % rise (ns) |", "|---|---|---|"]
    for r in rows:
        if r["event"].startswith("_") or r["note"] == "interval":
            continue
        L.append(f"| {r['cycle']} | {r['event']} | {float(r['t_ns']):.3f} |")
    iv = lambda r: (f"{r['event'].replace(' (mV)', '')} = {float(r['t_ns']):.0f} mV" if "(mV)" in r["event"]
                    else f"{r['event']} = {float(r['t_ns']):.3f} ns")
    L += ["", "Measured on the same waveforms: " + "; ".join(iv(r) for r in rows if r["note"] == "interval") + "."]
    return L + [""]


CORNER_ORDER = ["tt", "ss", "ff"]


def sec_gate() -> list[str]:
    from plaquad.flow.provenance import digest
    spec = spec_check.load_spec()
    items = spec_check.load_open()
    table, ok = spec_check.gate(spec, spec_check.load_rows([spec_check.SUMMARY]), items, digest)
    n_pass = sum(t["status"] == "PASS" for t in table)
    n_open = sum(t["status"].startswith("OPEN") for t in table)
    n_fail = sum(t["status"].startswith("FAIL") for t in table)
    sense = {r["id"]: ("<=" if r["sense"] == "max" else ">=") for r in spec}
    L = ["### Figures per corner (the sign-off gate)", "",
         f"From `plaquad/flow/spec_check.py` on `reports/results.csv` (the same gate as the top README): "
         f"**{'PASS' if ok else 'FAIL'}**, {n_pass} of {len(table)} row/corner entries signed off, {n_open} open, "
         f"{n_fail} failing. Sign-off value of the sign-off bench only (`@pex` = extracted layout); OPEN = not "
         "met or not measured and listed on `spec/open_items.csv`. Corners: tt 1.8 V 27 C, ss 1.62 V 125 C, "
         "ff 1.98 V -40 C (spec/corners.csv).", ""]
    groups = [(c, [t for t in table if t["corner"] == c]) for c in CORNER_ORDER]
    groups.append(("other conditions", [t for t in table if t["corner"] not in CORNER_ORDER]))
    for name, ts in groups:
        if not ts:
            continue
        L += [f"#### {name}", "", "| figure | corner | value | limit | brief | margin | unit | status | sign-off bench |",
              "|---|---|---|---|---|---|---|---|---|"]
        for t in ts:
            st = t["status"]
            st = f"**{st}**" if not st == "PASS" else st
            L.append(f"| {t['id']} | {t['corner']} | {fmt(t['measured'])} | {sense[t['id']]} {fmt(t['limit'])} | "
                     f"{fmt(t['brief'])} | {fmt(t['margin'])} | {t['unit']} | {st} | {t['bench']} |")
        L.append("")
    return L


def sec_liberty() -> list[str]:
    libs = [liberty(p) for p in liberty_files()]
    hdr = "| figure | " + " | ".join(l["corner"] for l in libs) + " |"
    L = ["### Liberty views (`views/plaquad__<corner>.lib`)", ""]
    items = {it["id"]: it for it in spec_check.load_open()}
    if any(l["timing_view"] is None and l["leakage_view"] is None for l in libs):
        raise ValueError("a Liberty file without the writer's netlist header: " +
                         ", ".join(l["corner"] for l in libs if l["timing_view"] is None and l["leakage_view"] is None))
    L += ["Characterised by ngspice runs (plaquad/views/views_char.py) of the transistor-level macro; which view "
          "each corner's figures come from (frozen netlists listed in views/README.md): "
          + "; ".join(f"{l['corner']}: "
                      + (f"timing, pin capacitance and energy on the **{l['timing_view']}** macro, "
                         if l["timing_view"] else "leakage only, ")
                      + f"leakage on the {l['leakage_view']} macro" for l in libs) + " (schematic = the committed top with the bench wire load; extracted = "
          "`make pex BLOCK=plaquad`, R+C)."]
    if "views_liberty" in items:
        it = items["views_liberty"]
        L[-1] += f" **Open item `views_liberty`:** {it['what']} - {it['why']}."
    L += ["", hdr, "|---|" + "---|" * len(libs)]

    def row(label, f):
        vals = []
        for l in libs:
            try:
                vals.append(f(l))
            except (KeyError, ValueError, IndexError):
                vals.append("-")
        L.append(f"| {label} | " + " | ".join(vals) + " |")

    def rng(xs):
        return f"{min(xs):.3f}..{max(xs):.3f}"
    douts = lambda l: [p for n, p in l["pins"].items() if n.startswith("DOUT")]
    row("CLK->DOUT rise, ns (min..max over CLK slew x load, all DOUT)",
        lambda l: rng([x for p in douts(l) for x in p["cell_rise"]]))
    row("CLK->DOUT fall, ns", lambda l: rng([x for p in douts(l) for x in p["cell_fall"]]))
    for g, pins in (("ADDR (A0..A4)", [f"A{i}" for i in range(5)]), ("DIN", [f"DIN{b}" for b in range(8)]),
                    ("WE", ["WE"]), ("CE", ["CE"])):
        row(f"{g} setup, ns (worst pin)", lambda l, ps=pins: f"{max(l['pins'][p]['setup_rising'] for p in ps):.3f}")
        row(f"{g} hold, ns (worst pin)", lambda l, ps=pins: f"{max(l['pins'][p]['hold_rising'] for p in ps):.3f}")
    row("min CLK period, ns", lambda l: f"{l['pins']['CLK']['min_period']:.3f}")
    row("min CLK high / low, ns", lambda l: f"{l['pins']['CLK']['min_pulse_width_high']:.3f} / "
                                            f"{l['pins']['CLK']['min_pulse_width_low']:.3f}")
    row("CLK max transition, ns", lambda l: f"{l['pins']['CLK']['max_transition']:.3f}")
    others = lambda l: [p["capacitance"] for n, p in l["pins"].items() if n not in ("CLK", "SLEEP") and
                        not n.startswith("DOUT")]
    row("pin capacitance CLK / other inputs / SLEEP, fF",
        lambda l: f"{l['pins']['CLK']['capacitance'] * 1e3:.2f} / {rng([c * 1e3 for c in others(l)])} / "
                  f"{l['pins']['SLEEP']['capacitance'] * 1e3:.2f}")
    row("energy per read / write / idle CLK edge, pJ",
        lambda l: " / ".join(f"{l['pins']['CLK']['energy'][w]:.2f}" for w in ("CE & !WE", "CE & WE", "!CE")))
    row("leakage power awake / sleep, nW", lambda l: f"{l['leakage']['!SLEEP']:.1f} / {l['leakage']['SLEEP']:.1f}")
    return L + [""]


def sec_sleep_entry() -> list[str]:
    """Sleep entry time per corner: reports/header.md, table 'Sleep entry time over PVT' (bench_header
    entry_pvt: the header alone, 3 pF on VDDA, no array leakage) and the real-array entry rows."""
    L = ["### Sleep entry: SLEEP rise to VDDA within 50 mV of VRET", ""]
    txt = (REPORTS / "header.md").read_text() if (REPORTS / "header.md").exists() else ""
    if "## Sleep entry time over PVT" not in txt:
        return L + ["Not yet run (`python -m plaquad.benches.bench_header`).", ""]
    rows = md_table(txt, "## Sleep entry time over PVT")
    real = [(e["where"], e["t_entry"]) for e in _entry_rows(txt)]
    L += ["The array supply VDDA falls from VDD to the retention rail through the retention pfet after SLEEP "
          "rises; the data are held throughout (VDDA stays above VRET) and a wake may come at any time. The sleep "
          "current figures (rows macro_sleep_*) hold from t_entry after the SLEEP rise; until then the array "
          "leaks at the higher VDDA. t_entry in ns, blocks/header with 3 pF on VDDA and no leakage "
          "(pessimistic; reports/header.md; limit 1 us at every point, 100 ns where the macro's benches run; "
          "reason in blocks/header/README.md 'Sleep entry time'):", "",
          "| process | temperature (C) | VDD 1.62 V | VDD 1.8 V | VDD 1.98 V |", "|---|---|---|---|---|"]
    L += ["| " + " | ".join(r) + " |" for r in rows]
    if real:
        L += ["", "With the real 16 x 16 array as the load (tb_sleep_entry): " + "; ".join(
            f"{w} {e}" for w, e in real) + ". The VRET current itself settles later (it sinks "
              "the tail of VDDA's charge: next section)."]
    return L + [""]


def _entry_rows(txt: str) -> list[dict]:
    """The tb_sleep_entry tables of reports/header.md: per corner the charge VDDA gives back to VRET,
    the peak sink current and how long the rail sinks more than 1 nA."""
    out = []
    for m in re.finditer(r"^## VRET after a sleep entry \(tb_sleep_entry, header \+ 16 x 16 array, (\w+) (\S+) V (\S+) C\)",
                         txt, re.M):
        rows = {r[0]: r[1] for r in md_table(txt, m.group(0))}
        q, pk, until, te = (rows.get(k) for k in ("charge into VRET, SLEEP rise to 1 us", "largest sink current",
                                                  "VRET sinks > 1 nA (20 ns mean) until", "VDDA within 50 mV of VRET"))
        if None in (q, pk, until, te):
            raise DatasheetError(f"reports/header.md: tb_sleep_entry table of {m.group(0)} lacks a row")
        out.append(dict(where=f"{m.group(1)} {m.group(3)} C {m.group(2)} V", q_pc=-float(q.split()[0]), peak=pk,
                        until=until, t_entry=te))
    return out


def sec_vret() -> list[str]:
    """What the retention rail must do (open item vret_sink): source the array's sleep current, sink
    the charge VDDA gives back at every sleep entry and the retention pfet's reverse leakage while
    awake. Sleep/awake currents: the Liberty leakage records (views/char/<corner>.json, the gated
    macro); entry charge: reports/header.md (tb_sleep_entry, header + real array)."""
    import json
    L = ["### Retention rail VRET: what its supply must source and sink", ""]
    recs = []
    for f in sorted(VIEWS.glob("char/*.json")):
        d = json.loads(f.read_text())
        lk = d.get("leakage")
        if lk and "sleep_vret" in lk and "idle_vret" in lk:
            recs.append((d.get("corner", f.stem), lk))
    txt = (REPORTS / "header.md").read_text() if (REPORTS / "header.md").exists() else ""
    entry = _entry_rows(txt)
    if not recs or not entry:
        raise DatasheetError("VRET section: no Liberty leakage records or no tb_sleep_entry table")
    # the largest rise one entry may cause on a rail that cannot sink (bench_header.VRET_RISE_MAX,
    # 5 % of 1.0 V: a rise only raises the hold margin and costs sleep leakage until drawn back)
    from plaquad.benches.bench_header import VRET_RISE_MAX
    q_max = max(e["q_pc"] for e in entry)
    c_min = q_max * 1e-12 / VRET_RISE_MAX
    sup = (REPORTS / "vret_supply.md").read_text() if (REPORTS / "vret_supply.md").exists() else ""
    if not sup:
        raise DatasheetError("reports/vret_supply.md missing: python -m plaquad.benches.bench_header --vret-supply")
    srows = md_table(sup, "| corner | charge into VRET")
    sink_awake = max(max(-lk["idle_vret"], 0.0) for _, lk in recs)
    L += ["VRET (nominal 1.0 V) feeds the array through the header's retention pfet while SLEEP = 1. Its "
          "current changes sign: it **sources** the array's sleep current, and it **sinks** twice: the charge "
          "of VDDA (VDD -> VRET) at every sleep entry, and the retention pfet's reverse leakage while the macro "
          "is awake (VDDA at VDD above VRET). Current > 0: the rail sources.", "",
          "| corner | awake: VRET current (nA) | asleep: VRET current (nA) | asleep: VDD current (nA) |",
          "|---|---|---|---|"]
    for c, lk in recs:
        L.append(f"| {c} | {lk['idle_vret'] * 1e9:+.3f} | {lk['sleep_vret'] * 1e9:+.2f} | {lk['sleep_vdd'] * 1e9:+.2f} |")
    L += ["", "At each sleep entry (SLEEP rise; header + the real 16 x 16 array, reports/header.md tb_sleep_entry):", "",
          "| corner | charge taken back by VRET (pC) | largest sink current | sinks > 1 nA until |", "|---|---|---|---|"]
    L += [f"| {e['where']} | {e['q_pc']:.2f} | {e['peak']} | {e['until']} |" for e in entry]
    L += ["", "Requirements on the VRET supply (hand analysis from the figures above):", "",
          f"- A regulator that can sink takes the entry charge directly. One that only sources needs decoupling "
          f"on VRET of at least {q_max:.2f} pC / {VRET_RISE_MAX * 1e3:.0f} mV = **{c_min * 1e12:.0f} pF** so that an "
          f"entry lifts VRET by at most {VRET_RISE_MAX * 1e3:.0f} mV (the rise decays as the array's sleep current "
          "above draws the rail back).",
          f"- While the macro is awake the rail must sink up to **{sink_awake * 1e9:.2f} nA** (largest above), or "
          "carry a standing load at least as large: otherwise the reverse leakage charges VRET towards VDD over "
          "a long awake period. Data are not at risk (VDDA above VRET only raises the hold margin), but the next "
          "sleep then starts at the higher rail and draws the awake array leakage until the rail is back at "
          "1.0 V.",
          "- VRET must never fall below the macro DRV (gate row `drv`) while SLEEP = 1, and must stay at or below VDD.",
          "", "Measured with a VRET supply that cannot sink (reports/vret_supply.md: an ideal 1.0 V source behind "
          "a near-ideal diode, the decoupling computed as above from the same run's charge):", "",
          "| corner | decoupling (pF) | VRET rise (mV) | limit (mV) | cells held | check |", "|---|---|---|---|---|---|"]
    L += [f"| {r[0]} | {r[2]} | {r[3]} | {r[4]} | {r[6]} | {r[7]} |" for r in srows]
    L.append("")
    return L


def sec_shmoo() -> list[str]:
    from plaquad.benches import bench_shmoo as bs
    L = ["### Shmoo: minimum clock period over VDD and corner (schematic macro)", ""]
    tab = bs.load_csv()
    if not tab:
        return L + ["Not yet run (`python -m plaquad.benches.bench_shmoo`).", ""]
    pex_open = [it["id"] for it in spec_check.load_open() if it["id"].startswith("row:") and "extracted" in it["what"]]
    L += ["![shmoo](../../reports/macro_shmoo.png)", "",
          "Smallest clock period from which every simulated longer period passed a write/read pattern of the "
          "corner words (every read right, every write complete); bisection on the **schematic** macro with the "
          "bench wire load (`plaquad/benches/bench_shmoo.py`, every trial in `reports/macro_shmoo.md`), not the layout."
          + (f" The extracted macro is not signed off everywhere yet (open items {', '.join(pex_open)})."
             if pex_open else ""), "",
          "| process (temperature) | " + " | ".join(f"VDD {v:.2f} V" for v in bs.VDDS) + " |",
          "|---|" + "---|" * len(bs.VDDS)]
    for pr in bs.PROCESS:
        cells = []
        for v in bs.VDDS:
            e = tab.get((pr, v))
            cells.append("not run" if not e else ("fails at 8 ns" if math.isnan(e["min_period_ns"])
                                                  else f"{e['min_period_ns']:.2f} ns"))
        temp = next((e["temp_C"] for (p, _), e in tab.items() if p == pr), "?")
        L.append(f"| {pr} ({temp} C) | " + " | ".join(cells) + " |")
    L += ["", bs.failure_summary(tab), "",
          "The Liberty minimum periods above are from the netlist the views were characterised on (see "
          "there); these are today's schematic's, at CLK high = half the period."]
    return L + [""]


def sec_radiation() -> list[str]:
    L = ["### Radiation hardness (QCCM12T cell)", "",
         "Single-node critical charge (fC; bulk130 double-exponential pulse 5/100 ps; '> bound' = survives "
         "1 pC). Awake = the cell at its corner's VDD (tt 1.8 V, ss 1.62 V, ff 1.98 V); asleep = the cell at the "
         "1.0 V retention level (process and temperature of the corner). "
         "Value = the stored bit.", ""]
    q = list(csv.DictReader(open(REPORTS / "qcrit.csv", newline="")))
    awake = {(r["cell"], r["node"], int(r["value"]), r["corner"]): float(r["qcrit_fC"]) for r in q}
    pex = {(r[0], int(r[1])): [_q(x) for x in r[2:5]]
           for r in md_table((REPORTS / "recovery_matrix_pex.md").read_text(), "| node | value | Qcrit")}
    sl = md_table((REPORTS / "strike_sleep.md").read_text(), "## Critical charge at 1.0 V")
    sleep = {(r[0], r[1], r[2], int(r[3])): [_q(x) for x in r[4:7]] for r in sl}
    L += ["| node | value | awake schematic tt / ss / ff | awake extracted tt / ss / ff | "
          "asleep extracted tt / ss / ff | asleep schematic tt / ss / ff |", "|---|---|---|---|---|---|"]
    f3 = lambda xs: " / ".join(fmt(x, 3) for x in xs)
    for node in ("I1", "I2", "I3", "I4"):
        for v in (1, 0):
            aw = [awake.get(("qccm12t", node, v, c), math.nan) for c in CORNER_ORDER]
            L.append(f"| {node} | {v} | {f3(aw)} | {f3(pex.get((node, v), [math.nan] * 3))} | "
                     f"{f3(sleep.get(('extracted', 'qccm12t', node, v), [math.nan] * 3))} | "
                     f"{f3(sleep.get(('schematic', 'qccm12t', node, v), [math.nan] * 3))} |")
    six = [min(awake.get(("sram6t", n, v, c), math.inf) for n in ("Q", "QB") for v in (0, 1)) for c in CORNER_ORDER]
    six_s = [min(sleep.get(("schematic", "sram6t", n, v), [math.inf] * 3)[k] for n in ("Q", "QB") for v in (0, 1))
             for k in range(3)]
    L.append(f"| own 6T, weakest node | - | {f3(six)} | - | - | {f3(six_s)} |")
    L += ["", "Recovery matrix at 50 fC (reports/recovery_matrix.csv, bulk130 shape, schematic cell) against the "
          "fixed table spec/recovery_expected.csv:", ""]
    exp = {(r["pattern"], int(r["value"])): r["expect"] for r in csv.DictReader(open(ROOT / "spec/recovery_expected.csv"))
           if r["cell"] == "qccm12t"}
    mx = [r for r in csv.DictReader(open(REPORTS / "recovery_matrix.csv", newline=""))
          if r["cell"] == "qccm12t" and r["shape"] == "bulk130"]
    L += ["| corner | tolerant single nodes (table: recover) recovered | other single nodes (table: any) | pairs recovered | "
          "mismatches vs the fixed table |", "|---|---|---|---|---|"]
    for c in CORNER_ORDER:
        rs = {(r["pattern"], int(r["value"])): r["result"] for r in mx if r["corner"] == c}
        tol = [k for k in rs if "+" not in k[0] and exp.get(k) == "recover"]
        weak = [k for k in rs if "+" not in k[0] and exp.get(k) != "recover"]
        pairs = sorted({k[0] for k in rs if "+" in k[0] and all(rs.get((k[0], v)) == "recovered" for v in (0, 1))})
        mism = sum(1 for k, r in rs.items() if (exp.get(k) == "recover" and r != "recovered") or
                   (exp.get(k) == "upset" and r == "recovered"))
        L.append(f"| {c} | {sum(rs[k] == 'recovered' for k in tol)} of {len(tol)} | "
                 f"{', '.join(f'{k[0]}={k[1]}: {rs[k]}' for k in sorted(weak))} | "
                 f"{', '.join('<' + p.replace('+', ',') + '>' for p in pairs) or 'none'} | {mism} |")
    st = (REPORTS / "strike_sleep.md").read_text()
    lines = [l for l in st.splitlines() if re.match(r"(extracted|schematic): strike_tolerant_fail_sleep", l)]
    if lines:
        L += ["", "In sleep (reports/strike_sleep.md): " + "; ".join(lines) + "."]
    sp = re.findall(r"^(I\d/I\d)\s+(in-cell|across cells \(2x2 tile\))\s+([\d.]+)\s+([\d.]+)\s+(\w+)",
                    (REPORTS / "cell_area.md").read_text(), re.M)
    if sp:
        seen = {}
        for pair, scope, d, rule, res in sp:
            seen.setdefault((pair, scope), (d, rule, res))     # the first block is qccm12t's
        L += ["", "Pairs that flip in simulation (<I1,I3>, <I1,I4>, <I2,I4>) rely on layout separation "
              "(plaquad/flow/spacing_check.py on the QCCM12T layout, reports/cell_area.md): " +
              "; ".join(f"{p} {s} {d} um (rule {r} um, {res})" for (p, s), (d, r, res) in list(seen.items())[:6]) + "."]
    L += ["", "Plots: ![recovery matrix](../../reports/recovery_matrix.png)", ""]
    return L


PLOTS = [("read Monte Carlo on the whole macro (40 seeds a corner)", "macro_read_mc_hist.png"),
         ("sense-amplifier offset Monte Carlo", "column_offset_hist.png"),
         ("cell read/write margins Monte Carlo", "cell_margins.png"),
         ("strike recovery matrix", "recovery_matrix.png"),
         ("macro waveforms (corner words)", "macro_wave.png"),
         ("floorplan", "macro_floorplan.png")]


def sec_plots_cace() -> list[str]:
    L = ["### Plots and the CACE datasheet", ""]
    for what, f in PLOTS:
        if (REPORTS / f).exists():
            L.append(f"- {what}: [reports/{f}](../../reports/{f})")
    y = ROOT / "blocks/plaquad/cace/plaquad.yaml"
    if y.exists():
        L.append("- CACE datasheet: [cace/plaquad.yaml](cace/plaquad.yaml) (one write + one read of a word on the "
                 "macro, read access, write time, swing, bits wrong; magic area, DRC, LVS with `-s layout`)"
                 + ("; last run: [reports/plaquad_cace.md](../../reports/plaquad_cace.md)"
                    if (REPORTS / "plaquad_cace.md").exists() else ""))
    return L + [""]


def section() -> str:
    L = [BEGIN, "", "## Datasheet", "",
         "Generated from the committed results, views and reports by `python -m plaquad.benches.datasheet` (run by "
         "`make spec`); a test fails when this differs from what the generator writes. Synchronous 32 words x "
         "8 bits, one access per CLK rise, VDD 1.8 V, array on a 1.0 V retention rail in sleep.", ""]
    for f in (sec_pinout, sec_timing, sec_gate, sec_liberty, sec_sleep_entry, sec_vret, sec_shmoo, sec_radiation, sec_plots_cace):
        L += f()
    L.append(END)
    return "\n".join(L)


def current(readme: Path = README) -> str:
    t = readme.read_text()
    if BEGIN not in t or END not in t:
        raise DatasheetError(f"{readme}: datasheet markers missing")
    return BEGIN + t.split(BEGIN, 1)[1].split(END, 1)[0] + END


def up_to_date(readme: Path = README) -> bool:
    """True when the committed section is exactly what the generator writes now."""
    return current(readme) == section()


def write(readme: Path = README) -> bool:
    """Rewrite the section; True if the file changed."""
    t = readme.read_text()
    new = section()
    if BEGIN not in t or END not in t:
        raise DatasheetError(f"{readme}: datasheet markers missing")
    pre, rest = t.split(BEGIN, 1)
    out = pre + new + rest.split(END, 1)[1]
    if out != t:
        readme.write_text(out)
        return True
    return False


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--check", action="store_true", help="exit 1 if the committed section differs (write nothing)")
    a = ap.parse_args(argv)
    try:
        if a.check:
            same = up_to_date()
            print("datasheet", "up to date" if same else "DIFFERS from the generator: run `make spec`")
            return 0 if same else 1
        print("blocks/plaquad/README.md datasheet", "rewritten" if write() else "unchanged")
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
