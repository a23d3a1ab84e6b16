# Manufacturing grid tests

import ast
import inspect
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from nodal_slice import kit, route, rules
from nodal_slice.primitives import base, mos, npn, taps

SOURCES = Path(__file__).parent.parent / "nodal_slice"
COARSE = 0.01


# Helpers
@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    """The kit's rule table with its grid set to 0.01 um, every other rule kept."""
    data = json.loads(kit.require(kit.rule_table()).read_text())
    data["drc_rules"]["grid"] = COARSE
    path = tmp_path_factory.mktemp("rules") / "sg13g2_tech_coarse_grid.json"
    path.write_text(json.dumps(data))
    table = rules.load(json_path=path)
    print(f"rule table copy with grid {table.grid} um: {path}")
    return table


def off_grid(values, grid):
    return [value for value in values if abs(round(value / grid) * grid - value) > 1e-9]


def cell_points(primitive):
    points = [v for polygon in primitive.cell.polygons for point in polygon.points for v in point]
    points += [v for label in primitive.cell.labels for v in label.origin]
    return points


def rect_values(rects):
    return [v for rect in rects for v in (rect.x0, rect.y0, rect.x1, rect.y1)]


# snap() follows the rule table in hand
def test_snap_takes_no_grid_of_its_own():
    parameter = inspect.signature(base.snap).parameters["grid"]
    assert parameter.default is inspect.Parameter.empty
    assert base.snap(0.0123, COARSE) == 0.01
    assert base.snap(0.0123, 0.005) == 0.01
    assert base.snap(0.0138, 0.005) == 0.015


def test_every_snap_call_names_its_grid():
    found = []
    for path in sorted(SOURCES.rglob("*.py")):
        tree = ast.parse(path.read_text(), str(path))
        for node in ast.walk(tree):
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "snap":
                if len(node.args) + len(node.keywords) < 2:
                    found.append(f"{path.relative_to(SOURCES.parent)}:{node.lineno}")
    print(f"snap() calls without a grid: {len(found)}")
    assert found == []


def test_npn_follows_the_table_grid(coarse):
    device = npn.npn13g2(coarse, 1)
    terminals = [rect for rects in device.terminals.values() for rect in rects]
    print(f"{device.name}: {device.width} x {device.height} um")
    assert off_grid(cell_points(device), COARSE) == []
    assert off_grid(rect_values(terminals) + [device.width, device.height], COARSE) == []
    assert device.grid == COARSE


def test_mos_and_tap_follow_the_table_grid(coarse):
    device = mos.hv_mos(coarse, "nmos", 1.0, nf=2, landing=1.5)
    tie = taps.ptap(coarse, 3.0, implant=True)
    for primitive in (device, tie):
        terminals = [rect for rects in primitive.terminals.values() for rect in rects]
        print(f"{primitive.name}: {primitive.width} x {primitive.height} um")
        assert off_grid(cell_points(primitive), COARSE) == []
        assert off_grid(rect_values(terminals) + [primitive.width, primitive.height], COARSE) == []


def test_router_shapes_follow_the_table_grid(coarse):
    widths = SimpleNamespace(trunk_width=0.22, branch_width=0.22)
    geometry = route.Geometry(coarse, widths)
    shapes = [geometry.cut("Via1", 1.0, 2.0), geometry.cut("Via2", 3.0, 4.0),
              geometry.pad(5.0, 6.0), geometry.branch(7.0, 1.0, 4.0)]
    print("router shapes:", shapes)
    assert off_grid(rect_values(shapes) + [geometry.half, geometry.end], COARSE) == []
