"""Client checks of the Liberty views with OpenSTA: read a .lib (any warning is a failure), and
time a tiny design - sky130_fd_sc_hd flops launching every macro input and capturing every DOUT -
at a corner (the kit's hd Liberty nearest to the macro's corner: hd has tt_025C_1v80,
ss_100C_1v60, ff_n40C_1v95; no 125 C / 1.62 V / 1.98 V).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from plaquad.flow import tool_run
from plaquad.flow.netlist import pdk_root

HD_LIB = {"tt_025C_1v80": "tt_025C_1v80", "ss_125C_1v62": "ss_100C_1v60", "ff_n40C_1v98": "ff_n40C_1v95"}
INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(8)]


def hd_lib(corner: str) -> Path:
    return pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{HD_LIB[corner]}.lib"


class StaFailed(RuntimeError):
    """OpenSTA did not run to the end of its script, or its report lacks a part that is read."""


END = "PLAQUAD_END"          # printed by the script's last line: output without it was cut short
SECTION = "PLAQUAD_SECTION"  # printed before each report the caller reads


def sta(script: str, cwd: Path, guard: float = tool_run.GUARD_SHORT) -> str:
    """OpenSTA on `script` in cwd; its output (also kept as sta.log, written anew: a log of an
    earlier run is deleted first). Raises StaFailed on a non-zero exit status or an output that
    does not reach the script's end; tool_run.TimedOut at the hang guard."""
    import shutil
    cwd.mkdir(parents=True, exist_ok=True)
    log = cwd / "sta.log"
    log.unlink(missing_ok=True)
    if not shutil.which("sta"):
        raise StaFailed("OpenSTA (sta) is not on PATH")
    (cwd / "run.tcl").write_text(script.rstrip("\n") + f'\nputs "{END}"\n')
    r = tool_run.run(["sta", "-no_splash", "-exit", "run.tcl"], cwd=cwd, guard=guard)
    out = r.stdout + r.stderr
    log.write_text(out)
    tail = out.strip()[-1500:] or "no output"
    if r.returncode != 0:
        raise StaFailed(f"sta exited {r.returncode} on {cwd / 'run.tcl'}: {tail}")
    if END not in r.stdout.splitlines():
        raise StaFailed(f"sta output stops before the end of its script (no {END} line) in {cwd}: {tail}")
    return out


def read_warnings(lib: Path, cwd: Path) -> list[str]:
    """Lines of OpenSTA's output on `read_liberty lib` that are warnings or errors. Raises
    StaFailed when sta fails or loaded no library (the one it loaded is printed and checked)."""
    out = sta(f"read_liberty {Path(lib).resolve()}\n"
              f'foreach l [get_libs *] {{ puts "{SECTION} library [get_name $l]" }}\n', cwd)
    libs = re.findall(rf"^{SECTION} library (\S+)$", out, re.M)
    if len(libs) != 1:
        raise StaFailed(f"sta loaded {len(libs)} libraries from {Path(lib).name}, not 1: {out.strip()[-1500:]}")
    return [l for l in out.splitlines() if re.search(r"warning|error", l, re.I)]


# hold-fixing delay cells per macro input in the tiny design: two, since the extracted macro's
# ADDR/DIN/WE hold at ff -40 C (0.70 ns) exceeds an hd dfxtp_1 clock-to-Q plus one
# dlygate4sd3_1 there (hold slack -0.13 ns measured with one; the schematic macro's 0.19 ns
# needed one); setup keeps > 7 ns of slack at the 10 ns clock at every corner with two
N_HOLD_BUF = 2


def tiny_design(hold_buffers: bool = True) -> str:
    """15 launch flops -> the macro's inputs, DOUT -> 8 capture flops, all on one clock.
    With hold_buffers, N_HOLD_BUF sky130_fd_sc_hd__dlygate4sd3_1 in series sit between each launch
    flop and the macro input, as an integrator's hold fixing puts it: the macro's ADDR/DIN/WE hold on the
    extracted macro (0.6-1.1 ns over tt/ss/ff, views/README.md) exceeds an hd dfxtp_1's clock-to-Q
    at every corner, so a bare flop-to-macro path fails hold (spec/open_items.csv `input_hold`)."""
    L = ["module tiny (input clk, input [14:0] d, output [7:0] q);",
         "  wire [14:0] m, f;", "  wire [7:0] o;"]
    for i in range(15):
        if hold_buffers:
            L.append(f"  sky130_fd_sc_hd__dfxtp_1 fin{i} (.CLK(clk), .D(d[{i}]), .Q(f[{i}]));")
            nets = [f"f[{i}]"] + [f"h{k}_{i}" for k in range(1, N_HOLD_BUF)] + [f"m[{i}]"]
            L += [f"  wire {n};" for n in nets[1:-1]]
            for k in range(N_HOLD_BUF):
                L.append(f"  sky130_fd_sc_hd__dlygate4sd3_1 hb{i}_{k} (.A({nets[k]}), .X({nets[k + 1]}));")
        else:
            L.append(f"  sky130_fd_sc_hd__dfxtp_1 fin{i} (.CLK(clk), .D(d[{i}]), .Q(m[{i}]));")
    conn = ", ".join(f".{p}(m[{i}])" for i, p in enumerate(INPUTS))
    conn += ", .SLEEP(1'b0), " + ", ".join(f".DOUT{b}(o[{b}])" for b in range(8))
    L.append(f"  plaquad u_mem (.CLK(clk), {conn});")
    for b in range(8):
        L.append(f"  sky130_fd_sc_hd__dfxtp_1 fout{b} (.CLK(clk), .D(o[{b}]), .Q(q[{b}]));")
    L.append("endmodule")
    return "\n".join(L) + "\n"


# the reports of the tiny design: (name, OpenSTA command); each report_checks must end in one slack
REPORTS = [("max", "report_checks -path_delay max -fields {slew cap} -digits 4 -group_path_count 1"),
           ("min", "report_checks -path_delay min -digits 4"),
           ("max_from_clk", "report_checks -path_delay max -from [get_pins u_mem/CLK] -digits 4"),
           ("max_to_a0", "report_checks -path_delay max -to [get_pins u_mem/A0] -digits 4"),
           ("min_to_a0", "report_checks -path_delay min -to [get_pins u_mem/A0] -digits 4"),
           ("limits", "report_check_types -max_slew -max_capacitance -violators"),
           ("totals", "report_wns\nreport_tns")]
_SLACK = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


def sections(out: str) -> dict[str, str]:
    """The output of each report, by the name its SECTION line gives."""
    parts = re.split(rf"^{SECTION} (\S+)\n", out, flags=re.M)
    return {parts[i]: parts[i + 1] for i in range(1, len(parts) - 1, 2)}


def _slack(name: str, text: str) -> float:
    """The one slack of a report_checks section; StaFailed names what is missing or unreadable."""
    lines = [l for l in text.splitlines() if re.search(r"\bslack\b", l)]
    if not lines:
        raise StaFailed(f"report {name}: no slack line" + (" (No paths found)" if "No paths" in text else ""))
    if len(lines) != 1:
        raise StaFailed(f"report {name}: {len(lines)} slack lines, not 1")
    m = _SLACK.match(lines[0])
    try:
        v = float(m.group(1)) if m else None
    except ValueError:
        v = None
    if v is None or not math.isfinite(v):
        raise StaFailed(f"report {name}: unreadable slack line {lines[0].strip()!r}")
    return v


def parse_tiny(out: str) -> dict:
    """Slacks of the tiny design's reports (REPORTS) from OpenSTA's output: every report present,
    each report_checks with one finite slack, wns and tns lines; else StaFailed naming the part."""
    sec = sections(out)
    missing = [n for n, _ in REPORTS if n not in sec]
    if missing:
        raise StaFailed(f"sta report lacks the part(s) {missing} (output cut short?)")
    slack = {n: _slack(n, sec[n]) for n, cmd in REPORTS if cmd.startswith("report_checks")}
    for k in ("wns", "tns"):
        m = re.search(rf"^{k} max (\S+)\s*$", sec["totals"], re.M)
        try:
            ok = m is not None and math.isfinite(float(m.group(1)))
        except ValueError:
            ok = False
        if not ok:
            raise StaFailed(f"report totals: no readable '{k} max' line")
    return slack


def time_tiny(lib: Path, corner: str, cwd: Path, period: float, hold_buffers: bool = True) -> dict:
    """Slack of the worst setup (max) and hold (min) path of the tiny design, and whether the
    worst max path goes through the macro's CLK -> DOUT arc; all output kept. StaFailed when sta
    fails or a report is missing or unreadable."""
    from plaquad.views.views_liberty import lib_problems
    lib = Path(lib).resolve()          # OpenSTA runs in cwd
    if not lib.exists():
        raise StaFailed(f"no Liberty file {lib}")
    # OpenSTA reads a NaN in a table, or a pin without its setup/hold group, without a word: the
    # slacks of such a file would be a pass of checks that were never made
    bad = lib_problems(lib.read_text(), corner)
    if bad:
        raise StaFailed(f"{lib.name} fails the Liberty check: " + "; ".join(bad[:5]))
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "tiny.v").write_text(tiny_design(hold_buffers))
    script = [f"read_liberty {hd_lib(corner)}", f"read_liberty {lib}", "read_verilog tiny.v", "link_design tiny",
              f"create_clock -name clk -period {period} [get_ports clk]",
              "set_input_delay 0 -clock clk [get_ports d*]", "set_output_delay 0 -clock clk [get_ports q*]"]
    for name, cmd in REPORTS:
        script += [f'puts "{SECTION} {name}"', cmd]
    out = sta("\n".join(script) + "\n", cwd)
    slack = parse_tiny(out)
    return dict(out=out, slacks=list(slack.values()), slack=slack,
                warnings=[l for l in out.splitlines() if re.search(r"warning|error", l, re.I)],
                through_macro="u_mem/DOUT" in out, to_macro="u_mem/A0" in out)


def bare_hold_slack(lib: Path, corner: str, cwd: Path) -> float:
    """Worst hold slack (ns) of the tiny design without hold buffers at a 10 ns clock: the hold
    (min) reports' slacks. StaFailed when it cannot be had (no sta, no hd Liberty for the
    corner, a missing Liberty file, a failed run or an unreadable report)."""
    if corner not in HD_LIB:
        raise StaFailed(f"{corner}: no sky130_fd_sc_hd Liberty to time the tiny design with")
    r = time_tiny(lib, corner, cwd, 10.0, hold_buffers=False)
    return min(r["slack"]["min"], r["slack"]["min_to_a0"])
