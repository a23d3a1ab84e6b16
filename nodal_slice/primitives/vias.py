# Contacts and vias

import math
from dataclasses import dataclass, field

from .base import Rect, add_rect, snap


class ViaError(ValueError):
    """A cut row that cannot be drawn with the rules given."""


# Cut layers with their size, space and the layers they join
CUTS = {
    "Cont": {"size": "Cnt.a", "space": "Cnt.b", "upper": "Metal1"},
    "Via1": {"size": "V1.a", "space": "V1.b", "lower": "Metal1", "upper": "Metal2"},
    "Via2": {"size": "Vn.a", "space": "Vn.b", "lower": "Metal2", "upper": "Metal3"},
}

# Enclosure rules as (side, endcap) for each cut and the layer around it
ENCLOSURE = {
    ("Cont", "Activ"): ("Cnt.c", "Cnt.c"),
    ("Cont", "GatPoly"): ("Cnt.d", "Cnt.d"),
    ("Cont", "Metal1"): ("M1.c", "M1.c1"),
    ("Via1", "Metal1"): ("V1.c", "V1.c1"),
    ("Via1", "Metal2"): ("Mn.c", "M2.c1"),
    ("Via2", "Metal2"): ("Vn.c", "Vn.c1"),
    ("Via2", "Metal3"): ("Mn.c", "M3.c1"),
}

# Minimum width and area of each enclosing layer
WIDTH = {"Activ": "Act.a", "GatPoly": "Gat.a", "Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a"}
AREA = {"Activ": "Act.d", "GatPoly": "Gat.e", "Metal1": "M1.d", "Metal2": "Mn.d", "Metal3": "Mn.d"}


def enclosure(rules, cut, layer):
    """(side, endcap) enclosure of a cut by a layer, in um."""
    try:
        side, endcap = ENCLOSURE[(cut, layer)]
    except KeyError:
        raise ViaError(f"no enclosure rule for {cut} in {layer}") from None
    return rules[side], rules[endcap]


def cut_size(rules, cut):
    return rules[_cut(cut)["size"]]


def cut_space(rules, cut):
    return rules[_cut(cut)["space"]]


def _cut(cut):
    try:
        return CUTS[cut]
    except KeyError:
        raise ViaError(f"unknown cut layer: {cut}") from None


def row_length(rules, cut, count):
    """Length of a row of count cuts at minimum space."""
    return snap(count * cut_size(rules, cut) + (count - 1) * cut_space(rules, cut), rules.grid)


def fit_count(rules, cut, length, keep_back=0.0):
    """Cuts that fit in length with keep_back clear at each end."""
    size = cut_size(rules, cut)
    space = cut_space(rules, cut)
    count = math.floor((length - 2 * keep_back + space) / (size + space) + 1e-9)
    return max(count, 0)


def fit_start(rules, cut, start, length, keep_back=0.0):
    """(count, first cut origin) of a row centred in start..start + length."""
    count = fit_count(rules, cut, length, keep_back)
    if count < 1:
        raise ViaError(f"no {cut} fits in {length:.3f} um with {keep_back:.3f} um kept back at each end")
    slack = length - row_length(rules, cut, count)
    steps = math.floor(round(slack / 2 / rules.grid, 6))
    return count, snap(start + steps * rules.grid, rules.grid)


@dataclass
class ViaRow:
    """Rects of one row of cuts: the cuts and the layers below and above."""

    cuts: list = field(default_factory=list)
    lower: Rect | None = None
    upper: Rect | None = None

    @property
    def rects(self):
        found = list(self.cuts)
        if self.lower is not None:
            found.append(self.lower)
        if self.upper is not None:
            found.append(self.upper)
        return found


def _check_axis(axis):
    if axis not in ("x", "y"):
        raise ViaError(f"axis must be 'x' or 'y', not {axis!r}")


def cut_rects(rules, cut, x, y, count, axis):
    """Cut rectangles of a row whose first cut has its lower left at (x, y)."""
    _check_axis(axis)
    if count < 1:
        raise ViaError(f"a row needs at least one cut, not {count}")
    size = cut_size(rules, cut)
    pitch = size + cut_space(rules, cut)
    found = []
    for i in range(count):
        dx = i * pitch if axis == "x" else 0.0
        dy = i * pitch if axis == "y" else 0.0
        found.append(Rect(cut, snap(x + dx, rules.grid), snap(y + dy, rules.grid),
                          snap(x + dx + size, rules.grid), snap(y + dy + size, rules.grid)))
    return found


def enclosing_rect(rules, cut, layer, cuts, endcap_axis, min_area=False):
    """Rect of layer around cuts, endcap enclosure along endcap_axis, side enclosure across.

    The rect is widened to the layer's minimum width and, if min_area is
    true, lengthened along endcap_axis to the layer's minimum area, both
    evenly and outward to the grid.
    """
    _check_axis(endcap_axis)
    side, endcap = enclosure(rules, cut, layer)
    x0 = min(r.x0 for r in cuts)
    y0 = min(r.y0 for r in cuts)
    x1 = max(r.x1 for r in cuts)
    y1 = max(r.y1 for r in cuts)

    # Apply endcap and side enclosures
    if endcap_axis == "x":
        x0, x1, y0, y1 = x0 - endcap, x1 + endcap, y0 - side, y1 + side
    else:
        x0, x1, y0, y1 = x0 - side, x1 + side, y0 - endcap, y1 + endcap

    # Widen both ways to the minimum width
    width = rules[WIDTH[layer]] if layer in WIDTH else 0.0
    x0, x1 = _grow_to(rules, x0, x1, width)
    y0, y1 = _grow_to(rules, y0, y1, width)

    # Lengthen along the endcap axis to the minimum area
    if min_area and layer in AREA:
        area = rules[AREA[layer]]
        if endcap_axis == "x":
            x0, x1 = _grow_to(rules, x0, x1, area / (y1 - y0))
        else:
            y0, y1 = _grow_to(rules, y0, y1, area / (x1 - x0))
    return Rect(layer, snap(x0, rules.grid), snap(y0, rules.grid), snap(x1, rules.grid), snap(y1, rules.grid))


def _grow_to(rules, low, high, least):
    """Grow low..high evenly until it is at least least long, edges kept on the grid."""
    short = least - (high - low)
    if short <= 1e-9:
        return low, high
    half = rules.snap_up(short / 2)
    return low - half, high + half


def draw(cell, rects, grid):
    """Add Rects to a gdstk cell and return them."""
    for r in rects:
        add_rect(cell, r.layer, r.x0, r.y0, r.x1, r.y1, grid)
    return list(rects)


def contact_array(cell, rules, x, y, count=1, axis="x", bottom="Activ", endcap="x", draw_bottom=True,
                  min_area=()):
    """Row of Cont with its Metal1 and, if draw_bottom, its Activ or GatPoly.

    (x, y) is the lower left corner of the first cut; the row runs along axis.
    Metal1 takes its endcap enclosure (M1.c1) along endcap and M1.c across.
    With draw_bottom False the caller's own Activ or GatPoly must enclose the
    cuts by Cnt.c or Cnt.d.
    """
    if bottom not in ("Activ", "GatPoly"):
        raise ViaError(f"a contact lands on Activ or GatPoly, not {bottom!r}")
    cuts = cut_rects(rules, "Cont", x, y, count, axis)
    upper = enclosing_rect(rules, "Cont", "Metal1", cuts, endcap, "Metal1" in min_area)
    lower = enclosing_rect(rules, "Cont", bottom, cuts, axis, bottom in min_area) if draw_bottom else None
    row = ViaRow(cuts, lower, upper)
    if cell is not None:
        draw(cell, row.rects, rules.grid)
    return row


def via_row(cell, rules, cut, x, y, count=1, axis="x", lower_endcap="x", upper_endcap="y", min_area=()):
    """Row of Via1 or Via2 with both metals, each with its endcap along its own axis.

    min_area names the metals to lengthen to their minimum area.
    """
    if cut not in ("Via1", "Via2"):
        raise ViaError(f"via_row draws Via1 or Via2, not {cut!r}")
    spec = CUTS[cut]
    cuts = cut_rects(rules, cut, x, y, count, axis)
    lower = enclosing_rect(rules, cut, spec["lower"], cuts, lower_endcap, spec["lower"] in min_area)
    upper = enclosing_rect(rules, cut, spec["upper"], cuts, upper_endcap, spec["upper"] in min_area)
    row = ViaRow(cuts, lower, upper)
    if cell is not None:
        draw(cell, row.rects, rules.grid)
    return row


def via1(cell, rules, x, y, count=1, axis="x", metal1_endcap="x", metal2_endcap="y", min_area=()):
    """Row of Via1 with Metal1 (V1.c, V1.c1) and Metal2 (Mn.c, M2.c1)."""
    return via_row(cell, rules, "Via1", x, y, count, axis, metal1_endcap, metal2_endcap, min_area)


def via2(cell, rules, x, y, count=1, axis="x", metal2_endcap="y", metal3_endcap="x", min_area=()):
    """Row of Via2 with Metal2 (Vn.c, Vn.c1) and Metal3 (Mn.c, M3.c1)."""
    return via_row(cell, rules, "Via2", x, y, count, axis, metal2_endcap, metal3_endcap, min_area)


def via_stack(cell, rules, x, y, top="Metal2", count=1, axis="x", endcaps=None, min_area=()):
    """Via1 and, up to Metal3, Via2 stacked on one row, centred on the Via1 row.

    (x, y) is the lower left corner of the first Via1. endcaps maps each metal
    to its endcap axis (Metal1 and Metal3 along x, Metal2 along y unless
    given). Every metal between two cut layers is drawn to its minimum area,
    because nothing else is guaranteed to widen it; min_area names the end
    metals to lengthen as well, for a stack that no wire widens.
    """
    if top not in ("Metal2", "Metal3"):
        raise ViaError(f"a via stack ends on Metal2 or Metal3, not {top!r}")
    axes = {"Metal1": "x", "Metal2": "y", "Metal3": "x"}
    axes.update(endcaps or {})

    # Draw the Via1 row
    grown = tuple(min_area) + (("Metal2",) if top == "Metal3" else ())
    rows = [via1(None, rules, x, y, count, axis, axes["Metal1"], axes["Metal2"], grown)]

    # Centre the Via2 row on the Via1 row
    if top == "Metal3":
        offset = (cut_size(rules, "Via1") - cut_size(rules, "Via2")) / 2
        along = (row_length(rules, "Via1", count) - row_length(rules, "Via2", count)) / 2
        x2 = x + offset + (along if axis == "x" else 0.0)
        y2 = y + offset + (along if axis == "y" else 0.0)
        if abs(snap(x2, rules.grid) - x2) > 1e-9 or abs(snap(y2, rules.grid) - y2) > 1e-9:
            raise ViaError("Via2 row cannot be centred on the Via1 row on the grid")
        stacked = via2(None, rules, x2, y2, count, axis, axes["Metal2"], axes["Metal3"], grown)

        # Merge both Metal2 rects into one
        a, b = rows[0].upper, stacked.lower
        metal2 = Rect("Metal2", min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1))
        rows[0] = ViaRow(rows[0].cuts, rows[0].lower, metal2)
        rows.append(ViaRow(stacked.cuts, None, stacked.upper))

    found = []
    for row in rows:
        found.extend(row.rects)
    if cell is not None:
        draw(cell, found, rules.grid)
    return found
