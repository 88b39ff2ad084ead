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
import functools
import heapq
import itertools
import math
import operator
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


# the slot before the first column, which costs no gap
START = ("start",)
# the trail end that stands for the diffusion already placed
PLACED = ("placed",)
MATCHED = "matched"


def device_classes(devices, long):
    # devices of one row with the same gate and diffusion nets are interchangeable
    found = {}
    for device in devices:
        found.setdefault((device[1], tuple(sorted(device[2:]))), []).append(device)
    return [{"long": long, "gate": gate, "ends": ends, "members": members,
             "turns": sorted({ends, ends[::-1]})}
            for (gate, ends), members in sorted(found.items())]


def least_trails(edges):
    parent, degree = {}, {}

    def root(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for first, second in edges:
        degree[first] = degree.get(first, 0) + 1
        degree[second] = degree.get(second, 0) + 1
        parent[root(first)] = root(second)
    odd = {}
    for node, count in degree.items():
        top = root(node)
        odd[top] = odd.get(top, 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


@functools.lru_cache(maxsize=None)
def row_floor(devices, least_pieces, empties, before, cheap, prices):
    """Least gap cost of the rest of one row.

    The devices, with the last placed one when before is "device", fall into at
    least least_pieces runs of shared diffusion, which a break or a run of
    empty slots ends. At most cheap of the shared gaps sit on a series node.
    """
    cut, contacted, uncontacted, opened = prices
    if devices == 0:
        return 0
    lead = opened if before == "empty" else 0
    heads = (0, 1) if empties and before == "start" else (0,)
    tails = (0, 1) if empties else (0,)
    best = math.inf
    for pieces in range(least_pieces, devices + 1):
        shares = devices - pieces
        shared = min(shares, cheap) * min(contacted, uncontacted) + max(0, shares - cheap) * contacted
        for runs in range(min(pieces - 1, empties) + 1):
            for head in heads:
                for tail in tails:
                    spent = runs + head + tail
                    if spent > empties or (empties and before != "empty" and spent == 0):
                        continue
                    best = min(best, lead + (head + tail + 2 * runs) * opened + (pieces - 1 - runs) * cut + shared)
    return best


def advance_pair(entry, spots, ending, next_position, last_position):
    """One pair's state after a column, or None when the spans can no longer match.

    spots holds the lowest and highest position of each net in the column, or
    None, and ending tells whether the net ends there. An entry keeps what the
    rest of the row needs, which is the first position of a net whose twin has
    not started, the span of a finished net, the difference of two first
    positions or the position where the net still open must end.
    """
    kind = entry[0] if entry else None
    if kind == "target":
        _, side, target = entry
        if spots[side] is None:
            result = entry
        elif spots[side][1] > target:
            return None
        elif ending[side]:
            return MATCHED if spots[side][1] == target else None
        else:
            result = entry
    elif kind == "gap":
        lasts = [spots[side][1] if ending[side] else None for side in (0, 1)]
        if None not in lasts:
            return MATCHED if lasts[0] - lasts[1] == entry[1] else None
        if lasts[0] is not None:
            result = ("target", 1, lasts[0] - entry[1])
        elif lasts[1] is not None:
            result = ("target", 0, lasts[1] + entry[1])
        else:
            result = entry
    else:
        first, span = [None, None], [None, None]
        if kind == "open":
            first[entry[1]] = entry[2]
        elif kind == "closed":
            span[entry[1]] = entry[2]
        for side in (0, 1):
            if spots[side] is not None:
                if first[side] is None:
                    first[side] = spots[side][0]
                if ending[side]:
                    span[side] = spots[side][1] - first[side]
        states = ["done" if span[side] is not None else "new" if first[side] is None else "open"
                  for side in (0, 1)]
        if states == ["done", "done"]:
            return MATCHED if span[0] == span[1] else None
        if "done" in states:
            side = states.index("done")
            if states[1 - side] == "open":
                result = ("target", 1 - side, first[1 - side] + span[side])
            else:
                result = ("closed", side, span[side])
        elif states == ["open", "open"]:
            result = ("gap", first[0] - first[1])
        elif "open" in states:
            side = states.index("open")
            result = ("open", side, first[side])
        else:
            result = ()
    kind = result[0] if result else None
    if kind == "closed" and result[2] > last_position - next_position:
        return None
    if kind == "target" and not next_position <= result[2] <= last_position:
        return None
    return result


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
        if before is START or (before is None and after is None):
            return 0
        if before is None or after is None:
            return opened
        if before != after:
            return costs["break"]
        return costs["uncontacted"] if after in series else costs["contacted"]

    def image(net):
        return twin.get(net, net)

    # twins are one node of the diffusion graph under the mirror
    def node(net):
        return min(net, image(net)) if mirror else net

    classes = device_classes(rows[longer], True) + device_classes(rows[shorter], False)
    longs = [index for index, item in enumerate(classes) if item["long"]]
    shorts = [index for index, item in enumerate(classes) if not item["long"]]
    nets = sorted({net for item in classes for net in (item["gate"], *item["ends"])} - supplies)
    bit = {net: 1 << index for index, net in enumerate(nets)}
    for item in classes:
        item["mask"] = bit.get(item["gate"], 0) | bit.get(item["ends"][0], 0) | bit.get(item["ends"][1], 0)

    # classes that draw on one quota, a class and its image under the mirror
    empties = columns - len(rows[shorter])
    span = columns
    groups = []
    if mirror:
        span, empties = columns // 2, empties // 2
        index_of = {(item["long"], item["gate"], item["ends"]): index for index, item in enumerate(classes)}
        for index, item in enumerate(classes):
            if "image" in item:
                continue
            other = index_of.get((item["long"], image(item["gate"]), tuple(sorted(map(image, item["ends"])))))
            if other is None or len(classes[other]["members"]) != len(item["members"]):
                return None
            if other == index and len(item["members"]) % 2:
                return None
            groups.append((tuple(sorted({index, other})), len(item["members"]) // (2 if other == index else 1)))
            item["image"], classes[other]["image"] = other, index
    else:
        groups = [((index,), len(item["members"])) for index, item in enumerate(classes)]
    group_of = {index: number for number, (members, _) in enumerate(groups) for index in members}
    numbers = {long: [number for number, (members, _) in enumerate(groups) if classes[members[0]]["long"] == long]
               for long in (True, False)}
    edge = [tuple(node(net) for net in classes[members[0]]["ends"]) for members, _ in groups]

    # the columns left must hold the shorter row's devices of each gate
    fits = []
    for key in {node(classes[index]["gate"]) for index in shorts}:
        fits.append(tuple([number for number in numbers[long] if node(classes[groups[number][0][0]]["gate"]) == key]
                          for long in (True, False)))
    if any(sum(groups[number][1] for number in short) > sum(groups[number][1] for number in long)
           for long, short in fits):
        return None

    # each series node can save one contact in its own row, and a twin pair of them only one under the mirror
    cheap_nets = {True: set(), False: set()}
    for net in series:
        holders = {item["long"] for item in classes if net in item["ends"]}
        if len(holders) == 1:
            cheap_nets[holders.pop()].add(bit[net] | (bit[image(net)] if mirror else 0))

    # terminals of each net in each group, for the wirelength floor
    touches = [[] for _ in groups]
    for number, (members, _) in enumerate(groups):
        item = classes[members[0]]
        for position, net in enumerate(nets):
            if net == item["gate"] and item["long"]:
                touches[number].append((position, 0))
            if net in (item["gate"], *item["ends"]):
                touches[number].append((position, 1 if item["long"] else 2))

    profiles = {}

    def profile(used):
        found = profiles.get(used)
        if found is not None:
            return found
        remaining = [quota - sum(used[index] for index in members) for members, quota in groups]
        placed = later = mirrored = 0
        diffusion = {True: 0, False: 0}
        for index, count in enumerate(used):
            if count:
                item = classes[index]
                placed |= item["mask"]
                diffusion[item["long"]] |= bit.get(item["ends"][0], 0) | bit.get(item["ends"][1], 0)
                if mirror:
                    mirrored |= classes[item["image"]]["mask"]
        tally = [[0, 0, 0] for _ in nets]
        for number, count in enumerate(remaining):
            if count:
                later |= classes[groups[number][0][0]]["mask"] | classes[groups[number][0][-1]]["mask"]
                if not mirror:
                    for position, kind in touches[number]:
                        tally[position][kind] += count
        feasible = all(sum(remaining[number] for number in short) <= sum(remaining[number] for number in long)
                       for long, short in fits)
        done = sum(used[index] for index in longs)
        # the least wirelength still to come for each net
        reach = []
        if mirror:
            later |= mirrored
            spread = 2 * (placed & mirrored).bit_count() * (2 * span - 2 * done)
        else:
            for position, (gate, long, short) in enumerate(tally):
                if not (placed >> position) & 1:
                    reach.append(max(0, 2 * gate - 2, 2 * long - 4, 2 * short - 4))
                elif (later >> position) & 1:
                    reach.append(max(0, 2 * gate - 1, 2 * long - 2, 2 * short - 2))
                else:
                    reach.append(0)
            spread = sum(reach)
        counts = {long: tuple(remaining[number] for number in numbers[long]) for long in (True, False)}
        found = profiles[used] = (remaining, counts, placed, later, diffusion, feasible, spread, reach)
        return found

    prices = (costs["break"], costs["contacted"], costs["uncontacted"], opened)
    rows_floors = {}

    # the centre gap shares only a net that is its own image
    centre = costs["break"]
    for index in longs:
        for net in classes[index]["ends"]:
            if image(net) == net:
                centre = min(centre, costs["uncontacted"] if net in series else costs["contacted"])

    def cheap_shares(long, laid, last):
        mark = 0 if last is START or last is None else bit.get(last, 0)
        return sum(1 for nets_of_twins in cheap_nets[long] if nets_of_twins & (~laid | mark))

    def row_bound(long, counts, last, spare, cheap):
        key = (long, counts, last, spare, cheap)
        found = rows_floors.get(key)
        if found is None:
            edges = [edge[number] for number, count in zip(numbers[long], counts) for _ in range(count)]
            if last is START or last is None:
                found = row_floor(len(edges), least_trails(edges) if edges else 0, spare,
                                  "start" if last is START else "empty", cheap, prices)
            else:
                found = row_floor(len(edges) + 1, least_trails(edges + [(PLACED, node(last))]), spare, "device",
                                  cheap, prices)
            rows_floors[key] = found
        return found

    # a gap stays below the contacted cost only where both rows do
    joint = costs["break"] >= costs["contacted"] and opened >= costs["contacted"]

    floors = {}

    def floor(used, empties_used, last_long, last_short, done):
        key = (used, empties_used, last_long, last_short)
        if key in floors:
            return floors[key]
        _, counts, _, _, diffusion, _, _, _ = profile(used)
        spare = empties - empties_used
        cheap = cheap_shares(True, diffusion[True], last_long)
        lower_cheap = cheap_shares(False, diffusion[False], last_short)
        if joint:
            quiet = spare if last_short is None else max(0, spare - 1)
            cheap, lower_cheap = min(cheap, lower_cheap + quiet), min(lower_cheap, cheap)
        found = (span - done) * costs["gate"] + max(row_bound(True, counts[True], last_long, 0, cheap),
                                                    row_bound(False, counts[False], last_short, spare, lower_cheap))
        if mirror:
            found = 2 * found + (centre if done < span else 0)
        floors[key] = found
        return found

    pairs = [] if mirror else list(case["pairs"] if twin else [])
    pair_masks = [bit[first] | bit[second] for first, second in pairs]
    pair_mask = functools.reduce(operator.or_, pair_masks, 0)
    scale = 2 if mirror else 1

    def advance(status, spots, touched, later, column):
        result = []
        for entry, nets_of_pair, pair_bits in zip(status, pairs, pair_masks):
            if entry != MATCHED and (touched & pair_bits or entry and entry[0] in ("closed", "target")):
                here = tuple(spots.get(net) for net in nets_of_pair)
                ending = tuple(spot is not None and not bit[net] & later for spot, net in zip(here, nets_of_pair))
                entry = advance_pair(entry, here, ending, 2 * column + 2, 2 * columns)
                if entry is None:
                    return None
            result.append(entry)
        return tuple(result)

    # equal spans raise the least wirelength of a pair above that of its nets apart
    pair_positions = [(nets.index(first), nets.index(second)) for first, second in pairs]

    def pair_spread(status, reach, boundary):
        extra = 0
        for entry, (first, second) in zip(status, pair_positions):
            if entry == MATCHED:
                continue
            low = (reach[first], reach[second])
            kind = entry[0] if entry else None
            if kind is None:
                total = 2 * max(low)
            elif kind == "open":
                side, behind = entry[1], boundary - entry[2]
                total = 2 * max(low[side], low[1 - side] - behind) + behind
            elif kind == "gap":
                total = 2 * max(low[1], low[0] - entry[1]) + entry[1]
            elif kind == "closed":
                total = max(low[1 - entry[1]], entry[2])
            else:
                total = max(low[entry[1]], entry[2] - boundary)
            extra += total - low[0] - low[1]
        return extra

    def gap(last_long, left_long, last_short, left_short):
        found = max(gap_cost(last_long, left_long), gap_cost(last_short, left_short))
        if mirror and last_long is not START:
            # the image gap shares the twin nets, which need not be alike in being a port
            found += max(gap_cost(image(left_long), image(last_long)),
                         gap_cost(None if left_short is None else image(left_short),
                                  None if last_short is None else image(last_short)))
        return found

    # a row and its reverse have the same figures, so one class must start in the left half
    anchor = None if mirror else min(longs, key=lambda index: len(classes[index]["members"]))
    halfway = (columns - 1) // 2 + 1

    partners = {index: [(other, turn) for other in shorts if classes[other]["gate"] == classes[index]["gate"]
                        for turn in classes[other]["turns"]] for index in longs}
    # best first, by width and then wirelength
    start = (tuple(0 for _ in classes), 0, START, START, tuple(() for _ in pairs))
    best = {start: (2 * costs["end"], 0)}
    parent = {start: None}
    queue = [(best[start][0] + floor(start[0], 0, START, START, 0), profile(start[0])[6], 0, 0, best[start], start)]
    counter = itertools.count(1)
    while queue:
        _, _, depth, _, figures, state = heapq.heappop(queue)
        if best[state] != figures:
            continue
        width, length = figures
        used, empties_used, last_long, last_short, status = state
        column = -depth
        if column == span:
            break
        remaining, _, earlier, _, _, _, _, _ = profile(used)
        watched = any(entry and entry != MATCHED and entry[0] in ("closed", "target") for entry in status)
        for index in longs:
            if not remaining[group_of[index]]:
                continue
            item = classes[index]
            gate_net = item["gate"]
            gate = bit.get(gate_net, 0)
            options = [(None, None)] if empties_used < empties else []
            options += [option for option in partners[index] if remaining[group_of[option[0]]]]
            for other, lower in options:
                grown = list(used)
                grown[index] += 1
                if other is not None:
                    grown[other] += 1
                grown = tuple(grown)
                if column + 1 == halfway and anchor is not None and not grown[anchor]:
                    continue
                _, _, _, later, _, feasible, spread, reach = profile(grown)
                if not feasible:
                    continue
                lower_left, lower_right = lower if lower else (None, None)
                for left_net, right_net in item["turns"]:
                    step = scale * costs["gate"] + gap(last_long, left_net, last_short, lower_left)
                    arriving = bit.get(left_net, 0) | bit.get(lower_left, 0)
                    leaving = bit.get(right_net, 0) | bit.get(lower_right, 0)
                    # nets open across the two half columns
                    count = (((earlier | arriving) & (gate | leaving | later)).bit_count()
                             + ((earlier | arriving | gate) & (leaving | later)).bit_count())
                    new_status = status
                    touched = (arriving | gate | leaving) & pair_mask
                    if touched or watched:
                        spots = {}
                        for net, position in ((left_net, 2 * column), (lower_left, 2 * column),
                                              (gate_net, 2 * column + 1),
                                              (right_net, 2 * column + 2), (lower_right, 2 * column + 2)):
                            if net is not None and bit.get(net, 0) & pair_mask:
                                low, high = spots.get(net, (position, position))
                                spots[net] = (min(low, position), max(high, position))
                        new_status = advance(status, spots, touched, later, column)
                        if new_status is None:
                            continue
                    grown_width = width + step
                    if mirror and column + 1 == span:
                        grown_width += max(gap_cost(right_net, image(right_net)),
                                           gap_cost(lower_right, None if lower_right is None else image(lower_right)))
                    child = (grown, empties_used + (other is None), right_net, lower_right, new_status)
                    figures = (grown_width, length + scale * count)
                    if child in best and best[child] <= figures:
                        continue
                    best[child] = figures
                    parent[child] = (state, index, (left_net, right_net), other, lower)
                    estimate = figures[0] + floor(grown, child[1], right_net, lower_right, column + 1)
                    guess = figures[1] + spread
                    if pairs:
                        guess += pair_spread(new_status, reach, 2 * column + 2)
                    heapq.heappush(queue, (estimate, guess, -(column + 1), next(counter), figures, child))
    else:
        return None

    # rebuild the rows from the chosen columns
    moves = []
    while parent[state] is not None:
        state, *move = parent[state]
        moves.append(move)
    moves.reverse()
    slots = {True: [], False: []}
    for index, turn, other, lower in moves:
        slots[True].append((index, turn))
        slots[False].append((other, lower))
    if mirror:
        for long in (True, False):
            slots[long] += [(None, None) if index is None else
                            (classes[index]["image"], (image(turn[1]), image(turn[0])))
                            for index, turn in reversed(slots[long])]
    free = {index: list(item["members"]) for index, item in enumerate(classes)}
    layout = {}
    for long, label in ((True, longer), (False, shorter)):
        parts = []
        for index, turn in slots[long]:
            if index is None:
                parts.append("-")
            else:
                device = free[index].pop(0)
                parts.append(f"{device[0]} {turn[0]}|{device[1]}|{turn[1]}")
        layout[label] = parts
    return {"width": width, "wirelength": length}, {label: layout[label] for label in ("n", "p")}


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
