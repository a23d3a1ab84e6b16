# Substrate and well tie strips

import gdstk

from .base import Primitive, Rect, snap
from . import vias, wells


class TapError(ValueError):
    """A tie strip asked for with a length the rules do not allow."""


def tie_strip(rules, kind, length):
    """Activ, Cont and Metal1 of a horizontal tie strip, Activ lower left at the origin."""
    if not abs(snap(length, rules.grid) - length) < 1e-9:
        raise TapError(f"length = {length} um must lie on the {rules.grid} um grid")
    height = rules.snap_up(max(rules["Cnt.a"] + 2 * rules["Cnt.c"], rules["Act.a"]))
    least = rules.snap_up(max(rules["Cnt.a"] + 2 * rules["Cnt.c"], rules["Act.d"] / height))
    if length < least - 1e-9:
        raise TapError(f"a {kind} strip must be at least {least} um long (Cnt.a, Cnt.c, Act.d), not {length}")

    # Fill the strip with contacts
    count, cut_x = vias.fit_start(rules, "Cont", 0.0, length, rules["Cnt.c"])
    _, cut_y = vias.fit_start(rules, "Cont", 0.0, height, rules["Cnt.c"])
    row = vias.contact_array(None, rules, cut_x, cut_y, count, axis="x", bottom="Activ", endcap="x",
                             draw_bottom=False)

    # Grow the strap to land a Via1 along x and meet M1.d
    metal = row.upper
    strap_height = max(rules["V1.a"] + 2 * rules["V1.c"], metal.height)
    y0, y1 = wells.widen(rules, metal.y0, metal.y1, strap_height)
    strap_length = max(rules["V1.a"] + 2 * rules["V1.c1"], rules["M1.d"] / (y1 - y0))
    x0, x1 = wells.widen(rules, metal.x0, metal.x1, strap_length)
    strap = Rect("Metal1", snap(x0, rules.grid), snap(y0, rules.grid), snap(x1, rules.grid), snap(y1, rules.grid))
    activ = Rect("Activ", 0.0, 0.0, snap(length, rules.grid), height)
    return activ, row.cuts, strap


def tap(rules, kind, length, extra, suffix, draw=True):
    activ, cuts, strap = tie_strip(rules, kind, length)
    rects = [activ] + cuts + [strap] + extra(activ)

    # Move the origin to the lower left of the extent
    dx = -min(r.x0 for r in rects)
    dy = -min(r.y0 for r in rects)
    rects = [r.moved(dx, dy, rules.grid) for r in rects]

    name = f"{kind}_l{f'{snap(length, rules.grid):g}'.replace('.', 'p')}{suffix}"
    cell = gdstk.Cell(name)
    if draw:
        vias.draw(cell, rects, rules.grid)
    return Primitive(
        name=name,
        kind=kind,
        cell=cell,
        grid=rules.grid,
        terminals={"T": [strap.moved(dx, dy, rules.grid)]},
        width=snap(max(r.x1 for r in rects), rules.grid),
        height=snap(max(r.y1 for r in rects), rules.grid),
        params={"length": snap(length, rules.grid), "activ": [rects[0]], "rects": rects, "drawn": draw},
    )


def finish(primitive):
    """Draw a strip made with draw off into its cell, once."""
    if not primitive.params["drawn"]:
        vias.draw(primitive.cell, primitive.params["rects"], primitive.grid)
        primitive.params["drawn"] = True
    return primitive


def ptap(rules, length, implant=False, draw=True):
    """P+ substrate tie strip, terminal T on Metal1.

    The pSD is drawn only with implant set; a ptap row along an NMOS group
    gets its pSD from wells.group_layers(rules, "ptap", ...).
    """
    def extra(activ):
        return wells.group_layers(rules, "ptap", [activ], []) if implant else []

    primitive = tap(rules, "ptap", length, extra, "_psd" if implant else "", draw)
    primitive.params["implant"] = implant
    return primitive


def ntap(rules, length, well=False, draw=True):
    """N+ well tie strip, terminal T on Metal1.

    The NWell is drawn only with well set, for a tie used alone. It encloses
    the Activ by the larger of NW.e and NW.e1, so it holds inside or outside
    ThickGateOx. In a pmos group the tie sits in the group's own NWell.
    """
    def extra(activ):
        if not well:
            return []
        enclosure = max(rules["NW.e"], rules["NW.e1"])
        x0, y0, x1, y1 = wells.grown(activ, enclosure)
        x0, x1 = wells.widen(rules, wells.floor_grid(rules, x0), wells.ceil_grid(rules, x1), rules["NW.a"])
        y0, y1 = wells.widen(rules, wells.floor_grid(rules, y0), wells.ceil_grid(rules, y1), rules["NW.a"])
        return [Rect("NWell", snap(x0, rules.grid), snap(y0, rules.grid), snap(x1, rules.grid), snap(y1, rules.grid))]

    primitive = tap(rules, "ntap", length, extra, "_nwell" if well else "", draw)
    primitive.params["well"] = well
    return primitive
