import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)

STREAM = "stream"
HEIGHT = "row height"
WIDTH = "metal2 width"
RAILS = "metal1 rails"
NWELL_EDGES = "nwell edges"
PSD_EDGES = "psd edges"
TAPS = "taps"
TRACKS = "signal tracks"
SPACING = "rail spacing"


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    message: str

    def __str__(self):
        return f"{self.cell}: {self.rule}: {self.message}"


@dataclass(frozen=True)
class Template:
    database_unit: float
    height: int
    metal1_pitch: int
    bit_pitch_tracks: int
    signal_tracks: tuple
    metal2_pitch: int
    rail_width: int
    nwell_side: int
    nwell_bottom: int
    nwell_band_bottom: int
    nwell_band_edge_space: int
    nwell_top: int
    psd_side: int
    ntap: bool
    ptap: bool
    metal1_width: int
    metal1_space: int

    def um(self, value):
        return f"{value * self.database_unit:.3f}"

    def point(self, x, y):
        return f"({self.um(x)}, {self.um(y)})"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"


def load_template(path):
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    unit = data["grid"]["database_unit"]

    def units(value):
        count = round(value / unit)
        if abs(count * unit - value) > unit * 1e-6:
            raise ValueError(f"{path}: {value} um is not a whole number of {unit} um database units")
        return count

    row = data["row"]
    nwell = data["nwell"]
    if not nwell["band_bottom"] < nwell["bottom"]:
        raise ValueError(f"{path}: NWell band_bottom {nwell['band_bottom']} um is not below bottom {nwell['bottom']} um")
    return Template(
        database_unit=unit,
        height=units(row["height"]),
        metal1_pitch=units(row["metal1_pitch"]),
        bit_pitch_tracks=row["bit_pitch_tracks"],
        signal_tracks=tuple(row["signal_tracks"]),
        metal2_pitch=units(row["metal2_pitch"]),
        rail_width=units(data["rails"]["metal1_width"]),
        nwell_side=units(nwell["side_extension"]),
        nwell_bottom=units(nwell["bottom"]),
        nwell_band_bottom=units(nwell["band_bottom"]),
        nwell_band_edge_space=units(nwell["band_edge_space"]),
        nwell_top=units(nwell["top_extension"]),
        psd_side=units(data["psd"]["side_extension"]),
        ntap=data["taps"]["ntap"],
        ptap=data["taps"]["ptap"],
        metal1_width=units(data["wires"]["metal1_width"]),
        metal1_space=units(data["wires"]["metal1_space"]),
    )


def check_file(path, template):
    path = Path(path)
    name = path.name
    if not path.is_file():
        return [Finding(STREAM, name, f"{path} is missing")]

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        return [Finding(STREAM, name, f"{path} cannot be read: {error}")]

    if abs(layout.dbu - template.database_unit) > template.database_unit * 1e-6:
        return [Finding(STREAM, name, f"database unit is {layout.dbu} um, template {template.database_unit} um")]
    if not layout.top_cells():
        return [Finding(STREAM, name, "the stream holds no top cell")]

    findings = []
    for cell in layout.top_cells():
        findings += CellCheck(layout, cell, template).run()
    return findings


def rail_boxes(template, width):
    half = template.rail_width // 2
    return {
        "VSS": db.Box(0, -half, width, half),
        "VDD": db.Box(0, template.height - half, width, template.height + half),
    }


class CellCheck:
    def __init__(self, layout, cell, template):
        self.layout = layout
        self.cell = cell
        self.template = template
        self.findings = []

    def fail(self, rule, message):
        self.findings.append(Finding(rule, self.cell.name, message))

    def drawn(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        polygons = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            polygon = iterator.shape().polygon
            if polygon is not None:
                polygons.append(polygon.transformed(iterator.trans()))
            iterator.next()
        return polygons

    def region(self, layer):
        return db.Region(self.drawn(layer)).merged()

    def run(self):
        boundary = self.boundary()
        if boundary is None:
            return self.findings
        self.width = boundary.width()
        self.height = boundary.height()
        self.rails = rail_boxes(self.template, self.width)

        self.metal1 = self.region(METAL1)
        self.rail_nets = self.metal1.interacting(db.Region(list(self.rails.values())))

        self.check_height(boundary)
        self.check_width()
        self.check_rails()
        self.check_nwell()
        self.check_psd()
        self.check_taps()
        self.check_signal_metal1()
        return self.findings

    def boundary(self):
        index = self.layout.find_layer(*PR_BOUNDARY)
        shapes = [] if index is None else list(self.cell.shapes(index).each())
        if len(shapes) != 1:
            self.fail(HEIGHT, f"the cell holds {len(shapes)} prBoundary shapes, expected one")
            return None
        polygon = shapes[0].polygon
        if polygon is None or not polygon.is_box():
            self.fail(HEIGHT, f"the prBoundary {shapes[0]} is not a box")
            return None
        return polygon.bbox()

    # outline

    def check_height(self, boundary):
        template = self.template
        if boundary.left != 0 or boundary.bottom != 0:
            self.fail(HEIGHT, f"prBoundary starts at {template.point(boundary.left, boundary.bottom)}, not at (0, 0)")
        if self.height != template.height:
            self.fail(HEIGHT, f"height {template.um(self.height)} um, template {template.um(template.height)} um")
        pitch = template.bit_pitch_tracks * template.metal1_pitch
        if self.height != pitch:
            self.fail(HEIGHT, f"height {template.um(self.height)} um is not {template.bit_pitch_tracks} Metal1 tracks"
                              f" of {template.um(template.metal1_pitch)} um ({template.um(pitch)} um)")

    def check_width(self):
        template = self.template
        if self.width <= 0 or self.width % template.metal2_pitch:
            self.fail(WIDTH, f"width {template.um(self.width)} um is not a whole number of Metal2 tracks"
                             f" of {template.um(template.metal2_pitch)} um")

    # rails

    def check_rails(self):
        template = self.template
        boxes = [polygon.bbox() for polygon in self.drawn(METAL1) if polygon.is_box()]
        for name, expected in self.rails.items():
            centre = expected.center().y
            spanning = [box for box in boxes
                        if box.left <= 0 and box.right >= self.width and box.bottom <= centre <= box.top]
            if not spanning:
                self.fail(RAILS, f"{name} rail: no Metal1 box spans the width at y = {template.um(centre)} um")
            for box in spanning:
                where = f"{name} rail {template.box(box)}"
                if box.left != 0 or box.right != self.width:
                    self.fail(RAILS, f"{where} runs from x = {template.um(box.left)} to {template.um(box.right)} um,"
                                     f" not across the cell from 0 to {template.um(self.width)} um")
                if box.bottom + box.top != 2 * centre:
                    self.fail(RAILS, f"{where} is centred on y = {(box.bottom + box.top) * template.database_unit / 2:.4f} um,"
                                     f" not {template.um(centre)} um")
                if box.height() != template.rail_width:
                    self.fail(RAILS, f"{where} is {template.um(box.height())} um tall,"
                                     f" template {template.um(template.rail_width)} um")

    # well and implant edges

    def check_nwell(self):
        template = self.template
        nwell = self.region(NWELL)
        if nwell.is_empty():
            self.fail(NWELL_EDGES, "the cell has no NWell")
            return

        # body above the template bottom, notches under crossing bands below it
        bounds = nwell.bbox()
        below = db.Region()
        if bounds.bottom < template.nwell_bottom:
            below.insert(db.Box(bounds.left, bounds.bottom, bounds.right, template.nwell_bottom))
        body = nwell - below
        notches = nwell & below
        if body.is_empty():
            self.fail(NWELL_EDGES, f"NWell {template.box(bounds)} lies below y = {template.um(template.nwell_bottom)} um")
            return

        outline = body.bbox()
        expected = {
            "left": (outline.left, -template.nwell_side),
            "right": (outline.right, self.width + template.nwell_side),
            "bottom": (outline.bottom, template.nwell_bottom),
            "top": (outline.top, self.height + template.nwell_top),
        }
        for edge, (found, wanted) in expected.items():
            if found != wanted:
                self.fail(NWELL_EDGES, f"NWell {template.box(outline)}: {edge} edge at {template.um(found)} um,"
                                       f" template {template.um(wanted)} um")
        if not (body ^ db.Region(outline)).is_empty():
            self.fail(NWELL_EDGES, f"NWell within {template.box(outline)} is not one rectangle")

        for polygon in notches.each():
            box = polygon.bbox()
            reasons = []
            if not polygon.is_box():
                reasons.append("is not a box")
            if box.bottom != template.nwell_band_bottom:
                reasons.append(f"starts at y = {template.um(box.bottom)} um, not at the band bottom"
                               f" {template.um(template.nwell_band_bottom)} um")
            if box.top != template.nwell_bottom:
                reasons.append(f"stops at y = {template.um(box.top)} um, short of the NWell bottom"
                               f" {template.um(template.nwell_bottom)} um")
            inner = (template.nwell_band_edge_space, self.width - template.nwell_band_edge_space)
            if box.left < inner[0] or box.right > inner[1]:
                reasons.append(f"runs from x = {template.um(box.left)} to {template.um(box.right)} um,"
                               f" not inside the cell's sides by the edge space, from {template.um(inner[0])}"
                               f" to {template.um(inner[1])} um")
            if reasons:
                self.fail(NWELL_EDGES, f"NWell notch {template.box(box)} " + " and ".join(reasons))

    def check_psd(self):
        template = self.template
        left = -template.psd_side
        right = self.width + template.psd_side
        for polygon in self.region(PSD).each():
            bounds = polygon.bbox()
            if bounds.left != left or bounds.right != right:
                self.fail(PSD_EDGES, f"pSD {template.box(bounds)} runs from x = {template.um(bounds.left)} to"
                                     f" {template.um(bounds.right)} um, template {template.um(left)} to {template.um(right)} um")

    # taps

    def check_taps(self):
        activ = self.region(ACTIV)
        contacts = self.region(CONT)
        nwell = self.region(NWELL)
        psd = self.region(PSD)
        wanted = []
        if self.template.ntap:
            wanted.append(("ntap1", "VDD", True))
        if self.template.ptap:
            wanted.append(("ptap1", "VSS", False))

        for tap, rail, in_nwell in wanted:
            rail_box = db.Region(self.rails[rail])
            rail_metal = self.rail_nets.interacting(rail_box)
            candidates = list(activ.interacting(rail_box).each())
            if not candidates:
                self.fail(TAPS, f"no {tap}: no Activ under the {rail} rail {self.template.box(self.rails[rail])}")
                continue
            reasons = []
            for polygon in candidates:
                diffusion = db.Region(polygon)
                where = f"Activ {self.template.box(polygon.bbox())}"
                if in_nwell:
                    if not (diffusion - nwell).is_empty():
                        reasons.append(f"{where} is not inside NWell")
                        continue
                    if not (diffusion & psd).is_empty():
                        reasons.append(f"{where} is under pSD")
                        continue
                else:
                    if not (diffusion - psd).is_empty():
                        reasons.append(f"{where} is not inside pSD")
                        continue
                    if not (diffusion & nwell).is_empty():
                        reasons.append(f"{where} overlaps NWell")
                        continue
                if contacts.inside(diffusion).inside(rail_metal).is_empty():
                    reasons.append(f"{where} has no Cont under the {rail} rail metal")
                    continue
                break
            else:
                self.fail(TAPS, f"no {tap} under the {rail} rail: " + "; ".join(reasons))

    # signal metal1

    def check_signal_metal1(self):
        template = self.template
        tracks = {track * template.metal1_pitch for track in template.signal_tracks}
        for polygon in self.drawn(METAL1):
            if not self.rail_nets.interacting(db.Region(polygon)).is_empty():
                continue
            box = polygon.bbox()
            if not polygon.is_box():
                self.fail(TRACKS, f"signal Metal1 polygon within {template.box(box)} is not a box,"
                                  " so it cannot be judged as a wire or a strap")
                continue
            if box.width() <= box.height():
                continue
            if (box.bottom + box.top) / 2 not in tracks:
                self.fail(TRACKS, f"horizontal Metal1 {template.box(box)} is centred on"
                                  f" y = {(box.bottom + box.top) * template.database_unit / 2:.4f} um,"
                                  " which is not a signal track")

        signal = self.metal1.not_interacting(db.Region(list(self.rails.values())))
        for pair in signal.separation_check(self.rail_nets, template.metal1_space).each():
            rail = "VSS" if pair.second.bbox().center().y < self.height / 2 else "VDD"
            self.fail(SPACING, f"signal Metal1 edge {template.point(pair.first.p1.x, pair.first.p1.y)} to"
                               f" {template.point(pair.first.p2.x, pair.first.p2.y)} is {template.um(pair.distance())} um"
                               f" from the {rail} rail net, rule {template.um(template.metal1_space)} um")
