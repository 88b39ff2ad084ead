import functools
import re

import pytest

import solver_search as search
from test_solver_cases import BUILD, CASES, run_drsgen

LINE = re.compile(r"case (\S+) place width=(\d+) wirelength=(\d+) rlimit=(\d+) bound=(\d+)")
OVERSHOOT = "place_open_contacted_source"

PLACE = {case["name"]: case for case in map(search.load_case, sorted(CASES.glob("*.toml")))
         if case["kind"] == "place"}
SOLVED = sorted(name for name, case in PLACE.items() if not case["expect"].get("unsat"))
# rows of unequal length leave columns empty, where the bound must be exact
OPEN = sorted({name for name in SOLVED if len(PLACE[name]["rows"]["n"]) != len(PLACE[name]["rows"]["p"])}
              | {"place_open_nor2"})


def read_bound(out, name):
    lines = out.strip().splitlines()
    match = LINE.fullmatch(lines[0].strip()) if len(lines) == 1 else None
    if not match or match.group(1) != name:
        raise ValueError(f"no width bound for {name} in {out.strip()[:160]!r}")
    return int(match.group(5))


@functools.cache
def drsgen_bound(name):
    assert (BUILD / "drsgen").is_file(), f"{BUILD / 'drsgen'} is not built"
    code, out, err = run_drsgen(CASES / f"{name}.toml")
    assert code == 0, f"drsgen on {name}: exit {code}: {(out + err).strip()[-160:] or 'no output'}"
    return read_bound(out, name)


# the bound against the stated least width

@pytest.mark.parametrize("name", OPEN)
def test_bound_is_exact_beside_empty_columns(name):
    assert drsgen_bound(name) == PLACE[name]["expect"]["width"]


@pytest.mark.parametrize("name", SOLVED)
def test_bound_is_at_most_the_width(name):
    assert drsgen_bound(name) <= PLACE[name]["expect"]["width"]


def test_overshoot_case_opens_beside_a_source():
    case = PLACE[OVERSHOOT]
    assert len(case["rows"]["n"]) < len(case["rows"]["p"])
    figures, layout = search.search(case)
    assert figures == case["expect"]
    lower = layout["n"]
    facing = []
    for column, slot in enumerate(lower):
        if slot == "-" and column > 0 and lower[column - 1] != "-":
            facing.append(lower[column - 1].split("|")[-1])
        if slot == "-" and column + 1 < len(lower) and lower[column + 1] != "-":
            facing.append(lower[column + 1].split(" ")[1].split("|")[0])
    assert "VSS" in facing, lower


def test_bound_beside_a_contacted_source():
    # a bound that charged the empty side of a one-device column as a break would overshoot here
    assert drsgen_bound(OVERSHOOT) <= PLACE[OVERSHOOT]["expect"]["width"]


# reading drsgen's line

def test_read_bound():
    assert read_bound("case place_open_nor2 place width=2225 wirelength=10 rlimit=4021 bound=2225\n",
                      "place_open_nor2") == 2225


@pytest.mark.parametrize("out", [
    "case place_open_nor2 place width=2225 wirelength=10 rlimit=4021\n",
    "case place_open_nor2 place width=2225 wirelength=10 rlimit=4021 bound=\n",
    "case place_open_nor2 place width=2225 wirelength=10 rlimit=4021 bound=2225 bound=2225\n",
    "case place_open_nor2 place width=2225 wirelength=10 rlimit=4021 bound=2225\nextra\n",
    "case place_nand3_nor2 place width=3360 wirelength=6 rlimit=4021 bound=3360\n",
    "",
], ids=["no_bound", "empty_bound", "two_bounds", "two_lines", "other_case", "no_line"])
def test_garbled_line_raises(out):
    with pytest.raises(ValueError):
        read_bound(out, "place_open_nor2")
