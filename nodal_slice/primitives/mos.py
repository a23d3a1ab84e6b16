# Thick-oxide MOS with fingers

import json
import re

import gdstk

from .. import kit
from .base import Primitive, Rect, snap
from . import vias


class MosError(ValueError):
    """A MOS primitive asked for with parameters the kit does not allow."""


MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

# Minimum gate length of each kind, from the rule table
LENGTH_RULE = {"nmos": "Gat.a3", "pmos": "Gat.a4"}

# PCell parameter prefix of each kind in the kit's technology file
PCELL = {"nmos": "nmosHV", "pmos": "pmosHV"}

SIZE = re.compile(r"^\s*([0-9]*\.?[0-9]+)\s*([munp]?)\s*$")
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}

_tech_params = None


def tech_params():
    """techParams of the kit's PCell technology file (sg13g2_tech.json)."""
    global _tech_params
    if _tech_params is None:
        path = kit.require(kit.pcell_tech())
        try:
            _tech_params = json.loads(path.read_text())["techParams"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise kit.KitError(f"kit file garbled: {path}: {error}") from None
    return _tech_params


def size_um(text):
    """A PCell size such as '0.30u' or '10u' in um."""
    match = SIZE.match(str(text))
    if not match:
        raise kit.KitError(f"kit size garbled: {text!r}")
    return round(float(match.group(1)) * SCALE[match.group(2)], 6)


def limits(rules, kind):
    """(least w, greatest w, least l, greatest l, greatest nf) of one kind, in um."""
    params = tech_params()
    prefix = PCELL[kind]
    try:
        least_w = size_um(params[prefix + "_minW"])
        most_w = size_um(params[prefix + "_maxW"])
        least_l = size_um(params[prefix + "_minL"])
        most_l = size_um(params[prefix + "_maxL"])
        most_nf = int(params[prefix + "_maxNG"])
    except (KeyError, ValueError) as error:
        raise kit.KitError(f"kit PCell limits garbled for {prefix}: {error}") from None

    # Keep room for one contact row across the finger
    least_w = max(least_w, rules.snap_up(rules["Cnt.a"] + 2 * rules["Cnt.c"]))
    least_l = max(least_l, rules[LENGTH_RULE[kind]])
    return least_w, most_w, least_l, most_l, most_nf


def label(value, grid):
    """A size for a cell name: 0.45 becomes 0p45."""
    return f"{snap(value, grid):g}".replace(".", "p")


def least_strap(rules):
    """Least height of a source or drain strap: one Via1 with its side enclosure, and M1.a."""
    return rules.snap_up(max(rules["V1.a"] + 2 * rules["V1.c"], rules["M1.a"]))


def on_grid(rules, value):
    return abs(snap(value, rules.grid) - value) < 1e-9


def hv_mos(rules, kind, w, l=None, nf=1, landing=None, strap_least=None, gate_contacts=1):
    """An sg13_hv_nmos or sg13_hv_pmos of nf fingers, each w wide and l long.

    Sources sit on the even diffusion strips counted from the left, drains on
    the odd ones. The source strap (S) runs below the Activ, the drain strap
    (D) above it, over the GatPoly strap that joins the gates, and the gate
    pad (G) sits to the right. Every terminal is a Metal1 rect running along
    x, on which a Via1 lands with its Metal1 endcap along x. params also
    carries the Activ rect ("activ") and the gate-over-Activ rects ("gates")
    for the group's wells and implants. landing is the least length of every
    terminal strap, so that a router column always lands on it. strap_least
    is the least height of the source and drain straps, and gate_contacts
    the count of contacts in the gate pad, both for their current.
    """
    # Check the parameters
    if kind not in MODELS:
        raise MosError(f"unknown MOS kind {kind!r}; use 'nmos' or 'pmos'")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise MosError(f"nf must be a whole number of at least 1, not {nf!r}")
    if l is None:
        l = rules[LENGTH_RULE[kind]]
    least_w, most_w, least_l, most_l, most_nf = limits(rules, kind)
    if w < least_w - 1e-9 or w > most_w + 1e-9:
        raise MosError(f"w = {w} um is outside the kit's {least_w} to {most_w} um for {MODELS[kind]}")
    if l < least_l - 1e-9 or l > most_l + 1e-9:
        raise MosError(f"l = {l} um is outside the kit's {least_l} to {most_l} um for {MODELS[kind]}")
    if isinstance(gate_contacts, bool) or not isinstance(gate_contacts, int) or gate_contacts < 1:
        raise MosError(f"gate_contacts must be a whole number of at least 1, not {gate_contacts!r}")
    if nf > most_nf:
        raise MosError(f"nf = {nf} is above the kit's {most_nf} for {MODELS[kind]}")
    if not on_grid(rules, w) or not on_grid(rules, l):
        raise MosError(f"w = {w} um and l = {l} um must lie on the {rules.grid} um grid")
    w = snap(w, rules.grid)
    l = snap(l, rules.grid)

    # Read the rules
    cut = rules["Cnt.a"]
    cut_in_activ = rules["Cnt.c"]
    poly_cut_to_activ = rules["Cnt.e"]
    activ_cut_to_poly = rules["Cnt.f"]
    metal_space = rules["M1.b"]

    # Fill a diffusion strip with contacts, Metal1 endcaps along x
    count, cut_y = vias.fit_start(rules, "Cont", 0.0, w, cut_in_activ)
    column = vias.contact_array(None, rules, 0.0, cut_y, count, axis="y", bottom="Activ", endcap="x",
                                draw_bottom=False)
    cut_top = column.cuts[-1].y1
    strip_bottom = column.upper.y0
    strip_top = column.upper.y1
    strip_width = column.upper.width
    strip_overhang = -column.upper.x0

    # Size the straps for one Via1 along x
    strap_height = rules.snap_up(max(least_strap(rules), strap_least or 0.0))
    strap_length = rules.snap_up(max(rules["V1.a"] + 2 * rules["V1.c1"], landing or 0.0))

    # Space the diffusion strips
    pitch = max(cut + 2 * activ_cut_to_poly + l, strip_width + metal_space, l + rules["Gat.b"])
    pitch = rules.snap_up(pitch)
    gap = pitch - cut - l
    gap_left = rules.snap_up(gap / 2)
    edge = max(cut_in_activ, rules["Act.c"] - cut - gap_left)
    edge = rules.snap_up(edge)
    strip_x = [snap(edge + i * pitch, rules.grid) for i in range(nf + 1)]
    gate_x = [snap(x + cut + gap_left, rules.grid) for x in strip_x[:-1]]
    activ_right = snap(strip_x[-1] + cut + edge, rules.grid)

    # Place the straps
    source_strap_top = snap(strip_bottom - metal_space, rules.grid)
    source_strap_bottom = snap(source_strap_top - strap_height, rules.grid)
    drain_strap_bottom = snap(strip_top + metal_space, rules.grid)
    drain_strap_top = snap(drain_strap_bottom + strap_height, rules.grid)
    poly_bottom = rules.snap_up(max(w + rules["Gat.d"], cut_top + activ_cut_to_poly))
    poly_top = rules.snap_up(max(poly_bottom + rules["Gat.a"], w + rules["Gat.c"]))
    center = activ_right / 2

    rects = []
    rects.append(Rect("Activ", 0.0, 0.0, activ_right, w))

    # Draw the diffusion strips
    sources, drains = [], []
    for i, x in enumerate(strip_x):
        rects.extend(r.moved(x, 0.0, rules.grid) for r in column.cuts)
        metal = column.upper.moved(x, 0.0, rules.grid)
        if i % 2 == 0:
            metal = Rect("Metal1", metal.x0, source_strap_bottom, metal.x1, metal.y1)
            sources.append(metal)
        else:
            metal = Rect("Metal1", metal.x0, metal.y0, metal.x1, drain_strap_top)
            drains.append(metal)
        rects.append(metal)

    # Join sources below and drains above
    source_strap = strap(rules, sources, source_strap_bottom, source_strap_top, strap_length, center)
    drain_strap = strap(rules, drains, drain_strap_bottom, drain_strap_top, strap_length, center)
    rects.extend([source_strap, drain_strap])

    # Draw the gates and the GatPoly strap
    gates = []
    for x in gate_x:
        gates.append(Rect("GatPoly", x, 0.0, snap(x + l, rules.grid), w))
        rects.append(Rect("GatPoly", x, snap(-rules["Gat.c"], rules.grid), snap(x + l, rules.grid), poly_top))

    # Place the gate contact clear of the last strip, its metal and the Activ
    alone = vias.contact_array(None, rules, 0.0, 0.0, 1, axis="x", bottom="GatPoly", endcap="x")
    metal_overhang = -alone.upper.x0
    poly_overhang = -alone.lower.x0
    last_metal_right = snap(strip_x[-1] + strip_width - strip_overhang, rules.grid)
    pad_x = max(last_metal_right + metal_space + metal_overhang,
                activ_right + poly_cut_to_activ,
                activ_right + rules["Gat.d"] + poly_overhang,
                strip_x[-1] + cut + activ_cut_to_poly + poly_overhang)
    pad_x = rules.snap_up(pad_x)
    top = max(drain_strap_top, poly_top)
    pad_y = snap(top - alone.lower.y1, rules.grid)
    pad = vias.contact_array(None, rules, pad_x, pad_y, gate_contacts, axis="x", bottom="GatPoly", endcap="x")
    pad_poly = Rect("GatPoly", pad.lower.x0, min(pad.lower.y0, poly_bottom), pad.lower.x1, pad.lower.y1)
    gate_metal = landing_pad(rules, pad.upper, landing)
    rects.extend(pad.cuts)
    rects.extend([pad_poly, gate_metal])
    rects.append(Rect("GatPoly", gate_x[0], poly_bottom, pad_poly.x1, poly_top))

    # Move the origin to the lower left of the extent
    dx = -min(r.x0 for r in rects)
    dy = -min(r.y0 for r in rects)
    rects = [r.moved(dx, dy, rules.grid) for r in rects]
    width = snap(max(r.x1 for r in rects), rules.grid)
    height = snap(max(r.y1 for r in rects), rules.grid)

    # Draw the cell
    name = f"hv_{kind}_w{label(w, rules.grid)}_l{label(l, rules.grid)}_nf{nf}"
    if landing:
        name += f"_a{label(strap_length, rules.grid)}"
    if strap_least:
        name += f"_s{label(strap_height, rules.grid)}"
    if gate_contacts > 1:
        name += f"_g{gate_contacts}"
    cell = gdstk.Cell(name)
    vias.draw(cell, rects, rules.grid)
    return Primitive(
        name=name,
        kind=kind,
        cell=cell,
        grid=rules.grid,
        terminals={
            "S": [source_strap.moved(dx, dy, rules.grid)],
            "D": [drain_strap.moved(dx, dy, rules.grid)],
            "G": [gate_metal.moved(dx, dy, rules.grid)],
        },
        width=width,
        height=height,
        params={
            "w": w,
            "l": l,
            "nf": nf,
            "model": MODELS[kind],
            "activ": [rects[0]],
            "gates": [g.moved(dx, dy, rules.grid) for g in gates],
            "strip_width": strip_width,
            "strip_contacts": count,
            "gate_contacts": len(pad.cuts),
        },
    )


def strap(rules, strips, bottom, top, least, center):
    """Metal1 strap across strips, lengthened toward center to least if short."""
    x0 = min(s.x0 for s in strips)
    x1 = max(s.x1 for s in strips)
    short = least - (x1 - x0)
    if short > 1e-9:
        middle = (x0 + x1) / 2
        if abs(middle - center) < 1e-9:
            half = rules.snap_up(short / 2)
            x0, x1 = x0 - half, x1 + half
        elif middle < center:
            x1 = x1 + rules.snap_up(short)
        else:
            x0 = x0 - rules.snap_up(short)
    return Rect("Metal1", snap(x0, rules.grid), bottom, snap(x1, rules.grid), top)


def landing_pad(rules, metal, landing=None):
    """Metal1 around a single contact grown to land a Via1 along x and meet M1.d.

    The pad keeps its left edge, so it grows away from the device.
    """
    height = rules.snap_up(max(rules["V1.a"] + 2 * rules["V1.c"], metal.height, rules["M1.a"]))
    length = max(rules["V1.a"] + 2 * rules["V1.c1"], metal.width, rules["M1.d"] / height, landing or 0.0)
    length = rules.snap_up(length)
    lift = rules.snap_up((height - metal.height) / 2)
    y0 = snap(metal.y0 - lift, rules.grid)
    return Rect("Metal1", metal.x0, y0, snap(metal.x0 + length, rules.grid), snap(y0 + height, rules.grid))
