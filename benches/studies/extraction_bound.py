#!/usr/bin/env python3
# Extraction bound of pre_layout

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from nodal_slice.netlist import NetlistError  # noqa: E402
from nodal_slice.simulate.extraction import layout_bound  # noqa: E402

PYTHON = ROOT / "build" / "venv" / "bin" / "python"
FOLDER = Path("build") / "studies" / "extraction_bound"
EXTRACTED = Path("build") / "extracted" / "fsinv_x4.spice"
BOUND = FOLDER / "fsinv_x4_pre_layout1.spice"
NETLISTS = {"extracted": EXTRACTED, "pre_layout=1": BOUND, "schematic": Path("cells") / "fsinv_x4.spice"}
CORNERS = ("tt", "ss", "ff")

# Decks and the figures taken from each
DECKS = {
    "benches/studies/pin_cap_extracted.sp": (("cap_pin", "fF"), ("cap_fall", "fF"), ("cap_rise", "fF"),
                                             ("q_fall", "fC"), ("q_rise", "fC")),
    "benches/rise90.sp": (("t_rise90", "ns"),),
    "benches/studies/refload_delay.sp": (("t_rise50", "ns"), ("t_fall50", "ns")),
}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def commit():
    """Short commit of the tree, marked when it holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise RuntimeError("git cannot name the commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_bound():
    """Write the pre_layout=1 copy of the extracted netlist."""
    source = ROOT / EXTRACTED
    if not source.is_file():
        raise RuntimeError(f"{EXTRACTED} missing: run make, then signoff extract signoff/nodal-slice.toml")
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    try:
        (ROOT / BOUND).write_text(layout_bound(source.read_text()))
    except NetlistError as error:
        raise RuntimeError(f"{EXTRACTED}: {error}") from error
    print(f"wrote {BOUND}", flush=True)


def run(deck, netlist, corner):
    """One bench run through nodal_slice.simulate.bench; returns its figures."""
    label = netlist.replace("=", "")
    folder = ROOT / FOLDER / f"{Path(deck).stem}_{label}_{corner}"
    command = [str(PYTHON), "-m", "nodal_slice.simulate.bench", deck, "--corner", corner,
               "--netlist", str(NETLISTS[netlist]), "--folder", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"{Path(deck).stem} {netlist} {corner} failed, see {folder / 'bench.log'}")

    # Read the printed figures
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _ in DECKS[deck] if name not in found]
    if missing:
        raise RuntimeError(f"{Path(deck).stem} {netlist} {corner} printed no {', '.join(missing)}")
    print(f"done {Path(deck).stem} {netlist} {corner}", flush=True)
    return found


def main():
    parser = argparse.ArgumentParser(description="Pin A and reference-load timing of fsinv_x4 with the "
                                                 "extracted MOS at pre_layout=0 and at pre_layout=1.")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    arguments = parser.parse_args()

    # Write the bound netlist
    try:
        tree = commit()
        write_bound()
    except RuntimeError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Run every deck on every netlist
    work = [(deck, netlist, corner) for corner in arguments.corners for deck in DECKS for netlist in NETLISTS]
    results, failed = {}, []

    def attempt(item):
        try:
            results[item] = run(*item)
        except (RuntimeError, ValueError) as error:
            failed.append(str(error))
            print(f"FAIL {error}", flush=True)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        list(pool.map(attempt, work))

    # Tabulate by figure and corner
    print(f"\nfsinv_x4, benches through nodal_slice.simulate.bench, commit {tree}")
    print(f"{'figure':<36}{'corner':<8}" + "".join(f"{name:>14}" for name in NETLISTS) + f"{'bound/extr.':>13}")
    table = []
    for deck, figures in DECKS.items():
        for name, unit in figures:
            for corner in arguments.corners:
                values = [results.get((deck, netlist, corner), {}).get(name) for netlist in NETLISTS]
                cells = "".join(f"{value:>14.4g}" if value is not None else f"{'failed':>14}" for value in values)
                ratio = f"{values[1] / values[0]:>13.3f}" if None not in values[:2] and values[0] else f"{'':>13}"
                print(f"{Path(deck).stem + '.' + name + ' (' + unit + ')':<36}{corner:<8}{cells}{ratio}")
                table.append({"deck": deck, "figure": name, "unit": unit, "corner": corner,
                              **dict(zip(NETLISTS, values))})
    (ROOT / FOLDER / "figures.json").write_text(json.dumps({"commit": tree, "rows": table}, indent=1) + "\n")
    print(f"wrote {FOLDER / 'figures.json'}")

    if failed:
        print(f"FAIL {len(failed)} of {len(work)} runs", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
