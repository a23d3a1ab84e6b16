# Wells, implants and thick oxide of a device group

import math

from .base import Rect, snap
from .vias import draw


class WellError(ValueError):
    """A group that cannot be covered as asked."""


# Enclosure rules per kind and layer, as (source of the rects, rule)
ENCLOSURES = {
    "pmos": {
        "NWell": (("activ", "NW.c1"), ("ties", "NW.e1")),
        "pSD": (("activ", "pSD.c"), ("gates", "pSD.i1")),
        "ThickGateOx": (("activ", "TGO.a"), ("ties", "TGO.a"), ("gates", "TGO.c")),
    },
    "nmos": {
        "ThickGateOx": (("activ", "TGO.a"), ("ties", "TGO.a"), ("gates", "TGO.c")),
    },
    "ptap": {
        "pSD": (("activ", "pSD.c1"),),
    },
    "ntap": {},
}

# Minimum width and area of each drawn layer
MIN_WIDTH = {"NWell": "NW.a", "pSD": "pSD.a", "ThickGateOx": "TGO.f"}
MIN_AREA = {"pSD": "pSD.k"}

# Space from a group's pSD to the N+ ties that share its NWell
TIE_SPACE = {"pmos": ("pSD", "pSD.d1")}


def grown(rect, amount):
    return (rect.x0 - amount, rect.y0 - amount, rect.x1 + amount, rect.y1 + amount)


def floor_grid(rules, value):
    return snap(math.floor(round(value / rules.grid, 6)) * rules.grid, rules.grid)


def ceil_grid(rules, value):
    return snap(math.ceil(round(value / rules.grid, 6)) * rules.grid, rules.grid)


def widen(rules, low, high, least):
    """Grow low..high evenly to at least least, outward to the grid."""
    short = least - (high - low)
    if short > 1e-9:
        half = rules.snap_up(short / 2)
        low, high = low - half, high + half
    return low, high


def group_layers(rules, kind, activ_rects, gate_rects, ties=()):
    """Rects of NWell, pSD and ThickGateOx that a group of one kind needs.

    Each layer is one rect: the bounding box of the group's Activ (and gate)
    rects, each grown by its own enclosure rule, snapped outward to the grid
    and widened to the layer's minimum width and area. ties are the N+ Activ
    of ntap strips in a pmos group, or the P+ Activ of ptap strips kept inside
    an nmos group's ThickGateOx. They share the NWell and ThickGateOx but never
    the pSD, which must keep pSD.d1 clear of them.
    """
    if kind not in ENCLOSURES:
        raise WellError(f"unknown group kind {kind!r}; use one of {', '.join(ENCLOSURES)}")
    activ_rects = list(activ_rects)
    if not activ_rects:
        raise WellError(f"a {kind} group needs at least one Activ rect")
    sources = {"activ": activ_rects, "gates": list(gate_rects), "ties": list(ties)}

    found = []
    for layer, enclosures in ENCLOSURES[kind].items():
        # Grow each rect by its own enclosure
        boxes = []
        for source, name in enclosures:
            boxes.extend(grown(r, rules[name]) for r in sources[source])
        x0 = floor_grid(rules, min(b[0] for b in boxes))
        y0 = floor_grid(rules, min(b[1] for b in boxes))
        x1 = ceil_grid(rules, max(b[2] for b in boxes))
        y1 = ceil_grid(rules, max(b[3] for b in boxes))

        # Meet the minimum width and area
        least = rules[MIN_WIDTH[layer]]
        x0, x1 = widen(rules, x0, x1, least)
        y0, y1 = widen(rules, y0, y1, least)
        if layer in MIN_AREA:
            area = rules[MIN_AREA[layer]]
            if (x1 - x0) * (y1 - y0) < area - 1e-9:
                if x1 - x0 >= y1 - y0:
                    x0, x1 = widen(rules, x0, x1, area / (y1 - y0))
                else:
                    y0, y1 = widen(rules, y0, y1, area / (x1 - x0))
        found.append(Rect(layer, snap(x0, rules.grid), snap(y0, rules.grid), snap(x1, rules.grid), snap(y1, rules.grid)))

    # Keep the implant clear of the group's own ties
    if kind in TIE_SPACE and sources["ties"]:
        layer, name = TIE_SPACE[kind]
        implant = next(r for r in found if r.layer == layer)
        for tie in sources["ties"]:
            if gap(implant, tie) < rules[name] - 1e-9:
                raise WellError(f"{layer} of the {kind} group comes within {rules[name]} um ({name}) of the tie at "
                                f"({tie.x0}, {tie.y0}); place the tie further out")
    return found


def gap(a, b):
    """Euclidean space between two rects; zero or less where they touch or overlap."""
    dx = max(b.x0 - a.x1, a.x0 - b.x1)
    dy = max(b.y0 - a.y1, a.y0 - b.y1)
    if dx < 0 and dy < 0:
        return max(dx, dy)
    return math.hypot(max(dx, 0.0), max(dy, 0.0))
