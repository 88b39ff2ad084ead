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
CASES = ROOT / "tests" / "cases" / "drsgen"
CELL = "drs_th22_1"
SMALL = "drs_test_invpair_2"
# the rlimit bounds every solve, so this only catches a hang
TIMEOUT = 300
Z3_LIMIT = 2**32 - 1


class Work:
    def __init__(self, folder, cell):
        self.folder = folder
        self.cell = cell
        self.template = folder / "template.toml"
        self.schematic = folder / cell / f"{cell}.spice"
        self.cellfile = folder / cell / f"{cell}.toml"
        self.gds = folder / "out.gds"
        self.lef = folder / "out.lef"


def drsgen():
    path = BUILD / "drsgen"
    assert path.is_file(), f"{path} is not built"
    return path


def prepare(tmp_path, source):
    drsgen()
    shutil.copytree(source, tmp_path / source.name)
    shutil.copy(ROOT / "template" / "sg13g2_slice.toml", tmp_path / "template.toml")
    return Work(tmp_path, source.name)


@pytest.fixture
def work(tmp_path):
    return prepare(tmp_path, ROOT / "cells" / CELL)


@pytest.fixture
def small(tmp_path):
    return prepare(tmp_path, CASES / SMALL)


def run(work):
    work.gds.write_text("stale")
    work.lef.write_text("stale")
    return subprocess.run(
        [str(drsgen()), "--template", str(work.template), "--cell", str(work.folder / work.cell),
         "--gds", str(work.gds), "--lef", str(work.lef)],
        capture_output=True, text=True, timeout=TIMEOUT)


def solve_case(path):
    return subprocess.run([str(drsgen()), "--case", str(path)], capture_output=True, text=True, timeout=TIMEOUT)


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def solver_table(work, text):
    with open(work.cellfile, "a") as handle:
        handle.write(f"\n[solver]\n{text}\n")


def line_of(path, needle):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if needle in line:
            return number
    raise AssertionError(f"{needle!r} not in {path}")


def no_output(work):
    assert not work.gds.exists() and not work.lef.exists()
    assert not list(work.folder.glob("*.tmp"))


def fails_at(work, file, line):
    result = run(work)
    assert result.returncode != 0
    assert "drsgen: " in result.stderr
    assert f"{file.name}:{line}:" in result.stderr, result.stderr
    no_output(work)
    return result.stderr


def fails_in(work, stage):
    result = run(work)
    assert result.returncode != 0
    assert f"drsgen: {work.cell}: stage {stage}:" in result.stderr, result.stderr
    no_output(work)
    return result.stderr


# input checks

def test_garbled_schematic(work):
    edit(work.schematic, "MN2 N1 B VSS VSS sg13_lv_nmos", "MN2 N1 B sg13_lv_nmos")
    fails_at(work, work.schematic, line_of(work.schematic, "MN2 N1 B"))


def test_unknown_unit_in_schematic(work):
    width = re.search(r"MN1 .* w=(\S+)", work.schematic.read_text()).group(1)
    edit(work.schematic, f"MN1 Z A N1 VSS sg13_lv_nmos w={width}", "MN1 Z A N1 VSS sg13_lv_nmos w=0.5q")
    fails_at(work, work.schematic, line_of(work.schematic, "MN1 Z A"))


def test_template_missing_key(work):
    header = line_of(work.template, "[devices]")
    edit(work.template, "poly_endcap = 0.18\n", "")
    assert "poly_endcap" in fails_at(work, work.template, header)


def test_template_non_numeric_key(work):
    edit(work.template, "gate_length = 0.13", 'gate_length = "short"')
    assert "not a number" in fails_at(work, work.template, line_of(work.template, "gate_length"))


def test_template_off_grid_value(work):
    edit(work.template, "poly_endcap = 0.18", "poly_endcap = 0.182")
    result = run(work)
    assert result.returncode != 0 and "5 nm grid" in result.stderr
    no_output(work)


def test_pair_with_unknown_net(work):
    edit(work.cellfile, 'pins = { A = "INPUT", B = "INPUT", Y = "OUTPUT" }',
         'pins = { A = "INPUT", B = "INPUT", Y = "OUTPUT" }\npairs = [["Y", "Q1"]]')
    assert "Q1" in fails_at(work, work.cellfile, line_of(work.cellfile, "pairs ="))


# clean builds

def check_views(work, directions):
    assert work.cell.encode() in work.gds.read_bytes()
    assert work.gds.stat().st_size > 1000
    lef = work.lef.read_text()
    assert f"MACRO {work.cell}" in lef
    assert dict(re.findall(r"PIN (\S+)\s+DIRECTION (\w+)", lef)) == directions


def test_small_cell_builds(small):
    result = run(small)
    assert result.returncode == 0, result.stderr
    check_views(small, {"A0": "INPUT", "A1": "INPUT", "Y0": "OUTPUT", "Y1": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})


def test_single_finger_pair_builds(tmp_path):
    work = prepare(tmp_path, CASES / "drs_test_invpair_1")
    result = run(work)
    assert result.returncode == 0, result.stderr
    check_views(work, {"A0": "INPUT", "A1": "INPUT", "Y0": "OUTPUT", "Y1": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"})


# generator file

def test_unknown_cell_key(small):
    edit(small.cellfile, f'name = "{SMALL}"', f'name = "{SMALL}"\nwidth = 9')
    assert "'width'" in fails_at(small, small.cellfile, line_of(small.cellfile, "width = 9"))


def test_unknown_table(small):
    with open(small.cellfile, "a") as handle:
        handle.write('\n[placement]\nnmos = ["MN0A", "MN0B", "MN1B", "MN1A"]\n')
    assert "'placement'" in fails_at(small, small.cellfile, line_of(small.cellfile, "[placement]"))


def test_unknown_solver_key(small):
    solver_table(small, "route_margin = 0.96")
    assert "'route_margin'" in fails_at(small, small.cellfile, line_of(small.cellfile, "route_margin"))


def test_garbled_cell_file(small):
    edit(small.cellfile, '["Y0", "Y1"]]', '["Y0", "Y1"]')
    result = run(small)
    assert result.returncode != 0
    assert re.search(rf"drsgen: \S*{small.cellfile.name}:\d+: ", result.stderr), result.stderr
    no_output(small)


def test_missing_cell_file(small):
    small.cellfile.unlink()
    result = run(small)
    assert result.returncode != 0
    assert "drsgen: " in result.stderr and small.cellfile.name in result.stderr, result.stderr
    no_output(small)


@pytest.mark.parametrize("setting, message", [
    ("placement_rlimit = 0", "positive whole number"),
    ("routing_rlimit = 0", "positive whole number"),
    ("placement_rlimit = -1", "positive whole number"),
    ("routing_rlimit = 1.5", "positive whole number"),
    ('placement_rlimit = "many"', "positive whole number"),
    ("placement_tries = 0", "positive whole number"),
    ("contact_offsets = []", "list of lengths"),
    ("contact_offsets = 0.085", "list of lengths"),
    ("contact_offsets = [-0.085]", "not a length"),
    ("contact_offsets = [0.0825]", "5 nm grid"),
])
def test_bad_solver_setting(small, setting, message):
    solver_table(small, setting)
    assert message in fails_at(small, small.cellfile, line_of(small.cellfile, setting))


def test_template_rlimit_zero(small):
    edit(small.template, "routing_rlimit = 2000000000", "routing_rlimit = 0")
    stderr = fails_at(small, small.template, line_of(small.template, "routing_rlimit"))
    assert "positive whole number" in stderr


# mirror axis

def add_ki_pair(work):
    edit(work.schematic, f".subckt {SMALL} A0 A1 Y0 Y1", f".subckt {SMALL} A0 A1 KI Y0 Y1")
    edit(work.schematic, f".ends {SMALL}",
         "MNK Y0 KI Y1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1\n"
         "MPK Y0 KI Y1 VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1\n"
         f".ends {SMALL}")
    edit(work.cellfile, 'A1 = "INPUT",', 'A1 = "INPUT", KI = "INPUT",')


def test_mirror_axis_through_own_image(small):
    add_ki_pair(small)
    # a tied-off KI pair brings the column count back to even, so that only the self-image check can refuse
    edit(small.schematic, f".ends {SMALL}",
         "MNT VSS KI VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1\n"
         "MPT VDD KI VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1\n"
         f".ends {SMALL}")
    stderr = fails_in(small, "placement")
    assert "cuts MNK" in stderr and "own mirror image" in stderr


def test_mirror_with_odd_columns(small):
    add_ki_pair(small)
    stderr = fails_in(small, "placement")
    assert "cuts" in stderr and "odd number of columns (5)" in stderr


# solver limits

@pytest.mark.parametrize("stage, limit", [("placement", 1), ("placement", 1000), ("routing", 1000)])
def test_rlimit_exhausted(small, stage, limit):
    solver_table(small, f"{stage}_rlimit = {limit}")
    stderr = fails_in(small, stage)
    assert f"rlimit of {limit}" in stderr and "exhausted" in stderr


@pytest.mark.parametrize("stage", ["placement", "routing"])
def test_rlimit_above_z3_limit(small, stage):
    solver_table(small, f"{stage}_rlimit = {Z3_LIMIT + 1}")
    message = fails_at(small, small.cellfile, line_of(small.cellfile, f"{stage}_rlimit"))
    assert str(Z3_LIMIT) in message


@pytest.mark.parametrize("limit", [Z3_LIMIT + 1, Z3_LIMIT + 2])
def test_template_rlimit_above_z3_limit(small, limit):
    edit(small.template, "routing_rlimit = 2000000000", f"routing_rlimit = {limit}")
    fails_at(small, small.template, line_of(small.template, "routing_rlimit"))


def test_template_rlimit_at_z3_limit(small):
    edit(small.template, "routing_rlimit = 2000000000", f"routing_rlimit = {Z3_LIMIT}")
    solver_table(small, "routing_rlimit = 1000")
    assert "rlimit of 1000 exhausted" in fails_in(small, "routing")


# unsat

def test_unroutable_cell(work):
    # the first placement at no contact offset has no matched route, and nothing else may be tried
    solver_table(work, "contact_offsets = [0.0]\nplacement_tries = 1")
    assert "unsat" in fails_in(work, "routing")


def test_unmatched_route_case(tmp_path):
    case = CASES / "unmatched_pair.toml"
    result = solve_case(case)
    assert result.returncode != 0
    assert "drsgen: unmatched_pair: stage routing: unsat" in result.stderr, result.stderr
    assert result.stdout == ""

    unpaired = tmp_path / "unpaired.toml"
    unpaired.write_text(case.read_text().replace('pairs = [["A", "B"]]', "pairs = []"))
    result = solve_case(unpaired)
    assert result.returncode == 0, result.stderr
    assert "route length=1440 vias=0" in result.stdout


# pairs that cannot hold

@pytest.mark.parametrize("pairs, net", [
    ('[["A0", "A1"], ["Y0", "Y1"], ["A0", "A1"]]', "A0"),
    ('[["A0", "A1"], ["Y0", "A1"]]', "A1"),
    ('[["A0", "A0"], ["Y0", "Y1"]]', "A0"),
], ids=["listed_twice", "net_in_two_pairs", "net_paired_with_itself"])
def test_conflicting_pairs(small, pairs, net):
    edit(small.cellfile, 'pairs = [["A0", "A1"], ["Y0", "Y1"]]', f"pairs = {pairs}")
    result = run(small)
    assert result.returncode != 0
    assert net in result.stderr
    at_line = f"{small.cellfile.name}:{line_of(small.cellfile, 'pairs =')}:" in result.stderr
    at_stage = f"drsgen: {small.cell}: stage " in result.stderr
    assert at_line or at_stage, result.stderr
    no_output(small)


# case runs

def test_case_rlimit_zero(tmp_path):
    case = tmp_path / "unmatched_pair.toml"
    case.write_text((CASES / "unmatched_pair.toml").read_text().replace("rlimit = 20000000", "rlimit = 0"))
    result = solve_case(case)
    assert result.returncode != 0
    assert f"drsgen: {case}:{line_of(case, 'rlimit =')}: " in result.stderr, result.stderr
    assert "positive whole number" in result.stderr


def test_case_missing_file(tmp_path):
    case = tmp_path / "absent.toml"
    result = solve_case(case)
    assert result.returncode != 0
    assert f"drsgen: {case}" in result.stderr, result.stderr
