import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
CASES = ROOT / "tests" / "cases" / "drschar"
CELL = "drs_th22_1"
CORNER = "tt"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
CHAR_FILE = ROOT / "cells" / CELL / f"{CELL}.char.toml"
# the ngspice runs of the small grid take seconds, so this only catches a hang
TIMEOUT = 600


class Work:
    def __init__(self, folder):
        self.folder = folder
        self.settings = folder / "settings.toml"
        self.netlist = folder / f"{CELL}.spice"
        self.char_file = folder / f"{CELL}.char.toml"
        self.out = folder / "out"
        self.work = folder / "work"


def drschar():
    path = BUILD / "drschar"
    assert path.is_file(), f"{path} is not built"
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def line_of(path, needle):
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if needle in line:
            return number
    raise AssertionError(f"{needle!r} not in {path}")


@pytest.fixture
def work(tmp_path):
    drschar()
    work = Work(tmp_path)
    work.settings.write_text((CASES / "small_grid.toml").read_text())
    return work


def use_netlist(work, text):
    work.netlist.write_text(text)
    edit(work.settings, 'netlist = "build/extracted/{cell}.spice"', f'netlist = "{work.folder}/{{cell}}.spice"')


def use_char_file(work, text):
    work.char_file.write_text(text)
    edit(work.settings, 'cell_file = "cells/{cell}/{cell}.char.toml"', f'cell_file = "{work.folder}/{{cell}}.char.toml"')


def extracted():
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract first"
    return EXTRACTED.read_text()


def run(work, ngspice=None):
    command = [str(drschar()), "--config", str(work.settings), "--out", str(work.out), "--work", str(work.work), "--jobs", "2"]
    if ngspice:
        script = CASES / ngspice
        assert os.access(script, os.X_OK), f"{script} is not executable"
        command += ["--ngspice", str(script)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)


def no_library(work):
    assert not list(work.out.glob("*.lib")) and not list(work.out.glob("*.part"))


def fails(work, reason, ngspice=None):
    result = run(work, ngspice)
    assert result.returncode != 0, result.stdout
    no_library(work)
    pattern = rf"^drschar: {CELL} pin [AB] at {CORNER}: .*{reason}"
    assert re.search(pattern, result.stderr, re.MULTILINE), result.stderr
    return result.stderr


def fails_at(work, file, line):
    result = run(work)
    assert result.returncode != 0, result.stdout
    no_library(work)
    assert f"{file}:{line}:" in result.stderr, result.stderr
    return result.stderr


# netlist

def test_missing_netlist(work):
    edit(work.settings, 'netlist = "build/extracted/{cell}.spice"', f'netlist = "{work.folder}/missing/{{cell}}.spice"')
    fails(work, "missing/" + CELL + r"\.spice")


@pytest.mark.parametrize("old, new", [
    (f".subckt {CELL} A B Y", f".subckt {CELL} B A Y"),
    (f".subckt {CELL} A B Y", f".subckt {CELL} A B Z"),
], ids=["swapped", "renamed"])
def test_ports_differ(work, old, new):
    text = extracted()
    assert old in text
    use_netlist(work, text.replace(old, new, 1))
    fails(work, "ports")


# ngspice runs

def test_unknown_model(work):
    text = extracted()
    assert "sg13_lv_pmos" in text
    use_netlist(work, text.replace("sg13_lv_pmos", "nokit_pmos", 1))
    fails(work, "ngspice")


def test_error_line(work):
    fails(work, r"\.log:2: ngspice: Error:", ngspice="ngspice_error.sh")


def test_log_without_end_marker(work):
    extracted()
    fails(work, r"\.log: ngspice stopped before the end of the deck", ngspice="ngspice_no_end.sh")


def test_garbled_log_line(work):
    fails(work, r"\.log:2: can't read '1\.23193E-1O'", ngspice="ngspice_garbled_line.sh")


def test_error_on_stderr(work):
    fails(work, r"\.err:1: ngspice: Error:", ngspice="ngspice_stderr_error.sh")


# ngspice's notes go to stderr, which has its own file, so one can't split a result line on stdout
def test_notes_inside_result_lines(work):
    extracted()
    result = run(work, ngspice="ngspice_stderr_notes.sh")
    assert result.returncode == 0, result.stderr
    assert (work.out / f"drs_{CORNER}.lib").is_file(), result.stdout
    for pin in "AB":
        (errors,) = work.work.glob(f"worker*/{CELL}.{pin}.{CORNER}.err")
        assert "Note: vki: dc value used for op" in errors.read_text()
        (log,) = work.work.glob(f"worker*/{CELL}.{pin}.{CORNER}.log")
        assert "Note: vki" not in log.read_text()


def test_garbled_table(work):
    fails(work, r"\.txt:3: 3 fields, not 8", ngspice="ngspice_garbled_table.sh")


# a load of 1 uF inside the cell keeps the held levels but stops every edge
def test_output_held_by_capacitor(work):
    use_netlist(work, extracted().replace(f".ends {CELL}", f"Cstuck Y VSS 1u\n.ends {CELL}", 1))
    fails(work, r"\bv\(y\) never (rises|falls) through")


def test_output_tied_to_ground(work):
    use_netlist(work, extracted().replace(f".ends {CELL}", f"Rtie Y VSS 10\n.ends {CELL}", 1))
    fails(work, r"\bv\(y\) never (rises|falls) through")


# settings and char files

def test_settings_syntax(work):
    edit(work.settings, "settle_ns = 2\n", "settle_ns = 2 ns\n")
    fails_at(work, work.settings, line_of(work.settings, "settle_ns"))


def test_settings_type(work):
    edit(work.settings, "max_step_ns = 0.05", 'max_step_ns = "0.05"')
    fails_at(work, work.settings, line_of(work.settings, "max_step_ns"))


@pytest.mark.parametrize("key, setting", [
    ("corners", "tests/cases/drschar/corners_tt.toml"),
    ("cell_file", "cells/{cell}/{cell}.char.toml"),
])
def test_missing_file(work, key, setting):
    missing = f"{work.folder}/absent/{setting.replace('{cell}', CELL)}"
    edit(work.settings, f'{key} = "{setting}"', f'{key} = "{missing}"')
    result = run(work)
    assert result.returncode != 0, result.stdout
    no_library(work)
    assert missing in result.stderr, result.stderr


def test_statetable_columns(work):
    use_char_file(work, CHAR_FILE.read_text())
    edit(work.char_file, '"H H : - : H"', '"H H H : - : H"')
    fails_at(work, work.char_file, line_of(work.char_file, "H H H"))


def test_output_without_function(work):
    use_char_file(work, CHAR_FILE.read_text())
    edit(work.char_file, 'Y = "IQ"\n', "")
    result = run(work)
    assert result.returncode != 0, result.stdout
    no_library(work)
    lines = {line_of(work.char_file, "outputs"), line_of(work.char_file, "[functions]")}
    assert any(f"{work.char_file}:{line}:" in result.stderr for line in lines), result.stderr


def test_start_leaves_node_open(work):
    use_char_file(work, CHAR_FILE.read_text())
    edit(work.char_file, 'outputs = ["Y"]\n', 'outputs = ["Y"]\nstart = "HL"\n')
    fails_at(work, work.char_file, line_of(work.char_file, "start"))


# nets inside the cell, set at each held state

NET = 'Z = "!IQ"\n'


def with_net(work, line):
    text = CHAR_FILE.read_text()
    assert NET in text
    use_char_file(work, text.replace(NET, line))


def test_net_not_in_netlist(work):
    with_net(work, 'Z9 = "!IQ"\n')
    fails(work, rf"the net Z9 is not in .*/build/extracted/{CELL}\.spice")


@pytest.mark.parametrize("level", ['"!IQ &"', '""', '"!IQ & C"', "0"], ids=["garbled", "empty", "unknown", "number"])
def test_net_level_unread(work, level):
    with_net(work, f"Z = {level}\n")
    fails_at(work, work.char_file, line_of(work.char_file, "Z ="))


def test_net_is_a_port(work):
    with_net(work, 'Y = "!IQ"\n')
    fails_at(work, work.char_file, line_of(work.char_file, 'Y = "!IQ"'))


def test_net_table_misspelt(work):
    with_net(work, NET)
    edit(work.char_file, "[nets]", "[net]")
    fails_at(work, work.char_file, line_of(work.char_file, "[net]"))


def test_nets_missing(work):
    with_net(work, "")
    edit(work.char_file, "[nets]\n", "")
    fails_at(work, work.char_file, line_of(work.char_file, "nodes ="))


def test_node_without_net(tmp_path):
    char_file = tmp_path / "drs_nclbit_1.char.toml"
    text = (ROOT / "cells" / "drs_nclbit_1" / "drs_nclbit_1.char.toml").read_text()
    assert 'Z1 = "!IQ1"\n' in text
    char_file.write_text(text.replace('Z1 = "!IQ1"\n', ""))
    settings = tmp_path / "settings.toml"
    text = (CASES / "small_grid.toml").read_text().replace('cells = ["drs_th22_1"]', 'cells = ["drs_nclbit_1"]')
    settings.write_text(text.replace('cell_file = "cells/{cell}/{cell}.char.toml"', f'cell_file = "{tmp_path}/{{cell}}.char.toml"'))
    result = subprocess.run([str(drschar()), "--config", str(settings), "--out", str(tmp_path / "out"), "--work", str(tmp_path / "work")],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode != 0, result.stdout
    assert f"{char_file}:{line_of(char_file, 'nodes =')}: no net of [nets] follows the node 'IQ1'" in result.stderr, result.stderr


# Z is the inverse of IQ, so a deck that expects them equal finds Z off its rail
def test_net_level_wrong(work):
    extracted()
    with_net(work, 'Z = "IQ"\n')
    fails(work, r"\bZ is at [-\d.e]+ V, not [\d.]+ V, at the end of edge \d+")


# clean run

def groups(text, head):
    found = []
    for match in re.finditer(head, text):
        depth = 0
        for index in range(match.end() - 1, len(text)):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    found.append(text[match.start():index + 1])
                    break
        else:
            raise AssertionError(f"unclosed group {match.group(0)!r}")
    return found


def test_small_grid(work):
    extracted()
    result = run(work)
    assert result.returncode == 0, result.stderr
    library = work.out / f"drs_{CORNER}.lib"
    assert library.is_file(), result.stdout
    assert sorted(path.name for path in work.out.iterdir()) == [library.name]
    for spiceinit in work.work.glob("worker*/.spiceinit"):
        assert "set num_threads=1" in spiceinit.read_text()

    text = library.read_text()
    (cell,) = groups(text, rf"cell \({CELL}\)\s*{{")
    (table,) = groups(cell, r'statetable \("A B", "IQ"\)\s*{')
    for row in ["H H : - : H", "L L : - : L", "H L : - : N", "L H : - : N"]:
        assert row in table
    assert len(groups(cell, r"leakage_power \(\)\s*{")) >= 1
    assert re.search(r"cell_leakage_power : [-\d.e]+;", cell)

    (output,) = groups(cell, r"pin \(Y\)\s*{")
    arcs = {re.search(r'related_pin : "(\w+)"', arc).group(1): arc for arc in groups(output, r"timing \(\)\s*{")}
    assert sorted(arcs) == ["A", "B"]
    for arc in arcs.values():
        for table in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]:
            (values,) = groups(arc, rf"{table} \(delay_grid\)\s*{{")
            numbers = re.findall(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?", values.split("values", 1)[1])
            assert len(numbers) == 4 and all(float(number) > 0 for number in numbers), values
