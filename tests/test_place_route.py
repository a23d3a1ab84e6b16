# Placer and router tests

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from nodal_slice import build, netlist, place, route, rules, supply, template
from nodal_slice.route import Trunk

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def setup():
    table = rules.default()
    return table, template.build(table, supply.load(ROOT / "cells" / "supply.toml"))


@pytest.fixture(scope="module")
def two_band(setup, tmp_path_factory):
    table, tmpl = setup
    print("synthesising two_band")
    return build.synthesise("two_band", ROOT, CASES / "router", table, tmpl, moves=20)


# Devices the slice cannot hold
def test_too_wide_device_fails(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "too_wide_mos.spice")
    with pytest.raises(place.PlaceError, match="too wide"):
        place.check_devices(table, tmpl, cell)


def test_width_without_finger_count_fails(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "no_finger_count.spice")
    with pytest.raises(place.PlaceError, match="no finger count"):
        place.check_devices(table, tmpl, cell)


# Track assignment
def spans(pairs):
    return [Trunk(f"n{index}", low, high) for index, (low, high) in enumerate(pairs)]


def test_overlapping_trunks_take_two_tracks_in_both_orders():
    for pairs in ([(0.0, 2.0), (1.0, 3.0)], [(1.0, 3.0), (0.0, 2.0)]):
        assert route.assign_tracks(spans(pairs), 0.18) == 2


def test_trunks_just_clear_share_a_track():
    assert route.assign_tracks(spans([(0.0, 1.0), (1.18, 2.0)]), 0.18) == 1
    assert route.assign_tracks(spans([(0.0, 1.0), (1.175, 2.0)]), 0.18) == 2


# Routed geometry
def net_regions(result, layer):
    regions = {}
    for shape in result.routing.shapes:
        if shape.rect.layer != layer:
            continue
        rect = shape.rect
        box = db.Box(round(rect.x0 * 1000), round(rect.y0 * 1000), round(rect.x1 * 1000), round(rect.y1 * 1000))
        regions.setdefault(shape.net, db.Region()).insert(box)
    return regions


def closest(regions, limit):
    """Pairs of different nets closer than limit on one layer."""
    found = []
    nets = sorted(regions)
    for index, first in enumerate(nets):
        for second in nets[index + 1:]:
            pairs = regions[first].separation_check(regions[second], round(limit * 1000))
            if pairs.count():
                found.append((first, second))
    return found


def test_two_bands_route_and_beat_the_baseline(two_band):
    print(build.report(two_band))
    assert len(two_band.placement.bands) >= 2
    assert two_band.depth <= two_band.baseline_depth


def test_vias_on_neighbouring_tracks_keep_their_spacing(two_band, setup):
    table, tmpl = setup
    cuts = [s for s in two_band.routing.shapes if s.rect.layer == "Via1"]
    steps = {round(upper - lower, 6) for channel in two_band.routing.channels
             for lower, upper in zip(channel.tracks, channel.tracks[1:])}
    neighbours = 0
    for first in cuts:
        for second in cuts:
            if first.net >= second.net:
                continue
            dy = abs((first.rect.y0 + first.rect.y1) / 2 - (second.rect.y0 + second.rect.y1) / 2)
            dx = abs((first.rect.x0 + first.rect.x1) / 2 - (second.rect.x0 + second.rect.x1) / 2)
            if round(dy, 6) in steps and dx <= tmpl.column_pitch + 1e-9:
                neighbours += 1
    print("via pairs on neighbouring tracks:", neighbours)
    assert neighbours > 0
    assert closest(net_regions(two_band, "Metal1"), table["M1.b"]) == []
    assert closest(net_regions(two_band, "Metal2"), table["Mn.b"]) == []
    assert closest(net_regions(two_band, "Via1"), table["V1.b"]) == []


def test_closest_sees_a_pair_just_inside_the_limit():
    regions = {"a": db.Region(db.Box(0, 0, 200, 200)), "b": db.Region(db.Box(379, 0, 579, 200))}
    assert closest(regions, 0.18) == [("a", "b")]
    regions["b"] = db.Region(db.Box(380, 0, 580, 200))
    assert closest(regions, 0.18) == []


# Latch-up reach of the tie strips
def test_tie_reach_just_short_fails(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "two_band.spice")
    fingers = place.initial_fingers(table, cell)
    order = [device.name for device in cell.devices]
    space = __import__("nodal_slice.footprint", fromlist=["x"]).space_function(table)
    place.place(table, space, tmpl, cell, "baseline", order, fingers, {})
    short = table.replaced(LU__a=1.0, LU__b=1.0)
    with pytest.raises(place.PlaceError, match="LU.a"):
        place.place(short, space, tmpl, cell, "baseline", order, fingers, {})


# Result that the router hands back to the placer
def test_placement_declares_the_router_result():
    names = [field.name for field in dataclasses.fields(place.Placement)]
    print("Placement fields:", names)
    assert "routing" in names and "failure" in names
    placement = place.Placement(None, "baseline", [], {}, [])
    assert placement.routing is None and placement.failure == ""
    with pytest.raises(AttributeError):
        placement.depth = 1.0


def test_search_reports_the_router_failure(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "two_band.spice")
    space = __import__("nodal_slice.footprint", fromlist=["x"]).space_function(table)
    tried = []

    def refuse(placement):
        tried.append(placement.mode)
        placement.failure = "no free column for the test"
        return None

    with pytest.raises(place.PlaceError, match="no free column for the test"):
        place.search(table, space, tmpl, cell, refuse, 3, 1)
    print(f"placements refused: {len(tried)}")
    assert tried == ["synthesised"] * 4
