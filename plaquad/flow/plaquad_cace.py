"""CACE datasheet of the whole macro: `python -m plaquad.flow.plaquad_cace draw` writes
blocks/plaquad/cace/plaquad.yaml and its xschem testbench template
blocks/plaquad/cace/templates/tb_cace_access.sch; `run` runs CACE and writes reports/plaquad_cace.md.

The bench (one parameter, tt): the macro symbol (CACE includes the netlist it makes from
xschem/plaquad.sch, or the layout extraction with -s layout) with ideal sources on its pins, 15 fF
on each DOUT and the bench wire load of plaquad/benches/bench_macro.py (bitlines, word lines, replica
bitline, VDDA, control lines; values from plaquad.benches.bench_periphery.loads(), the extracted QCCM12T
layout per cell) hung on the DUT's internal nets by their hierarchical names. Two cycles of the
bench's 6 ns clock: write WORD = DATA, then read it back.
  initial state  an operating point with `.ic` on the four storage nodes of the word's eight cells
                 (the complement of DATA, so the write flips every cell), on the control's state
                 nodes at idle (bench_macro.CONTROL_IDLE), on the eight output latches (the
                 complement, so DOUT changes) and on I1 = 0 of every other cell (else they sit at
                 their metastable point and load the array supply).
  read_access    WL rise (50 %) -> the last of the 8 sense-amp outputs valid (|SAQ - SAQB| >= 0.9 VDD,
                 right sign), as bench_macro measures it
  write_time     WL rise (50 %) -> the last of the 32 storage nodes at 90 % of its new rail
  bl_swing       smallest bitline differential of the 8 bits at SE 50 % (right sign)
  bits_wrong     DOUT bits not equal to DATA 0.1 ns before the end of the read cycle
A measurement that never happens keeps its sentinel (1 s, -1 V, 8 bits), so a broken access is a
spec failure (exit 2), not an error. Limits of spec rows are read from spec/spec.csv (tt) when
the yaml is written. Physical parameters (only with -s layout): magic_area (limit: macro_area),
magic_drc, netgen_lvs. CACE looks for sub-cells only beside the top .mag, so `run` first links
every cells/*/mag and blocks/*/mag .mag into build/plaquad/cace/layout (paths: magic).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_periphery as bp
from plaquad.benches.datasheet import PIN_FUNCTION, sym_pins
from plaquad.flow.periphery_cace import LIB, tb_sch
from plaquad.flow.spec_check import load_spec, pick
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[2]
CDIR = ROOT / "blocks/plaquad/cace"
YAML = CDIR / "plaquad.yaml"
TEMPLATE = CDIR / "templates/tb_cace_access.sch"
BUILD = BUILD_ROOT / "plaquad/cace"
REPORT = ROOT / "reports/plaquad_cace.md"
ROW, A4, DATA = 15, 1, 0x55            # the far corner word (last row, mux column 1)
T0, TC = 2e-9, bm.T_CYC                 # first CLK rise, cycle (the macro bench's 6 ns)
NB = bm.NB
DIR_CACE = {"in": "input", "out": "output", "inout": "inout"}
PHYSICAL = ["area", "drc", "lvs"]


def _cols():
    return [2 * b + A4 for b in range(NB)]


def _bits():
    return [(DATA >> b) & 1 for b in range(NB)]


def wire_load() -> list[str]:
    """bench_macro's wire load (lines of its plaquad subckt copy) moved to the top level of the
    CACE bench: the same nets, named through the DUT instance x1."""
    out = []
    for line in bm._wire_caps():
        if line.startswith("*"):
            out.append(line)
            continue
        name, a, b, val = line.split()
        node = lambda n: "0" if n == "VSS" else f"x1.{n.lower()}"
        out.append(f"{name} {node(a)} {node(b)} {val}")
    return out


def bench_code() -> str:
    v = "CACE{vdd}"
    t1, t2 = T0, T0 + TC
    clk = (f"PWL(0 0 {t1 * 1e9:g}n 0 {t1 * 1e9 + 0.05:g}n {v} {(t1 + TC / 2) * 1e9:g}n {v} "
           f"{(t1 + TC / 2) * 1e9 + 0.05:g}n 0 {t2 * 1e9:g}n 0 {t2 * 1e9 + 0.05:g}n {v} "
           f"{(t2 + TC / 2) * 1e9:g}n {v} {(t2 + TC / 2) * 1e9 + 0.05:g}n 0)")
    t_we = (t2 - 1e-9) * 1e9          # WE falls 1 ns before the read's CLK rise (bench_macro's setup)
    addr = ROW | (A4 << 4)
    tstop = t2 + TC
    L = [LIB, ".include CACE{DUT_path}", ".temp CACE{temperature}", ".options method=gear klu",
         f"Vdd VDD 0 {v}", "Vss VSS 0 0", "Vret VRET 0 CACE{vret}", "Vsleep SLEEP 0 0", f"Vce CE 0 {v}",
         f"Vclk CLK 0 {clk}", f"Vwe WE 0 PWL(0 {v} {t_we:g}n {v} {t_we + 0.05:g}n 0)"]
    L += [f"Va{k} A{k} 0 {v if addr >> k & 1 else 0}" for k in range(5)]
    L += [f"Vdin{b} DIN{b} 0 {v if e else 0}" for b, e in enumerate(_bits())]
    L += [f"Cdout{b} DOUT{b} 0 {bm.C_DOUT * 1e15:g}f" for b in range(NB)]
    L += wire_load()
    ics = []
    for b, e in enumerate(_bits()):
        c = _cols()[b]
        for n in ("i1", "i2", "i3", "i4"):      # I1, I3 hold the bit; the start is its complement
            hi = (n in ("i1", "i3")) != bool(e)
            ics.append(f"v(x1.xarr.x_r{ROW}_c{c}.{n})={v if hi else 0}")
        ics += [f"v(x1.xol{b}.q)={0 if e else v}", f"v(x1.xol{b}.qb)={v if e else 0}"]
    ics += [f"v(x1.xctl.{n.lower()})={v if hi else 0}" for n, hi in bm.CONTROL_IDLE.items()]
    # every other cell: I1 held at 0 in the operating point. Without it the operating point puts the
    # 248 cells at their metastable point, where they stay (nothing disturbs them) drawing current
    # through the header: VDDA sat at 1.5 V and the write took 0.85 instead of 0.42 ns (measured).
    # A .nodeset did not move them; one .ic node per cell costs ~40 s of operating point.
    word = {(ROW, c) for c in _cols()}
    ics += [f"v(x1.xarr.x_r{r}_c{c}.i1)=0" for r in range(16) for c in range(16) if (r, c) not in word]
    L += [".ic " + " ".join(ics[k:k + 6]) for k in range(0, len(ics), 6)]
    # ---- control script: measure as bench_macro does, sentinels for what never happens
    C = [".control", f"tran 10p {tstop * 1e9:g}n 0 200p"]
    C += ["let twl1 = 0", "let twl2 = 0",
          f"meas tran twl1 when v(x1.wl{ROW})='{v}/2' rise=1",
          f"meas tran twl2 when v(x1.wl{ROW})='{v}/2' rise=2"]
    wn = []
    for b, e in enumerate(_bits()):
        c = _cols()[b]
        for n in ("i1", "i2", "i3", "i4"):
            hi = (n in ("i1", "i3")) == bool(e)         # its new rail after the write
            k = f"w{b}{n}"
            wn.append(k)
            C += [f"let {k} = 1",
                  f"meas tran {k} when v(x1.xarr.x_r{ROW}_c{c}.{n})='{'0.9' if hi else '0.1'}*{v}' "
                  f"{'rise' if hi else 'fall'}=1 td={t1 * 1e9:g}n"]
    rn, sn = [], []
    for b, e in enumerate(_bits()):
        q, qb = f"v(x1.saq{b})", f"v(x1.saqb{b})"
        bl, bln = f"v(x1.bl{_cols()[b]})", f"v(x1.bln{_cols()[b]})"
        # differentials as vectors (meas takes no v(a,b)), signed so that right = positive
        C += [f"let dq{b} = {q} - {qb}" if e else f"let dq{b} = {qb} - {q}",
              f"let db{b} = {bl} - {bln}" if e else f"let db{b} = {bln} - {bl}",
              f"let r{b} = 1", f"meas tran r{b} when dq{b}='0.9*{v}' rise=1 td={t2 * 1e9:g}n",
              f"let s{b} = -1", f"meas tran s{b} find db{b} when v(x1.se)='{v}/2' rise=1 td={t2 * 1e9:g}n",
              f"meas tran d{b} find v(DOUT{b}) at={(tstop - 0.1e-9) * 1e9:g}n"]
        rn.append(f"r{b}")
        sn.append(f"s{b}")

    def fold(out, names, op):
        s = [f"let {out} = {names[0]}"]
        for n in names[1:]:
            s += [f"if {n} {op} {out}", f"  let {out} = {n}", "end"]
        return s
    C += fold("wlast", wn, "gt") + fold("rlast", rn, "gt") + fold("swing", sn, "lt")
    C += ["let wt = wlast - twl1", "let ra = rlast - twl2", "let wrong = 0"]
    for b, e in enumerate(_bits()):
        C += [f"if d{b} {'lt' if e else 'gt'} {v}/2", "  let wrong = wrong + 1", "end"]
    C += ["* SI units in the data file (CACE scales to the spec units)",
          "echo $&ra $&wt $&swing $&wrong > CACE{simpath}/CACE{filename}_CACE{N}.data", ".endc"]
    return "\n".join(L + C) + "\n"


def template_text() -> str:
    conn = {p: p for p, _ in sym_pins()}
    return tb_sch("plaquad", conn, bench_code())


def yaml_text() -> str:
    spec = {r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}
    lim = lambda rid, c="tt": pick(spec[rid]["lim"], c)
    area_um2 = lim("macro_area", "layout") * 1e6
    s = ["# CACE datasheet of plaquad (the whole macro): written by `python -m plaquad.flow.plaquad_cace draw`",
         "# (limits of spec rows from spec/spec.csv). Run: `python -m plaquad.flow.plaquad_cace run [-s layout]`",
         "# (links the layout cells first), or from blocks/plaquad: cace cace/plaquad.yaml -s schematic",
         "name: plaquad",
         "description: Plaquad 32 x 8 radiation-hardened SRAM macro (16 x 16 QCCM12T), SKY130",
         "PDK: sky130A", "cace_format: 5.2",
         "authorship:", "  designer: Plaquad (Release 3 datasheet)",
         "paths:", "  root: ..", "  schematic: xschem", "  templates: cace/templates",
         "  magic: ../../build/plaquad/cace/layout",
         "  netlist: ../../build/plaquad/cace/netlist", "  runs: ../../build/plaquad/cace/runs",
         "pins:"]
    for p, d in sym_pins():
        s += [f"  {p}:", f"    description: \"{PIN_FUNCTION[p]}\"", f"    direction: {DIR_CACE[d]}"]
        if p in ("VDD", "VRET"):
            s.append("    type: power")
        elif p == "VSS":
            s.append("    type: ground")
    s += ["default_conditions:", "  corner:", "    typical: tt", "  vdd:", "    unit: V", "    typical: 1.8",
          "  temperature:", "    unit: °C", "    typical: 27", "  vret:", "    unit: V", "    typical: 1.0"]
    s += f"""parameters:
  access:
    display: write then read one word (row {ROW}, A4 {A4}) = 0x{DATA:02x}, {TC * 1e9:g} ns cycle, bench wire load
    description: >-
      Whole macro at transistor level; write time WL 50 % -> last of the 32 storage nodes at 90 %
      of its new rail; read access WL 50 % -> last SA output valid (0.9 VDD, right sign); swing = the
      smallest bitline differential at SE 50 %; bits wrong = DOUT pins not equal to the data
      (spec rows read_access, write_time, bl_swing at tt; sign-off is plaquad/tb_pattern@pex)
    spec:
      read_access:
        display: read access (WL to SA valid)
        unit: ns
        maximum:
          value: {lim('read_access'):g}
      write_time:
        display: write (WL to all four nodes flipped)
        unit: ns
        maximum:
          value: {lim('write_time'):g}
      bl_swing:
        display: bitline differential at SE
        unit: mV
        minimum:
          value: {lim('bl_swing'):g}
      bits_wrong:
        display: DOUT bits wrong after the read
        maximum:
          value: 0
    tool:
      ngspice:
        template: tb_cace_access.sch
        format: ascii
        suffix: .data
        variables: [read_access, write_time, bl_swing, bits_wrong]
    conditions:
      corner:
        enumerate: [tt]
      vdd:
        description: supply
        unit: V
        enumerate: [1.8]
      temperature:
        description: ambient
        unit: °C
        enumerate: [27]
      vret:
        description: retention rail (unused while awake)
        unit: V
        typical: 1.0
  area:
    display: macro bounding box (Magic)
    spec:
      area:
        display: area
        unit: µm²
        maximum:
          value: {area_um2:g}
      width:
        display: width
        unit: µm
        typical:
          value: any
      height:
        display: height
        unit: µm
        typical:
          value: any
    tool: magic_area
  drc:
    display: Magic DRC (the kit's full deck)
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        gds_flatten: false
  lvs:
    display: netgen LVS, layout extraction against the schematic
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool: netgen_lvs
""".splitlines()
    return "\n".join(s) + "\n"


def draw() -> list[Path]:
    TEMPLATE.parent.mkdir(parents=True, exist_ok=True)
    TEMPLATE.write_text(template_text())
    YAML.write_text(yaml_text())
    return [YAML, TEMPLATE]


def check() -> list[str]:
    bad = []
    if not YAML.exists() or YAML.read_text() != yaml_text():
        bad.append(str(YAML.relative_to(ROOT)))
    if not TEMPLATE.exists() or TEMPLATE.read_text() != template_text():
        bad.append(str(TEMPLATE.relative_to(ROOT)))
    return bad


_STAGE_LOCK = threading.Lock()


def stage_layout() -> Path:
    """build/plaquad/cace/layout: a link to every cell and block .mag (relative links; rebuilt, so
    a removed cell does not linger). Only the layout runs need it."""
    d = BUILD / "layout"
    with _STAGE_LOCK:
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        for k in ("cells", "blocks"):
            for m in sorted((ROOT / k).glob("*/mag/*.mag")):
                (d / m.name).symlink_to(os.path.relpath(m, d))
    return d


def scratch_yaml(tag: str, changes: dict) -> Path:
    """A copy of the datasheet with some spec values replaced (tests: a limit the macro cannot
    meet must make CACE report a failure), under build/plaquad/cace/sheets/<tag>/cace/ with its
    root pointing back at blocks/plaquad."""
    d = BUILD / "sheets" / tag / "cace"
    d.mkdir(parents=True, exist_ok=True)
    txt = yaml_text()
    root = os.path.relpath(ROOT / "blocks/plaquad", d)
    txt = txt.replace("  root: ..\n", f"  root: {root}\n", 1)
    for k in ("magic", "netlist", "runs"):
        txt = re.sub(rf"^  {k}: \.\./\.\./build/plaquad/cace/(\w+)$",
                     lambda m: f"  {k}: " + os.path.relpath(BUILD / "sheets" / tag / m.group(1), ROOT / "blocks/plaquad"),
                     txt, flags=re.M)
    for old, new in changes.items():
        if txt.count(old) != 1:
            raise ValueError(f"scratch datasheet: '{old}' found {txt.count(old)} times")
        txt = txt.replace(old, new)
    p = d / "plaquad.yaml"
    p.write_text(txt)
    return p


def run_cace(yaml: Path = YAML, source: str = "schematic", params=None, jobs: int = 1, timeout: int = 3600) -> dict:
    """CACE CLI of the venv on a datasheet: exit code (0 pass, 2 a spec failed, 1 error), summary."""
    if source != "schematic":
        stage_layout()
    cace = Path(sys.executable).parent / "cace"
    cmd = [str(cace), str(yaml), "-s", source, "-j", str(jobs), "--no-progress-bar"]
    if params:
        cmd += ["-p", *params]
    txt = yaml.read_text()
    root = (yaml.parent / re.search(r"^  root: (\S+)$", txt, re.M).group(1)).resolve()
    runs = (root / re.search(r"^  runs: (\S+)$", txt, re.M).group(1)).resolve()
    before = set(runs.glob("RUN_*")) if runs.exists() else set()
    t = time.time()
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=ROOT)
    wall = time.time() - t
    new = sorted(set(runs.glob("RUN_*")) - before) if runs.exists() else []
    summary = (new[-1] / "summary.md").read_text() if new and (new[-1] / "summary.md").exists() else ""
    BUILD.mkdir(parents=True, exist_ok=True)
    log = BUILD / f"cace_{yaml.parent.parent.name}_{source}.log"
    log.write_text(r.stdout + r.stderr)
    return dict(rc=r.returncode, summary=summary, wall=wall, log=log, run=new[-1] if new else None)


def write_report(results: list[tuple[str, dict]]) -> None:
    L = ["# CACE datasheet of the macro (blocks/plaquad/cace/plaquad.yaml)", "",
         "Written by `python -m plaquad.flow.plaquad_cace run` (plaquad/flow/plaquad_cace.py; the bench in its docstring). "
         "CACE 2.13, ngspice with the kit's models (a private model per transistor: ~3.3 GB for the macro). "
         "Exit code 0 = every spec passed, 2 = a spec failed, 1 = error. `-s layout` selects the physical "
         "parameters (`-p area drc lvs`): the macro's electrical figures on its layout are the R+C extracted "
         "benches' (plaquad/benches/bench_macro_pex.py, in the gate), not CACE's LVS netlist's.", ""]
    for source, r in results:
        L += [f"## `cace cace/plaquad.yaml -s {source}`: exit {r['rc']}, {r['wall'] / 60:.1f} min", ""]
        summ = r["summary"].strip()
        # CACE's summary carries absolute paths of this machine in its header: keep the tables only
        keep = [l for l in summ.splitlines() if l.startswith("|") or l.startswith("#")]
        L += (keep or ["(no summary: see the log)"]) + [""]
    REPORT.write_text("\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    sub.add_parser("draw")
    sub.add_parser("check")
    r = sub.add_parser("run")
    r.add_argument("-s", "--source", action="append", choices=["schematic", "layout"])
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        for p in draw():
            print(p.relative_to(ROOT))
    elif a.cmd == "check":
        bad = check()
        for b in bad:
            print("out of date:", b)
        return 1 if bad else 0
    else:
        res = []
        for s in a.source or ["schematic"]:
            # -s layout: the physical parameters; the macro's figures on its layout come from the
            # R+C extracted benches (plaquad/benches/bench_macro_pex.py), not from CACE's LVS netlist
            x = run_cace(source=s, params=PHYSICAL if s == "layout" else None)
            print(f"-s {s}: exit {x['rc']} in {x['wall']:.0f} s; log {x['log']}")
            print(x["summary"])
            res.append((s, x))
        write_report(res)
    return 0


if __name__ == "__main__":
    sys.exit(main())
