"""CACE datasheets of the Release 2b periphery blocks: `python -m plaquad.flow.periphery_cace` writes
blocks/<name>/cace/<name>.yaml and the xschem testbench templates in blocks/<name>/cace/templates/
for rowdec, control and header.

Each block is exercised alone (the DUT netlist CACE makes from xschem/<name>.sch) with ideal
sources and lumped loads in the testbench only. The system-level figures (bitline swing at SE
with a real column, write through the real path, header with the real 16x16 array) come from
the ngspice runner `plaquad.benches.bench_periphery` (CI). Limits of spec rows are read from
spec/spec.csv when the yaml is written, never typed here; the other limits are the block design
targets stated in the block READMEs. Generated files go to build/<name>/cace/.
"""
from __future__ import annotations

from pathlib import Path

from plaquad.flow import ngspice
from plaquad.flow.spec_check import load_spec, pick
from plaquad.flow.xsch import HDR, sym_pins

ROOT = Path(__file__).resolve().parents[2]


def _esc(text: str) -> str:
    return text.replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")


def tb_sch(dut: str, conn: dict, code: str) -> str:
    """An xschem testbench: the DUT symbol, a net label on each pin, stimuli in a code block."""
    pins = sym_pins(ROOT / "blocks" / dut / "xschem" / f"{dut}.sym")
    out = [HDR, f"C {{{dut}.sym}} 0 0 0 0 {{name=x1}}\n"]
    for i, (p, net) in enumerate(conn.items()):
        x, y = pins[p]
        out.append(f"C {{lab_pin.sym}} {x:g} {y:g} {2 if x > 0 else 0} 0 {{name=l{i} lab={net}}}\n")
    out.append(f"C {{code_shown.sym}} 300 -300 0 0 {{name=s1 only_toplevel=false value=\"{_esc(code)}\"}}\n")
    return "".join(out)


# the corner's kit models as the benches load them (ngspice.model_lib: 0.1 s instead of 6.5 s)
LIB = ngspice.cace_model_lib()

ROWDEC_TB = LIB + """
.include CACE{DUT_path}
.temp CACE{temperature}
Vdd VDD 0 CACE{vdd}
Vss VSS 0 0
Va0 A0 0 0
Va1 A1 0 0
Va2 A2 0 0
Va3 A3 0 0
Ven WLEN 0 PWL(0 0 1n 0 1.05n CACE{vdd} 3n CACE{vdd} 3.05n 0 1u 0)
""" + "\n".join(f"Cl{n} WL{n} 0 CACE{{cwl}}f" for n in range(16)) + """
.control
tran 2p 5n 0 20p
meas tran ten when v(WLEN)='CACE{vdd}/2' rise=1
meas tran twl when v(WL0)='CACE{vdd}/2' rise=1
meas tran t10 when v(WL0)='0.1*CACE{vdd}' rise=1
meas tran t90 when v(WL0)='0.9*CACE{vdd}' rise=1
""" + "\n".join(f"meas tran m{n} max v(WL{n}) from=0 to=5n" for n in range(1, 16)) + """
let dly = (twl - ten)
let rise = (t90 - t10)
let mx = 0
""" + "\n".join(f"if m{n} > mx\n  let mx = m{n}\nend" for n in range(1, 16)) + """
let frac = mx/CACE{vdd}
echo $&dly $&rise $&frac > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""

CONTROL_TB = LIB + """
.include CACE{DUT_path}
.temp CACE{temperature}
Vdd VDD 0 CACE{vdd}
Vss VSS 0 0
Vce CE 0 CACE{vdd}
Vclk CLK 0 PWL(0 0 2n 0 2.05n CACE{vdd} 7n CACE{vdd} 7.05n 0 12n 0 12.05n CACE{vdd} 17n CACE{vdd} 17.05n 0 1u 0)
Vwe WE 0 PWL(0 0 11n 0 11.05n CACE{vdd} 16n CACE{vdd} 16.05n 0 1u 0)
Crbl RBL 0 CACE{crbl}f
Cp PCHB 0 CACE{cout}f
Cs SE 0 CACE{cout}f
Cw WEN_DRV 0 CACE{cout}f
Cl LHOLD 0 CACE{cout}f
Ce WLEN 0 CACE{cwlen}f
.control
tran 5p 20n 0 20p
meas tran tclk when v(CLK)='CACE{vdd}/2' rise=1
meas tran twr when v(WLEN)='CACE{vdd}/2' rise=1
meas tran twf when v(WLEN)='CACE{vdd}/2' fall=1
meas tran tse when v(SE)='CACE{vdd}/2' rise=1
meas tran tpr when v(PCHB)='CACE{vdd}/2' rise=1
meas tran tw2r when v(WLEN)='CACE{vdd}/2' rise=2
meas tran tw2f when v(WLEN)='CACE{vdd}/2' fall=2
meas tran sew max v(SE) from=12n to=17n
let clk2wl = (twr - tclk)
let wl2se = (tse - twr)
let wpulse = (tw2f - tw2r)
let order = (twr - tpr)
let sefrac = sew/CACE{vdd}
echo $&clk2wl $&wl2se $&wpulse $&order $&sefrac > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""

HEADER_TB = LIB + """
.include CACE{DUT_path}
.temp CACE{temperature}
Vdd VDD 0 CACE{vdd}
Vss VSS 0 0
Vret VRET 0 1.0
Vsl SLEEP 0 PWL(0 0 5n 0 5.05n CACE{vdd} 2005n CACE{vdd} 2005.05n 0 3u 0)
Cva VDDA 0 CACE{cvdda}p
Rva VDDA 0 CACE{rleak}
.control
tran 50p 2020n 0 0.5n
meas tran tsr when v(SLEEP)='CACE{vdd}/2' rise=1
meas tran ten when v(VDDA)=1.05 fall=1
let entry = (ten - tsr)
meas tran vsl avg v(VDDA) from=1900n to=2000n
meas tran tsl when v(SLEEP)='CACE{vdd}/2' fall=1
meas tran t95 when v(VDDA)='0.95*CACE{vdd}' rise=1 td=2005n
let wake = (t95 - tsl)
echo $&wake $&vsl $&entry > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""
# The array's leakage on VDDA asleep, as the header datasheet's load resistor at VRET = 1.0 V, per
# temperature: 2x the largest over tt/ss/ff measured on the real 16 x 16 array at 1.0 V
# (bench_header.array_leak, table in reports/header.md): -40 C 1.63 nA (ff), 27 C 33.9 nA (ff),
# 125 C 3.58 uA (ff). One temperature-independent 1 uA (the earlier load) was 600x the real array's
# leakage at -40 C, where the retention pfet is weakest (206 kohm at ss -40 C 1.98 V), and below it
# at 125 C.
HEADER_LEAK = (("m40", -40, 2 * 1.63e-9), ("27", 27, 2 * 33.9e-9), ("125", 125, 2 * 3.58e-6))
# Sleep entry limit of the header's datasheet: read from bench_header.ENTRY_MAX_PVT in write() (its
# hand analysis there and in blocks/header/README.md 'Sleep entry time'); the bench's own grid
# (3 pF, no leakage) is the pessimistic sign-off of the same figure.

def conditions(temps: str = "-40, 27, 125") -> str:
    """The PVT conditions block every block datasheet sweeps (corner x supply x temperature)."""
    return f"""    conditions:
      corner:
        enumerate: [tt, ss, ff]
      vdd:
        description: supply
        unit: V
        enumerate: [1.62, 1.8, 1.98]
      temperature:
        description: ambient
        unit: °C
        enumerate: [{temps}]
"""


PVT = conditions()


def head(name: str, desc: str, pins: list[tuple]) -> str:
    s = [f"# CACE datasheet of {name}: written by `python -m plaquad.flow.periphery_cace` (limits of spec",
         "# rows from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3",
         f"name: {name}", f"description: {desc}", "PDK: sky130A", "cace_format: 5.2",
         "authorship:", "  designer: Plaquad periphery (Release 2b)",
         "paths:", "  root: ..", "  schematic: xschem", "  templates: cace/templates",
         f"  netlist: ../../build/{name}/cace/netlist", f"  runs: ../../build/{name}/cace/runs",
         "pins:"]
    for p, d, dp in pins:
        s += [f"  {p}:", f"    description: \"{dp}\"", f"    direction: {d}"]
    s += ["default_conditions:", "  corner:", "    typical: tt", "  vdd:", "    unit: V",
          "    typical: 1.8", "  temperature:", "    unit: °C", "    typical: 27"]
    return "\n".join(s) + "\n"


ROWDEC_PINS_DOC = ([(f"A{i}", "input", f"row address bit {i} (latched outside)") for i in range(4)]
                   + [("WLEN", "input", "word-line enable from control (WL<n> = decode(A) & WLEN)")]
                   + [(f"WL{n}", "output", f"word line of row {n}") for n in range(16)]
                   + [("VDD", "inout", "1.8 V periphery supply"), ("VSS", "inout", "ground")])
CONTROL_PINS_DOC = [
    ("CLK", "input", "clock; a cycle starts on the rising edge when CE is high"),
    ("CE", "input", "chip enable, sampled at the CLK rising edge"),
    ("WE", "input", "write enable, latched at the cycle start (1 = write)"),
    ("PCHB", "output", "bitline precharge, active low (high = precharge off)"),
    ("WLEN", "output", "word-line enable to rowdec"),
    ("SE", "output", "sense enable, rises from the replica in reads, falls with CLK"),
    ("WEN_DRV", "output", "write-driver enable, high while the precharge is off in a write"),
    ("LHOLD", "output", "address/data input latches: transparent when low, hold when high"),
    ("RBL", "inout", "replica bitline (observation; carries its wire in layout)"),
    ("VDD", "inout", "1.8 V periphery supply"), ("VSS", "inout", "ground")]
HEADER_PINS_DOC = [
    ("SLEEP", "input", "1 = sleep: main header off, VDDA held from VRET"),
    ("VDDA", "inout", "gated array supply"),
    ("VRET", "inout", "1.0 V retention rail (chip level)"),
    ("VDD", "inout", "1.8 V supply"), ("VSS", "inout", "ground")]


def write() -> None:
    spec = {r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}
    wake_lim = max(pick(spec["wake_time"]["lim"], c) for c in ("tt", "ss", "ff"))
    from plaquad.benches.bench_header import ENTRY_MAX_PVT
    HEADER_ENTRY_MAX_NS = ENTRY_MAX_PVT * 1e9
    wt_min = min(pick(spec["write_time"]["lim"], c) for c in ("tt", "ss", "ff"))

    d = ROOT / "blocks/rowdec/cace"
    (d / "templates").mkdir(parents=True, exist_ok=True)
    conn = {p: p for p, _, _ in ROWDEC_PINS_DOC}
    (d / "templates/tb_cace_rowdec.sch").write_text(tb_sch("rowdec", conn, ROWDEC_TB))
    y = head("rowdec", "4 -> 16 row decoder (2x 2->4 predecode, NAND3 + WL driver per row)", ROWDEC_PINS_DOC)
    y += f"""parameters:
  wl_drive:
    display: WLEN to WL0 with the word-line load lumped (cwl), one-hot
    description: address 0000, WLEN pulse; WL0 rises, every other WL stays low (block design targets)
    spec:
      t_wlen_wl:
        display: WLEN 50 % to WL0 50 %
        unit: ns
        maximum:
          value: 0.25
      t_wl_rise:
        display: WL0 10-90 % rise
        unit: ns
        maximum:
          value: 0.25
      other_wl_max:
        display: highest unselected WL, fraction of VDD
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: tb_cace_rowdec.sch
        format: ascii
        suffix: .data
        variables: [t_wlen_wl, t_wl_rise, other_wl_max]
{PVT}      cwl:
        description: word-line load per row (16 cells' gates + extracted wiring, C_WL measured in tb_rowdec), fF
        typical: 60
"""
    (d / "rowdec.yaml").write_text(y)

    d = ROOT / "blocks/control/cace"
    (d / "templates").mkdir(parents=True, exist_ok=True)
    conn = {p: p for p, _, _ in CONTROL_PINS_DOC}
    (d / "templates/tb_cace_control.sch").write_text(tb_sch("control", conn, CONTROL_TB))
    y = head("control", "self-timed control with replica column (QCCM12T replica cells)", CONTROL_PINS_DOC)
    y += f"""parameters:
  sequence:
    display: read then write cycle, outputs lumped (block-level view; the real-column swing is in plaquad.benches.bench_periphery)
    description: CLK rise with CE; cycle 1 read, cycle 2 write
    spec:
      t_clk_wlen:
        display: CLK 50 % to WLEN 50 % (read)
        unit: ns
        maximum:
          value: 1.0
      t_wlen_se:
        display: WLEN 50 % to SE 50 % (read)
        unit: ns
        typical:
          value: any
      wlen_write_pulse:
        display: WLEN pulse in a write, over the PVT product >= the smallest write-time limit (the per-corner check, WL pulse >= that corner's limit, is in plaquad.benches.bench_periphery tb_replica)
        unit: ns
        minimum:
          value: {wt_min:g}
      pchb_before_wlen:
        display: PCHB rise to WLEN rise (precharge off first)
        unit: ns
        minimum:
          value: 0
      se_in_write:
        display: SE maximum during the write, fraction of VDD
        maximum:
          value: 0.1
    tool:
      ngspice:
        template: tb_cace_control.sch
        format: ascii
        suffix: .data
        variables: [t_clk_wlen, t_wlen_se, wlen_write_pulse, pchb_before_wlen, se_in_write]
{PVT}      crbl:
        description: replica bitline wiring (16 cells, extracted), fF
        typical: 30
      cout:
        description: load on PCHB / SE / WEN_DRV / LHOLD, fF
        typical: 70
      cwlen:
        description: WLEN load (16 rowdec NAND3 inputs + wire), fF
        typical: 50
"""
    (d / "control.yaml").write_text(y)

    d = ROOT / "blocks/header/cace"
    (d / "templates").mkdir(parents=True, exist_ok=True)
    conn = {p: p for p, _, _ in HEADER_PINS_DOC}
    (d / "templates/tb_cace_header.sch").write_text(tb_sch("header", conn, HEADER_TB))
    y = head("header", "pfet power-gating header with 1.0 V retention rail", HEADER_PINS_DOC)
    y += "parameters:\n"
    for key, temp, i_leak in HEADER_LEAK:
        y += f"""  sleep_wake_{key}:
    display: sleep entry, sleep level and header-only wake at {temp} C on a lumped array load
    description: SLEEP high 2 us, then low; entry = SLEEP 50 % rise to VDDA within 50 mV of VRET (limit and its reason in blocks/header/README.md 'Sleep entry time'); VDDA in sleep = mean over the last 100 ns of the sleep; wake = SLEEP 50 % fall to VDDA at 95 % VDD (spec row wake_time, header part); array leakage at {temp} C as a resistor (HEADER_LEAK in plaquad/flow/periphery_cace.py)
    spec:
      wake:
        display: header wake
        unit: ns
        maximum:
          value: {wake_lim:g}
      vdda_sleep:
        display: VDDA in sleep (after the entry)
        unit: V
        minimum:
          value: 0.95
        maximum:
          value: 1.05
      entry:
        display: sleep entry (SLEEP to VDDA within 50 mV of VRET)
        unit: ns
        maximum:
          value: {HEADER_ENTRY_MAX_NS:g}
    tool:
      ngspice:
        template: tb_cace_header.sch
        format: ascii
        suffix: .data
        variables: [wake, vdda_sleep, entry]
{conditions(str(temp))}      cvdda:
        description: array supply capacitance (256 cells + wiring), pF
        typical: 2.2
      rleak:
        description: array leakage at {temp} C as a resistor at 1.0 V ({i_leak * 1e9:.3g} nA), ohm
        typical: {1.0 / i_leak:.4g}
"""
    (d / "header.yaml").write_text(y)


if __name__ == "__main__":
    write()
