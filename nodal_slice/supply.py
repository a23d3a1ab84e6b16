# Supply rail sizing

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class SupplyError(RuntimeError):
    """A supply figure or a kit current limit is missing or garbled."""


def tech_lef():
    return kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def current_limits(path=None):
    """DCCURRENTDENSITY AVERAGE of each layer in the kit's technology LEF."""
    path = kit.require(path or tech_lef())
    limits = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)(.*?)^END\s+\1", path.read_text(), re.S | re.M):
        match = re.search(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)\s*;", body, re.M)
        if match:
            limits[name] = float(match.group(1))
    for name in ("Metal3", "Via2"):
        if name not in limits:
            raise SupplyError(f"{path}: no DCCURRENTDENSITY for {name}")
    return limits


@dataclass
class Supply:
    """Average supply current of a row of slices between two feeds."""

    toggle_rate: float
    charge: float
    slices: int
    limits: dict

    def current_ma(self):
        """Average current of one rail, in mA, with every slice toggling at the greatest rate."""
        return self.slices * self.charge * self.toggle_rate * 1e3

    def rail_width(self, net):
        return self.current_ma() / self.limits["Metal3"]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"supply figures missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
        figures = data["supply"]
        supply = Supply(float(figures["toggle_rate_hz"]), float(figures["charge_c"]),
                        int(figures["slices_between_feeds"]), current_limits())
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SupplyError(f"supply figures garbled: {path}: {error}") from None
    if supply.toggle_rate <= 0 or supply.charge <= 0 or supply.slices < 1:
        raise SupplyError(f"supply figures must be positive: {path}")
    return supply
