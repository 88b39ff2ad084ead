import functools
import itertools
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

import solver_search as search

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"
PENDING = ROOT / "signoff" / "pending"
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
AIM = 90.0
# the resource limit bounds the solve, this only catches a hang
CASE_TIMEOUT = 300
# a place case also gives the width bound
RESULT = re.compile(r"case (\S+) (route|place) (length|width)=(\d+) (vias|wirelength)=(\d+) rlimit=(\d+)(?: bound=(\d+))?")
FIGURES = {"route": ("length", "vias"), "place": ("width", "wirelength")}


def case_files():
    return sorted(CASES.glob("*.toml"))


def write(folder, name, text):
    path = folder / f"{name}.toml"
    path.write_text(text)
    return path


def solve_text(folder, name, text, matched=True):
    return search.solve(search.load_case(write(folder, name, text)), matched)


# stated optima

def test_case_set():
    cases = [search.load_case(path) for path in case_files()]
    route = [case for case in cases if case["kind"] == "route"]
    place = [case for case in cases if case["kind"] == "place"]
    unsat = [case for case in cases if case["expect"].get("unsat")]
    assert len(cases) >= 24, f"{len(cases)} cases in {CASES}"
    assert len(route) > len(place) > 0
    assert len(unsat) >= 3
    assert {case["kind"] for case in unsat} == {"route", "place"}
    assert sum(case["mirror"] for case in cases) >= 3
    uneven = [case for case in place if len(case["rows"]["n"]) != len(case["rows"]["p"])]
    assert {case["mirror"] for case in uneven} == {False, True}


@pytest.mark.parametrize("path", case_files(), ids=lambda path: path.stem)
def test_stated_optimum(path):
    case = search.load_case(path)
    assert search.solve(case) == case["expect"]


# the search on hand-worked cases

TINY_ROUTE = """
[case]
name = "tiny_route"
kind = "route"
about = "hand check"
derivation = "hand"
rlimit = 1
pairs = [["A", "B"]]

[expect]
length = 1600
vias = 0

[grid]
x = [0, 500, 800]
y = [0, 400]
columns = [0, 2]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "B"
pins = [[0, 1], [1, 1]]
"""

TINY_PLACE = """
[case]
name = "tiny_place"
kind = "place"
about = "hand check"
derivation = "hand"
rlimit = 1
pairs = [["A", "B"]]

[expect]
width = 1320
wirelength = 2

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "Y", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A"
drain = "Y"
source = "N1"

[[device]]
name = "MN2"
row = "n"
gate = "B"
drain = "N1"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A"
drain = "Y"
source = "VDD"

[[device]]
name = "MP2"
row = "p"
gate = "B"
drain = "Y"
source = "VDD"
"""


def test_tiny_route(tmp_path):
    # A needs the 800 nm of track 0 between its pins. B needs only 500 nm, so its
    # Metal1 grows to 800 by the 300 nm stub to stop 2, which runs beside A and is
    # allowed because run(A, B) equals run(B, A). Any detour through a column costs
    # more. Unmatched, B stops at 500.
    assert solve_text(tmp_path, "tiny_route", TINY_ROUTE) == {"length": 1600, "vias": 0}
    assert solve_text(tmp_path, "tiny_route", TINY_ROUTE, matched=False) == {"length": 1300, "vias": 0}


def test_tiny_place(tmp_path):
    # N1 is a series node, shared uncontacted (265) only with A left of B. The p row
    # can then share Y or VDD, both contacted (380), so the gap is 380 and the width
    # 2 x 340 + 2 x 130 + 380 = 1320. Sharing Y puts it at regions 0 and 1 (span 2),
    # sharing VDD at regions 0 and 2 (span 4). A and B are single gates of span 0.
    assert solve_text(tmp_path, "tiny_place", TINY_PLACE) == {"width": 1320, "wirelength": 2}


def test_supply_is_never_series(tmp_path):
    # VDD has two terminals and is no port, yet the shared VDD region stays contacted
    text = TINY_PLACE.replace('ports = ["A", "B", "Y", "VDD", "VSS"]', 'ports = ["A", "B", "Y"]')
    assert solve_text(tmp_path, "tiny_place", text) == {"width": 1320, "wirelength": 2}


def test_route_least_either_side(tmp_path):
    # the cheap stub lies left in one copy and right in the mirrored copy
    text = """
[case]
name = "sides"
kind = "route"
about = "stub side"
derivation = "hand"
rlimit = 1
pairs = [["A", "B"]]

[expect]
length = 0
vias = 0

[grid]
x = [0, 200, 700, 1600]
y = [0, 400, 800]

[[net]]
name = "A"
pins = [[0, 0], [2, 0]]

[[net]]
name = "B"
pins = [[1, 2], [2, 2]]
"""
    # A spans 700, B needs a 200 stub to stop 0 rather than 900 to stop 3
    assert solve_text(tmp_path, "sides", text) == {"length": 1400, "vias": 0}
    flipped = (text.replace("x = [0, 200, 700, 1600]", "x = [0, 900, 1400, 1600]")
               .replace("[[0, 0], [2, 0]]", "[[3, 0], [1, 0]]").replace("[[1, 2], [2, 2]]", "[[2, 2], [1, 2]]"))
    assert solve_text(tmp_path, "sides", flipped) == {"length": 1400, "vias": 0}


def test_place_gap_takes_larger_row(tmp_path):
    # the p row sets the gap here and the n row after the swap
    swapped = (TINY_PLACE.replace('row = "n"', 'row = "x"').replace('row = "p"', 'row = "n"')
               .replace('row = "x"', 'row = "p"'))
    assert solve_text(tmp_path, "tiny_place", swapped) == {"width": 1320, "wirelength": 2}
    cheaper = TINY_PLACE.replace("contacted = 380", "contacted = 200")
    assert solve_text(tmp_path, "tiny_place", cheaper)["width"] == 680 + 260 + 265


TINY_OPEN = """
[case]
name = "tiny_open"
kind = "place"
about = "hand check"
derivation = "hand"
rlimit = 1
pairs = [["B", "C"]]

[expect]
width = 1715
wirelength = 0

[costs]
gate = 130
contacted = 380
uncontacted = 265
break = 890
end = 340
ports = ["A", "B", "C", "Y", "VDD", "VSS"]

[[device]]
name = "MN1"
row = "n"
gate = "A"
drain = "Y"
source = "VSS"

[[device]]
name = "MP1"
row = "p"
gate = "A"
drain = "Y"
source = "P1"

[[device]]
name = "MP2"
row = "p"
gate = "B"
drain = "P1"
source = "P2"

[[device]]
name = "MP3"
row = "p"
gate = "C"
drain = "P2"
source = "VDD"
"""


def test_open_cost():
    assert search.open_cost({"gate": 130, "break": 890, "end": 340}) == 380


def test_tiny_open(tmp_path):
    # the p stack Y|A|P1|B|P2|C|VDD shares two series nodes at 265. MN1 stands under
    # A at one end, so its row pays open (380) in the first gap and nothing between
    # its two empty slots: 2 x 340 + 3 x 130 + 380 + 265 = 1715. Y sits at position 0
    # in both rows and every other net at one position.
    assert solve_text(tmp_path, "tiny_open", TINY_OPEN) == {"width": 1715, "wirelength": 0}
    swapped = (TINY_OPEN.replace('row = "n"', 'row = "x"').replace('row = "p"', 'row = "n"')
               .replace('row = "x"', 'row = "p"'))
    assert solve_text(tmp_path, "tiny_open", swapped) == {"width": 1715, "wirelength": 0}


@pytest.mark.parametrize("cost, width", [
    # break - 2 x end - gate below zero, at zero and 1 nm above it; half of it rounds up to 5 nm
    (700, 680 + 390 + 340 + 265),
    (810, 680 + 390 + 340 + 265),
    (811, 680 + 390 + 345 + 265),
    (895, 680 + 390 + 385 + 265),
])
def test_open_cost_rounding(tmp_path, cost, width):
    text = TINY_OPEN.replace("break = 890", f"break = {cost}")
    assert solve_text(tmp_path, "tiny_open", text)["width"] == width


def test_open_gap_takes_larger_row(tmp_path):
    # at 400 the p row's series gaps outweigh open in the first gap too
    text = TINY_OPEN.replace("uncontacted = 265", "uncontacted = 400")
    assert solve_text(tmp_path, "tiny_open", text)["width"] == 680 + 390 + 400 + 400


def test_command_line(tmp_path, capsys):
    path = write(tmp_path, "tiny_route", TINY_ROUTE)
    assert search.main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == "case tiny_route route length=1600 vias=0"


# malformed cases

def broken(tmp_path, text, old, new, name="tiny_route"):
    assert old in text
    return write(tmp_path, name, text.replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ('rlimit = 1\n', ''),
    ('x = [0, 500, 800]\n', ''),
    ('pins = [[0, 1], [1, 1]]', 'pins = [[0, 1], [3, 1]]'),
    ('pins = [[0, 1], [1, 1]]', 'pins = [[0, 1], [1, 2]]'),
    ('pins = [[0, 1], [1, 1]]', 'pins = [[0, 1], [0, 1]]'),
    ('pins = [[0, 1], [1, 1]]', 'pins = [[0, 1], [0, 0]]'),
    ('pins = [[0, 1], [1, 1]]', 'pins = []'),
    ('columns = [0, 2]', 'columns = [0, 3]'),
    ('columns = [0, 2]', 'columns = [0, 2]\nblocked = [[1, 1]]'),
    ('x = [0, 500, 800]', 'x = [0, 800, 500]'),
    ('rlimit = 1', 'rlimit = 0'),
    ('rlimit = 1', 'rlimit = 1.5'),
    ('pairs = [["A", "B"]]', 'pairs = []'),
    ('pairs = [["A", "B"]]', 'pairs = [["A", "C"]]'),
    ('pairs = [["A", "B"]]', 'pairs = [["A", "A"]]'),
    ('pairs = [["A", "B"]]', 'pairs = [["A", "B"]]\nmirror = true'),
    ('kind = "route"', 'kind = "router"'),
    ('name = "tiny_route"', 'name = "other"'),
    ('length = 1600\n', ''),
    ('length = 1600', 'length = 1600\nunsat = true'),
    ('[[net]]\nname = "A"', '[[net]]\nname = "A"\nwidth = 2'),
    ('y = [0, 400]', 'y = [0, 400'),
])
def test_malformed_route(tmp_path, old, new):
    with pytest.raises(search.CaseError):
        search.load_case(broken(tmp_path, TINY_ROUTE, old, new))


def test_limits_of_the_grid(tmp_path):
    # the last stop and track are on the grid, one further is not
    edge = broken(tmp_path, TINY_ROUTE, 'pins = [[0, 1], [1, 1]]', 'pins = [[0, 1], [2, 1]]')
    assert search.solve(search.load_case(edge)) == {"length": 1600, "vias": 0}
    for pins in ('[[0, 1], [3, 1]]', '[[0, 1], [2, 2]]', '[[-1, 1], [2, 1]]'):
        with pytest.raises(search.CaseError):
            search.load_case(broken(tmp_path, TINY_ROUTE, 'pins = [[0, 1], [1, 1]]', f'pins = {pins}'))


EXTRA_N = '\n[[device]]\nname = "MN3"\nrow = "n"\ngate = "A"\ndrain = "Y"\nsource = "VSS"\n'


@pytest.mark.parametrize("old, new", [
    ('end = 340\n', ''),
    ('break = 890', 'break = -1'),
    ('row = "n"', 'row = "q"'),
    ('name = "MP2"', 'name = "MP1"'),
    ('gate = "B"\ndrain = "N1"', 'drain = "N1"'),
    ('pairs = [["A", "B"]]', 'pairs = [["A", "VSS"]]'),
    ('width = 1320\n', ''),
])
def test_malformed_place(tmp_path, old, new):
    with pytest.raises(search.CaseError):
        search.load_case(broken(tmp_path, TINY_PLACE, old, new, "tiny_place"))


@pytest.mark.parametrize("old, new", [
    ('name = "MP2"\nrow = "p"', 'name = "MP2"\nrow = "n"'),
    ('source = "VDD"\n', 'source = "VDD"\n' + EXTRA_N),
])
def test_rows_of_unequal_size(tmp_path, old, new):
    # three n devices against one or two p devices load, but one input then drives
    # two gates and spans at least 2 while its twin drives one and spans 0
    case = search.load_case(broken(tmp_path, TINY_PLACE, old, new, "tiny_place"))
    assert search.solve(case) == {"unsat": True}


def test_empty_row(tmp_path):
    # with MN1 in the p row the chain VSS|A|Y|A|P1|B|P2|C|VDD shares Y (a port, 380)
    # and the series nodes P1 and P2 (265 each), and the empty n row adds nothing:
    # 2 x 340 + 4 x 130 + 380 + 2 x 265 = 2110. The two gates of A span 2.
    text = TINY_OPEN.replace('row = "n"', 'row = "p"')
    assert solve_text(tmp_path, "tiny_open", text) == {"width": 2110, "wirelength": 2}
    with pytest.raises(search.CaseError):
        search.load_case(write(tmp_path, "tiny_open", text.split("\n[[device]]")[0]))


def test_odd_mirror_is_malformed(tmp_path):
    # a third column puts MN3 and MP3 on the mirror axis
    three = TINY_PLACE + EXTRA_N + EXTRA_N.replace("MN3", "MP3").replace('"n"', '"p"')
    search.load_case(write(tmp_path, "tiny_place", three))
    mirrored = three.replace('pairs = [["A", "B"]]', 'pairs = [["A", "B"]]\nmirror = true')
    with pytest.raises(search.CaseError):
        search.load_case(write(tmp_path, "tiny_place", mirrored))


def test_odd_empty_slots_are_malformed(tmp_path):
    # one n device of the mirrored NOR2 leaves three empty slots, which cannot pair up
    text = (CASES / "place_mirror_open_nor2.toml").read_text()
    search.load_case(write(tmp_path, "place_mirror_open_nor2", text))
    block = '\n[[device]]\nname = "MN2"\nrow = "n"\ngate = "Q1"\ndrain = "KO"\nsource = "VSS"\n'
    assert block in text
    with pytest.raises(search.CaseError):
        search.load_case(write(tmp_path, "place_mirror_open_nor2", text.replace(block, "")))


def test_missing_case_file(tmp_path):
    with pytest.raises(search.CaseError):
        search.load_case(tmp_path / "absent.toml")
    assert search.main([str(tmp_path / "absent.toml")]) == 1


# the search against plain enumeration of edge owners

def owner_optimum(case):
    x, y, columns = case["x"], case["y"], case["columns"]
    edges = []
    for stop in range(len(x) - 1):
        for track in range(len(y)):
            edges.append(("m1", (1, stop, track), (1, stop + 1, track), x[stop + 1] - x[stop], (stop, track)))
    for index, column in enumerate(columns):
        for track in range(len(y) - 1):
            edges.append(("m2", (2, column, track), (2, column, track + 1), y[track + 1] - y[track], (index, track)))
        for track in range(len(y)):
            edges.append(("via", (1, column, track), (2, column, track), 0, None))
    slot = {(layer, place): index for index, (layer, _, _, _, place) in enumerate(edges) if place}
    neighbours = []
    for layer, _, _, _, place in edges:
        found = []
        if place:
            for side in (-1, 1):
                other = (place[0], place[1] + side) if layer == "m1" else (place[0] + side, place[1])
                if (layer, other) in slot:
                    found.append(slot[(layer, other)])
        neighbours.append(found)

    nets, twin = case["nets"], case["twin"]
    pins = {net: {(1, *node) for node in case["pins"][net]} for net in nets}
    blocked = {(1, *node) for node in case["blocked"]}
    best = None
    for owners in itertools.product([None] + nets, repeat=len(edges)):
        used, figures, valid = {}, {}, True
        for net in nets:
            mine = [edge for edge, owner in zip(edges, owners) if owner == net]
            nodes = set(pins[net]) | {end for edge in mine for end in edge[1:3]}
            reached, todo = set(), [next(iter(pins[net]))]
            while todo:
                node = todo.pop()
                if node not in reached:
                    reached.add(node)
                    todo += [edge[2] if edge[1] == node else edge[1] for edge in mine if node in edge[1:3]]
            tree = reached == nodes and len(mine) == len(nodes) - 1 and not (len(pins[net]) == 1 and mine)
            if not tree or nodes & blocked or nodes & set(used):
                valid = False
                break
            used.update(dict.fromkeys(nodes, net))
            figures[net] = tuple(sum(edge[3] for edge in mine if edge[0] == layer) for layer in ("m1", "m2")) + (
                sum(edge[0] == "via" for edge in mine),)
        if not valid:
            continue

        def run(first, second):
            return sum(edges[index][3] for index, owner in enumerate(owners) if owner == first
                       for other in neighbours[index] if owners[other] == second)

        if all(figures[first] == figures[second]
               and all(run(first, net) == run(second, twin.get(net, net)) for net in nets if net != first)
               for first, second in case["pairs"]):
            total = (sum(figure[0] + figure[1] for figure in figures.values()),
                     sum(figure[2] for figure in figures.values()))
            best = total if best is None or total < best else best
    return {"unsat": True} if best is None else {"length": best[0], "vias": best[1]}


def random_route(rng):
    # at most nine edges, so that the owner enumeration stays near 20000 tries
    stops, tracks, count = rng.choice([(2, 2, 1), (2, 2, 2), (3, 2, 1), (2, 3, 1)])
    x = list(itertools.accumulate([0] + [rng.choice([200, 300, 500]) for _ in range(stops - 1)]))
    y = list(itertools.accumulate([0] + [rng.choice([300, 400]) for _ in range(tracks - 1)]))
    columns = sorted(rng.sample(range(stops), count))
    nodes = [(stop, track) for stop in range(stops) for track in range(tracks)]
    rng.shuffle(nodes)
    pins = {"A": nodes[:2], "B": nodes[2:rng.choice([3, 4])]}
    blocked = set(nodes[4:rng.choice([4, 5])])
    return {"name": "random", "kind": "route", "mirror": False, "pairs": [("A", "B")], "twin": {"A": "B", "B": "A"},
            "x": x, "y": y, "columns": columns, "blocked": blocked, "pins": pins, "nets": ["A", "B"]}


def test_search_against_owner_enumeration():
    rng = random.Random(7)
    outcomes = set()
    for _ in range(24):
        case = random_route(rng)
        expected = owner_optimum(case)
        assert search.solve(case) == expected, case
        outcomes.add("unsat" if expected.get("unsat") else "sat")
    assert outcomes == {"sat", "unsat"}


# drsgen on every case

def pending_cases(path=PENDING):
    assert path.is_file(), f"{path} is missing"
    listed = set()
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key = line.split()[0]
            if key.startswith("own:solver:case:"):
                listed.add(key.removeprefix("own:solver:case:"))
    return listed


def pending_problems(misses, listed):
    problems = []
    if misses - listed:
        problems.append("misses not listed as own:solver:case: in signoff/pending: "
                        + ", ".join(sorted(misses - listed)))
    if listed - misses:
        problems.append("listed in signoff/pending but no miss: " + ", ".join(sorted(listed - misses)))
    return problems


# test_width_bound.py reads the same runs, so each case is solved once
@functools.cache
def run_drsgen(path):
    try:
        result = subprocess.run([str(BUILD / "drsgen"), "--case", str(path)],
                                capture_output=True, text=True, timeout=CASE_TIMEOUT)
    except subprocess.TimeoutExpired:
        return None, "", f"no answer in {CASE_TIMEOUT} s"
    return result.returncode, result.stdout, result.stderr


def judge(case, code, out, err):
    """Verdict (hit, miss or wrong), the result as shown and the resource count spent."""
    text = (out + err).strip()
    # a word match, because the case name itself may contain unsat
    said_unsat = re.search(r"\bunsat\b", text) is not None
    if case["expect"].get("unsat"):
        if code not in (None, 0) and said_unsat:
            return "hit", "unsat", "-"
        return "wrong", f"exit {code}: {text[-160:]}", "-"
    if code != 0:
        reason = "timeout" if code is None else "rlimit" if "rlimit" in text else f"exit {code}"
        return "miss", f"{reason}: {text.splitlines()[-1] if text else 'no output'}", "-"

    lines = out.strip().splitlines()
    match = RESULT.fullmatch(lines[0].strip()) if len(lines) == 1 else None
    if (not match or match.group(1) != case["name"] or match.group(2) != case["kind"]
            or (match.group(3), match.group(5)) != FIGURES[case["kind"]]
            or (match.group(8) is None) != (case["kind"] == "route")):
        return "wrong", f"unreadable: {out.strip()[:160]!r}", "-"
    got = {match.group(3): int(match.group(4)), match.group(5): int(match.group(6))}
    shown = " ".join(f"{key}={value}" for key, value in got.items())
    return "hit" if got == case["expect"] else "miss", shown, match.group(7)


def expected_text(case):
    expect = case["expect"]
    if expect.get("unsat"):
        return "unsat"
    return " ".join(f"{key}={expect[key]}" for key in FIGURES[case["kind"]])


ROUTE_CASE = {"name": "demo", "kind": "route", "expect": {"length": 2880, "vias": 0}}
UNSAT_CASE = {"name": "demo_unsat", "kind": "route", "expect": {"unsat": True}}


@pytest.mark.parametrize("code, out, err, verdict", [
    (0, "case demo route length=2880 vias=0 rlimit=310913\n", "", "hit"),
    (0, "case demo route length=2880 vias=2 rlimit=310913\n", "", "miss"),
    (0, "case demo route length=2400 vias=0 rlimit=310913\n", "", "miss"),
    (1, "", "drsgen: demo: resource limit rlimit reached\n", "miss"),
    (None, "", "no answer", "miss"),
    (1, "", "drsgen: demo: stage routing: unsat\n", "miss"),
    (0, "case demo route length=2880 vias=0\n", "", "wrong"),
    (0, "case demo place width=2880 wirelength=0 rlimit=1\n", "", "wrong"),
    (0, "case other route length=2880 vias=0 rlimit=1\n", "", "wrong"),
    (0, "case demo route length=2880 vias=0 rlimit=1\ncase demo route length=2880 vias=0 rlimit=1\n", "", "wrong"),
    (0, "case demo route length=2880 vias=0 rlimit=1 bound=2880\n", "", "wrong"),
    (0, "", "", "wrong"),
])
def test_judge_regular(code, out, err, verdict):
    assert judge(ROUTE_CASE, code, out, err)[0] == verdict


PLACE_CASE = {"name": "demo", "kind": "place", "expect": {"width": 2225, "wirelength": 10}}


@pytest.mark.parametrize("out, verdict", [
    ("case demo place width=2225 wirelength=10 rlimit=1 bound=2225\n", "hit"),
    ("case demo place width=2340 wirelength=10 rlimit=1 bound=2225\n", "miss"),
    ("case demo place width=2225 wirelength=10 rlimit=1\n", "wrong"),
    ("case demo place width=2225 wirelength=10 rlimit=1 bound=\n", "wrong"),
])
def test_judge_place(out, verdict):
    assert judge(PLACE_CASE, 0, out, "")[0] == verdict


@pytest.mark.parametrize("code, out, err, verdict", [
    (1, "", "drsgen: demo_unsat: stage routing: unsat, no matched route exists\n", "hit"),
    (1, "", "drsgen: demo_unsat: stage routing: rlimit exhausted\n", "wrong"),
    (0, "case demo_unsat route length=1 vias=0 rlimit=1\n", "", "wrong"),
    (None, "", "no answer", "wrong"),
])
def test_judge_unsat(code, out, err, verdict):
    assert judge(UNSAT_CASE, code, out, err)[0] == verdict


def test_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# header\n\nown:solver:case:alpha  drsgen misses it.\nown:cell:beta  not drawn.\n")
    assert pending_cases(pending) == {"alpha"}
    assert pending_problems({"alpha"}, {"alpha"}) == []
    assert "gamma" in pending_problems({"alpha", "gamma"}, {"alpha"})[0]
    assert "alpha" in pending_problems(set(), {"alpha"})[0]
    with pytest.raises(AssertionError):
        pending_cases(tmp_path / "absent")


def test_drsgen_cases(capsys):
    assert (BUILD / "drsgen").is_file(), f"{BUILD / 'drsgen'} is not built"
    paths = case_files()
    assert paths, f"no cases in {CASES}"

    rows, misses, failures = [], set(), []
    for path in paths:
        case = search.load_case(path)
        verdict, shown, spent = judge(case, *run_drsgen(path))
        if verdict == "wrong":
            failures.append(f"{case['name']}: expected {expected_text(case)}, drsgen gave {shown}")
        elif verdict == "miss":
            misses.add(case["name"])
        rows.append((case["name"], case["kind"], expected_text(case), shown, verdict, spent))

    # an unsat case that drsgen reports unsat counts as a hit
    hits = sum(row[4] == "hit" for row in rows)
    rate = 100.0 * hits / len(rows)
    with capsys.disabled():
        print()
        for row in rows:
            print("{:26} {:5} {:28} {:40} {:5} rlimit={}".format(*row))
        aim = "met" if rate >= AIM else "not met"
        print(f"hit rate {rate:.1f}% ({hits} of {len(rows)}), the {AIM:.0f}% aim is {aim}")

    failures += pending_problems(misses, pending_cases())
    assert not failures, "\n".join(failures)
