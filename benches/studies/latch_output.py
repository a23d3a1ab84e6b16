#!/usr/bin/env python3
# Output stage of latch_core against a hand calculation

import argparse
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from nodal_slice import netlist  # noqa: E402
from nodal_slice.simulate import sequence, spice  # noqa: E402
from nodal_slice.simulate import wire_current as wc  # noqa: E402

CASES = ROOT / "tests" / "cases" / "router"
CELL = "latch_core"
PULL_UP = "XMPO"
PULL_DOWN = "XMNO"


def edge_charges(time, output, pull_up, pull_down, windows, vdd):
    """Charge through the idle device of the output stage at each output edge, ([rise], [fall]) in C.

    On a rising edge the pull-down carries no load charge, only the current
    through both devices and what the gate couples; on a falling edge the
    pull-up does. windows are (begin, end) in s, one output edge at most each.
    """
    rises, falls = [], []
    for begin, end in windows:
        before, after = np.interp([begin, end], time, output) > vdd / 2
        count = sequence.edges(time, output, vdd, begin, end)
        if count > 1:
            raise SystemExit(f"{count} output edges in {begin * 1e9:.4g} ns to {end * 1e9:.4g} ns")
        if count == 0:
            continue
        idle, found = (pull_down, rises) if after and not before else (pull_up, falls)
        charge, _ = wc.absolute_integral(time, idle, begin, end)
        found.append(charge)
    return rises, falls


def main(argv=None):
    parser = argparse.ArgumentParser(description="One latch_core sequence run, its output charge by hand.")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--vdd", type=float, default=3.6)
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--load", type=float, default=1.008, help="pF")
    parser.add_argument("--slew", type=float, default=0.02, help="ns")
    parser.add_argument("--folder", default="build/studies/latch_output")
    arguments = parser.parse_args(argv)

    # Run the sequence once, waveforms kept
    info = tomllib.loads((CASES / "cells.toml").read_text())[CELL]
    cell = netlist.read(CASES / f"{CELL}.spice", CELL)
    probed = wc.probe_terminals((CASES / f"{CELL}.spice").read_text(), cell)
    steps = wc.stepped(CELL, info)
    run = wc.Run(CELL, steps, spice.corners()[arguments.corner].at(arguments.vdd, arguments.temp),
                 arguments.slew, arguments.load)
    print(f"running {run.label()}", flush=True)
    folder = ROOT / arguments.folder / run.folder_name
    found, _ = wc.run_one(run, cell, info, probed, None, None, folder, keep_waveforms=True)

    # Read the measured pass
    currents = {terminal.key: terminal.current for terminal in probed.terminals}
    names = ["v(q)", currents[f"{PULL_UP}.S"], currents[f"{PULL_DOWN}.S"]]
    columns = spice.read_wrdata(folder / wc.WAVEFORMS, names)
    time = columns["time"]
    first = len(steps.steps) * (sequence.PASSES - 1)
    windows = sequence.in_seconds(sequence.windows(steps, wc.START)[first:], time[-1])
    begin, end = windows[0][0], windows[-1][1]
    inside = (time >= begin) & (time <= end)
    edges = found["port.Q"]["edges"]

    # Compare with the load's charge and the idle device's charge
    vdd, load = arguments.vdd, arguments.load * 1e-12
    hand = 2 * load * vdd * wc.RATE
    travel = load * np.sum(np.abs(np.diff(columns["v(q)"][inside]))) / edges * 2 * wc.RATE
    rises, falls = edge_charges(time, columns["v(q)"], columns[names[1]], columns[names[2]], windows, vdd)
    crossing = (np.mean(rises) + np.mean(falls)) * wc.RATE
    print(f"output edges in the measured pass: {edges} ({len(rises)} rising, {len(falls)} falling)")
    print(f"port.Q mean {found['port.Q']['mean'] * 1e3:.4f} mA; 2 C V f {hand * 1e3:.4f} mA; "
          f"C x travel per edge x 2 f {travel * 1e3:.4f} mA")
    print(f"idle charge per rising edge ({PULL_DOWN}.S) {np.mean(rises) * 1e15:.1f} fC, "
          f"per falling edge ({PULL_UP}.S) {np.mean(falls) * 1e15:.1f} fC")
    for device in (PULL_UP, PULL_DOWN):
        mean = found[f"{device}.S"]["mean"]
        print(f"{device}.S mean {mean * 1e3:.4f} mA; C V f + idle charges x f "
              f"{(hand / 2 + crossing) * 1e3:.4f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
