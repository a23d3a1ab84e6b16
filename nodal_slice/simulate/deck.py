# ngspice deck builder

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist, reduce
from . import spice, stress


class DeckError(ValueError):
    """A deck that cannot be built from what it was given."""


@dataclass(frozen=True)
class Settings:
    solver: str
    method: str = "trap"
    trtol: float | None = None
    max_step: str | None = None


# Solver, integration, trtol and step limit of every kind of run
# KLU for every run with stress probes: with a 0 V source in every npn13G2
# lead, Sparse 1.3 failed the operating point of some runs at ss (NaN in the
# npn13G2 thermal node), and with more Newton steps it returned one that left
# a private collector node 0.33 V off IOVDD. trtol 1 in place of ngspice's 7
# with steps of 50 ps at most lets fast edges take short steps and quiet
# stretches long ones; the time-step study gives each figure's move from a
# 2 ps run.
# The currents run with Sparse and Gear. KLU lost the operating point at ss,
# 3.0 V, 125 C with a source on every terminal, and the trapezoidal rule
# rings from step to step in capacitive branch currents, which the mean of
# |i| counts as charge. Steps of 1.9 ps, not 2 ps, because whole 2 ps steps
# fell one rounding short of an input edge and stopped a run with "timestep
# too small".
SETTINGS = {
    "characterise": Settings("klu", trtol=1, max_step="50p"),
    "bench": Settings("klu", trtol=1, max_step="50p"),
    "currents": Settings("sparse", method="gear", max_step="1.9p"),
    "reference": Settings("sparse"),
    "study": Settings("klu"),
}

# Benches that solve with Sparse
# KLU stopped the runs of fast_step on the 17.295 um layout, and Sparse
# solved them with its feeds at 0.1 Ohm.
SPARSE_BENCHES = ("fast_step",)

# Deck lines the builder alone writes
OWN_LINE = re.compile(r"^\s*\.?(option|options)\b.*\b(klu|sparse|method|trtol)\b|^\s*\.lib\b", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)(?:\s+(\S+)(?:\s+(\S+))?)?", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def seconds(text):
    """A SPICE time (50p, 1.9p, 2e-12) in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip(), re.IGNORECASE)
    if not match:
        raise DeckError(f"'{text}' is not a time")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


@dataclass
class Deck:
    title: str
    corner: spice.Corner
    kind: str
    netlist: str | None = None
    header: Path | None = None
    includes: list = field(default_factory=list)
    circuit: list = field(default_factory=list)
    control: list = field(default_factory=list)
    settings: Settings | None = None

    def __post_init__(self):
        if self.settings is None:
            if self.kind not in SETTINGS:
                raise DeckError(f"unknown kind of run '{self.kind}'; known: {', '.join(SETTINGS)}")
            self.settings = SETTINGS[self.kind]
        if "\n" in self.title or not self.title.strip():
            raise DeckError("a deck needs a one-line title")

    def tran(self, stop_ns, step="1p"):
        """The tran line of this kind of run, stopping at stop_ns."""
        limit = f" 0 {self.settings.max_step}" if self.settings.max_step else ""
        return f"tran {step} {stop_ns:.6g}n{limit}"

    def add_stress(self, inst, path="stress.data"):
        """Write the stress probe waveforms after the last tran; returns the instances."""
        where = stress.instances("\n".join(self.circuit), inst)
        self.control += stress.control(inst, where, path).splitlines()
        return where

    def options(self):
        lines = [f".option {self.settings.solver}"]
        if self.settings.method != "trap":
            lines.append(f".option method={self.settings.method}")
        if self.settings.trtol is not None:
            lines.append(f".option trtol={self.settings.trtol:g}")
        return lines

    def text(self):
        """The deck: title, models, options, includes, circuit, control."""
        check_own_lines(self.circuit + self.control)
        check_steps(self.control, self.settings)
        if self.header is not None:
            models = [f".include {self.header}"]
        else:
            models = [spice.header(self.corner, self.netlist).rstrip()]
        lines = [f"* {self.title.lstrip('* ')}"] + models + self.options()
        lines += [f".include {path}" for path in self.includes]
        lines += [""] + list(self.circuit)
        lines += ["", ".control"] + list(self.control) + [".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, folder, name="deck.sp"):
        """Write the deck into its own folder and run it on one thread; returns the log."""
        return spice.run(self.text(), folder, name)


def check_own_lines(lines):
    """No deck line may set the models or the solver, which the builder writes."""
    for line in lines:
        if OWN_LINE.search(line):
            raise DeckError(f"the deck sets what the builder writes: '{line.strip()}'")


def check_steps(control, settings):
    """Every tran of the deck keeps within the step limit of its kind."""
    if settings.max_step is None:
        return
    limit = seconds(settings.max_step)
    for line in control:
        match = TRAN.match(line)
        if not match:
            continue
        if match.group(4) is None:
            raise DeckError(f"'{line.strip()}' gives no step limit; at most {settings.max_step} is allowed")
        if seconds(match.group(4)) > limit * (1 + 1e-9):
            raise DeckError(f"'{line.strip()}' steps by up to {match.group(4)}, more than {settings.max_step}")


def from_text(text, corner, kind, name=None, header=None, includes=(), netlist_text=None):
    """A deck from hand-written text: its title, circuit and .control block."""
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise DeckError("deck has no title line")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DeckError(f"deck needs exactly one .control block closed by .endc "
                        f"(found {len(starts)} .control, {len(ends)} .endc)")
    start, end = starts[0], ends[0]
    tail = [line for line in lines[end + 1:] if line.strip() and not line.strip().startswith("*")]
    if [line.strip().lower() for line in tail] not in ([".end"], []):
        raise DeckError("deck holds lines after its .control block other than .end")
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    settings = SETTINGS[kind]
    if name in SPARSE_BENCHES and kind == "bench":
        settings = Settings("sparse", settings.method, settings.trtol, settings.max_step)
    return Deck(lines[0], corner, kind, netlist=netlist_text, header=header, includes=list(includes),
                circuit=circuit, control=lines[start + 1:end], settings=settings)


def cell_netlist(path):
    """Netlist text of a cell with its parallel fingers as one device each."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"cell netlist missing: {path}")
    try:
        return reduce.parallel(path.read_text())
    except netlist.NetlistError as error:
        raise DeckError(f"{path}: {error}") from error
