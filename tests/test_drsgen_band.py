import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
CASES = ROOT / "tests" / "cases" / "drsgen"
TEMPLATE = ROOT / "template" / "sg13g2_slice.toml"
CELL = "drs_test_band_1"
# the rlimit bounds every solve, so this only catches a hang
TIMEOUT = 600

ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def transistors(schematic):
    models = re.findall(r"^M\S+(?:\s+\S+){4}\s+(\S+)", schematic.read_text(), re.MULTILINE)
    assert models, f"{schematic} holds no transistors"
    return {"nmos": sum("nmos" in model for model in models), "pmos": sum("pmos" in model for model in models)}


class Drawn:
    def __init__(self, gds):
        self.layout = db.Layout()
        self.layout.read(str(gds))
        tops = self.layout.top_cells()
        assert len(tops) == 1, f"{gds} holds {len(tops)} top cells"
        self.top = tops[0]
        self.dbu = self.layout.dbu
        boundary = self.region(BOUNDARY).bbox()
        assert boundary.left == 0 and boundary.bottom == 0, f"{gds}: the cell boundary is not at the origin"
        self.width = boundary.width()

        # nets over Metal1, Via1 and Metal2, named by the Metal1 labels
        self.nets = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.metal1 = self.nets.make_layer(self.layout.layer(*METAL1), "metal1")
        via1 = self.nets.make_layer(self.layout.layer(*VIA1), "via1")
        metal2 = self.nets.make_layer(self.layout.layer(*METAL2), "metal2")
        labels = self.nets.make_text_layer(self.layout.layer(*METAL1_TEXT), "labels")
        for layer in (self.metal1, via1, metal2):
            self.nets.connect(layer)
        self.nets.connect(self.metal1, via1)
        self.nets.connect(via1, metal2)
        self.nets.connect(self.metal1, labels)
        self.nets.extract_netlist()

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def units(self, um):
        return round(um / self.dbu)

    # the net of the Metal1 under a point, as (name, cluster), or None
    def net_at(self, x, y):
        net = self.nets.probe_net(self.metal1, db.Point(x, y))
        return None if net is None else (net.expanded_name(), net.cluster_id)


@pytest.fixture(scope="module")
def band_cell(tmp_path_factory):
    drsgen = BUILD / "drsgen"
    assert drsgen.is_file(), f"{drsgen} is not built"
    folder = tmp_path_factory.mktemp("band")
    gds = folder / f"{CELL}.gds"
    result = subprocess.run(
        [str(drsgen), "--template", str(TEMPLATE), "--cell", str(CASES / CELL), "--gds", str(gds),
         "--lef", str(folder / f"{CELL}.lef")],
        capture_output=True, text=True, timeout=TIMEOUT)
    assert result.returncode == 0, result.stdout + result.stderr
    return Drawn(gds)


@pytest.fixture(scope="module")
def template():
    return read_toml(TEMPLATE)


@pytest.fixture(scope="module")
def band():
    bands = read_toml(CASES / CELL / f"{CELL}.toml")["band"]
    assert len(bands) == 1
    return bands[0]


# each rail crosses the centre line on its own track, between the two tracks of the side net
def test_band_crosses_on_its_tracks(band_cell, template, band):
    pitch = template["row"]["metal1_pitch"]
    centre = band_cell.width // 2

    def crossing(track):
        net = band_cell.net_at(centre, band_cell.units(track * pitch))
        assert net is not None, f"no Metal1 on track {track} at the centre line"
        return net

    rails = [crossing(track) for track in band["tracks"]]
    sides = [crossing(track) for track in band["side_tracks"]]
    assert [name for name, _ in rails] == band["pair"]
    assert [name for name, _ in sides] == [band["side"]] * 2
    assert sides[0][1] == sides[1][1], f"the two crossings of {band['side']} are separate pieces"
    assert len({cluster for _, cluster in rails + sides}) == 3


def test_nwell_dips_under_the_band(band_cell, template):
    nwell = band_cell.region(NWELL)
    assert not nwell.is_empty()
    pitch = band_cell.units(template["row"]["metal2_pitch"])

    def bottom(x):
        column = nwell & db.Region(db.Box(x - 1, 0, x + 1, band_cell.units(template["row"]["height"])))
        assert not column.is_empty(), f"no NWell at x = {x * band_cell.dbu:.3f} um"
        return column.bbox().bottom

    assert bottom(band_cell.width // 2) == band_cell.units(template["nwell"]["band_bottom"])
    for x in (pitch // 2, band_cell.width - pitch // 2):
        assert bottom(x) == band_cell.units(template["nwell"]["bottom"])
    assert nwell.bbox().bottom == band_cell.units(template["nwell"]["band_bottom"])

    # the dip stops short of the n diffusion
    n_row = db.Region(db.Box(0, band_cell.units(template["devices"]["nmos_bottom"]), band_cell.width,
                             band_cell.units(template["devices"]["nmos_top_max"])))
    assert (nwell & band_cell.region(ACTIV) & n_row).is_empty()


# a poly line of a column with a PMOS only must not reach the n diffusion, where it would make a gate
def test_gates_are_the_schematic_transistors(band_cell, template):
    count = transistors(CASES / CELL / f"{CELL}.spice")
    assert count["nmos"] < count["pmos"], "the cell needs columns with a PMOS only"
    gates = list((band_cell.region(GATPOLY) & band_cell.region(ACTIV)).merged().each())
    split = band_cell.units(template["devices"]["psd_bottom"])
    nmos = [gate for gate in gates if gate.bbox().top <= split]
    pmos = [gate for gate in gates if gate.bbox().bottom >= split]
    assert len(nmos) + len(pmos) == len(gates)
    assert {"nmos": len(nmos), "pmos": len(pmos)} == count
