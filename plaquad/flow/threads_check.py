"""Every ngspice run with one thread: find the decks and `.spiceinit` files under a folder that
would let ngspice start more (the installed spinit's default is 2 OpenMP threads).

A `.spiceinit` must hold `set num_threads=1`. A deck (a .sp/.spice/.cir file with a `.control`
section or an analysis card: what ngspice runs, not a netlist it includes) must hold the line
itself or sit beside a `.spiceinit` that does. The test suite runs this over its run folders
at the end (tests/conftest.py); a file it cannot read is reported too, never skipped.

A test may copy the checkout into its run folder (make views, make short on a copy): in such a
copy only its own build/ holds runs; its sources (CACE templates that CACE runs staged with a
one-thread .spiceinit, xschem bench netlists) are the committed files, not runs, and are not read.
"""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

ONE = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.M | re.I)
# what makes a file a deck: a control section or an analysis card at the start of a line
RUNS = re.compile(r"^\s*(\.control\b|\.(tran|op|dc|ac|noise|tf|sens|pz|disto)\b)", re.M | re.I)
DECK_SUFFIXES = {".sp", ".spice", ".cir"}


def _text(p: Path) -> str:
    return p.read_text(errors="replace")


def offenders(root: Path) -> tuple[list[str], int]:
    """(problems, number of files checked) for every .spiceinit and deck under root."""
    bad: list[str] = []
    checked = 0
    init_ok: dict[Path, bool] = {}

    def folder_ok(d: Path) -> bool:
        if d not in init_ok:
            f = d / ".spiceinit"
            init_ok[d] = f.is_file() and bool(ONE.search(_text(f)))
        return init_ok[d]

    for p in run_files(root):
        try:
            if p.name == ".spiceinit":
                checked += 1
                if not ONE.search(_text(p)):
                    bad.append(f"{p}: .spiceinit without 'set num_threads=1'")
            elif p.suffix.lower() in DECK_SUFFIXES:
                t = _text(p)
                if RUNS.search(t):
                    checked += 1
                    if not ONE.search(t) and not folder_ok(p.parent):
                        bad.append(f"{p}: deck without 'set num_threads=1' (none in it, none in "
                                   f"its folder's .spiceinit)")
        except OSError as e:
            bad.append(f"{p}: unreadable ({e})")
    return bad, checked


def is_checkout(d: Path) -> bool:
    """A copy of the project's tree (it holds this module)."""
    return (d / "plaquad" / "flow" / "threads_check.py").is_file() and (d / "Makefile").is_file()


def run_files(root: Path) -> list[Path]:
    """Every regular file under root, in a copy of the checkout only those under its build/."""
    out: list[Path] = []
    for d, dirs, files in os.walk(root):
        here = Path(d)
        if here != root and is_checkout(here):
            dirs[:] = [x for x in dirs if x == "build"]
            files = []
        dirs.sort()
        out += [here / f for f in sorted(files) if not (here / f).is_symlink() and (here / f).is_file()]
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0]) if argv else Path("build")
    bad, n = offenders(root)
    for b in bad:
        print(b)
    print(f"{n} decks and .spiceinit files checked under {root}, {len(bad)} without one thread")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
