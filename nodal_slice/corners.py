# Sign-off corners

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "nodal-slice.limits.toml"


class CornerError(RuntimeError):
    """A limits file whose corners cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float

    def at(self, vdd=None, temp=None):
        """The same models at another supply or temperature."""
        return Corner(self.name, self.process, self.hbt, self.res, self.cap,
                      self.vdd if vdd is None else vdd, self.temp if temp is None else temp)

    @property
    def tag(self):
        return f"{self.name}_{self.vdd:g}V_{self.temp:g}C"


def corners(path=LIMITS):
    """Sign-off corners of the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
        found = {entry["name"]: Corner(entry["name"], entry["process"], entry["hbt"], entry["res"],
                                       entry["cap"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in table["corner"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: corners cannot be read ({error})") from error
    return found


def library_name(corner):
    """Library name of a corner, as the kit names its own (nodal_slice_tt_3p3V_25C)."""
    volts = f"{corner.vdd:.1f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"nodal_slice_{corner.name}_{volts}V_{temp}C"
