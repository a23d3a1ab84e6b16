# Wire sizing tests

import math
from pathlib import Path

import pytest

from nodal_slice import netlist, place, route, rules, supply, template, wires
from nodal_slice.primitives.base import Rect

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def limits():
    return wires.load_limits(ROOT / "cells" / "supply.toml")


@pytest.fixture(scope="module")
def setup():
    table = rules.default()
    return table, template.build(table, supply.load(ROOT / "cells" / "supply.toml"))


# Widths against a hand calculation
def test_output_trunk_width_by_hand(limits):
    # Hand: 2 x 1.008 pF x 3.6 V x 100 MHz = 0.7258 mA; above 0.36 um Metal1 carries 1 mA/um
    current = 2 * 1.008e-12 * 3.6 * 100e6 * 1e3
    assert current == pytest.approx(0.7258, abs=1e-4)
    assert limits.width("Metal1", current, 0.21, grid=0.01) == pytest.approx(0.73)


def test_metal1_just_past_the_narrow_limit(limits):
    assert limits.width("Metal1", 0.36, 0.21, grid=0.01) == pytest.approx(0.21)
    assert limits.width("Metal1", 0.3601, 0.21, grid=0.01) == pytest.approx(0.37)


def test_metal2_just_past_the_narrow_limit(limits):
    assert limits.width("Metal2", 0.6, 0.2, grid=0.01) == pytest.approx(0.2)
    assert limits.width("Metal2", 0.6001, 0.2, grid=0.01) == pytest.approx(0.31)


def test_cuts_just_past_each_count(limits):
    assert limits.cuts("Via1", 0.0) == 1
    assert limits.cuts("Via1", 0.4) == 1
    assert limits.cuts("Via1", 0.4001) == 2
    assert limits.cuts("Via2", 0.8001) == 3
    assert limits.cuts("Cont", 0.3001) == 2


def test_current_that_is_no_mean_fails(limits):
    for value in (-0.1, math.nan, math.inf):
        with pytest.raises(wires.WireError):
            limits.width("Metal1", value, 0.21, grid=0.005)
        with pytest.raises(wires.WireError):
            limits.cuts("Via1", value)


# Limits file
def test_limits_agree_with_the_technology_lef(limits):
    current, _ = supply.layer_figures()
    assert limits.ma_per_um["Metal1"] == current["Metal1"]
    assert limits.ma_per_um["Metal2"] == current["Metal2"]
    assert limits.per_cut["Via1"] == current["Via1"]
    assert limits.per_cut["Via2"] == current["Via2"]


def test_missing_limits_fail(tmp_path):
    with pytest.raises(wires.WireError, match="missing"):
        wires.load_limits(tmp_path / "absent.toml")


def test_garbled_limits_fail():
    with pytest.raises(wires.WireError, match="garbled"):
        wires.load_limits(CASES / "wires" / "limits_garbled.toml")
    with pytest.raises(wires.WireError, match="positive"):
        wires.load_limits(CASES / "wires" / "limits_zero.toml")


# Terminal and rail figures
def sizing(limits, mean, peak=None, **extra):
    peak = peak if peak is not None else {key: 10 * value for key, value in mean.items()}
    return wires.Sizing(limits, mean, peak, extra.get("bulk", {}), extra.get("rails", {}), 20.0, 0.036)


class Placed:
    def __init__(self, name, kind, nets=None):
        self.name, self.kind, self.nets = name, kind, nets or {}


def test_source_and_drain_take_the_larger_in_both_orders(limits):
    for source, drain in ((0.5, 0.2), (0.2, 0.5)):
        figures = sizing(limits, {"M1.S": source, "M1.D": drain, "M1.G": 0.01})
        device = Placed("M1", "nmos")
        assert figures.terminal(device, "S") == 0.5
        assert figures.terminal(device, "D") == 0.5
        assert figures.terminal(device, "G") == 0.01
        assert figures.strap("M1", 0.21, 0.01) == pytest.approx(0.5)


def test_tap_carries_the_bulk_currents(limits):
    figures = sizing(limits, {"M1.B": 0.01, "M2.B": 0.02}, bulk={"IOVSS": ["M1.B", "M2.B"]})
    assert figures.terminal(Placed("ptap_M1", "ptap", {"T": "IOVSS"}), "T") == pytest.approx(0.03)


def test_missing_terminal_figure_fails(limits):
    with pytest.raises(wires.WireError, match="M1.G"):
        sizing(limits, {"M1.S": 0.1}).terminal(Placed("M1", "nmos"), "G")


def test_rail_vias_just_past_the_drop_limit(limits):
    # 12 vias of 20 ohm hold 21.6 mA within 36 mV
    assert sizing(limits, {"port.IOVDD": 0.5}, {"port.IOVDD": 21.6}).rail_vias("IOVDD") == 12
    assert sizing(limits, {"port.IOVDD": 0.5}, {"port.IOVDD": 21.61}).rail_vias("IOVDD") == 13


def test_rail_vias_just_past_the_mean_limit(limits):
    assert sizing(limits, {"port.IOVSS": 0.8}, {"port.IOVSS": 0.1}).rail_vias("IOVSS") == 2
    assert sizing(limits, {"port.IOVSS": 0.8001}, {"port.IOVSS": 0.1}).rail_vias("IOVSS") == 3


def test_rail_without_a_port_figure_sums_its_terminals(limits):
    figures = sizing(limits, {"M1.S": 0.3, "M2.S": 0.3}, {"M1.S": 5.0, "M2.S": 6.0},
                     rails={"IOVSS": ["M1.S", "M2.S"]})
    assert figures.rail("IOVSS") == (pytest.approx(0.6), pytest.approx(11.0))
    with pytest.raises(wires.WireError, match="IOVDD"):
        figures.rail("IOVDD")


def test_sizing_refuses_a_cell_with_a_terminal_missing(limits):
    cell = netlist.read(CASES / "router" / "source_rail.spice")
    mean = {f"{d.name}.{t}": 0.1 for d in cell.devices for t in d.pins}
    figures = supply.load(ROOT / "cells" / "supply.toml")
    wires.sizing_for(cell, limits, mean, dict(mean), figures, {"IOVDD", "IOVSS"})
    del mean["XM2.G"]
    with pytest.raises(wires.WireError, match="XM2.G"):
        wires.sizing_for(cell, limits, mean, dict(mean), figures, {"IOVDD", "IOVSS"})


# Router pieces
def test_tracks_keep_the_wide_space_beside_a_wide_trunk(setup):
    table, tmpl = setup
    geometry = route.Geometry(table, tmpl)
    for widths, gap in (([0.21, 0.21], table["M1.b"]), ([0.21, 0.73], table["M1.e"]), ([0.73, 0.21], table["M1.e"])):
        channel = route.Channel(0, y0=1.0, widths=widths)
        route.place_tracks(channel, geometry)
        lower_top = channel.tracks[0] + widths[0] / 2
        upper_bottom = channel.tracks[1] - widths[1] / 2
        assert upper_bottom - lower_top == pytest.approx(gap)
        assert channel.height == pytest.approx(sum(widths) + gap)


def test_cuts_of_one_net_keep_the_via_space(setup):
    table, tmpl = setup
    geometry = route.Geometry(table, tmpl)
    columns = route.Columns([1.0], geometry)
    columns.add_cuts([geometry.cut("Via1", 1.0, 3.0)])
    pitch = table["V1.a"] + table["V1.b"]
    assert columns.cut_clear(geometry.cut("Via1", 1.0, 3.0 + pitch))
    assert not columns.cut_clear(geometry.cut("Via1", 1.0, 3.0 + pitch - 0.005))
    assert not columns.cut_clear(geometry.cut("Via1", 1.0, 3.0 - pitch + 0.005))
    assert columns.cut_clear(geometry.cut("Via1", 1.0, 3.0))
    assert columns.cut_clear(geometry.cut("Via2", 1.0, 3.0 + 0.3))


def test_request_short_of_its_columns_fails(setup):
    table, tmpl = setup
    geometry = route.Geometry(table, tmpl)
    columns = route.Columns([1.0, 1.41], geometry)
    options = [((0,), lambda: (geometry.branch(1.0, 0.0, 2.0), [])), ((1,), lambda: (geometry.branch(1.41, 0.0, 2.0), []))]
    taken, _ = route.Request("n", "two", list(options), wanted=2, at_least=2).fill(columns, [])
    assert taken == [0, 1]
    columns = route.Columns([1.0, 1.41], geometry)
    with pytest.raises(route.RouteError, match="1 of the 2 columns"):
        route.Request("n", "two", options[:1], wanted=2, at_least=2).fill(columns, [])


def test_drain_on_a_rail_is_drawn_as_the_source(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "n_drain_rail.spice")
    device = next(d for d in cell.devices if d.name == "XM1")
    fingers = place.initial_fingers(table, cell)
    instance = place.make_instance(table, device, fingers, {}, tmpl.landing, {"IOVDD", "IOVSS"})
    assert instance.nets == {"S": "IOVSS", "D": "Y", "G": "A"}
    other = next(d for d in cell.devices if d.name == "XM2")
    kept = place.make_instance(table, other, fingers, {}, tmpl.landing, {"IOVDD", "IOVSS"})
    assert kept.nets == {"S": "IOVDD", "D": "Y", "G": "A"}


# Diffusion strips and npn13G2 metal
def mos_sizing(limits, current, gate=0.01):
    return sizing(limits, {"XM1.S": current, "XM1.D": current, "XM1.G": gate, "XM1.B": 0.0})


def test_strip_current_just_past_its_limit(setup, limits):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "source_rail.spice")
    device = next(d for d in cell.devices if d.name == "XM1")
    primitive = place.mos.hv_mos(table, "nmos", 2.0, 0.45, 3)
    assert primitive.params["strip_width"] <= limits.narrow_um["Metal1"]

    # Two of three fingers on the inner strip: 0.54 mA puts 0.36 mA on it
    place.check_current(device, primitive, 3, mos_sizing(limits, 0.54))
    with pytest.raises(place.PlaceError, match="diffusion strip"):
        place.check_current(device, primitive, 3, mos_sizing(limits, 0.5401))


def test_gate_current_just_past_its_contact(setup, limits):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "source_rail.spice")
    device = next(d for d in cell.devices if d.name == "XM1")
    primitive = place.mos.hv_mos(table, "nmos", 2.0, 0.45, 3)
    place.check_current(device, primitive, 3, mos_sizing(limits, 0.1, gate=0.3))
    with pytest.raises(place.PlaceError, match="gate"):
        place.check_current(device, primitive, 3, mos_sizing(limits, 0.1, gate=0.3001))


def test_npn_collector_just_past_its_metal(setup, limits):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "two_band.spice")
    device = next(d for d in cell.devices if d.kind == "npn")
    primitive = place.npn.npn13g2(table, 2)
    collector = primitive.terminals["C"][0]
    limit = limits.capacity("Metal1", min(collector.width, collector.height))
    figures = {f"{device.name}.{t}": 0.01 for t in device.pins}
    figures[f"{device.name}.C"] = limit
    place.check_npn(device, primitive, sizing(limits, figures))
    figures[f"{device.name}.C"] = limit + 1e-4
    with pytest.raises(place.PlaceError, match="terminal C"):
        place.check_npn(device, primitive, sizing(limits, figures))


def test_gate_pad_grows_with_its_current(setup, limits):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "source_rail.spice")
    device = next(d for d in cell.devices if d.name == "XM1")
    fingers = place.initial_fingers(table, cell)
    for gate, contacts in ((0.3, 1), (0.3001, 2), (1.2, 4)):
        figures = {f"XM1.{t}": 0.01 for t in "DGSB"}
        figures["XM1.G"] = gate
        instance = place.make_instance(table, device, fingers, {}, tmpl.landing, {"IOVDD", "IOVSS"},
                                       sizing(limits, figures))
        assert instance.primitive.params["gate_contacts"] == contacts


def test_wide_wire_keeps_the_wide_space(setup):
    table, tmpl = setup
    geometry = route.Geometry(table, tmpl)
    pitch = tmpl.column_pitch
    columns = route.Columns([1.0, 1.0 + pitch, 1.0 + 2 * pitch], geometry)
    narrow = geometry.branch(1.0, 0.0, 3.0)
    columns.block(narrow, "a", wide=False)
    half = geometry.branch_width / 2

    # A wide wire beside a narrow one of another net, 0.21 um apart, fails
    gap = table["Mn.b"]
    wide = Rect("Metal2", narrow.x1 + gap, 0.0, narrow.x1 + gap + 0.61, 3.0)
    assert wide.width > table["Mn.e_w"]
    assert not columns.fits(wide, "b")
    moved = Rect("Metal2", narrow.x1 + table["Mn.e"], 0.0, narrow.x1 + table["Mn.e"] + 0.61, 3.0)
    assert route.Columns([1.0 + 2 * pitch + 0.4], geometry).fits(moved, "b")
    assert half > 0


def test_finger_counts_that_overload_a_strip_are_left_out(setup, limits):
    table, tmpl = setup
    cell = netlist.read(CASES / "router" / "source_rail.spice")
    device = next(d for d in cell.devices if d.name == "XM1")
    everything = place.finger_options(table, device)
    assert 1 in everything and 2 in everything

    # 0.5 mA overloads a 0.26 um strip at one and two fingers, not at three or more
    figures = {f"XM1.{t}": 0.01 for t in "DGSB"}
    figures["XM1.S"] = figures["XM1.D"] = 0.5
    kept = place.carried_options(table, device, sizing(limits, figures), tmpl.landing, {})
    assert 1 not in kept and 2 not in kept
    assert kept == [count for count in everything if count >= 3]
    figures["XM1.S"] = figures["XM1.D"] = 100.0
    with pytest.raises(place.PlaceError, match="no finger count"):
        place.carried_options(table, device, sizing(limits, figures), tmpl.landing, {})


def test_pmos_beside_the_ntap_strip_keeps_the_via_space(setup):
    table, tmpl = setup
    cell = netlist.read(CASES / "wires" / "p_beside_ntap.spice")
    limits = wires.load_limits(ROOT / "cells" / "supply.toml")

    # Light currents, which any finger count carries
    mean = {f"{d.name}.{t}": 0.05 for d in cell.devices for t in d.pins}
    mean.update({f"port.{port}": 0.05 for port in cell.ports})
    cell_sizing = wires.sizing_for(cell, limits, mean, dict(mean), supply.load(ROOT / "cells" / "supply.toml"),
                                   {"IOVDD", "IOVSS"})
    space = __import__("nodal_slice.footprint", fromlist=["x"]).space_function(table)

    # Two fingers put the ntap strap and the source strap in the same columns, 0.20 um apart unchecked
    placement = place.place(table, space, tmpl, cell, "synthesised", ["XM2", "XM1"], {"XM1": 2, "XM2": 1}, {},
                            cell_sizing)
    routing = route.route(table, tmpl, placement, cell.ports, space, cell_sizing)
    cuts = [shape.rect for shape in routing.shapes if shape.rect.layer == "Via1"]
    cuts = list(dict.fromkeys(cuts))
    closest = min(math.hypot(max(b.x0 - a.x1, a.x0 - b.x1, 0.0), max(b.y0 - a.y1, a.y0 - b.y1, 0.0))
                  for index, a in enumerate(cuts) for b in cuts[index + 1:])
    print(f"closest Via1 pair {closest:.3f} um")
    assert closest >= table["V1.b"] - 1e-9


def light_sizing(cell):
    limits = wires.load_limits(ROOT / "cells" / "supply.toml")
    mean = {f"{d.name}.{t}": 0.05 for d in cell.devices for t in d.pins}
    mean.update({f"port.{port}": 0.05 for port in cell.ports})
    return wires.sizing_for(cell, limits, mean, dict(mean), supply.load(ROOT / "cells" / "supply.toml"),
                            {"IOVDD", "IOVSS"})


def test_drain_on_a_rail_routes_in_the_first_band(setup):
    table, tmpl = setup
    space = __import__("nodal_slice.footprint", fromlist=["x"]).space_function(table)
    for name in ("n_drain_rail", "p_drain_rail"):
        cell = netlist.read(CASES / "router" / f"{name}.spice")
        cell_sizing = light_sizing(cell)

        # Two fingers each: the drain strap lies over every column of the source strap
        placement = place.place(table, space, tmpl, cell, "synthesised", ["XM1", "XM2"], {"XM1": 2, "XM2": 2}, {},
                                cell_sizing)
        assert len(placement.bands) == 1
        routing = route.route(table, tmpl, placement, cell.ports, space, cell_sizing)
        print(f"{name}: routed, depth {routing.depth} um")
