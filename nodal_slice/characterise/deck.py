# Table-point decks

from dataclasses import dataclass

from .. import tables
from ..simulate import spice
from . import logic

# Transient timing (ns)
# Each edge gets 8 ns, so that the tail through MPS into 1.008 pF at ss is
# within 1 mV of the rail before the next edge starts.
START = 0.2
WINDOW = 8.0
STOP = START + 2 * WINDOW
# Limit the step to 50 ps, with trtol 1 in place of ngspice's 7
# Fast edges then take short steps and quiet stretches long ones. The
# time-step study (python -m nodal_slice.timestep) gives each figure's move
# from a 2 ps run.
MAX_STEP = "50p"
TRTOL = 1

# Operating points for leakage: ngspice's own gmin, then nearly none
DEFAULT_GMIN = "1e-12"
LEAKAGE_GMIN = "1e-15"

# Supply ports and their nodes
SUPPLIES = {"IOVDD": "vdd", "IOVSS": "0"}
WAVEFORMS = "waveforms.data"
NETLIST = "cell.spice"


class DeckError(ValueError):
    """A cell whose ports the deck cannot connect."""


@dataclass(frozen=True)
class Point:
    cell: str
    arc: logic.Arc
    slew: float
    load: float

    @property
    def folder_name(self):
        side = f"_{self.arc.side_text()}" if self.arc.side else ""
        return f"{self.cell}/{self.arc.pin}_{self.arc.output}{side}/slew{self.slew:g}_load{self.load:g}"


def node(port, info):
    if port in SUPPLIES:
        return SUPPLIES[port]
    if port in info["inputs"] or port in info["outputs"]:
        return port.lower()
    raise DeckError(f"port {port} is neither a supply ({', '.join(SUPPLIES)}) nor a pin in cells.toml")


def feeds(info):
    return ["rsupply"] + [f"r_{name.lower()}" for name in info["inputs"]]


def windows():
    """Energy and measurement windows (s) of the falling and the rising input edge."""
    return ((0.0, (START + WINDOW) * 1e-9), ((START + WINDOW) * 1e-9, STOP * 1e-9))


def compose(corner, point, ports, info, states=True, netlist_text=None):
    """Deck text of one table point: the input falls, then rises, in one transient.

    With the cell's netlist text, the header holds only the kit libraries it needs."""
    vdd = corner.vdd
    ramp = tables.ramp_time(point.slew)
    pin = point.arc.pin
    side = dict(point.arc.side)

    # Solve with KLU, as the bench runner does
    # Sparse 1.3 failed the transient operating point of the five-follower
    # extraction at ss (0.02 ns into 0.01 pF, timestep too small at an npn13G2
    # clamp), and KLU solved the same deck.
    lines = [f"* {point.cell}: {pin} to {point.arc.output} at {point.slew:g} ns and {point.load:g} pF, "
             f"written by nodal_slice.characterise",
             spice.header(corner, netlist_text).rstrip(),
             ".option klu",
             f".option trtol={TRTOL:g}",
             f".include {NETLIST}",
             "",
             "* Supply through 1 mOhm, as in the benches: an ideal rail source stopped some runs",
             "* with timestep too small",
             f"vdd vsupply 0 {vdd:g}",
             "rsupply vsupply vdd 1m",
             "",
             "* Inputs"]
    second = START + WINDOW
    for name in info["inputs"]:
        low = name.lower()
        if name == pin:
            wave = (f"pwl(0 {vdd:g} {START:g}n {vdd:g} {START + ramp:.6g}n 0 "
                    f"{second:g}n 0 {second + ramp:.6g}n {vdd:g})")
            lines.append(f"v_{low} {low}_source 0 dc 0 {wave}")
        else:
            lines.append(f"v_{low} {low}_source 0 dc {vdd if side[name] else 0:g}")
        lines.append(f"r_{low} {low}_source {low} 1m")
    lines += ["", "* Cell and loads",
              f"xdut {' '.join(node(port, info) for port in ports)} {point.cell}"]
    for name in info["outputs"]:
        load = point.load if name == point.arc.output else min(tables.LOADS)
        lines.append(f"c_{name.lower()} {name.lower()} 0 {load:g}p")

    # Input states, then the side state back in place
    lines += ["", ".control"]
    if states:
        lines += state_lines(vdd, info)
    for name, level in side.items():
        lines.append(f"alter v_{name.lower()} dc = {vdd if level else 0:g}")

    # Both edges in one transient
    output = point.arc.output.lower()
    lines += [f"tran 1p {STOP:g}n 0 {MAX_STEP}",
              "let isupply = -i(vdd)",
              f"let iin = -i(v_{pin.lower()})",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {WAVEFORMS} v({pin.lower()}) v({output}) isupply iin",
              "let points = length(time)",
              "print points",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def state_lines(vdd, info):
    """Operating points of every input state, printed as static_sN and leakage_sN (W)."""
    # Take static power from the supply at the transient's gmin, and leakage from
    # every source at 1e-15 S, where gmin no longer hides it. Raise the 1 mOhm
    # feeds to 1 Ohm meanwhile, because across 1 mOhm the rounding of the node
    # voltages alone is 0.45 pA.
    lines = [f"alter {resistor} = 1" for resistor in feeds(info)]
    for prefix, gmin in (("static", None), ("leakage", LEAKAGE_GMIN)):
        if gmin:
            lines.append(f"option gmin={gmin}")
        for index, levels in enumerate(logic.vectors(info["inputs"])):
            sources = []
            for name, level in levels.items():
                lines.append(f"alter v_{name.lower()} dc = {vdd if level else 0:g}")
                if level and prefix == "leakage":
                    sources.append(f" - {vdd:g} * i(v_{name.lower()})")
            lines += ["op", f"let {prefix}_s{index} = -{vdd:g} * i(vdd){''.join(sources)}",
                      f"print {prefix}_s{index}"]
    lines.append(f"option gmin={DEFAULT_GMIN}")
    lines += [f"alter {resistor} = 1m" for resistor in feeds(info)]
    return lines


def insert_control(deck_text, control_lines):
    """Deck text with more .control lines placed just before .endc."""
    try:
        return spice.insert_control(deck_text, control_lines)
    except spice.SpiceError as error:
        raise DeckError(str(error)) from error
