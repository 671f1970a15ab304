"""CACE datasheet of the whole macro: `python -m plaquad.flow.plaquad_cace draw` writes
blocks/plaquad/cace/plaquad.yaml and its xschem testbench template
blocks/plaquad/cace/templates/tb_cace_access.sch; `run` runs CACE and writes reports/plaquad_cace.md.

The bench (one parameter, tt): the macro symbol (CACE includes the netlist it makes from
xschem/plaquad.sch, its transistors on the shared size-class models: see `share_dut` and
SHARED_SUFFIX; `--models kit` runs the kit's private models for the before/after proof) with ideal
sources on its pins, 15 fF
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
every cells/*/mag and blocks/*/mag .mag into the staged sheet's magic folder.

Every run is CACE on a staged copy of the datasheet (plaquad/flow/cace_run.py `stage`):
BUILD_ROOT/cace_sheets/plaquad/<tag>/ holds its netlists, runs, layout links and the spiceinit
(one ngspice thread); nothing is written into the source tree.
"""
from __future__ import annotations

import argparse
import hashlib
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_periphery as bp
from plaquad.benches.datasheet import PIN_FUNCTION, sym_pins
from plaquad.flow import cace_run, tool_run
from plaquad.flow import models as models_mod
from plaquad.flow.periphery_cace import LIB, _esc, tb_sch
from plaquad.flow.spec_check import load_spec, pick

ROOT = Path(__file__).resolve().parents[2]
CDIR = ROOT / "blocks/plaquad/cace"
YAML = CDIR / "plaquad.yaml"
TEMPLATE = CDIR / "templates/tb_cace_access.sch"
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


# The DUT of the bench: CACE's own netlist of xschem/plaquad.sch (CACE{DUT_path}) with every kit
# nfet/pfet instance pointed at its shared size-class model (plaquad/flow/models.py: the bin ngspice
# picks inside the kit subckt, one model per (device, L, W, nf) instead of a private BSIM4 model
# per transistor: ~100 MB instead of ~3.3 GB). `share_dut` writes it beside CACE's netlist, as
# CACE{DUT_path} + SHARED_SUFFIX, with the trimmed model file of the corner's kit section included
# at its top; run_cace checks that CACE's netlist of the run is the one it was made from.
SHARED_SUFFIX = ".CACE{corner}_shared.spice"
MODELS = ("shared", "kit")


def models_lines(models: str = "shared") -> list[str]:
    if models == "shared":
        return ["* DUT: the CACE netlist of the macro with its transistors on the shared size-class models",
                "* (plaquad/flow/models.py) and their model file, written by plaquad_cace.share_dut",
                ".include CACE{DUT_path}" + SHARED_SUFFIX]
    if models == "kit":
        return [LIB, ".include CACE{DUT_path}"]
    raise ValueError(models)


def bench_code(models: str = "shared") -> str:
    v = "CACE{vdd}"
    t1, t2 = T0, T0 + TC
    clk = (f"PWL(0 0 {t1 * 1e9:g}n 0 {t1 * 1e9 + 0.05:g}n {v} {(t1 + TC / 2) * 1e9:g}n {v} "
           f"{(t1 + TC / 2) * 1e9 + 0.05:g}n 0 {t2 * 1e9:g}n 0 {t2 * 1e9 + 0.05:g}n {v} "
           f"{(t2 + TC / 2) * 1e9:g}n {v} {(t2 + TC / 2) * 1e9 + 0.05:g}n 0)")
    t_we = (t2 - 1e-9) * 1e9          # WE falls 1 ns before the read's CLK rise (bench_macro's setup)
    addr = ROW | (A4 << 4)
    tstop = t2 + TC
    L = models_lines(models) + [".temp CACE{temperature}", ".options method=gear klu",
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


def template_text(models: str = "shared") -> str:
    conn = {p: p for p, _ in sym_pins()}
    return tb_sch("plaquad", conn, bench_code(models))


def yaml_text() -> str:
    spec = {r["id"]: r for r in load_spec(ROOT / "spec/spec.csv")}
    lim = lambda rid, c="tt": pick(spec[rid]["lim"], c)
    area_um2 = lim("macro_area", "layout") * 1e6
    s = ["# CACE datasheet of plaquad (the whole macro): written by `python -m plaquad.flow.plaquad_cace draw`",
         "# (limits of spec rows from spec/spec.csv). Run: `python -m plaquad.flow.plaquad_cace run [-s layout]`:",
         "# CACE on a staged copy under the build root, the bench's DUT (CACE's netlist) on the shared",
         "# size-class models (written before CACE starts), the layout cells linked for -s layout",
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


def stage_layout(d: Path) -> Path:
    """d (the staged sheet's magic folder): a link to every cell and block .mag (relative links;
    rebuilt, so a removed cell does not linger). Only the layout runs need it."""
    with _STAGE_LOCK:
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        for k in ("cells", "blocks"):
            for m in sorted((ROOT / k).glob("*/mag/*.mag")):
                (d / m.name).symlink_to(os.path.relpath(m, d))
    return d


def stage_sheet(tag: str = "committed", text: str | None = None, models: str = "shared") -> Path:
    """The run copy of the datasheet (cace_run.stage): BUILD_ROOT/cace_sheets/plaquad/<tag>/.
    models='kit': the bench template of the stage is the committed one with its models lines
    replaced by the kit's `.lib` and CACE's netlist as it is (a private model per transistor,
    ~3.3 GB: the before/after proof of the shared models only)."""
    if models not in MODELS:
        raise ValueError(models)
    templates = None
    if models == "kit":
        templates = cace_run.stage_dir("plaquad", tag) / "templates"
        templates.mkdir(parents=True, exist_ok=True)
        t = TEMPLATE.read_text()
        old, new = (_esc("\n".join(models_lines(m))) for m in ("shared", "kit"))
        if t.count(old) != 1:
            raise RuntimeError(f"{TEMPLATE.name}: the shared models lines are not there once")
        (templates / TEMPLATE.name).write_text(t.replace(old, new))
    return cace_run.stage(YAML, tag, text, templates=templates)


def scratch_yaml(tag: str, changes: dict) -> Path:
    """A staged copy of the datasheet with some spec values replaced (tests: a limit the macro
    cannot meet must make CACE report a failure)."""
    txt = yaml_text()
    for old, new in changes.items():
        if txt.count(old) != 1:
            raise ValueError(f"scratch datasheet: '{old}' found {txt.count(old)} times")
        txt = txt.replace(old, new)
    return stage_sheet(tag, txt)


# CACE's own first step (cace.common.cace_regenerate, as `cace` runs it before any parameter): the
# netlist of xschem/plaquad.sch into <stage>/netlist/schematic/plaquad.spice
_CACE_NETLIST = """import sys
from cace.parameter.parameter_manager import ParameterManager
from cace.common.cace_regenerate import regenerate_schematic_netlist
pm = ParameterManager()
if pm.load_datasheet(sys.argv[1], init_run_dir=False):
    sys.exit(1)
pm.runtime_options.update(force=False, netlist_source="schematic")
sys.exit(0 if regenerate_schematic_netlist(pm.datasheet, pm.runtime_options) else 1)
"""


def _sha1(p: Path) -> str:
    return hashlib.sha1(p.read_bytes()).hexdigest()


def _sheet(staged: Path) -> dict:
    import yaml as _yaml
    return _yaml.safe_load(staged.read_text())


def _ngspice_params(sheet: dict, params) -> list[str]:
    out = []
    for name, par in sheet["parameters"].items():
        tool = par.get("tool")
        if isinstance(tool, dict) and "ngspice" in tool and (not params or name in params):
            out.append(name)
    return out


def _corners(sheet: dict, pnames: list[str]) -> list[str]:
    out = set()
    for n in pnames:
        c = sheet["parameters"][n].get("conditions", {}).get("corner", {})
        out.update(c.get("enumerate") or [c.get("typical") or sheet["default_conditions"]["corner"]["typical"]])
    return sorted(out)


def share_dut(staged: Path, corners: list[str]) -> dict:
    """CACE's netlist of the macro (made by CACE's own netlist step into the stage) with every
    transistor on its shared size-class model: <DUT netlist>.<corner>_shared.spice per corner
    (the CACE{corner} value is the kit section), the corner's model file included at its top.
    Returns the DUT netlist's sha1 (checked again after the CACE run) and the files."""
    S = staged.parents[1]
    r = tool_run.run([sys.executable, "-c", _CACE_NETLIST, str(staged)], cwd=S, guard=tool_run.GUARD_SHORT,
                     env=cace_run.stage_env(S))
    net = S / "netlist" / "schematic" / "plaquad.spice"
    if r.returncode != 0 or not net.exists():
        raise RuntimeError(f"CACE's netlist step failed (exit {r.returncode}):\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
    text = net.read_text()
    digest = _sha1(net)
    files = {}
    for corner in corners:
        txt, mf = models_mod.shared_deck_lib(text, corner)
        left = [l for l in txt.splitlines() if l[:1] in "xX" and "sky130_fd_pr__" in l]
        if left:
            raise RuntimeError(f"kit devices left after the shared-model rewrite (no shared class): {left[:3]}")
        out = Path(str(net) + SHARED_SUFFIX.replace("CACE{corner}", corner))
        out.write_text(f"* {net.name} (sha1 {digest}, CACE's netlist of xschem/plaquad.sch) with every transistor on\n"
                       f"* its shared size-class model (plaquad/flow/models.py), kit section {corner}\n"
                       f".include {mf}\n" + txt)
        files[corner] = out
    return dict(net=net, sha1=digest, files=files, classes=len(models_mod.size_classes(text)))


def _figures(run: Path | None, sheet: dict, pname: str) -> dict:
    """The values of the parameter's data file(s), full precision (SI units)."""
    if run is None:
        return {}
    var = sheet["parameters"][pname]["tool"]["ngspice"]["variables"]
    out = {}
    for f in sorted((run / "parameters" / pname).glob("run_*/*.data")):
        vals = f.read_text().split()
        for k, v in zip(var, vals):
            if k:
                out.setdefault(k, []).append(float(v))
    return {k: v[0] if len(v) == 1 else v for k, v in out.items()}


def run_cace(yaml: Path = YAML, source: str = "schematic", params=None, jobs: int | None = None,
             tag: str | None = None, models: str = "shared") -> dict:
    """CACE CLI of the venv on the macro's datasheet (a staged copy: cace_run.stage): exit code
    (0 pass, 2 a spec failed, 1 error), summary, run folder, the bench's figures (full precision),
    models. The electrical bench (access) runs on the schematic only, with `models`: 'shared' (CACE's
    netlist pointed at the shared size-class models by share_dut before CACE starts; after the run
    CACE's own netlist must still be the one that was shared) or 'kit'."""
    if cace_run.is_staged(yaml):
        staged = Path(yaml)
    elif Path(yaml).resolve() == YAML.resolve():
        staged = stage_sheet(tag or ("committed" if models == "shared" else "kit"), models=models)
    else:
        raise ValueError(f"{yaml}: pass the committed datasheet or a staged one (scratch_yaml)")
    S = staged.parents[1]
    sheet = _sheet(staged)
    sims = _ngspice_params(sheet, params)
    if sims and source != "schematic":
        raise ValueError(f"{sims}: the electrical bench runs on the schematic netlist only (-s schematic)")
    if source != "schematic":
        stage_layout(S / "layout")
    shared = None
    if sims and models == "shared":
        shared = share_dut(staged, _corners(sheet, sims))
    r = cace_run.run_staged(staged, params, jobs, source)
    if shared:
        if not shared["net"].exists() or _sha1(shared["net"]) != shared["sha1"]:
            raise RuntimeError(f"CACE's netlist of this run ({shared['net']}) is not the one the shared "
                               f"DUT was made from (sha1 {shared['sha1']}): the run simulated another circuit")
        for d in r["sim_dirs"]:
            tb = d / TEMPLATE.with_suffix(".spice").name
            if not tb.exists() or not any(f".include {f}\n" in tb.read_text() for f in shared["files"].values()):
                raise RuntimeError(f"{tb}: missing, or it does not include a shared DUT of {shared['net']}")
    r.update(models=models, shared=shared, source=source, staged=staged,
             figures={p: _figures(r["run"], sheet, p) for p in sims})
    return r


def last_run(models: str = "shared", source: str = "schematic") -> dict | None:
    """The newest finished run of the `run` command's stage for these models and source, read back
    from its folder (summary, figures, DUT netlist digest) without simulating; None if there is none."""
    tag = f"{'committed' if models == 'shared' else models}{'' if source == 'schematic' else '_' + source}"
    S = cace_run.stage_dir("plaquad", tag)
    staged = S / "cace" / "plaquad.yaml"
    done = [r for r in sorted((S / "runs").glob("RUN_*")) if (r / "summary.md").exists()]
    if not done or not staged.exists():
        return None
    run = done[-1]
    summary = (run / "summary.md").read_text()
    m = re.search(r"Done with CACE simulations and evaluations in (\d+):(\d+):(\d+)", (run / "flow.log").read_text())
    wall = int(m.group(1)) * 3600 + int(m.group(2)) * 60 + int(m.group(3)) if m else float("nan")
    rc = 2 if "Fail" in summary else 0 if "Pass" in summary else 1     # as CACE's exit code for a finished run
    sheet = _sheet(staged)
    sims = [p for p in _ngspice_params(sheet, None) if (run / "parameters" / p).exists()]
    x = dict(rc=rc, summary=summary, wall=wall, run=run, models=models, source=source, staged=staged,
             figures={p: _figures(run, sheet, p) for p in sims}, shared=None,
             date=run.name[4:14])
    net = S / "netlist" / "schematic" / "plaquad.spice"
    if net.exists() and source == "schematic":
        if models == "shared":
            x["shared"] = dict(sha1=_sha1(net), classes=len(models_mod.size_classes(net.read_text())))
        else:
            x["net_sha1"] = _sha1(net)
    return x


def newest_runs() -> list[dict]:
    """The newest finished run of each kind `run` makes: schematic with the kit's models, schematic
    with the shared models, layout (physical parameters)."""
    return [x for x in (last_run("kit"), last_run("shared"), last_run("shared", "layout")) if x]


def write_report(results: list[dict]) -> None:
    L = ["# CACE datasheet of the macro (blocks/plaquad/cace/plaquad.yaml)", "",
         "Written by `python -m plaquad.flow.plaquad_cace run [-s schematic] [-s layout] [--models kit shared]`, "
         "each section from the newest run of its kind in the build root (`report` rewrites it without simulating; "
         "plaquad/flow/plaquad_cace.py, the bench in its docstring). "
         "CACE 2.13 on a staged copy of the datasheet under the build root (plaquad/flow/cace_run.py `stage`), ngspice "
         "with one thread. The bench's DUT is CACE's own netlist of xschem/plaquad.sch (the whole macro at transistor "
         "level) with every transistor on its shared size-class model (plaquad/flow/models.py: per (device, L, W, nf) "
         "the bin ngspice picks inside the kit subckt, one BSIM4 model each; ~100 MB instead of ~3.3 GB with the "
         "kit's private model per transistor). Exit code 0 = every spec passed, 2 = a spec failed, 1 = error. "
         "`-s layout` selects the physical parameters (`-p area drc lvs`): the macro's electrical figures on its "
         "layout are the R+C extracted benches' (plaquad/benches/bench_macro_pex.py, in the gate), not CACE's LVS "
         "netlist's.", ""]
    runs = [r for r in results if r.get("figures", {}).get("access")]
    if {r["models"] for r in runs} == {"shared", "kit"}:
        f = {r["models"]: r["figures"]["access"] for r in runs}
        L += ["## Shared size-class models against the kit's models (same bench, same CACE netlist)", "",
              "| figure | kit's models | shared models | difference |", "| :-- | --: | --: | --: |"]
        for k, unit, sc in (("read_access", "ns", 1e9), ("write_time", "ns", 1e9), ("bl_swing", "mV", 1e3),
                            ("bits_wrong", "", 1)):
            a, b = f["kit"].get(k), f["shared"].get(k)
            d = "" if a is None or b is None else f"{(b - a) * sc:+.3g} {unit}".strip()
            L.append(f"| {k} | {a * sc:.6g} {unit} | {b * sc:.6g} {unit} | {d} |".replace("  |", " |"))
        L.append("")
    for r in results:
        what = f"-s {r['source']}" + (f" --models {r['models']}" if r["source"] == "schematic" else "")
        head = f"## `run {what}`: exit {r['rc']}, {r['wall'] / 60:.1f} min" + (f" ({r['date']})" if r.get("date") else "")
        L += [head, ""]
        if r.get("shared"):
            L += [f"DUT netlist sha1 {r['shared']['sha1']} ({r['shared']['classes']} size classes).", ""]
        elif r.get("net_sha1"):
            L += [f"DUT netlist sha1 {r['net_sha1']}.", ""]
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
    sub.add_parser("report", help="rewrite the report from the newest runs of `run` (no simulation)")
    r = sub.add_parser("run")
    r.add_argument("-s", "--source", action="append", choices=["schematic", "layout"])
    r.add_argument("--models", nargs="+", choices=MODELS, default=["shared"],
                   help="schematic runs: the bench's transistor models (kit: the before/after proof, ~3.3 GB)")
    r.add_argument("-j", "--jobs", type=int, default=None, help="CACE runs side by side (1 ngspice each)")
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        for p in draw():
            print(p.relative_to(ROOT))
    elif a.cmd == "check":
        bad = check()
        for b in bad:
            print("out of date:", b)
        return 1 if bad else 0
    elif a.cmd == "report":
        res = newest_runs()
        if not res:
            print("no finished run to report")
            return 1
        write_report(res)
    else:
        def one(sm):
            s, m = sm
            # -s layout: the physical parameters; the macro's figures on its layout come from the
            # R+C extracted benches (plaquad/benches/bench_macro_pex.py), not from CACE's LVS netlist
            date = time.strftime("%Y-%m-%d")
            x = run_cace(source=s, params=PHYSICAL if s == "layout" else None, jobs=1, models=m,
                         tag=f"{'committed' if m == 'shared' else m}{'' if s == 'schematic' else '_' + s}")
            x["date"] = date
            if m == "kit":
                net = x["staged"].parents[1] / "netlist" / "schematic" / "plaquad.spice"
                x["net_sha1"] = _sha1(net) if net.exists() else None
            return x
        todo = [(s, m) for s in a.source or ["schematic"] for m in (a.models if s == "schematic" else ["shared"])]
        # the runs side by side, one ngspice each (the kit's models: ~3.3 GB)
        with ThreadPoolExecutor(max_workers=tool_run.jobs(a.jobs or len(todo))) as ex:
            res = list(ex.map(one, todo))
        for (s, m), x in zip(todo, res):
            print(f"-s {s}" + (f" ({m} models)" if s == "schematic" else "") + f": exit {x['rc']} in {x['wall']:.0f} s; log {x['log']}")
            print(x["summary"])
            for p, f in x["figures"].items():
                print(p, f)
        write_report(newest_runs())
    return 0


if __name__ == "__main__":
    sys.exit(main())
