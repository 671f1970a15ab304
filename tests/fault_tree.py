"""Planted faults as patches: tests/faults/<name>.patch is applied to a copy of the source tree
(never to the checkout), and the check that must catch it runs in that copy.

A patch starts with its header, before the first `diff --git` line (git apply reads nothing
above it):

    Deliberate test bug: <one line: what is broken; never applied to the product>
    Breaks: <what the fault does to the design or the flow>
    Caught by: <the check that must fail>
    Test: tests/<file>.py::<test function>

Applying is checked three ways, so that a patch that no longer fits is an error and never a
quiet pass of an unchanged tree: `git apply --check` must accept it, `git apply` must succeed,
and every file the patch names must differ afterwards from the checkout's copy.

    tree = fault_tree("sa_m1_2w", tmp_path)              # copy + patch
    r = run_py(tree, "from plaquad... import x; print(json.dumps(x.check()))")   # JSON result

The copy runs with PYTHONPATH=<copy> and PLAQUAD_BUILD=<copy>/build (its own run folder), so
nothing it writes reaches the suite's run folders or the checkout.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from plaquad.flow import tool_run

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
HEADER_KEYS = ("Deliberate test bug", "Breaks", "Caught by", "Test")
# not part of the source tree: run folders, the repository, caches
SKIP_TOP = {"build", ".git", "runs", ".pytest_cache"}


class PatchError(RuntimeError):
    """A fault patch is missing, has no header, or does not apply: the check cannot run."""


def names() -> list[str]:
    return sorted(p.stem for p in FAULTS.glob("*.patch"))


def patch_path(name: str) -> Path:
    p = FAULTS / f"{name}.patch"
    if not p.is_file():
        raise PatchError(f"fault patch {p.relative_to(ROOT)} is missing")
    return p


def header(name: str, text: str | None = None) -> dict[str, str]:
    """The header fields; PatchError when one is missing, empty, out of order or not at the top."""
    text = patch_path(name).read_text() if text is None else text
    head = text.split("\ndiff --git ", 1)[0] if not text.startswith("diff --git ") else ""
    lines = head.splitlines()
    out: dict[str, str] = {}
    for i, key in enumerate(HEADER_KEYS):
        if i >= len(lines) or not lines[i].startswith(key + ":") or not lines[i][len(key) + 1:].strip():
            raise PatchError(f"fault patch {name}: line {i + 1} must be '{key}: ...' (the header)")
        out[key] = lines[i][len(key) + 1:].strip()
    if "diff --git " not in text:
        raise PatchError(f"fault patch {name}: no 'diff --git' section")
    return out


def files(name: str, text: str | None = None) -> list[str]:
    """The paths the patch changes (its b/ side)."""
    text = patch_path(name).read_text() if text is None else text
    return sorted(set(re.findall(r"^diff --git a/\S+ b/(\S+)$", text, flags=re.M)))


def copy_source(dest: Path) -> Path:
    """The source tree as it is in the checkout (tracked and changed files; no run folders)."""
    if dest.exists():
        shutil.rmtree(dest)
    shutil.copytree(ROOT, dest, symlinks=True,
                    ignore=lambda d, n: [x for x in n if x == "__pycache__" or (Path(d) == ROOT and x in SKIP_TOP)])
    return dest


def _digest(p: Path) -> str | None:
    return hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else None


def apply(name: str, tree: Path, text: str | None = None) -> list[str]:
    """Apply the patch to `tree` (a copy). Returns the changed paths; PatchError otherwise."""
    text = patch_path(name).read_text() if text is None else text
    header(name, text)
    changed = files(name, text)
    if not changed:
        raise PatchError(f"fault patch {name}: names no file")
    # the copy becomes a repository of its own: git apply run inside the checkout's build/ would
    # take the checkout as its repository and skip (quietly) every path outside the copy
    r = tool_run.run(["git", "init", "-q", str(tree)])
    if r.returncode:
        raise PatchError(f"git init in the copy failed: {r.stderr.strip()}")
    before = {f: _digest(tree / f) for f in changed}
    pf = tree / ".fault.patch"
    pf.write_text(text)
    try:
        for args in (["--check"], []):
            r = tool_run.run(["git", "apply", *args, "--whitespace=nowarn", str(pf)], cwd=tree)
            if r.returncode:
                raise PatchError(f"fault patch {name} does not apply to the current tree:\n{r.stderr.strip()}")
    finally:
        pf.unlink()
        shutil.rmtree(tree / ".git", ignore_errors=True)
    same = [f for f in changed if _digest(tree / f) == before[f]]
    if same:
        raise PatchError(f"fault patch {name} left unchanged: {', '.join(same)}")
    return changed


def fault_tree(name: str, where: Path) -> Path:
    """A copy of the source tree in where/<name>/ with the patch applied."""
    tree = copy_source(Path(where) / name)
    apply(name, tree)
    return tree


def env_for(tree: Path) -> dict[str, str]:
    return dict(os.environ, PYTHONPATH=str(tree), PLAQUAD_BUILD=str(tree / "build"))


def run(tree: Path, args: list[str], timeout: float = 1800) -> subprocess.CompletedProcess:
    """A command in the copy (its own run folder); a time-out raises (tool_run.TimedOut), it is
    never a verdict."""
    return tool_run.run(args, cwd=tree, env=env_for(tree), guard=timeout)


def run_py(tree: Path, code: str, timeout: float = 1800):
    """Python code run in the copy; its last stdout line is JSON, returned parsed. A crash or a
    missing result raises (the check could not run), with the copy's output."""
    r = run(tree, [sys.executable, "-c", code], timeout)
    lines = r.stdout.strip().splitlines()
    if r.returncode or not lines:
        raise PatchError(f"the check in the copy did not finish (exit {r.returncode}):\n"
                         f"{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    try:
        return json.loads(lines[-1])
    except json.JSONDecodeError as e:
        raise PatchError(f"the check in the copy printed no JSON result: {lines[-1][:300]!r}") from e
