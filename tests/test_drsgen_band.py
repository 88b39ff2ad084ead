import klayout.db as db
import pytest

import template_check as check
from drsgen_drawn import ACTIV, CASES, GATPOLY, NWELL, TEMPLATE, Drawn, generate, read_toml, run_drsgen, transistors

# drs_test_band_2 has gates of Q0 and Q1 only, so its band reaches out to the gate in column 0
CELLS = ["drs_test_band_1", "drs_test_band_2"]


@pytest.fixture(scope="module", params=CELLS)
def cell(request):
    return request.param


@pytest.fixture(scope="module")
def band_cell(cell, tmp_path_factory):
    return Drawn(generate(cell, tmp_path_factory.mktemp("band")))


@pytest.fixture(scope="module")
def template():
    return read_toml(TEMPLATE)


@pytest.fixture(scope="module")
def band(cell):
    bands = read_toml(CASES / cell / f"{cell}.toml")["band"]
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


# the template's own check, which also holds the dip under the band to the edge space from both sides
def test_band_cell_keeps_the_template(band_cell):
    findings = check.check_file(band_cell.path, check.load_template(TEMPLATE))
    assert not findings, "\n".join(map(str, findings))


# a poly line of a column with a PMOS only must not reach the n diffusion, where it would make a gate
def test_gates_are_the_schematic_transistors(band_cell, cell, template):
    count = transistors(CASES / cell / f"{cell}.spice")
    assert count["nmos"] < count["pmos"], "the cell needs columns with a PMOS only"
    gates = list((band_cell.region(GATPOLY) & band_cell.region(ACTIV)).merged().each())
    split = band_cell.units(template["devices"]["psd_bottom"])
    nmos = [gate for gate in gates if gate.bbox().top <= split]
    pmos = [gate for gate in gates if gate.bbox().bottom >= split]
    assert len(nmos) + len(pmos) == len(gates)
    assert {"nmos": len(nmos), "pmos": len(pmos)} == count


# every gate of drs_test_band_2 is a rail of its band's pair, so the gate in column 0 is the band's outermost
def test_band_gates_fill_every_column():
    schematic = (CASES / "drs_test_band_2" / "drs_test_band_2.spice").read_text()
    gates = {line.split()[2] for line in schematic.splitlines() if line.startswith("M")}
    generator = read_toml(CASES / "drs_test_band_2" / "drs_test_band_2.toml")
    assert gates == set(generator["band"][0]["pair"])
    assert generator["floorplan"]["spare_columns"] == 0


# the band pair of drs_test_band_3 gates no transistor, so no gate beside the centre line gives the band a reach
def test_band_without_gate_beside_centre_fails(tmp_path):
    result = run_drsgen("drs_test_band_3", tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "no gate of Q0 or Q1 stands beside the centre line" in result.stderr, result.stderr
    assert not (tmp_path / "drs_test_band_3.gds").exists()
