# Placer depth against move count

import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nodal_slice import build, place

import layout_speed

# Move counts of the curve
COUNTS = (200, 1000, 5000, 20000)


def curve(name, root, folder, counts):
    """Best depth, baseline and CPU time at each count, from one search as long as the greatest.

    The search draws its moves from one seeded stream, so its best after n
    moves is the result of a search of n moves.
    """
    setup = build.set_up(name, root, folder)
    score = build.evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    bound = build.estimate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    points = {}
    start = time.process_time()

    def progress(move, best, depth):
        if move in counts:
            spent = time.process_time() - start
            points[move] = (depth, dict(best.fingers), spent)

    _, _, tally = place.search(setup.rules, setup.space, setup.template, setup.cell, score, max(counts), build.SEED,
                               setup.sizing, bound, progress)
    rows = []
    for count in counts:
        depth, fingers, spent = points[count]
        rows.append((count, depth, build.baseline_depth(setup, fingers), spent))
    return name, rows, tally


def run(jobs, counts, workers):
    """Every curve, one process a cell."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [(kind, pool.submit(curve, name, root, folder, counts)) for kind, name, root, folder in jobs]
        return [(kind,) + future.result() for kind, future in futures]


def table(results):
    lines = ["| kind | name | moves | depth um | baseline um | ratio | CPU s | ms a move |",
             "|---|---|---|---|---|---|---|---|"]
    for kind, name, rows, _ in results:
        for count, depth, base, spent in rows:
            lines.append(f"| {kind} | {name} | {count} | {depth:g} | {base:g} | {100 * depth / base:.1f} % | "
                         f"{spent:.1f} | {1e3 * spent / count:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Depth of every cell and router case against the placer's move count.")
    parser.add_argument("names", nargs="*", help="cells or cases (default: all)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--counts", type=int, nargs="+", default=list(COUNTS), help="move counts")
    parser.add_argument("--jobs", type=int, default=1, help="cells searched at once, one process each")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1 or any(count < 1 for count in arguments.counts):
        parser.error("--jobs and every count must be at least 1")
    root = Path(arguments.root)

    # Cells and cases in their folders
    jobs = [(kind, name, root, folder) for kind, name, folder in layout_speed.cells_and_cases(root, arguments.names)]
    if not jobs:
        print("search_study: no such cell or case", file=sys.stderr)
        return 1
    print(f"searching {len(jobs)} cells and cases to {max(arguments.counts)} moves", flush=True)
    print(table(run(jobs, sorted(set(arguments.counts)), arguments.jobs)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
