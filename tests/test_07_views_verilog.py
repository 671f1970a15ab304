"""Release 3 views: the behavioural Verilog (views/plaquad.v) and the shared vectors.

The vectors (tests/cases/vectors/*.vec) are generated from bench_macro's own pattern functions;
these tests prove that the transistor-level bench would simulate the same operations and expect
the same read data, run every vector file in Icarus on views/plaquad.v, lint the model with
Verilator, and show the faults of tests/faults/ failing, each a patch on views/plaquad.v in a copy
of the tree (verilog_a4_ignored: a model that ignores A4; verilog_read_in_sleep: a model that
reads in sleep; verilog_wake_tt: the tt recovery as the wake time). Seconds; no ngspice."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.views import views_vectors as vv
from plaquad.views import views_verilog as vlog

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(1.9)

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "views" / "plaquad.v"
TB = vv.VEC_DIR / "tb_plaquad.v"
TB_SLEEP = vv.VEC_DIR / "tb_sleep_x.v"
VECS = sorted(vv.VEC_DIR.glob("*.vec"))


def _icarus(model: Path, tb: Path, tmp: Path, plus: list[str] = ()) -> str:
    """views_verilog.simulate: a failed compile or run raises, naming the tool and its status."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    return vlog.simulate(model, tb, tmp, list(plus))


def _model_fault(name: str, tmp: Path) -> Path:
    """A copy of the tree with tests/faults/<name>.patch applied; the patch changes the view only
    (no Python file), so the product's check run from here on the copy's files is the check the
    copy would run."""
    assert ft.files(name) == ["views/plaquad.v"], ft.files(name)
    return ft.fault_tree(name, tmp / "tree")


def _in(tree: Path, p: Path) -> Path:
    """The copy's file of checkout file p."""
    return tree / p.relative_to(ROOT)


def test_vectors_are_generated_from_bench_macro():
    """Committed vectors = a fresh generation from bench_macro (no hand edits, not stale)."""
    gen = vv.all_vectors()
    assert sorted(gen) == sorted(p.stem for p in VECS)
    for p in VECS:
        assert p.read_text() == gen[p.stem], f"{p.name} is stale: run python -m plaquad.views.views_vectors"


def test_vectors_are_the_transistor_bench_operations():
    """ops_of(vec) is the op list bench_macro.deck() simulates, and the vec's read data is what
    bench_macro.measure() expects (its bench model), for every vector file."""
    want = {f"corner_{p}": bm.corner_ops(p) for p in bm.PATTERNS}
    want["march_cm"] = bm.march_cm_ops(bm.MARCH_ROWS)
    want["sleep_wake"] = vv.sleep_wake_ops()[0]
    for name, ops in want.items():
        p = vv.VEC_DIR / f"{name}.vec"
        got = vv.ops_of(p)
        strip = lambda os_: [{k: o[k] for k in ("op", "row", "a4", "data") if k in o} for o in os_]
        assert strip(got) == strip(ops), name
        v = vv.parse(p)
        reads = [it[2] for it in v["items"] if it[0] == "R"]
        mem0 = bm.initial_memory(ops)
        assert reads == vv.expected_reads(ops, mem0), name
        # the starting content is the transistor bench's (bench_macro.initial_memory)
        for a, d in v["init"].items():
            assert d == sum(mem0[bm.cell_of(a & 15, a >> 4, b)] << b for b in range(bm.NB))
    # March C-'s own expectations agree with the bench model
    ops = bm.march_cm_ops(bm.MARCH_ROWS)
    exp = [o["expect"] for o in ops if o["op"] == "r"]
    assert exp == vv.expected_reads(ops, bm.initial_memory(ops))
    # the sleep vector's timing is tb_sleep_wake's
    s = [it for it in vv.parse(vv.VEC_DIR / "sleep_wake.vec")["items"] if it[0] == "S"]
    assert s == [("S", 1000, round(bm.T_HOLD * 1e12), round(bm.T_FIRST_READ * 1e12))]


def test_model_lints_in_verilator():
    assert shutil.which("verilator"), "Verilator is not on PATH"
    assert vlog.lint(MODEL) == []


def test_model_power_pins_and_specify():
    txt = MODEL.read_text()
    assert re.search(r"`ifdef USE_POWER_PINS\s+inout VDD,\s+inout VRET,\s+inout VSS,\s+`endif", txt)
    # timing checks carry numbers from the characterisation, none is a placeholder
    assert "characterisation" in txt.splitlines()[2] + txt.splitlines()[3]
    checks = re.findall(r"\$setuphold\(posedge CLK, (\w+), ([\d.]+), ([\d.]+), notifier\)", txt)
    assert sorted(p for p, *_ in checks) == sorted(["CE", "WE"] + [f"A{i}" for i in range(5)] + [f"DIN{b}" for b in range(8)])
    assert re.search(r"\$period\(posedge CLK, ([\d.]+), notifier\)", txt)
    assert len(re.findall(r"\(posedge CLK => \(DOUT\d : 1'bx\)\) = \(([\d.]+), ([\d.]+)\)", txt)) == 8


def _wake_problems(txt: str, root: Path = ROOT) -> list[str]:
    """The model's wake time (T_WAKE and its $recovery check) against the SLEEP recovery the
    characterisation measured at each timing corner (<root>/views/char/<corner>.json, sleep_setup)."""
    import json
    rec = {}
    for c in ("tt_025C_1v80", "ss_125C_1v62", "ff_n40C_1v98"):
        p = root / "views" / "char" / f"{c}.json"
        if not p.exists():
            return [f"{c}: no characterisation record"]
        rec[c] = json.loads(p.read_text())["sleep_setup"]["value"] * 1e9
    out = []
    m = re.search(r"parameter real T_WAKE = ([\d.]+);", txt)
    r = re.search(r"\$recovery\(negedge SLEEP, posedge CLK, ([\d.]+), notifier\)", txt)
    if not m or not r:
        return ["no T_WAKE parameter or no $recovery check"]
    worst = max(rec.values())
    if abs(float(m.group(1)) - worst) > 1e-3:
        out.append(f"T_WAKE {m.group(1)} != slowest characterised recovery {worst:.3f} ns ({rec})")
    if abs(float(r.group(1)) - float(m.group(1))) > 1e-3:
        out.append(f"$recovery {r.group(1)} != T_WAKE {m.group(1)}")
    for c, v in rec.items():        # each corner's figure named beside the parameter
        if f"{c} {v:.3f}" not in txt:
            out.append(f"{c} recovery {v:.3f} ns not listed in the model")
    return out


def test_wake_time_is_the_slowest_characterised_recovery(tmp_path):
    """T_WAKE = the largest SLEEP recovery over tt/ss/ff (an access sooner reads X in the model);
    patch verilog_wake_tt: the model with the tt figure as its wake time (what it had before ss/ff
    were characterised on the gated macro) is refused."""
    txt = MODEL.read_text()
    assert _wake_problems(txt) == []
    import json
    tt = json.loads((ROOT / "views" / "char" / "tt_025C_1v80.json").read_text())["sleep_setup"]["value"] * 1e9
    m = re.search(r"parameter real T_WAKE = ([\d.]+);", txt)
    assert float(m.group(1)) > tt + 1e-3, "the patch would not differ: the slowest recovery is tt's"
    tree = _model_fault("verilog_wake_tt", tmp_path)
    bad = _in(tree, MODEL).read_text()
    assert f"parameter real T_WAKE = {tt:.3f};" in bad
    assert _wake_problems(bad, tree)


@pytest.mark.parametrize("vec", VECS, ids=[p.stem for p in VECS])
def test_icarus_runs_the_vectors(vec, tmp_path):
    out = _icarus(MODEL, TB, tmp_path, [f"+VEC={vec}"])
    assert re.search(r"VEC PASS \d+ reads", out), out


def test_planted_fault_a4_ignored_fails(tmp_path):
    """Patch verilog_a4_ignored: a model that drops address bit A4 (the column-mux select) must
    fail the vectors."""
    tree = _model_fault("verilog_a4_ignored", tmp_path)
    fails = [v.stem for v in VECS
             if "VEC FAIL" in _icarus(_in(tree, MODEL), _in(tree, TB), tmp_path, [f"+VEC={_in(tree, v)}"])]
    assert "corner_ckb" in fails and "march_cm" in fails, fails


def test_sleep_gives_x_and_keeps_data(tmp_path):
    out = _icarus(MODEL, TB_SLEEP, tmp_path)
    assert "SLEEPX PASS" in out, out


def test_planted_fault_read_in_sleep_fails(tmp_path):
    """Patch verilog_read_in_sleep: a model that lets a read through while SLEEP is high must fail
    the sleep bench."""
    tree = _model_fault("verilog_read_in_sleep", tmp_path)
    out = _icarus(_in(tree, MODEL), _in(tree, TB_SLEEP), tmp_path)
    assert "SLEEPX FAIL" in out, out


def test_transistor_macro_runs_a_vector_file():
    """Both simulators run the same file: corner_ckb.vec on the transistor-level macro (bench_macro's
    deck and measurement, tt) reads on DOUT exactly the words the vector (and Icarus) expects.
    ~1-2 min of ngspice."""
    r = vv.run_transistor(vv.VEC_DIR / "corner_ckb.vec", "tt")
    assert r["ok"], r["errors"]
    assert r["reads"] == r["expected"] and len(r["reads"]) == 4
