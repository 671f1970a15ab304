"""A stand-in `ngspice` for the tests of the run and parse paths: a shell script the test writes
into its own tmp folder and puts first on PATH. It prints a given stdout and stderr, copies given
files into the deck's folder (a raw file), and exits with a given status or kills itself."""
from __future__ import annotations

import os
import shutil
import stat
from pathlib import Path

# the garbled outputs every parser must refuse: name -> (stdout, stderr, exit status, reason in the message)
GOOD = "RESULT a 1.5e-09\nRESULT b 0.25\nRESULT done 1\n"
CASES = {
    "exit1_no_output": ("", "", 1, "exit status 1"),
    "all_results_exit1": (GOOD, "", 1, "exit status 1"),
    "empty_output": ("", "", 0, "missing"),
    "truncated": ("RESULT a 1.5e-09\n", "", 0, "missing"),
    "nan_value": ("RESULT a nan\nRESULT b nan\nRESULT done nan\n", "", 0, "nan"),
    "unparsable_line": ("RESULT a 1.5e-09x\nRESULT b 0.2.5\nRESULT done one\n", "", 0, "unreadable value line"),
    "timestep_too_small": (GOOD, 'doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: '
                           'trouble with node "xdut.bl0"\n\ntran simulation(s) aborted\n', 0, "stopped at a count limit"),
}


def install(folder: Path, monkeypatch, stdout: str = "", stderr: str = "", rc: int = 0,
            files: dict | None = None, signal: bool = False) -> Path:
    """Write `ngspice` into folder/bin (first on PATH for this test): prints stdout/stderr, copies
    {name: source path} into its working folder, exits rc (or SIGKILLs itself)."""
    b = folder / "bin"
    b.mkdir(parents=True, exist_ok=True)
    (b / "out.txt").write_text(stdout)
    (b / "err.txt").write_text(stderr)
    lines = ["#!/bin/sh", "# deliberate test stand-in for ngspice (tests/fake_ngspice.py)",
             f'cat "{b}/out.txt"', f'cat "{b}/err.txt" >&2']
    for name, src in (files or {}).items():
        keep = b / f"file_{name}"
        shutil.copy(src, keep)
        lines.append(f'cp "{keep}" "./{name}"')
    lines.append("kill -9 $$" if signal else f"exit {rc}")
    exe = b / "ngspice"
    exe.write_text("\n".join(lines) + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    monkeypatch.setenv("PATH", f"{b}{os.pathsep}{os.environ['PATH']}")
    return exe


def install_case(folder: Path, monkeypatch, case: str, stdout: str | None = None, files: dict | None = None) -> str:
    """install() one of CASES (stdout replaced by `stdout` for the good-output cases when given);
    returns the reason its failure message must give."""
    out, err, rc, why = CASES[case]
    if stdout is not None and out == GOOD:
        out = stdout
    install(folder, monkeypatch, out, err, rc, files)
    return why


def output(case: str, names: list[str], extra: str = "") -> tuple[str, str, int, str]:
    """(stdout, stderr, exit status, reason) of CASES[case] for a deck that must print `names`:
    every name with a good value, then garbled the case's way (the last name left out, NaN or
    unreadable). `extra`: further good lines (a bench's own result lines)."""
    good = "".join(f"RESULT {n} {1.0 + 0.001 * k:.6g}\n" for k, n in enumerate(names)) + extra
    last = names[-1]
    out, err, rc, why = CASES[case]
    if case in ("all_results_exit1", "timestep_too_small"):
        out = good
    elif case == "truncated":
        out = "".join(l + "\n" for l in good.splitlines() if not l.startswith(f"RESULT {last} "))
    elif case in ("nan_value", "unparsable_line"):
        bad = "nan" if case == "nan_value" else "0.2.5"
        out = "".join((f"RESULT {last} {bad}" if l.startswith(f"RESULT {last} ") else l) + "\n"
                      for l in good.splitlines())
    return out, err, rc, why
