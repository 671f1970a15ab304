"""The charge-sharing spacing check (plaquad/flow/spacing_check.py) cannot pass on inputs it could
not read (issue 17; SIGNOFF.md section 3): the GDS it measures comes from `make drc` (Magic), so a
Magic that exits 1 without writing, with or without a clean GDS of an earlier run left in place,
must fail the check; so must an empty or cut GDS, a GDS without a layer the check reads, a missing
tile GDS and a rule that does not parse. Each FAILs and says why; the recorded GDS of a clean run
(tests/cases/layout_reports/) PASSes the same way. A block that places the cells below its top (the
macro places them inside its array) is read through the same checks: found at depth, and failed when
they do not abut. Fake tools: tests/fake_layout_tools.py. Seconds."""
from __future__ import annotations

import shutil

import klayout.db as db
import pytest

from fake_layout_tools import CASES, FakeTools
from plaquad.flow import layout_flow as lf
from plaquad.flow import spacing_check as sc

pytestmark = pytest.mark.cost(0.1)

GDS, TILE_GDS = CASES / "qccm12t.gds.fixture", CASES / "tile_qccm12t.gds.fixture"
MAGIC_LOG, LYRDB = CASES / "qccm12t_drc.log.txt", CASES / "qccm12t.lyrdb.xml"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    return FakeTools(tmp_path, monkeypatch)


@pytest.fixture
def build(tmp_path, monkeypatch):
    """The CLI's build folder pointed at the test's own tmp folder."""
    b = tmp_path / "build"
    monkeypatch.setattr(lf, "BUILD", b)
    monkeypatch.setattr(sc, "BUILD_ROOT", b)
    return b


def gds_pair(tmp_path):
    d = tmp_path / "gds"
    d.mkdir(exist_ok=True)
    shutil.copy(GDS, d / "qccm12t.gds")
    shutil.copy(TILE_GDS, d / "tile_qccm12t.gds")
    return d / "qccm12t.gds", d / "tile_qccm12t.gds"


def errors_of(r: dict) -> str:
    return " | ".join(r["errors"])


def test_recorded_gds_passes(tmp_path):
    cell, tile = gds_pair(tmp_path)
    r = sc.check("qccm12t", cell, tile)
    assert r["pass"] and r["errors"] == [] and r["instances"] == 4 and len(r["rows"]) == 6


def test_cli_with_fake_drc_replaying_a_clean_run_passes(tmp_path, fake, build, capsys):
    """The harness: Magic and KLayout stand-ins replay the recorded clean run; the CLI passes."""
    fake.install("magic", stdout=MAGIC_LOG, writes=[GDS, TILE_GDS])
    fake.install("klayout", writes=[LYRDB])
    assert sc.main(["qccm12t"]) == 0
    assert "spacing check PASS" in capsys.readouterr().out


@pytest.mark.parametrize("stale", [False, True], ids=["nothing", "stale_clean_gds"])
def test_cli_magic_exits_1_without_writing(tmp_path, fake, build, capsys, stale):
    """Magic (which writes the GDS) exits 1 and writes nothing; with stale=True the clean GDS of
    an earlier run is left where the CLI reads it: it is deleted, never measured."""
    if stale:
        d = build / "qccm12t" / "drc"
        d.mkdir(parents=True)
        shutil.copy(GDS, d / "qccm12t.gds")
        shutil.copy(TILE_GDS, d / "tile_qccm12t.gds")
    fake.install("magic", exit=1)
    fake.install("klayout", writes=[LYRDB])
    assert sc.main(["qccm12t"]) == 1
    out = capsys.readouterr().out
    assert "magic exited with status 1" in out and "FAIL: no GDS" in out and "spacing check FAIL" in out


def test_empty_gds(tmp_path):
    cell, tile = gds_pair(tmp_path)
    cell.write_bytes(b"")
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and r["errors"] == ["GDS qccm12t.gds is empty"]


def test_truncated_gds(tmp_path):
    cell, tile = gds_pair(tmp_path)
    cell.write_bytes(GDS.read_bytes()[: GDS.stat().st_size // 2])
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and errors_of(r).startswith("GDS qccm12t.gds cannot be read (truncated?)")


def without_layer(src, dst, layer: tuple[int, int]):
    ly = db.Layout()
    ly.read(str(src))
    li = ly.find_layer(*layer)
    assert li is not None
    ly.clear_layer(li)
    ly.write(str(dst))


def test_gds_without_the_boundary_layer(tmp_path):
    """No abutment box: the neighbours would be found from the paint box instead (was silent)."""
    cell, tile = gds_pair(tmp_path)
    without_layer(GDS, cell, sc.L["bnd"])
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and r["errors"] == ["no abutment boundary (layer 235/4) in cell qccm12t"]


def test_gds_without_the_diffusion_layer(tmp_path):
    cell, tile = gds_pair(tmp_path)
    without_layer(GDS, cell, sc.L["diff"])
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and "qccm12t.gds has no shapes on layer diff 65/20 under qccm12t" in errors_of(r)
    assert r["missing_nodes"] == ["I1", "I2", "I3", "I4"]


def test_missing_tile_gds(tmp_path):
    """A tile GDS that was named but is not there (was: the tile built from the boundary, silently)."""
    cell, tile = gds_pair(tmp_path)
    tile.unlink()
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and r["errors"] == [f"no GDS {tile}"]


def test_tile_gds_placing_one_cell(tmp_path):
    cell, tile = gds_pair(tmp_path)
    r = sc.check("qccm12t", cell, cell)     # the cell's own GDS places no copy of the cell
    assert not r["pass"] and r["errors"] == ["qccm12t.gds places 0 copies of qccm12t (2 or more needed)"]


def test_unparsable_rule(tmp_path, monkeypatch):
    """spec/layout_rules.csv (a copy under the test's folder) with the rule's value garbled."""
    spec = tmp_path / "root" / "spec"
    spec.mkdir(parents=True)
    txt = (sc.ROOT / "spec/layout_rules.csv").read_text()
    lines = [ln if not ln.startswith("storage_node_separation_min,") else
             ",".join(["storage_node_separation_min", "abc"] + ln.split(",")[2:]) for ln in txt.splitlines()]
    assert lines != txt.splitlines()
    (spec / "layout_rules.csv").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(sc, "ROOT", tmp_path / "root")
    cell, tile = gds_pair(tmp_path)
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and r["errors"] == [
        "spec/layout_rules.csv: storage_node_separation_min value 'abc' is not a number"]
    assert "FAIL: spec/layout_rules.csv" in sc.report(r)


def _far_apart(dst, name: str):
    """A GDS whose cell `name` places two copies of the cell 100 um apart (nothing abuts)."""
    ly = db.Layout()
    ly.read(str(GDS))
    c = ly.cell("qccm12t")
    far = ly.create_cell(name)
    for x in (0, int(100 / ly.dbu)):
        far.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    ly.write(str(dst))
    return dst


def test_tile_whose_placements_do_not_abut(tmp_path):
    """Two copies of the cell 100 um apart: no pair across cells is measured, so none passes
    (was: every across-cell row 'none' = PASS)."""
    cell, _ = gds_pair(tmp_path)
    tile = _far_apart(tmp_path / "far.gds", "tile_far")
    r = sc.check("qccm12t", cell, tile)
    assert not r["pass"] and r["errors"] == ["no two placements of qccm12t abut: nothing to check across cells"]
    assert r["instances"] == 2 and r["neighbour_pairs"] == 0


def db_top_name(gds) -> str:
    """The top cell's name of a GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    return ly.top_cell().name


def _wrapped(src_gds, sub: str, dst, shift_um=(10.0, 5.0)):
    """A block GDS whose top places `sub` (which places the cells) once: the cells at depth 2,
    as the macro places them inside its array."""
    ly = db.Layout()
    ly.read(str(src_gds))
    top = ly.create_cell("block_top")
    top.insert(db.DCellInstArray(ly.cell(sub).cell_index(), db.DTrans(db.DVector(*shift_um))))
    ly.write(str(dst))
    return dst


def test_block_placing_the_cells_at_depth(tmp_path):
    """The recorded 2x2 tile placed inside a block's top: the four copies are found below the
    top (as in the macro, whose array places the 256 cells) and the check passes as on the tile."""
    cell, tile = gds_pair(tmp_path)
    block = _wrapped(tile, db_top_name(tile), tmp_path / "block.gds")
    r = sc.check("qccm12t", cell, block, block="block")
    assert r["pass"] and r["errors"] == [] and r["instances"] == 4, r
    ref = sc.check("qccm12t", cell, tile)
    assert [x["distance_um"] for x in r["rows"]] == [x["distance_um"] for x in ref["rows"]]


def test_block_whose_cells_at_depth_do_not_abut(tmp_path):
    """Two copies 100 um apart inside a sub-block: no pair across cells is measured, so the block
    fails (the whole-macro spacing loop before spacing_check read blocks passed such rows as 'none')."""
    cell, _ = gds_pair(tmp_path)
    src = _far_apart(tmp_path / "far.gds", "sub_far")
    block = _wrapped(src, "sub_far", tmp_path / "block_far.gds")
    r = sc.check("qccm12t", cell, block, block="block")
    assert not r["pass"] and r["errors"] == ["no two placements of qccm12t abut: nothing to check across cells"]
    assert r["instances"] == 2 and r["neighbour_pairs"] == 0
