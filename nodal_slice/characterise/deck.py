# Table-point decks

from dataclasses import dataclass

from .. import tables
from ..simulate import deck as builder
from ..simulate import stress
from . import logic

# Transient timing (ns)
# Each edge gets a window that grows with the load, and the output must have
# settled within 1 mV of its rail over the window's last 0.5 ns. At ss the
# slowest edge of the fs inverter (the rise through MPS into 1.008 pF at
# 0.75 ns slew) settles 6.9 ns after its input ramp starts, against a window
# of 8.0 ns; at 0.01 pF it settles after 2.9 ns, against 3.5 ns.
START = 0.2
WINDOW_BASE = 3.5
WINDOW_PER_PF = 4.5
SETTLE_BAND = 1e-3
SETTLE_SPAN = 0.5

# Window stretches of a batch whose output has not settled
# A weak cell, such as a small pure-CMOS inverter into 1.008 pF at ss, needs
# more than the window of the fs stage. Its batch runs again with every window
# doubled, at most twice.
STRETCHES = (1, 2, 4)

# Operating points for leakage: ngspice's own gmin, then nearly none
DEFAULT_GMIN = "1e-12"
LEAKAGE_GMIN = "1e-15"

# Supply ports and their nodes
SUPPLIES = {"IOVDD": "vdd", "IOVSS": "0"}
NETLIST = "cell.spice"


class DeckError(ValueError):
    """A cell whose ports the deck cannot connect."""


@dataclass(frozen=True)
class Point:
    cell: str
    arc: logic.Arc
    slew: float
    load: float
    stretch: int = 1

    @property
    def folder_name(self):
        side = f"_{self.arc.side_text()}" if self.arc.side else ""
        return f"{self.cell}/{self.arc.pin}_{self.arc.output}{side}/slew{self.slew:g}_load{self.load:g}"

    @property
    def tag(self):
        return f"slew{self.slew:g}_load{self.load:g}"

    @property
    def waveforms(self):
        return f"{self.tag}.data"

    @property
    def stress_waveforms(self):
        return f"{self.tag}.stress.data"


@dataclass(frozen=True)
class Batch:
    """Table points of one arc and slew, run one after another in one ngspice process."""
    cell: str
    arc: logic.Arc
    slew: float
    loads: tuple
    stretch: int = 1

    @property
    def points(self):
        return [Point(self.cell, self.arc, self.slew, load, self.stretch) for load in self.loads]

    @property
    def folder_name(self):
        side = f"_{self.arc.side_text()}" if self.arc.side else ""
        single = f"_load{self.loads[0]:g}" if len(self.loads) == 1 else ""
        return f"{self.cell}/{self.arc.pin}_{self.arc.output}{side}/slew{self.slew:g}{single}"


def batches(cell, info):
    """One batch for each arc and slew of a cell, holding every load."""
    return [Batch(cell, arc, slew, tuple(tables.LOADS)) for arc in logic.arcs(info, cell) for slew in tables.SLEWS]


def node(port, info):
    if port in SUPPLIES:
        return SUPPLIES[port]
    if port in info["inputs"] or port in info["outputs"]:
        return port.lower()
    raise DeckError(f"port {port} is neither a supply ({', '.join(SUPPLIES)}) nor a pin in cells.toml")


def feeds(info):
    return ["rsupply"] + [f"r_{name.lower()}" for name in info["inputs"]]


def window(load, stretch=1):
    """Window of each edge (ns) at a load (pF)."""
    return (WINDOW_BASE + WINDOW_PER_PF * load) * stretch


def stop(load, stretch=1):
    return START + 2 * window(load, stretch)


def windows(load, stretch=1):
    """Energy and measurement windows (s) of the falling and the rising input edge."""
    second = START + window(load, stretch)
    return ((0.0, second * 1e-9), (second * 1e-9, stop(load, stretch) * 1e-9))


def corners_of(point, vdd):
    """Corners of the input wave (s, V): it falls at START, then rises one window later."""
    ramp = tables.ramp_time(point.slew)
    second = START + window(point.load, point.stretch)
    return [(0.0, vdd), (START, vdd), (START + ramp, 0.0), (second, 0.0), (second + ramp, vdd)]


def pwl(point, vdd):
    return "pwl(" + " ".join(f"{time:.6g}n {level:g}" if time else f"0 {level:g}"
                             for time, level in corners_of(point, vdd)) + ")"


def pwl_vector(point, vdd):
    return "[ " + " ".join(f"{time * 1e-9:.6g} {level:g}" for time, level in corners_of(point, vdd)) + " ]"


def compose(corner, batch, ports, info, netlist_text=None, inst=None):
    """The deck of one batch: input states, then each load's fall and rise in its own transient."""
    vdd = corner.vdd
    first = batch.points[0]
    pin = batch.arc.pin
    side = dict(batch.arc.side)

    # Supply through 1 mOhm, as in the benches: an ideal rail source stopped
    # some runs with timestep too small
    circuit = ["* Supply", f"vdd vsupply 0 {vdd:g}", "rsupply vsupply vdd 1m", "", "* Inputs"]
    for name in info["inputs"]:
        low = name.lower()
        if name == pin:
            circuit.append(f"v_{low} {low}_source 0 dc 0 {pwl(first, vdd)}")
        else:
            circuit.append(f"v_{low} {low}_source 0 dc {vdd if side[name] else 0:g}")
        circuit.append(f"r_{low} {low}_source {low} 1m")
    circuit += ["", "* Cell and loads", f"xdut {' '.join(node(port, info) for port in ports)} {batch.cell}"]
    for name in info["outputs"]:
        load = first.load if name == batch.arc.output else min(tables.LOADS)
        circuit.append(f"c_{name.lower()} {name.lower()} 0 {load:g}p")
    title = (f"{batch.cell}: {pin} to {batch.arc.output} at {batch.slew:g} ns, "
             f"{len(batch.loads)} loads, written by nodal_slice.characterise")
    deck = builder.Deck(title, corner, "characterise", netlist=netlist_text, includes=[NETLIST], circuit=circuit)
    where = stress.instances("\n".join(circuit), inst) if inst is not None else None

    # Input states, then the side state back in place
    control = state_lines(vdd, info)
    for name, level in side.items():
        control.append(f"alter v_{name.lower()} dc = {vdd if level else 0:g}")

    # Both edges of each load in one transient
    output = batch.arc.output.lower()
    control += ["set wr_singlescale", "set wr_vecnames"]
    for index, point in enumerate(batch.points):
        if index:
            control += [f"alter c_{output} = {point.load * 1e-12:.6g}",
                        f"alter @v_{pin.lower()}[pwl] = {pwl_vector(point, vdd)}"]
        control += [deck.tran(stop(point.load, point.stretch)),
                    "let isupply = -i(vdd)",
                    f"let iin = -i(v_{pin.lower()})",
                    f"wrdata {point.waveforms} v({pin.lower()}) v({output}) isupply iin",
                    f"let points_{index} = length(time)",
                    f"print points_{index}"]
        if where is not None:
            control.append(f"wrdata {point.stress_waveforms} " + " ".join(stress.probes(inst, where)))
        control.append("destroy all")
    deck.control = control
    return deck, where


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
