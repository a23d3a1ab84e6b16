# Wire sizing from current

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .primitives.base import snap


class WireError(RuntimeError):
    """A current limit or a terminal current is missing or garbled."""


# Layers with a width rule, and the cut layers with a current per cut
METALS = {"Metal1": "metal1", "Metal2": "metal2"}
CUTS = {"Cont": "cont_ma", "Via1": "via1_ma", "Via2": "via2_ma"}


@dataclass
class Limits:
    """Mean-current limits of the wiring, in mA and um."""

    narrow_um: dict
    narrow_ma: dict
    ma_per_um: dict
    per_cut: dict

    def capacity(self, layer, width):
        """Mean current a line of this width may carry."""
        if width <= self.narrow_um[layer] + 1e-9:
            return self.narrow_ma[layer]
        return self.ma_per_um[layer] * width

    def width(self, layer, current, least, grid):
        """Least width on the grid, at least least, that carries current."""
        if current < 0 or not math.isfinite(current):
            raise WireError(f"{layer}: current {current!r} mA is not a mean current")
        if current <= self.capacity(layer, least) + 1e-12:
            return least
        wide = max(current / self.ma_per_um[layer], self.narrow_um[layer] + grid)
        return round(math.ceil(wide / grid - 1e-9) * grid, 6)

    def cuts(self, layer, current):
        """Cuts of one layer that carry current, at least one."""
        if current < 0 or not math.isfinite(current):
            raise WireError(f"{layer}: current {current!r} mA is not a mean current")
        return max(1, math.ceil(current / self.per_cut[layer] - 1e-9))


def load_limits(path):
    """The [current_limits] table of the supply figures."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"current limits missing: {path}")
    try:
        table = tomllib.loads(path.read_text())["current_limits"]
        narrow_um, narrow_ma, ma_per_um = {}, {}, {}
        for layer, key in METALS.items():
            entry = table[key]
            narrow_um[layer] = float(entry["narrow_um"])
            narrow_ma[layer] = float(entry["narrow_ma"])
            ma_per_um[layer] = float(entry["ma_per_um"])
        per_cut = {layer: float(table[key]) for layer, key in CUTS.items()}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise WireError(f"current limits garbled: {path}: {error}") from None
    values = list(narrow_um.values()) + list(narrow_ma.values()) + list(ma_per_um.values()) + list(per_cut.values())
    if min(values) <= 0:
        raise WireError(f"current limits must be positive: {path}")
    return Limits(narrow_um, narrow_ma, ma_per_um, per_cut)


@dataclass
class Sizing:
    """Mean and peak currents of one cell's terminals, ports and rails, with the limits.

    mean and peak map "DEVICE.TERMINAL" and "port.NET" to mA. A MOS source
    and drain carry the same channel current, so both straps take the larger
    of the two figures, whichever way the placer turns the device.
    """

    limits: Limits
    mean: dict
    peak: dict
    bulk_nets: dict
    rail_nets: dict
    via_resistance: float
    via_drop: float

    def figure(self, table, key):
        try:
            return table[key]
        except KeyError:
            raise WireError(f"no current figure for {key}") from None

    def terminal(self, instance, terminal):
        """Mean current of one placed terminal, in mA."""
        name = instance.name
        if instance.kind in ("ntap", "ptap"):
            return sum(self.figure(self.mean, key) for key in self.bulk_nets.get(instance.nets["T"], []))
        if instance.kind in ("nmos", "pmos") and terminal in ("S", "D"):
            return max(self.figure(self.mean, f"{name}.S"), self.figure(self.mean, f"{name}.D"))
        return self.figure(self.mean, f"{name}.{terminal}")

    def port(self, net):
        return self.figure(self.mean, f"port.{net}")

    def rail(self, net):
        """Mean and peak current of a rail: its port figure, else the sum over its terminals."""
        key = f"port.{net}"
        if key in self.mean and key in self.peak:
            return self.mean[key], self.peak[key]
        keys = self.rail_nets.get(net, [])
        if not keys:
            raise WireError(f"no current figure for the rail {net}")
        return (sum(self.figure(self.mean, k) for k in keys), sum(self.figure(self.peak, k) for k in keys))

    def rail_vias(self, net):
        """Via2 to a rail for its mean current and for the peak drop across them."""
        mean, peak = self.rail(net)
        for_drop = math.ceil(peak * 1e-3 * self.via_resistance / self.via_drop - 1e-9)
        return max(self.limits.cuts("Via2", mean), for_drop)

    def strap(self, name, default, grid):
        """Height of a MOS source and drain strap for its current, in steps of grid."""
        current = max(self.figure(self.mean, f"{name}.S"), self.figure(self.mean, f"{name}.D"))
        return self.limits.width("Metal1", current, default, grid)


def sizing_for(cell, limits, mean, peak, supply, rails):
    """A cell's sizing from its current figures, its netlist and the supply figures."""
    bulk_nets, rail_nets = {}, {}
    for device in cell.devices:
        for terminal, net in device.pins.items():
            key = f"{device.name}.{terminal}"
            if key not in mean or key not in peak:
                raise WireError(f"{cell.name}: no current figure for {key}")
            if terminal == "B" and device.kind != "npn" or terminal == "S" and device.kind == "npn":
                bulk_nets.setdefault(net, []).append(key)
            if net in rails:
                rail_nets.setdefault(net, []).append(key)
    return Sizing(limits, dict(mean), dict(peak), bulk_nets, rail_nets,
                  supply.resistance["Via2"], supply.via_drop)
