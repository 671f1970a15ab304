"""`make views`: write the integrator views from what has been characterised and drawn.

  tests/cases/vectors/*.vec           from bench_macro's pattern functions (views_vectors)
  views/plaquad__<corner>.lib         for every corner whose characterisation is complete
                                      (build/views/char/<corner>/char.json, views_char); a corner
                                      that is not is reported and gets no file
  views/plaquad.v                     timing from the tt characterisation
  views/plaquad.lef, build/views/plaquad.gds
                                      from the macro layout blocks/plaquad/mag/plaquad.mag when it
                                      exists; until then the writer runs on the array
                                      (build/views/lef/array.lef) and no plaquad.lef is written
`--char CORNER...` runs the characterisation first (hours of ngspice; at most --jobs at once).
"""
from __future__ import annotations

import argparse
from pathlib import Path

from . import views_lef, views_liberty, views_vectors, views_verilog
from .views_char import LIB_CORNERS

ROOT = Path(__file__).resolve().parents[1]
TOP_MAG = ROOT / "blocks" / "plaquad" / "mag" / "plaquad.mag"


def main(char=(), jobs=2) -> list[str]:
    notes = []
    if char:
        from .views_char import characterize
        for c in char:
            characterize(c, jobs, leakage_only=c in views_liberty.LEAKAGE_ONLY)
    for p in views_vectors.write():
        notes.append(f"wrote {p.relative_to(ROOT)}")
    for c in LIB_CORNERS:
        try:
            notes.append(f"wrote {views_liberty.write(c).relative_to(ROOT)}")
        except views_liberty.IncompleteChar as e:
            stale = views_liberty.VIEWS / f"plaquad__{c}.lib"
            if stale.exists():      # a file must not outlive the characterisation it came from
                stale.unlink()
                notes.append(f"removed stale {stale.relative_to(ROOT)}")
            notes.append(f"NOT written: {e}")
    try:
        notes.append(f"wrote {views_verilog.write().relative_to(ROOT)}")
    except views_liberty.IncompleteChar as e:
        notes.append(f"NOT written: views/plaquad.v ({e})")
    if TOP_MAG.exists():
        gds = views_lef.mag_to_gds(TOP_MAG, ROOT / "build" / "views" / "plaquad.gds")
        notes.append(f"wrote {views_lef.write(gds, ROOT / 'views' / 'plaquad.lef', 'plaquad', 'plaquad').relative_to(ROOT)}")
    else:
        arr = ROOT / "blocks" / "array" / "mag" / "array.mag"
        views_lef.write(arr, views_lef.BUILD / "array.lef")
        notes.append("NOT written: views/plaquad.lef (no macro layout blocks/plaquad/mag/plaquad.mag yet); "
                     "the writer ran on the array: build/views/lef/array.lef")
    return notes


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--char", nargs="*", default=[], choices=list(LIB_CORNERS))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    for n in main(a.char, a.jobs):
        print(n)
