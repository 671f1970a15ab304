"""Release 2c, the extracted macro: the R+C extraction of the whole plaquad layout checked for
honest capacitances (and repaired if not), one corner-word write + read on it at tt through the
macro bench at the bench's own 6 ns clock (plaquad/benches/bench_macro_pex.py), and the faults in
blocks and cells of the macro layout that only whole-macro checks see, each a patch of the
committed .mag (tests/faults/macro_*.patch) applied to a copy of the tree, so that every place the
macro uses the block carries it: BL-BLN short in colpath and WL5 open in the array (LVS), a
senseamp input device at half width (LVS property error and the extracted senseamp's offset row,
5 seeds), I1 moved beside I4 in qccm12t (the spacing check over the macro's 256 cells). About 10
min on 2 cores (PEX ~1 min if not current, one extracted ngspice run ~2-3 min, LVS of the whole
macro ~0.5 min each, the faulty senseamp's offset ~0.5 min). Everything under build/; results of
the short run in build/results/macro_pex_short.csv.
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.benches import bench_macro_pex as bx
from plaquad.flow import paths
from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check
from plaquad.benches.bench_periphery import limit, spec_limits

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = [pytest.mark.cost(5.2), pytest.mark.usefixtures("extracted_macro")]

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def pex_dir():
    return lf.pex_netlist("plaquad").parent


# ---- the extracted netlist ----------------------------------------------------------------------
def _magic_like(txt: str) -> str:
    """Planted fault: the two ways Magic's own extresist netlist was wrong on this macro (before
    layout_flow counted each capacitance once): every coupling capacitor written a second time
    as capacitance to VSS, and a negative capacitor on a net's piece."""
    import re
    extra = []
    for k, m in enumerate(re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", txt, re.M)):
        a, b, v = m.groups()
        if "VSS" not in (a, b):
            extra.append(f"Cdup{k} {a} VSS {v}")
    extra.append("Cneg0 xdec.xpb.P3 VSS -31.8f")
    i = txt.rindex(".ends")
    return txt[:i] + "\n".join(extra) + "\n" + txt[i:]


def test_simulated_netlist_capacitances_match_extraction(pex_dir):
    """The netlist the bench simulates has no negative capacitor and every net's total C equals
    the plain extraction's; devices and resistors are the extraction's own."""
    lib, summ = bx.fixed_netlist(pex_dir, out=lf.out_dir("plaquad", "pex_test") / "fixed.spice")
    sub, coup = bx.ext_caps(pex_dir / "plaquad_flat.ext")
    assert bx.cap_problems(lib.read_text(), sub, coup) == []
    raw = (pex_dir / "plaquad_pex.spice").read_text()
    assert summ["devices"] > 4143 and summ["resistors"] > 10000
    assert summ["c_unplaced_F"] < 1e-3 * summ["c_extracted_F"]


def test_cap_checker_and_rebuild_on_planted_magic_netlist(pex_dir):
    """cap_problems rejects the planted double count and negative C; rebuild_caps repairs them."""
    sub, coup = bx.ext_caps(pex_dir / "plaquad_flat.ext")
    bad_txt = _magic_like((pex_dir / "plaquad_pex.spice").read_text())
    bad = bx.cap_problems(bad_txt, sub, coup)
    assert any(b.startswith("negative") for b in bad)
    assert any(b.startswith("total C") for b in bad)
    fixed, summ = bx.rebuild_caps(bad_txt, sub, coup)
    assert bx.cap_problems(fixed, sub, coup) == [] and summ["negative_caps"] == 1


def test_name_map_finds_every_bench_node(pex_dir):
    lib, _ = bx.fixed_netlist(pex_dir, out=lf.out_dir("plaquad", "pex_test") / "fixed.spice")
    nm = bx.NameMap(lib, bm.library())
    names = [f"wl{r}" for r in range(16)] + [f"bl{c}" for c in range(16)] + [f"bln{c}" for c in range(16)]
    names += [f"saq{b}" for b in range(8)] + [f"saqb{b}" for b in range(8)] + ["se", "vdda", "pchb", "rbl"]
    names += [f"xctl.{n.lower()}" for n in bm.CONTROL_IDLE] + [f"xol{b}.{q}" for b in range(8) for q in ("q", "qb")]
    names += [f"xarr.x_r{r}_c{c}.i{k}" for r in (0, 15) for c in (0, 15) for k in (1, 2, 3, 4)]
    nets = {n: nm.net(n) for n in names}
    assert [n for n, v in nets.items() if v is None] == []
    # distinct schematic nets stay distinct extracted nets
    assert len({nets[f"bl{c}"] for c in range(16)} | {nets[f"bln{c}"] for c in range(16)}) == 32
    assert len({nets[f"wl{r}"] for r in range(16)}) == 16


# ---- one corner word on the extracted macro (tt) ----------------------------------------------------
@pytest.fixture(scope="module")
def short():
    return bx.run(short=True, jobs=1, corners=("tt",))


def test_extracted_corner_word_reads_right_and_meets_spec(short):
    r = short["patterns"][0]
    assert r["ok"], r["errors"]
    spec = spec_limits()
    for rid, scale in (("read_access", 1e9), ("write_time", 1e9), ("bl_swing", 1e3)):
        v, lim = r[rid] * scale, limit(rid, "tt")
        assert not math.isnan(v)
        assert (v <= lim) if spec[rid]["sense"] == "max" else (v >= lim), (rid, v, lim)
    rows = {(x[0], x[1]): x for x in short["rows"]}
    assert rows[("read_access", "tt")][3] == "plaquad/tb_pattern@pex"


def test_extracted_measurement_catches_a_wrong_read(short):
    """Planted fault for the extracted-name path: the raw file of the run read with SAQ0/SAQB0
    swapped in the vector map must give a wrong read."""
    d = paths.resolve(short["patterns"][0]["deck"])
    vm_path = d.parent / "vmap.json"
    vm = json.loads(vm_path.read_text())
    bad = dict(vm)
    bad["vmap"] = dict(vm["vmap"])
    bad["vmap"]["v(xdut.saq0)"], bad["vmap"]["v(xdut.saqb0)"] = vm["vmap"]["v(xdut.saqb0)"], vm["vmap"]["v(xdut.saq0)"]
    try:
        vm_path.write_text(json.dumps(bad))
        saved = bm.Wave
        bm.Wave = bx.PexWave
        ops = bx.SHORT_OPS
        r = bm.measure(d.parent / "tb_pattern.raw", "tt", ops, bm.initial_memory(ops))
    finally:
        bm.Wave = saved
        vm_path.write_text(json.dumps(vm))
    assert not r["ok"] and any("read" in e for e in r["errors"]), r["errors"]


# ---- faults of blocks and cells in the macro layout: tests/faults/<name>.patch on a copy of the tree ---
MACRO_BLOCK_PATCHES = ["macro_bl_bln_short", "macro_wl5_open", "macro_sa_input_missized"]
OFFSET_SEEDS = 5            # seeds of the offset row of the extracted faulty senseamp, at tt
# the spacing check of the whole macro's GDS (Magic writes it, the cells from the search path: in a
# copy of the tree, the copy's), run in the copy
SPACING = """
import json
from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check as sc
out = lf.out_dir("plaquad", "gds")
gds = out / "plaquad.gds"
lf.run_magic(lf._load(lf.mag_path("plaquad")) + f"gds write {gds}\\n", out, "gds")
r = sc.check(sc.protected_cell_in(gds), gds, gds, block="plaquad")
print(json.dumps({k: r[k] for k in ("pass", "instances", "neighbour_pairs", "rows", "errors", "missing_nodes")}))
"""
LVS = """
import json
from plaquad.flow import layout_flow as lf
r = lf.lvs("plaquad")
print(json.dumps({k: r[k] for k in ("pass", "final", "property_errors", "reasons", "report", "layout_netlist")}))
"""
OFFSET = f"""
import json
from pathlib import Path
from plaquad.benches import bench_column as bc
from plaquad.flow import layout_flow as lf
p = lf.pex("senseamp")
deck = bc.offset_deck(lf.BUILD / "senseamp" / "offset_tt" / "tb.sp", bc.corner("tt"), {OFFSET_SEEDS}, Path(p["netlist"]))
print(json.dumps(bc.offset_stats(bc.offsets(bc.run_deck(deck)))))
"""


def _segment(rep: str, cell: str) -> str:
    """The netgen report's comparison section of one cell (up to the next cell's)."""
    m = re.search(rf"^Circuit 1: {cell}\s+\|Circuit 2: {cell}\s*$(.*?)(?=^Circuit 1: (?!{cell}\s)\S+\s+\|Circuit 2:|\Z)",
                  rep, re.M | re.S)
    return m.group(1) if m else ""


def _spacing_here() -> dict:
    """The spacing check of the committed macro, in this worker's run folder (SPACING's steps)."""
    out = lf.out_dir("plaquad", "gds")
    gds = out / "plaquad.gds"
    lf.run_magic(lf._load(lf.mag_path("plaquad")) + f"gds write {gds}\n", out, "gds")
    return spacing_check.check(spacing_check.protected_cell_in(gds), gds, gds, block="plaquad")


def test_lvs_and_spacing_pass_on_the_committed_macro():
    """The good case of the macro's fault checks: the committed macro passes LVS and the spacing
    check over all 256 cells (the same checks the patched copies fail)."""
    r = lf.lvs("plaquad", out=lf.out_dir("plaquad", "lvs_good"))
    assert r["pass"], r["reasons"]
    sp = _spacing_here()
    assert sp["pass"], [x for x in sp["rows"] if not x["pass"]] + sp["errors"]
    assert sp["instances"] == 256 and sp["neighbour_pairs"] > 256


@pytest.mark.parametrize("name", MACRO_BLOCK_PATCHES)
def test_macro_block_patch_caught(name):
    tree = ft.fault_tree(name, paths.BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, LVS)
    assert not r["pass"], f"{name}: LVS still passes"
    rep = Path(r["report"]).read_text()
    if name == "macro_wl5_open":
        assert re.search(r"disconnected node: WL5\b|proxyWL5\b", rep), "the LVS report does not show WL5 open"
    elif name == "macro_bl_bln_short":
        seg = _segment(rep, "colpath")
        assert "**Mismatch**" in seg and "BLN0" in seg, "the LVS report shows no colpath mismatch on BLN0"
    else:
        # sizes, not topology: a unique match with property errors, on the senseamp
        assert r["final"].startswith("Circuits match uniquely") and r["property_errors"], r["final"]
        assert re.search(r"The following cells had property errors:\s*\n\s*senseamp\b", rep)
        # the halved fingers extracted (L 0.5 nfets of W 1.0; the committed senseamp draws W 2.0 only)
        assert "w=1 l=0.5" in Path(r["layout_netlist"]).read_text()
        off = ft.run_py(tree, OFFSET)
        assert off["n"] == OFFSET_SEEDS
        assert off["row_mV"] > limit("sense_offset_3sigma", "tt"), off


def test_macro_i1_i4_adjacent_fails_spacing():
    tree = ft.fault_tree("macro_i1_i4_adjacent", paths.BUILD_ROOT / "fault_trees")
    r = ft.run_py(tree, SPACING)
    assert r["instances"] == 256 and not r["errors"] and not r["missing_nodes"], r
    bad = [x for x in r["rows"] if not x["pass"]]
    assert not r["pass"] and any(x["pair"] == "I1/I4" for x in bad), r["rows"]
