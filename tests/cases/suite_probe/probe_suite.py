"""A probe of the suite's set-up (tests/conftest.py), run by tests/test_00_suite.py in a pytest
of its own with PLAQUAD_TESTS_BUILD set to a scratch folder:
* probe_burns_cpu: a child process that spends about 1.5 s of CPU, so the probe's CPU record
  must show at least 1 s (the tools a test runs are counted);
* probe_writes_deck: writes a deck and its .spiceinit into the run folder the conftest gives;
  with PROBE_THREADS=2 the .spiceinit says `set num_threads=2` and the run must fail.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest


def test_probe_burns_cpu():
    subprocess.run([sys.executable, "-c",
                    "import time\nt=time.process_time()\nwhile time.process_time()-t<1.5: pass"],
                   check=True)


@pytest.mark.procs(2)
def test_probe_writes_deck():
    assert os.environ["PLAQUAD_JOBS"] == "2"
    d = Path(os.environ["PLAQUAD_BUILD"]) / "probe"
    d.mkdir(parents=True, exist_ok=True)
    (d / "probe.sp").write_text("* probe\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    (d / ".spiceinit").write_text(f"set num_threads={os.environ.get('PROBE_THREADS', '1')}\n")
