# Bench runner with stress record

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

from .. import kit, reduce
from ..netlist import NetlistError
from . import deck as builder
from . import extraction, spice, stress

ROOT = spice.ROOT
LOAD_FIXTURE = Path("benches") / "fixtures" / "pgate_load.sp"

NAME = re.compile(r"^[A-Za-z_]\w*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class BenchError(RuntimeError):
    """A bench could not be composed, or its run gave no clean figures."""


def fixtures():
    """The kit's sg13g2_io netlist and the pgate load built from it."""
    paths = [kit.io_spice(), ROOT / LOAD_FIXTURE]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"fixture missing: {path}")
    return paths


def printed(deck_text):
    """Names on the print lines of the deck's .control block."""
    try:
        control = builder.from_text(deck_text, None, "study").control
    except builder.DeckError as error:
        raise BenchError(str(error)) from error
    names = []
    for line in control:
        fields = line.split()
        if not fields or fields[0].lower() != "print":
            continue
        for field in fields[1:]:
            if not NAME.match(field):
                raise BenchError(f"print line names an expression, not a figure: {line.strip()}")
            names.append(field.lower())
    if not names:
        raise BenchError("deck prints no figure")
    return names


def cell_of(deck_text, netlist_text):
    """The one subcircuit of the netlist that the deck instantiates."""
    defined = {match.lower(): match for match in
               re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}
    called = set()
    for line in re.sub(r"\n\s*\+", " ", deck_text).splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1].lower() in defined:
                called.add(defined[positional[-1].lower()])
    if len(called) != 1:
        raise BenchError(f"the deck instantiates {len(called)} subcircuits of the cell netlist "
                         f"({', '.join(sorted(called)) or 'none'}), expected one")
    return called.pop()


def compose(deck_text, corner, header, includes, inst, name=None):
    """The bench through the deck builder, with the stress probes written after the last tran."""
    try:
        built = builder.from_text(deck_text, corner, "bench", name=name, header=header, includes=includes)
        if not any(builder.TRAN.match(line) for line in built.control):
            raise BenchError("deck's .control block runs no tran")
        where = built.add_stress(inst)
        built.text()
        return built, where
    except (builder.DeckError, stress.StressError) as error:
        raise BenchError(str(error)) from error


def deck_figures(log, names):
    """The deck's printed figures, each a whole number on its own line."""
    spice.figures(log)
    lines = log.splitlines()
    found, missing, garbled = {}, [], []
    for name in names:
        label = re.compile(rf"^\s*{re.escape(name)}\s*=", re.IGNORECASE)
        values = [line.split("=", 1)[1].strip() for line in lines if label.match(line)]
        if not values:
            missing.append(name)
        elif not NUMBER.fullmatch(values[-1]):
            garbled.append(f"{name} = {values[-1]}")
        else:
            found[name] = float(values[-1])
    if missing or garbled:
        raise BenchError("figure missing or garbled in the log: " + ", ".join(missing + garbled))
    return found


def signoff_setting():
    """Corner, header, netlist and folder as signoff hands them over."""
    keys = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
            "SIGNOFF_HBT", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [key for key in keys if not os.environ.get(key)]
    if missing:
        raise BenchError("signoff left unset: " + ", ".join(missing))
    env = os.environ
    try:
        corner = spice.Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], env["SIGNOFF_HBT"],
                              env["SIGNOFF_RES"], env["SIGNOFF_CAP"],
                              float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise BenchError(f"garbled supply or temperature from signoff: {error}") from error
    header = Path(env["SIGNOFF_HEADER"])
    if not header.is_file():
        raise BenchError(f"signoff header missing: {header}")
    return corner, header, Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_DIR"])


def own_setting(args, deck):
    """Corner, header, netlist and folder for a run outside signoff."""
    table = spice.corners()
    if args.corner not in table:
        raise BenchError(f"unknown corner {args.corner}; known: {', '.join(sorted(table))}")
    corner = table[args.corner].at(args.vdd, args.temp)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "benches" / deck.stem / corner.tag
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return corner, header, Path(args.netlist), folder


def run(deck, corner, header, netlist, folder, layout_bound=False):
    """Compose, run and judge one bench; return its figures and the stress record's.

    With layout_bound, every MOS of the netlist runs at pre_layout=1."""
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"deck missing: {deck}")
    if not netlist.is_file():
        raise BenchError(f"cell netlist missing: {netlist}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_text = deck.read_text()
    names = printed(deck_text)

    # Fingers as one device, then instrument the cell
    try:
        text = netlist.read_text()
        if layout_bound:
            text = extraction.layout_bound(text)
        text = reduce.parallel(text)
    except NetlistError as error:
        raise BenchError(f"{netlist}: {error}") from error
    cell_name = cell_of(deck_text, text)
    inst = stress.instrument(text, cell_name)
    cell = folder / f"{cell_name}.stress.spice"
    cell.write_text(inst.text)

    # Find turn-on and thresholds
    print(f"reference run at {corner.tag}", flush=True)
    reference = stress.reference(corner, folder, inst)

    # Run the bench
    print(f"running {deck.stem} at {corner.tag} in {folder}", flush=True)
    built, where = compose(deck_text, corner, Path(header).resolve(), [*fixtures(), cell.resolve()], inst, deck.stem)
    log = built.run(folder)
    found = deck_figures(log, names)

    # Evaluate the stress record
    # Delete the waveforms once the record holds them, so that no run folder
    # keeps a waveform. A failed evaluation leaves them for diagnosis.
    waveforms = folder / "stress.data"
    record = stress.evaluate(waveforms, inst, where, reference)
    record.write(folder / "stress.json")
    waveforms.unlink()
    found.update(record.figures())
    garbled = [name for name, value in found.items() if not math.isfinite(value)]
    if garbled:
        raise BenchError("figure is not a finite number: " + ", ".join(garbled))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench of a cell with its stress record.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--cell", help="cell whose extracted netlist build/extracted/CELL.spice the bench runs")
    parser.add_argument("--netlist", help="cell netlist to run in place of the extracted one")
    parser.add_argument("--folder")
    parser.add_argument("--layout-bound", action="store_true",
                        help="run every MOS of the netlist at pre_layout=1, the bound of its layout capacitance")
    args = parser.parse_args(argv)
    if not os.environ.get("SIGNOFF_DIR"):
        if not args.netlist and not args.cell:
            parser.error("give --cell or --netlist")
        args.netlist = args.netlist or str(ROOT / "build" / "extracted" / f"{args.cell}.spice")

    try:
        if os.environ.get("SIGNOFF_DIR"):
            setting = signoff_setting()
        else:
            setting = own_setting(args, Path(args.deck))
        found = run(args.deck, *setting, layout_bound=args.layout_bound)
    except (BenchError, spice.SpiceError, spice.CornerError, stress.StressError, kit.KitError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Report figures and simulator time
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time, reference and bench: {used.ru_utime + used.ru_stime:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
