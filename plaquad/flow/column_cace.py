"""CACE datasheets of the column blocks: `python -m plaquad.flow.column_cace` writes
blocks/<name>/cace/<name>.yaml and its xschem testbench templates (blocks/<name>/cace/templates/).

The block benches here exercise each block alone (the DUT netlist that CACE makes from
xschem/<name>.sch) with ideal sources in the testbench only:
  senseamp  offset: 40 fixed-seed mismatch runs in one ngspice process (setseed + mc_source),
            bisection per seed, result |mean| + 3 sigma - the same definition as the spec row.
  colpath   write pull-down of a loaded bitline through write driver + write mux, and the
            precharge restore of a fully discharged bitline (block design targets).
The column-level spec rows (read access, swing, write time with cells, disturb) come from the
column bench `plaquad.benches.bench_column` (ngspice runner, CI). Limits of spec rows are read from
spec/spec.csv when the yaml is written, never typed here. Generated files (runs, netlists) go
to build/<name>/cace/.
"""
from __future__ import annotations

from pathlib import Path

from plaquad.flow.periphery_cace import PVT
from plaquad.flow import ngspice
from plaquad.flow.spec_check import load_spec, pick
from plaquad.flow.xsch import HDR, sym_pins

ROOT = Path(__file__).resolve().parents[2]


def _esc(text: str) -> str:
    """Text for an xschem attribute value: quotes, braces, backslashes escaped."""
    return text.replace("\\", "\\\\").replace('"', '\\"').replace("{", "\\{").replace("}", "\\}")


def tb_sch(dut: str, conn: dict, code: str) -> str:
    """An xschem testbench: the DUT symbol (by name: CACE supplies it as a primitive and the
    netlist through CACE{DUT_path}), a net label on each pin, the stimuli in a code block."""
    pins = sym_pins(ROOT / "blocks" / dut / "xschem" / f"{dut}.sym")
    out = [HDR, f"C {{{dut}.sym}} 0 0 0 0 {{name=x1}}\n"]
    for i, (p, net) in enumerate(conn.items()):
        x, y = pins[p]
        out.append(f"C {{lab_pin.sym}} {x:g} {y:g} {2 if x > 0 else 0} 0 {{name=l{i} lab={net}}}\n")
    # CACE tokens keep their braces escaped as CACE\{name\} inside the attribute
    body = _esc(code)
    out.append(f"C {{code_shown.sym}} 300 -300 0 0 {{name=s1 only_toplevel=false value=\"{body}\"}}\n")
    return "".join(out)


# the corner's kit models as the benches load them (ngspice.model_lib: 0.1 s instead of 6.5 s)
LIB = ngspice.cace_model_lib()

# Monte Carlo: the kit's whole section (its random draws depend on everything parsed)
LIB_MM = ".lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/combined/sky130.lib.spice CACE{corner}_mm"
SA_OFFSET = LIB_MM + """
.include CACE{DUT_path}
.temp CACE{temperature}
Vdd VDD 0 CACE{vdd}
Vss VSS 0 0
Vcm cm 0 'CACE{vdd}-0.1'
Vp INP cm dc 0
Vn cm INN dc 0
Vse SE 0 PULSE(0 CACE{vdd} 0.3n 50p 50p 10n 20n)
Cl1 DOUT 0 10f
Cl2 DOUTB 0 10f
.control
let k = 1
let s1 = 0
let s2 = 0
dowhile k <= CACE{seeds}
  setseed $&k
  mc_source
  set lo = -0.1
  set hi = 0.1
  let it = 0
  dowhile it < 10
    let mid = ($lo + $hi)/2
    let h = mid/2
    alter vp dc = $&h
    alter vn dc = $&h
    tran 5p 2.5n
    meas tran va find v(DOUT) at=2.4n
    meas tran vb find v(DOUTB) at=2.4n
    if va > vb
      set hi = $&mid
    else
      set lo = $&mid
    end
    let it = it + 1
  end
  let off = ($lo + $hi)/2
  let s1 = s1 + off
  let s2 = s2 + off*off
  let k = k + 1
end
let n = CACE{seeds}
let mu = s1 / n
let sd = sqrt((s2 - n*mu*mu)/(n-1))
let row = abs(mu) + 3*sd
let mum = mu
let sdm = sd
echo $&row $&mum $&sdm > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""

CP_WRITE = LIB + """
.include CACE{DUT_path}
.temp CACE{temperature}
Vdd VDD 0 CACE{vdd}
Vss VSS 0 0
Vpchb PCHB 0 PWL(0 0 1n 0 1.05n CACE{vdd} 3n CACE{vdd} 3.05n 0)
Vrs0 RSELB0 0 CACE{vdd}
Vrs1 RSELB1 0 CACE{vdd}
Vws0 WSEL0 0 PWL(0 0 1.1n 0 1.15n CACE{vdd} 2.9n CACE{vdd} 2.95n 0)
Vws1 WSEL1 0 0
Vwen WEN 0 PWL(0 0 1.1n 0 1.15n CACE{vdd} 2.9n CACE{vdd} 2.95n 0)
Vdin DIN 0 0
Cb0 BL0 0 CACE{cbl}f
Cb1 BLN0 0 CACE{cbl}f
Cb2 BL1 0 CACE{cbl}f
Cb3 BLN1 0 CACE{cbl}f
.control
tran 5p 5n
meas tran tw when v(WSEL0)='CACE{vdd}/2' rise=1
meas tran tf when v(BL0)='0.1*CACE{vdd}' fall=1
meas tran tp when v(PCHB)='CACE{vdd}/2' fall=1
meas tran tr when v(BL0)='0.9*CACE{vdd}' rise=1
meas tran vh find v(BLN0) at=2.8n
let wr = tf - tw
let pc = tr - tp
let hold = vh/CACE{vdd}
echo $&wr $&pc $&hold > CACE{simpath}/CACE{filename}_CACE{N}.data
.endc
"""



def header(name: str, desc: str, pins: list[tuple]) -> str:
    s = [f"# CACE datasheet of {name}: written by `python -m plaquad.flow.column_cace` (limits of spec rows",
         "# from spec/spec.csv). Run from blocks/<name>: cace cace/<name>.yaml -s schematic -j 3",
         f"name: {name}", f"description: {desc}", "PDK: sky130A", "cace_format: 5.2",
         "authorship:", "  designer: Plaquad column (Release 2a)",
         "paths:", "  root: ..", "  schematic: xschem", "  templates: cace/templates",
         f"  netlist: ../../build/{name}/cace/netlist", f"  runs: ../../build/{name}/cace/runs",
         "pins:"]
    for p, d, desc_p in pins:
        s += [f"  {p}:", f"    description: {desc_p}", f"    direction: {d}"]
    s += ["default_conditions:", "  corner:", "    typical: tt", "  vdd:", "    unit: V",
          "    typical: 1.8", "  temperature:", "    unit: °C", "    typical: 27"]
    return "\n".join(s) + "\n"


def write() -> None:
    spec = {r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}
    off_lim = max(pick(spec["sense_offset_3sigma"]["lim"], c) for c in ("tt", "ss", "ff"))

    d = ROOT / "blocks/senseamp/cace"
    (d / "templates").mkdir(parents=True, exist_ok=True)
    conn = {p: p for p in ("SE", "INP", "INN", "DOUT", "DOUTB", "VDD", "VSS")}
    (d / "templates/tb_cace_offset.sch").write_text(tb_sch("senseamp", conn, SA_OFFSET))
    y = header("senseamp", "StrongARM latch sense amplifier (SE evaluates; DOUT=1 when INP>INN)", [
        ("SE", "input", "sense enable, high evaluates, low resets (DOUT=DOUTB=0)"),
        ("INP", "input", "from the selected BL through the read mux"),
        ("INN", "input", "from the selected BLN through the read mux"),
        ("DOUT", "output", "data out (stored bit)"), ("DOUTB", "output", "complement"),
        ("VDD", "inout", "1.8 V"), ("VSS", "inout", "ground")])
    y += f"""parameters:
  sense_offset:
    display: input offset, abs(mean) + 3 sigma over fixed-seed mismatch runs
    description: spec row sense_offset_3sigma (limit from spec/spec.csv); input common mode VDD-0.1 V
    spec:
      offset_row:
        display: abs(mean)+3sigma
        unit: mV
        maximum:
          value: {off_lim:g}
      offset_mean:
        display: mean
        unit: mV
        typical:
          value: any
      offset_sigma:
        display: sigma
        unit: mV
        typical:
          value: any
    tool:
      ngspice:
        template: tb_cace_offset.sch
        format: ascii
        suffix: .data
        variables: [offset_row, offset_mean, offset_sigma]
{PVT}      seeds:
        description: fixed seeds 1..N in one ngspice process
        typical: 40
"""
    (d / "senseamp.yaml").write_text(y)

    d = ROOT / "blocks/colpath/cace"
    (d / "templates").mkdir(parents=True, exist_ok=True)
    conn = {p: p for p in ("PCHB", "RSELB0", "RSELB1", "WSEL0", "WSEL1", "WEN", "DIN", "BL0", "BLN0",
                           "BL1", "BLN1", "SAIN", "SAINB", "VDD", "VSS")}
    (d / "templates/tb_cace_write.sch").write_text(tb_sch("colpath", conn, CP_WRITE))
    y = header("colpath", "precharge/equalise, 2:1 column mux (pfet read, nfet write), write driver", [
        ("PCHB", "input", "precharge + equalise, active low"),
        ("RSELB0", "input", "read select column 0, active low"),
        ("RSELB1", "input", "read select column 1, active low"),
        ("WSEL0", "input", "write select column 0 (= WE and column 0)"),
        ("WSEL1", "input", "write select column 1"), ("WEN", "input", "write enable"),
        ("DIN", "input", "data in"), ("BL0", "inout", "bitline column 0"),
        ("BLN0", "inout", "complement bitline column 0"), ("BL1", "inout", "bitline column 1"),
        ("BLN1", "inout", "complement bitline column 1"), ("SAIN", "output", "to senseamp INP"),
        ("SAINB", "output", "to senseamp INN"), ("VDD", "inout", "1.8 V"), ("VSS", "inout", "ground")])
    y += f"""parameters:
  write_drive:
    display: write driver and mux on a loaded bitline (block design targets, not spec rows -
      the column's write-time row needs the bitline low well inside the 2 ns ss budget, and
      the control is given a 1 ns precharge phase)
    description: DIN=0, WEN and WSEL0 rise; BL0 (load cbl) pulled to 10 % VDD; then precharge
      restores BL0 to 90 % VDD; BLN0 must stay at VDD while driven
    spec:
      t_pulldown:
        display: WSEL0 50 % to BL0 at 10 % VDD
        unit: ns
        maximum:
          value: 1.0
      t_precharge:
        display: PCHB 50 % fall to BL0 at 90 % VDD
        unit: ns
        maximum:
          value: 1.0
      bln_hold:
        display: BLN0 level while driven high, fraction of VDD
        minimum:
          value: 0.95
    tool:
      ngspice:
        template: tb_cace_write.sch
        format: ascii
        suffix: .data
        variables: [t_pulldown, t_precharge, bln_hold]
{PVT}      cbl:
        description: bitline load (16 cells, extracted wiring + junctions), fF
        typical: 50
"""
    (d / "colpath.yaml").write_text(y)


if __name__ == "__main__":
    write()
