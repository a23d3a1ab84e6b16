# Placer search, its estimate and the router's cut index

import math
import random
import tomllib
from pathlib import Path

import pytest

import layout_speed
import router_views
from nodal_slice import build, place, route

ROOT = Path(__file__).parent.parent
ROUTER_CASES = ROOT / "tests" / "cases" / "router"

# Placements judged a cell
PLACEMENTS = 200


def every_cell():
    """fsinv_x4, every router case and the cores, with their folders."""
    return [pytest.param(name, folder, id=name) for _, name, folder in layout_speed.cells_and_cases(ROOT)]


# Estimate against the routed depth
@pytest.mark.parametrize("name, folder", every_cell())
def test_estimate_never_exceeds_routed_depth(name, folder):
    setup = build.set_up(name, ROOT, folder)
    estimate = build.estimate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    evaluate = build.evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    cache = {}
    options = {device.name: place.carried_options(setup.rules, device, setup.sizing, setup.template.landing, cache)
               for device in setup.cell.devices if device.kind != "npn"}
    generator = random.Random(11)
    pairs, tries = [], 0
    order = [device.name for device in setup.cell.devices]
    fingers = place.initial_fingers(setup.rules, setup.cell, setup.sizing, setup.template.landing)

    # Walk by single moves, each estimated on one copy and routed from scratch on another
    while len(pairs) < PLACEMENTS and tries < 3 * PLACEMENTS:
        tries += 1
        trial_order, trial_fingers = list(order), dict(fingers)
        if options and generator.random() < 0.5:
            device = generator.choice(sorted(options))
            trial_fingers[device] = generator.choice(options[device])
        elif len(order) > 1:
            first, second = generator.sample(range(len(order)), 2)
            trial_order[first], trial_order[second] = trial_order[second], trial_order[first]
        try:
            copies = [place.place(setup.rules, setup.space, setup.template, setup.cell, "synthesised", trial_order,
                                  trial_fingers, cache, setup.sizing) for _ in range(2)]
        except place.PlaceError:
            continue
        low, depth = estimate(copies[0]), evaluate(copies[1])
        if low is not None and depth is not None:
            pairs.append((low, depth))
            order, fingers = trial_order, trial_fingers
    worst = max(low - depth for low, depth in pairs)
    print(f"{name}: {len(pairs)} routed placements of {tries}, estimate minus routed depth at most {worst:g} um")
    assert len(pairs) >= PLACEMENTS
    assert all(low <= depth + 1e-9 for low, depth in pairs)


def test_estimate_past_the_routed_depth_fails():
    place.check_estimate(17.58, 17.58, "fsinv_x4")
    place.check_estimate(17.575, 17.58, "fsinv_x4")
    with pytest.raises(place.PlaceError, match="exceeds the routed depth"):
        place.check_estimate(17.585, 17.58, "fsinv_x4")


def test_search_with_an_estimate_too_deep_fails():
    setup = build.set_up("two_band", ROOT, ROUTER_CASES)
    estimate = build.estimate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    evaluate = build.evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)

    def deep(placement):
        low = estimate(placement)
        return None if low is None else low + setup.rules.grid

    with pytest.raises(place.PlaceError, match="exceeds the routed depth"):
        place.search(setup.rules, setup.space, setup.template, setup.cell, evaluate, 5, build.SEED, setup.sizing,
                     deep)


# Both searches, move for move
@pytest.mark.parametrize("name, folder", [("fsinv_x4", ROOT / "cells"), ("two_band", ROUTER_CASES)])
def test_estimate_keeps_the_search(name, folder, monkeypatch):
    setup = build.set_up(name, ROOT, folder)
    evaluate = build.evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    estimate = build.estimate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    runs = {}
    for label, bound in (("routed", None), ("estimated", estimate)):
        tried = []
        placed = place.place

        def logged(rules, space, template, cell, mode, order, fingers, cache, sizing=None):
            tried.append((tuple(order), tuple(sorted(fingers.items()))))
            return placed(rules, space, template, cell, mode, order, fingers, cache, sizing)

        monkeypatch.setattr(place, "place", logged)
        best, depth, tally = place.search(setup.rules, setup.space, setup.template, setup.cell, evaluate,
                                          PLACEMENTS, build.SEED, setup.sizing, bound)
        monkeypatch.setattr(place, "place", placed)
        runs[label] = (tried, best.order, best.fingers, depth, tally)
        print(f"{name} {label}: depth {depth:g} um, {tally.routed} routed of {len(tried)} placements")
    assert runs["routed"][0] == runs["estimated"][0]
    assert runs["routed"][1:4] == runs["estimated"][1:4]
    assert runs["estimated"][4].routed < runs["routed"][4].routed


# Members of a split group sit where their own packing put them
def test_split_groups_hold_their_own_packing():
    setup = build.set_up("fsinv_x4", ROOT, ROOT / "cells")
    evaluate = build.evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    checked = []
    placed = place.place

    def check(rules, space, template, cell, mode, order, fingers, cache, sizing=None):
        placement = placed(rules, space, template, cell, mode, order, fingers, cache, sizing)
        for band in placement.bands:
            for group in band.groups:
                fresh = [member.copy() for member in group.members]
                alone = place.pack_members(rules, space, group.family, fresh, {})
                dx, dy = group.offset
                assert [(m.x, m.y) for m in alone.members] == [
                    (round(m.x - dx, 6), round(m.y - dy, 6)) for m in group.members], [m.name for m in fresh]
                checked.append(len(fresh))
        return placement

    place.place = check
    try:
        place.search(setup.rules, setup.space, setup.template, setup.cell, evaluate, 30, build.SEED, setup.sizing)
    finally:
        place.place = placed
    print(f"{len(checked)} groups checked against a fresh packing")
    assert checked


# Router views against the router of an earlier commit
def test_router_index_keeps_the_views(tmp_path):
    recorded = tomllib.loads(router_views.DIGESTS.read_text())

    # The Verilog takes its delays from the committed Liberty, so a new Liberty needs new digests
    assert recorded["liberty"] == router_views.liberty_digest(), (
        f"the tt Liberty changed since the digests were written: run python tests/router_views.py "
        f"{recorded['commit']}")
    found = router_views.digests(route, dict(recorded["fingers"]), list(recorded["order"]), tmp_path)
    print(f"views of {router_views.CELL} against the router of commit {recorded['commit']}: {found}")
    assert found == recorded["sha256"]


# Cut index against every pair
def brute_clear(cuts, cut, space):
    for other in cuts:
        if other.layer != cut.layer or other == cut:
            continue
        dx = max(other.x0 - cut.x1, cut.x0 - other.x1, 0.0)
        dy = max(other.y0 - cut.y1, cut.y0 - other.y1, 0.0)
        if math.hypot(dx, dy) < space - 1e-9:
            return False
    return True


@pytest.fixture(scope="module")
def columns():
    setup = build.set_up("two_band", ROOT, ROUTER_CASES)
    geometry = route.Geometry(setup.rules, setup.template)
    return lambda: route.Columns(setup.template.columns(), geometry), geometry


def test_cut_index_agrees_with_every_pair(columns):
    make, geometry = columns
    generator = random.Random(7)
    index = make()
    placed = []
    for _ in range(400):
        layer = generator.choice(("Via1", "Via2"))
        cut = geometry.cut(layer, generator.randrange(0, 4000) * 0.005, generator.randrange(0, 1000) * 0.005)
        expected = brute_clear(placed, cut, geometry.cut_space[layer])
        assert index.cut_clear(cut) == expected
        if expected:
            index.add_cuts([cut])
            placed.append(cut)
    print(f"{len(placed)} cuts placed, each new cut checked against every pair")


@pytest.mark.parametrize("first_left", [True, False])
def test_cut_just_inside_the_space_fails(columns, first_left):
    make, geometry = columns
    space = geometry.cut_space["Via1"]
    pitch = geometry.via + space

    # Two cuts across a bucket edge, in both orders
    for step, clear in ((pitch, True), (pitch - geometry.grid, False)):
        index = make()
        centre = round(index.bucket - geometry.via / 2 - geometry.grid, 6)
        left = geometry.cut("Via1", centre, 1.0)
        right = geometry.cut("Via1", round(centre + step, 6), 1.0)
        assert index.keys(left)[4] != index.keys(right)[4]
        first, second = (left, right) if first_left else (right, left)
        index.add_cuts([first])
        assert index.cut_clear(second) == clear
        assert index.cut_clear(first)


def test_columns_out_of_order_fail(columns):
    _, geometry = columns
    with pytest.raises(route.RouteError, match="not in order"):
        route.Columns([1.0, 0.5, 2.0], geometry)
