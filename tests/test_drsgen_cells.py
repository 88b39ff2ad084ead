import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from drsgen_drawn import METAL1, TEMPLATE, generate


def metal1_min_area():
    with open(TEMPLATE, "rb") as stream:
        return tomllib.load(stream)["wires"]["metal1_min_area"]


def small_pieces(path, minimum):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} holds {len(tops)} top cells, not one")
    region = db.Region(tops[0].begin_shapes_rec(layout.layer(*METAL1))).merged()
    if region.is_empty():
        raise ValueError(f"{path} has no Metal1")
    limit = round(minimum / layout.dbu**2)
    return sorted(polygon.area() * layout.dbu**2 for polygon in region.each() if polygon.area() < limit)


# the pads of A2, A1 and B can stand on one track, where the lone pad of A1 has no room to grow
def test_lone_pad_meets_minimum_area(tmp_path):
    gds = generate("drs_test_aoi21", tmp_path)
    assert small_pieces(gds, metal1_min_area()) == []


# the measurement itself

def planted(folder, height):
    layout = db.Layout()
    layout.dbu = 0.001
    shapes = layout.create_cell("planted").shapes(layout.layer(*METAL1))
    shapes.insert(db.DBox(0.0, 0.0, 2.0, 0.44))
    shapes.insert(db.DBox(1.0, 1.0, 1.16, 1.0 + height))
    path = folder / "planted.gds"
    layout.write(str(path))
    return path


def test_piece_just_under_minimum_found(tmp_path):
    pieces = small_pieces(planted(tmp_path, 0.56), metal1_min_area())
    assert pieces == [pytest.approx(0.0896)]


def test_piece_just_over_minimum_passes(tmp_path):
    assert small_pieces(planted(tmp_path, 0.565), metal1_min_area()) == []


def test_missing_stream_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        small_pieces(tmp_path / "absent.gds", metal1_min_area())


def test_stream_without_metal1_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError):
        small_pieces(tmp_path / "empty.gds", metal1_min_area())


def test_garbled_stream_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(RuntimeError):
        small_pieces(garbled, metal1_min_area())
