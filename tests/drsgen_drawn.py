"""Runs drsgen on a cell of tests/cases/drsgen and reads back what it drew, for the drsgen tests."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import klayout.db as db

from template_check import ACTIV, METAL1, NWELL
from template_check import PR_BOUNDARY as BOUNDARY

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("DRS_BUILD", ROOT / "build" / "cmake"))
if not BUILD.is_absolute():
    BUILD = ROOT / BUILD
CASES = ROOT / "tests" / "cases" / "drsgen"
TEMPLATE = ROOT / "template" / "sg13g2_slice.toml"
# the rlimit bounds every solve, so this only catches a hang
TIMEOUT = 600

GATPOLY = (5, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)


def read_toml(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def transistors(schematic):
    models = re.findall(r"^M\S+(?:\s+\S+){4}\s+(\S+)", schematic.read_text(), re.MULTILINE)
    assert models, f"{schematic} holds no transistors"
    return {"nmos": sum("nmos" in model for model in models), "pmos": sum("pmos" in model for model in models)}


def run_drsgen(cell, folder):
    """drsgen on tests/cases/drsgen/CELL, writing CELL.gds and CELL.lef into folder; the finished process"""
    drsgen = BUILD / "drsgen"
    assert drsgen.is_file(), f"{drsgen} is not built"
    return subprocess.run(
        [str(drsgen), "--template", str(TEMPLATE), "--cell", str(CASES / cell), "--gds", str(folder / f"{cell}.gds"),
         "--lef", str(folder / f"{cell}.lef")],
        capture_output=True, text=True, timeout=TIMEOUT)


def generate(cell, folder):
    result = run_drsgen(cell, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / f"{cell}.gds"


class Drawn:
    def __init__(self, gds):
        self.path = gds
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
        self.via1 = self.nets.make_layer(self.layout.layer(*VIA1), "via1")
        self.metal2 = self.nets.make_layer(self.layout.layer(*METAL2), "metal2")
        labels = self.nets.make_text_layer(self.layout.layer(*METAL1_TEXT), "labels")
        for layer in (self.metal1, self.via1, self.metal2):
            self.nets.connect(layer)
        self.nets.connect(self.metal1, self.via1)
        self.nets.connect(self.via1, self.metal2)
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

    # the shapes of a named net on Metal1, Via1 and Metal2
    def net_shapes(self, name):
        circuit = next(self.nets.netlist().each_circuit_top_down())
        net = circuit.net_by_name(name)
        assert net is not None, f"no net {name} is labelled"
        return {layer: self.nets.shapes_of_net(net, region, True).merged()
                for layer, region in (("metal1", self.metal1), ("via1", self.via1), ("metal2", self.metal2))}

    # the shapes of net first, mirrored about the centre line, less those of net second, and the reverse
    def mirror_mismatch(self, first, second):
        flip = db.Trans(db.Trans.M90, self.width, 0)
        ours, theirs = self.net_shapes(first), self.net_shapes(second)
        return {layer: (ours[layer].transformed(flip) ^ theirs[layer]).area() for layer in ours}
