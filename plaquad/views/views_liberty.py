"""Write views/plaquad__<corner>.lib from the characterisation results of plaquad.views.views_char
(build/views/char/<corner>/char.json). Every number in a table comes from those ngspice runs; a
corner whose characterisation is incomplete or has a failed run gets NO file (IncompleteChar).

Conventions: times in ns, capacitance in pF, energy in pJ (V^2 pF), leakage in nW; delay
thresholds 50 %, slew thresholds 20/80 % (the NLDM index is the CLK 20-80 % transition).
Setup/hold values are the smallest offsets at which every trial of the search passed
(conservative by at most one search step); a search whose whole range passed gives the range end
(marked in a comment), which bounds the true figure from the safe side.
"""
from __future__ import annotations

import json
import math
import os
import re
from pathlib import Path
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
CHAR = BUILD_ROOT / "views" / "char"
VIEWS = ROOT / "views"
NB = 8
TIMING_KEYS = ["nldm", "leakage"] + [f"{g}_{k}" for g in ("addr", "din", "we", "ce") for k in ("setup", "hold")] + \
    ["sleep_setup", "sleep_hold", "min_period", "min_high", "min_low"]
LEAKAGE_ONLY = ("ff_085C_1v98",)


# the clock trial a min_period / min_low record must come from (views_char.clock_trials builds it;
# defined here so that the writer needs no ngspice harness to check a record)
CLOCK_TRIAL = "w a, w b, r a, r b, w c, r c, w c, r b (a=(k,0) b=(k,1) c=(15-k,1))"


class IncompleteChar(RuntimeError):
    pass


def shown(p: Path) -> str:
    """A path as messages name it: relative to the repository when inside it."""
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def record_path(corner: str, char_dir: Path | None = None) -> Path:
    """<char_dir>/<corner>/char.json (char_dir: CHAR, or a folder of records laid out the same)."""
    return Path(char_dir or CHAR) / corner / "char.json"


def load_char(corner: str, keys=None, char_dir: Path | None = None) -> dict:
    p = record_path(corner, char_dir)
    if not p.exists():
        raise IncompleteChar(f"{corner}: not characterised ({shown(p)} missing)")
    try:
        c = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:     # a record cut short by a stopped run
        raise IncompleteChar(f"{corner}: {shown(p)} is not a readable record ({e})") from None
    if not isinstance(c, dict):
        raise IncompleteChar(f"{corner}: {shown(p)} is not a record (a JSON object)")
    keys = keys or (["leakage"] if corner in LEAKAGE_ONLY else TIMING_KEYS)
    bad = []
    for k in keys:
        try:
            bad += _part_problems(k, c.get(k))
        except (KeyError, TypeError, IndexError) as e:      # a garbled part: named, never a crash
            bad.append(f"{k}: malformed ({e!r})")
    if bad:
        raise IncompleteChar(f"{corner}: " + "; ".join(bad))
    return c


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def _part_problems(k: str, v) -> list[str]:
    """What keeps one part of a record (nldm, leakage, a search) out of a Liberty file."""
    if not v or not isinstance(v, dict) or v.get("error"):
        return [f"{k}: {v.get('error') if isinstance(v, dict) and v else 'missing'}"]
    bad = []
    if k == "nldm":
        if v["errors"]:
            bad.append(f"nldm: {v['errors'][:3]}")
        for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if not v[t] or any(not _finite(x) for row in v[t] for x in row):
                bad.append(f"nldm {t}: missing point")
    elif k == "leakage":
        if not all(_finite(v[x]) for x in ("p_idle", "p_sleep")):
            bad.append("leakage: not finite")
    elif not _finite(v.get("value")):
        bad.append(f"{k}: no value")
    elif k in ("min_period", "min_low", "min_high") and v.get("trial") != CLOCK_TRIAL:
        # the first form of the period/low trial (write a, write b, read a, read b) never read a
        # word right after its write: at tt it passed a period at which a read-back is wrong
        # (views_char.clock_trials); the high trial's first form (write a, read a) read no other row
        bad.append(f"{k}: searched with trial {v.get('trial', 'first form')!r}, not {CLOCK_TRIAL!r}")
    elif k == "sleep_setup" and v.get("follow_period") is None:
        # a recovery trial of the first form (one access after the wake) proves nothing of the
        # access after it (views_char.recovery_run)
        bad.append("sleep_setup: no access after the first one in its trials (follow_period missing)")
    return bad


def sources(c: dict) -> list[tuple[str, str]]:
    """(what, netlist and view) of a record: timing (NLDM, constraints, pin cap, energy) and
    leakage may come from different netlists (views_char records each part's)."""
    def src(rec):
        return f"{rec.get('netlist', c.get('netlist'))} ({rec.get('view', c.get('view', 'schematic'))})"
    out = []
    tim = [k for k in TIMING_KEYS if k != "leakage" and k in c]
    if tim:
        srcs = sorted({src(c[k]) for k in tim})
        out.append(("timing, pin capacitance, energy", "; ".join(srcs)))
    out.append(("leakage", src(c["leakage"])))
    return out


def _f(x: float, nd=4) -> str:
    return f"{x:.{nd}f}"


def _table(name: str, tmpl: str, rows) -> list[str]:
    vals = ", \\\n".join('          "' + ", ".join(_f(x * 1e9) for x in r) + '"' for r in rows)
    return [f"        {name} ({tmpl}) {{", f"          values ( \\\n{vals} );", "        }"]


def _scalar(name: str, v: float) -> list[str]:
    return [f"        {name} (scalar) {{", f'          values ("{_f(v)}");', "        }"]


def text(corner: str, char_dir: Path | None = None) -> str:
    """The Liberty file of `corner` from its record (record_path(corner, char_dir))."""
    from plaquad.views.views_char import LIB_CORNERS, SLEW, LOAD
    model, temp, vdd, _ = LIB_CORNERS[corner]
    lonly = corner in LEAKAGE_ONLY
    c = load_char(corner, char_dir=char_dir)
    lk = c["leakage"]
    pins_in = ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(NB)] + ["SLEEP"]
    L = [f"/* plaquad 32 x 8 QCCM12T SRAM macro, corner {corner} ({model} models, {temp} C, VDD {vdd} V, VRET 1.0 V).",
         f"   Generated by plaquad/views/views_liberty.py from build/views/char/{corner}/char.json: every value",
         "   below is from ngspice runs of the transistor-level macro, plaquad/views/views_char.py, on:"]
    L += [f"     {what}: {src}" for what, src in sources(c)]
    L += ["   Recovery (SLEEP fall -> CLK): from the settled sleep state (periphery supply at 0 V), the",
          f"   first access and the next ones at {c['sleep_setup']['follow_period'] * 1e9:.1f} ns right (the trial period; views/README.md);",
          "   SLEEP hold (CLK -> SLEEP rise): a write started at CLK still completes (DOUT is clamped",
          "   to 0 while SLEEP is high, so no read data survives SLEEP)."] if not lonly else []
    if lonly:
        L.append("   Leakage-only corner: no timing arcs (not characterised at this corner). */")
    else:
        br = [abs(c[k]["fail_at"] - c[k]["value"]) for k in (f"{g}_{x}" for g in ("addr", "din", "we", "ce")
              for x in ("setup", "hold")) if c[k].get("fail_at") is not None]
        L.append("   Setup/hold: last passing offset of a bisection (conservative by at most its final bracket"
                 + (f", here <= {max(br) * 1e9:.3f} ns" if br else "") + "). */")
    L += [f"library (plaquad__{corner}) {{",
          "  technology (cmos);", "  delay_model : table_lookup;",
          '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1mA";',
          '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
          "  capacitive_load_unit (1, pf);",
          "  nom_process : 1;", f"  nom_temperature : {temp};", f"  nom_voltage : {vdd};",
          f"  operating_conditions ({corner}) {{", "    process : 1;", f"    temperature : {temp};",
          f"    voltage : {vdd};", "  }", f"  default_operating_conditions : {corner};",
          "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
          "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
          "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
          "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
          "  slew_derate_from_library : 1;",
          "  default_max_transition : 1.5;",
          f"  voltage_map (VDD, {vdd});", "  voltage_map (VRET, 1.0);", "  voltage_map (VSS, 0);",
          "  lu_table_template (plaquad_delay) {", "    variable_1 : input_net_transition;",
          "    variable_2 : total_output_net_capacitance;",
          '    index_1 ("' + ", ".join(_f(s * 1e9) for s in SLEW) + '");',
          '    index_2 ("' + ", ".join(_f(x * 1e12) for x in LOAD) + '");', "  }",
          "  cell (plaquad) {", "    is_macro_cell : true;", "    dont_touch : true;", "    dont_use : true;",
          "    interface_timing : true;",
          "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
          "    pg_pin (VRET) {", "      voltage_name : VRET;", "      pg_type : backup_power;", "    }",
          "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }",
          f"    /* idle: all inputs 0, SLEEP 0; sleep: SLEEP 1 after the array rail settled (VDDA {lk['sleep_vdda']:.3f} V);",
          f"       VDD {lk['idle_vdd'] * 1e9:.3f} / {lk['sleep_vdd'] * 1e9:.3f} nA, VRET {lk['idle_vret'] * 1e9:.3f} / {lk['sleep_vret'] * 1e9:.3f} nA (idle / sleep) */",
          f"    cell_leakage_power : {_f(lk['p_idle'] * 1e9)};",
          "    leakage_power () {", '      when : "!SLEEP";', f"      value : {_f(lk['p_idle'] * 1e9)};", "    }",
          "    leakage_power () {", '      when : "SLEEP";', f"      value : {_f(lk['p_sleep'] * 1e9)};", "    }"]
    caps = {} if lonly else c["nldm"]["pin_cap"]
    n = None if lonly else c["nldm"]

    def cons(key, kind):
        v = c[key]
        note = " /* whole search range passed: bound */" if v.get("bounded") else ""
        return v["value"] * 1e9, note
    for p in pins_in:
        L += [f"    pin ({p}) {{", "      direction : input;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;"]
        if not lonly:
            L.append(f"      capacitance : {_f(caps[p] * 1e12, 5)};")
        if p == "CLK":
            L.append("      clock : true;")
            # the slowest CLK edge characterised (slower ones work at tt/ss/ff, views_char.slew_probe, but
            # the constraints were searched with a fast edge: views_char.SLEW)
            L.append(f"      max_transition : {_f(max(SLEW) * 1e9)};")
            if not lonly:
                L += [f"      min_period : {_f(c['min_period']['value'] * 1e9)};",
                      f"      min_pulse_width_high : {_f(c['min_high']['value'] * 1e9)};",
                      f"      min_pulse_width_low : {_f(c['min_low']['value'] * 1e9)};"]
                for when, key in (("CE & !WE", "e_read"), ("CE & WE", "e_write"), ("!CE", "e_idle_clk")):
                    L += ["      internal_power () {", f'        when : "{when}";',
                          "        rise_power (scalar) {", f'          values ("{_f(n[key] * 1e12)}");', "        }",
                          "        fall_power (scalar) {", '          values ("0.0000");', "        }", "      }"]
        elif not lonly:
            grp = {"CE": "ce", "WE": "we", "SLEEP": "sleep"}.get(p, "addr" if p.startswith("A") else "din")
            if grp == "sleep":
                s, ns_ = cons("sleep_setup", "setup")
                h, nh = cons("sleep_hold", "hold")
                L += ["      /* SLEEP falling before CLK rises: release (from a settled sleep) to the first access (recovery) */",
                      "      timing () {", "        related_pin : CLK;", "        timing_type : recovery_rising;"]
                L += _scalar("fall_constraint", s)[:-1] + ["        }" + ns_, "      }"]
                L += ["      /* SLEEP rising after CLK rises: a write started at that CLK edge still completes */",
                      "      timing () {", "        related_pin : CLK;", "        timing_type : hold_rising;"]
                L += _scalar("rise_constraint", h)[:-1] + ["        }" + nh, "      }"]
            else:
                for kind in ("setup", "hold"):
                    v, note = cons(f"{grp}_{kind}", kind)
                    L += ["      timing () {", "        related_pin : CLK;", f"        timing_type : {kind}_rising;"]
                    L += _scalar("rise_constraint", v)[:-1] + ["        }" + note]
                    L += _scalar("fall_constraint", v)[:-1] + ["        }", "      }"]
        L.append("    }")
    for b in range(NB):
        L += [f"    pin (DOUT{b}) {{", "      direction : output;", "      related_power_pin : VDD;",
              "      related_ground_pin : VSS;"]
        if not lonly:
            from plaquad.views.views_char import LOAD as LD
            L += [f"      max_capacitance : {_f(max(LD) * 1e12, 5)};",
                  "      timing () {", "        related_pin : CLK;", "        timing_type : rising_edge;"]
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(k, "plaquad_delay", n[k])
            L.append("      }")
        L.append("    }")
    L += ["  }", "}", ""]
    return "\n".join(L)


def write(corner: str, dest: Path = VIEWS, char_dir: Path | None = None) -> Path:
    """dest/plaquad__<corner>.lib, written whole (a temporary file beside it, checked by
    lib_problems, then renamed): a failed check leaves whatever file was there."""
    dest.mkdir(parents=True, exist_ok=True)
    p = dest / f"plaquad__{corner}.lib"
    txt = text(corner, char_dir)
    bad = lib_problems(txt, corner)
    if bad:
        raise LibertyProblems(f"{p.name}: the writer's output fails its check: " + "; ".join(bad))
    tmp = p.with_name(f".{p.name}.{os.getpid()}.tmp")
    tmp.write_text(txt)
    tmp.replace(p)
    return p


# ---- checker: the file an integrator loads, read back ------------------------------------------
class LibertyProblems(RuntimeError):
    pass


class Group:
    """A Liberty group `kind (args) { ... }`: its attributes in order and its sub-groups."""

    def __init__(self, kind: str, args: str, line: int):
        self.kind, self.args, self.line = kind, args.strip().strip('"'), line
        self.attrs: list[tuple[str, str]] = []
        self.groups: list[Group] = []

    def attr(self, name: str) -> str | None:
        return next((v for k, v in self.attrs if k == name), None)

    def sub(self, kind: str, args: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (args is None or g.args == args)]


_GROUP = re.compile(r"^(\w+)\s*\(([^()]*)\)\s*\{$")
_SIMPLE = re.compile(r"^(\w+)\s*:\s*(.+?)\s*;$")
_COMPLEX = re.compile(r"^(\w+)\s*\((.*)\)\s*;$")


def _statements(txt: str):
    """(line number, statement) of a Liberty text: comments blanked (newlines kept), lines ending
    in a backslash joined to the next."""
    txt = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), txt, flags=re.S)
    if "/*" in txt:
        yield txt[:txt.index("/*")].count("\n") + 1, "/* (comment not closed)"
        txt = txt[:txt.index("/*")]
    buf, start = "", 0
    for i, line in enumerate(txt.split("\n"), 1):
        s = line.strip()
        if not buf:
            start = i
        if s.endswith("\\"):
            buf += s[:-1] + " "
            continue
        s, buf = (buf + s).strip(), ""
        if s:
            yield start, s
    if buf.strip():
        yield start, buf.strip()


def parse_lib(txt: str) -> tuple[list[Group], list[str]]:
    """Top-level groups of a Liberty text and the problems met reading it (unparsable
    statements, a group not closed: a file cut short)."""
    top, stack, bad = [], [], []
    for n, s in _statements(txt):
        if m := _GROUP.match(s):
            g = Group(m.group(1), m.group(2), n)
            (stack[-1].groups if stack else top).append(g)
            stack.append(g)
        elif s == "}":
            if not stack:
                bad.append(f"line {n}: '}}' closes no group")
            else:
                stack.pop()
        elif m := (_SIMPLE.match(s) or _COMPLEX.match(s)):
            if not stack:
                bad.append(f"line {n}: attribute outside any group: {s[:60]!r}")
            else:
                stack[-1].attrs.append((m.group(1), m.group(2).strip()))
        else:
            bad.append(f"line {n}: unparsable: {s[:60]!r}")
    for g in stack:
        bad.append(f"group {g.kind} ({g.args}) opened at line {g.line} is not closed (file cut short)")
    return top, bad


def _numbers(v: str | None) -> list[float] | None:
    """The numbers of an attribute value (`0.5`, `"0.1, 0.2"`, `( "1, 2", "3, 4" )`); None when a
    field is not a number."""
    if v is None:
        return None
    fields = [f for f in re.split(r"[\s,\"()]+", v) if f]
    try:
        return [float(f) for f in fields] if fields else None
    except ValueError:
        return None


def _finite_attr(where: str, g: Group, name: str, count: int | None = None) -> list[str]:
    v = g.attr(name)
    if v is None:
        return [f"{where}: no {name}"]
    x = _numbers(v)
    if x is None:
        return [f"{where}: {name} is not a number ({v[:40]!r})"]
    if not all(math.isfinite(y) for y in x):
        return [f"{where}: {name} not finite ({v[:40]!r})"]
    if count is not None and len(x) != count:
        return [f"{where}: {name} has {len(x)} values, not {count}"]
    return []


def _constraint(where: str, pin: Group, ttype: str, parts: tuple[str, ...]) -> list[str]:
    t = [g for g in pin.sub("timing") if g.attr("timing_type") == ttype]
    if not t:
        return [f"{where}: no {ttype} timing group"]
    bad = [] if t[0].attr("related_pin") == "CLK" else [f"{where} {ttype}: related_pin is not CLK"]
    for part in parts:
        tab = t[0].sub(part)
        bad += [f"{where} {ttype}: no {part}"] if not tab else _finite_attr(f"{where} {ttype} {part}", tab[0], "values", 1)
    return bad


def lib_problems(txt: str, corner: str) -> list[str]:
    """What is wrong with a Liberty text of `corner` as the writer makes it: parsed whole (no
    unparsable statement, no group left open), one library plaquad__<corner> with cell plaquad,
    leakage (cell and per SLEEP state), every pin once with its direction; at a timing corner
    also pin capacitances, CLK's period and pulse widths, each input's setup/hold (SLEEP:
    recovery/hold) against CLK and each DOUT's four CLK tables of len(SLEW) x len(LOAD) values;
    every number finite."""
    from plaquad.views.views_char import LOAD, SLEW
    if not txt.strip():
        return ["empty file"]
    top, bad = parse_lib(txt)
    libs = [g for g in top if g.kind == "library"]
    if [g.args for g in libs] != [f"plaquad__{corner}"]:
        return bad + [f"library groups {[g.args for g in libs]}, not ['plaquad__{corner}']"]
    cells = libs[0].sub("cell", "plaquad")
    if len(cells) != 1:
        return bad + [f"{len(cells)} cell (plaquad) groups, not 1"]
    cell = cells[0]
    bad += _finite_attr("cell plaquad", cell, "cell_leakage_power")
    for when in ("!SLEEP", "SLEEP"):
        lp = [g for g in cell.sub("leakage_power") if g.attr("when") == f'"{when}"']
        bad += [f"cell plaquad: no leakage_power when {when}"] if not lp else _finite_attr(f"leakage_power {when}", lp[0], "value")
    timing = corner not in LEAKAGE_ONLY
    ins = ["CLK", "CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(NB)] + ["SLEEP"]
    outs = [f"DOUT{b}" for b in range(NB)]
    pins = {}
    for g in cell.sub("pin"):
        if g.args in pins:
            bad.append(f"pin {g.args}: twice")
        pins[g.args] = g
    bad += [f"pin {p}: not a pin of the macro" for p in pins if p not in ins + outs]
    for p in ins + outs:
        g = pins.get(p)
        if g is None:
            bad.append(f"pin {p}: missing")
            continue
        want = "input" if p in ins else "output"
        if g.attr("direction") != want:
            bad.append(f"pin {p}: direction {g.attr('direction')}, not {want}")
        if not timing:
            continue
        if p in ins:
            bad += _finite_attr(f"pin {p}", g, "capacitance")
        if p == "CLK":
            for a in ("min_period", "min_pulse_width_high", "min_pulse_width_low", "max_transition"):
                bad += _finite_attr("pin CLK", g, a)
            if len(g.sub("internal_power")) != 3:
                bad.append(f"pin CLK: {len(g.sub('internal_power'))} internal_power groups, not 3 (read, write, idle)")
        elif p == "SLEEP":
            bad += _constraint("pin SLEEP", g, "recovery_rising", ("fall_constraint",))
            bad += _constraint("pin SLEEP", g, "hold_rising", ("rise_constraint",))
        elif p in ins:
            for tt in ("setup_rising", "hold_rising"):
                bad += _constraint(f"pin {p}", g, tt, ("rise_constraint", "fall_constraint"))
        else:
            t = [x for x in g.sub("timing") if x.attr("timing_type") == "rising_edge"]
            if not t:
                bad.append(f"pin {p}: no rising_edge timing group (CLK -> {p})")
                continue
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                tab = t[0].sub(k)
                bad += [f"pin {p}: no {k} table"] if not tab else \
                    _finite_attr(f"pin {p} {k}", tab[0], "values", len(SLEW) * len(LOAD))
    return bad


def check_libs(corners, folder: Path = VIEWS) -> list[str]:
    """lib_problems of folder/plaquad__<corner>.lib for each corner, each named by its corner."""
    bad = []
    for c in corners:
        p = Path(folder) / f"plaquad__{c}.lib"
        if not p.exists():
            bad.append(f"{c}: {shown(p)} missing")
            continue
        bad += [f"{c}: {p.name}: {b}" for b in lib_problems(p.read_text(), c)]
    return bad


if __name__ == "__main__":
    import sys
    from plaquad.views.views_char import LIB_CORNERS
    for c in sys.argv[1:] or list(LIB_CORNERS):
        try:
            print(write(c))
        except IncompleteChar as e:
            print("not written:", e)
