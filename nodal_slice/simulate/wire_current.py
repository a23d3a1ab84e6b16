# Terminal currents for wire sizing

import argparse
import json
import math
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import currents, kit, netlist, tables
from ..characterise import deck, logic
from ..characterise import run as characterise_run
from . import deck as builder
from . import checks, sequence, spice, stress

ROOT = spice.ROOT

# Toggle rate of the specification, and the run length (ns)
RATE = currents.RATE
PERIOD = 1e9 / RATE
HALF = PERIOD / 2
START = 0.2
PERIODS = 3
STOP = START + PERIODS * PERIOD

# Range: every stated supply and temperature, and the ends of the Liberty index
CORNERS = ("tt", "ss", "ff")
SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40.0, 25.0, 125.0)
LOADS = (min(tables.LOADS), max(tables.LOADS))
SLEWS = (min(tables.SLEWS), max(tables.SLEWS))

# Settling of the measured period against the one before
# Let the two means differ by 1 nA at least. A gate held at a rail carries
# only leakage, and 1 % of that is within the solver's own noise.
SETTLE_SHARE = 0.01
SETTLE_FLOOR = 1e-9

INSTANCE = "xdut"
WAVEFORMS = "currents.data"
NETLIST = "cell.spice"


class CurrentError(RuntimeError):
    """A current run cannot be set up or measured."""


@dataclass(frozen=True)
class Terminal:
    key: str
    current: str
    private: str = ""
    net: str = ""
    into: float = 1.0


@dataclass
class Probed:
    cell: str
    text: str
    terminals: list


@dataclass(frozen=True)
class Run:
    cell: str
    arc: logic.Arc
    corner: spice.Corner
    slew: float
    load: float

    @property
    def stepped(self):
        """The run steps through the cell's vector sequence."""
        return isinstance(self.arc, sequence.Sequence)

    @property
    def folder_name(self):
        point = f"{self.corner.tag}_slew{self.slew:g}_load{self.load:g}"
        if self.stepped:
            return f"sequence_{point}"
        side = f"_{self.arc.side_text()}" if self.arc.side else ""
        return f"{self.arc.pin}_{self.arc.output}{side}_{point}"

    def label(self, with_arc=False):
        """Run name as the currents file gives it."""
        text = (f"{self.corner.name} {self.corner.vdd:g} V {self.corner.temp:g} C "
                f"{self.load:g} pF {self.slew:g} ns")
        if not with_arc:
            return text
        if self.stepped:
            return f"sequence, {text}"
        side = f" with {self.arc.side_text()}" if self.arc.side else ""
        return f"{self.arc.pin} to {self.arc.output}{side}, {text}"


def private_node(device, pin):
    return f"wc_{device.lower()}_{pin.lower()}"


# Instrument the netlist
def probe_terminals(text, cell):
    """The .subckt of a cell with a 0 V source in front of every device terminal.

    The text may hold the stress probes already. A lead behind a stress probe
    keeps that source as its terminal source.
    """
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise CurrentError(str(error)) from error
    starts = [index for index, (_, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.name.lower()]
    if len(starts) != 1:
        raise CurrentError(f"{len(starts)} .subckt {cell.name} in the netlist, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index][1].split()[0].lower() == ".ends"]
    if not ends:
        raise CurrentError(f".subckt {cell.name} has no .ends")
    end = ends[0]

    # Take over the stress probes, so that no lead has two sources in series
    # With a stress source and a terminal source in series on each npn13G2
    # lead, a trial with KLU stopped at ff, 3.6 V, -40 C at its first step.
    probes = {}
    for number, line in lines[start + 1:end]:
        words = line.split()
        if words[0].lower().startswith("vstress_"):
            if len(words) != 4:
                raise CurrentError(f"netlist line {number}: garbled stress probe '{line}'")
            plus, minus = words[1:3]
            private, net = (minus, plus) if minus.lower().startswith("stress_") else (plus, minus)
            probes[private] = (words[0].lower(), net, 1.0 if private == minus else -1.0)

    # Rewrite each device line behind its terminal sources
    devices = {device.name.lower(): device for device in cell.devices}
    seen = set()
    body = [f"* {cell.name}: terminal current probes added by nodal_slice.simulate.wire_current", lines[start][1]]
    terminals = []
    for number, line in lines[start + 1:end]:
        words = line.split()
        name = words[0].lower()
        if name.startswith("vstress_"):
            body.append(line)
            continue
        if name not in devices:
            raise CurrentError(f"netlist line {number}: '{words[0]}' is not a device of {cell.name}")
        if name in seen:
            raise CurrentError(f"netlist line {number}: {words[0]} appears twice")
        seen.add(name)
        device = devices[name]
        pins = list(device.pins)
        nodes = words[1:1 + len(pins)]
        model = words[1 + len(pins)] if len(words) > 1 + len(pins) else ""
        if model.lower() != device.model.lower():
            raise CurrentError(f"netlist line {number}: {words[0]} has '{model}' where its model "
                               f"{device.model} belongs")
        renamed = []
        for pin, node in zip(pins, nodes):
            key = f"{device.name}.{pin}"
            if node in probes:
                source, net, into = probes.pop(node)
                terminals.append(Terminal(key, f"i(v.{INSTANCE}.{source})", node.lower(), net, into))
                renamed.append(node)
                continue
            private = private_node(device.name, pin)
            body.append(f"v{private} {node} {private} 0")
            terminals.append(Terminal(key, f"i(v.{INSTANCE}.v{private})", private, node))
            renamed.append(private)
        body.append(" ".join([words[0]] + renamed + words[1 + len(pins):]))
    missing = sorted(set(devices) - seen)
    if missing:
        raise CurrentError(f".subckt {cell.name} in the text lacks {missing}")
    if probes:
        raise CurrentError(f"stress probes on no device terminal: {sorted(probes)}")
    body.append(lines[end][1])

    # Add a source per signal port at the top level
    terminals += [Terminal(f"port.{port}", f"i(vport_{port.lower()})") for port in currents.signal_ports(cell)]
    before = [line for _, line in lines[:start]]
    after = [line for _, line in lines[end + 1:]]
    return Probed(cell.name, "\n".join(before + body + after) + "\n", terminals)


# Plan the runs
def port_node(port, info):
    try:
        return deck.node(port, info)
    except deck.DeckError as error:
        raise CurrentError(str(error)) from error


def check_ports(cell, info):
    """The netlist's ports and the pins of cells.toml agree."""
    for port in cell.ports:
        port_node(port, info)
    absent = [pin for pin in info["inputs"] + info["outputs"] if pin not in cell.ports]
    if absent:
        raise CurrentError(f"{cell.name}: pins of cells.toml missing from the netlist: {absent}")


def stepped(cell, info):
    """The vector sequence of a cell, or None for a combinational cell without one.

    A cell whose entry has vectors runs them, whatever its kind. A
    sequential cell without vectors stops the command, because one input
    toggled over side states never reaches its hold and capture.
    """
    if "vectors" in info:
        try:
            return sequence.read(info)
        except sequence.SequenceError as error:
            raise CurrentError(f"{cell}: {error}") from error
    kind = info.get("kind", "combinational")
    if kind != "combinational":
        raise CurrentError(f"{cell}: kind {kind!r} needs a vector sequence in its cells.toml entry, "
                           "as vectors = [\"? G=1 D=0\", \"D=1\"]")
    return None


def arcs(cell, info):
    """Input toggles of a cell: each input with every side state that lets an output follow it.

    An input whose sense differs between side states, such as a multiplexer's
    select, toggles in each of them.
    """
    try:
        found = logic.arcs(info, cell, binate=True)
    except logic.LogicError as error:
        raise CurrentError(f"{cell}: {error}; wire_current toggles one input at a time over the side states "
                           "that let an output follow it, and cannot serve this cell yet") from error
    if not found:
        raise CurrentError(f"{cell}: no input reaches an output")
    return found


def plan(cell, info, available):
    """Every run of a cell over the range."""
    runs = []
    steps = stepped(cell, info)
    for arc in [steps] if steps else arcs(cell, info):
        for name in CORNERS:
            if name not in available:
                raise CurrentError(f"corner {name} is not known")
            for vdd in SUPPLIES:
                for temp in TEMPERATURES:
                    for load in LOADS:
                        for slew in SLEWS:
                            runs.append(Run(cell, arc, available[name].at(vdd, temp), slew, load))
    return runs


# Compose the deck
def compose(run, cell, info, probed):
    """Deck of one run: the inputs driven as the run asks, every current written."""
    vdd = run.corner.vdd
    waves, stop, title = drive(run, info)
    circuit = ["* Supply through 1 mOhm, as in the benches",
               f"vdd vsupply 0 {vdd:g}",
               "rsupply vsupply vdd 1m",
               "",
               "* Inputs behind their port sources"]
    for name in info["inputs"]:
        low = name.lower()
        circuit.append(f"v_{low} {low}_source 0 {waves[name]}")
        circuit += [f"r_{low} {low}_source {low}_drive 1m", f"vport_{low} {low}_drive {low} 0"]
    circuit += ["", "* Cell, and every output loaded behind its port source",
                f"{INSTANCE} {' '.join(port_node(port, info) for port in cell.ports)} {cell.name}"]
    for name in info["outputs"]:
        low = name.lower()
        circuit += [f"vport_{low} {low}_load {low} 0", f"c_{low} {low}_load 0 {run.load:g}p"]
    built = builder.Deck(f"{cell.name}: terminal currents, {title}, {run.slew:g} ns into {run.load:g} pF, "
                         "written by nodal_slice.simulate.wire_current", run.corner, "currents",
                         netlist=probed.text, includes=[NETLIST], circuit=circuit)

    # Whole run, every terminal current and the nodes of the lead check
    built.control = [built.tran(stop), "set wr_singlescale", "set wr_vecnames",
                     f"wrdata {WAVEFORMS} " + " ".join(vectors(probed, cell, info))]
    return built


def drive(run, info):
    """Source text of every input ({pin: text}), the run's end (ns) and the title's words on the drive."""
    vdd = run.corner.vdd
    ramp = tables.ramp_time(run.slew)

    # Step through the sequence
    if run.stepped:
        try:
            waves = sequence.sources(run.arc, info["inputs"], ramp, vdd, START)
        except sequence.SequenceError as error:
            raise CurrentError(str(error)) from error
        title = f"{len(run.arc.steps)} vectors of {run.arc.step_ns:g} ns, {sequence.PASSES} passes"
        return waves, sequence.stop_time(run.arc, START), title

    # Toggle one pin for three periods, the others held
    side = dict(run.arc.side)
    waves = {}
    for name in info["inputs"]:
        if name == run.arc.pin:
            # Fall first, then rise half a period later, each 50 % point 5 ns apart
            waves[name] = f"pulse({vdd:g} 0 {START:g}n {ramp:.6g}n {ramp:.6g}n {HALF - ramp:.6g}n {PERIOD:g}n)"
        else:
            waves[name] = f"dc {vdd if side[name] else 0:g}"
    return waves, STOP, f"{run.arc.pin} toggled at {RATE / 1e6:g} MHz"


def node_vector(node, cell, info):
    """ngspice vector of a node named inside the cell, or None for ground."""
    if node in cell.ports:
        top = port_node(node, info)
        return None if top == "0" else f"v({top})"
    return f"v({INSTANCE}.{node.lower()})"


def vectors(probed, cell, info):
    """Every vector the run writes, once each."""
    found = [terminal.current for terminal in probed.terminals]
    for terminal in probed.terminals:
        if terminal.private:
            found.append(f"v({INSTANCE}.{terminal.private})")
            net = node_vector(terminal.net, cell, info)
            if net:
                found.append(net)
    found += [f"v({port_node(output, info)})" for output in info["outputs"]]
    return list(dict.fromkeys(found))


# Measure the currents
def absolute_integral(time, values, start, stop):
    """Integral of |i| over [start, stop], each step split where i changes sign."""
    time, values = checks.window_samples(time, values, start, stop, "a current", CurrentError)

    # Take the window with interpolated ends
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))

    # Sum each step as the area of |i| under a straight segment
    left, right, step = samples[:-1], samples[1:], np.diff(points)
    size = np.abs(left) + np.abs(right)
    same = left * right >= 0
    safe = np.where(size > 0, size, 1.0)
    area = np.where(same, size / 2, (left ** 2 + right ** 2) / (2 * safe)) * step
    return float(np.sum(area)), float(np.max(np.abs(samples)))


def mean_and_peak(time, values, start, stop):
    """Mean |i| (charge through the terminal over the window, per window) and peak |i|."""
    total, peak = absolute_integral(time, values, start, stop)
    return total / (stop - start), peak


def periods():
    """Windows of the settling period and of the measured one (s)."""
    return tuple(((START + index * PERIOD) * 1e-9, (START + (index + 1) * PERIOD) * 1e-9)
                 for index in (PERIODS - 2, PERIODS - 1))


def check_settled(key, previous, measured, share=SETTLE_SHARE, floor=SETTLE_FLOOR, span="period"):
    """The measured period's (or pass's) mean agrees with the one before it."""
    allowed = max(share * measured, floor)
    if abs(measured - previous) > allowed:
        raise CurrentError(f"{key}: mean {measured * 1e3:.5g} mA in the measured {span} against "
                           f"{previous * 1e3:.5g} mA in the one before, more than {share:.0%} apart")


def check_leads(columns, probed, cell, info):
    """Each private terminal node on its own net at every sample."""
    for terminal in probed.terminals:
        if not terminal.private:
            continue
        node = columns[f"v({INSTANCE}.{terminal.private})"]
        vector = node_vector(terminal.net, cell, info)
        net = columns[vector] if vector else np.zeros(len(node))
        checks.check_lead(terminal.key, node, net, terminal.net, CurrentError)


def measure(path, probed, cell, info, run=None):
    """Mean and peak |i| of every terminal over the measured period or pass (A), checked for settling."""
    try:
        columns = spice.read_wrdata(path, vectors(probed, cell, info))
    except spice.SpiceError as error:
        raise CurrentError(str(error)) from error
    check_leads(columns, probed, cell, info)
    time = columns["time"]
    (first, second), (start, stop) = periods()
    flows = {terminal.key: columns[terminal.current] for terminal in probed.terminals}

    # Sum each rail's current into its devices, sample by sample
    for rail in currents.rail_ports(cell):
        members = [terminal for terminal in probed.terminals if terminal.private and terminal.net == rail]
        if not members:
            raise CurrentError(f"rail {rail} joins no device terminal")
        flows[f"port.{rail}"] = sum(terminal.into * columns[terminal.current] for terminal in members)
    if run is not None and run.stepped:
        found = per_edge(time, columns, flows, probed, info, run)
    else:
        found = {}
        for key, current in flows.items():
            previous, _ = mean_and_peak(time, current, first, second)
            mean, peak = mean_and_peak(time, current, start, stop)
            found[key] = {"mean": mean, "peak": peak, "previous": previous}

    # Compare each mean with the period or pass before
    unsettled = []
    for key, figures in found.items():
        try:
            check_settled(key, figures["previous"], figures["mean"],
                          span="pass" if run is not None and run.stepped else "period")
        except CurrentError as error:
            unsettled.append(str(error))
    if unsettled:
        raise CurrentError("not settled: " + "; ".join(unsettled[:3])
                           + (f" and {len(unsettled) - 3} more" if len(unsettled) > 3 else ""))
    return found


def output_nets(probed, info):
    """Net of every terminal as the output it lies on, else its own net ({key: net})."""
    outputs = {output.lower(): output for output in info["outputs"]}
    nets = {terminal.key: terminal.net for terminal in probed.terminals if terminal.private}
    nets.update({terminal.key: terminal.key.removeprefix("port.") for terminal in probed.terminals
                 if not terminal.private})
    return {key: outputs.get(net.lower(), net) for key, net in nets.items()}


def per_edge(time, columns, flows, probed, info, run):
    """Mean at the toggle rate from the charge per output edge in the last pass and in the one before.

    Each terminal's charge in a pass is divided by the output edges in it, and
    two edges make one period at the rate. A terminal on an output net takes
    that output's edges; every other terminal, rails included, takes the
    least count of any output, so that it is scaled as if the quietest output
    toggled at the rate. A terminal that the sequence switches more often
    than the output (a clock inverter) is therefore sized for the sequence's
    own mix of clock and data edges per output edge, which errs wide.
    """
    passes = sequence.in_seconds(sequence.pass_windows(run.arc, START)[-2:], time[-1])
    try:
        levels = {output: columns[f"v({port_node(output, info)})"] for output in info["outputs"]}
        counts = [{output: sequence.edges(time, level, run.corner.vdd, begin, end) for output, level in levels.items()}
                  for begin, end in passes]
        if counts[0] != counts[1]:
            raise CurrentError(f"output edges {counts[1]} in the measured pass against {counts[0]} in the one before")
        nets = output_nets(probed, info)
        nets.update({key: key.removeprefix("port.") for key in flows if key not in nets})
        divisors = sequence.divisors(nets, counts[1])
        found = {}
        for key, current in flows.items():
            (before, _), (charge, peak) = (absolute_integral(time, current, begin, end) for begin, end in passes)
            found[key] = {"mean": sequence.scaled_mean(charge, divisors[key], RATE), "peak": peak,
                          "previous": sequence.scaled_mean(before, divisors[key], RATE),
                          "charge": charge, "edges": divisors[key]}
    except sequence.SequenceError as error:
        raise CurrentError(str(error)) from error
    return found


# Run one deck
def run_one(run, cell, info, probed, stressed, reference, folder, keep_waveforms=False):
    """Run one deck with its stress record, and measure every terminal."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NETLIST).write_text(probed.text)
    built = compose(run, cell, info, probed)
    record = None
    try:
        if stressed is not None:
            where = built.add_stress(stressed, "stress.data")
        built.run(folder)
        found = measure(folder / WAVEFORMS, probed, cell, info, run)
        if stressed is not None:
            record = stress.evaluate(folder / "stress.data", stressed, where, reference)
    except (spice.SpiceError, stress.StressError, sequence.SequenceError, builder.DeckError,
            CurrentError) as error:
        raise CurrentError(f"{run.folder_name}: {error} (run folder {folder})") from error
    if record is not None:
        record.write(folder / "stress.json")
    (folder / "currents.json").write_text(json.dumps(found, indent=1) + "\n")

    # Drop the waveforms once measured
    if not keep_waveforms:
        (folder / WAVEFORMS).unlink()
        if record is not None:
            (folder / "stress.data").unlink()
    return found, record.figures() if record is not None else {}


# Gather the worst of every terminal
def worst(results, keys, with_arc=False):
    """Worst mean and peak of every terminal over the runs, each with the run that gave it."""
    mean, peak = {}, {}
    for key in keys:
        try:
            mean[key] = checks.greatest({run.label(with_arc): found[key]["mean"]
                                         for run, found in results.items()})
            peak[key] = checks.greatest({run.label(with_arc): found[key]["peak"]
                                         for run, found in results.items()})
        except KeyError as error:
            raise CurrentError(f"a run has no figure for {error}") from error
    return mean, peak


# Run a cell
def commit(root=ROOT):
    """Commit the run starts from, marked when the tree holds other changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!*.currents.toml"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise CurrentError(f"the commit cannot be named ({error})") from error
    return head + (" with uncommitted changes" if changes else "")


def run_cell(name, info, pool, folder, out):
    """Every run of one cell; returns the runs' figures and the count of stress reference runs."""
    path = Path(folder) / f"{name}.spice"
    try:
        cell = netlist.read(path, name)
    except netlist.NetlistError as error:
        raise CurrentError(str(error)) from error
    check_ports(cell, info)

    # Run a cell that calls other .subckts on its flattened text, which names its devices as the layout does
    text = netlist.flat_text(cell) if cell.hierarchical else path.read_text()
    stressed = stress.instrument(text, name) if any(device.kind == "npn" for device in cell.devices) else None
    probed = probe_terminals(stressed.text if stressed else text, cell)
    runs = plan(name, info, spice.corners())
    base = Path(out) / "wire_current" / name
    shutil.rmtree(base, ignore_errors=True)

    # Find turn-on and thresholds once for each corner, supply and temperature
    settings = list(dict.fromkeys(run.corner for run in runs)) if stressed else []
    calls = [(corner, stress.reference, (corner, base / "reference" / corner.tag, stressed)) for corner in settings]
    references = checks.wait_all(pool, calls, lambda corner, _, done, total:
                          f"{name}: stress reference {corner.tag} ({done}/{total})")

    # Run every toggle, corner, supply, temperature, load and slew
    calls = [(run, run_one, (run, cell, info, probed, stressed, references.get(run.corner), base / run.folder_name))
             for run in runs]
    results = checks.wait_all(pool, calls, lambda run, found, done, total:
                       f"{name}: {run.folder_name} ({done}/{total}) " + ", ".join(
                           f"{key} {found[0][key]['mean'] * 1e3:.4f}/{found[0][key]['peak'] * 1e3:.3f} mA"
                           for key in (f"port.{port}" for port in currents.signal_ports(cell))))
    flows = {run: found for run, (found, _) in results.items()}
    if stressed:
        summary = characterise_run.stress_summary({run: {"stress": record} for run, (_, record) in results.items()})
        (base / "stress.json").write_text(json.dumps(summary, indent=1) + "\n")
    return cell, runs, flows, len(settings)


def header(cell, runs, arcs_count, references, start, folder="cells", steps=None):
    """Comment lines naming what was run; steps is the vector sequence of sequence runs."""
    supplies = ", ".join(f"{vdd:.1f}" for vdd in SUPPLIES[:-1]) + f" and {SUPPLIES[-1]:.1f}"
    temperatures = ", ".join(f"{temp:g}" for temp in TEMPERATURES[:-1]) + f" and {TEMPERATURES[-1]:g}"
    lines = [f"Terminal currents of {cell.name} from ngspice on the schematic netlist {folder}/{cell.name}.spice,",
             f"{len(runs)} runs at commit {start}.",
             f"Corners {', '.join(CORNERS[:-1])} and {CORNERS[-1]}, each at {supplies} V and {temperatures} C, loads "
             f"{' and '.join(f'{load:g}' for load in LOADS)} pF,",
             f"input slews {' and '.join(f'{slew:g}' for slew in SLEWS)} ns (10-90 % of a straight ramp)."]
    if steps:
        lines += [f"The inputs step through the {len(steps.steps)} vectors of the cell's entry in cells.toml, "
                  f"{steps.step_ns:g} ns each, every",
                  "input edge starting with its vector (? marks a vector that signoff does not judge):"]
        lines += textwrap.wrap(steps.text(), 100)
        lines += [f"Of {sequence.PASSES} passes the last is measured. Each terminal's charge in it, both "
                  "directions counted, is divided",
                  "by the output edges in it (crossings of 50 %), and mean is that charge per edge at two edges in "
                  f"each {PERIOD:g} ns",
                  f"period ({RATE / 1e6:g} MHz). A terminal on an output net takes that output's edges, every "
                  "other terminal the least",
                  "count of any output. Every output has as many edges in the pass before, and every terminal's "
                  "mean from",
                  f"it agrees within {SETTLE_SHARE * 100:g} % or {SETTLE_FLOOR * 1e9:g} nA. Peak is the largest "
                  "|i| in the measured pass. Each is the worst over",
                  "the runs, in mA, and *_from names its run. A rail's current is the sum of its device terminals "
                  "at each sample."]
    else:
        lines += [f"The input toggles at {RATE / 1e6:g} MHz with both edges in each {PERIOD:g} ns period. Of "
                  f"{PERIODS} periods the last is measured,",
                  f"and every terminal's mean in it agrees with the period before within {SETTLE_SHARE * 100:g} % "
                  f"or {SETTLE_FLOOR * 1e9:g} nA.",
                  "Mean is the charge through the terminal in the period, both directions counted, divided by the",
                  "period. Peak is the largest |i| in it. Each is the worst over the runs, in mA, and *_from names",
                  "its run. A rail's current is the sum of its device terminals at each sample."]
    if references:
        lines.append(f"The {references} stress reference runs are not counted in runs.")
    if arcs_count > 1:
        lines.append("Each input toggles in its own runs, once for every state of the other inputs that lets "
                     "an output follow it.")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst mean and peak current of every terminal of a cell "
                                                 "at the toggle rate, for wire sizing.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell in cells/cells.toml)")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, one thread each (default: 3)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default="build", help="build folder, relative to the root")
    parser.add_argument("--netlists", default="cells",
                        help="folder of the netlists and their cells.toml, relative to the root (default: cells); "
                             "each currents file is written beside its netlist")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = Path(arguments.root)
    folder = root / arguments.netlists
    table = tomllib.loads((folder / "cells.toml").read_text())
    names = arguments.cells or sorted(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        parser.error(f"not in {arguments.netlists}/cells.toml: {', '.join(unknown)}")

    start = checks.cpu_seconds()
    total = 0
    try:
        origin = commit(root)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            for name in names:
                cell, runs, flows, references = run_cell(name, table[name], pool, folder, root / arguments.out)
                arcs_count = len({run.arc for run in runs})
                keys = currents.terminal_keys(cell)
                mean, peak = worst(flows, keys, with_arc=arcs_count > 1)
                path = folder / f"{name}.currents.toml"
                currents.write(path, keys, mean, peak, len(runs),
                      header(cell, runs, arcs_count, references, origin, arguments.netlists,
                             stepped(name, table[name])))
                currents.load(path, cell)
                print(f"{name}: wrote {path}", flush=True)
                total += len(runs) + references
    except (CurrentError, kit.KitError, spice.SpiceError, spice.CornerError, currents.CurrentError,
            stress.StressError, sequence.SequenceError, checks.PickError, OSError) as error:
        print(f"wire_current: {error}", file=sys.stderr)
        return 1
    print(f"wire_current: {total} ngspice runs, {checks.cpu_seconds() - start:.1f} s CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
