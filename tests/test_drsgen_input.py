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
SINGLE_FINGER = "drs_test_invpair_1"
BAND = "drs_test_band_1"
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


@pytest.fixture
def single_finger(tmp_path):
    return prepare(tmp_path, CASES / SINGLE_FINGER)


@pytest.fixture
def banded(tmp_path):
    work = prepare(tmp_path, CASES / BAND)
    # a file that is wrongly accepted fails at once in placement instead of routing for minutes
    edit(work.cellfile, "improve_rounds = 1", "improve_rounds = 1\nplacement_rlimit = 1")
    return work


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
    cellfile = work.cellfile.read_text()
    if "\n[solver]\n" in cellfile:
        work.cellfile.write_text(cellfile.replace("\n[solver]\n", f"\n[solver]\n{text}\n", 1))
        return
    with open(work.cellfile, "a") as handle:
        handle.write(f"\n[solver]\n{text}\n")


# no net may leave the span of its own terminals, which leaves every placement of a small cell unroutable
def no_route_margin(work):
    edit(work.template, "route_margin = 0.96", "route_margin = 0.0")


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
    assert result.returncode == 1
    assert "drsgen: " in result.stderr
    assert f"{file.name}:{line}:" in result.stderr, result.stderr
    no_output(work)
    return result.stderr


def fails_in(work, stage):
    result = run(work)
    assert result.returncode == 1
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


def test_missing_schematic(small):
    small.schematic.unlink()
    result = run(small)
    assert result.returncode == 1
    assert f"drsgen: {small.schematic}: " in result.stderr, result.stderr
    no_output(small)


def test_missing_template(small):
    small.template = small.folder / "absent.toml"
    result = run(small)
    assert result.returncode == 1
    assert f"drsgen: {small.template}: " in result.stderr, result.stderr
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


# a small rlimit on the other stage stops the run soon after the file is read
@pytest.mark.parametrize("stage, other, limit", [("placement", "routing", 1000), ("routing", "placement", 1)])
def test_rlimit_at_z3_limit(small, stage, other, limit):
    solver_table(small, f"{stage}_rlimit = {Z3_LIMIT}\n{other}_rlimit = {limit}")
    assert f"rlimit of {limit} exhausted" in fails_in(small, other)


# unsat

def core_families(stderr):
    found = re.search(r"unsat core \((\d+) of (\d+) constraint families\):\n((?:  .*(?:\n|$))*)", stderr)
    assert found, stderr
    named, total = int(found.group(1)), int(found.group(2))
    families = [line.strip() for line in found.group(3).splitlines()]
    assert 1 <= named <= total and len(families) == named, stderr
    return families


def test_unroutable_cell(work):
    # the first placement at the stated figures has no matched route, and nothing else may be tried
    edit(work.cellfile, "placement = 8", "placement = 1")
    stderr = fails_in(work, "routing")
    assert "unsat" in stderr
    core_families(stderr)


def test_unsat_core_names_families(single_finger):
    no_route_margin(single_finger)
    families = core_families(fails_in(single_finger, "routing"))
    # the closing words of the message belong after the list, not on its last family
    assert not any("for every placement" in family for family in families), families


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


# floorplan and bands

BAND_BLOCK = '[[band]]\npair = ["Q0", "Q1"]\ntracks = [4, 5]\nside = "KI"\nside_tracks = [3, 6]\nentry = 1\n'


def floorplan_key(text):
    return ('centre = "KO"', f'centre = "KO"\n{text}')


def band_key(text):
    if text.startswith("entry ="):
        return ("entry = 1", text)
    return ("side_tracks = [3, 6]", f"side_tracks = [3, 6]\n{text}")


@pytest.mark.parametrize("edits, needle, message", [
    ([("tracks = [4, 5]", "tracks = [4, 6]")], "tracks = [4, 6]", "neighbours"),
    ([("tracks = [4, 5]", "tracks = [7, 8]"), ("side_tracks = [3, 6]", "side_tracks = [6, 9]")],
     "tracks = [7, 8]", "track 8 is not one of the template's signal tracks"),
    ([("tracks = [4, 5]", "tracks = [1, 2]"), ("side_tracks = [3, 6]", "side_tracks = [0, 3]")],
     "tracks = [1, 2]", "track 1 is not one of the template's signal tracks"),
    ([("tracks = [4, 5]", "tracks = [6, 7]"), ("side_tracks = [3, 6]", "side_tracks = [5, 8]")],
     "side_tracks", "track 8 is not one of the template's signal tracks"),
    ([("tracks = [4, 5]", "tracks = [4294967300, 5]")], "tracks = [4294967300, 5]", "4294967300"),
    ([("side_tracks = [3, 6]", "side_tracks = [2, 6]")], "side_tracks", "outer neighbours"),
    ([("side_tracks = [3, 6]", "side_tracks = [3, 7]")], "side_tracks", "outer neighbours"),
    ([('side = "KI"', 'side = "Q1"')], "side =", "own pair"),
    ([('side = "KI"', 'side = "D0"')], "side =", "rail of a pair"),
    ([('side = "KI"', 'side = "X0"')], "side =", "own image"),
    ([('side = "KI"', 'side = "KX"')], "side =", "KX"),
    ([("mirror = true", "mirror = false"), ('centre = "KO"\n', "")], "[[band]]", "not mirrored"),
    ([('pair = ["Q0", "Q1"]', 'pair = ["Q0", "D1"]')], "pair =", "not one of the cell's pairs"),
    ([floorplan_key("spare_columns = 1")], "spare_columns", "even"),
    ([floorplan_key("spare_columns = -2")], "spare_columns", "from 0 to 64"),
    ([floorplan_key("spare_columns = 66")], "spare_columns", "from 0 to 64"),
    ([floorplan_key("crossing_limit = 0")], "crossing_limit", "from 1 to 64"),
    ([floorplan_key("crossing_limit = 65")], "crossing_limit", "from 1 to 64"),
    ([band_key("entry = -1")], "entry", "from 0 to 16"),
    ([band_key("entry = 17")], "entry", "from 0 to 16"),
    ([("mirror = true", "mirror = false"), (BAND_BLOCK, "")], "centre", "needs a mirrored cell"),
    ([('centre = "KO"', 'centre = "KX"')], "centre", "KX"),
    ([floorplan_key("width = 10")], "width = 10", "'width'"),
    ([band_key("gap = 1")], "gap = 1", "'gap'"),
], ids=[
    "tracks_apart", "track_8", "track_1", "side_track_8", "track_wraps_to_4", "side_track_inside",
    "side_track_beyond", "side_is_own_rail", "side_is_other_rail", "side_has_image", "side_not_in_schematic",
    "band_not_mirrored", "pair_not_declared", "spare_odd", "spare_negative", "spare_66", "crossing_zero",
    "crossing_65", "entry_negative", "entry_17", "centre_not_mirrored", "centre_not_in_schematic",
    "unknown_floorplan_key", "unknown_band_key",
])
def test_bad_floorplan_or_band(banded, edits, needle, message):
    for old, new in edits:
        edit(banded.cellfile, old, new)
    assert message in fails_at(banded, banded.cellfile, line_of(banded.cellfile, needle))


# the placer's rlimit of 1 stops each run just after the file is read
@pytest.mark.parametrize("edits", [
    [floorplan_key("crossing_limit = 1")],
    [floorplan_key("crossing_limit = 64")],
    [floorplan_key("spare_columns = 0")],
    [floorplan_key("spare_columns = 64")],
    [band_key("entry = 0")],
    [band_key("entry = 16")],
    [('pair = ["Q0", "Q1"]', 'pair = ["Q1", "Q0"]'), ("side_tracks = [3, 6]", "side_tracks = [6, 3]")],
], ids=["crossing_1", "crossing_64", "spare_0", "spare_64", "entry_0", "entry_16", "reversed_lists"])
def test_floorplan_limits_accepted(banded, edits):
    for old, new in edits:
        edit(banded.cellfile, old, new)
    assert "rlimit of 1 exhausted" in fails_in(banded, "placement")


def test_odd_spare_columns_without_mirror(work):
    with open(work.cellfile, "a") as handle:
        handle.write("\n[floorplan]\nspare_columns = 1\n")
    solver_table(work, "placement_rlimit = 1")
    assert "rlimit of 1 exhausted" in fails_in(work, "placement")


# width search

TRY = re.compile(r": search: spare (\d+), offset \S+ um, placement \d+(?:, entry (\d+))?: (\w+)")
WIDTH = re.compile(r": search: spare (\d+): (\w+), (.*)")


def search(work, spare, *options):
    before = sorted(work.folder.rglob("*"))
    result = subprocess.run(
        [str(drsgen()), "--template", str(work.template), "--cell", str(work.folder / work.cell),
         "--search", str(spare), *options],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert sorted(work.folder.rglob("*")) == before, "the search wrote files"
    return result


def tries(result):
    return [(int(spare), entry, outcome) for spare, entry, outcome in TRY.findall(result.stdout)]


def widths(result):
    return {int(spare): (verdict, rest) for spare, verdict, rest in WIDTH.findall(result.stdout)}


def test_search_undecided_when_rlimit_runs_out(single_finger):
    solver_table(single_finger, "routing_rlimit = 1000")
    result = search(single_finger, 3)
    assert result.returncode == 1, result.stderr
    tried = tries(result)
    assert tried and {outcome for _, _, outcome in tried} == {"undecided"}, result.stdout
    assert "unroutable" not in result.stdout

    # a mirrored cell steps by two spare columns, and its placer runs dry at every offset here
    summary = widths(result)
    assert set(summary) == {0, 2}, result.stdout
    for spare, (verdict, rest) in summary.items():
        count = sum(1 for tried_spare, _, _ in tried if tried_spare == spare)
        assert verdict == "undecided" and rest == f"{count} of {count} tries undecided", result.stdout


def test_search_routes_at_first_width(single_finger):
    result = search(single_finger, 2)
    assert result.returncode == 0, result.stderr
    assert "routes with [floorplan] spare_columns = 0 " in result.stdout, result.stdout
    assert {spare for spare, _, _ in tries(result)} == {0} and widths(result) == {}


def test_search_proves_unroutable(single_finger):
    no_route_margin(single_finger)
    result = search(single_finger, 2)
    assert result.returncode == 1, result.stderr
    assert {outcome for _, _, outcome in tries(result)} == {"unsat"}, result.stdout
    summary = widths(result)
    assert set(summary) == {0, 2} and {verdict for verdict, _ in summary.values()} == {"unroutable"}, result.stdout


def test_search_with_untried_placements_is_undecided(single_finger):
    no_route_margin(single_finger)
    result = search(single_finger, 0, "--placements", "1")
    assert result.returncode == 1, result.stderr
    assert {outcome for _, _, outcome in tries(result)} == {"unsat"}, result.stdout
    verdict, rest = widths(result)[0]
    assert verdict == "undecided" and "placements were left untried" in rest, result.stdout


def test_search_tries_band_entries(banded):
    edit(banded.cellfile, "placement_rlimit = 1", "routing_rlimit = 1000")
    result = search(banded, 0, "--placements", "1", "--entries", "2")
    assert result.returncode == 1, result.stderr
    assert sorted(tries(result)) == [(0, "0", "undecided"), (0, "0", "undecided"),
                                     (0, "1", "undecided"), (0, "1", "undecided")], result.stdout
    verdict, rest = widths(result)[0]
    assert verdict == "undecided" and rest.startswith("4 of 4 tries undecided"), result.stdout


def test_search_past_last_band_entry(banded):
    # the first placement has six band entries, so a search for seven must pass the last and still judge the width
    edit(banded.cellfile, "placement_rlimit = 1", "routing_rlimit = 1000")
    result = search(banded, 0, "--placements", "1", "--entries", "7")
    assert result.returncode == 1
    assert 0 in widths(result), result.stdout + result.stderr


def test_search_bad_band(banded):
    edit(banded.cellfile, "tracks = [4, 5]", "tracks = [4, 6]")
    result = search(banded, 0)
    assert result.returncode == 1
    assert f"{banded.cellfile.name}:{line_of(banded.cellfile, 'tracks = [4, 6]')}: " in result.stderr, result.stderr


@pytest.mark.parametrize("options", [
    ["--search", "-1"],
    ["--search", "two"],
    ["--search", "0", "--entries", "0"],
    ["--search", "0", "--placements", "0"],
    ["--search", "0", "--gds", "out.gds"],
], ids=["negative_spare", "spare_in_words", "no_entries", "no_placements", "with_gds"])
def test_search_usage(single_finger, options):
    result = subprocess.run(
        [str(drsgen()), "--template", str(single_finger.template), "--cell",
         str(single_finger.folder / single_finger.cell), *options],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 2 and "usage:" in result.stderr, result.stderr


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
