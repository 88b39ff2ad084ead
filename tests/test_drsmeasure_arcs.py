import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import drsmeasure_output

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
GENERATOR = ROOT / "tests" / "cases" / "drsmeasure" / "make_arc_raws.py"
LIBERTY = ROOT / "tests" / "cases" / "drsmeasure" / "arcs.lib"
CELL = "arc_aoi21"
VDD = 1.2
CASES = None

# the raw and events files are written for each session by make_arc_raws.py
@pytest.fixture(scope="session", autouse=True)
def cases(tmp_path_factory):
    global CASES
    CASES = tmp_path_factory.mktemp("drsmeasure_arcs")
    result = subprocess.run([sys.executable, str(GENERATOR), str(CASES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return CASES


def drsmeasure():
    path = BUILD / "drsmeasure"
    assert path.is_file(), f"{path} is not built"
    return path


def run(raw, events, liberty=LIBERTY, cell=CELL, vdd=VDD):
    command = [str(drsmeasure()), "arcs", "--raw", str(raw), "--liberty", str(liberty), "--cell", cell,
               "--events", str(events), "--vdd", str(vdd)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def case(name):
    raw, events = CASES / f"{name}.raw", CASES / f"{name}.events"
    assert raw.is_file() and events.is_file(), f"{name} is missing: make_arc_raws.py did not write it"
    return raw, events


def measure(name, **options):
    result = run(*case(name), **options)
    assert result.returncode == 0, f"{name}: exit {result.returncode}: {result.stderr}"
    return drsmeasure_output.parse_arcs(result.stdout, name)


def fails(result, path, fault):
    assert result.returncode == 1, f"exit {result.returncode}, with {result.stdout!r}"
    assert str(path) in result.stderr, f"the message does not name {path}: {result.stderr!r}"
    assert re.search(fault, result.stderr), f"the message does not say {fault!r}: {result.stderr!r}"


def allowed(value):
    return max(0.05 * value, 0.002)


def bilinear(corners, first, second):
    """corners (at index_1 low and index_2 low, low and high, high and low, high and high), shares along each index"""
    low_low, low_high, high_low, high_high = corners
    near = low_low + second * (low_high - low_low)
    far = high_low + second * (high_high - high_low)
    return near + first * (far - near)


# limits, either side of the Liberty value and either side of the allowed error

@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("branch", ["5pct", "2ps"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("margin, ratio", [("inside", 0.99), ("past", 1.01)])
def test_limits(quantity, branch, side, margin, ratio):
    comparisons, worst = measure(f"limit_{quantity}_{branch}_{side}_{margin}")
    assert len(comparisons) == 1
    comparison = comparisons[0]
    other = "transition" if quantity == "delay" else "delay"
    assert worst == pytest.approx(ratio, rel=1e-5)
    assert comparison[f"{quantity}_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert comparison[f"{other}_ratio"] < 1e-9

    # the branch is the one the case is named for
    library = comparison[f"{quantity}_library"]
    assert (0.05 * library > 0.002) == (branch == "5pct")
    measured = comparison[quantity]
    assert (measured > library) == (side == "above")


# the worst ratio, first or last of four comparisons

@pytest.mark.parametrize("name, ratios", [
    ("worst_first", [(3.0, 0), (0.5, 0), (1.5, 0), (0.8, 0)]),
    ("worst_last", [(0.8, 0), (0.5, 0), (1.5, 0), (0, 3.0)]),
])
def test_worst_ratio(name, ratios):
    comparisons, worst = measure(name)
    assert [(c["vector"], c["start"]) for c in comparisons] == [
        ("v(y)", 4.5), ("v(y_light)", 4.5), ("v(y)", 12.5), ("v(y_light)", 12.5)]
    assert [(c["delay_ratio"], c["transition_ratio"]) for c in comparisons] == [
        (pytest.approx(delay, abs=1e-3), pytest.approx(transition, abs=1e-3)) for delay, transition in ratios]
    assert worst == pytest.approx(3.0, rel=1e-5)


# bilinear between grid points

def test_between_grid_points():
    # A1 falls and Y rises, at slew 0.065 ns (3/4 of the way from 0.02 to 0.08) and
    # load 0.0175 pF (1/4 of the way from 0.01 to 0.04) of the slew_load template
    cell_rise_near = 0.110 + 0.25 * (0.290 - 0.110)  # slew 0.02
    cell_rise_far = 0.135 + 0.25 * (0.320 - 0.135)   # slew 0.08
    cell_rise = cell_rise_near + 0.75 * (cell_rise_far - cell_rise_near)
    rise_transition_near = 0.080 + 0.25 * (0.250 - 0.080)
    rise_transition_far = 0.095 + 0.25 * (0.270 - 0.095)
    rise_transition = rise_transition_near + 0.75 * (rise_transition_far - rise_transition_near)
    assert cell_rise == pytest.approx(0.1746875)
    assert rise_transition == pytest.approx(0.1346875)

    # the raw has a delay of 0.2 ns and a transition of 0.1 ns
    delay_ratio = (0.2 - cell_rise) / (0.05 * cell_rise)
    transition_ratio = (rise_transition - 0.1) / (0.05 * rise_transition)

    comparisons, worst = measure("between_grid")
    comparison = comparisons[0]
    assert (comparison["slew"], comparison["load"]) == (0.065, 0.0175)
    assert comparison["delay_library"] == pytest.approx(cell_rise, abs=5e-5)
    assert comparison["transition_library"] == pytest.approx(rise_transition, abs=5e-5)
    assert comparison["delay_ratio"] == pytest.approx(delay_ratio, rel=1e-3)
    assert comparison["transition_ratio"] == pytest.approx(transition_ratio, rel=1e-3)
    assert worst == pytest.approx(max(delay_ratio, transition_ratio), rel=1e-5)


# the largest value of two timing groups, each with its template's variables in the other order;
# the group when "!A1 & A2" carries its own index (load 0.001, 0.01, 0.05 and slew 0.01, 0.1, 0.4)

WHEN_POINTS = {
    # slew 0.05 ns and load 0.004 pF
    "when_a1_slower": {
        "measured": (0.075, 0.05),
        "A1 & !A2": {"shares": (0.25, 0.5), "cell_rise": (0.050, 0.070, 0.100, 0.125),
                     "rise_transition": (0.028, 0.042, 0.075, 0.090)},
        "!A1 & A2": {"shares": (1 / 3, 4 / 9), "cell_rise": (0.030, 0.060, 0.085, 0.150),
                     "rise_transition": (0.020, 0.040, 0.070, 0.100)},
    },
    # slew 0.2 ns and load 0.03 pF
    "when_a2_slower": {
        "measured": (0.3, 0.23),
        "A1 & !A2": {"shares": (2 / 3, 0.5), "cell_rise": (0.125, 0.190, 0.300, 0.380),
                     "rise_transition": (0.090, 0.145, 0.260, 0.310)},
        "!A1 & A2": {"shares": (0.5, 1 / 3), "cell_rise": (0.150, 0.250, 0.400, 0.520),
                     "rise_transition": (0.100, 0.160, 0.310, 0.360)},
    },
}


@pytest.mark.parametrize("name, slower", [("when_a1_slower", "A1 & !A2"), ("when_a2_slower", "!A1 & A2")])
def test_largest_of_the_when_groups(name, slower):
    point = WHEN_POINTS[name]
    values = {}
    for table in ("cell_rise", "rise_transition"):
        values[table] = {when: bilinear(point[when][table], *point[when]["shares"])
                         for when in ("A1 & !A2", "!A1 & A2")}
    faster = "!A1 & A2" if slower == "A1 & !A2" else "A1 & !A2"
    assert values["cell_rise"][slower] > 1.05 * values["cell_rise"][faster]

    comparisons, worst = measure(name)
    comparison = comparisons[0]
    assert comparison["groups"] == "2"
    delay, transition = point["measured"]
    cell_rise = max(values["cell_rise"].values())
    rise_transition = max(values["rise_transition"].values())
    delay_ratio = abs(delay - cell_rise) / allowed(cell_rise)
    transition_ratio = abs(transition - rise_transition) / allowed(rise_transition)
    assert comparison["delay_ratio"] == pytest.approx(delay_ratio, rel=1e-3)
    assert comparison["transition_ratio"] == pytest.approx(transition_ratio, rel=1e-3)
    assert worst == pytest.approx(max(delay_ratio, transition_ratio), rel=1e-5)

    # the faster group would give another ratio
    faster_ratio = abs(delay - values["cell_rise"][faster]) / allowed(values["cell_rise"][faster])
    assert abs(faster_ratio - delay_ratio) > 0.3


# the output's edge picks the tables, and the other edge's tables lie far off

@pytest.mark.parametrize("name, edge, input_edge, delay, transition, other_delay, other_transition", [
    # slew 0.08 ns and load 0.04 pF, where cell_fall is 0.168 ns and fall_transition 0.135 ns
    ("edge_rise", "rise", "fall", 0.320, 0.270, 0.168, 0.135),
    # slew 0.02 ns and load 0.04 pF, where cell_rise is 0.290 ns and rise_transition 0.250 ns
    ("edge_fall", "fall", "rise", 0.150, 0.120, 0.290, 0.250),
])
def test_edge_picks_the_tables(name, edge, input_edge, delay, transition, other_delay, other_transition):
    comparisons, worst = measure(name)
    comparison = comparisons[0]
    assert (comparison["edge"], comparison["input_edge"]) == (edge, input_edge)
    assert (comparison["delay_table"], comparison["transition_table"]) == (f"cell_{edge}", f"{edge}_transition")
    assert comparison["delay_library"] == pytest.approx(delay, abs=5e-5)
    assert comparison["transition_library"] == pytest.approx(transition, abs=5e-5)
    assert worst < 1e-9

    # compared against the other edge, either figure would be several times past its limit
    assert abs(delay - other_delay) / allowed(other_delay) > 5
    assert abs(transition - other_transition) / allowed(other_transition) > 5


def test_comments_and_blank_lines(tmp_path):
    raw, _ = case("edge_fall")
    events = tmp_path / "commented.events"
    events.write_text("# Y of the AOI\n\noutput Y v(y) 0.04   # 40 fF\n   \n"
                      "event A1 v(a1) 4.5 8.5\t# A1 rises\n")
    result = run(raw, events)
    assert result.returncode == 0, result.stderr
    comparisons, worst = drsmeasure_output.parse_arcs(result.stdout, "commented.events")
    assert len(comparisons) == 1
    assert worst < 1e-9


# the thresholds follow --vdd, so the case's slew must lie clear of the ends of the index
@pytest.mark.parametrize("vdd", [1.1991, 1.2009])
def test_vdd_within_a_millivolt(vdd):
    result = run(*case("between_grid"), vdd=vdd)
    assert result.returncode == 0, result.stderr


# faults in the waveforms

@pytest.mark.parametrize("name, fault", [
    ("missing_vector", r"no vector v\(y\)"),
    ("input_no_crossing", r"v\(a1\) crosses its input threshold 0 times in 8\.5 to 12\.5 ns"),
    ("input_two_crossings", r"v\(a1\) crosses its input threshold 2 times in 4\.5 to 8\.5 ns"),
    ("output_no_crossing", r"v\(y\) does not cross its output threshold"),
    ("output_glitch", r"v\(y\) crosses its output threshold 2 times .*a glitch"),
    ("output_wrong_sense", r"v\(y\) rises after v\(a1\) rises .*negative_unate"),
    ("output_edge_cut", r"v\(y\) fall at 8\.42 ns does not pass 20% of 1\.2 V"),
    ("window_past_run", r"window 4\.5 to 8\.5 ns is not inside the run"),
])
def test_waveform_faults(name, fault):
    raw, events = case(name)
    fails(run(raw, events), raw, fault)


# faults against the Liberty

@pytest.mark.parametrize("name, fault", [
    ("slew_above_grid", r"slew 0\.5 ns lies outside cell_\w+ index_1, 0\.02 to 0\.32 ns"),
    ("load_above_grid", r"load 0\.05 pF lies outside cell_\w+ index_2, 0\.002 to 0\.04 pF"),
    ("load_below_grid", r"load 0\.001 pF lies outside cell_\w+ index_2"),
    ("no_arc", r"arc A2 => Y: no timing group"),
])
def test_off_the_tables(name, fault):
    fails(run(*case(name)), LIBERTY, fault)


def test_vdd_mismatch():
    fails(run(*case("edge_fall"), vdd=1.198), LIBERTY, r"nom_voltage is 1\.2 V, where --vdd is 1\.198 V")


def test_unknown_cell():
    fails(run(*case("edge_fall"), cell="arc_nand2"), LIBERTY, r"no cell arc_nand2")


@pytest.mark.parametrize("change, fault", [
    ((r"\n\s*slew_upper_threshold_pct_fall : 80;", ""), r"no slew_upper_threshold_pct_fall"),
    ((r"\n\s*input_threshold_pct_rise : 50;", ""), r"no input_threshold_pct_rise"),
    ((r"\n\s*slew_derate_from_library : 0\.6;", ""), r"no slew_derate_from_library"),
    ((r"time_unit : \"1ns\"", 'time_unit : "1ps"'), r"time_unit is '1ps', where 1ns is needed"),
    ((r"capacitive_load_unit \(1, pf\)", "capacitive_load_unit (1, ff)"), r"capacitive_load_unit must be \(1, pf\)"),
    ((r"\n\s*nom_voltage : 1\.2;", ""), r"no nom_voltage"),
    ((r"\n\s*timing_sense : negative_unate;", ""), r"arc A1 => Y: no timing_sense"),
    ((r"\n\s*fall_transition \(slew_load\) \{[^}]*\}", ""), r"arc A1 => Y: timing group has no fall_transition"),
])
def test_liberty_faults(tmp_path, change, fault):
    pattern, replacement = change
    text, count = re.subn(pattern, replacement, LIBERTY.read_text(), count=1)
    assert count == 1, f"{pattern!r} is not in {LIBERTY}"
    liberty = tmp_path / "changed.lib"
    liberty.write_text(text)
    fails(run(*case("edge_fall"), liberty=liberty), liberty, fault)


# faults in the events file

@pytest.mark.parametrize("text, fault", [
    ("output Y v(y)\nevent A1 v(a1) 4.5 8.5\n", r":1: an output line .* not 2 fields"),
    ("output Y v(y) 0.04 0.05\nevent A1 v(a1) 4.5 8.5\n", r":1: an output line .* not 4 fields"),
    ("output Y v(y) 0.04\nevent A1 v(a1) 4.5 8.5 9\n", r":2: an event line .* not 5 fields"),
    ("output Y v(y) 0.04\nevent A1 v(a1) 4.5\n", r":2: an event line .* not 3 fields"),
    ("output Y v(y) 0.04pF\nevent A1 v(a1) 4.5 8.5\n", r":1: the load '0\.04pF' is not a number"),
    ("output Y v(y) 0.04\nevent A1 v(a1) abc 8.5\n", r":2: the start 'abc' is not a number"),
    ("output Y v(y) 0.04\n\nevent A1 v(a1) 4.5 nan\n", r":3: the end 'nan' is not a number"),
    ("output Y v(y) -0.04\nevent A1 v(a1) 4.5 8.5\n", r":1: the load is below zero"),
    ("output Y v(y) 0.04\nevent A1 v(a1) 8.5 4.5\n", r":2: the window must .* end after it starts"),
    ("output Y v(y) 0.04\ninput A1 v(a1) 4.5 8.5\n", r":2: 'input' is neither output nor event"),
    ("event A1 v(a1) 4.5 8.5\n", r": no output line"),
    ("output Y v(y) 0.04\n# event A1 v(a1) 4.5 8.5\n", r": no event line"),
    ("", r": no output line"),
])
def test_events_faults(tmp_path, text, fault):
    raw, _ = case("edge_fall")
    events = tmp_path / "garbled.events"
    events.write_text(text)
    fails(run(raw, events), events, re.escape(str(events)) + fault)


def test_unknown_output_pin(tmp_path):
    raw, _ = case("edge_fall")
    events = tmp_path / "pin.events"
    events.write_text("output Z v(y) 0.04\nevent A1 v(a1) 4.5 8.5\n")
    fails(run(raw, events), LIBERTY, r"cell arc_aoi21 has no pin Z")


# missing files

@pytest.mark.parametrize("missing", ["raw", "liberty", "events"])
def test_missing_file(tmp_path, missing):
    raw, events = case("edge_fall")
    paths = {"raw": raw, "liberty": LIBERTY, "events": events}
    paths[missing] = tmp_path / f"absent.{missing}"
    result = run(paths["raw"], paths["events"], liberty=paths["liberty"])
    fails(result, paths[missing], r"can(no|')t read")
