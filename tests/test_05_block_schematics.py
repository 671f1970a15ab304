"""The block schematics are drawn in xschem with wires (issue 11): senseamp, colpath, rowdec and its
predecoder/driver, control and its replica cell, header, the I/O glue and the top plaquad. Their
circuits must stay the ones netlisted before the redraw: tests/cases/blocks_before_redraw/<name>.spice
were written by xschem (LVS mode, .subckt) from the generated schematics of commit 5cd8fcb.

Three checks per schematic, each able to fail:
- netgen LVS of the drawn schematic against the kept netlist: unique match, no property errors
  (hierarchical for rowdec, control and the top plaquad: every sub-block compared as a cell);
- instance by instance, per subckt (name -> nets, sizes): netgen matches topology only, but the
  benches probe nodes by name (xdut.xctl.pchn, xdut.bl3 ...) and plant faults by instance name
  (XMP_DRV, xr<i>), so a renamed node or instance must fail too;
- the .subckt pin order: benches instantiate the blocks positionally.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from plaquad.defs import column_defs
from plaquad.defs import macro_defs
from plaquad.defs import periphery_defs
from plaquad.flow import layout_flow as lf
from plaquad.flow import tool_run
from plaquad.flow.netlist import ROOT, pdk_root, xschem_netlist
from plaquad.flow.paths import BUILD_ROOT

BEFORE = ROOT / "tests/cases/blocks_before_redraw"
WORK = BUILD_ROOT / "block_schematics"
# schematic -> block folder holding it
BLOCK = {"senseamp": "senseamp", "colpath": "colpath", "rowdec": "rowdec", "rowdec_pre": "rowdec",
         "rowdec_drv": "rowdec", "control": "control", "qccm12t_rep": "control", "header": "header",
         "pq_dlat": "plaquad", "pq_latctl": "plaquad", "pq_colsel": "plaquad", "pq_outlat": "plaquad",
         "plaquad": "plaquad"}
NAMES = list(BLOCK)
# device / instance lists kept as data (periphery_defs, column_defs, macro_defs)
DATA = {**column_defs.BLOCKS, **periphery_defs.BLOCKS, **macro_defs.BLOCKS}


def sch(name: str) -> Path:
    return ROOT / "blocks" / BLOCK[name] / "xschem" / f"{name}.sch"


def instances(spice: Path) -> dict:
    """(subckt, instance) -> connections and sizes. Transistors: (model, {d, s}, g, b, W, L, nf)
    (source and drain are interchangeable); sub-block instances: (block, nets in pin order)."""
    out, cur = {}, None
    for ln in re.sub(r"\n\+", " ", spice.read_text()).splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            continue
        if not t[0][0] in "xX":
            continue
        k = next((i for i, w in enumerate(t) if "=" in w), len(t))
        nets = t[1:k]                   # the simulation netlist adds quoted ad/as/... after these
        model = nets.pop()
        if model.startswith("sky130_fd_pr__"):
            p = dict(x.split("=", 1) for x in t[k:] if re.match(r"(W|L|nf)=", x))
            out[(cur, t[0])] = (model, frozenset((nets[0], nets[2])), nets[1], nets[3],
                                float(p["W"]), float(p["L"]), int(p["nf"]))
        else:
            out[(cur, t[0])] = (model, tuple(nets))
    return out


def netgen(a: Path, b: Path, name: str, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    rep = out / "lvs.out"
    rep.unlink(missing_ok=True)
    setup = pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    tool_run.run(["netgen", "-batch", "lvs", f"{a} {name}", f"{b} {name}", str(setup), str(rep)], cwd=out,
                 guard=tool_run.GUARD_LAYOUT)          # the whole macro too
    assert rep.exists(), "netgen wrote no report"
    return lf.parse_netgen(rep)


@pytest.fixture(scope="module")
def drawn():
    return {n: xschem_netlist(sch(n), WORK / "net", lvs=True) for n in NAMES}


@pytest.mark.parametrize("name", NAMES)
def test_drawn_schematic_matches_netlist_before_redraw(drawn, name):
    r = netgen(drawn[name], BEFORE / f"{name}.spice", name, WORK / "lvs" / name)
    assert r["pass"], f"{name}: {r['reasons']}"
    assert instances(drawn[name]) == instances(BEFORE / f"{name}.spice")
    assert lf.subckt_pins(drawn[name], name) == lf.subckt_pins(BEFORE / f"{name}.spice", name)


def test_all_block_schematics_are_checked():
    assert sorted(DATA) == sorted(NAMES)
    drawn_here = {p.stem for b in set(BLOCK.values()) for p in (ROOT / "blocks" / b / "xschem").glob("*.sch")
                  if not p.stem.startswith("tb_")}
    assert drawn_here == set(NAMES)


def defs_vs_drawing(c, net: Path) -> tuple[dict, dict]:
    """(instances of the list, instances of the drawn netlist's top subckt) in one format."""
    name = c.name
    want = {}
    for f in c.fets:
        want[(name, f"X{f.name}")] = (f"sky130_fd_pr__{f.kind}fet_01v8", frozenset((f.d, f.s)), f.g, f.b,
                                      float(f.w), float(f.l), int(f.nf))
    for ins in c.insts:
        blk = Path(ins.sym).stem
        want[(name, ins.name)] = (blk, tuple(ins.conn[p] for p in lf.subckt_pins(net, blk)))
    got = {k: v for k, v in instances(net).items() if k[0] == name}
    return want, got


@pytest.mark.parametrize("name", NAMES)
def test_defs_device_list_is_the_drawing(drawn, name):
    """The lists other code reads (the macro layout routes macro_defs.plaquad()) are the drawing."""
    c = DATA[name]()
    want, got = defs_vs_drawing(c, drawn[name])
    assert got == want
    assert lf.subckt_pins(drawn[name], name) == [p for p, d in c.pins if d == "in"] + [p for p, d in c.pins if d != "in"]


def test_planted_size_drift_fails_the_defs_check(drawn):
    """header list with a 20 um main pfet (the drawing has 40): the check must see it."""
    want, got = defs_vs_drawing(periphery_defs.header(hdr_w=20.0), drawn["header"])
    assert want != got


@pytest.fixture(scope="module")
def sim():
    """The netlists the benches simulate (not LVS mode)."""
    return {n: xschem_netlist(sch(n), WORK / "sim", lvs=False) for n in NAMES}


def globals_in(spice: Path) -> list[str]:
    return [ln for ln in spice.read_text().splitlines() if ln.strip().lower().startswith(".global")]


@pytest.mark.parametrize("name", NAMES)
def test_simulation_netlist_same_devices_no_global_nets(sim, name):
    """The library vdd.sym/gnd.sym carry global=true: one on a sheet puts .GLOBAL VDD/VSS into the
    bench netlist and joins every VDD of the deck (a bench's separate supplies included), which
    LVS mode does not show."""
    assert globals_in(sim[name]) == []
    assert instances(sim[name]) == instances(BEFORE / f"{name}.spice")


def test_planted_global_supply_symbol_fails():
    """header drawn with one library gnd.sym instead of a VSS label: the check must see .GLOBAL."""
    d = WORK / "planted" / "header"
    d.mkdir(parents=True, exist_ok=True)
    src = sch("header").read_text()
    bad_src, n = re.subn(r"^C \{lab_pin\.sym\} (\S+ \S+) 3 0 \{name=(\S+) sig_type=std_logic lab=VSS\}$",
                         r"C {gnd.sym} \1 0 0 {name=\2 lab=VSS}", src, count=1, flags=re.M)
    assert n == 1, "no VSS label to replace in header.sch"
    (d / "header.sch").write_text(bad_src)
    bad = xschem_netlist(d / "header.sch", d / "sim", lvs=False)
    assert globals_in(bad) != []


def test_drawn_schematics_have_wires():
    """A drawing, not a netlist on a grid: every schematic joins its devices with wires."""
    for n in NAMES:
        wires = sum(1 for ln in sch(n).read_text().splitlines() if ln.startswith("N "))
        assert wires >= 10, f"{n}: {wires} wires"


def test_planted_label_swap_in_a_drawing_fails():
    """colpath drawn with the pair-0 read-mux pfet MR0 gated by RSELB1 (a wrong label on the
    sheet): netgen and the instance check must both fail."""
    d = WORK / "planted" / "colpath"
    d.mkdir(parents=True, exist_ok=True)
    src = sch("colpath").read_text()
    # the gate label of MR0 sits on its gate pin: find the pin from the instance placement
    m = re.search(r"^C \{sky130_fd_pr/pfet_01v8\.sym\} (\S+) (\S+) 0 0 \{name=MR0 ", src, re.M)
    assert m, "MR0 not found in colpath.sch"
    gx, gy = float(m.group(1)) - 20, float(m.group(2))
    pat = re.compile(rf"^(C \{{lab_pin\.sym\}} {gx:g} {gy:g} .*lab=)RSELB0\}}$", re.M)
    bad_src, n = pat.subn(r"\1RSELB1}", src)
    assert n == 1, "MR0 gate label not found"
    bad_sch = d / "colpath.sch"
    bad_sch.write_text(bad_src)
    bad = xschem_netlist(bad_sch, d / "net", lvs=True)
    r = netgen(bad, BEFORE / "colpath.spice", "colpath", d / "lvs")
    assert not r["pass"] and r["final"] != "(no final result)", r
    assert instances(bad) != instances(BEFORE / "colpath.spice")


def test_planted_swap_in_the_top_fails(drawn):
    """The top netlist with senseamp 3's SE and INP nets swapped: the hierarchical compare fails."""
    d = WORK / "planted" / "plaquad"
    d.mkdir(parents=True, exist_ok=True)
    txt, n = re.subn(r"^(xsa3) SE SAIN3 ", r"\1 SAIN3 SE ", drawn["plaquad"].read_text(), flags=re.M)
    assert n == 1
    bad = d / "plaquad.spice"
    bad.write_text(txt)
    r = netgen(bad, BEFORE / "plaquad.spice", "plaquad", d / "lvs")
    assert not r["pass"] and r["final"] != "(no final result)", r


def test_planted_renamed_node_fails_the_instance_check(drawn):
    """control with its ACT-delay tap DA_1 renamed (netgen still matches: names are not topology);
    the macro bench's RWL tap and probes would then miss: the instance check must fail."""
    d = WORK / "planted" / "control"
    d.mkdir(parents=True, exist_ok=True)
    bad = d / "control.spice"
    bad.write_text(re.sub(r"\bDA_1\b", "DA_1x", drawn["control"].read_text()))
    assert netgen(bad, BEFORE / "control.spice", "control", d / "lvs")["pass"]
    assert instances(bad) != instances(BEFORE / "control.spice")
