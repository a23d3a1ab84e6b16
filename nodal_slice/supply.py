# Supply rail sizing

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class SupplyError(RuntimeError):
    """A supply figure or a kit current limit is missing or garbled."""


def layer_figures(path=None):
    """DCCURRENTDENSITY AVERAGE and RESISTANCE of each layer in the kit's technology LEF."""
    path = kit.require(path or kit.tech_lef())
    current, resistance = {}, {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.S | re.M):
        match = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)\s*;", body, re.M)
        if match:
            current[name] = float(match.group(1))
        match = re.search(r"^\s*RESISTANCE\s+(?:RPERSQ\s+)?([0-9.]+)\s*;", body, re.M)
        if match:
            resistance[name] = float(match.group(1))
    for table, label in ((current, "DCCURRENTDENSITY"), (resistance, "RESISTANCE")):
        for name in ("Metal3", "Via2"):
            if name not in table:
                raise SupplyError(f"{path}: no {label} for {name}")
    return current, resistance


def drop_factor(slices, both_ends):
    """Greatest sum of I-weighted path lengths, in slice pitches, on a rail of equal sinks.

    Each slice draws the same current at its centre. With a feed at both
    ends the rail is a line held at both ends, else only at x = 0. The drop
    at a slice is the current times r times this factor times the pitch.
    """
    length = float(slices)
    centres = [index + 0.5 for index in range(slices)]
    worst = 0.0
    for x in centres:
        total = 0.0
        for sink in centres:
            if both_ends:
                total += min(x, sink) * (length - max(x, sink)) / length
            else:
                total += min(x, sink)
        worst = max(worst, total)
    return worst


@dataclass
class Supply:
    """Rail sizing from the slices between two feeds, all switching together."""

    mean_current: float
    peak_current: float
    slices: int
    both_ends: bool
    hot_rise: float
    rail_drop: float
    via_drop: float
    current_limit: dict
    resistance: dict

    def mean_width(self):
        """Width for the mean current of the worst rail segment."""
        share = self.slices / 2 if self.both_ends else self.slices
        return share * self.mean_current * 1e3 / self.current_limit["Metal3"]

    def drop_width(self, pitch):
        """Width for the stated peak drop on Metal3 at a slice pitch, with the hot sheet resistance."""
        sheet = self.resistance["Metal3"] * (1 + self.hot_rise)
        factor = drop_factor(self.slices, self.both_ends)
        return sheet * self.peak_current * factor * pitch / self.rail_drop

    def rail_width(self, net, pitch):
        return max(self.mean_width(), self.drop_width(pitch))

    def rail_vias(self):
        """Via2 between each rail and one slice, for the mean current and the via share of the drop."""
        for_mean = self.mean_current * 1e3 / self.current_limit["Via2"]
        for_drop = self.peak_current * self.resistance["Via2"] / self.via_drop
        return math.ceil(max(for_mean, for_drop) - 1e-9)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"supply figures missing: {path}")
    try:
        figures = tomllib.loads(path.read_text())["supply"]
        current, resistance = layer_figures()
        supply = Supply(
            mean_current=float(figures["mean_current_a"]),
            peak_current=float(figures["peak_current_a"]),
            slices=int(figures["slices_between_feeds"]),
            both_ends=bool(figures["fed_at_both_ends"]),
            hot_rise=float(figures["metal3_resistance_rise"]),
            rail_drop=float(figures["rail_drop_v"]),
            via_drop=float(figures["via_drop_v"]),
            current_limit=current,
            resistance=resistance,
        )
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"supply figures garbled: {path}: {error}") from None
    if min(supply.mean_current, supply.peak_current, supply.rail_drop, supply.via_drop) <= 0 or supply.slices < 1:
        raise SupplyError(f"supply figures must be positive: {path}")
    return supply
