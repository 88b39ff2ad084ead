import math
import os
import random
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parent.parent
RAILCHECK = REPOSITORY / "scripts" / "railcheck.py"
GDS_FOLDER = Path(os.environ.get("DRS_GDS", REPOSITORY / "build" / "gds"))
KIT_FILE = Path("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")

METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)
CELL = "rails"

# kit coefficients for the hand calculations, copied from
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, section extract,
# nominal variant (), group "# metal1" and "# metal2"
METAL1_AREA = 35.015       # defaultareacap allm1 metal1, aF/um^2
METAL1_FRINGE = 39.585     # defaultperimeter allm1 metal1, aF/um
METAL1_SIDEWALL = 28.735   # defaultsidewall allm1 metal1, aF
METAL1_OFFSET = -0.057     # defaultsidewall allm1 metal1, um
METAL2_AREA = 18.180       # defaultareacap allm2 metal2, aF/um^2
METAL2_FRINGE = 34.798     # defaultperimeter allm2 metal2, aF/um
METAL2_SIDEWALL = 40.981   # defaultsidewall allm2 metal2, aF
METAL2_OFFSET = -0.033     # defaultsidewall allm2 metal2, um
# group "# metal2->metal1": defaultoverlap allm2 metal2 allm1 metal1, aF/um^2
METAL2_OVER_METAL1 = 67.225
# groups "# metal1->nwell" and "# metal2->nwell": defaultoverlap and
# defaultsideoverlap allm1 metal1 nwell well (allm2 metal2 nwell well)
METAL1_AREA_NWELL = 35.015     # aF/um^2
METAL1_FRINGE_NWELL = 39.585   # aF/um
METAL2_AREA_NWELL = 18.180     # aF/um^2
METAL2_FRINGE_NWELL = 34.798   # aF/um
# FRINGE_MULT of Magic's extract/ExtTech.c, per um for an area coefficient in aF/um^2
FRINGE_MULT = 0.02


def remaining_fringe(area, spacing):
    return 2.0 / math.pi * math.atan(area * FRINGE_MULT * spacing)


# planted layouts (nm); rail 0 is drawn at x > 0 and rail 1 is its mirror about x = 0

class Slice:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top):
        self.shapes.append((layer, db.Box(left, bottom, right, top)))

    def polygon(self, layer, *points):
        self.shapes.append((layer, db.Polygon([db.Point(x, y) for x, y in points])))

    def label(self, name, x, y):
        self.labels.append((name, x, y))

    def write(self, path, name=CELL):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        for layer, box in self.shapes:
            cell.shapes(layout.layer(*layer)).insert(box)
        for text, x, y in self.labels:
            cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(text, db.Trans(db.Point(x, y))))
        layout.write(str(path))
        return path


class Rail:
    def __init__(self, side):
        self.side = side
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        if self.side < 0:
            left, right = -right, -left
        self.shapes.append((layer, left, bottom, right, top))

    def via(self, x, y):
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(METAL1, x - 145, y - 105, x + 145, y + 105)
        self.box(METAL2, x - 100, y - 145, x + 100, y + 145)

    def draw(self, target):
        for shape in self.shapes:
            target.box(*shape)


def rail(side, metal1_extension=0, metal2_extension=0, stub=0, extra_via=False, growth=None):
    drawn = Rail(side)
    # track 2 (y 0.84 um) from x 1.0 to 4.0, metal2 up to track 7, back to x 2.0
    drawn.box(METAL1, 920, 760, 4080, 920)
    if growth == "wire":
        drawn.box(METAL1, 850, 760, 920, 920)
    elif growth == "pad":
        drawn.box(METAL1, 4145, 760, 4215, 920)
    drawn.via(4000, 840)
    drawn.box(METAL2, 3900, 740, 4100, 3040 + metal2_extension)
    drawn.via(4000, 2940)
    drawn.box(METAL1, 1920 - metal1_extension, 2860, 4080, 3020)
    if stub:
        drawn.box(METAL1, 2920, 2860, 3080, 3020 + stub)
    if extra_via:
        drawn.via(4000, 1890)
    return drawn


def matched_slice(first=None, second=None):
    layout = Slice()
    (first or rail(1)).draw(layout)
    (second or rail(-1)).draw(layout)
    layout.label("R0", 1000, 840)
    layout.label("R1", -1000, 840)
    return layout


def neighbour(layout, side, length, spacing=300, name="N"):
    # metal1 wire below the track 2 wire of one rail
    left, right = 1200, 1200 + length
    if side < 0:
        left, right = -right, -left
    layout.box(METAL1, left, 760 - spacing - 160, right, 760 - spacing)
    layout.label(name, (left + right) // 2, 760 - spacing - 80)


# running the script

RAIL_LINE = re.compile(r"^rail (\S+): metal1 ([\d.]+) um, metal2 ([\d.]+) um, via1 (\d+),"
                       r" capacitance ([\d.]+) fF \(VDD ([\d.]+), VSS ([\d.]+), signal ([\d.]+)\)$")


class Result:
    def __init__(self, process):
        self.status = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.rails = {}
        for line in self.stdout.splitlines():
            match = RAIL_LINE.match(line)
            if match:
                name, metal1, metal2, vias, total, vdd, vss, signal = match.groups()
                self.rails[name] = {"metal1": float(metal1), "metal2": float(metal2), "via1": int(vias),
                                    "total": float(total), "vdd": float(vdd), "vss": float(vss),
                                    "signal": float(signal)}

    def verdict(self, pair="R0/R1"):
        for line in self.stdout.splitlines():
            if line.startswith(f"pair {pair} "):
                return line
        return None

    def __str__(self):
        return f"exit {self.status}\n{self.stdout}{self.stderr}"


def railcheck(*arguments, pdk_root=None):
    environment = dict(os.environ)
    if pdk_root is not None:
        environment["PDK_ROOT"] = str(pdk_root)
    process = subprocess.run([sys.executable, str(RAILCHECK), *map(str, arguments)],
                             capture_output=True, text=True, env=environment, timeout=300)
    return Result(process)


def check_pair(gds, pairs=("R0:R1",), cell=CELL, **options):
    return railcheck("--gds", gds, "--cell", cell, "--pairs", *pairs, **options)


def passes(result):
    assert result.status == 0, str(result)
    assert result.stdout.splitlines()[-1] == "railcheck PASS", str(result)


def fails_on(result, figure, pair="R0/R1"):
    assert result.status == 1, str(result)
    assert result.stdout.splitlines()[-1] == "railcheck FAIL", str(result)
    verdict = result.verdict(pair)
    assert verdict is not None and verdict.startswith(f"pair {pair} FAIL:"), str(result)
    assert figure in verdict, str(result)
    return verdict


def cannot_run(result, *words):
    assert result.status == 2, str(result)
    assert "railcheck PASS" not in result.stdout and "railcheck FAIL" not in result.stdout, str(result)
    for word in words:
        assert word in result.stderr, str(result)


# matched pair

def test_matched_pair_passes(tmp_path):
    result = check_pair(matched_slice().write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"] == result.rails["R1"]
    assert result.rails["R0"]["metal1"] == pytest.approx(5.000, abs=1e-9)
    assert result.rails["R0"]["metal2"] == pytest.approx(2.100, abs=1e-9)
    assert result.rails["R0"]["via1"] == 2
    assert result.verdict() == "pair R0/R1 PASS"


def test_generator_file_names_cell_and_pairs(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "rails.toml"
    generator.write_text('[cell]\nname = "rails"\npairs = [["R0", "R1"]]\n')
    passes(railcheck("--gds", gds, "--generator", generator))


# lengths

@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_metal1_two_nm_longer_fails(tmp_path, side):
    first, second = (rail(1, metal1_extension=2), rail(-1)) if side > 0 else (rail(1), rail(-1, metal1_extension=2))
    result = check_pair(matched_slice(first, second).write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "metal1 0.002 um apart")
    assert "via1" not in verdict and "metal2" not in verdict
    longer, shorter = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[longer]["metal1"] - result.rails[shorter]["metal1"] == pytest.approx(0.002, abs=1e-9)


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_metal2_two_nm_longer_fails(tmp_path, side):
    first, second = (rail(1, metal2_extension=2), rail(-1)) if side > 0 else (rail(1), rail(-1, metal2_extension=2))
    result = check_pair(matched_slice(first, second).write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "metal2 0.002 um apart")
    assert "metal1" not in verdict


@pytest.mark.parametrize("layer", ["metal1", "metal2"])
def test_one_nm_difference_passes(tmp_path, layer):
    options = {f"{layer}_extension": 1}
    result = check_pair(matched_slice(rail(1, **options)).write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"][layer] - result.rails["R1"][layer] == pytest.approx(0.001, abs=1e-9)


def test_overlapping_wires_count_once(tmp_path):
    # rail 0 draws its track 7 wire as two overlapping pieces
    drawn = rail(1)
    drawn.box(METAL1, 2920, 2860, 3580, 3020)
    result = check_pair(matched_slice(drawn).write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"] == result.rails["R1"]


def test_two_nm_stub_fails(tmp_path):
    result = check_pair(matched_slice(rail(1, stub=2)).write(tmp_path / "rails.gds"))
    fails_on(result, "metal1 0.002 um apart")


@pytest.mark.parametrize("growth", ["wire", "pad"])
def test_growth_on_both_rails_is_measured(tmp_path, growth):
    # a 0.07 um by 0.16 um metal1 piece on track 2 of each rail, grown from the
    # end of the wire or from the via pad, adds its 0.07 um to the length
    result = check_pair(matched_slice(rail(1, growth=growth), rail(-1, growth=growth)).write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"] == result.rails["R1"]
    assert result.rails["R0"]["metal1"] == pytest.approx(5.070, abs=1e-9)


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_growth_on_one_rail_fails(tmp_path, side):
    first, second = (rail(1, growth="wire"), rail(-1)) if side > 0 else (rail(1), rail(-1, growth="wire"))
    result = check_pair(matched_slice(first, second).write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "metal1 0.070 um apart")
    assert "metal2" not in verdict and "via1" not in verdict


@pytest.mark.parametrize("both", [True, False], ids=["both", "one"])
def test_odd_rectangle_is_measured(tmp_path, both):
    # a 0.32 um by 0.30 um piece standing 0.14 um above the track 2 wire adds
    # 0.32 * 0.14 / 0.16 = 0.28 um
    layout = matched_slice()
    layout.box(METAL1, 1500, 760, 1820, 1060)
    if both:
        layout.box(METAL1, -1820, 760, -1500, 1060)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    assert result.rails["R0"]["metal1"] == pytest.approx(5.280, abs=1e-9)
    if both:
        passes(result)
    else:
        fails_on(result, "metal1 0.280 um apart")


def beside_pad(side, widened):
    # a poly contact's pad (0.16 um by 0.26 um) at the node x 1.0 um, where the
    # track 2 wire starts; a widened rail also has a 0.04 um strip along the top
    # of its wire from x 0.92 um to 1.42 um, whose first 0.16 um lies under the pad
    drawn = rail(side)
    drawn.box(METAL1, 920, 710, 1080, 970)
    if widened:
        drawn.box(METAL1, 920, 920, 1420, 960)
    return drawn


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_widening_beside_pad_hand_calculation(tmp_path, side):
    # new wire only beside the pad: (1.42 - 1.08) * 0.04 / 0.16 = 0.085 um
    first, second = beside_pad(1, side > 0), beside_pad(-1, side < 0)
    result = check_pair(matched_slice(first, second).write(tmp_path / "rails.gds"))
    fails_on(result, "metal1 0.085 um apart")
    wider, plain = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[plain]["metal1"] == pytest.approx(5.000, abs=1e-9)
    assert result.rails[wider]["metal1"] == pytest.approx(5.085, abs=1e-9)


def test_widening_beside_pad_on_both_rails_passes(tmp_path):
    result = check_pair(matched_slice(beside_pad(1, True), beside_pad(-1, True)).write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"]["metal1"] == pytest.approx(5.085, abs=1e-9)


def test_ring_length_hand_calculation(tmp_path):
    # R0 is a metal1 ring of four 0.16 um wires whose nodes are the corners of
    # a 1.00 um square, and R1 the same ring drawn as one wire short of it
    layout = Slice()
    for offset, sides in ((0, 4), (20000, 3)):
        walls = [(0, 0, 1160, 160), (1000, 0, 1160, 1160), (0, 1000, 1160, 1160), (0, 0, 160, 1160)]
        for left, bottom, right, top in walls[:sides]:
            layout.box(METAL1, left, offset + bottom, right, offset + top)
    layout.label("R0", 500, 80)
    layout.label("R1", 500, 20080)
    result = check_pair(layout.write(tmp_path / "ring.gds"))
    assert result.rails["R0"]["metal1"] == pytest.approx(4.000, abs=1e-9)
    assert result.rails["R1"]["metal1"] == pytest.approx(3.000, abs=1e-9)
    fails_on(result, "metal1 1.000 um apart")


# vias

@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_extra_via_fails(tmp_path, side):
    first, second = (rail(1, extra_via=True), rail(-1)) if side > 0 else (rail(1), rail(-1, extra_via=True))
    result = check_pair(matched_slice(first, second).write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "via1")
    assert "metal1" not in verdict and "metal2" not in verdict and "capacitance" not in verdict
    counts = sorted(result.rails[name]["via1"] for name in ("R0", "R1"))
    assert counts == [2, 3]


# capacitance

def neighbour_effect(length, spacing):
    # coupling added, less the fringe the neighbour shields, in fF
    run = length / 1000.0
    space = spacing / 1000.0
    coupling = METAL1_SIDEWALL * run / (space + METAL1_OFFSET)
    shielded = METAL1_FRINGE * run * (1.0 - remaining_fringe(METAL1_AREA, space))
    return (coupling - shielded) / 1000.0


def neighbour_length(target, spacing=300):
    return round(target / neighbour_effect(1000, spacing) * 1000)


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_capacitance_just_past_limit_fails(tmp_path, side):
    length = neighbour_length(0.104)
    layout = matched_slice()
    neighbour(layout, side, length)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "capacitance")
    assert "metal1" not in verdict and "metal2" not in verdict and "via1" not in verdict
    difference = float(re.search(r"capacitance ([\d.]+) fF apart", verdict).group(1))
    assert 0.100 < difference < 0.108
    near, far = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[near]["total"] > result.rails[far]["total"]


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_capacitance_just_under_limit_passes(tmp_path, side):
    length = neighbour_length(0.096)
    layout = matched_slice()
    neighbour(layout, side, length)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    passes(result)
    difference = abs(result.rails["R0"]["total"] - result.rails["R1"]["total"])
    assert 0.092 < difference < 0.100


def test_feedthrough_beside_one_rail_fails(tmp_path):
    # a metal2 line of another net, the height of the row (3.78 um), 0.28 um
    # from the metal2 of rail 0 only
    layout = matched_slice()
    layout.box(METAL2, 4100 + 280, 0, 4100 + 280 + 200, 3780)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "capacitance")
    assert "metal1" not in verdict and "metal2" not in verdict and "via1" not in verdict

    # the rail's metal2 edge faces the line from y 0.695 to 3.085 um
    run = 3.085 - 0.695
    coupling = METAL2_SIDEWALL * run / (0.280 + METAL2_OFFSET)
    shielded = METAL2_FRINGE * run * (1.0 - remaining_fringe(METAL2_AREA, 0.280))
    expected = (coupling - shielded) / 1000.0
    assert result.rails["R0"]["total"] - result.rails["R1"]["total"] == pytest.approx(expected, abs=0.0003)
    assert expected > 0.2


def test_feedthrough_beside_both_rails_passes(tmp_path):
    layout = matched_slice()
    layout.box(METAL2, 4100 + 280, 0, 4100 + 280 + 200, 3780)
    layout.box(METAL2, -4100 - 280 - 200, 0, -4100 - 280, 3780)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"] == result.rails["R1"]
    assert result.rails["R0"]["signal"] > 0.3


# capacitance to VDD and VSS

def nwell(layout, left, bottom, right, top):
    layout.box(NWELL, left, bottom, right, top)


def capacitance_part(verdict, part):
    found = re.search(rf"capacitance to {part} ([\d.]+) fF apart", verdict)
    return float(found.group(1)) if found else None


def splits_only(verdict, *parts):
    # fails on the named parts of the split and on nothing else
    for part in ("VDD", "VSS"):
        assert (capacitance_part(verdict, part) is not None) == (part in parts), verdict
    assert re.search(r"capacitance [\d.]+ fF apart", verdict) is None, verdict
    assert "metal1" not in verdict and "metal2" not in verdict and "via1" not in verdict, verdict


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_rail_over_nwell_against_substrate_fails(tmp_path, side):
    # one rail lies wholly over the NWell and its twin over the substrate;
    # lengths, vias and totals are equal because the kit's NWell coefficients
    # equal its substrate ones
    layout = matched_slice()
    if side > 0:
        nwell(layout, 200, -400, 4800, 4200)
    else:
        nwell(layout, -4800, -400, -200, 4200)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    verdict = fails_on(result, "capacitance to VDD")
    splits_only(verdict, "VDD", "VSS")
    well, bare = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[well]["total"] == result.rails[bare]["total"]
    assert result.rails[well]["vdd"] == result.rails[bare]["vss"]
    assert result.rails[well]["vss"] == 0.0 and result.rails[bare]["vdd"] == 0.0
    assert capacitance_part(verdict, "VDD") > 0.5


@pytest.mark.parametrize("well", ["whole", "template"])
def test_both_rails_over_nwell_pass(tmp_path, well):
    # the whole slice over the NWell, or the template's NWell from y 1.75 um,
    # which splits both rails alike
    layout = matched_slice()
    nwell(layout, -4800, -400 if well == "whole" else 1750, 4800, 4170)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    passes(result)
    assert result.rails["R0"] == result.rails["R1"]
    if well == "whole":
        assert result.rails["R0"]["vss"] == 0.0
    else:
        assert result.rails["R0"]["vdd"] > 0.1 and result.rails["R0"]["vss"] > 0.1


def supply_coupling(length, spacing=300):
    return METAL1_SIDEWALL * length / 1000.0 / (spacing / 1000.0 + METAL1_OFFSET) / 1000.0


def supply_length(target, spacing=300):
    return round(target / supply_coupling(1000, spacing) * 1000)


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_supply_part_just_past_limit_fails(tmp_path, supply, side):
    # one rail runs beside a supply wire and its twin beside a signal wire of
    # the same length and spacing: the totals match and the coupling moves
    # from the signal part to the supply part
    length = supply_length(0.104)
    layout = matched_slice()
    neighbour(layout, side, length, name=supply)
    neighbour(layout, -side, length)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    verdict = fails_on(result, f"capacitance to {supply}")
    splits_only(verdict, supply)
    assert capacitance_part(verdict, supply) == pytest.approx(supply_coupling(length), abs=0.0002)
    assert 0.100 < capacitance_part(verdict, supply) < 0.108
    near, far = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[near][supply.lower()] > result.rails[far][supply.lower()]
    assert result.rails[near]["total"] == pytest.approx(result.rails[far]["total"], abs=0.0001)


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
def test_supply_part_just_under_limit_passes(tmp_path, supply, side):
    length = supply_length(0.096)
    layout = matched_slice()
    neighbour(layout, side, length, name=supply)
    neighbour(layout, -side, length)
    result = check_pair(layout.write(tmp_path / "rails.gds"))
    passes(result)
    difference = abs(result.rails["R0"][supply.lower()] - result.rails["R1"][supply.lower()])
    assert 0.092 < difference < 0.100


def lone_wires(first_well=None, second_well=None):
    # R0 and R1: metal1 wires 3.16 um long, 20 um apart; each well is an
    # NWell box (left, bottom, right, top) relative to its wire
    layout = Slice()
    for name, offset, well in (("R0", 0, first_well), ("R1", 20000, second_well)):
        layout.box(METAL1, 0, offset, 3160, offset + 160)
        layout.label(name, 80, offset + 80)
        if well:
            nwell(layout, well[0], offset + well[1], well[2], offset + well[3])
    return layout


def partial_well_difference(right):
    # a lone wire from x 0 over an NWell that ends at x = right (nm): the area
    # over it and its top, bottom and left edges there
    run = right / 1000.0
    return (METAL1_AREA_NWELL * 0.16 * run + METAL1_FRINGE_NWELL * (2 * run + 0.16)) / 1000.0


@pytest.mark.parametrize("side", [1, -1], ids=["rail0", "rail1"])
@pytest.mark.parametrize("target, fails", [(0.104, True), (0.096, False)], ids=["past", "under"])
def test_nwell_under_part_of_rail(tmp_path, side, target, fails):
    # the NWell reaches under the first part of one rail only, so as much
    # capacitance as it takes from VSS goes to VDD
    right = round((target * 1000.0 - METAL1_FRINGE_NWELL * 0.16)
                  / (METAL1_AREA_NWELL * 0.16 + 2 * METAL1_FRINGE_NWELL) * 1000)
    well = (-1000, -1000, right, 1160)
    layout = lone_wires(well, None) if side > 0 else lone_wires(None, well)
    result = check_pair(layout.write(tmp_path / "wires.gds"))
    expected = partial_well_difference(right)
    over, bare = ("R0", "R1") if side > 0 else ("R1", "R0")
    assert result.rails[over]["vdd"] - result.rails[bare]["vdd"] == pytest.approx(expected, abs=0.0002)
    assert result.rails[bare]["vss"] - result.rails[over]["vss"] == pytest.approx(expected, abs=0.0002)
    assert result.rails[over]["total"] == pytest.approx(result.rails[bare]["total"], abs=0.0001)
    if fails:
        assert 0.100 < expected < 0.104
        splits_only(fails_on(result, "capacitance to VDD"), "VDD", "VSS")
    else:
        assert 0.092 < expected < 0.100
        passes(result)


# hand calculations

def test_straight_wire_hand_calculation(tmp_path):
    # R0: a metal1 wire 0.16 um wide and 3.16 um long (nodes 3.00 um apart),
    # with a wire of net N 0.50 um above it over its whole length; R1 is a
    # lone copy more than the 8 um halo away
    layout = Slice()
    layout.box(METAL1, 0, 0, 3160, 160)
    layout.box(METAL1, 0, 660, 3160, 820)
    layout.box(METAL1, 0, 20000, 3160, 20160)
    layout.label("R0", 80, 80)
    layout.label("N", 80, 740)
    layout.label("R1", 80, 20080)
    result = check_pair(layout.write(tmp_path / "wire.gds"))

    length, width, spacing = 3.16, 0.16, 0.50
    area = METAL1_AREA * length * width
    fringe_open = METAL1_FRINGE * (length + 2 * width)
    fringe_shielded = METAL1_FRINGE * length * remaining_fringe(METAL1_AREA, spacing)
    coupling = METAL1_SIDEWALL * length / (spacing + METAL1_OFFSET)
    # 17.70 + 137.76 + 26.82 aF to ground, 204.97 aF of coupling
    ground = (area + fringe_open + fringe_shielded) / 1000.0
    lone = (area + METAL1_FRINGE * 2 * (length + width)) / 1000.0

    figures = result.rails["R0"]
    assert figures["metal1"] == pytest.approx(3.000, abs=1e-9)
    assert figures["metal2"] == 0.0
    assert figures["vss"] == pytest.approx(ground, abs=0.0002)
    assert figures["signal"] == pytest.approx(coupling / 1000.0, abs=0.0002)
    assert figures["total"] == pytest.approx(ground + coupling / 1000.0, abs=0.0002)
    assert result.rails["R1"]["total"] == pytest.approx(lone, abs=0.0002)
    fails_on(result, "capacitance")


def test_own_shapes_shield_hand_calculation(tmp_path):
    # R0 is a U of two 3.16 um wires 0.50 um apart joined by a strap at x 0;
    # the inner edges (2 x 3.00 um) shield each other and couple to nothing
    layout = Slice()
    for offset in (0, 20000):
        layout.box(METAL1, 0, offset, 3160, offset + 160)
        layout.box(METAL1, 0, offset + 660, 3160, offset + 820)
        layout.box(METAL1, 0, offset, 160, offset + 820)
    layout.label("R0", 80, 80)
    layout.label("R1", 80, 20080)
    result = check_pair(layout.write(tmp_path / "shield.gds"))
    passes(result)

    area = METAL1_AREA * (2 * 3.16 * 0.16 + 0.16 * 0.50)
    outer = 0.82 + 2 * 3.16 + 2 * 0.16
    fringe = METAL1_FRINGE * (outer + 0.50 + 2 * 3.00 * remaining_fringe(METAL1_AREA, 0.50))
    figures = result.rails["R0"]
    assert figures["signal"] == 0.0
    assert figures["vss"] == pytest.approx((area + fringe) / 1000.0, abs=0.0002)
    assert figures["metal1"] == pytest.approx(2 * 3.00 + 0.66, abs=1e-9)


def test_halo_hand_calculation(tmp_path):
    # a wire of another net 7.90 um above R0 is inside the 8 um halo, and the
    # same wire 8.10 um above R1 is outside it
    layout = Slice()
    layout.box(METAL1, 0, 0, 3160, 160)
    layout.box(METAL1, 0, 8060, 3160, 8220)
    layout.box(METAL1, 0, 30000, 3160, 30160)
    layout.box(METAL1, 0, 38260, 3160, 38420)
    layout.label("R0", 80, 80)
    layout.label("R1", 80, 30080)
    result = check_pair(layout.write(tmp_path / "halo.gds"))
    passes(result)
    coupling = METAL1_SIDEWALL * 3.16 / (7.90 + METAL1_OFFSET) / 1000.0
    assert result.rails["R0"]["signal"] == pytest.approx(coupling, abs=0.0001)
    assert result.rails["R1"]["signal"] == 0.0


def test_crossing_hand_calculation(tmp_path):
    # a metal2 line of another net crosses R0 only; the crossing is 0.20 um by
    # 0.16 um and changes nothing on metal1
    layout = Slice()
    layout.box(METAL1, 0, 0, 3160, 160)
    layout.box(METAL1, 0, 20000, 3160, 20160)
    layout.box(METAL2, 1480, -1000, 1680, 1160)
    layout.label("R0", 80, 80)
    layout.label("R1", 80, 20080)
    result = check_pair(layout.write(tmp_path / "crossing.gds"))
    passes(result)
    crossing = METAL2_OVER_METAL1 * 0.20 * 0.16 / 1000.0
    assert result.rails["R0"]["signal"] == pytest.approx(crossing, abs=0.0001)
    assert result.rails["R0"]["vss"] == result.rails["R1"]["vss"]
    assert result.rails["R1"]["signal"] == 0.0


def lone_wire_capacitance(area, fringe, length=3.16, width=0.16):
    return (area * length * width + fringe * 2 * (length + width)) / 1000.0


def test_wire_over_nwell_hand_calculation(tmp_path):
    # R0 lies inside an NWell box that reaches 1 um past it on every side, R1
    # over the substrate
    result = check_pair(lone_wires((-1000, -1000, 4160, 1160)).write(tmp_path / "wires.gds"))
    over_well = lone_wire_capacitance(METAL1_AREA_NWELL, METAL1_FRINGE_NWELL)
    over_substrate = lone_wire_capacitance(METAL1_AREA, METAL1_FRINGE)
    # 17.70 aF of area and 262.84 aF of fringe each
    assert result.rails["R0"]["vdd"] == pytest.approx(over_well, abs=0.0002)
    assert result.rails["R0"]["vss"] == 0.0
    assert result.rails["R1"]["vss"] == pytest.approx(over_substrate, abs=0.0002)
    assert result.rails["R1"]["vdd"] == 0.0
    assert result.rails["R0"]["signal"] == 0.0 and result.rails["R1"]["signal"] == 0.0
    splits_only(fails_on(result, "capacitance to VDD"), "VDD", "VSS")


def test_wire_across_nwell_edge_hand_calculation(tmp_path):
    # the NWell under R0 starts at x 1.00 um: 2.16 um of the wire, its top and
    # bottom edges there and its right end lie over it; R1 has no NWell
    result = check_pair(lone_wires((1000, -1000, 5000, 1160)).write(tmp_path / "wires.gds"))
    vdd = (METAL1_AREA_NWELL * 2.16 * 0.16 + METAL1_FRINGE_NWELL * (2 * 2.16 + 0.16)) / 1000.0
    vss = (METAL1_AREA * 1.00 * 0.16 + METAL1_FRINGE * (2 * 1.00 + 0.16)) / 1000.0
    # 189.44 aF to VDD and 91.11 aF to VSS
    assert result.rails["R0"]["vdd"] == pytest.approx(vdd, abs=0.0002)
    assert result.rails["R0"]["vss"] == pytest.approx(vss, abs=0.0002)
    assert result.rails["R1"]["vss"] == pytest.approx(vdd + vss, abs=0.0002)
    splits_only(fails_on(result, "capacitance to VDD"), "VDD", "VSS")


def test_nwell_flush_with_wire_hand_calculation(tmp_path):
    # an NWell exactly under R0: its area is over the NWell, and every edge's
    # fringe ends on the substrate just outside it
    result = check_pair(lone_wires((0, 0, 3160, 160)).write(tmp_path / "wires.gds"))
    assert result.rails["R0"]["vdd"] == pytest.approx(METAL1_AREA_NWELL * 3.16 * 0.16 / 1000.0, abs=0.0002)
    assert result.rails["R0"]["vss"] == pytest.approx(METAL1_FRINGE * 2 * 3.32 / 1000.0, abs=0.0002)


def test_metal2_over_nwell_hand_calculation(tmp_path):
    # R0 and R1: a metal2 wire 0.20 um by 3.20 um reached by a via at its
    # bottom; R0 lies inside an NWell box and R1 over the substrate
    layout = Slice()
    for name, offset in (("R0", 0), ("R1", 20000)):
        layout.box(METAL2, offset, 0, offset + 200, 3200)
        layout.box(VIA1, offset + 5, 50, offset + 195, 240)
        layout.box(METAL1, offset - 45, 40, offset + 245, 250)
        layout.label(name, offset + 100, 145)
    nwell(layout, -1000, -1000, 1200, 4200)
    result = check_pair(layout.write(tmp_path / "metal2.gds"))

    # the metal2 over the pad is shielded from the well and substrate
    metal2_area, metal2_fringe = 0.20 * 3.20 - 0.20 * 0.21, 2 * (0.20 + 3.20)
    pad_area, pad_fringe = 0.29 * 0.21, 2 * (0.29 + 0.21)
    # 10.87 + 236.63 aF of metal2 and 2.13 + 39.59 aF of metal1
    vdd = (METAL2_AREA_NWELL * metal2_area + METAL2_FRINGE_NWELL * metal2_fringe
           + METAL1_AREA_NWELL * pad_area + METAL1_FRINGE_NWELL * pad_fringe) / 1000.0
    vss = (METAL2_AREA * metal2_area + METAL2_FRINGE * metal2_fringe
           + METAL1_AREA * pad_area + METAL1_FRINGE * pad_fringe) / 1000.0
    assert result.rails["R0"]["vdd"] == pytest.approx(vdd, abs=0.0002)
    assert result.rails["R0"]["vss"] == 0.0
    assert result.rails["R1"]["vss"] == pytest.approx(vss, abs=0.0002)
    assert result.rails["R0"]["metal2"] == pytest.approx(3.000, abs=1e-9)
    splits_only(fails_on(result, "capacitance to VSS"), "VDD", "VSS")


def test_supply_wires_hand_calculation(tmp_path):
    # the wire of the straight-wire case with a VDD wire 0.50 um above R0 and
    # a VSS wire 0.50 um above R1: equal totals, split apart
    layout = Slice()
    for rail_name, supply, offset in (("R0", "VDD", 0), ("R1", "VSS", 20000)):
        layout.box(METAL1, 0, offset, 3160, offset + 160)
        layout.box(METAL1, 0, offset + 660, 3160, offset + 820)
        layout.label(rail_name, 80, offset + 80)
        layout.label(supply, 80, offset + 740)
    result = check_pair(layout.write(tmp_path / "supplies.gds"))

    length, width, spacing = 3.16, 0.16, 0.50
    substrate = (METAL1_AREA * length * width + METAL1_FRINGE * (length + 2 * width)
                 + METAL1_FRINGE * length * remaining_fringe(METAL1_AREA, spacing)) / 1000.0
    coupling = METAL1_SIDEWALL * length / (spacing + METAL1_OFFSET) / 1000.0
    # 182.28 aF to the substrate, 204.97 aF to the supply wire
    assert result.rails["R0"]["vdd"] == pytest.approx(coupling, abs=0.0002)
    assert result.rails["R0"]["vss"] == pytest.approx(substrate, abs=0.0002)
    assert result.rails["R1"]["vdd"] == 0.0
    assert result.rails["R1"]["vss"] == pytest.approx(substrate + coupling, abs=0.0002)
    assert result.rails["R0"]["signal"] == 0.0 and result.rails["R1"]["signal"] == 0.0
    splits_only(fails_on(result, "capacitance to VDD"), "VDD", "VSS")


# crossing band

def half_turn(box):
    # about the band's centre, x 0 and y 1.89 um between tracks 4 and 5
    left, bottom, right, top = box
    return -right, 3780 - top, -left, 3780 - bottom


def crossing_band(lowered):
    # a row 10.56 um wide centred on x 0 with VSS and VDD rails. KI is a ring:
    # metal2 columns at x -1.20 and 1.20 um spanning tracks 3 to 6, joined by
    # metal1 on tracks 3 and 6. Q0 enters from its column at x -3.12 um on
    # track 4 and ends on a poly contact pad at x 2.64 um; Q1 is its half-turn,
    # on track 5 from x 3.12 um. Outside the band each rail has a stub on
    # tracks 2 and 7 from its column into its own half, mirror images of each
    # other. The NWell runs from y 1.75 um up, and lowered gives the x span
    # under which it starts at y 1.31 um instead.
    layout = Slice()
    layout.box(METAL1, -5280, -220, 5280, 220)
    layout.box(METAL1, -5280, 3560, 5280, 4000)
    layout.label("VSS", 0, 0)
    layout.label("VDD", 0, 3780)
    nwell(layout, -5520, 1750, 5520, 4170)
    if lowered:
        nwell(layout, lowered[0], 1310, lowered[1], 1750)

    for x in (-1200, 1200):
        layout.box(METAL2, x - 100, 1115, x + 100, 2665)
        for y in (1260, 2520):
            layout.box(VIA1, x - 95, y - 95, x + 95, y + 95)
            layout.box(METAL1, x - 145, y - 105, x + 145, y + 105)
    layout.box(METAL1, -1280, 1180, 1280, 1340)
    layout.box(METAL1, -1280, 2440, 1280, 2600)
    layout.label("KI", 0, 1260)

    x, pad = -3120, 2640
    first = [(METAL2, (x - 100, 695, x + 100, 3085)),
             (METAL1, (x - 80, 1600, pad + 80, 1760)),
             (METAL1, (pad - 80, 1550, pad + 80, 1810)),
             (METAL1, (x - 1520, 760, x + 80, 920)),
             (METAL1, (x - 1520, 2860, x + 80, 3020))]
    for y in (840, 1680, 2940):
        first += [(VIA1, (x - 95, y - 95, x + 95, y + 95)), (METAL1, (x - 145, y - 105, x + 145, y + 105))]
    for layer, box in first:
        layout.box(layer, *box)
        layout.box(layer, *half_turn(box))
    layout.label("Q0", 0, 1680)
    layout.label("Q1", 0, 2100)
    return layout


def test_crossing_band_passes(tmp_path):
    # inside the band the rails are each other's half-turn and not mirror
    # images, KI is a loop, and the lowered NWell lies under both rails
    result = check_pair(crossing_band((-3360, 3360)).write(tmp_path / "band.gds"), pairs=("Q0:Q1",))
    passes(result)
    first, second = result.rails["Q0"], result.rails["Q1"]
    assert first["via1"] == second["via1"] == 3
    assert first["metal1"] == second["metal1"] == pytest.approx(5.76 + 2 * 1.44, abs=1e-9)
    assert first["metal2"] == second["metal2"] == pytest.approx(2.19, abs=1e-9)
    assert first["total"] == pytest.approx(second["total"], abs=0.0001)
    # past the ends of the ring Q0 faces the VSS rail and Q1 the VDD rail
    assert 0.0 < first["vss"] - second["vss"] < 0.1


@pytest.mark.parametrize("lowered", [None, (-1000, 1000)], ids=["template", "centre"])
def test_crossing_band_over_substrate_fails(tmp_path, lowered):
    # with the NWell from y 1.75 um, or lowered under the middle 2 um of the
    # band only, Q0 on track 4 lies over the substrate for part of its run
    # while Q1 on track 5 lies over the NWell
    result = check_pair(crossing_band(lowered).write(tmp_path / "band.gds"), pairs=("Q0:Q1",))
    verdict = fails_on(result, "capacitance to VDD", pair="Q0/Q1")
    splits_only(verdict, "VDD", "VSS")
    assert result.rails["Q1"]["vdd"] - result.rails["Q0"]["vdd"] > 0.14
    assert result.rails["Q0"]["total"] == pytest.approx(result.rails["Q1"]["total"], abs=0.0001)


# inputs it can't measure

def test_garbled_gds_cannot_run(tmp_path):
    generator = random.Random(1)
    gds = tmp_path / "rails.gds"
    gds.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    cannot_run(check_pair(gds), str(gds))


def test_truncated_gds_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    gds.write_bytes(gds.read_bytes()[:300])
    cannot_run(check_pair(gds), str(gds))


def test_missing_gds_cannot_run(tmp_path):
    gds = tmp_path / "absent.gds"
    cannot_run(check_pair(gds), str(gds))


def test_missing_label_cannot_run(tmp_path):
    layout = matched_slice()
    layout.labels = [label for label in layout.labels if label[0] != "R1"]
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "R1")


def test_label_on_no_metal_cannot_run(tmp_path):
    layout = matched_slice()
    layout.labels = [label for label in layout.labels if label[0] != "R1"] + [("R1", -1000, 1500)]
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "R1")


def test_one_name_on_two_nets_cannot_run(tmp_path):
    layout = matched_slice()
    neighbour(layout, 1, 1000)
    layout.labels = [label for label in layout.labels if label[0] != "N"] + [("R0", 1700, 380)]
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "R0")


def test_shorted_rails_cannot_run(tmp_path):
    layout = matched_slice()
    layout.box(METAL1, -1000, 760, 1000, 920)
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), "R0", "R1")


def test_wrong_cell_name_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, cell="other"), str(gds), "other")


def test_unmeasurable_shape_cannot_run(tmp_path):
    # a 45 degree triangle on the track 2 wire of rail 0 has edges that the
    # sidewall and fringe model can't take
    layout = matched_slice()
    layout.polygon(METAL1, (1500, 920), (1800, 920), (1500, 1220))
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "not Manhattan")


def test_slanted_nwell_cannot_run(tmp_path):
    layout = matched_slice()
    layout.polygon(NWELL, (-4800, 1750), (4800, 1750), (4800, 4170), (-4000, 4170))
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "NWell")


def test_supply_label_on_two_nets_cannot_run(tmp_path):
    layout = matched_slice()
    neighbour(layout, 1, 1000, name="VDD")
    neighbour(layout, -1, 1000, name="VDD")
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "VDD")


def test_supply_in_pair_cannot_run(tmp_path):
    layout = matched_slice()
    neighbour(layout, 1, 1000, name="VDD")
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, pairs=("R0:VDD",)), "--pairs", "VDD")


def test_rail_on_supply_net_cannot_run(tmp_path):
    layout = matched_slice()
    layout.label("VSS", 1000, 840)
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "R0", "VSS")


def test_missing_generator_file_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "absent.toml"
    cannot_run(railcheck("--gds", gds, "--generator", generator), str(generator))


def test_generator_without_pairs_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "rails.toml"
    generator.write_text('[cell]\nname = "rails"\n')
    cannot_run(railcheck("--gds", gds, "--generator", generator), str(generator))


@pytest.mark.parametrize("text, word", [
    ('[cell\nname = "rails"\npairs = [["R0", "R1"]]\n', "unreadable"),
    ('[cell]\npairs = [["R0", "R1"]]\n', "no name"),
    ('[cell]\nname = "rails"\npairs = [["R0", "R1", "R2"]]\n', "two-net lists"),
    ('[cell]\nname = "rails"\npairs = "R0:R1"\n', "two-net lists"),
    ('[cell]\nname = "rails"\npairs = ["R0", "R1"]\n', "two-net lists"),
], ids=["syntax_error", "no_name", "three_net_pair", "string", "flat_list"])
def test_bad_generator_file_cannot_run(tmp_path, text, word):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "rails.toml"
    generator.write_text(text)
    cannot_run(railcheck("--gds", gds, "--generator", generator), str(generator), word)


@pytest.mark.parametrize("pairs, word", [
    (("R0",), "'R0'"),
    (("R0:R1:R2",), "'R0:R1:R2'"),
    (("R0:",), "'R0:'"),
    ((":R1",), "':R1'"),
    (("R0:R0",), "R0/R0"),
    (("R0:R1", "R1:R2"), "net R1"),
], ids=["no_colon", "three_nets", "no_second_net", "no_first_net", "one_net_twice", "net_in_two_pairs"])
def test_bad_pairs_option_cannot_run(tmp_path, pairs, word):
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, pairs=pairs), "--pairs", word)


@pytest.mark.parametrize("options", [["--pairs", "R0:R1"], ["--cell", CELL]], ids=["pairs", "cell"])
def test_generator_with_pair_options_cannot_run(tmp_path, options):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "rails.toml"
    generator.write_text('[cell]\nname = "rails"\npairs = [["R0", "R1"]]\n')
    cannot_run(railcheck("--gds", gds, "--generator", generator, *options), "--generator", options[0])


@pytest.mark.parametrize("options, missing", [
    (["--cell", CELL], "--pairs"),
    (["--pairs", "R0:R1"], "--cell"),
], ids=["cell_without_pairs", "pairs_without_cell"])
def test_half_of_pair_options_cannot_run(tmp_path, options, missing):
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(railcheck("--gds", gds, *options), missing)


def test_wrong_kit_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, pdk_root=tmp_path / "nokit"), "nokit")


@pytest.mark.parametrize("line", ["defaultsidewall    allm2 metal2", "defaultperimeter   allm1 metal1",
                                  "defaultoverlap     allm1 metal1 nwell well",
                                  "defaultsideoverlap allm2 metal2 nwell well", "sidehalo"])
def test_missing_kit_coefficient_cannot_run(tmp_path, line):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_FILE
    copy = tmp_path / "kit" / KIT_FILE
    copy.parent.mkdir(parents=True)
    kept = [text for text in source.read_text().splitlines() if not text.strip().startswith(line)]
    copy.write_text("\n".join(kept) + "\n")
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, pdk_root=tmp_path / "kit"), str(copy), " ".join(line.split()))


# the generated cells

def cells_with_pairs():
    found = []
    for generator in sorted(REPOSITORY.glob("cells/*/*.toml")):
        if generator.stem != generator.parent.name:
            continue
        with open(generator, "rb") as stream:
            cell = tomllib.load(stream).get("cell", {})
        if cell.get("pairs"):
            found.append(generator)
    return found


def pending_keys():
    keys = set()
    for line in (REPOSITORY / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def test_generated_cells_match():
    generators = cells_with_pairs()
    assert generators, "no generator file under cells/ lists [cell] pairs"
    listed = pending_keys()
    failures, checked = [], 0
    for generator in generators:
        gds = GDS_FOLDER / f"{generator.stem}.gds"
        if not gds.is_file():
            # a slice that is not drawn yet is a listed miss while its pending row stands
            if f"own:cell:{generator.stem}" in listed:
                print(f"listed miss: {generator.stem} has no layout yet (signoff/pending)")
                continue
            failures.append(f"{gds} is missing; run make cells or set DRS_GDS")
            continue
        result = railcheck("--gds", gds, "--generator", generator)
        checked += 1
        if result.status != 0:
            failures.append(str(result))
    assert not failures, "\n".join(failures)
    assert checked, "railcheck checked no generated dual-rail cell"
    print(f"railcheck passed on {checked} generated dual-rail cells")
