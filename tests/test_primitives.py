# MOS, tap, via, well and spacing primitives

import math

import gdstk
import pytest

from nodal_slice import kit, layers
from nodal_slice import rules as rule_table
from nodal_slice.primitives import mos, spacing, taps, vias, wells
from nodal_slice.primitives.base import Rect

RULES = rule_table.default()
GRID = RULES.grid


# Helpers

def on_grid(value):
    return abs(round(value / GRID) * GRID - value) < 1e-9


def polygons(cell, layer):
    number, datatype = layers.get(layer)
    return [p for p in cell.polygons if p.layer == number and p.datatype == datatype]


def merged(cell, layer):
    return gdstk.boolean(polygons(cell, layer), [], "or")


def centre(rect):
    return ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def lands_via1(rect):
    """A Metal1 rect that takes one Via1 with its endcap along one axis."""
    size = RULES["V1.a"]
    along = size + 2 * RULES["V1.c1"] - 1e-9
    across = size + 2 * RULES["V1.c"] - 1e-9
    return (rect.width >= along and rect.height >= across) or (rect.height >= along and rect.width >= across)


# MOS geometry

@pytest.mark.parametrize("kind,w,nf", [("nmos", 0.6, 1), ("nmos", 1.0, 2), ("nmos", 2.0, 3),
                                       ("pmos", 0.3, 1), ("pmos", 1.5, 4), ("pmos", 10.0, 5)])
def test_fingers_and_gate_width(kind, w, nf):
    device = mos.hv_mos(RULES, kind, w, nf=nf)
    gates = device.params["gates"]
    print(f"{device.name}: {len(gates)} gates, {device.width} x {device.height} um")
    assert len(gates) == nf
    assert math.isclose(sum(g.height for g in gates), nf * w, abs_tol=1e-9)
    assert all(math.isclose(g.width, device.params["l"], abs_tol=1e-9) for g in gates)
    activ = device.params["activ"][0]
    for g in gates:
        assert g.x0 > activ.x0 and g.x1 < activ.x1
        assert math.isclose(g.y0, activ.y0) and math.isclose(g.y1, activ.y1)

    # Count GatPoly fingers that cross the Activ
    crossing = [p for p in polygons(device.cell, "GatPoly")
                if box(p)[1] < activ.y0 - 1e-9 and box(p)[3] > activ.y1 + 1e-9 and box(p)[2] - box(p)[0] < 2 * device.params["l"]]
    assert len(crossing) == nf


def test_params_and_model():
    n = mos.hv_mos(RULES, "nmos", 1.0, nf=2)
    p = mos.hv_mos(RULES, "pmos", 1.0, nf=2)
    assert n.kind == "nmos" and p.kind == "pmos"
    assert n.params["model"] == "sg13_hv_nmos"
    assert p.params["model"] == "sg13_hv_pmos"
    assert n.params["l"] == RULES["Gat.a3"]
    assert p.params["l"] == RULES["Gat.a4"]
    assert n.name != p.name
    assert n.name != mos.hv_mos(RULES, "nmos", 1.0, nf=3).name
    assert n.cell.name == n.name


@pytest.mark.parametrize("kind,w,l,nf", [("nmos", 0.6, None, 1), ("nmos", 0.455, 0.5, 2), ("pmos", 0.3, 0.405, 3),
                                         ("pmos", 3.335, None, 4)])
def test_terminals_on_metal1(kind, w, l, nf):
    device = mos.hv_mos(RULES, kind, w, l, nf)
    metal = merged(device.cell, "Metal1")
    assert set(device.terminals) == {"S", "D", "G"}
    for name, rects in device.terminals.items():
        assert rects, name
        for rect in rects:
            assert rect.layer == "Metal1"
            assert lands_via1(rect), (name, rect)
            assert any(p.contain(*centre(rect)) for p in metal), name


@pytest.mark.parametrize("kind,w,l,nf", [("nmos", 0.6, None, 1), ("nmos", 0.455, 0.5, 2), ("pmos", 0.3, 0.405, 3),
                                         ("pmos", 3.335, None, 4), ("nmos", 10.0, 1.0, 6)])
def test_grid_and_origin(kind, w, l, nf):
    device = mos.hv_mos(RULES, kind, w, l, nf)
    points = [x for p in device.cell.polygons for point in p.points for x in point]
    assert points and all(on_grid(v) for v in points)
    (x0, y0), (x1, y1) = device.cell.bounding_box()
    assert math.isclose(x0, 0.0, abs_tol=1e-9) and math.isclose(y0, 0.0, abs_tol=1e-9)
    assert math.isclose(x1, device.width) and math.isclose(y1, device.height)
    assert on_grid(device.width) and on_grid(device.height)
    for rect in device.params["activ"] + device.params["gates"]:
        assert all(on_grid(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1))


def test_only_own_layers():
    device = mos.hv_mos(RULES, "pmos", 1.0, nf=3)
    drawn = {(p.layer, p.datatype) for p in device.cell.polygons}
    allowed = {layers.get(name) for name in ("Activ", "GatPoly", "Cont", "Metal1")}
    assert drawn <= allowed


@pytest.mark.parametrize("nf", [1, 2, 3, 4, 5])
def test_sources_even_drains_odd(nf):
    device = mos.hv_mos(RULES, "nmos", 1.0, nf=nf)
    activ = device.params["activ"][0]
    metal = merged(device.cell, "Metal1")

    # Group the diffusion contacts into strips by x
    cuts = [box(p) for p in polygons(device.cell, "Cont")]
    diffusion = sorted({round(c[0], 6) for c in cuts if c[1] >= activ.y0 and c[3] <= activ.y1})
    assert len(diffusion) == nf + 1

    def net(terminal):
        point = centre(device.terminals[terminal][0])
        found = [p for p in metal if p.contain(point)]
        assert len(found) == 1
        return found[0]

    source, drain, gate = net("S"), net("D"), net("G")
    assert source is not drain and gate is not source and gate is not drain
    for i, x in enumerate(diffusion):
        column = [c for c in cuts if round(c[0], 6) == x]
        expected = source if i % 2 == 0 else drain
        other = drain if i % 2 == 0 else source
        assert all(expected.contain(((c[0] + c[2]) / 2, (c[1] + c[3]) / 2)) for c in column)
        assert not any(other.contain(((c[0] + c[2]) / 2, (c[1] + c[3]) / 2)) for c in column)
        assert not any(gate.contain(((c[0] + c[2]) / 2, (c[1] + c[3]) / 2)) for c in column)

    # Check the straps lie below and above the Activ
    assert device.terminals["S"][0].y1 < activ.y0 + RULES["Cnt.c"]
    assert device.terminals["D"][0].y0 > activ.y1 - RULES["Cnt.c"]


def test_gate_pad_clear_of_strips():
    for nf in (1, 2, 3):
        device = mos.hv_mos(RULES, "pmos", 0.3, nf=nf)
        pad = device.terminals["G"][0]
        others = [p for p in merged(device.cell, "Metal1") if not p.contain(centre(pad))]
        for p in others:
            x0, y0, x1, y1 = box(p)
            dx = max(pad.x0 - x1, x0 - pad.x1)
            dy = max(pad.y0 - y1, y0 - pad.y1)
            assert max(dx, dy) >= RULES["M1.b"] - 1e-9


# MOS parameter checks

def test_unknown_kind_raises():
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "lvnmos", 1.0)


@pytest.mark.parametrize("nf", [0, -1, 1.5, True, "2"])
def test_bad_finger_count_raises(nf):
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "nmos", 1.0, nf=nf)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_width_limits(kind):
    least, most, _, _, _ = mos.limits(RULES, kind)
    mos.hv_mos(RULES, kind, least)
    mos.hv_mos(RULES, kind, most)
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, kind, round(least - GRID, 6))
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, kind, round(most + GRID, 6))


def test_length_limits_per_kind():
    # Check the nmos minimum lies above the pmos one
    assert RULES["Gat.a3"] > RULES["Gat.a4"]
    mos.hv_mos(RULES, "pmos", 1.0, RULES["Gat.a4"])
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "pmos", 1.0, round(RULES["Gat.a4"] - GRID, 6))
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "nmos", 1.0, RULES["Gat.a4"])
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "nmos", 1.0, round(RULES["Gat.a3"] - GRID, 6))


def test_off_grid_raises():
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "nmos", 1.0025)
    with pytest.raises(mos.MosError):
        mos.hv_mos(RULES, "nmos", 1.0, 0.4525)


def test_kit_sizes():
    assert mos.size_um("0.30u") == 0.3
    assert mos.size_um("10u") == 10.0
    assert mos.size_um("300n") == 0.3
    for garbled in ("0.3x", "", "u", "1.2.3u"):
        with pytest.raises(kit.KitError):
            mos.size_um(garbled)


def test_wrong_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    monkeypatch.setattr(mos, "_tech_params", None)
    with pytest.raises(kit.KitError):
        mos.hv_mos(RULES, "nmos", 1.0)


def test_missing_rule_raises():
    values = dict(RULES.values)
    del values["Cnt.f"]
    with pytest.raises(rule_table.RuleError):
        mos.hv_mos(rule_table.Rules(values, RULES.sources), "nmos", 1.0)


# Rule changes move the drawing

def test_metal_space_step_moves_straps():
    before = mos.hv_mos(RULES, "nmos", 0.3, nf=2)
    after = mos.hv_mos(RULES.replaced(M1__b=round(RULES["M1.b"] + GRID, 6)), "nmos", 0.3, nf=2)
    print(f"height {before.height} -> {after.height} um")
    assert math.isclose(after.height, before.height + 2 * GRID, abs_tol=1e-9)
    gap_before = before.params["activ"][0].y0 - before.terminals["S"][0].y1
    gap_after = after.params["activ"][0].y0 - after.terminals["S"][0].y1
    assert math.isclose(gap_after, gap_before + GRID, abs_tol=1e-9)


def test_contact_to_gate_step_moves_fingers():
    nf = 3
    before = mos.hv_mos(RULES, "nmos", 1.0, nf=nf)
    after = mos.hv_mos(RULES.replaced(Cnt__f=round(RULES["Cnt.f"] + GRID, 6)), "nmos", 1.0, nf=nf)
    grown = after.params["activ"][0].width - before.params["activ"][0].width
    print(f"Activ width grew {grown:.3f} um")
    assert math.isclose(grown, 2 * nf * GRID, abs_tol=1e-9)


# Contacts and vias

@pytest.mark.parametrize("endcap,other", [("x", "y"), ("y", "x")])
def test_contact_metal_endcap_direction(endcap, other):
    row = vias.contact_array(None, RULES, 0.0, 0.0, 1, axis="x", bottom="Activ", endcap=endcap)
    cut = row.cuts[0]
    metal = row.upper
    along = (cut.x0 - metal.x0, metal.x1 - cut.x1) if endcap == "x" else (cut.y0 - metal.y0, metal.y1 - cut.y1)
    across = (cut.y0 - metal.y0, metal.y1 - cut.y1) if endcap == "x" else (cut.x0 - metal.x0, metal.x1 - cut.x1)
    assert all(math.isclose(v, RULES["M1.c1"], abs_tol=1e-9) for v in along)
    assert all(v >= RULES["M1.c"] - 1e-9 for v in across)
    assert min(metal.width, metal.height) >= RULES["M1.a"] - 1e-9
    assert row.lower.layer == "Activ"
    assert math.isclose(cut.x0 - row.lower.x0, RULES["Cnt.c"], abs_tol=1e-9)


def test_contact_on_gatpoly():
    row = vias.contact_array(None, RULES, 0.0, 0.0, 2, axis="y", bottom="GatPoly", endcap="x")
    assert row.lower.layer == "GatPoly"
    assert math.isclose(row.cuts[0].y0 - row.lower.y0, RULES["Cnt.d"], abs_tol=1e-9)
    assert math.isclose(row.cuts[1].y0 - row.cuts[0].y1, RULES["Cnt.b"], abs_tol=1e-9)


@pytest.mark.parametrize("metal1,metal2", [("x", "y"), ("y", "x"), ("x", "x")])
def test_via1_enclosures(metal1, metal2):
    row = vias.via1(None, RULES, 0.0, 0.0, 1, metal1_endcap=metal1, metal2_endcap=metal2)
    cut = row.cuts[0]

    def enclosures(metal, axis):
        along = (cut.x0 - metal.x0, metal.x1 - cut.x1) if axis == "x" else (cut.y0 - metal.y0, metal.y1 - cut.y1)
        across = (cut.y0 - metal.y0, metal.y1 - cut.y1) if axis == "x" else (cut.x0 - metal.x0, metal.x1 - cut.x1)
        return min(along), min(across)

    along, across = enclosures(row.lower, metal1)
    assert along >= RULES["V1.c1"] - 1e-9 and across >= RULES["V1.c"] - 1e-9
    along, across = enclosures(row.upper, metal2)
    assert along >= RULES["M2.c1"] - 1e-9 and across >= RULES["Mn.c"] - 1e-9
    assert min(row.upper.width, row.upper.height) >= RULES["Mn.a"] - 1e-9
    assert row.lower.layer == "Metal1" and row.upper.layer == "Metal2"


def test_upper_endcap_follows_table():
    # Move M2.c1 above and below its kit value and see the Metal2 end follow
    for value in (round(RULES["M2.c1"] + 4 * GRID, 6), round(RULES["M2.c1"] - 2 * GRID, 6)):
        row = vias.via1(None, RULES.replaced(M2__c1=value), 0.0, 0.0, metal2_endcap="y")
        assert math.isclose(row.cuts[0].y0 - row.upper.y0, value, abs_tol=1e-9)


def test_via_row_spacing_and_area():
    row = vias.via1(None, RULES, 0.0, 0.0, 3, axis="y", metal1_endcap="y", metal2_endcap="y", min_area=("Metal2",))
    assert len(row.cuts) == 3
    assert math.isclose(row.cuts[1].y0 - row.cuts[0].y1, RULES["V1.b"], abs_tol=1e-9)
    single = vias.via1(None, RULES, 0.0, 0.0, 1, metal2_endcap="y", min_area=("Metal2",))
    area = single.upper.width * single.upper.height
    assert area >= RULES["Mn.d"] - 1e-9
    assert area - RULES["Mn.d"] < 2 * GRID * single.upper.width + 1e-9


def test_via_stack_to_metal3():
    rects = vias.via_stack(None, RULES, 0.0, 0.0, top="Metal3")
    by_layer = {}
    for r in rects:
        by_layer.setdefault(r.layer, []).append(r)
    assert set(by_layer) == {"Via1", "Metal1", "Metal2", "Via2", "Metal3"}
    assert len(by_layer["Metal2"]) == 1
    metal2 = by_layer["Metal2"][0]
    assert metal2.width * metal2.height >= RULES["Mn.d"] - 1e-9
    assert centre(by_layer["Via1"][0]) == pytest.approx(centre(by_layer["Via2"][0]))


def test_fit_count_limits():
    for count in (1, 2, 5):
        length = vias.row_length(RULES, "Cont", count) + 2 * RULES["Cnt.c"]
        assert vias.fit_count(RULES, "Cont", length, RULES["Cnt.c"]) == count
        assert vias.fit_count(RULES, "Cont", length - GRID, RULES["Cnt.c"]) == count - 1
    with pytest.raises(vias.ViaError):
        vias.fit_start(RULES, "Cont", 0.0, RULES["Cnt.a"] + 2 * RULES["Cnt.c"] - GRID, RULES["Cnt.c"])


def test_bad_via_input_raises():
    with pytest.raises(vias.ViaError):
        vias.contact_array(None, RULES, 0.0, 0.0, 1, axis="z")
    with pytest.raises(vias.ViaError):
        vias.contact_array(None, RULES, 0.0, 0.0, 0)
    with pytest.raises(vias.ViaError):
        vias.contact_array(None, RULES, 0.0, 0.0, 1, bottom="Metal2")
    with pytest.raises(vias.ViaError):
        vias.via_row(None, RULES, "Via9", 0.0, 0.0)
    with pytest.raises(vias.ViaError):
        vias.via_stack(None, RULES, 0.0, 0.0, top="Metal4")


def test_missing_endcap_rule_raises():
    values = dict(RULES.values)
    del values["M2.c1"]
    with pytest.raises(rule_table.RuleError):
        vias.via1(None, rule_table.Rules(values, RULES.sources), 0.0, 0.0)


def test_vias_draw_into_cell():
    cell = gdstk.Cell("probe")
    row = vias.via1(cell, RULES, 0.0, 0.0, 2)
    assert len(cell.polygons) == len(row.rects) == 4


# Wells, implants and thick oxide

def layer_of(found, name):
    hits = [r for r in found if r.layer == name]
    assert len(hits) == 1, name
    return hits[0]


def test_pmos_group_enclosures():
    device = mos.hv_mos(RULES, "pmos", 1.0, nf=2)
    found = wells.group_layers(RULES, "pmos", device.params["activ"], device.params["gates"])
    assert [r.layer for r in found] == ["NWell", "pSD", "ThickGateOx"]
    activ = device.params["activ"][0]
    nwell = layer_of(found, "NWell")
    psd = layer_of(found, "pSD")
    tgo = layer_of(found, "ThickGateOx")
    assert activ.x0 - nwell.x0 >= RULES["NW.c1"] - 1e-9
    assert activ.y0 - psd.y0 >= RULES["pSD.i1"] - 1e-9
    assert activ.x0 - psd.x0 >= RULES["pSD.c"] - 1e-9
    assert activ.y0 - tgo.y0 >= RULES["TGO.c"] - 1e-9
    assert activ.x0 - tgo.x0 >= RULES["TGO.a"] - 1e-9
    for r in found:
        assert all(on_grid(v) for v in (r.x0, r.y0, r.x1, r.y1))


def test_nmos_group_only_thick_oxide():
    device = mos.hv_mos(RULES, "nmos", 1.0, nf=2)
    found = wells.group_layers(RULES, "nmos", device.params["activ"], device.params["gates"])
    assert [r.layer for r in found] == ["ThickGateOx"]
    assert wells.group_layers(RULES, "ntap", device.params["activ"], []) == []


@pytest.mark.parametrize("larger", ["pSD.c", "pSD.i1"])
def test_largest_enclosure_wins(larger):
    # Make each rule the larger in turn and see the pSD edge follow it
    big = round(max(RULES["pSD.c"], RULES["pSD.i1"]) + 10 * GRID, 6)
    rules = RULES.replaced(**{larger.replace(".", "__"): big})
    activ = Rect("Activ", 0.0, 0.0, 3.0, 1.0)
    gate = Rect("GatPoly", 1.0, 0.0, 1.5, 1.0)
    psd = layer_of(wells.group_layers(rules, "pmos", [activ], [gate]), "pSD")
    assert math.isclose(activ.y0 - psd.y0, big, abs_tol=1e-9)
    if larger == "pSD.c":
        assert math.isclose(activ.x0 - psd.x0, big, abs_tol=1e-9)
    else:
        assert math.isclose(activ.x0 - psd.x0, max(rules["pSD.c"], big - 1.0), abs_tol=1e-9)


def test_bounding_box_covers_every_rect():
    # Feed rects in both orders and get the same box
    a = Rect("Activ", 0.0, 0.0, 1.0, 0.5)
    b = Rect("Activ", 4.0, 2.0, 6.0, 3.0)
    one = wells.group_layers(RULES, "nmos", [a, b], [])
    two = wells.group_layers(RULES, "nmos", [b, a], [])
    assert one == two
    tgo = one[0]
    assert math.isclose(tgo.x0, -RULES["TGO.a"]) and math.isclose(tgo.x1, 6.0 + RULES["TGO.a"])


def test_thick_oxide_minimum_width():
    # Make an Activ whose grown ThickGateOx is one grid step short of TGO.f
    height = round(RULES["TGO.f"] - 2 * RULES["TGO.a"] - GRID, 6)
    short = Rect("Activ", 0.0, 0.0, 2.0, height)
    tgo = wells.group_layers(RULES, "nmos", [short], [])[0]
    assert tgo.height >= RULES["TGO.f"] - 1e-9
    exact = Rect("Activ", 0.0, 0.0, 2.0, round(height + GRID, 6))
    tgo = wells.group_layers(RULES, "nmos", [exact], [])[0]
    assert math.isclose(tgo.height, RULES["TGO.f"], abs_tol=1e-9)


def test_psd_minimum_area():
    # Size a tie whose pSD is one grid step short of pSD.k, then one that meets it
    height = RULES.snap_up(RULES["Cnt.a"] + 2 * RULES["Cnt.c"])
    implant = height + 2 * RULES["pSD.c1"]
    enough = RULES.snap_up(RULES["pSD.k"] / implant)
    exact = Rect("Activ", 0.0, 0.0, round(enough - 2 * RULES["pSD.c1"], 6), height)
    short = Rect("Activ", 0.0, 0.0, round(exact.x1 - GRID, 6), height)
    psd = wells.group_layers(RULES, "ptap", [exact], [])[0]
    assert math.isclose(psd.width, enough, abs_tol=1e-9)
    psd = wells.group_layers(RULES, "ptap", [short], [])[0]
    assert psd.width * psd.height >= RULES["pSD.k"] - 1e-9
    assert psd.width > short.width + 2 * RULES["pSD.c1"] + 1e-9
    assert min(psd.width, psd.height) >= RULES["pSD.a"] - 1e-9


def test_tie_space_to_psd():
    activ = Rect("Activ", 0.0, 0.0, 2.0, 1.0)
    gate = Rect("GatPoly", 0.8, 0.0, 1.2, 1.0)
    psd = layer_of(wells.group_layers(RULES, "pmos", [activ], [gate]), "pSD")
    clear = round(psd.y1 + RULES["pSD.d1"], 6)
    tie = Rect("Activ", 0.0, clear, 2.0, clear + 0.3)
    found = wells.group_layers(RULES, "pmos", [activ], [gate], ties=[tie])
    nwell = layer_of(found, "NWell")
    assert nwell.y1 - tie.y1 >= RULES["NW.e1"] - 1e-9
    close = tie.moved(0.0, -GRID, GRID)
    with pytest.raises(wells.WellError):
        wells.group_layers(RULES, "pmos", [activ], [gate], ties=[close])


def test_bad_group_raises():
    with pytest.raises(wells.WellError):
        wells.group_layers(RULES, "lvnmos", [Rect("Activ", 0, 0, 1, 1)], [])
    with pytest.raises(wells.WellError):
        wells.group_layers(RULES, "pmos", [], [])


# Tie strips

@pytest.mark.parametrize("make", [taps.ptap, taps.ntap])
def test_tap_strip(make):
    tie = make(RULES, 3.0)
    strap = tie.terminals["T"][0]
    activ = tie.params["activ"][0]
    print(f"{tie.name}: {tie.width} x {tie.height} um")
    assert strap.layer == "Metal1" and lands_via1(strap)
    assert math.isclose(activ.width, 3.0)
    (x0, y0), (x1, y1) = tie.cell.bounding_box()
    assert math.isclose(x0, 0.0, abs_tol=1e-9) and math.isclose(y0, 0.0, abs_tol=1e-9)
    assert math.isclose(x1, tie.width) and math.isclose(y1, tie.height)
    cuts = polygons(tie.cell, "Cont")
    assert len(cuts) == vias.fit_count(RULES, "Cont", 3.0, RULES["Cnt.c"])
    points = [v for p in tie.cell.polygons for point in p.points for v in point]
    assert all(on_grid(v) for v in points)
    assert not polygons(tie.cell, "pSD") and not polygons(tie.cell, "NWell")


def test_tap_own_layers_when_asked():
    tie = taps.ptap(RULES, 1.0, implant=True)
    assert len(polygons(tie.cell, "pSD")) == 1
    tie = taps.ntap(RULES, 1.0, well=True)
    well = polygons(tie.cell, "NWell")
    assert len(well) == 1
    activ = tie.params["activ"][0]
    x0, y0, x1, y1 = box(well[0])
    assert activ.x0 - x0 >= max(RULES["NW.e"], RULES["NW.e1"]) - 1e-9
    assert activ.y0 - y0 >= max(RULES["NW.e"], RULES["NW.e1"]) - 1e-9


@pytest.mark.parametrize("make", [taps.ptap, taps.ntap])
def test_tap_length_limits(make):
    height = RULES.snap_up(RULES["Cnt.a"] + 2 * RULES["Cnt.c"])
    least = RULES.snap_up(max(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], RULES["Act.d"] / height))
    make(RULES, least)
    with pytest.raises(taps.TapError):
        make(RULES, round(least - GRID, 6))
    with pytest.raises(taps.TapError):
        make(RULES, 1.0025)


# Spacing table

def test_every_pair_names_its_rule():
    for (a, b), name in spacing.pairs():
        assert spacing.space_rule(a, b) == name
        assert spacing.min_space(a, b) == RULES[name]
        assert spacing.min_space(b, a) == RULES[name]


def test_spacing_examples():
    assert spacing.space_rule("Metal1", "Metal1") == "M1.b"
    assert spacing.space_rule("NWell", spacing.N_ACTIV_TGO) == "NW.d1"
    assert spacing.space_rule(spacing.P_TIE_TGO, "NWell") == "NW.f1"
    assert spacing.space_rule("TRANS", "GatPoly") == "npnG2.d1"
    assert spacing.merges("ThickGateOx", "ThickGateOx")
    assert not spacing.merges("Metal1", "Metal1")


def test_spacing_follows_rules():
    rules = RULES.replaced(M1__b=round(RULES["M1.b"] + GRID, 6))
    assert math.isclose(spacing.min_space("Metal1", "Metal1", rules), RULES["M1.b"] + GRID)


def test_unknown_pair_raises():
    with pytest.raises(spacing.SpacingError):
        spacing.min_space("Metal1", "Metal2")
    with pytest.raises(spacing.SpacingError):
        spacing.min_space("Metal9", "Activ")
    values = dict(RULES.values)
    del values["npnG2.d"]
    with pytest.raises(rule_table.RuleError):
        spacing.min_space("TRANS", "NWell", rule_table.Rules(values, RULES.sources))
