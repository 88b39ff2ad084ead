#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib
from collections import defaultdict
from fractions import Fraction
from pathlib import Path

import klayout.db as db

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)

# the NWell is tied to VDD through the ntap, the substrate to VSS
SUPPLIES = ("VDD", "VSS")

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
#   metal1 area and fringe to the NWell: group "# metal1->nwell",
#     defaultoverlap and defaultsideoverlap allm1 metal1 nwell well
#   metal1 sidewall coupling and its offset: group "# metal1", defaultsidewall
#     allm1 metal1 (coupling = value * run / (spacing + offset), aF)
#   metal2 area, fringe and sidewall: group "# metal2", and area and fringe
#     to the NWell: group "# metal2->nwell", the same keys for allm2 metal2
#   metal2 over metal1 of another net: group "# metal2->metal1",
#     defaultoverlap allm2 metal2 allm1 metal1 (aF/um^2)
#   coupling search distance: sidehalo (um, with "units microns")
KIT_FILE = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
KIT_VARIANT = "()"
COEFFICIENTS = {
    ("metal1", "area"): ("defaultareacap", "allm1 metal1", 1),
    ("metal1", "fringe"): ("defaultperimeter", "allm1 metal1", 1),
    ("metal1", "sidewall"): ("defaultsidewall", "allm1 metal1", 2),
    ("metal1", "area over nwell"): ("defaultoverlap", "allm1 metal1 nwell well", 1),
    ("metal1", "fringe over nwell"): ("defaultsideoverlap", "allm1 metal1 nwell well", 1),
    ("metal2", "area"): ("defaultareacap", "allm2 metal2", 1),
    ("metal2", "fringe"): ("defaultperimeter", "allm2 metal2", 1),
    ("metal2", "sidewall"): ("defaultsidewall", "allm2 metal2", 2),
    ("metal2", "area over nwell"): ("defaultoverlap", "allm2 metal2 nwell well", 1),
    ("metal2", "fringe over nwell"): ("defaultsideoverlap", "allm2 metal2 nwell well", 1),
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
            if net in SUPPLIES:
                raise CheckError(f"{source}: pair {pair[0]}/{pair[1]} names the supply {net}")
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
    piece = list(polygon.decompose_convex()[0].each_point())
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
        self.nwell = db.Region()
        for polygon in collect(layout, top, NWELL, "nwell").polygons:
            self.nwell.insert(polygon)
        self.nwell_boxes = []
        for piece in self.nwell.each():
            for trapezoid in piece.decompose_trapezoids():
                if not trapezoid.is_box():
                    raise CheckError(f"{path}: the NWell holds a shape that is not Manhattan near"
                                     f" ({self.um(trapezoid.bbox().left):.{self.digits}f},"
                                     f" {self.um(trapezoid.bbox().bottom):.{self.digits}f}) um")
                self.nwell_boxes.append(trapezoid.bbox())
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

        # a supply without a label has no metal here
        self.supply = {name: self.net(name) for name in SUPPLIES if name in self.nets_of_name}
        if len(set(self.supply.values())) < len(self.supply):
            raise CheckError(f"{path}: VDD and VSS are one net")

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

def centreline(cell, layer, net):
    # A net's length on a layer is that of a wire of the layer's width with the
    # same area: the area of the union of its shapes over the width, less one
    # width for each separate piece and plus one for each hole. A tree of such
    # wires, each running half its width past its end nodes, gives the sum of
    # its spines between nodes, and a ring gives its centreline. A shape of any
    # other size, such as a minimum-area growth or a join, counts by the area it
    # adds. A pad, recognised in the orientation it is drawn, stands for its
    # node, so only a square of the wire width at its centre is counted. Under
    # a pad of the net, another shape counts only inside the band of the wire
    # width through the pad's centre along the shape's longer side, where a
    # wire runs into the node; the rest of it lies on metal that the pad
    # already draws, so a wire widened up to a pad adds no length under it.
    width = cell.size(WIRE_WIDTH[layer.name])
    half = width // 2
    pads = {(cell.size(x), cell.size(y)) for x, y in PADS[layer.name]}
    pad_boxes, others = [], []
    for shape, owner in zip(layer.shapes, layer.shape_nets):
        if owner != net:
            continue
        box = shape.bbox()
        if shape.is_box() and (box.width(), box.height()) in pads:
            pad_boxes.append(box)
        else:
            others.append(shape)
    counted = db.Region()
    for box in pad_boxes:
        centre = box.center()
        counted.insert(db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
    for shape in others:
        piece = db.Region(shape)
        box = shape.bbox()
        for pad in pad_boxes:
            if not pad.overlaps(box):
                continue
            centre = pad.center()
            if box.width() >= box.height():
                band = db.Box(pad.left, centre.y - half, pad.right, centre.y + half)
            else:
                band = db.Box(centre.x - half, pad.bottom, centre.x + half, pad.top)
            piece -= db.Region(pad) - db.Region(band)
        counted.insert(piece)
    counted.merge()

    pieces = holes = 0
    for index, polygon in enumerate(layer.polygons):
        if layer.net_of_polygon[index] == net:
            pieces += 1
            holes += polygon.holes()
    # exact, in database units
    return Fraction(counted.area(), width) - width * (pieces - holes)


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


def well_spans(cell, along, position, outward, horizontal):
    spans = []
    for box in cell.nwell_boxes:
        if horizontal:
            low, high, bottom, top = box.left, box.right, box.bottom, box.top
        else:
            low, high, bottom, top = box.bottom, box.top, box.left, box.right
        beyond = bottom <= position < top if outward > 0 else bottom < position <= top
        if beyond and low < along[1] and high > along[0]:
            spans.append((max(low, along[0]), min(high, along[1])))
    return spans


def edge_capacitance(cell, layer, net, own, kit, rail):
    # Each outward edge of the rail sees, along every stretch of its length,
    # the nearest shape of the same layer within the halo. A shape of another
    # net couples to it (value * run / (spacing + offset)), and a shape of any
    # net, the rail's own included, shields what lies behind it and part of
    # the edge's fringe. The shielding follows Magic: the fringe left is
    # 2/pi * atan(m * spacing), where m is the layer's area coefficient times
    # FRINGE_MULT = 0.02 (Magic's extract/ExtTech.c; the kit file does not set
    # it). The fringe of a stretch ends on whatever lies just outside the edge,
    # so it goes to the NWell where the NWell reaches past the edge there and
    # to the substrate elsewhere; an edge on the NWell's own edge is therefore
    # counted by the side it faces.
    area, = kit[(layer.name, "area")]
    fringe_substrate, = kit[(layer.name, "fringe")]
    fringe_well, = kit[(layer.name, "fringe over nwell")]
    value, offset = kit[(layer.name, "sidewall")]
    shielding = area * FRINGE_MULT
    halo = kit["halo"] / cell.dbu
    blockers = rectangles(cell, layer)
    well = substrate = 0.0
    coupling = defaultdict(float)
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
        wells = well_spans(cell, along, position, outward, edge.dy() == 0)

        stops = {along[0], along[1]}
        for low, high, *_ in facing + wells:
            stops |= {low, high}
        stops = sorted(stops)
        for start, end in zip(stops, stops[1:]):
            run = cell.um(end - start)
            in_well = any(low <= start and high >= end for low, high in wells)
            left = (fringe_well if in_well else fringe_substrate) * run
            covering = [(near, owner) for low, high, near, owner in facing if low <= start and high >= end]
            if covering:
                near, owner = min(covering)
                spacing = cell.um(near)
                left *= 2.0 / math.pi * math.atan(shielding * spacing)
                if owner != net:
                    if spacing + offset <= 0:
                        raise CheckError(f"{cell.path}: {rail} is {spacing} um from another {layer.name} shape,"
                                         f" too close for the sidewall model")
                    coupling[owner] += value * run / (spacing + offset)
            if in_well:
                well += left
            else:
                substrate += left
    return well, substrate, coupling


def capacitance(cell, net, kit, rail):
    area_unit = cell.dbu * cell.dbu
    own = {layer.name: region(layer, lambda owner: owner == net) for layer in (cell.metal1, cell.metal2)}
    metal1_all = region(cell.metal1, lambda owner: True)

    # every part goes to VDD, VSS or another signal net
    parts = {"VDD": 0.0, "VSS": 0.0, "signal": 0.0}
    supply_of = {number: name for name, number in cell.supply.items()}

    # area, with metal2 over any metal1 shielded from the well and substrate
    for name, exposed in (("metal1", own["metal1"]), ("metal2", own["metal2"] - metal1_all)):
        over_well = (exposed & cell.nwell).area()
        parts["VDD"] += kit[(name, "area over nwell")][0] * over_well * area_unit
        parts["VSS"] += kit[(name, "area")][0] * (exposed.area() - over_well) * area_unit

    # metal2 and metal1 crossings with other nets
    overlap, = kit[("metal2", "over metal1")]
    for mine, theirs in ((own["metal2"], cell.metal1), (own["metal1"], cell.metal2)):
        for index, polygon in enumerate(theirs.polygons):
            owner = theirs.net_of_polygon[index]
            if owner != net and polygon.bbox().overlaps(mine.bbox()):
                crossed = (mine & db.Region(polygon)).area() * area_unit
                parts[supply_of.get(owner, "signal")] += overlap * crossed

    for layer in (cell.metal1, cell.metal2):
        well, substrate, coupling = edge_capacitance(cell, layer, net, own[layer.name], kit, rail)
        parts["VDD"] += well
        parts["VSS"] += substrate
        for owner, value in coupling.items():
            parts[supply_of.get(owner, "signal")] += value

    # aF to fF
    result = {name: value / 1000.0 for name, value in parts.items()}
    result["total"] = sum(result.values())
    return result


# report

def measure(cell, name, kit):
    net = cell.net(name)
    for supply, number in cell.supply.items():
        if number == net:
            raise CheckError(f"{cell.path}: {name} is one net with {supply}")
    lengths = {layer.name: centreline(cell, layer, net) for layer in (cell.metal1, cell.metal2)}
    vias = sum(1 for index, owner in enumerate(cell.via_nets) if owner == net)
    size = cell.size(VIA_SIZE)
    for index, via in enumerate(cell.vias):
        if cell.via_nets[index] == net and not (via.is_box() and via.bbox().width() == size
                                               and via.bbox().height() == size):
            raise CheckError(f"{cell.path}: {name} has a Via1 that is not a {VIA_SIZE} um square")
    return {"net": net, "metal1": lengths["metal1"], "metal2": lengths["metal2"], "via1": vias,
            **capacitance(cell, net, kit, name)}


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
    found = [name for name in SUPPLIES if name in cell.supply]
    print(f"supplies: {', '.join(found) if found else 'none'} labelled,"
          f" NWell {'drawn' if cell.nwell_boxes else 'not drawn'}")
    print("note: capacitance counts area and fringe to the NWell (VDD) or the substrate (VSS), same-layer"
          " sidewall coupling and metal2/metal1 crossings of other nets, each net's part going to VDD, VSS"
          " or the signal nets; fringe onto lower layers, poly and diffusion is left out")
    failed = False
    for pair, figures in measured:
        for name, figure in zip(pair, figures):
            print(f"rail {name}: metal1 {cell.um(float(figure['metal1'])):.{digits}f} um,"
                  f" metal2 {cell.um(float(figure['metal2'])):.{digits}f} um, via1 {figure['via1']},"
                  f" capacitance {figure['total']:.4f} fF"
                  f" (VDD {figure['VDD']:.4f}, VSS {figure['VSS']:.4f}, signal {figure['signal']:.4f})")

        first, second = figures
        faults = []
        for layer in ("metal1", "metal2"):
            difference = abs(first[layer] - second[layer])
            if difference > LENGTH_LIMIT:
                faults.append(f"{layer} {cell.um(float(difference)):.{digits}f} um apart")
        if first["via1"] != second["via1"]:
            faults.append(f"via1 {first['via1']} against {second['via1']}")
        for part, what in (("total", "capacitance"), ("VDD", "capacitance to VDD"), ("VSS", "capacitance to VSS")):
            difference = abs(first[part] - second[part])
            if difference > CAPACITANCE_LIMIT:
                faults.append(f"{what} {difference:.4f} fF apart")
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
