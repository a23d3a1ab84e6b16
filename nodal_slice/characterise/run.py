# Characterisation runs

import argparse
import json
import os
import re
import resource
import shutil
import sys
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from .. import reduce, tables
from ..netlist import NetlistError
from ..simulate import spice, stress
from . import deck, liberty, logic, measure

SIGNOFF_CORNERS = ("tt", "ss", "ff")


class CharacteriseError(RuntimeError):
    """A run failed, or a figure the library needs is missing."""


def edges(sense):
    """Output edge of the falling and of the rising input edge."""
    return ("rise", "fall") if sense == "negative_unate" else ("fall", "rise")


def measure_point(corner, point, info, folder, log, static=None):
    """Delays, slews, energies and pin charge of one run, and the static power of each state if it has none."""
    vdd = corner.vdd
    pin, output = point.arc.pin.lower(), point.arc.output.lower()
    names = [f"v({pin})", f"v({output})", "isupply", "iin"]
    columns = measure.read_waveforms(folder / deck.WAVEFORMS, names)
    time, source, target = columns["time"], columns[names[0]], columns[names[1]]
    supply, charge = columns["isupply"], columns["iin"]
    states = logic.vectors(info["inputs"])
    found = {"delay": {}, "transition": {}, "energy": {}, "capacitance": {}}
    figures = spice.figures(log)
    if "points" not in figures:
        raise measure.MeasureError("the run printed no time point count")
    found["points"] = int(figures["points"])
    if static is None:
        static = measure.static_power(figures, len(states), "static")
        found["leakage"] = {index: 1e12 * power
                            for index, power in measure.static_power(figures, len(states), "leakage").items()}
    found["static"] = static

    side = dict(point.arc.side)
    for (start, stop), input_rising, output_edge in zip(deck.windows(), (False, True), edges(point.arc.sense)):
        output_rising = output_edge == "rise"
        found["delay"][output_edge] = 1e9 * measure.delay(
            time, source, target, vdd, input_rising, output_rising, start, stop, tables.DELAY_PCT)
        found["transition"][output_edge] = 1e9 * measure.transition(
            time, target, vdd, output_rising, start, stop, tables.SLEW_LOWER_PCT, tables.SLEW_UPPER_PCT)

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


def run_point(corner, point, info, ports, inst, ref, folder, static=None):
    """Run one table point with its stress record, and measure it; a cell without an npn13G2 has no record."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.NETLIST).write_text(inst.text)
    text = deck.compose(corner, point, ports, info, states=static is None, netlist_text=inst.text)
    if inst.npns:
        where = stress.instances(text, inst)
        text = deck.insert_control(text, stress.control(inst, where, "stress.data"))
    try:
        log = spice.run(text, folder)
    except spice.SpiceError as error:
        raise CharacteriseError(f"{corner.name} {point.folder_name}: {error}") from error
    try:
        found = measure_point(corner, point, info, folder, log, static)
        record = stress.evaluate(folder / "stress.data", inst, where, ref) if inst.npns else None
    except (measure.MeasureError, spice.SpiceError, stress.StressError) as error:
        raise CharacteriseError(f"{corner.name} {point.folder_name}: {error} (run folder {folder})") from error
    if record is not None:
        record.write(folder / "stress.json")
        found["stress"] = record.figures()
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")

    # Drop the waveforms once measured
    (folder / deck.WAVEFORMS).unlink()
    if record is not None:
        (folder / "stress.data").unlink()
    return found


# Gather tables
def greatest(values):
    """Largest value and its key, from {key: value}."""
    if not values:
        raise CharacteriseError("no value to pick from")
    key = max(values, key=lambda item: values[item])
    return values[key], key


def least(values):
    if not values:
        raise CharacteriseError("no value to pick from")
    key = min(values, key=lambda item: values[item])
    return values[key], key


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
            found[name][(slew, load)] = greatest({point: figures[kind][edge] for point, figures in runs.items()})[0]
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
        inputs[pin] = {edge: greatest({point: figures["capacitance"][edge] for point, figures in runs.items()})[0]
                       for edge in ("rise", "fall")}
    leakage = {}
    measured = {point: figures for point, figures in mine.items() if "leakage" in figures}
    if not measured:
        raise CharacteriseError(f"{cell}: no run measured the input states")
    for index, levels in enumerate(logic.vectors(info["inputs"])):
        leakage[logic.when(levels)] = greatest({point: figures["leakage"][index]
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
        pick = least if name == "stress_ib_least" else greatest
        value, run = pick(values)
        top, top_run = greatest(values)
        bottom, bottom_run = least(values)
        summary[name] = {"worst": value, "run": run, "largest": top, "largest_run": top_run,
                         "least": bottom, "least_run": bottom_run}
    return summary


def run_wave(pool, corner, base, work, static, results, total):
    """Run table points in parallel; the first failure stops the wave."""
    futures = {pool.submit(run_point, corner, point, info, ports, inst, ref, base / point.folder_name,
                           static.get(point.cell)): point
               for point, info, ports, inst, ref in work}
    pending = set(futures)
    while pending:
        done, pending = wait(pending, return_when=FIRST_EXCEPTION)
        for future in done:
            point = futures[future]
            if future.exception():
                for other in pending:
                    other.cancel()
                raise future.exception()
            found = future.result()
            results[point] = found
            print(f"{corner.name}: {point.folder_name} ({len(results)}/{total}) "
                  f"delay {found['delay']['rise']:.4f}/{found['delay']['fall']:.4f} ns "
                  f"slew {found['transition']['rise']:.4f}/{found['transition']['fall']:.4f} ns", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def characterise_corner(corner, cells, table, out, jobs):
    """Every table point of every cell at one corner.

    Returns the library, run count, CPU time, stress summary and the cells
    without an npn13G2, which have no stress record."""
    start = cpu_seconds()
    runs = 0
    bare = []
    base = out / "characterise" / corner.name
    work = []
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
        ref = None
        if inst.npns:
            print(f"{corner.name}: {cell} stress reference", flush=True)
            ref = stress.reference(corner, base / cell, inst)
            runs += 1
        else:
            print(f"{corner.name}: {cell} has no npn13G2, so no stress probes and no stress reference", flush=True)
            bare.append(cell)
        for arc in logic.arcs(info, cell):
            for slew, load in tables.points():
                work.append((deck.Point(cell, arc, slew, load), info, ports, inst, ref))

    # Run one point of each cell with its input states first, then the others with that static power
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        firsts = {}
        for item in work:
            firsts.setdefault(item[0].cell, item)
        run_wave(pool, corner, base, list(firsts.values()), {}, results, len(work))
        static = {point.cell: found["static"] for point, found in results.items()}
        rest = [item for item in work if item[0] not in results]
        run_wave(pool, corner, base, rest, static, results, len(work))
    runs += len(results)

    library = liberty.Library(liberty.file_name(corner), corner.process, corner.vdd, corner.temp,
                              [library_cell(cell, table[cell], results, lef_area(out / "lef" / f"{cell}.lef"))
                               for cell in cells],
                              source="the netlists that signoff extract writes")
    summary = stress_summary(results)
    (base / "stress.json").write_text(json.dumps(summary, indent=1) + "\n")
    return library, runs, cpu_seconds() - start, summary, bare


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise nodal-slice cells into Liberty at tt, ss and ff.")
    parser.add_argument("cells", nargs="*",
                        help="cell names (default: every cell in cells/cells.toml); the libraries hold only these")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at once (default: cores)")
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
            library, runs, cpu, summary, bare = characterise_corner(corner, cells, table, out, arguments.jobs)
            path = liberty.write(out / "lib" / f"{library.name}.lib", library)
            report(corner, path, runs, cpu, summary, bare)
            cost = {"corner": name, "runs": runs, "cpu_s": round(cpu, 2), "cells": cells}
            (out / "characterise" / name / "cost.json").write_text(json.dumps(cost, indent=1) + "\n")
            total_runs += runs
            total_cpu += cpu
    except (CharacteriseError, deck.DeckError, liberty.LibertyError, logic.LogicError, measure.MeasureError,
            spice.SpiceError, spice.CornerError, stress.StressError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterisation: {total_runs} ngspice runs, {total_cpu:.1f} s CPU")
    return 0


def report(corner, path, runs, cpu, summary, bare=()):
    print(f"{corner.name}: wrote {path}")
    for figure, entry in summary.items():
        print(f"{corner.name}: {figure} {entry['worst']:.4g} ({entry['run']})")
    for cell in bare:
        print(f"{corner.name}: {cell} has no stress record (no npn13G2)")
    print(f"{corner.name}: {runs} ngspice runs, {cpu:.1f} s CPU", flush=True)


if __name__ == "__main__":
    sys.exit(main())
