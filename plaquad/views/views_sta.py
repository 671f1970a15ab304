"""Client checks of the Liberty views with OpenSTA: read a .lib (any warning is a failure), and
time a tiny design - sky130_fd_sc_hd flops launching every macro input and capturing every DOUT -
at a corner (the kit's hd Liberty nearest to the macro's corner: hd has tt_025C_1v80,
ss_100C_1v60, ff_n40C_1v95; no 125 C / 1.62 V / 1.98 V).
"""
from __future__ import annotations

import re
from pathlib import Path

from plaquad.flow import tool_run
from plaquad.flow.netlist import pdk_root

HD_LIB = {"tt_025C_1v80": "tt_025C_1v80", "ss_125C_1v62": "ss_100C_1v60", "ff_n40C_1v98": "ff_n40C_1v95"}
INPUTS = ["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(8)]


def hd_lib(corner: str) -> Path:
    return pdk_root() / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{HD_LIB[corner]}.lib"


def sta(script: str, cwd: Path, guard: float = tool_run.GUARD_SHORT) -> str:
    """OpenSTA on `script` in cwd; its output (the caller reads it). tool_run.TimedOut at the hang guard."""
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "run.tcl").write_text(script)
    r = tool_run.run(["sta", "-no_splash", "-exit", "run.tcl"], cwd=cwd, guard=guard)
    out = r.stdout + r.stderr
    (cwd / "sta.log").write_text(out)
    return out


def read_warnings(lib: Path, cwd: Path) -> list[str]:
    """Lines of OpenSTA's output on `read_liberty lib` that are warnings or errors."""
    out = sta(f"read_liberty {Path(lib).resolve()}\n", cwd)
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


def time_tiny(lib: Path, corner: str, cwd: Path, period: float, hold_buffers: bool = True) -> dict:
    """Slack of the worst setup (max) and hold (min) path of the tiny design, and whether the
    worst max path goes through the macro's CLK -> DOUT arc; all output kept."""
    lib = Path(lib).resolve()          # OpenSTA runs in cwd
    cwd.mkdir(parents=True, exist_ok=True)
    (cwd / "tiny.v").write_text(tiny_design(hold_buffers))
    out = sta("\n".join([
        f"read_liberty {hd_lib(corner)}", f"read_liberty {lib}", "read_verilog tiny.v", "link_design tiny",
        f"create_clock -name clk -period {period} [get_ports clk]",
        "set_input_delay 0 -clock clk [get_ports d*]", "set_output_delay 0 -clock clk [get_ports q*]",
        "report_checks -path_delay max -fields {slew cap} -digits 4 -group_path_count 1",
        "report_checks -path_delay min -digits 4",
        "report_checks -path_delay max -from [get_pins u_mem/CLK] -digits 4",
        "report_checks -path_delay max -to [get_pins u_mem/A0] -digits 4",
        "report_checks -path_delay min -to [get_pins u_mem/A0] -digits 4",
        "report_check_types -max_slew -max_capacitance -violators",
        "report_wns", "report_tns", ""]), cwd)
    slacks = [float(x) for x in re.findall(r"^\s*(-?\d+\.\d+)\s+slack", out, re.M)]
    return dict(out=out, slacks=slacks, warnings=[l for l in out.splitlines() if re.search(r"warning|error", l, re.I)],
                through_macro="u_mem/DOUT" in out, to_macro="u_mem/A0" in out)
