"""Run files as reports name them (plaquad/flow/paths.rel / resolve): "build/..." under the folder
holding BUILD_ROOT, absolute elsewhere; a PLAQUAD_BUILD outside the checkout must not stop a bench
after its simulation (bench_macro named its decks relative to the checkout and raised there)."""
from __future__ import annotations

from pathlib import Path

from plaquad.flow import paths


def test_rel_and_resolve_round_trip(tmp_path):
    inside = paths.BUILD_ROOT / "plaquad" / "tb_x" / "tb_pattern.sp"
    assert paths.rel(inside) == str(Path(paths.BUILD_ROOT.name) / "plaquad/tb_x/tb_pattern.sp")
    assert paths.resolve(paths.rel(inside)) == inside
    outside = Path("/") / tmp_path.relative_to("/") / "elsewhere" / "deck.sp"
    if not outside.is_relative_to(paths.BUILD_ROOT.parent):
        assert paths.rel(outside) == str(outside) and paths.resolve(str(outside)) == outside
