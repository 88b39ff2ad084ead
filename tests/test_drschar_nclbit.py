import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
CELL = "drs_nclbit_1"
SMALL_GRID = ROOT / "tests" / "cases" / "drschar" / "small_grid.toml"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
ARCS = {
    ("Q0", "D0"): "positive_unate", ("Q0", "KI"): "positive_unate",
    ("Q1", "D1"): "positive_unate", ("Q1", "KI"): "positive_unate",
    ("KO", "D0"): "negative_unate", ("KO", "D1"): "negative_unate", ("KO", "KI"): "negative_unate",
}


def timing_groups(text):
    """(output, related pin) -> timing_sense, for every timing group of the cell."""
    found = {}
    for pin, body in re.findall(r"\n    pin \((\w+)\) \{(.*?)\n    \}", text, re.S):
        for related, sense in re.findall(r'timing \(\) \{\s*related_pin : "(\w+)";\s*timing_sense : (\w+);', body):
            found[(pin, related)] = sense
    return found


# the extracted netlist on the small grid: three outputs, two internal nodes, and Z0 and Z1 set in every held state
def test_nclbit_characterises(tmp_path):
    drschar = BUILD / "drschar"
    assert drschar.is_file(), f"{drschar} is not built"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract first"
    lef = tmp_path / f"{CELL}.lef"
    lef.write_text(f"MACRO {CELL}\n  SIZE 10.56 BY 3.78 ;\nEND {CELL}\n")
    settings = tmp_path / "settings.toml"
    text = SMALL_GRID.read_text()
    text = text.replace('cells = ["drs_th22_1"]', f'cells = ["{CELL}"]')
    text = text.replace('lef = "lef/{cell}.lef"', f'lef = "{tmp_path}/{{cell}}.lef"')
    settings.write_text(text)

    result = subprocess.run([str(drschar), "--config", str(settings), "--out", str(tmp_path / "out"),
                             "--work", str(tmp_path / "work"), "--jobs", "2"],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    library = (tmp_path / "out" / "drs_tt.lib").read_text()

    assert timing_groups(library) == ARCS
    assert 'statetable ("D0 D1 KI", "IQ0 IQ1")' in library
    assert 'state_function : "!(IQ0 | IQ1)"' in library
    # each of the 13 held states that legal single-input edges reach from the start has its leakage
    assert len(re.findall(r"leakage_power \(\)", library)) == 13
    delays = [float(value) for block in re.findall(r"cell_(?:rise|fall) \(delay_grid\) \{\s*values \((.*?)\);", library, re.S)
              for value in re.findall(r"[-\d.e]+", block)]
    assert len(delays) == 2 * len(ARCS) * 4
    assert all(0 < delay < 2 for delay in delays)

    # every output and net sits at its rail in every held state, Z0 and Z1 among them
    logs = list((tmp_path / "work").glob("worker*/*.log"))
    assert len(logs) == 3
    for log in logs:
        levels = re.findall(r"^drschar level \d+ (\w+) (\S+)$", log.read_text(), re.M)
        assert sorted({name for name, _ in levels}) == ["KO", "Q0", "Q1", "Z0", "Z1"]
        assert all(min(float(volts), 1.2 - float(volts)) < 0.12 for _, volts in levels)
