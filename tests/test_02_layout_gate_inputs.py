"""A layout check that cannot run fails (issue 17; SIGNOFF.md sections 2 and 3): Magic DRC, KLayout
DRC, netgen LVS and the PEX capacitance check, each fed a tool that exits 1 without writing (with
and without a clean report of an earlier run left in place), an empty, a cut and a garbled report,
a report missing one section, a missing file and an unparsable line. Each must FAIL and say why;
in each group the recorded clean report (tests/cases/layout_reports/) replayed the same way PASSes,
so the harness itself is sound. The tools are stand-ins first on PATH (tests/fake_layout_tools.py)
that replay recorded outputs, started by the flow through tool_run.run as in a real run; one real
KLayout run on the recorded qccm12t GDS checks that the report sections required are those the
kit's deck writes. A few seconds in all."""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

import pytest

from fake_layout_tools import CASES, FakeTools, garbled
from plaquad.flow import layout_flow as lf
from plaquad.flow import pex_caps

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(0.2)

LYRDB = CASES / "qccm12t.lyrdb.xml"
MAGIC_LOG = CASES / "qccm12t_drc.log.txt"
GDS, TILE_GDS = CASES / "qccm12t.gds.fixture", CASES / "tile_qccm12t.gds.fixture"
PARTS = ("feol", "beol", "offgrid")


@pytest.fixture
def fake(tmp_path, monkeypatch):
    return FakeTools(tmp_path, monkeypatch)


def cut(txt: str) -> str:
    """A report cut in the middle of a line, as a tool killed while writing leaves it."""
    return txt[: len(txt) // 2]


def joined(reasons: list[str]) -> str:
    return " | ".join(reasons)


# ================================================================= DRC: Magic and KLayout
def plant_stale_drc(out: Path, name: str = "qccm12t") -> None:
    """What a clean earlier run left: both lyrdbs, Magic's log, both GDS and a passing summary."""
    out.mkdir(parents=True, exist_ok=True)
    for stem in (name, f"tile_{name}"):
        shutil.copy(LYRDB, out / f"{stem}.lyrdb")
    shutil.copy(MAGIC_LOG, out / "drc.log")
    shutil.copy(GDS, out / f"{name}.gds")
    shutil.copy(TILE_GDS, out / f"tile_{name}.gds")
    (out / "drc_summary.json").write_text(json.dumps({"name": name, "pass": True}))


def run_drc(tmp_path, fake, name="qccm12t", mag=None, magic_exit=0, magic_log=MAGIC_LOG, gds=True,
            kl_exit=0, lyrdb=LYRDB, stale=False) -> dict:
    """lf.drc with a fake Magic (prints magic_log, writes the recorded GDS when gds) and a fake
    KLayout (writes lyrdb: one file, or {input GDS name: file})."""
    out = tmp_path / "drc"
    if stale:
        plant_stale_drc(out, name)
    fake.install("magic", exit=magic_exit, stdout=magic_log, writes=[GDS, TILE_GDS] if gds else [])
    fake.install("klayout", exit=kl_exit, writes=lyrdb if isinstance(lyrdb, dict) else [lyrdb])
    r = lf.drc(name, mag=mag, out=out, jobs=1)
    assert json.loads((out / "drc_summary.json").read_text())["pass"] == r["pass"]
    return r


def test_drc_recorded_clean_run_passes(tmp_path, fake):
    """The harness: the recorded clean outputs replayed by both fake tools PASS."""
    r = run_drc(tmp_path, fake)
    assert r["pass"], r["reasons"]
    assert {k: v["count"] for k, v in r["magic"].items()} == {"cell": 0, "tile": 0}
    assert {k: v["count"] for k, v in r["klayout"].items()} == {"cell": 0, "tile": 0}


# ---------------------------------------------------------------- Magic
def test_magic_exits_1_without_writing(tmp_path, fake):
    r = run_drc(tmp_path, fake, magic_exit=1, magic_log=None, gds=False)
    why = joined(r["reasons"])
    assert not r["pass"] and "magic exited with status 1" in why
    assert "no DRC count (MAGICDRC cell)" in why and "Magic wrote no qccm12t.gds" in why


def test_magic_exits_1_with_stale_clean_report(tmp_path, fake):
    r = run_drc(tmp_path, fake, magic_exit=1, magic_log=None, gds=False, stale=True)
    why = joined(r["reasons"])
    assert not r["pass"] and "magic exited with status 1" in why and "Magic wrote no qccm12t.gds" in why
    out = tmp_path / "drc"
    assert not (out / "qccm12t.lyrdb").exists() and not (out / "qccm12t.gds").exists()   # stale deleted


def test_magic_exit_1_fails_even_with_a_clean_log(tmp_path, fake):
    r = run_drc(tmp_path, fake, magic_exit=1)
    assert not r["pass"] and r["reasons"] == ["magic exited with status 1 (drc.log)"]
    assert r["magic"]["cell"]["count"] == 0 and r["klayout"]["cell"]["count"] == 0


def test_magic_empty_log(tmp_path, fake):
    r = run_drc(tmp_path, fake, magic_log=garbled(MAGIC_LOG, tmp_path / "empty.log", lambda t: ""))
    why = joined(r["reasons"])
    assert not r["pass"] and "no DRC count (MAGICDRC cell)" in why and "no DRC count (MAGICDRC tile)" in why


def test_magic_truncated_log(tmp_path, fake):
    """Cut after the cell's count line, before the tile's."""
    log = garbled(MAGIC_LOG, tmp_path / "cut.log", cut)
    assert "MAGICDRC cell 0" in log.read_text() and "MAGICDRC tile" not in log.read_text()
    r = run_drc(tmp_path, fake, magic_log=log)
    assert not r["pass"] and r["reasons"] == ["Magic printed no DRC count (MAGICDRC tile) for part tile"]


def test_magic_log_missing_the_cell_count(tmp_path, fake):
    log = garbled(MAGIC_LOG, tmp_path / "nocell.log", lambda t: t.replace("MAGICDRC cell 0\n", ""))
    r = run_drc(tmp_path, fake, magic_log=log)
    assert not r["pass"] and r["reasons"] == ["Magic printed no DRC count (MAGICDRC cell) for part cell"]


def test_magic_missing_layout_file(tmp_path, fake):
    r = run_drc(tmp_path, fake, mag=tmp_path / "nothere" / "qccm12t.mag")
    assert not r["pass"] and r["reasons"] == [f"no layout {tmp_path / 'nothere' / 'qccm12t.mag'}"]


def test_magic_unparsable_count_line(tmp_path, fake):
    log = garbled(MAGIC_LOG, tmp_path / "abc.log", lambda t: t.replace("MAGICDRC cell 0", "MAGICDRC cell abc"))
    r = run_drc(tmp_path, fake, magic_log=log)
    why = joined(r["reasons"])
    assert not r["pass"] and "unparsable Magic DRC count line 'MAGICDRC cell abc'" in why


@pytest.mark.parametrize("name,part,other", [("qccm12t", "cell", "tile"), ("qccm12t", "tile", "cell"),
                                             ("rowdec", "flat", "cell"), ("rowdec", "cell", "flat")])
def test_magic_one_part_with_one_error(tmp_path, fake, name, part, other):
    """SIGNOFF.md 2: exactly one of Magic's parts (cell, tile of a bit cell, flat of a block) has 1
    error, the rest are clean: FAIL naming that part only. rowdec is a block that places cells."""
    log = tmp_path / "one.log"
    log.write_text(f"MAGICDRC {part} 1\nDRCWHY {part} 1 Local interconnect spacing < 0.17um (li.3)\n"
                   f"MAGICDRC {other} 0\n")
    r = run_drc(tmp_path, fake, name=name, magic_log=log)
    assert not r["pass"] and r["reasons"] == [f"magic drc(full) {part}: 1 errors"], r["reasons"]
    assert r["magic"][other]["count"] == 0


# ---------------------------------------------------------------- KLayout
def drop_part(txt: str, part: str) -> str:
    """The lyrdb without the <category> entries of one deck part."""
    names = lf.deck_categories(lf.klayout_deck())[part]["all"]
    return re.sub(r"  <category>\n   <name>([^<]*)</name>.*?\n  </category>\n",
                  lambda m: "" if m.group(1) in names else m.group(0), txt, flags=re.S)


def with_item(txt: str, category: str) -> str:
    item = (f"  <item>\n   <tags/>\n   <category>'{category}'</category>\n   <cell>qccm12t</cell>\n"
            "   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n"
            "    <value>edge-pair: (0,0;1,0)|(0,0.1;1,0.1)</value>\n   </values>\n  </item>\n")
    assert "<items>\n </items>" in txt
    return txt.replace("<items>\n </items>", "<items>\n" + item + " </items>")


def test_klayout_exit_1_fails_even_with_a_clean_report(tmp_path, fake):
    r = run_drc(tmp_path, fake, kl_exit=1)
    assert not r["pass"] and all("klayout exited with status 1" in x for x in r["reasons"])
    assert len(r["reasons"]) == 2 and r["klayout"]["cell"]["count"] == 0      # cell and tile


def test_klayout_empty_report(tmp_path, fake):
    r = run_drc(tmp_path, fake, lyrdb=garbled(LYRDB, tmp_path / "e.lyrdb", lambda t: ""))
    assert not r["pass"] and "qccm12t.lyrdb is empty" in joined(r["reasons"])


def test_klayout_truncated_report(tmp_path, fake):
    r = run_drc(tmp_path, fake, lyrdb=garbled(LYRDB, tmp_path / "t.lyrdb", cut))
    assert not r["pass"] and "qccm12t.lyrdb is not a whole XML file (truncated?)" in joined(r["reasons"])
    assert r["klayout"]["cell"]["count"] is None


def test_klayout_report_without_items(tmp_path, fake):
    r = run_drc(tmp_path, fake, lyrdb=garbled(LYRDB, tmp_path / "n.lyrdb", lambda t: t.replace("<items>\n </items>\n", "")))
    assert not r["pass"] and "qccm12t.lyrdb has no <items> section" in joined(r["reasons"])
    assert r["klayout"]["cell"]["count"] is None


@pytest.mark.parametrize("part", PARTS)
def test_klayout_report_missing_one_deck_part(tmp_path, fake, part):
    """The deck part did not run (its categories are absent): never 0 errors for it."""
    r = run_drc(tmp_path, fake, lyrdb=garbled(LYRDB, tmp_path / "p.lyrdb", lambda t: drop_part(t, part)))
    why = joined(r["reasons"])
    assert not r["pass"] and f"holds no category of deck part {part}" in why
    assert not any(f"deck part {p}" in why for p in PARTS if p != part)


def test_klayout_missing_report_file(tmp_path, fake):
    """KLayout exits 0 and writes nothing."""
    r = run_drc(tmp_path, fake, lyrdb=None)
    assert not r["pass"] and "KLayout wrote no report qccm12t.lyrdb" in joined(r["reasons"])
    assert "exited" not in joined(r["reasons"])


def test_klayout_unparsable_item(tmp_path, fake):
    bad = garbled(LYRDB, tmp_path / "u.lyrdb",
                  lambda t: t.replace("<items>\n </items>", "<items>\n  <item>li.3 x 1</item>\n </items>"))
    r = run_drc(tmp_path, fake, lyrdb=bad)
    assert not r["pass"] and "qccm12t.lyrdb: an item without a category" in joined(r["reasons"])


@pytest.mark.parametrize("part", PARTS)
def test_klayout_one_part_with_one_error(tmp_path, fake, part):
    """SIGNOFF.md 2: one item in one deck part of the cell's report, the other parts and the
    tile's report clean: FAIL naming that run and part only."""
    rule = sorted(lf.deck_categories(lf.klayout_deck())[part]["always"])[0]
    one = garbled(LYRDB, tmp_path / "one.lyrdb", lambda t: with_item(t, rule))
    r = run_drc(tmp_path, fake, lyrdb={"qccm12t.gds": one, "tile_qccm12t.gds": LYRDB})
    assert not r["pass"] and r["reasons"] == [f"klayout cell {part}: 1 errors ({rule})"], r["reasons"]
    assert r["klayout"]["cell"]["by_part"] == {part: 1} and r["klayout"]["tile"]["count"] == 0


def test_klayout_real_run_writes_every_required_section(tmp_path):
    """One real KLayout run (the kit deck on the recorded qccm12t GDS): the categories required
    of each deck part are those the kit's deck writes, so a clean layout passes."""
    gds = tmp_path / "qccm12t.gds"
    shutil.copy(GDS, gds)
    r = lf.klayout_drc(gds, tmp_path / "qccm12t.lyrdb", threads=1)
    assert r["errors"] == [] and r["count"] == 0
    d = lf.deck_categories(lf.klayout_deck())
    assert all(d[p]["always"] for p in PARTS)
    assert not (d["feol"]["all"] & d["beol"]["all"]) and not (d["beol"]["all"] & d["offgrid"]["all"])


# ================================================================= LVS: netgen
def run_lvs(tmp_path, fake, name="qccm12t", netgen_exit=0, report=None, magic_exit=0, stale=False) -> dict:
    """lf.lvs with a fake Magic writing the recorded layout netlist, the recorded schematic
    netlist, and a fake netgen writing `report` (default: the recorded clean one)."""
    out = tmp_path / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    if stale:
        shutil.copy(CASES / f"{name}_lvs_report.txt", out / "lvs_report.txt")
        shutil.copy(CASES / f"{name}_lay.spice", out / f"{name}_lay.spice")
        (out / "lvs_summary.json").write_text(json.dumps({"name": name, "pass": True}))
    fake.install("magic", exit=magic_exit, writes=[] if magic_exit else [CASES / f"{name}_lay.spice"])
    rep = CASES / f"{name}_lvs_report.txt" if report is None else report
    fake.install("netgen", exit=netgen_exit, writes=[rep or None])
    r = lf.lvs(name, sch_netlist=CASES / f"{name}_sch.spice", out=out)
    assert json.loads((out / "lvs_summary.json").read_text())["pass"] == r["pass"]
    return r


@pytest.mark.parametrize("name", ["qccm12t", "rowdec"])
def test_lvs_recorded_clean_report_passes(tmp_path, fake, name):
    r = run_lvs(tmp_path, fake, name)
    assert r["pass"], r["reasons"]
    want = {"qccm12t": {"qccm12t"}, "rowdec": {"rowdec", "rowdec_pre", "rowdec_drv"}}[name]
    assert set(r["cells"]) == want and lf.compared_cells(CASES / f"{name}_lay.spice", CASES / f"{name}_sch.spice") == want


# a tool that exits 1 and writes nothing: the run it fails, what the reasons must say, its report
EXIT_1 = {
    "klayout": (lambda tp, fk, stale: run_drc(tp, fk, kl_exit=1, lyrdb=None, stale=stale),
                ("klayout exited with status 1", "KLayout wrote no report qccm12t.lyrdb"), "drc/qccm12t.lyrdb"),
    "netgen": (lambda tp, fk, stale: run_lvs(tp, fk, netgen_exit=1, report=False, stale=stale),
               ("netgen exited with status 1", "no netgen report lvs_report.txt"), "lvs/lvs_report.txt"),
}


@pytest.mark.parametrize("stale", [False, True])
@pytest.mark.parametrize("tool", list(EXIT_1))
def test_tool_exits_1_without_writing(tmp_path, fake, tool, stale):
    """KLayout (DRC) or netgen (LVS) exits 1 and writes nothing; with stale=True a clean report of
    an earlier run is left in place first (it is cleared, never read)."""
    run, says, report = EXIT_1[tool]
    r = run(tmp_path, fake, stale)
    why = joined(r["reasons"])
    assert not r["pass"] and all(x in why for x in says), why
    assert not (tmp_path / report).exists()
    if tool == "klayout":
        assert r["klayout"]["cell"]["count"] is None


def test_netgen_exit_1_fails_even_with_a_clean_report(tmp_path, fake):
    r = run_lvs(tmp_path, fake, netgen_exit=1)
    assert not r["pass"] and r["reasons"] == ["netgen exited with status 1 (netgen.log)"]


def test_lvs_extraction_fails_with_stale_layout_netlist(tmp_path, fake):
    """Magic (the extraction LVS reads) exits 1 with an earlier run's netlist and report in place."""
    r = run_lvs(tmp_path, fake, magic_exit=1, stale=True)
    assert not r["pass"] and r["reasons"][0].startswith("layout extraction: magic exited with status 1")
    assert not (tmp_path / "lvs" / "qccm12t_lay.spice").exists()


def test_netgen_empty_report(tmp_path, fake):
    r = run_lvs(tmp_path, fake, report=garbled(CASES / "qccm12t_lvs_report.txt", tmp_path / "e.txt", lambda t: ""))
    assert not r["pass"] and r["reasons"] == ["netgen report lvs_report.txt is empty"]


def test_netgen_truncated_report(tmp_path, fake):
    r = run_lvs(tmp_path, fake, report=garbled(CASES / "rowdec_lvs_report.txt", tmp_path / "t.txt", cut), name="rowdec")
    why = joined(r["reasons"])
    assert not r["pass"] and "no 'Final result' line in lvs_report.txt" in why
    assert "cell rowdec: no device/net summary" in why


def test_netgen_report_with_only_the_final_line(tmp_path, fake):
    only = tmp_path / "final.txt"
    only.write_text("Final result: Circuits match uniquely.\n")
    r = run_lvs(tmp_path, fake, report=only)
    why = joined(r["reasons"])
    assert not r["pass"] and r["final"] == "Circuits match uniquely."
    assert "no compared cell" in why and "cell qccm12t: no device/net summary" in why


def block_of(txt: str, cell: str) -> tuple[int, int]:
    """Start and end of a cell's block (its `Subcircuit summary:` to the next) in a report."""
    a = txt.index(f"Subcircuit summary:\nCircuit 1: {cell} ")
    b = txt.find("Subcircuit summary:", a + 1)
    return a, b if b > 0 else txt.index("Final result:")


def edit_block(cell: str, edit):
    def f(txt: str) -> str:
        a, b = block_of(txt, cell)
        return txt[:a] + edit(txt[a:b]) + txt[b:]
    return f


def test_netgen_report_missing_one_cells_pin_result(tmp_path, fake):
    rep = garbled(CASES / "rowdec_lvs_report.txt", tmp_path / "p.txt",
                  edit_block("rowdec_pre", lambda b: b.replace("Cell pin lists are equivalent.\n", "")))
    r = run_lvs(tmp_path, fake, name="rowdec", report=rep)
    assert not r["pass"] and r["reasons"] == ["cell rowdec_pre: no pin-matching result ('Cell pin lists ...')"]


def test_netgen_report_missing_one_cells_device_summary(tmp_path, fake):
    rep = garbled(CASES / "rowdec_lvs_report.txt", tmp_path / "d.txt",
                  edit_block("rowdec_drv", lambda b: re.sub(r"^Number of devices:.*\n", "", b, flags=re.M)))
    r = run_lvs(tmp_path, fake, name="rowdec", report=rep)
    assert not r["pass"] and r["reasons"] == ["cell rowdec_drv: no device count ('Number of devices')"]


def test_netgen_report_missing_one_cells_whole_block(tmp_path, fake):
    rep = garbled(CASES / "rowdec_lvs_report.txt", tmp_path / "b.txt", edit_block("rowdec_pre", lambda b: ""))
    r = run_lvs(tmp_path, fake, name="rowdec", report=rep)
    assert not r["pass"] and r["reasons"] == [
        "cell rowdec_pre: no device/net summary (netgen compared it, the report does not show it)"]


def test_netgen_missing_report_file(tmp_path, fake):
    """netgen exits 0 and writes no report."""
    r = run_lvs(tmp_path, fake, report=False)
    assert not r["pass"] and r["reasons"] == ["no netgen report lvs_report.txt"]


def test_netgen_unparsable_final_line(tmp_path, fake):
    rep = garbled(CASES / "qccm12t_lvs_report.txt", tmp_path / "g.txt",
                  lambda t: t.replace("Final result: Circuits match uniquely.", "Final result: Circuits m#tch un1quely"))
    r = run_lvs(tmp_path, fake, report=rep)
    assert not r["pass"] and r["reasons"] == ["final result: Circuits m#tch un1quely"]


def test_netgen_one_cell_fails_pin_matching(tmp_path, fake):
    """SIGNOFF.md 2: one compared cell's pins do not match, the others and the final line are
    clean: FAIL naming that cell only."""
    rep = garbled(CASES / "rowdec_lvs_report.txt", tmp_path / "m.txt", edit_block("rowdec_drv", lambda b: b.replace(
        "Cell pin lists are equivalent.", "Cell pin lists for rowdec_drv and rowdec_drv do not match.")))
    r = run_lvs(tmp_path, fake, name="rowdec", report=rep)
    assert not r["pass"] and r["reasons"] == ["cell rowdec_drv: Cell pin lists for rowdec_drv and rowdec_drv do not match."]


def test_parse_netgen_without_the_cell_list(tmp_path):
    """parse_netgen as the schematic-vs-schematic tests call it (no list of compared cells): a
    report of only the final line, an empty one and a missing one still FAIL; the recorded passes."""
    only = tmp_path / "final.txt"
    only.write_text("Final result: Circuits match uniquely.\n")
    assert lf.parse_netgen(only)["reasons"] == ["no compared cell (no 'Subcircuit summary')"]
    (tmp_path / "empty.txt").write_text("")
    assert lf.parse_netgen(tmp_path / "empty.txt")["reasons"] == ["netgen report empty.txt is empty"]
    assert lf.parse_netgen(tmp_path / "none.txt")["reasons"] == ["no netgen report none.txt"]
    assert lf.parse_netgen(CASES / "rowdec_lvs_report.txt")["pass"]


# ================================================================= PEX capacitance check
RC, C_ONLY = CASES / "qccm12t_rc.spice", CASES / "qccm12t_c.spice"
GND = {"0", "VSUBS", "VSS"}          # qccm12t.ext: substrate "VSS"


def pex_check(tmp_path, rc=RC, c_only=C_ONLY, edit_rc=None, edit_c=None) -> list[str]:
    if edit_rc:
        rc = garbled(RC, tmp_path / "rc.spice", edit_rc)
    if edit_c:
        c_only = garbled(C_ONLY, tmp_path / "c.spice", edit_c)
    return pex_caps.check_files(rc, c_only, GND, lf.PEX_C_TOL)["problems"]


def test_pex_recorded_netlists_pass(tmp_path):
    assert pex_check(tmp_path) == []


def test_pex_magic_exits_1_without_writing(tmp_path, fake):
    fake.install("magic", exit=1)
    r = lf.pex("qccm12t", out=tmp_path / "pex")
    assert not r["pass"] and r["problems"][0].startswith("magic exited with status 1")


def test_pex_magic_exits_1_with_stale_clean_netlists(tmp_path, fake):
    out = tmp_path / "pex"
    out.mkdir()
    shutil.copy(RC, out / "qccm12t_pex.spice")
    shutil.copy(C_ONLY, out / "qccm12t_c.spice")
    (out / "pex_summary.json").write_text(json.dumps({"name": "qccm12t", "pass": True}))
    fake.install("magic", exit=1)
    r = lf.pex("qccm12t", out=out)
    assert not r["pass"] and r["problems"][0].startswith("magic exited with status 1")
    assert not (out / "qccm12t_pex.spice").exists() and not (out / "qccm12t_c.spice").exists()
    assert json.loads((out / "pex_summary.json").read_text())["pass"] is False


def test_pex_netlist_refuses_a_failed_extraction(tmp_path, fake, monkeypatch):
    """A bench asking for the extracted netlist gets an error, not an earlier or failed netlist."""
    monkeypatch.setattr(lf, "BUILD", tmp_path / "build")
    fake.install("magic", exit=1)
    with pytest.raises(lf.StepFailed, match="PEX of qccm12t failed: magic exited with status 1"):
        lf.pex_netlist("qccm12t")


def test_pex_empty_c_only_netlist(tmp_path):
    assert pex_check(tmp_path, edit_c=lambda t: "") == ["the C-only netlist is empty"]


def test_pex_truncated_c_only_netlist(tmp_path):
    """Cut in the middle of a capacitor's value (`C16 BLN I2 0.03752f` cut to `... 0`, a number
    that parses): the netlist has no .ends, so it is not read as a whole one."""
    probs = pex_check(tmp_path, edit_c=lambda t: t[: t.index("C16 BLN I2 ") + 12])
    assert probs == ["the C-only netlist lacks an .ends line (cut short?)"]


def test_pex_rc_netlist_without_capacitors(tmp_path):
    probs = pex_check(tmp_path, edit_rc=lambda t: re.sub(r"^C.*\n", "", t, flags=re.M))
    assert probs == ["the R+C netlist holds no capacitor"]


def test_pex_rc_netlist_without_resistors(tmp_path):
    probs = pex_check(tmp_path, edit_rc=lambda t: re.sub(r"^R.*\n", "", t, flags=re.M))
    assert probs == ["the R+C netlist holds no resistor"]


def test_pex_c_only_netlist_without_capacitors(tmp_path):
    probs = pex_check(tmp_path, edit_c=lambda t: re.sub(r"^C.*\n", "", t, flags=re.M))
    assert probs == ["the C-only netlist holds no capacitor"]


def test_pex_missing_c_only_netlist(tmp_path):
    probs = pex_check(tmp_path, c_only=tmp_path / "none_c.spice")
    assert probs == [f"no C-only netlist {tmp_path / 'none_c.spice'}"]


def test_pex_unparsable_capacitance(tmp_path):
    probs = pex_check(tmp_path, edit_rc=lambda t: re.sub(r"^(C3 \S+ \S+) \S+", r"\1 abc", t, count=1, flags=re.M))
    assert len(probs) == 1 and "R+C netlist holds 1 capacitor cards whose value does not parse" in probs[0]
    assert "abc" in probs[0]


# ================================================================= the bench that reads them
def test_cell_area_row_not_written_when_magic_exits_1(tmp_path, fake):
    """bench_layout (the campaign's cell layout bench) with a Magic that exits 1 and writes
    nothing: every step fails and says so, the area row is left empty (a FAIL at the gate) and
    the report names why."""
    import csv
    from plaquad.benches import bench_layout
    fake.install("magic", exit=1)
    res = bench_layout.run(short=True, jobs=1, cells=["qccm12t", "sram6t"], out=tmp_path / "bench")
    for n in ("qccm12t", "sram6t"):
        f = joined(res[n]["failures"])
        assert not res[n]["clean"] and "DRC: magic exited with status 1" in f
        assert "LVS: layout extraction: magic exited with status 1" in f and "PEX: magic exited with status 1" in f
    assert "spacing: no GDS" in joined(res["qccm12t"]["failures"])
    rows = list(csv.DictReader(open(tmp_path / "bench" / "results" / "cell_area.csv")))
    assert rows[0]["id"] == "cell_area_ratio" and rows[0]["value"] == ""
    assert "qccm12t is not clean: DRC: magic exited with status 1" in (tmp_path / "bench" / "cell_area.md").read_text()
