import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPOSITORY / "scripts"))

import kitcmp  # noqa: E402
import kitcmp_sim  # noqa: E402

DRS_TT = REPOSITORY / "lib" / "drs_tt.lib"
RUN = REPOSITORY / "build" / "kitcmp" / "pytest"
SLEW = 0.08
LOAD = 0.005
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def simulated():
    return kitcmp_sim.simulate(SLEW, LOAD, RUN)


def check_delay(table, simulated):
    difference = (table - simulated) / simulated
    print(f"rise A->Y: table {table * 1000:.1f} ps, ngspice {simulated * 1000:.1f} ps, {difference:+.1%}")
    assert abs(difference) <= TOLERANCE


def test_kit_rise_delay_matches_ngspice(simulated):
    kit = kitcmp.read_liberty(kitcmp.kit_liberty("tt"))
    check_delay(kitcmp.kit_figures(kit, SLEW, LOAD).rise, simulated["kit"])


def test_drs_rise_delay_matches_ngspice(request):
    assert DRS_TT.is_file(), f"{DRS_TT} does not exist"
    drs = kitcmp.read_liberty(DRS_TT)
    check_delay(kitcmp.drs_figures(drs, SLEW, LOAD).rise, request.getfixturevalue("simulated")["drs_th22_1"])


# reader and composition

def test_interpolation_between_grid_points():
    kit = kitcmp.read_liberty(kitcmp.kit_liberty("tt"))
    table = kit.table("sg13g2_nand2_1", "Y", "timing", "A", "cell_fall", {"B": 1})

    # sg13g2_nand2_1, pin Y, timing related to A, cell_fall: rows at 0.0966 and 0.174 ns,
    # columns at 0.0234 and 0.039 pF, from the kit's typical 1.20 V 25 C Liberty
    u = (0.12 - 0.0966) / (0.174 - 0.0966)
    v = (0.03 - 0.0234) / (0.039 - 0.0234)
    low = 0.165599 + v * (0.230177 - 0.165599)
    high = 0.201198 + v * (0.27019 - 0.201198)
    assert table.at(0.12, 0.03) == pytest.approx(low + u * (high - low), rel=1e-9)


SMALL_LIBRARY = """
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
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


def values(function, transposed=False):
    if transposed:
        rows = [[function(slew, load) for slew in SLEWS] for load in LOADS]
    else:
        rows = [[function(slew, load) for load in LOADS] for slew in SLEWS]
    return "values (" + ", \\\n    ".join('"' + ", ".join(f"{x:.9g}" for x in row) + '"' for row in rows) + ");"


def arc(related, when="", scale=1):
    condition = f'when : "{when}";' if when else ""
    return f"""
      timing () {{
        related_pin : "{related}";
        {condition}
        cell_rise (grid) {{ {values(lambda s, c: scale * delay(s, c))} }}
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
    pin (Y) {{ direction : output; {arc("A", "B * !IQ")} {arc("A", "B' IQ", 100)} }}
  }}"""


def small(tmp_path, cells):
    path = tmp_path / "small.lib"
    path.write_text(SMALL_LIBRARY % cells)
    return kitcmp.read_liberty(path)


def test_composition(tmp_path):
    figures = kitcmp.kit_figures(small(tmp_path, NAND + OAI), SLEW, LOAD)

    # inner net n drives the output NAND2 pin B, m drives its pin A, Y also drives O21AI pin B1
    n, m, y = 0.002, 0.003, LOAD + 0.004
    n_slew = transition(SLEW, n)
    m_slew = transition(SLEW, m)
    y_slew = transition(n_slew, y)
    assert figures.area == pytest.approx(23.5872)
    assert figures.rise == pytest.approx(delay(SLEW, n) + delay(n_slew, y))
    assert figures.fall == pytest.approx(delay(SLEW, m) + delay(m_slew, y))
    # the inner nets and the B1 pin are charged once a cycle, at 1.2 V
    inner = (n + m + 0.004) * 1.2 ** 2
    assert figures.energy == pytest.approx(2 * energy(SLEW, n) + energy(n_slew, y) + energy(m_slew, y)
                                           + energy(y_slew, m) + energy(SLEW, m) + inner)


def test_conditional_arcs(tmp_path):
    figures = kitcmp.drs_figures(small(tmp_path, DRS), SLEW, LOAD)
    assert figures.area == pytest.approx(16.3296)
    assert figures.rise == pytest.approx(delay(SLEW, LOAD))
    assert figures.fall == pytest.approx(100 * delay(SLEW, LOAD))
    assert figures.energy == pytest.approx(101 * energy(SLEW, LOAD))


def test_missing_file_fails(tmp_path):
    with pytest.raises(kitcmp.LibertyError, match="absent.lib"):
        kitcmp.read_liberty(tmp_path / "absent.lib")

    result = subprocess.run([sys.executable, str(REPOSITORY / "scripts" / "kitcmp.py"),
                             str(tmp_path / "absent_tt.lib"), str(tmp_path / "absent_ss.lib")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent_tt.lib" in result.stderr


def test_missing_cell_fails(tmp_path):
    with pytest.raises(kitcmp.LibertyError, match="no cell sg13g2_o21ai_1"):
        kitcmp.kit_figures(small(tmp_path, NAND), SLEW, LOAD)

    result = subprocess.run([sys.executable, str(REPOSITORY / "scripts" / "kitcmp.py"),
                             str(tmp_path / "small.lib"), str(tmp_path / "small.lib")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "small.lib: no cell drs_th22_1" in result.stderr


def test_missing_table_fails(tmp_path):
    cells = NAND.replace("cell_rise", "cell_late") + OAI
    with pytest.raises(kitcmp.LibertyError, match="cell_rise"):
        kitcmp.kit_figures(small(tmp_path, cells), SLEW, LOAD)
