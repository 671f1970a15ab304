"""Release 2b, the macro on the shared size-class models (plaquad/flow/models.py): every size class
of the macro gives the kit's drain currents at tt/ss/ff, a wrong bin is seen, the same two-cycle
macro deck gives the same figures with the kit's .lib and with the shared models, and Magic's
extracted sizes map onto the same classes. (Split from test_06_macro.py so that its benches run
on another worker.)"""
from __future__ import annotations

import json
import shutil

import pytest

import fault_tree as ft
from plaquad.benches import bench_macro as bm
from plaquad.flow import models

# CPU minutes of this module in CI (tests/conftest.py starts the heavy modules first)
pytestmark = pytest.mark.cost(2.0)

@pytest.fixture(scope="module")
def classes():
    return models.size_classes(bm.library().read_text())


@pytest.mark.parametrize("corner", bm.CORNERS)
def test_shared_models_equal_kit_currents(classes, corner):
    """Every size class of the macro: drain current over |Vgs| x |Vds| (0..1.8 V) at two body
    biases, the kit's subckt vs the shared model, equal to rounding (measured ~1e-13)."""
    assert len(classes) >= 20
    diff = models.compare_currents(corner, classes)
    assert set(diff) == set(classes)
    worst = max(diff.items(), key=lambda kv: kv[1])
    assert worst[1] < 1e-9, worst


def test_shared_models_wrong_bin_caught(classes, tmp_path):
    """Patch model_bins_by_total_width (tests/faults/): the first multi-finger class whose TOTAL
    width falls in another bin gets that bin (what binning outside the kit subckt, by W instead of
    W/nf, does); the same comparison, run in the patched copy, must see it on that class and on no
    other. (On a bin edge the two bins that both cover a size give equal DC currents to 1e-9: the kit's
    bins are continuous there.)"""
    probe = models.probe_bins(classes)
    multi = [c for c in classes if c[3] > 1 and models.candidate_bins(c, per_finger=False)
             and models.candidate_bins(c, per_finger=False)[0] != probe[c][0]]
    assert multi, "no multi-finger class whose total width sits in another bin"
    tree = ft.fault_tree("model_bins_by_total_width", tmp_path)
    # the probe's cache (which bin ngspice picks inside the kit subckt, build/models/bins.json)
    # comes from the kit and the size classes alone, neither of which the patch touches: the copy
    # starts from this run folder's cache instead of probing again
    (tree / "build" / "models").mkdir(parents=True)
    shutil.copy2(models.BUILD / "bins.json", tree / "build" / "models" / "bins.json")
    got = ft.run_py(tree, "import json\nfrom plaquad.flow import models\n"
                          f"cls = [tuple(c) for c in json.loads({json.dumps(classes)!r})]\n"
                          "d = models.compare_currents('tt', cls)\n"
                          "print(json.dumps([[list(c), v] for c, v in d.items()]))")
    diff = {tuple(c): v for c, v in got}
    assert set(diff) == set(classes)
    c = multi[0]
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

