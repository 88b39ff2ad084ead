import subprocess
import sys

import pytest

from drsgen_drawn import CASES, ROOT, Drawn, generate, read_toml, run_drsgen

RAILCHECK = ROOT / "scripts" / "railcheck.py"
PENDING = ROOT / "signoff" / "pending"

# Two inverters on each rail, with no band and no spare columns. Its best placement by width and wirelength
# put the inner nodes Q0B and Q1B across the centre line, so that they could not be drawn as each other's
# mirror image. The kit's DRC, LVS, LEF and abutment checks passed on the layout that drsgen draws now, in a
# run outside CI: `signoff run tests/cases/drsgen/signoff_cases.toml --only drc,lvs,abutment,lef` (signoff
# 1.6c), after drawing the cells as that file says.
BUFFER = "drs_test_bufpair_1"

# drs_test_band_1 with no band: each rail's NOR2 half has gates of both Q0 and Q1, so the pair must cross
CROSSING = "drs_test_cross_1"
CROSSING_MISS = "own:miss:drsgen_crossing_pair"


def railcheck(gds, cell):
    return subprocess.run([sys.executable, str(RAILCHECK), "--gds", str(gds), "--generator",
                           str(CASES / cell / f"{cell}.toml")], capture_output=True, text=True, timeout=300)


def pairs(cell):
    data = read_toml(CASES / cell / f"{cell}.toml")["cell"]
    return data["pairs"] + data.get("images", [])


@pytest.fixture(scope="module")
def buffer_gds(tmp_path_factory):
    return generate(BUFFER, tmp_path_factory.mktemp("buffer"))


# each net's wires are the mirror image of its twin's, on every layer
def test_buffer_rails_are_mirror_images(buffer_gds):
    drawn = Drawn(buffer_gds)
    for first, second in pairs(BUFFER):
        assert drawn.mirror_mismatch(first, second) == {"metal1": 0, "via1": 0, "metal2": 0}, (first, second)


def test_buffer_passes_railcheck(buffer_gds):
    result = railcheck(buffer_gds, BUFFER)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "railcheck PASS"


# The pair must cross, so its rails are matched by the router's length, via and run constraints alone, and
# the drawing stage finds no mirror twin for a piece of Q0 that must grow to the Metal1 or Metal2 minimum area.
# While the pending row stands this is a listed miss; once the cell draws, railcheck.py must pass it.
def test_crossing_pair_without_band(tmp_path):
    result = run_drsgen(CROSSING, tmp_path)
    if result.returncode != 0:
        assert "has no mirror twin" in result.stderr, result.stdout + result.stderr
        listed = [line for line in PENDING.read_text().splitlines() if line.startswith(CROSSING_MISS + " ")]
        assert listed, f"{CROSSING} does not draw and signoff/pending has no row {CROSSING_MISS}"
        print(f"listed miss: {CROSSING} does not draw ({result.stderr.strip()})")
        return
    checked = railcheck(tmp_path / f"{CROSSING}.gds", CROSSING)
    assert checked.returncode == 0, checked.stdout + checked.stderr
