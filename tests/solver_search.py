#!/usr/bin/env python3
"""Exhaustive search for the solver cases in tests/cases/solver.

It shares no code with drsgen and uses no solver library. Where the case
format leaves a point open, these readings are taken:

- A net with one pin uses no edge, even when its twin has edges, so such a
  pair only matches when the twin uses none either.
- A pin on a blocked node, a node that is a pin of two nets and a net
  without pins make the file malformed.
- With mirror = true, a case whose pins are not their own mirror image
  (twins exchanged) has no solution, so it is unsat and not malformed.
- A supply net is never a series node, so a shared supply region is always
  contacted, whatever its terminal count.
- Unknown keys make a file malformed, to catch a misspelt key.
- A pair may not name a supply, because supplies have no span.
- With mirror = true a place case needs an even column count, because the
  centre column of an odd count holds devices that are their own mirror image.
- The n and p rows of a place case may hold different numbers of
  transistors, and one of them may hold none. There is a column for every
  transistor of the longer row, and the shorter row leaves the rest of its
  slots empty. Where a column holds a transistor in both rows they share the
  gate net, and the column's gate net is that of whichever row holds one.
- An empty slot holds no net, so it adds nothing to the spans.
- Beside an empty slot the row's diffusion ends. A gap between an empty slot
  and a transistor of the same row costs that row open = end + (break -
  2 x end - gate) / 2, rounded up to a multiple of 5 and never below end
  (380 nm for gate 130, break 890 and end 340). A gap between two empty
  slots costs that row nothing. The gap is the larger of the two rows'
  costs, as between transistors.
- The case format has no contact offset, so no cost carries one.
- With mirror = true each row needs an even number of transistors, because
  the image of an empty slot is an empty slot of the same row.
"""

import argparse
import heapq
import itertools
import math
import sys
import tomllib
from pathlib import Path


class CaseError(ValueError):
    pass


# reading

def require(table, key, kind, where):
    if key not in table:
        raise CaseError(f"{where}: missing key {key}")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise CaseError(f"{where}: {key} must be a whole number")
    elif not isinstance(value, kind):
        raise CaseError(f"{where}: {key} must be {kind.__name__}")
    return value


def check_keys(table, allowed, where):
    unknown = sorted(set(table) - set(allowed))
    if unknown:
        raise CaseError(f"{where}: unknown key {', '.join(unknown)}")


def name_list(value, where):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise CaseError(f"{where} must be a list of names")
    if len(set(value)) != len(value):
        raise CaseError(f"{where} repeats a name")
    return value


def number_list(value, where, least):
    if not isinstance(value, list) or len(value) < least:
        raise CaseError(f"{where} must list at least {least} numbers")
    for item in value:
        if isinstance(item, bool) or not isinstance(item, int):
            raise CaseError(f"{where} must hold whole numbers")
    return value


def node_list(value, stops, tracks, where):
    if not isinstance(value, list):
        raise CaseError(f"{where} must be a list of [stop, track]")
    nodes = []
    for item in value:
        if (not isinstance(item, list) or len(item) != 2
                or any(isinstance(part, bool) or not isinstance(part, int) for part in item)):
            raise CaseError(f"{where}: {item!r} is not a [stop, track]")
        stop, track = item
        if not (0 <= stop < stops and 0 <= track < tracks):
            raise CaseError(f"{where}: [{stop}, {track}] is off the grid")
        nodes.append((stop, track))
    if len(set(nodes)) != len(nodes):
        raise CaseError(f"{where} repeats a node")
    return nodes


def load_case(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CaseError(f"{path}: {error}") from error
    case = parse_case(data, str(path))
    if case["name"] != path.stem:
        raise CaseError(f"{path}: name {case['name']} does not equal the file stem")
    return case


def parse_case(data, where="case"):
    header = require(data, "case", dict, where)
    check_keys(header, ["name", "kind", "about", "derivation", "rlimit", "pairs", "mirror"], f"{where} [case]")
    name = require(header, "name", str, f"{where} [case]")
    kind = require(header, "kind", str, f"{where} [case]")
    for key in ("about", "derivation"):
        if not require(header, key, str, f"{where} [case]").strip():
            raise CaseError(f"{where} [case]: {key} is empty")
    if require(header, "rlimit", int, f"{where} [case]") <= 0:
        raise CaseError(f"{where} [case]: rlimit must be positive")
    mirror = header.get("mirror", False)
    if not isinstance(mirror, bool):
        raise CaseError(f"{where} [case]: mirror must be true or false")

    pairs = require(header, "pairs", list, f"{where} [case]")
    if not pairs:
        raise CaseError(f"{where} [case]: a case needs at least one pair")
    twin = {}
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) for net in pair)
                or pair[0] == pair[1]):
            raise CaseError(f"{where} [case]: pair {pair!r} must name two different nets")
        for net in pair:
            if net in twin:
                raise CaseError(f"{where} [case]: net {net} is in two pairs")
        twin[pair[0]], twin[pair[1]] = pair[1], pair[0]

    case = {"name": name, "kind": kind, "mirror": mirror, "pairs": [tuple(pair) for pair in pairs],
            "twin": twin, "rlimit": header["rlimit"]}
    if kind == "route":
        parse_route(data, case, where)
        expected_keys = ("length", "vias")
    elif kind == "place":
        parse_place(data, case, where)
        expected_keys = ("width", "wirelength")
    else:
        raise CaseError(f"{where} [case]: kind must be route or place, not {kind}")

    for net in twin:
        if net not in case["nets"]:
            raise CaseError(f"{where}: pair net {net} is not in the case")
    case["expect"] = parse_expect(require(data, "expect", dict, where), expected_keys, f"{where} [expect]")
    return case


def parse_expect(table, keys, where):
    if "unsat" in table:
        check_keys(table, ["unsat"], where)
        if table["unsat"] is not True:
            raise CaseError(f"{where}: unsat may only be true")
        return {"unsat": True}
    check_keys(table, keys, where)
    expect = {}
    for key in keys:
        expect[key] = require(table, key, int, where)
        if expect[key] < 0:
            raise CaseError(f"{where}: {key} is negative")
    return expect


def parse_route(data, case, where):
    check_keys(data, ["case", "expect", "grid", "net"], where)
    grid = require(data, "grid", dict, where)
    check_keys(grid, ["x", "y", "columns", "blocked"], f"{where} [grid]")
    x = number_list(require(grid, "x", list, f"{where} [grid]"), f"{where} [grid] x", 2)
    y = number_list(require(grid, "y", list, f"{where} [grid]"), f"{where} [grid] y", 1)
    for values, axis in ((x, "x"), (y, "y")):
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CaseError(f"{where} [grid]: {axis} must be strictly increasing")
    stops, tracks = len(x), len(y)

    columns = number_list(grid.get("columns", list(range(stops))), f"{where} [grid] columns", 0)
    if any(later <= earlier for earlier, later in zip(columns, columns[1:])):
        raise CaseError(f"{where} [grid]: columns must be strictly increasing")
    if any(not 0 <= column < stops for column in columns):
        raise CaseError(f"{where} [grid]: a column is off the grid")
    blocked = set(node_list(grid.get("blocked", []), stops, tracks, f"{where} [grid] blocked"))

    nets = require(data, "net", list, where)
    if not nets:
        raise CaseError(f"{where}: no [[net]]")
    pins = {}
    owner = {}
    for index, net in enumerate(nets):
        label = f"{where} [[net]] {index + 1}"
        if not isinstance(net, dict):
            raise CaseError(f"{label} is not a table")
        check_keys(net, ["name", "pins"], label)
        name = require(net, "name", str, label)
        if not name or name in pins:
            raise CaseError(f"{label}: net name {name!r} is empty or repeated")
        nodes = node_list(require(net, "pins", list, label), stops, tracks, f"{label} pins")
        if not nodes:
            raise CaseError(f"{label}: net {name} has no pin")
        for node in nodes:
            if node in blocked:
                raise CaseError(f"{label}: pin {list(node)} is blocked")
            if node in owner:
                raise CaseError(f"{label}: pin {list(node)} is also a pin of {owner[node]}")
            owner[node] = name
        pins[name] = nodes

    if case["mirror"]:
        span = x[0] + x[-1]
        if any(x[index] + x[stops - 1 - index] != span for index in range(stops)):
            raise CaseError(f"{where} [grid]: x is not symmetric")
        if sorted(stops - 1 - column for column in columns) != columns:
            raise CaseError(f"{where} [grid]: columns are not symmetric")

    case.update(x=x, y=y, columns=columns, blocked=blocked, pins=pins, nets=list(pins))


def parse_place(data, case, where):
    check_keys(data, ["case", "expect", "costs", "device"], where)
    costs = require(data, "costs", dict, where)
    check_keys(costs, ["gate", "contacted", "uncontacted", "break", "end", "ports", "supplies"], f"{where} [costs]")
    for key in ("gate", "contacted", "uncontacted", "break", "end"):
        if require(costs, key, int, f"{where} [costs]") < 0:
            raise CaseError(f"{where} [costs]: {key} is negative")
    ports = set(name_list(require(costs, "ports", list, f"{where} [costs]"), f"{where} [costs] ports"))
    supplies = set(name_list(costs.get("supplies", ["VDD", "VSS"]), f"{where} [costs] supplies"))

    devices = require(data, "device", list, where)
    if not devices:
        raise CaseError(f"{where}: no [[device]]")
    names = set()
    rows = {"n": [], "p": []}
    for index, device in enumerate(devices):
        label = f"{where} [[device]] {index + 1}"
        if not isinstance(device, dict):
            raise CaseError(f"{label} is not a table")
        check_keys(device, ["name", "row", "gate", "drain", "source"], label)
        fields = {key: require(device, key, str, label) for key in ("name", "row", "gate", "drain", "source")}
        if any(not value for value in fields.values()):
            raise CaseError(f"{label}: empty field")
        if fields["name"] in names:
            raise CaseError(f"{label}: device {fields['name']} repeated")
        names.add(fields["name"])
        if fields["row"] not in rows:
            raise CaseError(f"{label}: row must be n or p")
        rows[fields["row"]].append((fields["name"], fields["gate"], fields["drain"], fields["source"]))
    if case["mirror"]:
        if max(len(row) for row in rows.values()) % 2:
            raise CaseError(f"{where}: the mirror axis cuts the centre column")
        for label, row in rows.items():
            if len(row) % 2:
                raise CaseError(f"{where}: the {label} row leaves an odd number of empty slots, which the mirror"
                                " cannot pair")

    nets = set()
    for device in rows["n"] + rows["p"]:
        nets.update(device[1:])
    for net in case["twin"]:
        if net in supplies:
            raise CaseError(f"{where}: pair net {net} is a supply")
    case.update(costs={key: costs[key] for key in ("gate", "contacted", "uncontacted", "break", "end")},
                ports=ports, supplies=supplies, rows=rows, nets=sorted(nets))


# routing

class Grid:
    def __init__(self, case):
        x, y, columns = case["x"], case["y"], case["columns"]
        self.stops, self.tracks = len(x), len(y)
        self.count = self.stops * self.tracks + len(columns) * self.tracks
        self.adjacent = [[] for _ in range(self.count)]
        self.ends, self.length, self.layer = [], [], []
        key_of = {}

        def add(layer, key, first, second, length):
            key_of[key] = len(self.ends)
            self.ends.append((first, second))
            self.length.append(length)
            self.layer.append(layer)
            self.adjacent[first].append((len(self.ends) - 1, second))
            self.adjacent[second].append((len(self.ends) - 1, first))

        for stop in range(self.stops - 1):
            for track in range(self.tracks):
                add("m1", ("m1", stop, track), self.metal1(stop, track), self.metal1(stop + 1, track),
                    x[stop + 1] - x[stop])
        for index, column in enumerate(columns):
            for track in range(self.tracks - 1):
                add("m2", ("m2", index, track), self.metal2(index, track), self.metal2(index, track + 1),
                    y[track + 1] - y[track])
            for track in range(self.tracks):
                add("via", ("via", index, track), self.metal1(column, track), self.metal2(index, track), 0)

        # parallel neighbours
        self.parallel = [[] for _ in self.layer]
        for (layer, first, track), edge in key_of.items():
            if layer == "via":
                continue
            for side in (-1, 1):
                if layer == "m1":
                    other = key_of.get(("m1", first, track + side))
                else:
                    other = key_of.get(("m2", first + side, track))
                if other is not None:
                    self.parallel[edge].append(other)

        # mirror images of nodes and edges
        self.columns = columns
        if case["mirror"]:
            index_of = {column: index for index, column in enumerate(columns)}
            node_image = []
            for node in range(self.count):
                if node < self.stops * self.tracks:
                    stop, track = divmod(node, self.tracks)
                    node_image.append(self.metal1(self.stops - 1 - stop, track))
                else:
                    index, track = divmod(node - self.stops * self.tracks, self.tracks)
                    node_image.append(self.metal2(index_of[self.stops - 1 - columns[index]], track))
            self.node_image = node_image
            image = {}
            for edge, (first, second) in enumerate(self.ends):
                image[frozenset((first, second))] = edge
            self.edge_image = [image[frozenset((node_image[first], node_image[second]))]
                               for first, second in self.ends]

    def metal1(self, stop, track):
        return stop * self.tracks + track

    def metal2(self, index, track):
        return self.stops * self.tracks + index * self.tracks + track

    def distances(self, allowed):
        table = []
        for source in range(self.count):
            distance = [math.inf] * self.count
            if (allowed >> source) & 1:
                distance[source] = 0
                queue = [(0, source)]
                while queue:
                    length, node = heapq.heappop(queue)
                    if length > distance[node]:
                        continue
                    for edge, other in self.adjacent[node]:
                        if (allowed >> other) & 1 and length + self.length[edge] < distance[other]:
                            distance[other] = length + self.length[edge]
                            heapq.heappush(queue, (distance[other], other))
            table.append(distance)
        return table

    def mirror_edges(self, mask):
        result = 0
        while mask:
            low = mask & -mask
            result |= 1 << self.edge_image[low.bit_length() - 1]
            mask ^= low
        return result


class Tree:
    __slots__ = ("length", "vias", "metal1", "metal2", "nodes", "edges", "weights")

    def __init__(self, grid, nodes, edges):
        self.nodes, self.edges = nodes, edges
        self.metal1 = self.metal2 = self.vias = 0
        self.weights = {}
        mask = edges
        while mask:
            low = mask & -mask
            edge = low.bit_length() - 1
            mask ^= low
            layer = grid.layer[edge]
            if layer == "via":
                self.vias += 1
                continue
            if layer == "m1":
                self.metal1 += grid.length[edge]
            else:
                self.metal2 += grid.length[edge]
            for other in grid.parallel[edge]:
                self.weights[other] = self.weights.get(other, 0) + grid.length[edge]
        self.length = self.metal1 + self.metal2

    def run(self, other):
        return sum(weight for edge, weight in self.weights.items() if (other.edges >> edge) & 1)


def net_trees(grid, pins, allowed, bound, distance):
    """Every tree of one net that holds its pins, avoids nodes outside allowed and is at most bound long."""
    root = pins[0]
    if len(pins) == 1:
        return [Tree(grid, 1 << root, 0)]
    targets = pins[1:]
    wanted = sum(1 << pin for pin in pins)
    found = []

    def grow(nodes, edges, length, frontier, gaps):
        index = len(frontier) - 1
        while index >= 0 and (nodes >> frontier[index][1]) & 1:
            index -= 1
        if index < 0:
            if nodes & wanted == wanted:
                found.append(Tree(grid, nodes, edges))
            return
        edge, far = frontier[index]
        rest = frontier[:index]

        grown = length + grid.length[edge]
        row = distance[far]
        new_gaps = tuple(min(gap, row[target]) for gap, target in zip(gaps, targets))
        if grown + max(new_gaps) <= bound:
            added = tuple((next_edge, other) for next_edge, other in grid.adjacent[far]
                          if (allowed >> other) & 1 and not (nodes >> other) & 1)
            grow(nodes | (1 << far), edges | (1 << edge), grown, rest + added, new_gaps)

        grow(nodes, edges, length, rest, gaps)

    start = tuple((edge, other) for edge, other in grid.adjacent[root] if (allowed >> other) & 1)
    gaps = tuple(distance[root][target] for target in targets)
    if max(gaps) <= bound:
        grow(1 << root, 0, 0, start, gaps)
    found.sort(key=lambda tree: (tree.length, tree.vias, tree.edges))
    return found


def solve_route(case, matched=True):
    grid = Grid(case)
    nets = case["nets"]
    twin = case["twin"] if matched else {}
    mirror = case["mirror"] and matched
    pins = {net: [grid.metal1(*node) for node in case["pins"][net]] for net in nets}

    if mirror:
        for net in nets:
            image = sorted(grid.node_image[node] for node in pins[twin.get(net, net)])
            if image != sorted(pins[net]):
                return None

    blocked = 0
    for stop, track in case["blocked"]:
        blocked |= 1 << grid.metal1(stop, track)
    everything = (1 << grid.count) - 1
    allowed = {}
    for net in nets:
        foreign = 0
        for other in nets:
            if other != net:
                for node in pins[other]:
                    foreign |= 1 << node
        allowed[net] = everything & ~blocked & ~foreign

    distance = {net: grid.distances(allowed[net]) for net in nets}
    floor = {}
    for net in nets:
        floor[net] = max(distance[net][first][second] for first in pins[net] for second in pins[net])
        if floor[net] == math.inf:
            return None
    # twins have equal lengths
    for first, second in case["pairs"] if matched else []:
        floor[first] = floor[second] = max(floor[first], floor[second])

    # pairs first, twins side by side
    order = []
    for first, second in (case["pairs"] if matched else []):
        order += [first, second]
    order += [net for net in nets if net not in order]
    total = sum(grid.length)
    step = max(min(length for length in grid.length if length > 0), 1)

    bound = sum(floor.values())
    while True:
        best = search_route(grid, case, order, twin, mirror, pins, allowed, distance, floor, bound)
        if best is not None:
            return best
        if bound >= total:
            return None
        bound = min(total, bound + step)


def search_route(grid, case, order, twin, mirror, pins, allowed, distance, floor, bound):
    slack = bound - sum(floor.values())
    trees = {}
    for net in order:
        trees[net] = net_trees(grid, pins[net], allowed[net], floor[net] + slack, distance[net])
        if mirror and net not in twin:
            trees[net] = [tree for tree in trees[net]
                          if grid.mirror_edges(tree.edges) == tree.edges]
        if not trees[net]:
            return None

    # index each second twin by what the first needs, and drop trees without a partner
    def signature(tree):
        return tree.edges if mirror else (tree.metal1, tree.metal2, tree.vias)

    def partner(tree):
        return grid.mirror_edges(tree.edges) if mirror else signature(tree)

    first_of, lookup = {}, {}
    for first, second in case["pairs"] if twin else []:
        first_of[second] = first
        lookup[second] = {}
        for tree in trees[second]:
            lookup[second].setdefault(signature(tree), []).append(tree)
        trees[first] = [tree for tree in trees[first] if partner(tree) in lookup[second]]
        if not trees[first]:
            return None
        wanted = {partner(tree) for tree in trees[first]}
        trees[second] = [tree for tree in trees[second] if signature(tree) in wanted]

    least_length = [0] * (len(order) + 1)
    least_vias = [0] * (len(order) + 1)
    for position in range(len(order) - 1, -1, -1):
        least_length[position] = least_length[position + 1] + min(tree.length for tree in trees[order[position]])
        least_vias[position] = least_vias[position + 1] + min(tree.vias for tree in trees[order[position]])

    chosen = {}
    best = [None]

    # run equalities, checked once all four nets are chosen
    checks = [[] for _ in order]
    for first, second in case["pairs"] if twin else []:
        for net in order:
            if net not in (first, second):
                nets = (first, net, second, twin.get(net, net))
                checks[max(order.index(item) for item in nets)].append(nets)

    def runs_match(position):
        return all(chosen[first].run(chosen[net]) == chosen[second].run(chosen[image])
                   for first, net, second, image in checks[position])

    def descend(position, used, length, vias):
        if position == len(order):
            best[0] = (length, vias, dict(chosen))
            return
        net = order[position]
        if net in first_of:
            candidates = lookup[net].get(partner(chosen[first_of[net]]), [])
        else:
            candidates = trees[net]
        for tree in candidates:
            grown = length + tree.length
            limit = bound if best[0] is None else min(bound, best[0][0])
            if grown + least_length[position + 1] > limit:
                break
            if (best[0] is not None and grown + least_length[position + 1] == best[0][0]
                    and vias + tree.vias + least_vias[position + 1] >= best[0][1]):
                continue
            if tree.nodes & used:
                continue
            chosen[net] = tree
            if runs_match(position):
                descend(position + 1, used | tree.nodes, grown, vias + tree.vias)
        chosen.pop(net, None)

    descend(0, 0, 0, 0)
    if best[0] is None:
        return None
    layout = {net: describe_tree(grid, best[0][2][net]) for net in order}
    return {"length": best[0][0], "vias": best[0][1]}, layout


def describe_tree(grid, tree):
    parts = []
    for edge, (first, second) in enumerate(grid.ends):
        if not (tree.edges >> edge) & 1:
            continue
        stop, track = divmod(first, grid.tracks)
        if grid.layer[edge] == "m1":
            parts.append(f"m1 track {track} stops {stop}-{stop + 1}")
        elif grid.layer[edge] == "m2":
            index, low = divmod(first - grid.stops * grid.tracks, grid.tracks)
            parts.append(f"m2 stop {grid.columns[index]} tracks {low}-{low + 1}")
        else:
            parts.append(f"via stop {stop} track {track}")
    return parts


# placement

def open_cost(costs):
    space = costs["break"] - 2 * costs["end"] - costs["gate"]
    return costs["end"] + max(0, -(-space // 10) * 5)


def solve_place(case, matched=True):
    costs = case["costs"]
    supplies, ports = case["supplies"], case["ports"]
    twin = case["twin"] if matched else {}
    mirror = case["mirror"] and matched
    rows = case["rows"]
    longer = "p" if len(rows["p"]) > len(rows["n"]) else "n"
    shorter = "n" if longer == "p" else "p"
    columns = len(rows[longer])
    opened = open_cost(costs)

    terminals, gates = {}, set()
    for _, gate, drain, source in rows["n"] + rows["p"]:
        gates.add(gate)
        for net in (drain, source):
            terminals[net] = terminals.get(net, 0) + 1
    series = {net for net, count in terminals.items()
              if count == 2 and net not in gates and net not in ports and net not in supplies}

    def gap_cost(before, after):
        if before is None and after is None:
            return 0
        if before is None or after is None:
            return opened
        if before[1] != after[0]:
            return costs["break"]
        return costs["uncontacted"] if after[0] in series else costs["contacted"]

    def orientations(devices):
        held = [device for device in devices if device is not None]
        result = []
        for flips in itertools.product((0, 1), repeat=len(held)):
            turned = iter((device[2], device[3]) if flip == 0 else (device[3], device[2])
                          for device, flip in zip(held, flips))
            result.append(tuple(None if device is None else next(turned) for device in devices))
        return result

    def mirrored(row):
        for column in range(columns):
            other = row[columns - 1 - column]
            if row[column] is None or other is None:
                if row[column] is not other:
                    return False
                continue
            left, right = row[column]
            if other != (twin.get(right, right), twin.get(left, left)):
                return False
        return True

    best = None
    shorter_by_gate = {}
    for device in rows[shorter]:
        shorter_by_gate.setdefault(device[1], []).append(device)

    for longer_order in itertools.permutations(rows[longer]):
        gate_row = [device[1] for device in longer_order]
        if mirror and any(gate_row[columns - 1 - column] != twin.get(gate_row[column], gate_row[column])
                          for column in range(columns)):
            continue
        longer_rows = [row for row in orientations(longer_order) if not mirror or mirrored(row)]
        for shorter_order in shorter_orders(gate_row, shorter_by_gate):
            shorter_rows = [row for row in orientations(shorter_order) if not mirror or mirrored(row)]
            for longer_row in longer_rows:
                for shorter_row in shorter_rows:
                    width = 2 * costs["end"] + columns * costs["gate"]
                    for column in range(1, columns):
                        width += max(gap_cost(longer_row[column - 1], longer_row[column]),
                                     gap_cost(shorter_row[column - 1], shorter_row[column]))
                    if best is not None and width > best[0]:
                        continue
                    spans = place_spans(gate_row, (longer_row, shorter_row), supplies)
                    if any(spans[first] != spans[second] for first, second in case["pairs"] if twin):
                        continue
                    result = (width, sum(spans.values()))
                    if best is None or result < best[:2]:
                        best = result + ({longer: (longer_order, longer_row), shorter: (shorter_order, shorter_row)},)
    if best is None:
        return None
    layout = {}
    for label in ("n", "p"):
        devices, row = best[2][label]
        layout[label] = ["-" if device is None else f"{device[0]} {slot[0]}|{device[1]}|{slot[1]}"
                         for device, slot in zip(devices, row)]
    return {"width": best[0], "wirelength": best[1]}, layout


def shorter_orders(gate_row, by_gate):
    # every placement of the shorter row's devices under columns of their own gate, at most one a column
    columns_of = {}
    for column, gate in enumerate(gate_row):
        columns_of.setdefault(gate, []).append(column)
    if any(len(devices) > len(columns_of.get(gate, [])) for gate, devices in by_gate.items()):
        return
    gates = sorted(by_gate)
    choices = [[(chosen, order)
                for chosen in itertools.combinations(columns_of[gate], len(by_gate[gate]))
                for order in itertools.permutations(by_gate[gate])]
               for gate in gates]
    for choice in itertools.product(*choices):
        row = [None] * len(gate_row)
        for chosen, order in choice:
            for column, device in zip(chosen, order):
                row[column] = device
        yield row


def place_spans(gate_row, rows, supplies):
    positions = {}

    def seen(net, position):
        if net in supplies:
            return
        low, high = positions.get(net, (position, position))
        positions[net] = (min(low, position), max(high, position))

    for column, gate in enumerate(gate_row):
        seen(gate, 2 * column + 1)
    for row in rows:
        for column, slot in enumerate(row):
            if slot is not None:
                seen(slot[0], 2 * column)
                seen(slot[1], 2 * column + 2)
    return {net: high - low for net, (low, high) in positions.items()}


# entry points

def search(case, matched=True):
    """The optimum figures and one layout that reaches them, or None when no layout exists."""
    if case["kind"] == "route":
        return solve_route(case, matched)
    return solve_place(case, matched)


def solve(case, matched=True):
    found = search(case, matched)
    return {"unsat": True} if found is None else found[0]


def describe(case, result):
    if result.get("unsat"):
        return f"case {case['name']} {case['kind']} unsat"
    return f"case {case['name']} {case['kind']} " + " ".join(f"{key}={value}" for key, value in result.items())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="exhaustive optimum of a solver case")
    parser.add_argument("cases", nargs="+", type=Path)
    parser.add_argument("--unmatched", action="store_true", help="drop the pair constraints and the mirror")
    parser.add_argument("--show", action="store_true", help="print one layout that reaches the optimum")
    options = parser.parse_args(arguments)
    for path in options.cases:
        try:
            case = load_case(path)
        except CaseError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        found = search(case, not options.unmatched)
        print(describe(case, {"unsat": True} if found is None else found[0]))
        if options.show and found is not None:
            for label, parts in found[1].items():
                print(f"  {label}: {', '.join(parts) if parts else '-'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
