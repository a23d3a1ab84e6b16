#!/usr/bin/env python3
# Plain ngspice bench runner

import argparse
import re
import sys
from pathlib import Path

from nodal_slice import kit
from nodal_slice.simulate import deck as builder
from nodal_slice.simulate import spice, stress

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")


class BenchError(RuntimeError):
    """A bench could not be set up, or its run did not give clean figures."""


def override(deck_text, settings):
    """Deck text with some of its own .param values replaced (name=value)."""
    for setting in settings:
        name, sep, value = setting.partition("=")
        if not sep or not name or not value or " " in value:
            raise BenchError(f"garbled setting: {setting!r}")
        pattern = re.compile(rf"^(\.param\b.*?\b{re.escape(name)}=)(\S+)", re.IGNORECASE | re.MULTILINE)
        deck_text, count = pattern.subn(lambda match: match.group(1) + value, deck_text)
        if count != 1:
            raise BenchError(f"deck has {count} .param lines setting {name}")
    return deck_text


def compose(deck_text, corner, vdd=None, temp=None, cell=None, fixtures=()):
    """The study deck through the deck builder, with the kit libraries that its circuit and netlists call."""
    known = spice.corners()
    if corner not in known or corner not in CORNERS:
        raise BenchError(f"unknown corner: {corner}")
    paths = [Path(path) for path in ([cell] if cell else []) + list(fixtures)]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"netlist missing: {path}")
    text = "\n".join([deck_text] + [path.read_text() for path in paths])
    try:
        return builder.from_text(deck_text, known[corner].at(vdd, temp), "study",
                                 includes=[path.resolve() for path in paths], netlist_text=text)
    except builder.DeckError as error:
        raise BenchError(str(error)) from error


def figures(log):
    """Figures printed as name = number; any failed measure or error is fatal."""
    try:
        return spice.figures(log)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error


def kit_io_netlist():
    """The kit's sg13g2_io SPICE netlist, which holds the pad clamp subcircuits."""
    try:
        return kit.require(kit.io_spice())
    except kit.KitError as error:
        raise BenchError(str(error)) from error


def stress_cell(cell, deck_text):
    """The cell netlist with stress probes, or None where it holds no npn13G2."""
    text = cell.read_text()
    names = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    for name in names:
        try:
            inst = stress.instrument(text, name)
        except stress.StressError as error:
            if "has no npn13G2" in str(error):
                continue
            raise BenchError(f"{cell}: {error}") from error
        try:
            return inst, stress.instances(deck_text, inst)
        except stress.StressError:
            continue
    return None


def run(bench, corner, vdd=None, temp=None, cell=None, fixtures=None, folder=None, settings=()):
    bench = Path(bench)
    if not bench.is_file():
        raise BenchError(f"bench missing: {bench}")
    cell = Path(cell) if cell else ROOT / "cells" / "fsinv_x4.spice"
    if not cell.is_file():
        raise BenchError(f"netlist missing: {cell}")
    if fixtures is None:
        fixtures = [kit_io_netlist(), ROOT / "benches" / "fixtures" / "pgate_load.sp"]
    tag = corner if vdd is None and temp is None else f"{corner}_{vdd}V_{temp}C"
    folder = Path(folder) if folder else ROOT / "build" / "benches" / bench.stem / tag
    folder.mkdir(parents=True, exist_ok=True)
    deck_text = override(bench.read_text(), settings)

    # Add the stress probes
    probed = stress_cell(cell, deck_text)
    if probed:
        inst, where = probed
        included = folder / f"{cell.stem}.stress.spice"
        included.write_text(inst.text)
        built = compose(deck_text, corner, vdd, temp, included, fixtures)
        built.control += stress.control(inst, where).splitlines()
    else:
        print(f"the deck instantiates no cell of {cell.name} that holds an npn13G2: this run has no stress record",
              flush=True)
        built = compose(deck_text, corner, vdd, temp, cell, fixtures)

    # Run ngspice on one thread
    print(f"running {bench.stem} at {corner} in {folder}", flush=True)
    try:
        found = figures(built.run(folder))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from error
    if not probed:
        return found

    # Write the stress record
    base = spice.corners()[corner]
    try:
        reference = stress.reference(base.at(vdd, temp), folder, inst)
        record = stress.evaluate(folder / "stress.data", inst, where, reference)
    except stress.StressError as error:
        raise BenchError(f"stress record: {error}") from error
    record.write(folder / "stress.json")
    (folder / "stress.data").unlink()
    found.update(record.figures())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench with plain ngspice on the schematic netlist.")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=CORNERS)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cell")
    parser.add_argument("--folder")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a .param value of the deck")
    args = parser.parse_args(argv)
    try:
        found = run(args.bench, args.corner, args.vdd, args.temp, args.cell,
                    folder=args.folder, settings=args.set)
    except BenchError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
