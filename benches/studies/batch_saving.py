#!/usr/bin/env python3
# Batched characterisation runs: cost and figures

import argparse
import json
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

from nodal_slice import tables
from nodal_slice.characterise import deck, liberty, run
from nodal_slice.simulate import deck as builder
from nodal_slice.simulate import spice
from nodal_slice.views import liberty_read

ROOT = Path(__file__).resolve().parent.parent.parent

# Settings: points a process, the window of each edge, and the step limit
SETTINGS = {
    "single_fixed": (False, 8.0, 0.0, None),
    "batch_fixed": (True, 8.0, 0.0, None),
    "single_load": (False, deck.WINDOW_BASE, deck.WINDOW_PER_PF, None),
    "batch_load": (True, deck.WINDOW_BASE, deck.WINDOW_PER_PF, None),
    "fine_fixed": (True, 8.0, 0.0, "2p"),
}


def batches_of(batched):
    """Batches of one slew and every load, or of one point each."""
    original = deck.batches

    def split(cell, info):
        found = original(cell, info)
        if batched:
            return found
        return [deck.Batch(item.cell, item.arc, item.slew, (load,)) for item in found for load in item.loads]
    return split


def characterise(name, cells, table, jobs):
    """Every corner under one setting; returns its cost and the library folder."""
    batched, base, per_pf, step = SETTINGS[name]
    saved = (deck.batches, deck.WINDOW_BASE, deck.WINDOW_PER_PF, builder.SETTINGS["characterise"])
    deck.batches, deck.WINDOW_BASE, deck.WINDOW_PER_PF = batches_of(batched), base, per_pf
    if step:
        builder.SETTINGS["characterise"] = replace(saved[3], max_step=step)
    out = ROOT / "build" / "studies" / "batch_saving" / name
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("extracted", "lef"):
        link = out / folder
        if not link.exists():
            link.symlink_to(ROOT / "build" / folder)
    cost = {"runs": 0, "points": 0, "cpu_s": 0.0}
    try:
        for corner_name in run.SIGNOFF_CORNERS:
            corner = spice.corners()[corner_name]
            library, runs, points, cpu, _, _ = run.characterise_corner(corner, cells, table, out, jobs)
            liberty.write(out / "lib" / f"{library.name}.lib", library)
            cost["runs"] += runs
            cost["points"] += points
            cost["cpu_s"] += cpu
    finally:
        deck.batches, deck.WINDOW_BASE, deck.WINDOW_PER_PF, builder.SETTINGS["characterise"] = saved
    return cost, out / "lib"


def moves(reference, trial):
    """Largest move of each kind of table entry between two library folders."""
    found = {}
    for path in sorted(reference.glob("*.lib")):
        first, second = liberty_read.read(path), liberty_read.read(trial / path.name)
        for cell in first.find("cell"):
            other = second.find("cell", cell.args[0])
            for pin in cell.find("pin"):
                for index, timing in enumerate(pin.find("timing")):
                    partner = other.find("pin", pin.args[0]).find("timing")[index]
                    for group in timing.groups:
                        a = liberty_read.read_table(group)
                        b = liberty_read.read_table(partner.find(group.kind)[0])
                        move = max(abs(b[key] - a[key]) for key in a) * 1e3
                        found[f"{group.kind} (ps)"] = max(found.get(f"{group.kind} (ps)", 0.0), move)
                for index, power in enumerate(pin.find("internal_power")):
                    partner = other.find("pin", pin.args[0]).find("internal_power")[index]
                    for group in power.groups:
                        a = liberty_read.read_table(group)
                        b = liberty_read.read_table(partner.find(group.kind)[0])
                        move = max(abs(b[key] - a[key]) / abs(a[key]) for key in a) * 100
                        found[f"{group.kind} (%)"] = max(found.get(f"{group.kind} (%)", 0.0), move)
                for key in ("rise_capacitance", "fall_capacitance"):
                    if key in pin.attributes:
                        a = float(pin.attributes[key])
                        b = float(other.find("pin", pin.args[0]).attributes[key])
                        found[f"{key} (%)"] = max(found.get(f"{key} (%)", 0.0), abs(b - a) / a * 100)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cost of the characterisation with and without batched runs "
                                                 "and load-following windows.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--settings", nargs="+", default=list(SETTINGS), choices=list(SETTINGS),
                        help="settings to run; the first is the reference of the moves")
    arguments = parser.parse_args(argv)
    table = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())
    cells = sorted(table)
    results = {}
    for name in arguments.settings:
        print(f"characterising under {name}", flush=True)
        results[name] = characterise(name, cells, table, arguments.jobs)
    reference = results[arguments.settings[0]][1]
    print(f"\n{'setting':14} {'runs':>5} {'points':>6} {'CPU s':>7}  largest move from {arguments.settings[0]}")
    for name, (cost, folder) in results.items():
        found = moves(reference, folder)
        text = ", ".join(f"{key} {value:.3g}" for key, value in found.items() if value > 0) or "none"
        print(f"{name:14} {cost['runs']:5d} {cost['points']:6d} {cost['cpu_s']:7.1f}  {text}")
    summary = {name: cost for name, (cost, _) in results.items()}
    (ROOT / "build" / "studies" / "batch_saving" / "cost.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(f"table points a corner: {len(tables.points())} a cell and arc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
