import re
import subprocess

import pytest

from test_drsgen_input import (CASES, TIMEOUT, drsgen, edit, fails_at, fails_in, line_of, no_output, no_route_margin,
                               prepare, run, solver_table)

# invpair_2's stated figures are the least that the figure search proved
STATED = "[figures]\ncontact_offset = 0.000\nwidth = 2.340\nwirelength = 4\nroute_length = 5.220\nvias = 4\n"


@pytest.fixture
def stated(tmp_path):
    work = prepare(tmp_path, CASES / "drs_test_invpair_2")
    assert STATED in work.cellfile.read_text()
    return work


def restate(work, old, new):
    edit(work.cellfile, old, new)


def search_figures(work):
    before = sorted(work.folder.rglob("*"))
    result = subprocess.run(
        [str(drsgen()), "--template", str(work.template), "--cell", str(work.folder / work.cell), "--figures"],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert sorted(work.folder.rglob("*")) == before, "the figure search wrote files"
    return result


# bad figures

@pytest.mark.parametrize("old, new, needle, message", [
    ("width = 2.340", "width = -2.340", "width =", "positive length"),
    ("width = 2.340", "width = 0.0", "width =", "positive length"),
    ("width = 2.340", 'width = "wide"', "width =", "length in um"),
    ("width = 2.340", "width = true", "width =", "length in um"),
    ("width = 2.340", "width = 2.3405", "width =", "whole number of nm"),
    ("wirelength = 4", "wirelength = -1", "wirelength =", "whole number"),
    ("wirelength = 4", "wirelength = 4.5", "wirelength =", "whole number"),
    ("wirelength = 4", 'wirelength = "four"', "wirelength =", "whole number"),
    ("route_length = 5.220", "route_length = -5.220", "route_length =", "non-negative length"),
    ("route_length = 5.220", "route_length = nan", "route_length =", "non-negative length"),
    ("vias = 4", "vias = -4", "vias =", "whole number"),
    ("contact_offset = 0.000", "contact_offset = -0.085", "contact_offset =", "non-negative length"),
    ("vias = 4", "vias = 4\nplacement = 0", "placement =", "counts from 1"),
    ("vias = 4", "vias = 4\nwire = 5", "wire = 5", "unknown key 'wire'"),
    ("width = 2.340\n", "", "wirelength =", "wirelength without a width"),
    ("width = 2.340\nwirelength = 4\n", "", "route_length =", "route length without a width"),
], ids=[
    "negative_width", "zero_width", "width_in_words", "width_true", "width_off_nm", "negative_wirelength",
    "fractional_wirelength", "wirelength_in_words", "negative_route", "route_nan", "negative_vias",
    "negative_offset", "placement_zero", "unknown_key", "wirelength_without_width", "route_without_width",
])
def test_bad_figures(stated, old, new, needle, message):
    restate(stated, old, new)
    assert message in fails_at(stated, stated.cellfile, line_of(stated.cellfile, needle))


def test_figures_without_width(stated):
    restate(stated, STATED, "[figures]\ncontact_offset = 0.000\n")
    assert "needs a width" in fails_at(stated, stated.cellfile, line_of(stated.cellfile, "[figures]"))


def test_no_figures(stated):
    restate(stated, STATED, "")
    result = run(stated)
    assert result.returncode == 1
    assert f"{stated.cellfile}: no [figures]" in result.stderr, result.stderr
    no_output(stated)


# figures below the least

@pytest.mark.parametrize("old, new, stage, figure", [
    ("width = 2.340", "width = 2.335", "placement", "width of 2.335 um"),
    ("wirelength = 4", "wirelength = 3", "placement", "wirelength of 3"),
    ("route_length = 5.220", "route_length = 5.215", "routing", "route length of 5.215 um"),
    ("vias = 4", "vias = 3", "routing", "via count of 3"),
], ids=["width", "wirelength", "route_length", "vias"])
def test_figure_below_least_is_named(stated, old, new, stage, figure):
    restate(stated, old, new)
    stderr = fails_in(stated, stage)
    assert f"unsat at the stated {figure}" in stderr and "below the least" in stderr, stderr


def test_figures_at_least_build_in_one_solve(stated):
    result = run(stated)
    assert result.returncode == 0, result.stderr
    assert re.search(r"routing: .* one solve in \d+ checks?\b.*, rlimit \d+", result.stdout), result.stdout
    assert "at the stated figures; rlimit " in result.stdout, result.stdout


# the search outside CI

def test_figure_search_finds_the_stated_figures(stated):
    result = search_figures(stated)
    assert result.returncode == 0, result.stderr
    assert STATED.strip() in result.stdout, result.stdout
    assert "width 2.340 um, proved least (bound 2.340 um), wirelength 4, proved least" in result.stdout, result.stdout
    assert "route proved least" in result.stdout, result.stdout


def test_figure_search_routes_each_placement_once(stated):
    # with no route margin no placement routes, so the search goes on until the template's eight tries are used
    no_route_margin(stated)
    solver_table(stated, "contact_offsets = [0.085]")
    result = search_figures(stated)
    assert result.returncode == 1, result.stderr
    tried = re.findall(r"figures: width (\S+) um, wirelength (\d+), placement (\d+): routing unsat", result.stdout)
    assert len(tried) == 8 and len(set(tried)) == 8, result.stdout
    assert result.stdout.rstrip().endswith("no placement tried routes"), result.stdout


@pytest.mark.parametrize("options", [["--gds", "out.gds"], ["--search", "0"], ["--figures"]],
                         ids=["with_gds", "with_width_search", "twice"])
def test_figure_search_usage(stated, options):
    result = subprocess.run(
        [str(drsgen()), "--template", str(stated.template), "--cell", str(stated.folder / stated.cell), "--figures",
         *options],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 2 and "usage:" in result.stderr, result.stderr
