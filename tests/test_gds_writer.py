import math
import os
import re
import struct
import subprocess
from collections import Counter
from decimal import Decimal
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", REPOSITORY / "build" / "cmake"))

HEADER = 0x0002
BGNLIB = 0x0102
LIBNAME = 0x0206
UNITS = 0x0305
ENDLIB = 0x0400
BGNSTR = 0x0502
STRNAME = 0x0606
ENDSTR = 0x0700
BOUNDARY = 0x0800
SREF = 0x0A00
TEXT = 0x0C00
LAYER = 0x0D02
DATATYPE = 0x0E02
XY = 0x1003
ENDEL = 0x1100
SNAME = 0x1206
TEXTTYPE = 0x1602
STRING = 0x1906
STRANS = 0x1A01
ANGLE = 0x1C05

STRING_RECORDS = {LIBNAME, STRNAME, SNAME, STRING}


def find_program(name):
    path = BUILD / "tests" / name
    if not path.is_file() or not os.access(path, os.X_OK):
        pytest.fail(f"{path} is missing; build the project (make tools) or set DRS_BUILD")
    return path


def run_program(name, *arguments):
    program = find_program(name)
    result = subprocess.run([str(program), *map(str, arguments)], capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        pytest.fail(f"{program.name} exited with {result.returncode}: {result.stderr.strip()}")


@pytest.fixture(scope="module")
def gds_sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    stream = folder / "sample.gds"
    manifest = folder / "sample.txt"
    run_program("gds_sample", stream, manifest)
    return stream, manifest


@pytest.fixture(scope="module")
def lef_sample(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    lef = folder / "sample.lef"
    manifest = folder / "sample.txt"
    run_program("lef_sample", lef, manifest)
    return lef, manifest


# gds manifest

def parse_point(text):
    x, y = text.split(",")
    return int(x), int(y)


def parse_gds_manifest(text):
    manifest = {"library": None, "cells": [], "boundaries": Counter(), "labels": Counter(),
                "references": Counter()}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            keyword = fields[0] if fields else ""
            if keyword == "library" and len(fields) == 4 and manifest["library"] is None:
                manifest["library"] = (fields[1], float(fields[2]), float(fields[3]))
            elif keyword == "cell" and len(fields) == 2:
                manifest["cells"].append(fields[1])
            elif keyword == "boundary" and len(fields) >= 8:
                points = tuple(parse_point(field) for field in fields[4:])
                manifest["boundaries"][(fields[1], int(fields[2]), int(fields[3]), points)] += 1
            elif keyword == "label" and len(fields) >= 7:
                cell, layer, texttype, x, y = fields[1], int(fields[2]), int(fields[3]), int(fields[4]), int(fields[5])
                label = line.split(None, 6)[6]
                manifest["labels"][(cell, layer, texttype, x, y, label)] += 1
            elif keyword == "reference" and len(fields) == 7:
                mirror = {"0": False, "1": True}[fields[5]]
                manifest["references"][(fields[1], fields[2], int(fields[3]), int(fields[4]), mirror,
                                        int(fields[6]))] += 1
            else:
                raise ValueError("unknown record")
        except (ValueError, KeyError, IndexError) as error:
            raise ValueError(f"manifest line {number} not understood: {line!r} ({error})") from None
    if manifest["library"] is None or not manifest["cells"]:
        raise ValueError("manifest holds no library or no cell")
    return manifest


def canonical_ring(points):
    # the same ring from any start point and in either direction
    points = list(points)
    candidates = []
    for ring in (points, points[::-1]):
        for start in range(len(ring)):
            candidates.append(tuple(ring[start:] + ring[:start]))
    return min(candidates)


# klayout side

def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    found = {"dbu": layout.dbu, "cells": [], "boundaries": Counter(), "labels": Counter(),
             "references": Counter(), "other": []}
    for cell in layout.each_cell():
        found["cells"].append(cell.name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    points = [(point.x, point.y) for point in shape.polygon.each_point_hull()]
                    if shape.polygon.holes() != 0:
                        found["other"].append((cell.name, str(shape)))
                    found["boundaries"][(cell.name, info.layer, info.datatype, canonical_ring(points))] += 1
                elif shape.is_text():
                    text = shape.text
                    if text.trans.rot != 0:
                        found["other"].append((cell.name, str(shape)))
                    found["labels"][(cell.name, info.layer, info.datatype, text.x, text.y, text.string)] += 1
                else:
                    found["other"].append((cell.name, str(shape)))
        for instance in cell.each_inst():
            transform = instance.cplx_trans
            if instance.is_regular_array() or transform.mag != 1 or not transform.is_ortho():
                found["other"].append((cell.name, str(instance)))
            trans = instance.trans
            found["references"][(cell.name, instance.cell.name, trans.disp.x, trans.disp.y, trans.is_mirror(),
                                 90 * trans.angle)] += 1
    return found


def compare_layout(found, manifest):
    assert found["other"] == [], f"shapes the sample never wrote: {found['other']}"
    assert sorted(found["cells"]) == sorted(manifest["cells"])

    expected_boundaries = Counter({(cell, layer, datatype, canonical_ring(points)): count
                                   for (cell, layer, datatype, points), count in manifest["boundaries"].items()})
    assert found["boundaries"] == expected_boundaries, (
        f"missing {expected_boundaries - found['boundaries']}, extra {found['boundaries'] - expected_boundaries}")
    assert found["labels"] == manifest["labels"], (
        f"missing {manifest['labels'] - found['labels']}, extra {found['labels'] - manifest['labels']}")
    assert found["references"] == manifest["references"], (
        f"missing {manifest['references'] - found['references']}, "
        f"extra {found['references'] - manifest['references']}")


# record walk, for what a reader forgives

def read_records(path):
    data = Path(path).read_bytes()
    records = []
    offset = 0
    while offset < len(data):
        if offset + 4 > len(data):
            raise ValueError(f"truncated record header at byte {offset}")
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4 or length % 2 != 0 or offset + length > len(data):
            raise ValueError(f"record 0x{kind:04x} at byte {offset} has length {length}")
        records.append((kind, data[offset + 4:offset + length]))
        offset += length
        if kind == ENDLIB:
            break
    if not records or records[-1][0] != ENDLIB:
        raise ValueError("stream ends without ENDLIB")
    if offset != len(data):
        raise ValueError(f"{len(data) - offset} bytes after ENDLIB")
    return records


def decode_real(payload):
    bits = struct.unpack(">Q", payload)[0]
    sign = -1 if bits >> 63 else 1
    exponent = (bits >> 56) & 0x7F
    mantissa = bits & ((1 << 56) - 1)
    return sign * math.ldexp(mantissa, 4 * (exponent - 64) - 56)


def decode_string(payload):
    if len(payload) % 2 != 0:
        raise ValueError("string record of odd length")
    text = payload.decode("ascii")
    if text.endswith("\0"):
        text = text[:-1]
        if len(text) % 2 == 0:
            raise ValueError(f"string {text!r} padded although its length is even")
    if "\0" in text:
        raise ValueError(f"string {text!r} holds a NUL")
    return text


def walk_stream(path):
    records = read_records(path)
    kinds = [kind for kind, _ in records]
    if kinds[:4] != [HEADER, BGNLIB, LIBNAME, UNITS]:
        raise ValueError(f"stream starts with {[hex(kind) for kind in kinds[:4]]}")
    walked = {"version": struct.unpack(">h", records[0][1])[0], "library": decode_string(records[2][1]),
              "units": (decode_real(records[3][1][:8]), decode_real(records[3][1][8:])), "cells": [],
              "boundaries": Counter(), "labels": Counter(), "references": Counter()}

    position = 4
    cell = None
    element = None
    while records[position][0] != ENDLIB:
        kind, payload = records[position]
        position += 1
        if kind in STRING_RECORDS:
            payload = decode_string(payload)
        if kind == BGNSTR:
            cell = None
        elif kind == STRNAME:
            cell = payload
            walked["cells"].append(cell)
        elif kind in (BOUNDARY, TEXT, SREF):
            element = {"kind": kind}
        elif kind in (LAYER, DATATYPE, TEXTTYPE, STRANS):
            element[kind] = struct.unpack(">H", payload)[0]
        elif kind == ANGLE:
            element[kind] = decode_real(payload)
        elif kind in (STRING, SNAME):
            element[kind] = payload
        elif kind == XY:
            values = struct.unpack(f">{len(payload) // 4}i", payload)
            element[kind] = tuple(zip(values[0::2], values[1::2]))
        elif kind == ENDEL:
            points = element[XY]
            if element["kind"] == BOUNDARY:
                if points[0] != points[-1]:
                    raise ValueError(f"boundary in {cell} is not closed: {points}")
                walked["boundaries"][(cell, element[LAYER], element[DATATYPE], points[:-1])] += 1
            elif element["kind"] == TEXT:
                (x, y), = points
                walked["labels"][(cell, element[LAYER], element[TEXTTYPE], x, y, element[STRING])] += 1
            else:
                (x, y), = points
                mirror = bool(element.get(STRANS, 0) & 0x8000)
                if element.get(STRANS, 0) & 0x7FFF:
                    raise ValueError(f"reference in {cell} sets STRANS bits other than reflection")
                if ANGLE in element and (STRANS not in element or element[ANGLE] == 0):
                    raise ValueError(f"reference in {cell} has a redundant or orphan ANGLE")
                angle = element.get(ANGLE, 0.0)
                if angle != int(angle):
                    raise ValueError(f"reference in {cell} has angle {angle}")
                walked["references"][(cell, element[SNAME], x, y, mirror, int(angle))] += 1
            element = None
        elif kind == ENDSTR:
            cell = None
        else:
            raise ValueError(f"unexpected record 0x{kind:04x} in {cell}")
    return walked


def test_sample_reads_back_through_klayout(gds_sample):
    stream, manifest_path = gds_sample
    manifest = parse_gds_manifest(manifest_path.read_text())
    found = read_gds(stream)

    assert found["dbu"] == pytest.approx(0.001, rel=1e-12)
    compare_layout(found, manifest)

    counted = sum(manifest["boundaries"].values()), sum(manifest["labels"].values()), \
        sum(manifest["references"].values())
    print(f"compared {counted[0]} boundaries, {counted[1]} labels and {counted[2]} references")
    assert counted[0] >= 7 and counted[1] >= 4 and counted[2] == 8


def test_sample_covers_every_orientation_and_a_polygon(gds_sample):
    manifest = parse_gds_manifest(gds_sample[1].read_text())
    orientations = {(mirror, angle) for (_, _, _, _, mirror, angle) in manifest["references"]}
    assert orientations == {(mirror, angle) for mirror in (False, True) for angle in (0, 90, 180, 270)}
    assert any(len(points) > 4 for (_, _, _, points) in manifest["boundaries"])
    assert len({(layer, datatype) for (_, layer, datatype, _) in manifest["boundaries"]}) >= 5


def test_stream_records_match_manifest(gds_sample):
    stream, manifest_path = gds_sample
    manifest = parse_gds_manifest(manifest_path.read_text())
    walked = walk_stream(stream)

    name, user_units, meters = manifest["library"]
    assert walked["version"] == 600
    assert walked["library"] == name
    assert walked["units"] == (user_units, meters)
    assert walked["units"] == (0.001, 1e-9)
    assert walked["cells"] == manifest["cells"]

    # points in the order written, not a normalised ring
    assert walked["boundaries"] == manifest["boundaries"]
    assert walked["labels"] == manifest["labels"]
    assert walked["references"] == manifest["references"]


def test_missing_program_fails():
    with pytest.raises(pytest.fail.Exception):
        find_program("no_such_program")


@pytest.mark.parametrize("line", [
    "boundary sample_leaf 8 x 0,0 1,0 1,1 0,1",
    "boundary sample_leaf 8 0 0,0 1,0 1;1 0,1",
    "reference sample_top sample_leaf 0 0 2 90",
    "polygon sample_leaf 8 0 0,0",
    "label sample_leaf 8 25 10",
])
def test_garbled_manifest_fails(line):
    with pytest.raises(ValueError):
        parse_gds_manifest(f"library LIB 0.001 1e-09\ncell sample_leaf\n{line}\n")


def test_empty_manifest_fails():
    with pytest.raises(ValueError):
        parse_gds_manifest("")


def test_truncated_stream_fails(gds_sample, tmp_path):
    stream = tmp_path / "truncated.gds"
    stream.write_bytes(gds_sample[0].read_bytes()[:300])
    with pytest.raises(RuntimeError):
        read_gds(stream)
    with pytest.raises(ValueError):
        walk_stream(stream)


def test_moved_point_is_caught(gds_sample):
    stream, manifest_path = gds_sample
    text = manifest_path.read_text()
    moved = text.replace(" 800,200 200,200 ", " 800,201 200,201 ", 1)
    assert moved != text
    with pytest.raises(AssertionError):
        compare_layout(read_gds(stream), parse_gds_manifest(moved))


def test_flipped_mirror_is_caught(gds_sample):
    stream, manifest_path = gds_sample
    text = manifest_path.read_text()
    flipped = re.sub(r"^(reference \S+ \S+ \S+ \S+) 0 90$", r"\1 1 90", text, count=1, flags=re.M)
    assert flipped != text
    with pytest.raises(AssertionError):
        compare_layout(read_gds(stream), parse_gds_manifest(flipped))


def test_unclosed_boundary_is_caught(gds_sample, tmp_path):
    data = bytearray(gds_sample[0].read_bytes())
    records = read_records(gds_sample[0])
    offset = 0
    for kind, payload in records:
        if kind == XY and len(payload) > 8:
            last_x = offset + 4 + len(payload) - 8
            data[last_x:last_x + 4] = struct.pack(">i", struct.unpack(">i", data[last_x:last_x + 4])[0] + 1)
            break
        offset += 4 + len(payload)
    stream = tmp_path / "unclosed.gds"
    stream.write_bytes(bytes(data))
    with pytest.raises(ValueError, match="not closed"):
        walk_stream(stream)


# lef

MICRONS = re.compile(r"^-?(0|[1-9][0-9]*)(\.[0-9]{0,2}[1-9])?$")


def microns_to_nm(token):
    if not MICRONS.match(token) or token in ("-0",):
        raise ValueError(f"{token!r} is not a micron value with up to three decimals and no trailing zero")
    value = Decimal(token) * 1000
    if value != value.to_integral_value():
        raise ValueError(f"{token!r} is not on the 1 nm grid")
    return int(value)


class Tokens:
    def __init__(self, text):
        self.words = text.split()
        self.position = 0

    def next(self):
        if self.position >= len(self.words):
            raise ValueError("LEF ends early")
        word = self.words[self.position]
        self.position += 1
        return word

    def expect(self, *words):
        for word in words:
            found = self.next()
            if found != word:
                raise ValueError(f"expected {word!r}, found {found!r} at token {self.position}")

    def statement(self):
        words = []
        while True:
            word = self.next()
            if word == ";":
                return words
            words.append(word)


def parse_geometry(tokens, end_word):
    rects = []
    layer = None
    while True:
        word = tokens.next()
        if word == end_word:
            return rects
        if word == "LAYER":
            (layer,) = tokens.statement()
        elif word == "RECT" and layer is not None:
            values = tokens.statement()
            if len(values) != 4:
                raise ValueError(f"RECT with {len(values)} values")
            x0, y0, x1, y1 = map(microns_to_nm, values)
            rects.append((layer, (x0, y0, x1, y1)))
        else:
            raise ValueError(f"unexpected {word!r} in geometry")


def parse_lef(text):
    tokens = Tokens(text)
    tokens.expect("VERSION", "5.8", ";", "BUSBITCHARS", '"[]"', ";", "DIVIDERCHAR", '"/"', ";")
    tokens.expect("UNITS", "DATABASE", "MICRONS", "1000", ";", "END", "UNITS")
    tokens.expect("MACRO")
    macro = {"name": tokens.next(), "pins": {}, "obs": [], "symmetry": "", "site": ""}

    while True:
        word = tokens.next()
        if word == "END":
            tokens.expect(macro["name"])
            break
        if word == "PIN":
            name = tokens.next()
            pin = {"abutment": False}
            while True:
                key = tokens.next()
                if key == "DIRECTION":
                    (pin["direction"],) = tokens.statement()
                elif key == "USE":
                    (pin["use"],) = tokens.statement()
                elif key == "SHAPE":
                    if tokens.statement() != ["ABUTMENT"]:
                        raise ValueError(f"pin {name}: unknown SHAPE")
                    pin["abutment"] = True
                elif key == "PORT":
                    pin["rects"] = parse_geometry(tokens, "END")
                elif key == "END":
                    tokens.expect(name)
                    break
                else:
                    raise ValueError(f"pin {name}: unexpected {key!r}")
            if name in macro["pins"] or {"direction", "use", "rects"} - pin.keys():
                raise ValueError(f"pin {name} repeated or incomplete")
            macro["pins"][name] = pin
        elif word == "OBS":
            macro["obs"] = parse_geometry(tokens, "END")
        elif word in ("CLASS", "SITE"):
            (macro[word.lower()],) = tokens.statement()
        elif word == "SYMMETRY":
            macro["symmetry"] = " ".join(tokens.statement())
        elif word == "ORIGIN":
            macro["origin"] = tuple(map(microns_to_nm, tokens.statement()))
        elif word == "FOREIGN":
            foreign = tokens.statement()
            if len(foreign) != 3:
                raise ValueError("FOREIGN needs a name and a point")
            macro["foreign"] = (foreign[0], *map(microns_to_nm, foreign[1:]))
        elif word == "SIZE":
            width, by, height = tokens.statement()
            if by != "BY":
                raise ValueError("SIZE without BY")
            macro["size"] = (microns_to_nm(width), microns_to_nm(height))
        else:
            raise ValueError(f"unexpected {word!r} in macro")

    tokens.expect("END", "LIBRARY")
    if tokens.position != len(tokens.words):
        raise ValueError("text after END LIBRARY")
    return macro


def parse_lef_manifest(text):
    manifest = {"pins": {}, "obs": Counter()}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if fields[0] == "macro" and len(fields) == 8:
                manifest["name"], manifest["class"], manifest["site"] = fields[1:4]
                manifest["size"] = tuple(map(int, fields[4:8]))
            elif fields[0] == "symmetry":
                manifest["symmetry"] = " ".join(fields[1:])
            elif fields[0] == "pin" and len(fields) == 10:
                name, direction, use, abutment, layer = fields[1:6]
                pin = manifest["pins"].setdefault(name, {"direction": direction, "use": use,
                                                         "abutment": {"0": False, "1": True}[abutment],
                                                         "rects": Counter()})
                if (pin["direction"], pin["use"]) != (direction, use):
                    raise ValueError("pin attributes differ between lines")
                pin["rects"][(layer, tuple(map(int, fields[6:10])))] += 1
            elif fields[0] == "obs" and len(fields) == 6:
                manifest["obs"][(fields[1], tuple(map(int, fields[2:6])))] += 1
            else:
                raise ValueError("unknown record")
        except (ValueError, KeyError, IndexError) as error:
            raise ValueError(f"manifest line {number} not understood: {line!r} ({error})") from None
    if "name" not in manifest or not manifest["pins"]:
        raise ValueError("manifest holds no macro or no pin")
    return manifest


def read_lef(path):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.pin_property_name = "pin"
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)

    found = {"dbu": layout.dbu, "cells": [cell.name for cell in layout.each_cell()], "pins": Counter(),
             "obs": Counter(), "labels": set(), "outline": [], "other": []}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            name = layout.get_info(index).name
            for shape in cell.shapes(index).each():
                if name == "OUTLINE" and shape.is_box():
                    box = shape.box
                    found["outline"].append((box.left, box.bottom, box.right, box.top))
                elif name.endswith(".PIN") and shape.is_box():
                    box = shape.box
                    found["pins"][(shape.property("pin"), name[:-4],
                                   (box.left, box.bottom, box.right, box.top))] += 1
                elif name.endswith(".OBS") and shape.is_box():
                    box = shape.box
                    found["obs"][(name[:-4], (box.left, box.bottom, box.right, box.top))] += 1
                elif name.endswith(".LABEL") and shape.is_text():
                    found["labels"].add(shape.text.string)
                else:
                    found["other"].append((name, str(shape)))
    return found


def test_lef_reads_back_through_klayout(lef_sample):
    lef, manifest_path = lef_sample
    manifest = parse_lef_manifest(manifest_path.read_text())
    found = read_lef(lef)

    assert found["dbu"] == pytest.approx(0.001, rel=1e-12)
    assert found["cells"] == [manifest["name"]]
    assert found["other"] == []
    x0, y0, x1, y1 = manifest["size"]
    assert found["outline"] == [(0, 0, x1 - x0, y1 - y0)]

    expected_pins = Counter()
    for name, pin in manifest["pins"].items():
        for (layer, box), count in pin["rects"].items():
            expected_pins[(name, layer, box)] += count
    assert found["pins"] == expected_pins
    assert found["obs"] == manifest["obs"]
    assert found["labels"] == set(manifest["pins"])
    print(f"compared {sum(expected_pins.values())} pin rectangles and {sum(manifest['obs'].values())} obstructions")


def test_lef_statements_match_manifest(lef_sample):
    lef, manifest_path = lef_sample
    manifest = parse_lef_manifest(manifest_path.read_text())
    macro = parse_lef(lef.read_text())

    assert macro["name"] == manifest["name"]
    assert macro["class"] == manifest["class"]
    assert macro["site"] == manifest["site"]
    assert macro["symmetry"] == manifest["symmetry"]
    assert macro["origin"] == (0, 0)
    assert macro["foreign"] == (manifest["name"], 0, 0)
    x0, y0, x1, y1 = manifest["size"]
    assert macro["size"] == (x1 - x0, y1 - y0)

    assert list(macro["pins"]) == list(manifest["pins"])
    for name, pin in macro["pins"].items():
        expected = manifest["pins"][name]
        assert (pin["direction"], pin["use"], pin["abutment"]) == \
            (expected["direction"], expected["use"], expected["abutment"]), name
        assert Counter(pin["rects"]) == expected["rects"], name
    assert Counter(macro["obs"]) == manifest["obs"]


@pytest.mark.parametrize("change", [
    ("END LIBRARY", ""),
    ("RECT 1.5 0.63", "RECT 1.50 0.63"),
    ("DIRECTION OUTPUT ;", "DIRECTION OUTPUT ; TAPER DEFAULT ;"),
    ("SIZE 1.92 BY", "SIZE 1.92 X"),
    ("RECT 0.4 0.42 1.3 0.58 ;", "RECT 0.4 0.42 1.3 ;"),
])
def test_garbled_lef_fails(lef_sample, change):
    text = lef_sample[0].read_text()
    garbled = text.replace(*change)
    assert garbled != text
    with pytest.raises(ValueError):
        parse_lef(garbled)


def test_truncated_lef_fails_in_klayout(lef_sample, tmp_path):
    lef = tmp_path / "truncated.lef"
    lef.write_text(lef_sample[0].read_text()[:700])
    with pytest.raises(RuntimeError):
        read_lef(lef)


def test_garbled_lef_manifest_fails():
    with pytest.raises(ValueError):
        parse_lef_manifest("macro m CORE CoreSite 0 0 10 10\npin A INPUT SIGNAL 2 Metal1 0 0 1 1\n")
    with pytest.raises(ValueError):
        parse_lef_manifest("")
