#!/usr/bin/env python3
# npn13G2 current sharing runs

import argparse
import json
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PYTHON = ROOT / "build" / "venv" / "bin" / "python"
ICMAX_NX = 3.5

NETLISTS = {
    "none": "build/extracted/fsinv_x4.spice",
    "typ": "build/yard/npn_leads/fsinv_x4_typ.spice",
    "high": "build/yard/npn_leads/fsinv_x4_high.spice",
    "low": "build/yard/npn_leads/fsinv_x4_low.spice",
}
DECKS = ("fast_step", "stress_index")
CONDITIONS = (("ff", 3.6, -40), ("ff", 3.6, 125), ("tt", 3.3, 25))


def run(deck, lead, corner, vdd, temp):
    """One bench run through nodal_slice.simulate.bench; returns its run folder."""
    folder = ROOT / "build" / "yard" / "share" / f"{deck}_{lead}_{corner}_{vdd:g}V_{temp:g}C"
    command = [str(PYTHON), "-m", "nodal_slice.simulate.bench", f"benches/{deck}.sp", "--corner", corner,
               "--vdd", f"{vdd:g}", "--temp", f"{temp:g}", "--netlist", NETLISTS[lead], "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{deck} {lead} {corner} {vdd:g} V {temp:g} C failed, see {folder}/bench.log")
    print(f"done {deck} {lead} {corner} {vdd:g} V {temp:g} C", flush=True)
    return folder


def peaks(folder):
    """Peak collector current per Nx unit of each Nx = 2 device over the copies, with its copy."""
    record = json.loads((folder / "stress.json").read_text())
    found = {}
    for device in record["devices"]:
        if device["nx"] != 2:
            continue
        value = device["ic_peak_ma"] / device["nx"]
        name = device["device"]
        if name not in found or value > found[name][0]:
            found[name] = (value, device["instance"])
    if not found:
        raise RuntimeError(f"{folder}/stress.json holds no Nx = 2 npn13G2")
    return found


def main():
    parser = argparse.ArgumentParser(description="Peak IC per Nx unit of each npn13G2 with and without lead "
                                                 "resistance.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--leads", nargs="+", default=list(NETLISTS), choices=list(NETLISTS),
                        help="lead resistance sets to run (default: all)")
    parser.add_argument("--conditions", nargs="+", metavar="CORNER:VDD:TEMP",
                        help="conditions to run (default: ff 3.6 V -40 C and 125 C, tt 3.3 V 25 C)")
    arguments = parser.parse_args()
    conditions = CONDITIONS
    if arguments.conditions:
        conditions = []
        for text in arguments.conditions:
            corner, vdd, temp = text.split(":")
            conditions.append((corner, float(vdd), float(temp)))
    work = [(deck, lead, *condition) for condition in conditions for deck in DECKS for lead in arguments.leads]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        folders = list(pool.map(lambda item: run(*item), work))

    # Report each device against ICMAX
    over = []
    for (deck, lead, corner, vdd, temp), folder in zip(work, folders):
        for name, (value, copy) in sorted(peaks(folder).items()):
            mark = "over ICMAX" if value > ICMAX_NX else ""
            print(f"{deck} {corner} {vdd:g} V {temp:g} C leads {lead}: {name} {value:.3f} mA per Nx unit "
                  f"({copy}) {mark}".rstrip(), flush=True)
            if value > ICMAX_NX:
                over.append(f"{deck} {corner} {vdd:g} V {temp:g} C leads {lead} {name}")
    print(f"{len(over)} device runs over ICMAX ({ICMAX_NX} mA per Nx unit)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
