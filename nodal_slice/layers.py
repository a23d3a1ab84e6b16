# Kit layer map

import re

from . import kit


class LayerError(RuntimeError):
    """A layer name is not in the kit's layer properties."""


ENTRY = re.compile(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)(?:@\d+)?</source>")

_table = None


def table():
    """Layer name (Metal1.drawing) to (layer, datatype), read from the kit's sg13g2.lyp."""
    global _table
    if _table is None:
        path = kit.require(kit.layer_properties())
        found = {name: (int(layer), int(datatype)) for name, layer, datatype in ENTRY.findall(path.read_text())}
        if not found:
            raise LayerError(f"no layers read from {path}")
        _table = found
    return _table


def get(name):
    """(layer, datatype) of a kit layer; a bare name means its drawing purpose."""
    if "." not in name:
        name += ".drawing"
    try:
        return table()[name]
    except KeyError:
        raise LayerError(f"layer not in the kit: {name}") from None
