# Pad abutment: no slice net touches c2p

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from nodal_slice import kit, layers

ROOT = Path(__file__).parent.parent
PAD = "sg13g2_IOPadOut30mA"
CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
JOINS = {"Metal1": ("Via1",), "Via1": ("Metal1", "Metal2"), "Metal2": ("Via1", "Via2"),
         "Via2": ("Metal2", "Metal3"), "Metal3": ("Via2",)}


def c2p_seed():
    """The c2p pin shapes of the pad, from the sg13g2_io LEF."""
    text = kit.require(kit.io_lef()).read_text()
    macro = re.search(rf"MACRO {PAD}\b(.*?)END {PAD}\b", text, re.S).group(1)
    pin = re.search(r"PIN c2p\b(.*?)END c2p\b", macro, re.S).group(1)
    seed = {}
    for layer, body in re.findall(r"LAYER (\w+) ;(.*?)(?=LAYER|END)", pin, re.S):
        for x0, y0, x1, y1 in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", body):
            box = db.Box(*(round(float(v) * 1000) for v in (x0, y0, x1, y1)))
            seed.setdefault(layer, db.Region()).insert(box)
    if not seed:
        raise AssertionError("no c2p pin shapes in the sg13g2_io LEF")
    return seed


def regions(layout, cell, dy=0):
    found = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*layers.get(name))
        region = db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()
        found[name] = region.moved(0, dy)
    return found


def touching_c2p(slice_path, cell_name):
    """Slice shapes in the c2p net when the slice's pad-side edge abuts the pad."""
    pad_layout = db.Layout()
    pad_layout.read(str(kit.require(kit.io_gds())))
    pad_cell = pad_layout.cell(PAD)
    height = round(pad_cell.bbox().top)
    slice_layout = db.Layout()
    slice_layout.read(str(slice_path))
    slice_cell = slice_layout.cell(cell_name)
    if slice_cell is None:
        raise AssertionError(f"{slice_path} holds no cell {cell_name}")
    pad = regions(pad_layout, pad_cell)
    part = regions(slice_layout, slice_cell, height)
    union = {name: (pad[name] + part[name]).merged() for name in CONDUCTORS}

    # Grow the c2p net through every touching shape
    net = {name: db.Region() for name in CONDUCTORS}
    for name, region in c2p_seed().items():
        net[name] = union[name].interacting(region)
    for _ in range(50):
        grown = {}
        for name in CONDUCTORS:
            reach = net[name].dup()
            for other in JOINS[name]:
                reach += net[other]
            grown[name] = union[name].interacting(reach)
        if all(grown[name].count() == net[name].count() for name in CONDUCTORS):
            break
        net = grown
    else:
        raise AssertionError("the c2p net did not settle")
    return {name: (part[name] & net[name]).count() for name in CONDUCTORS if not (part[name] & net[name]).is_empty()}


@pytest.mark.parametrize("cell", sorted(tomllib.loads((ROOT / "cells" / "cells.toml").read_text())))
def test_slice_shares_no_net_with_c2p(cell):
    path = ROOT / "build" / "gds" / f"{cell}.gds"
    assert path.is_file(), "build the library first (make)"
    found = touching_c2p(path, cell)
    print("slice shapes on c2p:", found)
    assert found == {}


def planted(tmp_path, y0):
    """A slice with one Metal2 wire under c2p, its bottom at y0."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")
    layer = layout.layer(*layers.get("Metal2"))
    cell.shapes(layer).insert(db.Box(39500, round(y0 * 1000), 39700, 3000))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return path


def test_wire_touching_the_edge_is_caught(tmp_path):
    assert touching_c2p(planted(tmp_path, 0.0), "planted") == {"Metal2": 1}


def test_wire_one_grid_step_back_is_apart(tmp_path):
    assert touching_c2p(planted(tmp_path, 0.005), "planted") == {}


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="no cell"):
        touching_c2p(planted(tmp_path, 0.0), "absent")
