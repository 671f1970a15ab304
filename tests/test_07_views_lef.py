"""Release 3 views: the LEF writer (plaquad/views/views_lef.py) and an OpenROAD client test.

The macro layout does not exist yet (blocks/plaquad/mag/plaquad.mag, release 2c), so the writer is
exercised on the array layout (blocks/array/mag/array.mag -> GDS by Magic -> LEF in build/); when
the macro layout lands, the same tests run on views/plaquad.lef. Checker: CLASS BLOCK, SIZE = the
GDS bbox, pins with DIRECTION/USE, tech-LEF layer names, OBS on every used layer; each shown
failing on a fault of tests/faults/ (lef_layer_m4, lef_size_off, lef_no_obs_met1, lef_direction:
patches on views/plaquad.lef in a copy of the tree). OpenROAD: tech LEF, hd cell LEF, the LEF,
floorplan, place the macro, global placement; the LEF with a shape on an unknown layer ('m4',
lef_layer_m4) must be caught. ~30 s."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.flow import tool_run
from plaquad.views import views_lef

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "blocks" / "plaquad" / "mag" / "plaquad.mag"
LAYOUT = TOP if TOP.exists() else ROOT / "blocks" / "array" / "mag" / "array.mag"
NAME = LAYOUT.stem


def _tlef() -> Path:
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


@pytest.fixture(scope="module")
def lef(tmp_path_factory):
    d = tmp_path_factory.mktemp("lef")
    gds = views_lef.mag_to_gds(LAYOUT, views_lef.BUILD / NAME / f"{NAME}.gds")
    out = views_lef.write(gds, d / f"{NAME}.lef", NAME, NAME)
    if TOP.exists():        # the committed view must be what the writer makes of the layout now
        assert (ROOT / "views" / "plaquad.lef").read_text() == out.read_text(), "views/plaquad.lef is stale"
    return out, gds


def test_lef_matches_layout(lef):
    out, gds = lef
    pins = views_lef.sym_dirs(NAME)
    assert len(pins) >= 10
    assert views_lef.check(out.read_text(), gds, pins, _tlef()) == []


# fault patch -> what views_lef.check must say
LEF_FAULTS = {"lef_layer_m4": "not in the tech LEF", "lef_size_off": "SIZE",
              "lef_no_obs_met1": "no OBS on used layer met1", "lef_direction": "DIRECTION is not INPUT"}


def _lef_fault(name: str, tmp: Path) -> Path:
    """views/plaquad.lef of a copy of the tree with tests/faults/<name>.patch applied. The patch
    changes the LEF only (no Python file, not the layout), so the product's check run from here on
    the copy's LEF, with this run's GDS of the same layout, is the check the copy would run."""
    assert ft.files(name) == ["views/plaquad.lef"], ft.files(name)
    return ft.fault_tree(name, tmp / "tree") / "views" / "plaquad.lef"


@pytest.mark.parametrize("name", sorted(LEF_FAULTS))
def test_lef_checker_catches_planted_faults(lef, name, tmp_path):
    out, gds = lef
    assert TOP.exists(), "the fault patches are on views/plaquad.lef, the macro layout's LEF"
    bad = views_lef.check(_lef_fault(name, tmp_path).read_text(), gds, views_lef.sym_dirs(NAME), _tlef())
    assert any(LEF_FAULTS[name] in b for b in bad), bad


def _openroad(lef: Path, tmp: Path) -> str:
    assert shutil.which("openroad"), "OpenROAD is not on PATH"
    pins = views_lef.sym_dirs(NAME)
    sig_in = [p for p, d in pins.items() if d == "in"][:2]
    conn = ", ".join(f".{p}(n{i})" for i, p in enumerate(sig_in))
    v = ["module top (input clk, input d, output q);", "  wire n0, n1;",
         "  sky130_fd_sc_hd__dfxtp_1 f0 (.CLK(clk), .D(d), .Q(n0));",
         "  sky130_fd_sc_hd__dfxtp_1 f1 (.CLK(clk), .D(n0), .Q(n1));",
         "  sky130_fd_sc_hd__dfxtp_1 f2 (.CLK(clk), .D(n1), .Q(q));",
         f"  {NAME} u_mem ({conn});", "endmodule", ""]
    (tmp / "top.v").write_text("\n".join(v))
    hd = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
    tcl = [f"read_lef {_tlef()}", f"read_lef {hd / 'lef/sky130_fd_sc_hd.lef'}", f"read_lef {lef}",
           f"read_liberty {hd / 'lib/sky130_fd_sc_hd__tt_025C_1v80.lib'}",
           "read_verilog top.v", "link_design top",
           'initialize_floorplan -die_area "0 0 250 250" -core_area "10 10 240 240" -site unithd',
           "make_tracks",
           "place_macro -macro_name u_mem -location {60 60} -orientation R0",
           "place_pins -hor_layers met3 -ver_layers met2",
           "global_placement -density 0.6",
           "set b [ord::get_db_block]",
           'puts "MACRO [[$b findInst u_mem] getPlacementStatus] [[$b findInst u_mem] getLocation]"',
           'foreach i [$b getInsts] { puts "INST [$i getName] [$i getPlacementStatus]" }', ""]
    (tmp / "run.tcl").write_text("\n".join(tcl))
    r = tool_run.run(["openroad", "-no_splash", "-exit", "run.tcl"], cwd=tmp)
    out = r.stdout + r.stderr
    (tmp / "openroad.log").write_text(out)
    return out


def _lef_warnings(out: str, lef: Path) -> list[str]:
    """OpenROAD warnings that concern the macro's LEF (the tech LEF's own obsolete-statement
    note, the missing Liberty of a LEF-only master and off-grid pins are not about its syntax)."""
    skip = ("NOWIREEXTENSIONATPIN", "has no liberty cell", "snapped to", "Could not align all pins")
    return [l for l in out.splitlines() if re.search(r"WARNING|ERROR", l) and not any(s in l for s in skip)]


def test_openroad_places_the_macro(lef, tmp_path):
    out = _openroad(lef[0], tmp_path)
    m = re.search(r"^MACRO (\S+) (\d+) (\d+)", out, re.M)
    assert m and m.group(1) in ("LOCKED", "FIRM", "PLACED"), out[-3000:]
    assert "Global placement finished" in out, out[-3000:]
    assert all(s in ("PLACED", "LOCKED", "FIRM") for s in re.findall(r"^INST \S+ (\S+)", out, re.M))
    assert _lef_warnings(out, lef[0]) == [], out[-3000:]


def test_openroad_flags_an_unknown_layer(lef, tmp_path):
    """Patch lef_layer_m4: OpenROAD reading the copy's LEF warns."""
    bad = _lef_fault("lef_layer_m4", tmp_path)
    out = _openroad(bad, tmp_path)
    assert _lef_warnings(out, bad), out[-3000:]
