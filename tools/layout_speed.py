# Layout speed benchmark

import argparse
import sys
import time
import tomllib
from pathlib import Path

from nodal_slice import build, place

# Cells of the library and the router cases
SETS = (("cell", "cells"), ("case", "tests/cases/router"))


def cells_and_cases(root, names=()):
    """(kind, name, folder) of every cell and router case, or of those named."""
    found = []
    for kind, folder in SETS:
        for name in tomllib.loads((root / folder / "cells.toml").read_text()):
            if not names or name in names:
                found.append((kind, name, root / folder))
    return found


def timed_search(name, root, folder, moves):
    """Synthesise one cell; CPU seconds in all, in the search, in the search's full routes, and their count."""
    spent = {"route": 0.0, "search": 0.0, "routes": 0, "searching": False}
    evaluate = build.evaluate

    # Time only the routes made inside the search, not the baseline's
    def timing_evaluate(*arguments):
        inner = evaluate(*arguments)

        def depth(placement):
            if not spent["searching"]:
                return inner(placement)
            start = time.process_time()
            try:
                return inner(placement)
            finally:
                spent["route"] += time.process_time() - start
                spent["routes"] += 1
        return depth

    search = place.search

    def timing_search(*arguments):
        start = time.process_time()
        spent["searching"] = True
        try:
            return search(*arguments)
        finally:
            spent["searching"] = False
            spent["search"] = time.process_time() - start

    build.evaluate, place.search = timing_evaluate, timing_search
    try:
        start = time.process_time()
        result = build.synthesise(name, root, folder, moves=moves)
        total = time.process_time() - start
    finally:
        build.evaluate, place.search = evaluate, search
    return result, total, spent["search"], spent["route"], spent["routes"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the layout of every cell and router case on one core.")
    parser.add_argument("names", nargs="*", help="cells or cases (default: all)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--moves", type=int, default=build.MOVES, help=f"placer moves (default {build.MOVES})")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)

    # Cells and cases in their folders
    jobs = cells_and_cases(root, arguments.names)
    if not jobs:
        print("layout_speed: no such cell or case", file=sys.stderr)
        return 1

    # One synthesis at a time, in this process
    print("| kind | name | CPU s | moves | routed | failures | route ms | move ms | depth um | baseline um | ratio |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for kind, name, folder in jobs:
        try:
            result, total, searching, routing, routes = timed_search(name, root, folder, arguments.moves)
        except (place.PlaceError, build.BuildError) as error:
            print(f"| {kind} | {name} | failed: {error} |||||||||", flush=True)
            continue
        tally = result.tally
        move = (searching - routing) / (tally.moves + 1)
        print(f"| {kind} | {name} | {total:.1f} | {tally.moves} | {tally.routed} | {tally.route_failures} | "
              f"{1e3 * routing / max(routes, 1):.1f} | {1e3 * move:.1f} | {result.depth:g} | {result.baseline_depth:g} | "
              f"{100 * result.depth / result.baseline_depth:.1f} % |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
