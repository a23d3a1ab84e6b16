# Characterisation runs

import argparse
import json
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import reduce, tables
from ..netlist import NetlistError
from ..simulate import deck as builder
from ..simulate import checks, spice, stress
from . import deck, liberty, logic, measure

SIGNOFF_CORNERS = ("tt", "ss", "ff")


class CharacteriseError(RuntimeError):
    """A run failed, or a figure the library needs is missing."""


def edges(sense):
    """Output edge of the falling and of the rising input edge."""
    return ("rise", "fall") if sense == "negative_unate" else ("fall", "rise")


def measure_point(corner, point, index, info, folder, figures):
    """Delays, slews, energies, pin charge and input-state power of one point of a batch."""
    vdd = corner.vdd
    pin, output = point.arc.pin.lower(), point.arc.output.lower()
    names = [f"v({pin})", f"v({output})", "isupply", "iin"]
    columns = measure.read_waveforms(folder / point.waveforms, names)
    time, source, target = columns["time"], columns[names[0]], columns[names[1]]
    supply, charge = columns["isupply"], columns["iin"]
    states = logic.vectors(info["inputs"])
    found = {"delay": {}, "transition": {}, "energy": {}, "capacitance": {}, "settled_mv": {}}
    if f"points_{index}" not in figures:
        raise measure.MeasureError(f"the run printed no time point count for {point.tag}")
    found["points"] = int(figures[f"points_{index}"])
    static = measure.static_power(figures, len(states), "static")
    found["leakage"] = {state: 1e12 * power
                        for state, power in measure.static_power(figures, len(states), "leakage").items()}
    found["static"] = static

    side = dict(point.arc.side)
    for (start, stop), input_rising, output_edge in zip(deck.windows(point.load, point.stretch), (False, True),
                                                        edges(point.arc.sense)):
        output_rising = output_edge == "rise"
        found["delay"][output_edge] = 1e9 * measure.delay(
            time, source, target, vdd, input_rising, output_rising, start, stop, tables.DELAY_PCT)
        found["transition"][output_edge] = 1e9 * measure.transition(
            time, target, vdd, output_rising, start, stop, tables.SLEW_LOWER_PCT, tables.SLEW_UPPER_PCT)
        found["settled_mv"][output_edge] = 1e3 * measure.settled(
            time, target, vdd if output_rising else 0.0, stop, deck.SETTLE_SPAN * 1e-9, deck.SETTLE_BAND)

        # Energy less leakage before and after the input crossing, less the load's C VDD^2 on a charging edge
        middle = measure.crossing(time, source, vdd * tables.DELAY_PCT / 100, input_rising, start, stop)
        before = states.index({**side, point.arc.pin: not input_rising})
        after = states.index({**side, point.arc.pin: input_rising})
        total = measure.energy(time, supply, vdd, start, stop)
        drawn = static[before] * (middle - start) + static[after] * (stop - middle)
        load = point.load * 1e-12 * vdd ** 2 if output_rising else 0.0
        found["energy"][output_edge] = 1e12 * (total - drawn - load)

        swing = vdd if input_rising else -vdd
        found["capacitance"]["rise" if input_rising else "fall"] = 1e12 * measure.capacitance(
            time, charge, swing, start, stop)
    return found


def run_batch(corner, batch, info, ports, text, inst, reference, folder):
    """Run one batch, again with longer windows while an output has not settled."""
    for stretch in deck.STRETCHES:
        try:
            return run_stretched(corner, replace(batch, stretch=stretch), info, ports, text, inst, reference, folder)
        except Unsettled as error:
            if stretch == deck.STRETCHES[-1]:
                raise CharacteriseError(str(error)) from error
            print(f"{corner.name}: {batch.folder_name} not settled, windows stretched {2 * stretch}x", flush=True)
    raise CharacteriseError("no window stretch to try")


class Unsettled(CharacteriseError):
    """A batch whose output had not settled at the end of a window."""


def run_stretched(corner, batch, info, ports, text, inst, reference, folder):
    """Run the points of one batch in one ngspice process, measure each, and write its stress record."""
    folder.mkdir(parents=True, exist_ok=True)
    stressed = bool(inst.npns)
    text = inst.text
    (folder / deck.NETLIST).write_text(text)
    built, where = deck.compose(corner, batch, ports, info, netlist_text=text, inst=inst if stressed else None)
    label = f"{corner.name} {batch.folder_name}"
    try:
        log = built.run(folder)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{label}: {error}") from error
    results = {}
    try:
        figures = spice.figures(log)
        ref = reference.result() if stressed else None
        for index, point in enumerate(batch.points):
            found = measure_point(corner, point, index, info, folder, figures)
            if stressed:
                record = stress.evaluate(folder / point.stress_waveforms, inst, where, ref)
                record.write(folder / f"{point.tag}.stress.json")
                found["stress"] = record.figures()
            (folder / f"{point.tag}.json").write_text(json.dumps(found, indent=1) + "\n")
            results[point] = found
    except measure.UnsettledError as error:
        raise Unsettled(f"{label}: {error} (run folder {folder})") from error
    except (measure.MeasureError, spice.SpiceError, stress.StressError) as error:
        raise CharacteriseError(f"{label}: {error} (run folder {folder})") from error

    # Drop the waveforms once measured
    for point in batch.points:
        (folder / point.waveforms).unlink()
        if stressed:
            (folder / point.stress_waveforms).unlink()
    return results


# Gather tables
def arc_tables(results, cell, pin, output):
    """Tables of one arc, each point the slowest side state."""
    found = {name: {} for name in liberty.TIMING_TABLES + liberty.ENERGY_TABLES}
    sources = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
               "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall"),
               "rise_power": ("energy", "rise"), "fall_power": ("energy", "fall")}
    for slew, load in tables.points():
        runs = {point: figures for point, figures in results.items()
                if point.cell == cell and point.arc.pin == pin and point.arc.output == output
                and point.slew == slew and point.load == load}
        if not runs:
            raise CharacteriseError(f"{cell}: no run of {pin} to {output} at {slew} ns and {load} pF")
        for name, (kind, edge) in sources.items():
            found[name][(slew, load)] = checks.greatest({point: figures[kind][edge]
                                                         for point, figures in runs.items()})[0]
    return found


def lef_area(path):
    """Area of a cell from the SIZE of its LEF abstract (um2)."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"LEF missing: {path}; run make first")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE line")
    return float(match.group(1)) * float(match.group(2))


def library_cell(cell, info, results, area):
    """The Liberty view of one cell from its runs."""
    arcs = logic.arcs(info, cell)
    mine = {point: figures for point, figures in results.items() if point.cell == cell}
    pairs = list(dict.fromkeys((arc.pin, arc.output, arc.sense) for arc in arcs))
    timing = [liberty.Arc(pin, output, sense, arc_tables(mine, cell, pin, output)) for pin, output, sense in pairs]
    inputs = {}
    for pin in info["inputs"]:
        runs = {point: figures for point, figures in mine.items() if point.arc.pin == pin}
        if not runs:
            raise CharacteriseError(f"{cell}: no run drives {pin}")
        inputs[pin] = {edge: checks.greatest({point: figures["capacitance"][edge]
                                              for point, figures in runs.items()})[0]
                       for edge in ("rise", "fall")}
    leakage = {}
    measured = {point: figures for point, figures in mine.items() if "leakage" in figures}
    if not measured:
        raise CharacteriseError(f"{cell}: no run measured the input states")
    for index, levels in enumerate(logic.vectors(info["inputs"])):
        leakage[logic.when(levels)] = checks.greatest({point: figures["leakage"][index]
                                                for point, figures in measured.items()})[0]
    outputs = {name: info["function"][name] for name in info["outputs"]}
    return liberty.Cell(cell, area, inputs, outputs, timing, leakage)


# Summarise the stress records
def stress_summary(results):
    """Worst of each stress figure over the runs of a corner that have a record, and the run that gave it."""
    recorded = {point: found for point, found in results.items() if "stress" in found}
    figures = sorted({name for found in recorded.values() for name in found["stress"]})
    summary = {}
    for name in figures:
        values = {point.folder_name: found["stress"][name] for point, found in recorded.items()}
        pick = checks.least if name == "stress_ib_least" else checks.greatest
        value, run = pick(values)
        top, top_run = checks.greatest(values)
        bottom, bottom_run = checks.least(values)
        summary[name] = {"worst": value, "run": run, "largest": top, "largest_run": top_run,
                         "least": bottom, "least_run": bottom_run}
    return summary


def characterise_corner(corner, cells, table, out, jobs):
    """Every table point of every cell at one corner.

    Returns the library, run count, table point count, CPU time, stress
    summary and the cells without an npn13G2, which have no stress record."""
    start = checks.cpu_seconds()
    base = out / "characterise" / corner.name
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        calls = []
        references = 0
        bare = []
        for cell in cells:
            info = table[cell]
            netlist = out / "extracted" / f"{cell}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"extracted netlist missing: {netlist}; run signoff extract first")
            shutil.rmtree(base / cell, ignore_errors=True)
            try:
                text = reduce.parallel(netlist.read_text())
            except NetlistError as error:
                raise CharacteriseError(f"{netlist}: {error}") from error
            ports = spice.subckt_ports(text, cell)
            inst = stress.instrument(text, cell, required=False)

            # Stress reference first, so that no batch waits behind the batches that need it
            reference = None
            if inst.npns:
                reference = pool.submit(stress.reference, corner, base / cell, inst)
                references += 1
            else:
                print(f"{corner.name}: {cell} has no npn13G2, so no stress probes and no stress reference", flush=True)
                bare.append(cell)
            calls += [(batch, run_batch, (corner, batch, info, ports, text, inst, reference,
                                          base / batch.folder_name))
                      for batch in deck.batches(cell, info)]

        # Gather the batches; the first failure stops the rest
        def describe(batch, found, done, total):
            return "\n".join(f"{corner.name}: {point.folder_name} (batch {done}/{total}) "
                             f"delay {figures['delay']['rise']:.4f}/{figures['delay']['fall']:.4f} ns "
                             f"slew {figures['transition']['rise']:.4f}/{figures['transition']['fall']:.4f} ns"
                             for point, figures in found.items())
        for found in checks.wait_all(pool, calls, describe).values():
            results.update(found)
    runs = references + len(calls)

    library = liberty.Library(liberty.file_name(corner), corner.process, corner.vdd, corner.temp,
                              [library_cell(cell, table[cell], results, lef_area(out / "lef" / f"{cell}.lef"))
                               for cell in cells],
                              source="the netlists that signoff extract writes")
    summary = stress_summary(results)
    (base / "stress.json").write_text(json.dumps(summary, indent=1) + "\n")
    return library, runs, len(results), checks.cpu_seconds() - start, summary, bare


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise nodal-slice cells into Liberty at tt, ss and ff.")
    parser.add_argument("cells", nargs="*",
                        help="cell names (default: every cell in cells/cells.toml); the libraries hold only these")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once (default: the cores this process may run on)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default="build", help="build folder, relative to the root")
    parser.add_argument("--corners", nargs="+", default=list(SIGNOFF_CORNERS), choices=SIGNOFF_CORNERS,
                        help="corners to characterise (default: all three)")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    out = root / arguments.out
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    table = tomllib.loads((root / "cells" / "cells.toml").read_text())
    cells = arguments.cells or sorted(table)
    unknown = [cell for cell in cells if cell not in table]
    if unknown:
        parser.error(f"not in cells/cells.toml: {', '.join(unknown)}")

    try:
        available = spice.corners()
        total_runs, total_cpu = 0, 0.0
        for name in arguments.corners:
            corner = available[name]
            library, runs, points, cpu, summary, bare = characterise_corner(corner, cells, table, out,
                                                                            arguments.jobs)
            path = liberty.write(out / "lib" / f"{library.name}.lib", library)
            report(corner, path, runs, points, cpu, summary, bare)
            cost = {"corner": name, "runs": runs, "points": points, "cpu_s": round(cpu, 2), "cells": cells}
            (out / "characterise" / name / "cost.json").write_text(json.dumps(cost, indent=1) + "\n")
            total_runs += runs
            total_cpu += cpu
    except (CharacteriseError, deck.DeckError, builder.DeckError, liberty.LibertyError, logic.LogicError,
            measure.MeasureError, spice.SpiceError, spice.CornerError, stress.StressError,
            checks.PickError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterisation: {total_runs} ngspice runs, {total_cpu:.1f} s CPU")
    return 0


def report(corner, path, runs, points, cpu, summary, bare=()):
    print(f"{corner.name}: wrote {path}")
    for figure, entry in summary.items():
        print(f"{corner.name}: {figure} {entry['worst']:.4g} ({entry['run']})")
    for cell in bare:
        print(f"{corner.name}: {cell} has no stress record (no npn13G2)")
    print(f"{corner.name}: {runs} ngspice runs, {points} table points, {cpu:.1f} s CPU", flush=True)


if __name__ == "__main__":
    sys.exit(main())
