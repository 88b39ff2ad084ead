import ast
import operator
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

import drsmeasure_output
import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
BENCH = ROOT / "benches" / "nclbit_ko_loads.sp"
EVENTS = ROOT / "benches" / "nclbit_ko_loads.events"
CELL = "drs_nclbit_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
RUNS = ROOT / "build" / "arcscheck"
RAW = "nclbit_ko_loads.raw"
SLEW = 0.08  # ns, the bench's input ramps
# ngspice takes some 30 s per corner here, so this only catches a hang
TIMEOUT = 600

# agreement with ngspice, and with the Liberty tables read here
TIME_FLOOR = 0.0005  # ns
TIME_SHARE = 0.005
TABLE_TOLERANCE = 1e-4  # ns
RATIO_SHARE = 0.01
# drsmeasure prints times to 4 decimals in ns
PRINTED = 1e-4

LIMITS = ROOT / "signoff" / "regstudy.limits.toml"
CORNERS = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


# kit and deck

def models(kit, corner):
    folder = kit / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"), ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
                ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", f"dio_{process}")]
    for name in [name for name, _ in sections] + ["sg13g2_bondpad.lib"]:
        assert (folder / name).is_file(), f"{folder / name} is missing"
    lines = [f".lib {folder / name} {section}" for name, section in sections]
    return "\n".join(lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]) + "\n"


def deck(kit, corner, bench, netlist, measures):
    assert bench.count(".control\n") == 1 and bench.count(".endc\n") == 1, f"{BENCH}: expected one .control block"
    assert f"write {RAW} " in bench, f"{BENCH} does not write {RAW}"
    control = bench[bench.index(".control\n"):bench.index(".endc\n")]
    threads = "" if "set num_threads=1\n" in control else "set num_threads=1\n"

    # the bench's title line becomes a comment below our own
    settings = CORNERS[corner]
    header = (f"nclbit_ko_loads with measures, {corner}\n"
              + models(kit, settings)
              + ".option seed=1\n"
              f".temp {settings['temp']}\n"
              f".param vdd={settings['vdd']}\n"
              f".include {netlist}\n")
    bench = bench.replace(".control\n", ".control\n" + threads)
    bench = bench.replace(".endc\n", "".join(line + "\n" for line in measures) + ".endc\n")
    return header + bench


# the bench's sources

SUFFIX = re.compile(r"(?<![\w.])(\d+(?:\.\d*)?|\.\d+)([fpnu])(?![a-z])", re.I)
EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, parameters):
    """a number or a brace expression of the deck, in SI units"""
    text = SUFFIX.sub(lambda match: f"{match[1]}e{EXPONENTS[match[2].lower()]}", text.strip().strip("{}"))

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise AssertionError(f"{BENCH}: can't evaluate {text!r}")

    return walk(ast.parse(text, mode="eval").body)


def input_edges(bench, vdd):
    """the 50% crossings of every PWL source, as (time in ns, rise, count of that edge so far) by node"""
    text = re.sub(r"\n\+", " ", bench)
    parameters = {"vdd": vdd}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)\s*$", text, re.M | re.I):
        parameters[name.lower()] = evaluate(value, parameters)

    edges = {}
    for node, points in re.findall(r"^v\w*\s+(\w+)\s+0\s+pwl\s*\((.*)\)\s*$", text, re.M | re.I):
        values = [evaluate(token, parameters) for token in re.findall(r"\{[^}]*\}|[^\s{}]+", points)]
        assert len(values) % 2 == 0, f"{BENCH}: the PWL of {node} has an odd count of values"
        pairs = list(zip(values[0::2], values[1::2]))
        counts = {True: 0, False: 0}
        found = []
        for (time, level), (next_time, next_level) in zip(pairs, pairs[1:]):
            if min(level, next_level) < vdd / 2 <= max(level, next_level):
                rise = next_level > level
                counts[rise] += 1
                at = time + (vdd / 2 - level) * (next_time - time) / (next_level - level)
                found.append((1e9 * at, rise, counts[rise]))
        edges[node.lower()] = found
    return edges


def read_events(path):
    outputs, events = [], []
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "output":
            outputs.append({"pin": fields[1], "vector": fields[2], "load": float(fields[3])})
        elif fields[0] == "event":
            events.append({"pin": fields[1], "vector": fields[2], "start": float(fields[3]), "end": float(fields[4])})
    assert outputs and events, f"{path}: no output or no event lines"
    return outputs, sorted(events, key=lambda event: event["start"])


def node(vector):
    match = re.fullmatch(r"v\((\w+)\)", vector)
    assert match, f"{EVENTS}: {vector} is not a node voltage"
    return match.group(1).lower()


# KO rests high in NULL and every event moves the bit to the next DATA or NULL, so the k-th event
# (from 0, in time order) flips KO from high to low when k is even
def sequence(outputs, events, edges):
    expected = {}
    for k, event in enumerate(events):
        inside = [edge for edge in edges[node(event["vector"])] if event["start"] <= edge[0] <= event["end"]]
        assert len(inside) == 1, f"{event['vector']} has {len(inside)} edges in {event['start']} to {event['end']} ns"
        _, input_rise, input_count = inside[0]
        output_rise = k % 2 == 1
        for output in outputs:
            expected[(event["start"], event["end"], output["vector"])] = {
                "event": event, "output": output, "index": k, "input_rise": input_rise, "input_count": input_count,
                "output_rise": output_rise, "output_count": k // 2 + 1}
    return expected


def edge_word(rise):
    return "rise" if rise else "fall"


def measure_lines(expected, vdd):
    middle, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines = []
    for arc in expected.values():
        name = f"{arc['index']}_{node(arc['output']['vector'])}"
        trigger = f"{edge_word(arc['input_rise'])}={arc['input_count']}"
        target = f"{edge_word(arc['output_rise'])}={arc['output_count']}"
        vector = arc["output"]["vector"]
        first, second = (low, high) if arc["output_rise"] else (high, low)
        lines.append(f"meas tran delay_{name} trig {arc['event']['vector']} val={middle:.6g} {trigger} "
                     f"targ {vector} val={middle:.6g} {target}")
        lines.append(f"meas tran transition_{name} trig {vector} val={first:.6g} {target} "
                     f"targ {vector} val={second:.6g} {target}")
        arc["names"] = (f"delay_{name}", f"transition_{name}")
    return lines


def measured(text, name, log):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    assert len(found) == 1, f"{len(found)} results of {name} in {log}"
    return float(found[0])


# Liberty tables

def strip_liberty(text):
    return re.sub(r"\\\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))


def groups(text, head):
    """the bodies of every group whose header matches head"""
    bodies = []
    for match in re.finditer(head + r"\s*\{", text):
        depth, at = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, at)
            assert brace, f"unbalanced braces after {match.group(0)!r}"
            depth += 1 if brace.group(0) == "{" else -1
            at = brace.end()
        bodies.append(text[match.end():at - 1])
    return bodies


def one_group(text, head, where):
    bodies = groups(text, head)
    assert len(bodies) == 1, f"{where}: {len(bodies)} groups {head!r}"
    return bodies[0]


def simple(text, name, where):
    match = re.search(rf"\b{name}\s*:\s*\"?([^\";]*)\"?\s*;", text)
    assert match, f"{where}: no {name}"
    return match.group(1).strip()


def index_list(text, name):
    match = re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)", text)
    return [float(value) for value in match.group(1).split(",")] if match else None


def grid_position(index, point, what, where):
    hits = [k for k, value in enumerate(index) if abs(value - point) <= 1e-9 * max(1.0, abs(point))]
    assert hits, f"{where}: the bench's {what} {point} is not a grid point of {index}"
    return hits[0]


class Tables:
    def __init__(self, path):
        self.path = path
        text = strip_liberty(path.read_text())
        self.derate = float(simple(text, "slew_derate_from_library", path))
        self.templates = {name: one_group(text, rf"\blu_table_template\s*\(\s*{name}\s*\)", path)
                          for name in re.findall(r"\blu_table_template\s*\(\s*(\w+)\s*\)", text)}
        self.cell = one_group(text, rf"\bcell\s*\(\s*\"?{CELL}\"?\s*\)", path)

    def value(self, pin, related, table, slew, load):
        """the largest table value over the timing groups of the arc, at a grid point"""
        where = f"{self.path}: {CELL} {related} => {pin} {table}"
        body = one_group(self.cell, rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)", where)
        values = []
        for timing in groups(body, r"\btiming\s*\(\s*\)"):
            if related not in simple(timing, "related_pin", where).split():
                continue
            found = groups(timing, rf"\b{table}\s*\(\s*(\w+)\s*\)")
            assert len(found) == 1, f"{where}: {len(found)} tables in one timing group"
            template_name = re.search(rf"\b{table}\s*\(\s*(\w+)\s*\)", timing).group(1)
            template = self.templates[template_name]
            table_body = found[0]
            first = index_list(table_body, "index_1") or index_list(template, "index_1")
            second = index_list(table_body, "index_2") or index_list(template, "index_2")
            variables = [simple(template, "variable_1", where), simple(template, "variable_2", where)]
            assert sorted(variables) == ["input_net_transition", "total_output_net_capacitance"], f"{where}: {variables}"
            rows = [[float(value) for value in row.split(",")]
                    for row in re.findall(r"\"([^\"]*)\"", re.search(r"\bvalues\s*\((.*?)\)\s*;", table_body, re.S).group(1))]
            assert len(rows) == len(first) and all(len(row) == len(second) for row in rows), f"{where}: table shape"
            if variables[0] == "input_net_transition":
                values.append(rows[grid_position(first, slew, "slew", where)][grid_position(second, load, "load", where)])
            else:
                values.append(rows[grid_position(first, load, "load", where)][grid_position(second, slew, "slew", where)])
        assert values, f"{where}: no timing group"
        return max(values)


# one run per corner

@pytest.fixture(scope="module", params=["tt", "ss"])
def corner_run(request):
    corner = request.param
    settings = CORNERS[corner]
    vdd = float(settings["vdd"])
    drsmeasure = BUILD / "drsmeasure"
    assert drsmeasure.is_file(), f"{drsmeasure} is not built"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert BENCH.is_file(), f"{BENCH} is missing"
    assert EVENTS.is_file(), f"{EVENTS} is missing"
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run signoff extract signoff/regstudy.toml {CELL}"
    liberty = ROOT / "lib" / f"drs_{corner}.lib"
    assert liberty.is_file(), f"{liberty} is missing"
    pdk = ngspice_run.kit()

    # run folder
    folder = RUNS / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # The netlist and the Liberty are copied first and only the copies are read, so that a cell rebuilt
    # during the run can't leave ngspice, drsmeasure and this test looking at different versions.
    netlist = folder / EXTRACTED.name
    shutil.copyfile(EXTRACTED, netlist)
    shutil.copyfile(liberty, folder / liberty.name)
    liberty = folder / liberty.name

    bench = BENCH.read_text()
    outputs, events = read_events(EVENTS)
    expected = sequence(outputs, events, input_edges(bench, vdd))
    lines = measure_lines(expected, vdd)
    (folder / ".spiceinit").write_text(ngspice_run.spiceinit(pdk))
    (folder / "nclbit_ko_loads.sp").write_text(deck(pdk, corner, bench, netlist, lines))

    # simulation
    text, log = ngspice_run.run(folder, "nclbit_ko_loads.sp", TIMEOUT)
    assert (folder / RAW).is_file(), f"ngspice wrote no {RAW} in {folder}"
    for arc in expected.values():
        arc["ngspice"] = [1e9 * measured(text, name, log) for name in arc["names"]]

    result = subprocess.run([str(drsmeasure), "arcs", "--raw", str(folder / RAW), "--liberty", str(liberty),
                             "--cell", CELL, "--events", str(EVENTS), "--vdd", f"{vdd:g}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "drsmeasure.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"drsmeasure exited with {result.returncode}: {result.stderr}"
    comparisons, figure = drsmeasure_output.parse_arcs(result.stdout, "drsmeasure arcs")

    # each comparison belongs to exactly one event and output
    matched = {}
    for comparison in comparisons:
        key = (comparison["start"], comparison["end"], comparison["vector"])
        assert key in expected, f"drsmeasure compared {key}, which the events file does not list"
        assert key not in matched, f"drsmeasure compared {key} twice"
        matched[key] = comparison
    assert set(matched) == set(expected), f"drsmeasure left out {sorted(set(expected) - set(matched))}"

    return {"corner": corner, "expected": expected, "matched": matched, "figure": figure,
            "tables": Tables(liberty), "folder": folder}


def test_edges_follow_the_bench(corner_run):
    for key, arc in corner_run["expected"].items():
        comparison = corner_run["matched"][key]
        assert comparison["related"] == arc["event"]["pin"], f"{key}: related pin {comparison['related']}"
        assert comparison["pin"] == arc["output"]["pin"], f"{key}: output pin {comparison['pin']}"
        assert comparison["input_edge"] == edge_word(arc["input_rise"]), f"{key}: input {comparison['input_edge']}"
        assert comparison["edge"] == edge_word(arc["output_rise"]), f"{key}: output {comparison['edge']}"
        assert comparison["delay_table"] == f"cell_{comparison['edge']}", f"{key}: {comparison['delay_table']}"
        assert comparison["transition_table"] == f"{comparison['edge']}_transition", \
            f"{key}: {comparison['transition_table']}"
        assert comparison["slew"] == pytest.approx(SLEW, abs=PRINTED), f"{key}: slew {comparison['slew']} ns"
        assert comparison["load"] == pytest.approx(arc["output"]["load"], abs=PRINTED), f"{key}: load {comparison['load']}"


def test_times_match_ngspice(corner_run):
    derate = corner_run["tables"].derate
    worst = {"delay": (0, None), "transition": (0, None)}
    misses = []
    for key, arc in corner_run["expected"].items():
        comparison = corner_run["matched"][key]
        delay, transition = arc["ngspice"]
        for quantity, reference in (("delay", delay), ("transition", transition / derate)):
            difference = comparison[quantity] - reference
            if abs(difference) > abs(worst[quantity][0]):
                worst[quantity] = (difference, key)
            if abs(difference) > max(TIME_FLOOR, TIME_SHARE * abs(reference)):
                misses.append(f"{key} {quantity}: drsmeasure {comparison[quantity]:.4f} ns, ngspice {reference:.5f} ns")
    for quantity, (difference, key) in worst.items():
        print(f"{corner_run['corner']} {quantity}: largest difference {1e3 * difference:+.3f} ps at {key}")
    assert not misses, f"{len(misses)} disagree with ngspice, first {misses[0]}"


def test_liberty_values_match_tables(corner_run):
    tables = corner_run["tables"]
    misses = []
    worst = 0
    for key, arc in corner_run["expected"].items():
        comparison = corner_run["matched"][key]
        edge = edge_word(arc["output_rise"])
        for quantity, table in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            reference = tables.value(arc["output"]["pin"], arc["event"]["pin"], table, SLEW, arc["output"]["load"])
            difference = comparison[f"{quantity}_library"] - reference
            worst = max(worst, abs(difference))
            if abs(difference) > TABLE_TOLERANCE:
                misses.append(f"{key} {table}: drsmeasure {comparison[f'{quantity}_library']:.4f} ns, "
                              f"table {reference:.6g} ns")
    print(f"{corner_run['corner']} Liberty: largest difference {1e3 * worst:.3f} ps")
    assert not misses, f"{len(misses)} differ from the table, first {misses[0]}"


def test_ratios_match(corner_run):
    tables = corner_run["tables"]
    ratios, misses = [], []
    for key, arc in corner_run["expected"].items():
        comparison = corner_run["matched"][key]
        edge = edge_word(arc["output_rise"])
        for quantity, table in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            reference = tables.value(arc["output"]["pin"], arc["event"]["pin"], table, SLEW, arc["output"]["load"])
            allowed = max(0.05 * abs(reference), 0.002)
            ratio = abs(comparison[quantity] - reference) / allowed

            # the printed time carries an error of up to half its last digit
            slack = max(RATIO_SHARE * ratio, PRINTED / allowed)
            printed = comparison[f"{quantity}_ratio"]
            ratios.append(printed)
            if abs(printed - ratio) > slack:
                misses.append(f"{key} {quantity}: printed ratio {printed:.4g}, recomputed {ratio:.4g}")
    assert not misses, f"{len(misses)} ratios differ, first {misses[0]}"
    assert corner_run["figure"] == pytest.approx(max(ratios), rel=1e-3, abs=1e-9), \
        f"arc_error_ratio {corner_run['figure']:.6g} is not the largest ratio {max(ratios):.4g}"
