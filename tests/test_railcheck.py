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


def rail(side, metal1_extension=0, metal2_extension=0, stub=0, extra_via=False):
    drawn = Rail(side)
    # track 2 (y 0.84 um) from x 1.0 to 4.0, metal2 up to track 7, back to x 2.0
    drawn.box(METAL1, 920, 760, 4080, 920)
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


def neighbour(layout, side, length, spacing=300):
    # metal1 wire of net N below the track 2 wire of one rail
    left, right = 1200, 1200 + length
    if side < 0:
        left, right = -right, -left
    layout.box(METAL1, left, 760 - spacing - 160, right, 760 - spacing)
    layout.label("N", (left + right) // 2, 760 - spacing - 80)


# running the script

RAIL_LINE = re.compile(r"^rail (\S+): metal1 ([\d.]+) um, metal2 ([\d.]+) um, via1 (\d+),"
                       r" capacitance ([\d.]+) fF \(ground ([\d.]+), coupling ([\d.]+)\)$")


class Result:
    def __init__(self, process):
        self.status = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.rails = {}
        for line in self.stdout.splitlines():
            match = RAIL_LINE.match(line)
            if match:
                name, metal1, metal2, vias, total, ground, coupling = match.groups()
                self.rails[name] = {"metal1": float(metal1), "metal2": float(metal2), "via1": int(vias),
                                    "total": float(total), "ground": float(ground),
                                    "coupling": float(coupling)}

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


def fails_on(result, figure):
    assert result.status == 1, str(result)
    assert result.stdout.splitlines()[-1] == "railcheck FAIL", str(result)
    verdict = result.verdict()
    assert verdict is not None and verdict.startswith("pair R0/R1 FAIL:"), str(result)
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
    assert result.rails["R0"]["coupling"] > 0.3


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
    assert figures["ground"] == pytest.approx(ground, abs=0.0002)
    assert figures["coupling"] == pytest.approx(coupling / 1000.0, abs=0.0002)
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
    assert figures["coupling"] == 0.0
    assert figures["ground"] == pytest.approx((area + fringe) / 1000.0, abs=0.0002)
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
    assert result.rails["R0"]["coupling"] == pytest.approx(coupling, abs=0.0001)
    assert result.rails["R1"]["coupling"] == 0.0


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
    assert result.rails["R0"]["coupling"] == pytest.approx(crossing, abs=0.0001)
    assert result.rails["R0"]["ground"] == result.rails["R1"]["ground"]
    assert result.rails["R1"]["coupling"] == 0.0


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
    layout = matched_slice()
    layout.box(METAL1, 1500, 760, 1800, 1060)
    gds = layout.write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds), str(gds), "R0")


def test_missing_generator_file_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "absent.toml"
    cannot_run(railcheck("--gds", gds, "--generator", generator), str(generator))


def test_generator_without_pairs_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    generator = tmp_path / "rails.toml"
    generator.write_text('[cell]\nname = "rails"\n')
    cannot_run(railcheck("--gds", gds, "--generator", generator), str(generator))


def test_wrong_kit_cannot_run(tmp_path):
    gds = matched_slice().write(tmp_path / "rails.gds")
    cannot_run(check_pair(gds, pdk_root=tmp_path / "nokit"), "nokit")


@pytest.mark.parametrize("line", ["defaultsidewall    allm2 metal2", "defaultperimeter   allm1 metal1",
                                  "sidehalo"])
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
    print(f"railcheck passed on {checked} generated dual-rail cells")
