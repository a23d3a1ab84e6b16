#!/usr/bin/env python3
# Depth of a CMOS yardstick inverter

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
DEPTH = re.compile(r"^\s*depth ([\d.]+) um", re.MULTILINE)

HEAD = """\
* cinv_yard_{tag}: hv CMOS inverter, pmos {wp:g} um and nmos {wn:g} um, for the yardstick study
* A yardstick, not a library cell. It carries the name and ports of
* fsinv_x4 so that the benches, wire_current and the build run it unchanged.
* Each device is split into equal parallel instances, so that the placer
* can spread them over more than one band.
.subckt fsinv_x4 A Y IOVDD IOVSS
"""


def fingers(width):
    """Fewest fingers of at most 4.5 um."""
    return max(1, -int(-width // 4.5))


def netlist_text(tag, wp, wn, parts_p, parts_n):
    """Netlist of the inverter with each device split into equal instances."""
    lines = [HEAD.format(tag=tag, wp=wp, wn=wn), "* Pull up"]
    for i in range(parts_p):
        width = wp / parts_p
        lines.append(f"XMP{i + 1} Y A IOVDD IOVDD sg13_hv_pmos w={width:g}u l=0.45u ng={fingers(width)} m=1")
    lines += ["", "* Pull down"]
    for i in range(parts_n):
        width = wn / parts_n
        lines.append(f"XMN{i + 1} Y A IOVSS IOVSS sg13_hv_nmos w={width:g}u l=0.45u ng={fingers(width)} m=1")
    lines += ["", ".ends fsinv_x4", ""]
    return "\n".join(lines)


def run(command):
    print("running " + " ".join(str(part) for part in command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        sys.stderr.write(done.stdout + done.stderr)
        raise SystemExit(f"failed: {command[2]} (exit {done.returncode})")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description="Lay out a CMOS inverter as a slice and print its depth.")
    parser.add_argument("wp", type=float, help="pmos width (um)")
    parser.add_argument("--wn", type=float, help="nmos width (um, default half the pmos)")
    parser.add_argument("--parts-p", type=int, default=1, help="parallel pmos instances")
    parser.add_argument("--parts-n", type=int, default=1, help="parallel nmos instances")
    parser.add_argument("--netlist", help="use this netlist instead of writing one")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    wn = arguments.wn if arguments.wn else arguments.wp / 2
    tag = f"p{arguments.wp:g}x{arguments.parts_p}_n{wn:g}x{arguments.parts_n}"
    folder = Path("build") / "yard" / "depth" / tag
    out = Path("build") / "yard" / "depth" / f"{tag}_out"
    (ROOT / folder).mkdir(parents=True, exist_ok=True)

    # Write the candidate's netlist and cell entry
    netlist = ROOT / folder / "fsinv_x4.spice"
    if arguments.netlist:
        shutil.copyfile(arguments.netlist, netlist)
    else:
        netlist.write_text(netlist_text(tag, arguments.wp, wn, arguments.parts_p, arguments.parts_n))
    shutil.copyfile(ROOT / "cells" / "cells.toml", ROOT / folder / "cells.toml")

    # Generate the terminal currents
    currents = run([PYTHON, "-m", "nodal_slice.simulate.wire_current", "fsinv_x4", "--jobs", str(arguments.jobs),
                    "--netlists", str(folder), "--out", str(out)])
    print(currents.strip().splitlines()[-1], flush=True)

    # Lay out and read the depth from the report
    run([PYTHON, "-m", "nodal_slice.build", "--out", str(out), "--netlists", str(folder), "--layout-only",
         "fsinv_x4"])
    report = (ROOT / out / "reports" / "fsinv_x4.place.txt").read_text()
    match = DEPTH.search(report)
    if not match:
        raise SystemExit(f"{tag}: no depth line in {out}/reports/fsinv_x4.place.txt")
    print(report, flush=True)
    print(f"{tag}: depth {match.group(1)} um", flush=True)


if __name__ == "__main__":
    main()
