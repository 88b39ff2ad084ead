import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
CELL = "drs_th22_1"


@pytest.fixture
def work(tmp_path):
    drsgen = BUILD / "drsgen"
    assert drsgen.is_file(), f"{drsgen} is not built"
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / CELL)
    shutil.copy(ROOT / "template" / "sg13g2_slice.toml", tmp_path / "template.toml")
    return tmp_path


def run(work):
    gds = work / "out.gds"
    lef = work / "out.lef"
    gds.write_text("stale")
    lef.write_text("stale")
    result = subprocess.run(
        [str(BUILD / "drsgen"), "--template", str(work / "template.toml"), "--cell", str(work / CELL),
         "--gds", str(gds), "--lef", str(lef)],
        capture_output=True, text=True)
    return result, gds, lef


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def line_of(path, needle):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if needle in line:
            return number
    raise AssertionError(f"{needle!r} not in {path}")


def fails_at(work, file, line):
    result, gds, lef = run(work)
    assert result.returncode != 0
    assert f"{file.name}:{line}:" in result.stderr, result.stderr
    assert not gds.exists() and not lef.exists()
    assert not list(work.glob("*.tmp"))
    return result.stderr


def test_clean_copy_builds(work):
    result, gds, lef = run(work)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 1000
    assert "MACRO drs_th22_1" in lef.read_text()


def test_garbled_schematic(work):
    schematic = work / CELL / f"{CELL}.spice"
    edit(schematic, "MN2 N1 B VSS VSS sg13_lv_nmos", "MN2 N1 B sg13_lv_nmos")
    fails_at(work, schematic, line_of(schematic, "MN2 N1 B"))


def test_unknown_unit_in_schematic(work):
    schematic = work / CELL / f"{CELL}.spice"
    text = schematic.read_text()
    width = re.search(r"MN1 .* w=(\S+)", text).group(1)
    edit(schematic, f"MN1 Z A N1 VSS sg13_lv_nmos w={width}", "MN1 Z A N1 VSS sg13_lv_nmos w=0.5q")
    fails_at(work, schematic, line_of(schematic, "MN1 Z A"))


def test_template_missing_key(work):
    template = work / "template.toml"
    header = line_of(template, "[devices]")
    edit(template, "poly_endcap = 0.18\n", "")
    assert "poly_endcap" in fails_at(work, template, header)


def test_template_non_numeric_key(work):
    template = work / "template.toml"
    edit(template, "gate_length = 0.13", 'gate_length = "short"')
    assert "not a number" in fails_at(work, template, line_of(template, "gate_length"))


def test_template_off_grid_value(work):
    template = work / "template.toml"
    edit(template, "poly_endcap = 0.18", "poly_endcap = 0.182")
    result, gds, lef = run(work)
    assert result.returncode != 0 and "5 nm grid" in result.stderr
    assert not gds.exists() and not lef.exists()


def test_pair_with_unknown_net(work):
    cellfile = work / CELL / f"{CELL}.toml"
    edit(cellfile, 'pins = { A = "INPUT", B = "INPUT", Y = "OUTPUT" }',
         'pins = { A = "INPUT", B = "INPUT", Y = "OUTPUT" }\npairs = [["Y", "Q1"]]')
    assert "Q1" in fails_at(work, cellfile, line_of(cellfile, "pairs ="))


def test_metal1_route_off_the_signal_tracks(work):
    cellfile = work / CELL / f"{CELL}.toml"
    edit(cellfile, 'net = "N2"\ntrack = 3', 'net = "N2"\ntrack = 1')
    fails_at(work, cellfile, line_of(cellfile, "[[metal1]]"))


def test_metal2_column_off_the_grid(work):
    cellfile = work / CELL / f"{CELL}.toml"
    edit(cellfile, "column = 6\n", "column = 9\n")
    number = line_of(cellfile, "column = 9") - 2
    assert "[[metal2]]" in cellfile.read_text().splitlines()[number - 1]
    fails_at(work, cellfile, number)


def test_route_end_between_columns(work):
    cellfile = work / CELL / f"{CELL}.toml"
    edit(cellfile, 'from = "n3"\nto = 4', 'from = "n3"\nto = "4.5"')
    number = line_of(cellfile, 'to = "4.5"') - 4
    fails_at(work, cellfile, number)
