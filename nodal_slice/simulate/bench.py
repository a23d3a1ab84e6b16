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
from . import spice, stress

CELL = "fsinv_x4"
ROOT = spice.ROOT
LOAD_FIXTURE = Path("benches") / "fixtures" / "pgate_load.sp"
DEFAULT_NETLIST = Path("build") / "extracted" / f"{CELL}.spice"

# Truncation error tolerance of every bench, with 50 ps steps at most
# The time-step study (python -m nodal_slice.timestep) gives each figure's
# move from a 2 ps run.
TRTOL = 1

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


def control_block(lines):
    """Line numbers of the deck's .control and .endc."""
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchError(f"deck needs exactly one .control block closed by .endc "
                         f"(found {len(starts)} .control, {len(ends)} .endc)")
    return starts[0], ends[0]


def printed(deck_text):
    """Names on the print lines of the deck's .control block."""
    lines = deck_text.splitlines()
    start, end = control_block(lines)
    names = []
    for line in lines[start + 1:end]:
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


def compose(deck_text, includes, control_lines):
    """Title line, includes, then the deck's body with the stress lines before .endc."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("deck has no title line")
    start, end = control_block(lines)

    # Insert after the last transient
    commands = [line.split()[0].lower() for line in lines[start + 1:end] if line.split()]
    if "tran" not in commands:
        raise BenchError("deck's .control block runs no tran")
    body = lines[1:end] + list(control_lines) + lines[end:]

    # Solve with KLU
    # With a 0 V source in every npn13G2 lead, Sparse 1.3 failed the operating
    # point of some runs at ss (NaN in the npn13G2 thermal node), and with more
    # Newton steps it returned one that left a private collector node 0.33 V
    # off IOVDD. KLU solved the same runs with every lead on its net.
    head = [lines[0]] + [f".include {Path(path).resolve()}" for path in includes]
    head += [".option klu", f".option trtol={TRTOL:g}"]
    return "\n".join(head + body) + "\n"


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


def run(deck, corner, header, netlist, folder):
    """Compose, run and judge one bench; return its figures and the stress record's."""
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
        text = reduce.parallel(netlist.read_text())
    except NetlistError as error:
        raise BenchError(f"{netlist}: {error}") from error
    inst = stress.instrument(text, CELL)
    cell = folder / f"{CELL}.stress.spice"
    cell.write_text(inst.text)
    where = stress.instances(deck_text, inst)

    # Find turn-on and thresholds
    print(f"reference run at {corner.tag}", flush=True)
    reference = stress.reference(corner, folder, inst)

    # Run the bench
    print(f"running {deck.stem} at {corner.tag} in {folder}", flush=True)
    control = stress.control(inst, where, "stress.data").splitlines()
    text = compose(deck_text, [header, *fixtures(), cell], control)
    log = spice.run(text, folder)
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
    parser = argparse.ArgumentParser(description=f"Run a bench of {CELL} with its stress record.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--netlist", default=str(ROOT / DEFAULT_NETLIST))
    parser.add_argument("--folder")
    args = parser.parse_args(argv)

    try:
        if os.environ.get("SIGNOFF_DIR"):
            setting = signoff_setting()
        else:
            setting = own_setting(args, Path(args.deck))
        found = run(args.deck, *setting)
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
