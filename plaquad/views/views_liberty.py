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
OLD_CLOCK_TRIAL = "w a, w b, r a, r b"


class IncompleteChar(RuntimeError):
    pass


def load_char(corner: str, keys=None) -> dict:
    p = CHAR / corner / "char.json"
    if not p.exists():
        raise IncompleteChar(f"{corner}: not characterised ({p.relative_to(ROOT)} missing)")
    c = json.loads(p.read_text())
    keys = keys or (["leakage"] if corner in LEAKAGE_ONLY else TIMING_KEYS)
    bad = []
    for k in keys:
        v = c.get(k)
        if not v or v.get("error"):
            bad.append(f"{k}: {v.get('error') if v else 'missing'}")
        elif k == "nldm":
            if v["errors"]:
                bad.append(f"nldm: {v['errors'][:3]}")
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if any(x is None or not math.isfinite(x) for row in v[t] for x in row):
                    bad.append(f"nldm {t}: missing point")
        elif k == "leakage":
            if not all(math.isfinite(v[x]) for x in ("p_idle", "p_sleep")):
                bad.append("leakage: not finite")
        elif v.get("value") is None or not math.isfinite(v["value"]):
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
    if bad:
        raise IncompleteChar(f"{corner}: " + "; ".join(bad))
    return c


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


def text(corner: str) -> str:
    from plaquad.views.views_char import LIB_CORNERS, SLEW, LOAD
    model, temp, vdd, _ = LIB_CORNERS[corner]
    lonly = corner in LEAKAGE_ONLY
    c = load_char(corner)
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


def write(corner: str, dest: Path = VIEWS) -> Path:
    dest.mkdir(parents=True, exist_ok=True)
    p = dest / f"plaquad__{corner}.lib"
    p.write_text(text(corner))
    return p


if __name__ == "__main__":
    import sys
    from plaquad.views.views_char import LIB_CORNERS
    for c in sys.argv[1:] or list(LIB_CORNERS):
        try:
            print(write(c))
        except IncompleteChar as e:
            print("not written:", e)
