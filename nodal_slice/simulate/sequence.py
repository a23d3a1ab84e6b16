# Input vector sequences

import math
import re
from dataclasses import dataclass

import numpy as np

from . import checks

# Least time a vector (ns), as signoff takes it when step_ns is not given
STEP_NS = 6.0

# Passes of the sequence in one run
# The operating point leaves a stored state undefined, so the first pass only
# sets it. The last pass is measured and compared with the one before.
PASSES = 3

# Output threshold, as a share of the supply
THRESHOLD = 0.5

WORD = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)=(\S*)$")


class SequenceError(ValueError):
    """A vector sequence that cannot be read, driven or measured."""


@dataclass(frozen=True)
class Step:
    judged: bool
    changes: tuple
    levels: tuple


@dataclass(frozen=True)
class Sequence:
    steps: tuple
    step_ns: float

    @property
    def length(self):
        """Time of one pass (ns)."""
        return len(self.steps) * self.step_ns

    def text(self):
        """The vectors as cells.toml gives them, joined by bars."""
        words = []
        for step in self.steps:
            changes = " ".join(f"{pin}={int(level)}" for pin, level in step.changes)
            words.append(changes if step.judged else f"? {changes}")
        return " | ".join(words)


# Read a sequence
def parse(vectors, inputs):
    """Steps of a vector list: the inputs start at 0, and each vector sets the pins it names."""
    if not isinstance(vectors, list) or not vectors:
        raise SequenceError("vectors must be a non-empty list of strings, as [\"? CLK=0 D=1\", \"CLK=1\"]")
    levels = {pin: False for pin in inputs}
    steps = []
    for number, vector in enumerate(vectors, start=1):
        if not isinstance(vector, str):
            raise SequenceError(f"vector {number} is {vector!r}, not a string")
        words = vector.split()
        judged = not (words and words[0] == "?")
        if not judged:
            words = words[1:]
        if not words:
            raise SequenceError(f"vector {number} '{vector}' sets no input")

        # Take each PIN=LEVEL word
        changes = {}
        for word in words:
            match = WORD.match(word)
            if not match:
                raise SequenceError(f"vector {number}: '{word}' is not PIN=LEVEL")
            pin, level = match.groups()
            if pin not in inputs:
                raise SequenceError(f"vector {number}: {pin} is not an input ({', '.join(inputs)})")
            if level not in ("0", "1"):
                raise SequenceError(f"vector {number}: level of {pin} is '{level}', not 0 or 1")
            if pin in changes:
                raise SequenceError(f"vector {number}: {pin} is set twice")
            changes[pin] = level == "1"
        levels.update(changes)
        steps.append(Step(judged, tuple(changes.items()), tuple(levels.items())))
    return tuple(steps)


def step_time(info):
    """Least time a vector (ns), from step_ns or the default."""
    value = info.get("step_ns", STEP_NS)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SequenceError(f"step_ns = {value!r} is not a time in ns")
    return float(value)


def read(info):
    """The sequence of a cells.toml entry, checked against its inputs."""
    if "vectors" not in info:
        raise SequenceError("the entry has no vectors")
    return Sequence(parse(info["vectors"], info["inputs"]), step_time(info))


# Drive the inputs
def sources(sequence, inputs, ramp, vdd, start, passes=PASSES):
    """PWL source text of each input over the passes, {pin: 'pwl(...)'} (times in ns).

    Each input edge starts with its vector and takes the whole ramp.
    """
    if not 0 < ramp < sequence.step_ns:
        raise SequenceError(f"a ramp of {ramp:g} ns does not fit in a {sequence.step_ns:g} ns vector")
    if passes < 1:
        raise SequenceError("a run needs one pass or more")
    waves = {}
    for pin in inputs:
        level = False
        points = [(0.0, level)]
        for index, (begin, _) in enumerate(windows(sequence, start, passes)):
            step = sequence.steps[index % len(sequence.steps)]
            new = dict(step.changes).get(pin, level)
            if new != level:
                points += [(begin, level), (begin + ramp, new)]
                level = new
        waves[pin] = "pwl(" + " ".join(f"{time:.9g}n {vdd if high else 0:g}" for time, high in points) + ")"
    return waves


def windows(sequence, start, passes=PASSES):
    """Window of every vector over the passes, [(begin, end)] in ns."""
    count = len(sequence.steps) * passes
    return [(start + index * sequence.step_ns, start + (index + 1) * sequence.step_ns) for index in range(count)]


def pass_windows(sequence, start, passes=PASSES):
    """Window of every pass, [(begin, end)] in ns."""
    return [(start + index * sequence.length, start + (index + 1) * sequence.length) for index in range(passes)]


def in_seconds(windows, last):
    """Windows in ns as seconds, an end past the last sample by less than 1 fs taken at that sample.

    The end of the run in ns, times 1e-9, can land one rounding past the
    last time that ngspice writes, and would then lie outside the run.
    """
    found = []
    for begin, end in windows:
        end = end * 1e-9
        found.append((begin * 1e-9, last if 0 < end - last < 1e-15 else end))
    return found


def stop_time(sequence, start, passes=PASSES):
    """End of the run (ns)."""
    return start + passes * sequence.length


# Measure the outputs
def edges(time, values, vdd, start, stop):
    """Crossings of half the supply by an output within [start, stop], both directions."""
    time, values = checks.window_samples(time, values, start, stop, "an output", SequenceError)
    if not vdd > 0:
        raise SequenceError(f"supply {vdd!r} is not above 0")
    inside = (time > start) & (time < stop)
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    above = samples > THRESHOLD * vdd
    return int(np.count_nonzero(above[1:] != above[:-1]))


def divisors(nets, counts):
    """Output edges to divide each terminal's charge by, {key: count}.

    A terminal on an output net takes that output's edges. Every other
    terminal takes the least count of any output, so that no output is taken
    to switch faster than the toggle rate. nets is {key: net}; counts is
    {output: edges}.
    """
    if not counts:
        raise SequenceError("the cell has no output")
    still = sorted(output for output, count in counts.items() if count < 1)
    if still:
        raise SequenceError(f"output {', '.join(still)} does not switch in the sequence")
    least = min(counts.values())
    return {key: counts.get(net, least) for key, net in nets.items()}


def scaled_mean(charge, count, rate):
    """Mean current at the toggle rate (A) from a charge (C) over count output edges: two edges a period."""
    if count < 1:
        raise SequenceError("no output edge to divide the charge by")
    if not (math.isfinite(charge) and charge >= 0):
        raise SequenceError(f"charge {charge!r} is not a finite charge of 0 or more")
    return charge / count * 2 * rate
