"""Release 2b, the macro: the plaquad schematic hierarchy, the transistor-level pattern test on
the whole 16x16 schematic (short form: checkerboard corner words at tt/ss/ff, then SLEEP, wake
and read back), the macro figures through the gate, and the two planted faults; the shared
size-class models (same currents as the kit at tt/ss/ff, same macro figures); the self-timed
read Monte Carlo (40 seeds at tt, the CI form of plaquad/tb_read_mc); precharge recovery
(plaquad/tb_precharge). Limits come from spec/spec.csv. Measured 16.0 min with 2 ngspice jobs on
the shared, loaded machine (macro short form 5.5 min, read MC 7.1 min, kit-vs-shared 1.5 min,
precharge 1.4 min); everything under build/ (the committed reports are not rewritten here)."""
from __future__ import annotations

import csv
import math
import os
import re
from pathlib import Path

import pytest

from plaquad.benches import bench_macro as bm
from plaquad.defs import macro_defs
from plaquad.flow import netlist
from plaquad.flow.paths import BUILD_ROOT

ROOT = Path(__file__).resolve().parents[1]
MACRO_ROWS = ("read_access", "write_time", "bl_swing")


@pytest.fixture(scope="module")
def short():
    return bm.run(short=True, jobs=2, report=False)


def _subckt(text, name):
    m = re.search(rf"^\.subckt {name} (.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, name
    return m.group(1).replace("\n+", " ")       # an instance may continue on '+' lines


def test_schematic_hierarchy():
    txt = netlist.cell_netlist("plaquad").read_text()
    pins = bm.pin_order(netlist.cell_netlist("plaquad"))
    assert pins == [p for p, d in macro_defs.PINS if d == "in"] + [p for p, d in macro_defs.PINS if d != "in"]
    body = _subckt(txt, "plaquad")
    cells = re.findall(r"^x\S+ .* (\S+)$", body, re.M)
    count = {c: cells.count(c) for c in set(cells)}
    assert count == {"array": 1, "rowdec": 1, "colpath": 8, "senseamp": 8, "control": 1, "header": 1,
                     "pgate": 1, "pq_latctl": 1, "pq_dlat": 15, "pq_colsel": 1, "pq_outlat": 8}
    # every periphery block on the gated supply VDDP; only the array header and pgate on VDD
    on_vdd = sorted(ln.split()[0] for ln in body.splitlines() if ln.startswith("x") and " VDD " in ln + " ")
    assert on_vdd == ["xhdr", "xpg"], on_vdd
    assert re.search(r"^xdec (\S+ ){4}WLENG ", body, re.M), "the decoder's enable is not pgate's WLENG"
    # no transistor at the top level, and only the two kit devices anywhere
    assert not re.search(r"^X\S+ .*sky130_fd_pr", body, re.M)
    models = set(re.findall(r"\bsky130_fd_pr__\w+", txt))
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
    # bit b of the word sits on array columns 2b (A4=0) and 2b+1 (A4=1)
    for b in range(8):
        m = re.search(rf"^xcp{b} (.*) colpath$", body, re.M)
        n = m.group(1).split()
        assert n[7:11] == [f"BL{2 * b}", f"BLN{2 * b}", f"BL{2 * b + 1}", f"BLN{2 * b + 1}"]
    # no path of this machine (checkout or kit) in the committed schematics
    machine = [m for m in (str(ROOT), os.environ.get("PDK_ROOT")) if m]
    for p in (ROOT / "blocks/plaquad/xschem").glob("*.s*"):
        assert not [m for m in machine if m in p.read_text()], p


def test_corner_words_read_back_at_three_corners(short):
    for r in short["sleep"]:
        pre = r["pre"]
        assert pre["ok"], (r["corner"], pre["errors"])
        assert pre["n_reads"] == 4 and pre["final_bad"] == 0
        assert all(c["read_ok"] for c in pre["cycles"] if c["op"] == "r")


@pytest.mark.parametrize("rid", MACRO_ROWS + ("wake_time",))
def test_macro_rows_pass(short, rid):
    for c in bm.CORNERS:
        v, st = short["status"][(rid, c)]
        assert v is not None and not math.isnan(v), f"{rid} {c}: no measurement"
        assert st == "PASS", f"{rid} {c} = {v}"


def test_sleep_level_and_data_after_wake(short):
    for r in short["sleep"]:
        assert r["ok"], (r["corner"], r["errors"])
        assert abs(r["vdda_sleep"] - bm.V_RET) < 0.05, r["vdda_sleep"]


def test_results_csv(short):
    rows = list(csv.DictReader(open(BUILD_ROOT / "results/macro.csv")))
    got = {(r["id"], r["corner"]): r["bench"] for r in rows}
    for c in bm.CORNERS:
        for rid in MACRO_ROWS:
            assert got[(rid, c)] == "plaquad/tb_pattern"
        assert got[("wake_time", c)] == "plaquad/tb_sleep_wake"


def test_fault_copies_only():
    good = bm.library(None).read_text()
    for f in ("wl_pfet_min", "replica_half"):
        bad = bm.library(f).read_text()
        assert bad != good
        assert bm.BUILD in bm.library(f).parents
    assert "rowdec_drvf" in bm.library("wl_pfet_min").read_text()
    assert "rowdec_drvf" not in netlist.cell_netlist("plaquad").read_text()


def test_fault_wl_driver_pfet_min_caught(short):
    st = short["fault_status"]["wl_pfet_min"]
    failed = [k for k, (v, s) in st.items() if k[1] == "ss" and not s.startswith("PASS")]
    assert failed, f"WL driver pfet at minimum not caught at ss: {st}"
    assert any(k[0] in ("read_access", "write_time") for k in failed)


def test_fault_replica_half_caught(short):
    """Replica load halved: SE fires early. With the 1.68 um detector (control fix d610b16, sized
    from the MC margins) the swing of the faulty macro stays above the 100 mV row (186 / 142 /
    240 mV, reports/macro.md): the row has the margin it was sized for and is not tightened to
    catch the fault; a replica drawn short is LVS's to catch (test_05_control_layout rbl_open).
    Here: the fault cuts the swing at SE by more than a third at every corner it ran, against the
    good macro."""
    st = short["fault_status"]["replica_half"]
    good = {k: v for k, (v, s) in short["status"].items() if k[0] == "bl_swing"}
    cut = {k: (v, good[k]) for k, (v, s) in st.items() if k[0] == "bl_swing" and k in good}
    assert cut, (st, good)
    assert all(v < 0.67 * g for v, g in cut.values()), cut


# ---- shared size-class models (plaquad/flow/models.py): same answers as the kit's subckts --------------
from plaquad.benches import bench_precharge as bpc
from plaquad.benches import bench_read_mc as bmc
from plaquad.flow import models


@pytest.fixture(scope="module")
def classes():
    return models.size_classes(bm.library(None).read_text())


@pytest.mark.parametrize("corner", bm.CORNERS)
def test_shared_models_equal_kit_currents(classes, corner):
    """Every size class of the macro: drain current over |Vgs| x |Vds| (0..1.8 V) at two body
    biases, the kit's subckt vs the shared model, equal to rounding (measured ~1e-13)."""
    assert len(classes) >= 20
    diff = models.compare_currents(corner, classes)
    assert set(diff) == set(classes)
    worst = max(diff.items(), key=lambda kv: kv[1])
    assert worst[1] < 1e-9, worst


def test_shared_models_wrong_bin_caught(classes):
    """Planted fault: a multi-finger class given the bin its TOTAL width falls in (what binning
    outside the kit subckt, by W instead of W/nf, does): the comparison must see it. (On a bin
    edge the two bins that both cover a size give equal DC currents to 1e-9: the kit's bins are
    continuous there.)"""
    probe = models.probe_bins(classes)
    multi = [c for c in classes if c[3] > 1 and models.candidate_bins(c, per_finger=False)
             and models.candidate_bins(c, per_finger=False)[0] != probe[c][0]]
    assert multi, "no multi-finger class whose total width sits in another bin"
    c = multi[0]
    diff = models.compare_currents("tt", classes, wrong_bins={c: models.candidate_bins(c, per_finger=False)[0]})
    assert diff[c] > 1e-3, (c, diff[c])
    assert max(v for k, v in diff.items() if k != c) < 1e-9


def test_shared_models_macro_figures_unchanged():
    """The same two-cycle macro deck (write word 0 = 0x55, read it back) with the kit's .lib
    (a private model per transistor) and with the shared models: same figures to the digits the
    report prints (ps, 0.1 mV), every saved waveform within 1 uV, and the memory it saves."""
    r = bm.speed_proof("tt", variants=bm.SPEED_VARIANTS[:2], parallel=True)
    kit, sh = r["kit"], r["shared"]
    assert kit["ok"] and sh["ok"], (kit["errors"], sh["errors"])
    assert round(kit["read_access"] * 1e12) == round(sh["read_access"] * 1e12)
    assert round(kit["write_time"] * 1e12) == round(sh["write_time"] * 1e12)
    assert round(kit["bl_swing"] * 1e4) == round(sh["bl_swing"] * 1e4)
    assert sh["max_dv"] < 1e-6, sh["max_dv"]
    assert sh["mb"] < 0.25 * kit["mb"], (sh["mb"], kit["mb"])


# ---- self-timed read Monte Carlo (plaquad/tb_read_mc), CI form: 40 seeds at tt ---------------------
@pytest.fixture(scope="module")
def read_mc():
    return bmc.run(short=True, jobs=2, report=False)


def test_read_mc_40_seeds_all_correct(read_mc):
    r = read_mc["results"][0]
    assert r["corner"] == "tt" and r["seeds"] == bmc.SEEDS == 40
    assert len(r["runs"]) == 40 and all(not math.isnan(x["swing"]) for x in r["runs"])
    assert r["wrong"] == 0, [x["err"] for x in r["runs"] if not x["ok"]]


def test_read_mc_rows_pass(read_mc):
    st = bm.gate_status(read_mc["rows"])
    for rid in ("bl_swing_mc", "read_mc_wrong"):
        v, s = st[(rid, "tt")]
        assert s.startswith("PASS"), (rid, v, s)
    rows = list(csv.DictReader(open(BUILD_ROOT / "results/macro_mc.csv")))
    got = {(x["id"], x["corner"]): x for x in rows}
    assert got[("bl_swing_mc", "tt")]["bench"] == "plaquad/tb_read_mc"
    assert got[("bl_swing_mc", "tt")]["runs"] == "40"


def _planted(swings_mv, wrong=0):
    runs = [dict(ok=k >= wrong, swing=s * 1e-3, access=1e-9, err="" if k >= wrong else "planted")
            for k, s in enumerate(swings_mv)]
    return dict(corner="tt", seeds=len(runs), runs=runs, **bmc.stats(runs))


def test_read_mc_checker_fails_on_planted_results():
    """The row logic on planted per-run results: a good set passes, then a low-swing spread, one
    wrong read, and 39 seeds instead of 40 each fail."""
    import random
    rnd = random.Random(3)
    good = [250 + rnd.gauss(0, 20) for _ in range(40)]
    st = bm.gate_status(bmc.rows([_planted(good)]))
    assert st[("bl_swing_mc", "tt")][1].startswith("PASS") and st[("read_mc_wrong", "tt")][1].startswith("PASS")
    low = [150 + rnd.gauss(0, 25) for _ in range(40)]          # mean fine, mean - 3 sigma < 100
    assert not bm.gate_status(bmc.rows([_planted(low)]))[("bl_swing_mc", "tt")][1].startswith("PASS")
    assert not bm.gate_status(bmc.rows([_planted(good, wrong=1)]))[("read_mc_wrong", "tt")][1].startswith("PASS")
    few = bm.gate_status(bmc.rows([_planted(good[:39])]))
    assert not few[("bl_swing_mc", "tt")][1].startswith("PASS")


def test_read_mc_validity_screen_flags_the_invalid_sample():
    """The model-validity screen (models.vsat_screen_lines, run before every Monte Carlo sample):
    ss seed 17 of the macro's draws gives the L 1.0 / W 0.42 pfet bin a negative vsat at 125 C
    (no drain current: the sample ngspice could not solve) and must be screened out; seed 16 (its
    smallest vsat ~4.4e3 m/s) must pass; the in-deck formula equals models.vsat_at. Parse only, ~10 s."""
    vs = bmc.screen("ss", bm.library(None), 17, tag="ci")
    assert vs[17] <= 0 < vs[16], (vs[16], vs[17])
    assert [k for k, v in vs.items() if v <= 0] == [17], vs
    # the planted check: the same screen, given a valid sample's wint/lint, must not flag it and
    # given seed 17's evaluated wint/lint (read with showmod in the investigation) must
    mf = bm.macro_head("ss", "x", bm.library(None), "ss_mc")[0][1].split(None, 1)[1]
    c = [x for x in models.vsat_classes(Path(mf)) if x["model"] == "pq_pfet_01v8__l1_w0p42_nf1_m"][0]
    assert models.vsat_at(c, 4.47465e-08, -2.08305e-08, 125) < 0 < models.vsat_at(c, 3.98926e-08, -1.88564e-08, 125)
    assert abs(models.vsat_at(c, 4.47465e-08, -2.08305e-08, 125) - vs[17]) < 1.0


# ---- precharge recovery (plaquad/tb_precharge) ---------------------------------------------------
@pytest.fixture(scope="module")
def precharge():
    return bpc.run(jobs=2, report=False)


def test_precharge_time_passes_at_three_corners(precharge):
    for r in precharge["results"]:
        vdd = float(ngspice_corners()[r["corner"]]["vdd"])
        assert r["ok"], (r["corner"], r["errors"])
        assert r["accesses"][0]["bl_low_at_end"] < 0.1 * vdd      # the write really pulled a bitline down
        v, s = precharge["status"][("precharge_time", r["corner"])]
        assert s.startswith("PASS"), (r["corner"], v, s)


def test_precharge_fault_open_caught(precharge):
    """Planted: the precharge pfets never switch on: the bitlines are not restored -> FAIL."""
    v, s = precharge["fault_status"][("pch_open", "ss")]
    assert not s.startswith("PASS"), (v, s)


def test_precharge_min_pfet_seen(precharge):
    """Planted: precharge pfets at the minimum width. The bench must see the weaker restore
    (slower after the full-swing write than the drawn 1.26 um); whether the row fails is the
    cycle budget's call (reports/macro_precharge.md)."""
    bad = [r for r in precharge["faults"] if r["fault"] == "pch_pfet_min"][0]
    good = [r for r in precharge["results"] if r["corner"] == bad["corner"]][0]
    assert bad["write_rec"] > 1.5 * good["write_rec"], (bad["write_rec"], good["write_rec"])


def ngspice_corners():
    from plaquad.flow import ngspice
    return ngspice.CORNERS


def test_new_macro_rows_are_in_the_spec_table():
    """bl_swing_mc, read_mc_wrong and precharge_time must be rows of spec/spec.csv (the lead adds
    them); until then the benches hold their values against the proposed limits only."""
    spec = bm.bp.spec_limits()
    missing = [r for r in ("bl_swing_mc", "read_mc_wrong", "precharge_time") if r not in spec]
    assert not missing, f"rows not in spec/spec.csv yet: {missing}"
    for rid, p in bm.PROPOSED.items():
        assert spec[rid]["sense"] == p["sense"] and spec[rid]["unit"] == p["unit"]


def test_shared_models_rewrite_takes_extracted_lines():
    """Magic ext2spice writes sizes as w=420000u l=150000u (the number 0.42 with the kit's 1u
    scale): the same class as the schematic's W=0.42; only the device name changes."""
    ext = ("X0 BL WL I1 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.1 as=0.1 ps=1.1 w=420000u l=150000u\n"
           "XM1 a b c VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1\n+ mult=1 m=1\n")
    cls = models.size_classes(ext)
    assert cls == [("sky130_fd_pr__nfet_01v8", 0.15, 0.42, 1), ("sky130_fd_pr__pfet_01v8", 0.15, 1.26, 1)]
    out = models.rewrite(ext).splitlines()
    assert out[0] == ext.splitlines()[0].replace("sky130_fd_pr__nfet_01v8", models.class_name(cls[0]))
    assert out[1].endswith("mult=1 m=1") and models.class_name(cls[1]) in out[1]
    with pytest.raises(ValueError):
        models.size_classes("X1 a b c d sky130_fd_pr__nfet_01v8 W={2*w0} L=0.15\n")
