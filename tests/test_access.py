# ----------------------------------------------------------------------------
# test_access.py : Metal2 track access of signal pins
# ----------------------------------------------------------------------------

import pytest

from planted import Plant, write_cdl
from shade import access
from shade.access import AccessError
from shade.cells import CELLS

WIDTH = 3 * 480
PORTS = ["A", "VDD", "VSS"]


def plant_pin(folder, template, x, y, width, height, rails=True):
    """A three-pitch cell whose one signal pin A is a box centred on (x, y)."""
    plant = Plant("plant", WIDTH, template.height, rails)
    plant.centred_pin("A", x, y, width, height)
    write_cdl(folder, "plant", PORTS)
    return plant.write(folder)


def check_plant(folder, template, path=None, cell="plant"):
    return access.check(path or folder / "plant.gds", cell, folder / "plant.cdl", template)


# ---------------------------------------------------------------- built cells

@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_passes(cell, built, template):
    for result in access.check(built(cell), cell, template=template):
        assert result.reachable, f"{cell} pin {result.pin} reaches no Metal2 track"


# ---------------------------------------------------------------- landing

def test_landing_size(template):
    assert access.landing_halves(template.rules) == (105, 145)


LANDINGS = {
    "bar at the limit":     (WIDTH // 2, WIDTH, 210, (240, 720, 1200)),
    "bar 5 nm short":       (WIDTH // 2, WIDTH, 205, ()),
    "pad at the limit":     (720,        210,   290, (720,)),
    "pad 5 nm narrow":      (720,        205,   290, ()),
    "pad 5 nm short":       (720,        210,   285, ()),
    "pad between tracks":   (480,        590,   590, ()),
}


@pytest.mark.parametrize("x, width, height, tracks", LANDINGS.values(), ids=LANDINGS.keys())
def test_landing(tmp_path, template, x, width, height, tracks):
    plant_pin(tmp_path, template, x, template.height // 2, width, height)
    (result,) = check_plant(tmp_path, template)
    assert result.pin == "A"
    assert result.tracks == tracks
    assert result.reachable == bool(tracks)


@pytest.mark.parametrize("below_top, tracks", [(145, (720,)), (100, ())],
                         ids=["inside the boundary", "45 nm past the top edge"])
def test_landing_inside_boundary(tmp_path, template, below_top, tracks):
    plant_pin(tmp_path, template, 720, template.height - below_top, 210, 290, rails=False)
    (result,) = check_plant(tmp_path, template)
    assert result.tracks == tracks


# ---------------------------------------------------------------- failures

def test_label_on_no_metal(tmp_path, template):
    plant = Plant("plant", WIDTH, template.height)
    plant.label("A", 720, template.height // 2)
    write_cdl(tmp_path, "plant", PORTS)
    plant.write(tmp_path)
    with pytest.raises(AccessError, match="label A at .* lies on no Metal1"):
        check_plant(tmp_path, template)


def test_no_signal_label(tmp_path, template):
    Plant("plant", WIDTH, template.height).write(tmp_path)
    write_cdl(tmp_path, "plant", PORTS)
    with pytest.raises(AccessError, match="signal ports A of .* have no Metal1 label"):
        check_plant(tmp_path, template)


def test_missing_gds(tmp_path, template):
    write_cdl(tmp_path, "plant", PORTS)
    with pytest.raises(AccessError, match="plant.gds does not exist"):
        check_plant(tmp_path, template)


@pytest.mark.parametrize("cut", [None, 0.5], ids=["text", "truncated"])
def test_garbled_gds(tmp_path, template, cut):
    good = plant_pin(tmp_path, template, 720, template.height // 2, 210, 290)
    path = tmp_path / "garbled.gds"
    data = good.read_bytes()
    path.write_bytes(data[:int(len(data) * cut)] if cut else b"not a stream file\n" * 20)
    with pytest.raises(AccessError, match="garbled.gds cannot be read"):
        check_plant(tmp_path, template, path)


def test_missing_cell(tmp_path, template):
    plant_pin(tmp_path, template, 720, template.height // 2, 210, 290)
    with pytest.raises(AccessError, match="has no cell other"):
        access.check(tmp_path / "plant.gds", "other", tmp_path / "plant.cdl", template)


def test_width_not_in_pitches(tmp_path, template):
    plant = Plant("plant", WIDTH + 5, template.height)
    plant.centred_pin("A", 720, template.height // 2, 210, 290)
    plant.write(tmp_path)
    write_cdl(tmp_path, "plant", PORTS)
    with pytest.raises(AccessError, match="not a whole number of 480 nm pitches"):
        check_plant(tmp_path, template)


# ---------------------------------------------------------------- command

def test_command(tmp_path, template, built, capsys):
    plant_pin(tmp_path, template, 720, template.height // 2, 205, 290)
    assert access.main([str(built(CELLS[0]))]) == 0
    assert access.main([str(tmp_path / "plant.gds"), "--cdl", str(tmp_path)]) == 1
    assert "UNREACHABLE" in capsys.readouterr().out
    assert access.main([str(tmp_path / "absent.gds"), "--cdl", str(tmp_path)]) == 1
