# npn13G2 primitive against the kit PCell

import os
import shutil
import subprocess
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from nodal_slice import kit, layers, rules
from nodal_slice.primitives import npn

HELPER = Path(__file__).parent / "pcell_npn.py"
LIBRARY = "SG13_dev"
TEXT = layers.get("TEXT")


# KLayout runs of the kit PCell
def run_pcell(nx, gds, library=LIBRARY):
    """Run the helper in KLayout; return the finished process."""
    binary = shutil.which("klayout")
    if binary is None:
        pytest.fail("klayout binary not found on PATH")
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_dir()))
    command = [binary, "-zz", "-rd", f"nx={nx}", "-rd", f"gds={gds}", "-rd", f"library={library}", "-r", str(HELPER)]
    print("running:", " ".join(command))
    return subprocess.run(command, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def pcell_gds(tmp_path_factory):
    """GDS of the kit PCell at Nx = 1 and 2, made once for the module."""
    folder = tmp_path_factory.mktemp("pcell")
    paths = {}
    for nx in (1, 2):
        path = folder / f"npn13G2_nx{nx}.gds"
        result = run_pcell(nx, path)
        print(result.stdout.strip())
        if result.returncode != 0 or not path.is_file():
            pytest.fail(f"kit PCell Nx={nx} not made (exit {result.returncode}): {result.stderr.strip()}")
        paths[nx] = path
    return paths


def write_gds(cell, path, dx=0.0, dy=0.0):
    """Write a gdstk cell, optionally moved, as the only top cell of a GDS."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell.copy(cell.name, translation=(dx, dy)))
    library.write_gds(str(path))
    return path


# XOR comparison
def layer_regions(path, to_origin=False):
    """Merged polygons of each layer but TEXT, in dbu; optionally moved so the extent starts at the origin."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        if key == TEXT:
            continue
        region = db.Region(tops[0].begin_shapes_rec(index))
        region.merge()
        if not region.is_empty():
            regions[key] = region
    if not regions:
        raise ValueError(f"{path}: no shapes outside TEXT")

    # Move the lower-left corner of the extent to the origin
    if to_origin:
        extent = db.Box()
        for region in regions.values():
            extent += region.bbox()
        regions = {key: region.moved(-extent.left, -extent.bottom) for key, region in regions.items()}
    return layout.dbu, regions


def xor_layers(first, second):
    """Layers whose XOR is not empty, with the area of the difference in um2."""
    first_dbu, first_regions = first
    second_dbu, second_regions = second
    if abs(first_dbu - second_dbu) > 1e-12:
        raise ValueError(f"database units differ: {first_dbu} and {second_dbu}")
    differences = {}
    for key in sorted(set(first_regions) | set(second_regions)):
        difference = first_regions.get(key, db.Region()) ^ second_regions.get(key, db.Region())
        if not difference.is_empty():
            differences[key] = difference.area() * first_dbu * first_dbu
    return differences


# Primitive against the PCell
@pytest.mark.parametrize("nx", [1, 2])
def test_matches_kit_pcell(nx, pcell_gds, tmp_path):
    primitive = npn.npn13g2(rules.default(), nx)
    kit_shapes = layer_regions(pcell_gds[nx], to_origin=True)
    own_shapes = layer_regions(write_gds(primitive.cell, tmp_path / "own.gds"))
    print(f"Nx={nx}: layers compared {sorted(set(kit_shapes[1]) | set(own_shapes[1]))}")
    differences = xor_layers(kit_shapes, own_shapes)
    print(f"Nx={nx}: XOR differences {differences}")
    assert differences == {}


@pytest.mark.parametrize("nx", [1, 2])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_moved_copy_fails(nx, axis, pcell_gds, tmp_path):
    primitive = npn.npn13g2(rules.default(), nx)
    step = rules.default().grid
    dx, dy = (step, 0.0) if axis == "x" else (0.0, step)
    kit_shapes = layer_regions(pcell_gds[nx], to_origin=True)
    moved = layer_regions(write_gds(primitive.cell, tmp_path / "moved.gds", dx, dy))
    differences = xor_layers(kit_shapes, moved)
    print(f"Nx={nx}: moved {step} um in {axis}, XOR differs on {len(differences)} layers")
    assert differences


# XOR check on its own
def test_xor_sees_a_layer_on_one_side_only(pcell_gds, tmp_path):
    primitive = npn.npn13g2(rules.default(), 1)
    cell = primitive.cell.copy("npn13g2_extra")
    number, datatype = layers.get("GatPoly")
    cell.add(gdstk.rectangle((1.0, 1.0), (1.5, 1.5), layer=number, datatype=datatype))
    own = layer_regions(write_gds(primitive.cell, tmp_path / "own.gds"))
    extra = layer_regions(write_gds(cell, tmp_path / "extra.gds"))
    for first, second in ((own, extra), (extra, own)):
        differences = xor_layers(first, second)
        print("extra GatPoly:", differences)
        assert list(differences) == [(number, datatype)]


def test_xor_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layer_regions(tmp_path / "absent.gds")


def test_xor_empty_gds_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("empty")
    library.write_gds(str(tmp_path / "empty.gds"))
    with pytest.raises(ValueError, match="no shapes"):
        layer_regions(tmp_path / "empty.gds")


def test_helper_wrong_library_fails(tmp_path):
    result = run_pcell(1, tmp_path / "nokit.gds", library="nokit")
    print("helper with library nokit:", result.returncode, result.stderr.strip())
    assert result.returncode != 0
    assert not (tmp_path / "nokit.gds").exists()


# Extent, terminals and parameters
@pytest.mark.parametrize("nx", [1, 2])
def test_origin_and_extent(nx):
    primitive = npn.npn13g2(rules.default(), nx)
    (x0, y0), (x1, y1) = primitive.cell.bounding_box()
    print(f"{primitive.name}: {primitive.width} x {primitive.height} um")
    assert (round(x0, 6), round(y0, 6)) == (0.0, 0.0)
    assert (round(x1, 6), round(y1, 6)) == (primitive.width, primitive.height)
    assert primitive.kind == "npn"
    assert primitive.name == f"npn13g2_nx{nx}"
    assert primitive.params == {"Nx": nx}


@pytest.mark.parametrize("nx", [1, 2])
def test_terminals_hold_the_kit_pin_labels(nx, pcell_gds):
    primitive = npn.npn13g2(rules.default(), nx)
    layout = db.Layout()
    layout.read(str(pcell_gds[nx]))
    top = layout.top_cells()[0]
    extent = db.Box()
    for index in layout.layer_indexes():
        if (layout.get_info(index).layer, layout.get_info(index).datatype) != TEXT:
            extent += db.Region(top.begin_shapes_rec(index)).bbox()

    # Collect the kit's pin labels in the primitive's frame
    labels = {}
    shapes = top.begin_shapes_rec(layout.find_layer(*TEXT))
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text_string in ("C", "B", "E"):
            point = shape.text_dpos
            labels[shape.text_string] = (point.x - extent.left * layout.dbu, point.y - extent.bottom * layout.dbu)
        shapes.next()
    print(f"Nx={nx}: kit pin labels {labels}")
    assert sorted(labels) == ["B", "C", "E"]

    # Require each label on its own terminal and on no other
    expected_layer = {"C": "Metal1", "B": "Metal1", "E": "Metal2"}
    assert sorted(primitive.terminals) == ["B", "C", "E"]
    for name, rects in primitive.terminals.items():
        for other, (x, y) in labels.items():
            inside = any(r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1 for r in rects if r.layer == expected_layer[name])
            assert inside == (other == name), f"label {other} against terminal {name}"


@pytest.mark.parametrize("nx", [0, 3])
def test_other_nx_fails(nx):
    with pytest.raises(ValueError):
        npn.npn13g2(rules.default(), nx)


# Kit inputs
def test_missing_kit_fails(monkeypatch):
    table = rules.default()
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError):
        npn.npn13g2(table, 1)


def test_emitter_size_from_kit():
    width, length = npn.emitter_size()
    print(f"emitter {width} x {length} um")
    assert (width, length) == (0.07, 0.9)


def test_pcell_source_without_default_fails(tmp_path):
    text = npn.pcell_source().read_text()
    garbled = tmp_path / "npn13G2_code.py"
    garbled.write_text(text.replace("specs('le'", "specs('length'"))
    with pytest.raises(npn.PcellError, match="le"):
        npn.emitter_size(garbled)


def test_pcell_source_with_zero_default_fails(tmp_path):
    text = npn.pcell_source().read_text()
    garbled = tmp_path / "npn13G2_code.py"
    garbled.write_text(text.replace("specs('we', '0.07u'", "specs('we', '0u'"))
    with pytest.raises(npn.PcellError, match="we"):
        npn.emitter_size(garbled)


def test_pcell_source_missing_fails(tmp_path):
    with pytest.raises(npn.PcellError, match="missing"):
        npn.emitter_size(tmp_path / "absent.py")
