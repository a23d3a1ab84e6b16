#!/usr/bin/env python3
# Crossover load of fsinv_x4 and a CMOS yardstick

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
DECK = "benches/studies/rise_load.sp"
FIGURE = re.compile(r"^rise50_c(\d+) = (\S+)$", re.MULTILINE)
FIRST = re.compile(r"^rise50_cx1 = (\S+)$", re.MULTILINE)


def sweep(path):
    """Rise to 50 % against load (pF) from the printed figures of a run."""
    found = {int(step) / 10: float(value) for step, value in FIGURE.findall(Path(path).read_text())}
    if len(found) != 15:
        raise SystemExit(f"{path}: {len(found)} of the 15 sweep points printed")
    return found


def from_sweeps(bicmos_log, cmos_log):
    """Crossover by linear interpolation between two points of the sweep."""
    bicmos, cmos = sweep(bicmos_log), sweep(cmos_log)
    loads = sorted(bicmos)
    for low, high in zip(loads, loads[1:]):
        before, after = cmos[low] - bicmos[low], cmos[high] - bicmos[high]
        print(f"{low:.1f} pF: BiCMOS {bicmos[low]:.4f} ns, CMOS {cmos[low]:.4f} ns", flush=True)
        if before < 0 <= after:
            load = low + (high - low) * -before / (after - before)
            print(f"crossover {load:.4f} pF, linear between {low:.1f} and {high:.1f} pF")
            return 0
    print("no crossover between 0.1 and 1.5 pF")
    return 1


def first_rise(netlist, corner, load, folder):
    """Rise to 50 % of the first edge into a set load (ns)."""
    command = [str(PYTHON), "benches/plain.py", DECK, "--corner", corner, "--cell", str(netlist),
               "--set", f"cx={load:.4f}p", "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    match = FIRST.search(done.stdout)
    if done.returncode or not match:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"run failed: {netlist} at {corner}, {load:.4f} pF")
    return float(match.group(1))


def by_bisection(bicmos, cmos, corner, low, high, step, folder):
    """Crossover by bisection on the first rise into the set load."""
    def lead(load):
        tag = f"{corner}_{load:.4f}p"
        fast = first_rise(bicmos, corner, load, folder / f"bicmos_{tag}")
        slow = first_rise(cmos, corner, load, folder / f"cmos_{tag}")
        print(f"{load:.4f} pF: BiCMOS {fast:.5f} ns, CMOS {slow:.5f} ns", flush=True)
        return slow - fast

    # Check the bracket, then halve it
    if not lead(low) < 0 <= lead(high):
        print(f"no crossover between {low:g} and {high:g} pF")
        return 1
    while high - low > step:
        middle = (low + high) / 2
        if lead(middle) < 0:
            low = middle
        else:
            high = middle
    print(f"crossover between {low:.4f} and {high:.4f} pF")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Load above which fsinv_x4 rises to 50 % before a yardstick.")
    parser.add_argument("bicmos", help="rise_load.sp log of fsinv_x4, or its netlist with --bisect")
    parser.add_argument("cmos", help="rise_load.sp log of the yardstick, or its netlist with --bisect")
    parser.add_argument("--bisect", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="bisect between two loads (pF), running rise_load.sp with the set load")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--step", type=float, default=0.05, help="bisection resolution (pF)")
    parser.add_argument("--folder", default="build/yard/crossover")
    arguments = parser.parse_args()
    if arguments.bisect:
        low, high = arguments.bisect
        return by_bisection(arguments.bicmos, arguments.cmos, arguments.corner, low, high, arguments.step,
                            ROOT / arguments.folder)
    return from_sweeps(arguments.bicmos, arguments.cmos)


if __name__ == "__main__":
    sys.exit(main())
