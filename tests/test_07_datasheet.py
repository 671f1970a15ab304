"""Release 3: the macro datasheet (blocks/plaquad/README.md, written by plaquad/benches/datasheet.py).

* the committed datasheet section is exactly what the generator writes from the committed
  results, views and reports (as the README gate table is held to the gate);
  planted: one number edited in a copy of the README -> the check reports it;
* the pinout is checked between the symbol and the LEF: planted, a LEF without a pin and a
  LEF with a pin's direction flipped are refused;
* the Liberty parser reads the figures the characterisation recorded (views/char/*.json), so the
  datasheet's Liberty table cannot drift from the views.
"""
import json
import math
import re
from pathlib import Path

import pytest

from plaquad.benches import datasheet as ds

ROOT = Path(__file__).resolve().parents[1]


def test_committed_datasheet_is_the_generated_one():
    assert ds.up_to_date(), "blocks/plaquad/README.md datasheet differs from the generator: run `make spec`"


def test_edited_number_is_caught(tmp_path):
    text = ds.README.read_text()
    sec = ds.current()
    # the LEF size, as the generator prints it, changed by one digit inside the section only
    m = re.search(r"\d+\.\d{3} x \d+\.\d{3} um", sec)
    assert m, "no macro size in the datasheet section"
    old = m.group(0)
    new = old[:-4] + str((int(old[-4]) + 1) % 10) + old[-3:]
    bad = tmp_path / "README.md"
    bad.write_text(text.replace(sec, sec.replace(old, new, 1), 1))
    assert not ds.up_to_date(bad)
    # a gate value edited is caught as well
    m = re.search(r"\| read_access \| tt \| ([\d.]+) \|", sec)
    assert m
    bad.write_text(text.replace(sec, sec.replace(m.group(0), m.group(0).replace(m.group(1), "0.1"), 1), 1))
    assert not ds.up_to_date(bad)


def test_pinout_symbol_against_lef(tmp_path):
    lines = ds.sec_pinout()
    for p, _ in ds.sym_pins():
        assert any(l.startswith(f"| {p} |") for l in lines), p
    lef = ds.LEF.read_text()
    # planted: DOUT3 missing from the LEF
    cut = re.sub(r"^\s*PIN DOUT3\n.*?^\s*END DOUT3\n", "", lef, flags=re.M | re.S)
    assert cut != lef
    (tmp_path / "a.lef").write_text(cut)
    with pytest.raises(ds.DatasheetError, match="DOUT3"):
        ds.sec_pinout(lef_path=tmp_path / "a.lef")
    # planted: SLEEP declared an output in the LEF
    flip = re.sub(r"(PIN SLEEP\n\s*DIRECTION )INPUT", r"\1OUTPUT", lef)
    assert flip != lef
    (tmp_path / "b.lef").write_text(flip)
    with pytest.raises(ds.DatasheetError, match="SLEEP"):
        ds.sec_pinout(lef_path=tmp_path / "b.lef")


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98"])
def test_liberty_parser_against_characterisation(corner):
    lib = ds.liberty(ds.VIEWS / f"plaquad__{corner}.lib")
    ch = json.loads((ds.VIEWS / "char" / f"{corner}.json").read_text())
    clk = lib["pins"]["CLK"]
    assert clk["min_period"] == pytest.approx(ch["min_period"]["value"] * 1e9, abs=1e-4)
    assert clk["min_pulse_width_low"] == pytest.approx(ch["min_low"]["value"] * 1e9, abs=1e-4)
    assert lib["pins"]["A0"]["setup_rising"] == pytest.approx(ch["addr_setup"]["value"] * 1e9, abs=1e-4)
    assert lib["pins"]["DIN0"]["hold_rising"] == pytest.approx(ch["din_hold"]["value"] * 1e9, abs=1e-4)
    rise = lib["pins"]["DOUT0"]["cell_rise"]
    assert len(rise) == 9
    assert min(rise) == pytest.approx(min(min(r) for r in ch["nldm"]["cell_rise"]) * 1e9, abs=1e-4)
    assert lib["leakage"]["SLEEP"] == pytest.approx(ch["leakage"]["p_sleep"] * 1e9, rel=1e-4)
    assert not math.isnan(lib["pins"]["SLEEP"]["capacitance"])
