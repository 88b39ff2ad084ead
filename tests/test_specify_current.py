"""The specify blocks in cells/*/*.v equal what drschar specify writes from lib/drs_tt.lib."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRSCHAR = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake")) / "drschar"


def make_variable(name):
    match = re.search(rf"^{name} := (\S+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, f"Makefile has no {name}"
    return match.group(1)


def make_cells():
    match = re.search(r"^CELLS := (.+)$", (ROOT / "Makefile").read_text(), re.MULTILINE)
    assert match, "Makefile has no CELLS"
    return match.group(1).split()


@pytest.mark.parametrize("cell", make_cells())
def test_specify_is_current(tmp_path, cell):
    assert DRSCHAR.exists(), f"{DRSCHAR} is not built"
    copy = tmp_path / cell
    copy.mkdir()
    shutil.copy(ROOT / "cells" / cell / f"{cell}.v", copy)
    result = subprocess.run(
        [str(DRSCHAR), "specify", "--lib", "lib/drs_tt.lib", "--slew", make_variable("SPECIFY_SLEW"),
         "--load", make_variable("SPECIFY_LOAD"), str(copy)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "cells" / cell / f"{cell}.v").read_text()
    assert (copy / f"{cell}.v").read_text() == committed, f"{cell}.v: the specify block is stale; run make specify"
