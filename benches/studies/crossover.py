#!/usr/bin/env python3
# Crossover load of two rise_load.sp runs

import re
import sys

FIGURE = re.compile(r"^rise50_c(\d+) = (\S+)$", re.MULTILINE)


def sweep(path):
    """Rise to 50 % against load (pF) from the printed figures of a run."""
    found = {int(step) / 10: float(value) for step, value in FIGURE.findall(open(path).read())}
    if len(found) != 15:
        raise SystemExit(f"{path}: {len(found)} of the 15 sweep points printed")
    return found


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossover.py BICMOS_LOG CMOS_LOG")
    bicmos, cmos = sweep(sys.argv[1]), sweep(sys.argv[2])
    loads = sorted(bicmos)

    # Find the first sign change of the CMOS lead
    for low, high in zip(loads, loads[1:]):
        before, after = cmos[low] - bicmos[low], cmos[high] - bicmos[high]
        print(f"{low:.1f} pF: BiCMOS {bicmos[low]:.4f} ns, CMOS {cmos[low]:.4f} ns", flush=True)
        if before < 0 <= after:
            load = low + (high - low) * -before / (after - before)
            print(f"crossover {load:.4f} pF, linear between {low:.1f} and {high:.1f} pF")
            return 0
    print("no crossover between 0.1 and 1.5 pF")
    return 1


if __name__ == "__main__":
    sys.exit(main())
