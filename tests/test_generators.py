"""The generators' tcltest suite, run inside Magic with the kit's magicrc."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"


def test_tcltest_suite():
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "tests/tcl/all.tcl"],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    output = result.stdout + result.stderr
    summary = re.search(r"all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", output)
    assert summary, "no tcltest summary line:\n" + output[-2000:]
    total, passed, skipped, failed = map(int, summary.groups())
    print(summary.group(0))
    assert result.returncode == 0 and failed == 0 and skipped == 0 and total > 0, output[-4000:]
