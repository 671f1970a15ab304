"""Fake layout tools for the gate-input tests (tests/test_02_layout_gate_inputs.py,
tests/test_04_spacing_inputs.py): each test writes a stand-in `magic`, `klayout` or `netgen`
into its own tmp folder and puts that folder first on PATH, so the flow (plaquad/flow/layout_flow.py,
started through tool_run.run exactly as in a real run) meets a tool that exits 1, writes nothing,
or replays a recorded report (tests/cases/layout_reports/) as it was or garbled by the test."""
from __future__ import annotations

import json
import os
import shutil
import sys
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "layout_reports"

# The stand-in: prints a recorded log, copies recorded files where the real tool writes its
# outputs, exits with the status it was given.
#   klayout: the report named by `-rd report=<path>`; `writes` may map the input GDS's name to
#            the file to write for it (cell and tile runs of one DRC differently)
#   netgen:  the report, the second-last argument of `netgen -batch lvs ... <report> -json`
#   magic:   the files its Tcl script (last argument) writes: `gds write <path>` and
#            `ext2spice ... -o <path>`, in script order
_SCRIPT = '''#!{python}
# Deliberate test stand-in for {tool}, written by tests/fake_layout_tools.py into a test's tmp folder.
import json, re, shutil, sys
from pathlib import Path
cfg = json.loads({cfg!r})
args = sys.argv[1:]
if cfg["tool"] == "klayout":
    dests = [a.split("=", 1)[1] for a in args if a.startswith("report=")]
    gds = next((Path(a.split("=", 1)[1]).name for a in args if a.startswith("input=")), "")
    writes = cfg["writes"]
    if isinstance(writes, dict):
        writes = [writes.get(gds)]
elif cfg["tool"] == "netgen":
    dests, writes = [args[-2]], cfg["writes"]
else:
    tcl = Path(args[-1]).read_text()
    dests = re.findall(r"^gds write (\\S+)", tcl, re.M) + re.findall(r"-o (\\S+)", tcl)
    writes = cfg["writes"]
if cfg.get("stdout"):
    sys.stdout.write(Path(cfg["stdout"]).read_text())
for d, src in zip(dests, writes):
    if src is not None:
        shutil.copy(src, d)
sys.exit(cfg["exit"])
'''


class FakeTools:
    """install(tool, exit=, stdout=, writes=) writes the stand-in into <tmp>/fakebin, which the
    test has put first on PATH (monkeypatch)."""

    def __init__(self, folder: Path, monkeypatch):
        self.bin = folder / "fakebin"
        self.bin.mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("PATH", f"{self.bin}{os.pathsep}{os.environ['PATH']}")

    def install(self, tool: str, exit: int = 0, stdout: Path | None = None, writes=()) -> Path:
        w = {k: (str(v) if v else None) for k, v in writes.items()} if isinstance(writes, dict) \
            else [str(v) if v else None for v in writes]
        cfg = json.dumps({"tool": tool, "exit": exit, "stdout": str(stdout) if stdout else None, "writes": w})
        p = self.bin / tool
        p.write_text(_SCRIPT.format(python=sys.executable, tool=tool, cfg=cfg))
        p.chmod(0o755)
        assert shutil.which(tool) == str(p), f"the fake {tool} is not first on PATH"
        return p


def garbled(src: Path, dst: Path, edit) -> Path:
    """dst: the recorded file src with the test's edit (a function of its text) applied."""
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(edit(src.read_text()))
    return dst
