# Footprints by spacing class

import math
from dataclasses import dataclass

from . import layers
from .primitives import spacing
from .primitives.base import snap

S = spacing

# Spacing classes of each kit layer, by the kind of primitive that draws it.
# Every MOS and ntap sits inside ThickGateOx; the ptap strip and the npn13G2 do not.
CLASSES = {
    "nmos": {
        "Activ": ("Activ", S.N_ACTIV_TGO),
        "GatPoly": ("GatPoly", S.GATE_TGO, S.NFET_GATE_TGO),
        "Cont": ("Cont", S.CONT_ON_ACTIV, S.CONT_ON_GATPOLY),
    },
    "pmos": {
        "Activ": ("Activ",),
        "GatPoly": ("GatPoly", S.GATE_TGO),
        "Cont": ("Cont", S.CONT_ON_ACTIV, S.CONT_ON_GATPOLY),
    },
    "ptap": {
        "Activ": ("Activ", S.P_TIE, S.ACTIV_OUTSIDE_TGO),
        "Cont": ("Cont", S.CONT_ON_ACTIV),
    },
    "ntap": {
        "Activ": ("Activ", S.N_TIE),
        "Cont": ("Cont", S.CONT_ON_ACTIV),
    },
    "npn": {
        "Activ": ("Activ", S.N_ACTIV, S.ACTIV_OUTSIDE_TGO),
        "GatPoly": ("GatPoly", S.GATE_OUTSIDE_TGO),
        "Cont": ("Cont", S.CONT_ON_ACTIV),
    },
}

# Layers that keep their own name in every kind
PLAIN = ("NWell", "pSD", "ThickGateOx", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "TRANS")

# Classes an sg13g2_io shape may be, taken at its worst
IO_CLASSES = {
    "Activ": ("Activ", S.N_ACTIV, S.N_ACTIV_TGO, S.N_TIE, S.P_TIE, S.P_TIE_TGO, S.ACTIV_OUTSIDE_TGO),
    "GatPoly": ("GatPoly", S.GATE_TGO, S.NFET_GATE_TGO, S.NFET_GATE, S.GATE_OUTSIDE_TGO),
    "Cont": ("Cont", S.CONT_ON_ACTIV, S.CONT_ON_GATPOLY),
}

# Every class a slice can draw
SLICE_CLASSES = tuple(sorted({name for kind in CLASSES.values() for names in kind.values() for name in names}
                             | set(PLAIN)))


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy, grid):
        return Box(snap(self.x0 + dx, grid), snap(self.y0 + dy, grid), snap(self.x1 + dx, grid),
                   snap(self.y1 + dy, grid))

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def classes_of(kind, kit_name):
    if kit_name in PLAIN:
        return (kit_name,)
    return CLASSES[kind].get(kit_name, ())


def add(boxes, name, box):
    boxes[name] = boxes[name].union(box) if name in boxes else box


def of_primitive(primitive):
    """Bounding box of each spacing class a primitive draws, in its own frame, on its own grid."""
    by_number = {}
    for name, source in layers.table().items():
        if name.endswith(".drawing"):
            by_number[source] = name[: -len(".drawing")]
    boxes = {}
    for polygon in primitive.cell.get_polygons(depth=None):
        kit_name = by_number.get((polygon.layer, polygon.datatype))
        if kit_name is None:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        box = Box(*(snap(value, primitive.grid) for value in (x0, y0, x1, y1)))
        for name in classes_of(primitive.kind, kit_name):
            add(boxes, name, box)
    return boxes


def of_rects(rects, kind):
    # Bound each layer first, then give the bound to its classes
    bounds = {}
    for rect in rects:
        bound = bounds.get(rect.layer)
        if bound is None:
            bounds[rect.layer] = [rect.x0, rect.y0, rect.x1, rect.y1]
        else:
            bound[0], bound[1] = min(bound[0], rect.x0), min(bound[1], rect.y0)
            bound[2], bound[3] = max(bound[2], rect.x1), max(bound[3], rect.y1)
    boxes = {}
    for layer, bound in bounds.items():
        for name in classes_of(kind, layer):
            add(boxes, name, Box(*bound))
    return boxes


def merged(*prints):
    result = {}
    for boxes in prints:
        for name, box in boxes.items():
            add(result, name, box)
    return result


def shifted(boxes, dx, dy, grid):
    return {name: box.moved(dx, dy, grid) for name, box in boxes.items()}


def space_function(rules):
    """space(a, b): the rule between two classes in um, or None where no rule applies."""
    cache = {}

    def space(first, second):
        key = (first, second)
        if key not in cache:
            try:
                cache[key] = spacing.min_space(first, second, rules)
            except spacing.SpacingError:
                cache[key] = None
        return cache[key]

    return space


def clearance(lower, upper, space, axis, skip=()):
    """Least shift of upper along axis so every facing pair keeps its space.

    Both footprints are in one frame; a result at or below zero means they
    already clear. Pairs in skip (such as implants that merge) are left out.
    """
    need = -math.inf
    for first, a in lower.items():
        for second, b in upper.items():
            if (first, second) in skip:
                continue
            rule = space(first, second)
            if rule is None:
                continue
            if axis == "x":
                need = max(need, a.x1 + rule - b.x0)
            else:
                need = max(need, a.y1 + rule - b.y0)
    return need
