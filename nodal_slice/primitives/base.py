# Primitive cells and their terminals

from dataclasses import dataclass, field

import gdstk

from .. import layers


def snap(value, grid):
    """Nearest point of the grid to value, in um; grid is the rule table's."""
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy, grid):
        return Rect(self.layer, snap(self.x0 + dx, grid), snap(self.y0 + dy, grid), snap(self.x1 + dx, grid),
                    snap(self.y1 + dy, grid))

    @property
    def width(self):
        """Extent along x. The edges lie on the grid, so only float noise is rounded off."""
        return round(self.x1 - self.x0, 6)

    @property
    def height(self):
        """Extent along y, rounded as width is."""
        return round(self.y1 - self.y0, 6)


@dataclass
class Primitive:
    """A drawn device: a gdstk cell, its terminals and its extent.

    Terminals map a net-facing name (D, G, S, B; C, B, E for the npn) to the
    metal rectangles where the router may land a via. The origin is the lower
    left corner of the extent, which covers every drawn layer. grid is the
    grid of the rule table it was drawn with.
    """

    name: str
    kind: str
    cell: gdstk.Cell
    grid: float
    terminals: dict = field(default_factory=dict)
    width: float = 0.0
    height: float = 0.0
    params: dict = field(default_factory=dict)


def add_rect(cell, layer, x0, y0, x1, y1, grid):
    number, datatype = layers.get(layer)
    rect = Rect(layer, snap(x0, grid), snap(y0, grid), snap(x1, grid), snap(y1, grid))
    cell.add(gdstk.rectangle((rect.x0, rect.y0), (rect.x1, rect.y1), layer=number, datatype=datatype))
    return rect


def add_polygon(cell, layer, points, grid):
    number, datatype = layers.get(layer)
    cell.add(gdstk.Polygon([(snap(x, grid), snap(y, grid)) for x, y in points], layer=number, datatype=datatype))
