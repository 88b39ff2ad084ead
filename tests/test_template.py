import os
import random
from pathlib import Path

import klayout.db as db
import pytest

import template_check as check

REPOSITORY = Path(__file__).resolve().parent.parent
TEMPLATE = REPOSITORY / "template" / "sg13g2_slice.toml"
GDS_FOLDER = Path(os.environ.get("DRS_GDS", REPOSITORY / "build" / "gds"))


def emitted_cells():
    cells = sorted(GDS_FOLDER.glob("*.gds"))
    if not cells:
        return [pytest.param(None, id="no-gds")]
    return [pytest.param(path, id=path.stem) for path in cells]


@pytest.fixture(scope="module")
def template():
    return check.load_template(TEMPLATE)


def require(emitted):
    if emitted is None:
        pytest.fail(f"{GDS_FOLDER} holds no GDS; run make cells or set DRS_GDS")
    return emitted


def report(findings):
    return "\n".join(str(finding) for finding in findings)


def failed_rules(findings):
    return {finding.rule for finding in findings}


# planted copies

def open_flat(path):
    layout = db.Layout()
    layout.read(str(path))
    cells = layout.top_cells()
    if len(cells) != 1:
        pytest.fail(f"{path.name} holds {len(cells)} top cells; the planted copies need exactly one")
    cell = cells[0]
    cell.flatten(-1, True)
    return layout, cell


def outline(layout, cell):
    index = layout.layer(*check.PR_BOUNDARY)
    return cell.bbox_per_layer(index)


def save(layout, folder, path):
    copy = folder / path.name
    layout.write(str(copy))
    return copy


def plant_track_one_wire(path, folder, template):
    layout, cell = open_flat(path)
    width = outline(layout, cell).width()
    centre = template.metal1_pitch
    half = template.metal1_width // 2
    length = round(1.0 / template.database_unit)
    step = round(0.005 / template.database_unit)

    conductors = db.Region()
    for layer in (check.METAL1, check.CONT, (19, 0)):
        conductors.insert(cell.begin_shapes_rec(layout.layer(*layer)))

    runs = []
    for left in range(0, width - length + 1, step):
        wire = db.Box(left, centre - half, left + length, centre + half)
        if not conductors.interacting(db.Region(wire)).is_empty():
            continue
        if runs and runs[-1][-1] == left - step:
            runs[-1].append(left)
        else:
            runs.append([left])
    if not runs:
        pytest.fail(f"{path.name}: no free 1 um stretch on Metal1 track 1 for the planted wire")

    # middle of the widest free stretch, to stay clear of the neighbours
    run = max(runs, key=len)
    left = run[len(run) // 2]
    cell.shapes(layout.layer(*check.METAL1)).insert(db.Box(left, centre - half, left + length, centre + half))
    return save(layout, folder, path)


def plant_narrow_vss_rail(path, folder, template):
    layout, cell = open_flat(path)
    width = outline(layout, cell).width()
    rail = check.rail_boxes(template, width)["VSS"]
    narrow = template.rail_width - round(0.02 / template.database_unit)
    shapes = cell.shapes(layout.layer(*check.METAL1))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == rail]
    if len(found) != 1:
        pytest.fail(f"{path.name}: {len(found)} VSS rail boxes {rail}, expected one to narrow")
    shapes.replace(found[0], db.Box(0, -narrow // 2, width, narrow // 2))
    return save(layout, folder, path)


def plant_missing_ptap(path, folder, template):
    layout, cell = open_flat(path)
    width = outline(layout, cell).width()
    rail = check.rail_boxes(template, width)["VSS"]
    removed = {}
    for layer in (check.ACTIV, check.CONT):
        shapes = cell.shapes(layout.layer(*layer))
        under = [shape for shape in shapes.each() if shape.bbox().overlaps(rail)]
        for shape in under:
            shapes.erase(shape)
        removed[layer] = len(under)
    if not removed[check.ACTIV] or not removed[check.CONT]:
        pytest.fail(f"{path.name}: no ptap1 Activ and Cont under the VSS rail to remove")
    return save(layout, folder, path)


def plant_nwell_notch(path, folder, template, where):
    layout, cell = open_flat(path)
    width = outline(layout, cell).width()
    step = round(0.005 / template.database_unit)
    size = template.metal2_pitch
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*check.NWELL)))

    # clear of the cell's own notches by a grid step, so that the two do not merge
    def clear(left):
        room = db.Box(left - step, template.nwell_band_bottom - 2 * step, left + size + step,
                      template.nwell_bottom - step)
        return nwell.interacting(db.Region(room)).is_empty()

    space = template.nwell_band_edge_space
    lefts = {"over left space": space - step, "at left space": space, "over right space": width - space - size + step,
             "at right space": width - space - size}
    if where in lefts:
        left = lefts[where]
        if not clear(left):
            pytest.fail(f"{path.name}: the cell's own NWell is in the way of a notch at the {where}")
    else:
        runs = []
        for left in range(space, width - space - size + 1, step):
            if not clear(left):
                continue
            if runs and runs[-1][-1] == left - step:
                runs[-1].append(left)
            else:
                runs.append([left])
        if not runs:
            pytest.fail(f"{path.name}: no room under the NWell for a planted notch")
        run = max(runs, key=len)
        left = run[len(run) // 2]

    bottom, top = template.nwell_band_bottom, template.nwell_bottom
    if where == "short":
        top -= step
    elif where == "deep":
        bottom -= step
    cell.shapes(layout.layer(*check.NWELL)).insert(db.Box(left, bottom, left + size, top))
    return save(layout, folder, path)


# emitted cells

@pytest.mark.parametrize("emitted", emitted_cells())
def test_emitted_cell_passes(emitted, template):
    findings = check.check_file(require(emitted), template)
    assert not findings, report(findings)


@pytest.mark.parametrize("emitted", emitted_cells())
def test_wire_on_track_one_fails(emitted, template, tmp_path):
    findings = check.check_file(plant_track_one_wire(require(emitted), tmp_path, template), template)
    assert failed_rules(findings) == {check.TRACKS, check.SPACING}, report(findings)

    track = [finding for finding in findings if finding.rule == check.TRACKS]
    assert len(track) == 1, report(findings)
    assert "y = 0.4200 um" in track[0].message
    assert any("0.120 um from the VSS rail net" in finding.message for finding in findings), report(findings)


@pytest.mark.parametrize("emitted", emitted_cells())
def test_narrow_vss_rail_fails(emitted, template, tmp_path):
    findings = check.check_file(plant_narrow_vss_rail(require(emitted), tmp_path, template), template)
    assert failed_rules(findings) == {check.RAILS}, report(findings)
    assert len(findings) == 1, report(findings)
    assert findings[0].message.startswith("VSS rail") and "0.420 um tall" in findings[0].message


@pytest.mark.parametrize("emitted", emitted_cells())
def test_missing_ptap_fails(emitted, template, tmp_path):
    findings = check.check_file(plant_missing_ptap(require(emitted), tmp_path, template), template)
    assert failed_rules(findings) == {check.TAPS}, report(findings)
    assert len(findings) == 1 and "ptap1" in findings[0].message, report(findings)


@pytest.mark.parametrize("where", ["free", "at left space", "at right space"])
@pytest.mark.parametrize("emitted", emitted_cells())
def test_nwell_notch_under_band_passes(emitted, where, template, tmp_path):
    findings = check.check_file(plant_nwell_notch(require(emitted), tmp_path, template, where), template)
    assert not findings, report(findings)


@pytest.mark.parametrize("where, words", [
    ("short", "stops at y = 1.745 um, short of the NWell bottom 1.750 um"),
    ("deep", "starts at y = 1.305 um, not at the band bottom 1.310 um"),
    ("over left space", "runs from x = 0.305 to"),
    ("over right space", "not inside the cell's sides by the edge space, from 0.310 to"),
])
@pytest.mark.parametrize("emitted", emitted_cells())
def test_nwell_notch_off_band_fails(emitted, where, words, template, tmp_path):
    findings = check.check_file(plant_nwell_notch(require(emitted), tmp_path, template, where), template)
    assert failed_rules(findings) == {check.NWELL_EDGES}, report(findings)
    assert len(findings) == 1 and findings[0].message.startswith("NWell notch"), report(findings)
    assert words in findings[0].message, report(findings)


# unreadable input

def test_garbled_stream_fails(template, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(22).randbytes(4096))
    findings = check.check_file(garbled, template)
    assert failed_rules(findings) == {check.STREAM}, report(findings)


def test_missing_stream_fails(template, tmp_path):
    findings = check.check_file(tmp_path / "absent.gds", template)
    assert failed_rules(findings) == {check.STREAM}, report(findings)


@pytest.mark.parametrize("line, error", [(None, KeyError), ("band_bottom = 1.75", ValueError)])
def test_template_band_bottom(line, error, tmp_path):
    head, tail = TEMPLATE.read_text().split("[nwell]\n", 1)
    section, rest = tail.split("\n[", 1)
    lines = section.splitlines()
    kept = [text for text in lines if not text.startswith("band_bottom")]
    assert len(kept) == len(lines) - 1
    if line:
        kept.append(line)
    copy = tmp_path / TEMPLATE.name
    copy.write_text(head + "[nwell]\n" + "\n".join(kept) + "\n[" + rest)
    with pytest.raises(error):
        check.load_template(copy)
