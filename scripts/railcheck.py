#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)

# drawn sizes in um, as the generator writes them
WIRE_WIDTH = {"metal1": 0.16, "metal2": 0.20}
PADS = {"metal1": [(0.29, 0.21), (0.16, 0.26)], "metal2": [(0.20, 0.29)]}
VIA_SIZE = 0.19

FRINGE_MULT = 0.02

LENGTH_LIMIT = 1
CAPACITANCE_LIMIT = 0.1

# Every coefficient is read at run time from the Magic extraction rules of the
# kit, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, section
# extract, nominal variant "()" (the block headed "Nominal capacitances"):
#   metal1 area and fringe to substrate: group "# metal1", defaultareacap and
#     defaultperimeter allm1 metal1 (aF/um^2, aF/um)
#   metal1 sidewall coupling and its offset: group "# metal1", defaultsidewall
#     allm1 metal1 (coupling = value * run / (spacing + offset), aF)
#   metal2 area, fringe and sidewall: group "# metal2", the same keys for
#     allm2 metal2
#   metal2 over metal1 of another net: group "# metal2->metal1",
#     defaultoverlap allm2 metal2 allm1 metal1 (aF/um^2)
#   coupling search distance: sidehalo (um, with "units microns")
KIT_FILE = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
KIT_VARIANT = "()"
COEFFICIENTS = {
    ("metal1", "area"): ("defaultareacap", "allm1 metal1", 1),
    ("metal1", "fringe"): ("defaultperimeter", "allm1 metal1", 1),
    ("metal1", "sidewall"): ("defaultsidewall", "allm1 metal1", 2),
    ("metal2", "area"): ("defaultareacap", "allm2 metal2", 1),
    ("metal2", "fringe"): ("defaultperimeter", "allm2 metal2", 1),
    ("metal2", "sidewall"): ("defaultsidewall", "allm2 metal2", 2),
    ("metal2", "over metal1"): ("defaultoverlap", "allm2 metal2 allm1 metal1", 1),
}


class CheckError(Exception):
    pass


# kit coefficients

def read_kit(pdk_root):
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set, so the kit's extraction rules can't be read")
    path = Path(pdk_root) / KIT_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: can't read the kit's extraction rules ({error.strerror})")

    entries = defaultdict(list)
    in_extract = False
    applies = True
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if not in_extract:
            in_extract = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            if len(words) != 2:
                raise CheckError(f"{path}:{number}: unreadable variants line")
            applies = words[1] == "*" or KIT_VARIANT in words[1].split(",")
            continue
        if applies:
            entries[words[0]].append((number, words[1:]))
    if not in_extract:
        raise CheckError(f"{path}: no extract section")

    def single(keyword, selector, count):
        rule = " ".join([keyword, *selector])
        found = [(number, words) for number, words in entries.get(keyword, [])
                 if words[:len(selector)] == selector]
        if len(found) != 1:
            what = "no" if not found else f"{len(found)}"
            raise CheckError(f"{path}: {what} nominal '{rule}' lines in the extract section")
        number, words = found[0]
        values = words[len(selector):]
        if len(values) != count:
            raise CheckError(f"{path}:{number}: expected {count} value(s) after '{rule}'")
        try:
            return [float(value) for value in values]
        except ValueError:
            raise CheckError(f"{path}:{number}: unreadable value in '{rule}'")

    # magic reads the values as um-based only under "units microns"
    if [words for _, words in entries.get("units", [])] != [["microns"]]:
        raise CheckError(f"{path}: the extract section must state 'units microns' once")

    kit = {"path": path}
    for key, (keyword, selector, count) in COEFFICIENTS.items():
        kit[key] = single(keyword, selector.split(), count)
    kit["halo"] = single("sidehalo", [], 1)[0]
    if kit["halo"] <= 0:
        raise CheckError(f"{path}: sidehalo must be positive")
    return kit


# generator file

def read_generator(path):
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such generator file")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{path}: unreadable generator file ({error})")

    cell = data.get("cell")
    if not isinstance(cell, dict) or not isinstance(cell.get("name"), str):
        raise CheckError(f"{path}: [cell] has no name")
    pairs = cell.get("pairs")
    if pairs is None:
        raise CheckError(f"{path}: [cell] lists no pairs")
    if not isinstance(pairs, list) or not all(
            isinstance(pair, list) and len(pair) == 2 and all(isinstance(net, str) for net in pair)
            for pair in pairs):
        raise CheckError(f"{path}: [cell] pairs must be a list of two-net lists")
    return cell["name"], [tuple(pair) for pair in pairs]


def parse_pairs(words):
    pairs = []
    for word in words:
        nets = word.split(":")
        if len(nets) != 2 or not all(nets):
            raise CheckError(f"--pairs: '{word}' is not of the form RAIL0:RAIL1")
        pairs.append(tuple(nets))
    return pairs


def check_pairs(pairs, source):
    if not pairs:
        raise CheckError(f"{source}: no pairs to check")
    seen = set()
    for pair in pairs:
        if pair[0] == pair[1]:
            raise CheckError(f"{source}: pair {pair[0]}/{pair[1]} names one net twice")
        for net in pair:
            if net in seen:
                raise CheckError(f"{source}: net {net} is in more than one pair")
            seen.add(net)


# layout and nets

class Layer:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.polygons = []
        self.net_of_polygon = []
        self.shape_nets = []
        self.rectangles = None


def collect(layout, cell, layer, name):
    result = Layer(name)
    index = layout.find_layer(*layer)
    if index is None:
        return result
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            result.shapes.append(shape.polygon.transformed(iterator.trans()))
        iterator.next()
    merged = db.Region()
    for polygon in result.shapes:
        merged.insert(polygon)
    merged.merge()
    result.polygons = list(merged.each())
    return result


def collect_labels(layout, cell, layer):
    labels = []
    index = layout.find_layer(*layer)
    if index is None:
        return labels
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return labels


def overlaps(first, second):
    if not first.bbox().overlaps(second.bbox()):
        return False
    return not (db.Region(first) & db.Region(second)).is_empty()


def inner_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    piece = list(polygon.decompose_convex()[0].each_point_hull())
    return db.Point(round(sum(point.x for point in piece) / len(piece)),
                    round(sum(point.y for point in piece) / len(piece)))


class UnionFind:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


class Cell:
    def __init__(self, path, cell_name):
        self.path = path
        if not path.is_file():
            raise CheckError(f"{path}: no such GDS file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise CheckError(f"{path}: unreadable GDS ({str(error).split(' in Layout.read')[0]})")
        tops = layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"{path}: {len(tops)} top cells, expected exactly one")
        if tops[0].name != cell_name:
            raise CheckError(f"{path}: top cell is {tops[0].name}, expected {cell_name}")
        self.dbu = layout.dbu
        self.digits = max(0, len(f"{self.dbu:.9f}".rstrip("0").split(".")[1]))

        top = tops[0]
        self.metal1 = collect(layout, top, METAL1, "metal1")
        self.metal2 = collect(layout, top, METAL2, "metal2")
        self.vias = collect(layout, top, VIA1, "via1").polygons
        labels = collect_labels(layout, top, METAL1_TEXT)

        # nets by connectivity
        joints = UnionFind()
        for layer in (self.metal1, self.metal2):
            for index in range(len(layer.polygons)):
                joints.find((layer.name, index))
        via_nodes = []
        for via in self.vias:
            touched = [(layer.name, index)
                       for layer in (self.metal1, self.metal2)
                       for index, polygon in enumerate(layer.polygons) if overlaps(via, polygon)]
            for node in touched[1:]:
                joints.join(touched[0], node)
            via_nodes.append(touched[0] if touched else None)

        roots = {}
        for layer in (self.metal1, self.metal2):
            layer.net_of_polygon = [roots.setdefault(joints.find((layer.name, index)), len(roots))
                                    for index in range(len(layer.polygons))]
        for layer in (self.metal1, self.metal2):
            layer.shape_nets = [self.owner(layer, inner_point(shape)) for shape in layer.shapes]
        self.via_nets = [None if node is None else roots[joints.find(node)] for node in via_nodes]

        # names from labels
        self.nets_of_name = defaultdict(set)
        for name, point in labels:
            hits = {self.metal1.net_of_polygon[index]
                    for index, polygon in enumerate(self.metal1.polygons) if polygon.inside(point)}
            where = f"({point.x * self.dbu:.{self.digits}f}, {point.y * self.dbu:.{self.digits}f}) um"
            if not hits:
                raise CheckError(f"{path}: label {name} at {where} is on no Metal1")
            if len(hits) > 1:
                raise CheckError(f"{path}: label {name} at {where} touches {len(hits)} nets")
            self.nets_of_name[name] |= hits

    @staticmethod
    def owner(layer, point):
        for index, polygon in enumerate(layer.polygons):
            if polygon.bbox().contains(point) and polygon.inside(point):
                return layer.net_of_polygon[index]
        return None

    def net(self, name):
        nets = self.nets_of_name.get(name)
        if not nets:
            raise CheckError(f"{self.path}: net {name} has no label on Metal1 text (8/25)")
        if len(nets) > 1:
            raise CheckError(f"{self.path}: net {name} is labelled on {len(nets)} separate nets")
        return next(iter(nets))

    def um(self, value):
        return value * self.dbu

    def size(self, um):
        size = round(um / self.dbu)
        if abs(size * self.dbu - um) > 1e-9:
            raise CheckError(f"{self.path}: database unit {self.dbu} um can't draw {um} um")
        return size


# centreline length

def centreline(cell, layer, net, rail):
    # Each wire is a rectangle that runs half its width past the two nodes it
    # joins, so its spine runs between those nodes. The length is the union of
    # all spines on a line, summed: mirroring keeps it, and d nm more wire adds
    # exactly d nm. Pad outlines are skipped in the orientation they are drawn.
    width = cell.size(WIRE_WIDTH[layer.name])
    pads = {(cell.size(x), cell.size(y)) for x, y in PADS[layer.name]}
    spines = defaultdict(list)
    for shape, owner in zip(layer.shapes, layer.shape_nets):
        if owner != net:
            continue
        box = shape.bbox()
        where = (f"({cell.um(box.left):.{cell.digits}f}, {cell.um(box.bottom):.{cell.digits}f};"
                 f" {cell.um(box.right):.{cell.digits}f}, {cell.um(box.top):.{cell.digits}f}) um")
        if not shape.is_box():
            raise CheckError(f"{cell.path}: {rail} has a {layer.name} shape at {where} that is not a rectangle")
        if (box.width(), box.height()) in pads:
            continue
        # doubled coordinates keep the spine ends on the grid
        if box.height() == width and box.width() >= width:
            spines[("x", box.bottom + box.top)].append((2 * box.left + width, 2 * box.right - width))
        elif box.width() == width and box.height() > width:
            spines[("y", box.left + box.right)].append((2 * box.bottom + width, 2 * box.top - width))
        else:
            raise CheckError(f"{cell.path}: {rail} has a {layer.name} shape at {where}"
                             f" that is neither a {WIRE_WIDTH[layer.name]} um wire nor a pad")

    doubled = 0
    for intervals in spines.values():
        intervals.sort()
        start, end = intervals[0]
        for low, high in intervals[1:]:
            if low > end:
                doubled += end - start
                start, end = low, high
            else:
                end = max(end, high)
        doubled += end - start
    return doubled // 2


# capacitance

def rectangles(cell, layer):
    if layer.rectangles is not None:
        return layer.rectangles
    result = []
    for index, polygon in enumerate(layer.polygons):
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise CheckError(f"{cell.path}: {layer.name} holds a shape that is not Manhattan near"
                                 f" ({cell.um(piece.bbox().left):.{cell.digits}f},"
                                 f" {cell.um(piece.bbox().bottom):.{cell.digits}f}) um")
            result.append((piece.bbox(), layer.net_of_polygon[index]))
    layer.rectangles = result
    return result


def region(layer, keep):
    result = db.Region()
    for index, polygon in enumerate(layer.polygons):
        if keep(layer.net_of_polygon[index]):
            result.insert(polygon)
    return result


def edge_capacitance(cell, layer, net, own, kit, rail):
    # Each outward edge of the rail sees, along every stretch of its length,
    # the nearest shape of the same layer within the halo. A shape of another
    # net couples to it (value * run / (spacing + offset)), and a shape of any
    # net, the rail's own included, shields what lies behind it and part of
    # the edge's fringe to the substrate. The shielding follows Magic: the
    # fringe left is 2/pi * atan(m * spacing), where m is the layer's area
    # coefficient times FRINGE_MULT = 0.02 (Magic's extract/ExtTech.c; the
    # kit file does not set it).
    area, = kit[(layer.name, "area")]
    fringe, = kit[(layer.name, "fringe")]
    value, offset = kit[(layer.name, "sidewall")]
    shielding = area * FRINGE_MULT
    halo = kit["halo"] / cell.dbu
    blockers = rectangles(cell, layer)
    ground = coupling = 0.0
    for edge in own.edges().each():
        if edge.dy() == 0:
            along = sorted((edge.p1.x, edge.p2.x))
            position, outward = edge.p1.y, 1 if edge.p1.x < edge.p2.x else -1
        elif edge.dx() == 0:
            along = sorted((edge.p1.y, edge.p2.y))
            position, outward = edge.p1.x, -1 if edge.p1.y < edge.p2.y else 1
        else:
            raise CheckError(f"{cell.path}: {rail} has a {layer.name} edge that is not Manhattan")

        facing = []
        for box, owner in blockers:
            if edge.dy() == 0:
                low, high = box.left, box.right
                near = box.bottom - position if outward > 0 else position - box.top
            else:
                low, high = box.bottom, box.top
                near = box.left - position if outward > 0 else position - box.right
            if low < along[1] and high > along[0] and 0 <= near < halo:
                facing.append((max(low, along[0]), min(high, along[1]), near, owner))

        stops = sorted({along[0], along[1]} | {low for low, _, _, _ in facing} | {high for _, high, _, _ in facing})
        for start, end in zip(stops, stops[1:]):
            run = cell.um(end - start)
            covering = [(near, owner) for low, high, near, owner in facing if low <= start and high >= end]
            if not covering:
                ground += fringe * run
                continue
            near, owner = min(covering)
            spacing = cell.um(near)
            ground += fringe * run * 2.0 / math.pi * math.atan(shielding * spacing)
            if owner == net:
                continue
            if spacing + offset <= 0:
                raise CheckError(f"{cell.path}: {rail} is {spacing} um from another {layer.name} shape,"
                                 f" too close for the sidewall model")
            coupling += value * run / (spacing + offset)
    return ground, coupling


def capacitance(cell, net, kit, rail):
    area_unit = cell.dbu * cell.dbu
    own = {layer.name: region(layer, lambda owner: owner == net) for layer in (cell.metal1, cell.metal2)}
    other = {layer.name: region(layer, lambda owner: owner != net) for layer in (cell.metal1, cell.metal2)}
    metal1_all = own["metal1"] + other["metal1"]

    # metal2 over any metal1 is shielded from the substrate; over another net it couples
    ground = kit[("metal1", "area")][0] * own["metal1"].area() * area_unit
    ground += kit[("metal2", "area")][0] * (own["metal2"] - metal1_all).area() * area_unit
    crossing = ((own["metal2"] & other["metal1"]).area() + (own["metal1"] & other["metal2"]).area()) * area_unit
    coupling = kit[("metal2", "over metal1")][0] * crossing

    for layer in (cell.metal1, cell.metal2):
        fringe, sidewall = edge_capacitance(cell, layer, net, own[layer.name], kit, rail)
        ground += fringe
        coupling += sidewall

    # aF to fF
    return ground / 1000.0, coupling / 1000.0


# report

def measure(cell, name, kit):
    net = cell.net(name)
    lengths = {layer.name: centreline(cell, layer, net, name) for layer in (cell.metal1, cell.metal2)}
    vias = sum(1 for index, owner in enumerate(cell.via_nets) if owner == net)
    size = cell.size(VIA_SIZE)
    for index, via in enumerate(cell.vias):
        if cell.via_nets[index] == net and not (via.is_box() and via.bbox().width() == size
                                               and via.bbox().height() == size):
            raise CheckError(f"{cell.path}: {name} has a Via1 that is not a {VIA_SIZE} um square")
    ground, coupling = capacitance(cell, net, kit, name)
    return {"net": net, "metal1": lengths["metal1"], "metal2": lengths["metal2"], "via1": vias,
            "ground": ground, "coupling": coupling, "total": ground + coupling}


def run(arguments):
    if arguments.generator:
        if arguments.pairs or arguments.cell:
            raise CheckError("give either --generator or --cell with --pairs, not both")
        cell_name, pairs = read_generator(arguments.generator)
        source = arguments.generator
    else:
        if not (arguments.pairs and arguments.cell):
            raise CheckError("give --generator, or --cell with --pairs")
        cell_name, pairs = arguments.cell, parse_pairs(arguments.pairs)
        source = "--pairs"
    check_pairs(pairs, source)

    kit = read_kit(os.environ.get("PDK_ROOT"))
    cell = Cell(Path(arguments.gds), cell_name)
    digits = cell.digits

    measured = []
    for pair in pairs:
        figures = [measure(cell, name, kit) for name in pair]
        if figures[0]["net"] == figures[1]["net"]:
            raise CheckError(f"{cell.path}: {pair[0]} and {pair[1]} are one net")
        measured.append((pair, figures))

    print(f"railcheck {cell_name}: {arguments.gds}, coefficients from {kit['path']} (variant {KIT_VARIANT}),"
          f" coupling halo {kit['halo']:g} um")
    print("note: capacitance counts area and fringe to the substrate, same-layer sidewall coupling and"
          " metal2/metal1 crossings of other nets; fringe onto lower layers, poly and diffusion is left out")
    failed = False
    for pair, figures in measured:
        for name, figure in zip(pair, figures):
            print(f"rail {name}: metal1 {cell.um(figure['metal1']):.{digits}f} um,"
                  f" metal2 {cell.um(figure['metal2']):.{digits}f} um, via1 {figure['via1']},"
                  f" capacitance {figure['total']:.4f} fF"
                  f" (ground {figure['ground']:.4f}, coupling {figure['coupling']:.4f})")

        first, second = figures
        faults = []
        for layer in ("metal1", "metal2"):
            difference = abs(first[layer] - second[layer])
            if difference > LENGTH_LIMIT:
                faults.append(f"{layer} {cell.um(difference):.{digits}f} um apart")
        if first["via1"] != second["via1"]:
            faults.append(f"via1 {first['via1']} against {second['via1']}")
        difference = abs(first["total"] - second["total"])
        if difference > CAPACITANCE_LIMIT:
            faults.append(f"capacitance {difference:.4f} fF apart")
        verdict = "FAIL: " + ", ".join(faults) if faults else "PASS"
        print(f"pair {pair[0]}/{pair[1]} {verdict}")
        failed = failed or bool(faults)

    print("railcheck FAIL" if failed else "railcheck PASS")
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser(description="Check the rail matching of dual-rail pairs on a GDS.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--generator", help="generator file (TOML) with [cell] name and pairs")
    parser.add_argument("--cell", help="top cell name, with --pairs")
    parser.add_argument("--pairs", nargs="+", metavar="RAIL0:RAIL1")
    arguments = parser.parse_args()
    try:
        return run(arguments)
    except CheckError as error:
        print(f"railcheck ERROR: {error}", file=sys.stderr)
    except Exception as error:
        print(f"railcheck ERROR: {type(error).__name__}: {error}", file=sys.stderr)
    print("railcheck ERROR")
    return 2


if __name__ == "__main__":
    sys.exit(main())
