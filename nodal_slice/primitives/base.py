# Primitive cells and their terminals

from dataclasses import dataclass, field

import gdstk

from .. import layers


def snap(value, grid=0.005):
    """Nearest grid point, in um."""
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float

    def moved(self, dx, dy):
        return Rect(self.layer, snap(self.x0 + dx), snap(self.y0 + dy), snap(self.x1 + dx), snap(self.y1 + dy))

    @property
    def width(self):
        return snap(self.x1 - self.x0)

    @property
    def height(self):
        return snap(self.y1 - self.y0)


@dataclass
class Primitive:
    """A drawn device: a gdstk cell, its terminals and its extent.

    Terminals map a net-facing name (D, G, S, B; C, B, E for the npn) to the
    metal rectangles where the router may land a via. The origin is the lower
    left corner of the extent, which covers every drawn layer.
    """

    name: str
    kind: str
    cell: gdstk.Cell
    terminals: dict = field(default_factory=dict)
    width: float = 0.0
    height: float = 0.0
    params: dict = field(default_factory=dict)


def add_rect(cell, layer, x0, y0, x1, y1):
    number, datatype = layers.get(layer)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    return Rect(layer, snap(x0), snap(y0), snap(x1), snap(y1))


def add_polygon(cell, layer, points):
    number, datatype = layers.get(layer)
    cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in points], layer=number, datatype=datatype))
