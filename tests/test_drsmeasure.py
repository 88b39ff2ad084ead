import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

import drsmeasure_output

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
GENERATOR = ROOT / "tests" / "cases" / "drsmeasure" / "make_raws.py"
CASES = None
LIMITS = ROOT / "signoff" / "regstudy.limits.toml"

# the quiet level of every case, where no excursion was placed
QUIET_DROOP_PCT = 0.003
QUIET_CURRENT_NA = 0.12


# the raw files are written for each session by make_raws.py, so no waveform is committed
@pytest.fixture(scope="session", autouse=True)
def cases(tmp_path_factory):
    global CASES
    CASES = tmp_path_factory.mktemp("drsmeasure")
    result = subprocess.run([sys.executable, str(GENERATOR), str(CASES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return CASES


def drsmeasure():
    path = BUILD / "drsmeasure"
    assert path.is_file(), f"{path} is not built"
    return path


def run(path, holds=4):
    return subprocess.run([str(drsmeasure()), "hold", "--raw", str(path), "--holds", str(holds)],
                          cwd=ROOT, capture_output=True, text=True)


def measure(name, holds=4):
    path = CASES / name
    assert path.is_file(), f"{path} is missing: make_raws.py did not write it"
    result = run(path, holds)
    assert result.returncode == 0, f"{name}: exit {result.returncode}: {result.stderr}"
    holds_seen, figures = drsmeasure_output.parse(result.stdout, holds, name)
    return holds_seen, figures, result.stdout


def fails(name, fault, holds=4):
    path = CASES / name
    assert path.is_file(), f"{path} is missing: make_raws.py did not write it"
    result = run(path, holds)
    assert result.returncode != 0, f"{name}: passed with {result.stdout!r}"
    assert str(path) in result.stderr, f"{name}: the message does not name the file: {result.stderr!r}"
    assert re.search(fault, result.stderr, re.I), f"{name}: the message does not say {fault!r}: {result.stderr!r}"


# figures

@pytest.mark.parametrize("name, holds, droop, current", [
    ("droop_over.raw", 4, 10.05, QUIET_CURRENT_NA),
    ("droop_under.raw", 4, 9.95, QUIET_CURRENT_NA),
    ("droop_over_ss.raw", 4, 10.05, QUIET_CURRENT_NA),
    ("droop_under_ss.raw", 4, 9.95, QUIET_CURRENT_NA),
    ("current_over.raw", 4, QUIET_DROOP_PCT, 500.5),
    ("current_under.raw", 4, QUIET_DROOP_PCT, 499.5),
    ("droop_order_rising.raw", 2, 7, QUIET_CURRENT_NA),
    ("droop_order_falling.raw", 2, 7, QUIET_CURRENT_NA),
    ("current_order_rising.raw", 2, QUIET_DROOP_PCT, 300),
    ("current_order_falling.raw", 2, QUIET_DROOP_PCT, 300),
    ("spike_first.raw", 4, QUIET_DROOP_PCT, 250),
    ("spike_last.raw", 4, QUIET_DROOP_PCT, 250),
    ("spike_edge.raw", 4, QUIET_DROOP_PCT, QUIET_CURRENT_NA),
    ("marker_wobble.raw", 4, QUIET_DROOP_PCT, 250),
    ("marker_low.raw", 4, QUIET_DROOP_PCT, QUIET_CURRENT_NA),
    ("marker_high.raw", 4, QUIET_DROOP_PCT, QUIET_CURRENT_NA),
    ("two_sample_hold.raw", 4, 5, 250),
    ("same_binary.raw", 4, 4.56, 321),
    ("same_ascii.raw", 4, 4.56, 321),
])
def test_figures(name, holds, droop, current):
    _, figures, _ = measure(name, holds)
    assert figures["droop_pct"] == pytest.approx(droop, rel=1e-6)
    assert figures["hold_current_na"] == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("name, droops, currents", [
    ("droop_order_rising.raw", [3, 7], [QUIET_CURRENT_NA] * 2),
    ("droop_order_falling.raw", [7, 3], [QUIET_CURRENT_NA] * 2),
    ("current_order_rising.raw", [QUIET_DROOP_PCT] * 2, [200, 300]),
    ("current_order_falling.raw", [QUIET_DROOP_PCT] * 2, [300, 200]),
])
def test_each_hold(name, droops, currents):
    holds, _, _ = measure(name, 2)

    # the hold lines carry four digits
    assert [holds[k]["droop"] for k in (1, 2)] == pytest.approx(droops, rel=1e-3)
    assert [holds[k]["current"] for k in (1, 2)] == pytest.approx(currents, rel=1e-3)


# samples are 1 ns apart, and each hold's first and last sample with its phase sit next to another phase
@pytest.mark.parametrize("name, hold, start, end", [
    ("spike_first.raw", 1, 10.0, 29.0),
    ("spike_last.raw", 4, 82.0, 101.0),
])
def test_spike_at_the_end_of_a_hold(name, hold, start, end):
    holds, _, _ = measure(name)
    assert (holds[hold]["start"], holds[hold]["end"]) == (start, end)
    assert holds[hold]["current"] == pytest.approx(250, rel=1e-3)


# 0.12 off the marker is on an edge, so hold 2 keeps its quiet window and figures
@pytest.mark.parametrize("name", ["marker_low.raw", "marker_high.raw"])
def test_marker_off_the_hold(name):
    holds, _, _ = measure(name)
    assert (holds[2]["start"], holds[2]["end"]) == (34.0, 53.0)
    assert holds[2]["droop"] == pytest.approx(QUIET_DROOP_PCT, rel=1e-3)
    assert holds[2]["current"] == pytest.approx(QUIET_CURRENT_NA, rel=1e-3)


def test_two_sample_hold():
    holds, _, _ = measure("two_sample_hold.raw")
    assert (holds[2]["start"], holds[2]["end"]) == (34.0, 35.0)
    assert holds[2]["droop"] == pytest.approx(5, rel=1e-3)
    assert holds[2]["current"] == pytest.approx(250, rel=1e-3)


def test_ascii_and_binary_agree():
    *_, binary = measure("same_binary.raw")
    *_, ascii_output = measure("same_ascii.raw")
    assert ascii_output == binary


def test_limits_lie_between_the_cases():
    specs = {spec["figure"]: spec["max"] for spec in tomllib.loads(LIMITS.read_text())["spec"] if "max" in spec}
    droop_limit = specs["th22_null_hold.droop_pct"]
    current_limit = specs["th22_null_hold.hold_current_na"]
    assert measure("droop_over.raw")[1]["droop_pct"] > droop_limit
    assert measure("droop_under.raw")[1]["droop_pct"] < droop_limit
    assert measure("droop_over_ss.raw")[1]["droop_pct"] > droop_limit
    assert measure("droop_under_ss.raw")[1]["droop_pct"] < droop_limit
    assert measure("current_over.raw")[1]["hold_current_na"] > current_limit
    assert measure("current_under.raw")[1]["hold_current_na"] < current_limit


# faults

@pytest.mark.parametrize("name, fault", [
    ("truncated_binary.raw", r"truncated"),
    ("truncated_ascii.raw", r"truncated"),
    ("nan_binary.raw", r"v\(y\).*not a finite number"),
    ("nan_ascii.raw", r"v\(y\).*not a finite number"),
    ("missing_level.raw", r"no vector v\(level\)"),
    ("no_rise.raw", r"never rises"),
    ("stops_in_hold3.raw", r"ended in phase 3"),
    ("short_hold.raw", r"hold 2 has 1 points"),
    ("phases_out_of_order.raw", r"phase 2 follows phase 3"),
    ("rail_zero_in_hold2.raw", r"supply v\(rail\) is not above zero at point 44"),
    ("rail_zero.raw", r"supply v\(rail\) is not above zero at point 0"),
])
def test_faults(name, fault):
    fails(name, fault)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    result = run(path)
    assert result.returncode != 0
    assert str(path) in result.stderr
    assert re.search(r"can't read", result.stderr)
