import csv
import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "scripts"))

import kitcmp_sim  # noqa: E402

BUILD = Path(os.environ.get("DRS_BUILD", REPOSITORY / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = REPOSITORY / BUILD
DRSCHAR = BUILD / "drschar"
# the Liberty that make lib has just characterised, not the committed copy
DRS_TT = REPOSITORY / "build" / "lib" / "drs_tt.lib"
DRS_SS = REPOSITORY / "build" / "lib" / "drs_ss.lib"
RUN = REPOSITORY / "build" / "kitcmp" / "pytest"
SLEW = 0.08
LOAD = 0.005
TOLERANCE = 0.05


def compare(*files, slew=SLEW, load=LOAD):
    assert DRSCHAR.exists(), f"{DRSCHAR} is not built"
    arguments = [str(DRSCHAR), "compare", "--csv", "--slew", str(slew), "--load", str(load)]
    for option, path in zip(("--drs-tt", "--drs-ss", "--kit-tt", "--kit-ss"), files):
        arguments += [option, str(path)]
    return subprocess.run(arguments, cwd=REPOSITORY, capture_output=True, text=True)


def built(path):
    assert path.is_file(), f"{path} is missing; run make lib"
    return path


def figures(*files, **point):
    result = compare(*files, **point)
    assert result.returncode == 0, result.stderr
    rows = csv.DictReader(io.StringIO(result.stdout))
    return {(row["circuit"], row["corner"]): {key: float(row[key]) for key in ("area_um2", "rise_ns", "fall_ns", "energy_pj")}
            for row in rows}


# tables against a direct ngspice run

@pytest.fixture(scope="module")
def simulated():
    return kitcmp_sim.simulate(SLEW, LOAD, RUN)


def check_delay(table, simulated):
    difference = (table - simulated) / simulated
    print(f"rise A->Y: table {table * 1000:.1f} ps, ngspice {simulated * 1000:.1f} ps, {difference:+.1%}")
    assert abs(difference) <= TOLERANCE


def test_kit_rise_delay_matches_ngspice(simulated):
    check_delay(figures(built(DRS_TT), built(DRS_SS))[("kit", "tt")]["rise_ns"], simulated["kit"])


def test_drs_rise_delay_matches_ngspice(simulated):
    check_delay(figures(built(DRS_TT), built(DRS_SS))[("drs_th22_1", "tt")]["rise_ns"], simulated["drs_th22_1"])


# composition on small libraries

LIBRARY = """
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  /* the power template is transposed on purpose */
  lu_table_template (grid) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.05");
  }
  power_lut_template (energy) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.001, 0.05");
    index_2 ("0.01, 0.5");
  }
  %s
}
"""

SLEWS = (0.01, 0.5)
LOADS = (0.001, 0.05)


def delay(slew, load):
    return 0.02 + 0.1 * slew + 2 * load


def transition(slew, load):
    return 0.01 + 0.2 * slew + 4 * load


def energy(slew, load):
    return 0.001 + 0.01 * slew + 0.1 * load


def curved(slew, load):
    return slew * slew + load


def values(function, transposed=False):
    if transposed:
        rows = [[function(slew, load) for slew in SLEWS] for load in LOADS]
    else:
        rows = [[function(slew, load) for load in LOADS] for slew in SLEWS]
    return "values (" + ", \\\n    ".join('"' + ", ".join(f"{x:.9g}" for x in row) + '"' for row in rows) + ");"


def arc(related, when="", scale=1, rise=delay):
    condition = f'when : "{when}";' if when else ""
    return f"""
      timing () {{
        related_pin : "{related}";
        {condition}
        cell_rise (grid) {{ {values(lambda s, c: scale * rise(s, c))} }}
        rise_transition (grid) {{ {values(lambda s, c: scale * transition(s, c))} }}
        cell_fall (grid) {{ {values(lambda s, c: scale * delay(s, c))} }}
        fall_transition (grid) {{ {values(lambda s, c: scale * transition(s, c))} }}
      }}
      internal_power () {{
        related_pin : "{related}";
        {condition}
        rise_power (energy) {{ {values(lambda s, c: scale * energy(s, c), True)} }}
        fall_power (energy) {{ {values(lambda s, c: scale * energy(s, c), True)} }}
      }}"""


NAND = f"""
  cell (sg13g2_nand2_1) {{
    area : 7.2576;
    pin (A) {{ direction : input; capacitance : 0.003; }}
    pin (B) {{ direction : input; capacitance : 0.002; }}
    pin (Y) {{ direction : output; function : "!(A*B)"; {arc("A")} {arc("B")} }}
  }}"""

OAI = f"""
  cell (sg13g2_o21ai_1) {{
    area : 9.072;
    pin (A1) {{ direction : input; capacitance : 0.001; }}
    pin (A2) {{ direction : input; capacitance : 0.001; }}
    pin (B1) {{ direction : input; capacitance : 0.004; }}
    pin (Y) {{ direction : output; function : "!((A1+A2)*B1)"; {arc("A1")} {arc("B1", "(!A1 * A2)", 100)} {arc("B1")} }}
  }}"""

DRS = f"""
  cell (drs_th22_1) {{
    area : 16.3296;
    pin (A) {{ direction : input; capacitance : 0.001; }}
    pin (B) {{ direction : input; capacitance : 0.001; }}
    pin (Y) {{ direction : output; {arc("A", "B & !IQ", rise=curved)} {arc("A", "!B & IQ", 100)} }}
  }}"""


def small(tmp_path, name, cells):
    path = tmp_path / name
    path.write_text(LIBRARY % cells)
    return path


def small_files(tmp_path, drs=DRS, kit=NAND + OAI):
    drs_path = small(tmp_path, "drs.lib", drs)
    kit_path = small(tmp_path, "kit.lib", kit)
    return drs_path, drs_path, kit_path, kit_path


def test_interpolation_between_grid_points(tmp_path):
    # A to Y rise of the drs cell is slew squared plus load, so only a bilinear reading gives the chord
    got = figures(*small_files(tmp_path))[("drs_th22_1", "tt")]["rise_ns"]
    u = (SLEW - SLEWS[0]) / (SLEWS[1] - SLEWS[0])
    expected = (1 - u) * SLEWS[0] ** 2 + u * SLEWS[1] ** 2 + LOAD
    assert got == pytest.approx(expected, rel=1e-6)
    assert got != pytest.approx(curved(SLEW, LOAD), rel=1e-3)


def test_composition(tmp_path):
    got = figures(*small_files(tmp_path))[("kit", "tt")]

    # inner net n drives the output NAND2 pin B, m drives its pin A, Y also drives O21AI pin B1
    n, m, y = 0.002, 0.003, LOAD + 0.004
    n_slew = transition(SLEW, n)
    m_slew = transition(SLEW, m)
    y_slew = transition(n_slew, y)
    assert got["area_um2"] == pytest.approx(23.5872)
    assert got["rise_ns"] == pytest.approx(delay(SLEW, n) + delay(n_slew, y), rel=1e-6)
    assert got["fall_ns"] == pytest.approx(delay(SLEW, m) + delay(m_slew, y), rel=1e-6)
    # the inner nets and the B1 pin are charged once a cycle, at 1.2 V
    inner = (n + m + 0.004) * 1.2 ** 2
    assert got["energy_pj"] == pytest.approx(2 * energy(SLEW, n) + energy(n_slew, y) + energy(m_slew, y)
                                             + energy(y_slew, m) + energy(SLEW, m) + inner, rel=1e-6)


def test_conditional_arcs(tmp_path):
    got = figures(*small_files(tmp_path))[("drs_th22_1", "tt")]
    assert got["fall_ns"] == pytest.approx(100 * delay(SLEW, LOAD), rel=1e-6)
    assert got["energy_pj"] == pytest.approx(101 * energy(SLEW, LOAD), rel=1e-6)


def failure(*files):
    result = compare(*files)
    assert result.returncode != 0, result.stdout
    return result.stderr


def test_missing_file_fails(tmp_path):
    assert "absent_tt.lib" in failure(tmp_path / "absent_tt.lib", tmp_path / "absent_ss.lib")


def test_missing_cell_fails(tmp_path):
    files = small_files(tmp_path, kit=NAND)
    assert "no cell sg13g2_o21ai_1" in failure(*files)
    assert "no cell drs_th22_1" in failure(*small_files(tmp_path, drs=NAND))


def test_missing_table_fails(tmp_path):
    files = small_files(tmp_path, kit=NAND.replace("cell_rise", "cell_late") + OAI)
    assert "cell_rise" in failure(*files)


def test_two_fitting_arcs_fail(tmp_path):
    files = small_files(tmp_path, drs=DRS.replace('"!B & IQ"', '"B"'))
    assert "2 arcs" in failure(*files)


def test_swapped_corners_fail():
    assert "nom_voltage" in failure(built(DRS_SS), built(DRS_TT))
