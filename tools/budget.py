# Run budget of the library

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# CI limit of the project, and the cores of a CI machine
CI_MINUTES = 60
CI_CORES = 2

# Table sizes of the characteriser
TABLE_POINTS = 25
CONSTRAINT_POINTS = 4
SEARCH_STEPS = 6
CORNERS = 3

CPU_LINE = re.compile(r"^ngspice CPU time, reference and bench: ([0-9.]+) s$", re.MULTILINE)


class BudgetError(RuntimeError):
    """A measured cost is missing or cannot be read."""


@dataclass(frozen=True)
class Planned:
    arcs: int
    constraints: int
    pulses: int
    stage: bool

    def characterisation_runs(self):
        """Runs of one corner: each arc point gives both edges, each constraint both data edges."""
        return (self.arcs * TABLE_POINTS + self.constraints * 2 * CONSTRAINT_POINTS * SEARCH_STEPS
                + self.pulses * SEARCH_STEPS + 1)


# Cells of the plan: delay arcs, constraints (setup, hold, recovery, removal), pulse-width searches, fs stage
PLAN = {
    "fsinv_x4": Planned(1, 0, 0, True),
    "dlhq_fs": Planned(2, 2, 1, True),
    "lgcp_fs": Planned(1, 2, 1, True),
    "clkmux2_fs": Planned(4, 0, 0, True),
    "dllrq_fs": Planned(3, 4, 2, True),
    "slgcp_fs": Planned(1, 4, 1, True),
    "clkmux2l_fs": Planned(2, 4, 2, True),
    "fsnand2_x4": Planned(2, 0, 0, True),
    "fsnand2nf_x4": Planned(2, 0, 0, True),
    "cinv_x4": Planned(1, 0, 0, False),
    "dlhq_cm": Planned(2, 2, 1, False),
    "lgcp_cm": Planned(1, 2, 1, False),
    "clkmux2_cm": Planned(4, 0, 0, False),
}

# Benches that need the npn13G2 stage
STAGE_BENCHES = {"stress_index", "fast_step"}

# Stage times that make writes, a name and whole seconds a line; the last line of a stage counts
STAGES = "build/stages.tsv"

# Growth of each stage with the plan
# A stage run once per cell spreads over the CI cores; a fixed one runs once.
# Characterisation and the spec benches are projected from their CPU time.
PER_CELL_STAGES = {"layout", "extraction"}
FIXED_STAGES = {"unit tests", "case layouts", "cases signoff run"}

# Checks of a signoff run: once per cell, by timing arc, or per fault
PER_CELL_CHECKS = {"drc", "lvs", "pex", "lef", "original", "logic", "liberty", "rebuilt"}
ARC_CHECKS = {"arcs"}
FAULT_CHECKS = {"faults"}
# The five built faults and plan:fault:mux_swap
PLANNED_FAULTS = 6


def characterisation_cost(folder):
    """Table points and CPU seconds of every corner the characteriser wrote a cost for.

    The characteriser runs several points in one ngspice process, so the cost
    is taken per point, with each corner's stress reference runs spread over
    its points."""
    files = sorted(Path(folder).glob("*/cost.json"))
    if not files:
        raise BudgetError(f"no characterisation cost under {folder}; run the characteriser first")
    runs, cpu = 0, 0.0
    for path in files:
        try:
            cost = json.loads(path.read_text())
            runs += int(cost["points"])
            cpu += float(cost["cpu_s"])
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"{path}: not a characterisation cost ({error})") from error
    if runs < 1 or cpu <= 0:
        raise BudgetError(f"{folder}: {runs} points and {cpu} s CPU cannot give a cost per point")
    return runs, cpu


def bench_costs(folder, benches):
    """CPU seconds of every run of each bench, from the runner's log in each run folder."""
    found = {}
    for bench in benches:
        logs = sorted((Path(folder) / bench).glob("*/command.log"))
        if not logs:
            raise BudgetError(f"no run of bench {bench} under {folder}")
        for log in logs:
            matches = CPU_LINE.findall(log.read_text())
            if len(matches) != 1:
                raise BudgetError(f"{log}: {len(matches)} CPU time lines, expected one")
            found.setdefault(bench, []).append(float(matches[0]))
    return found


def check_seconds(report):
    """Wall seconds of each check of a signoff report."""
    return read_report(report)[0]


def read_report(report):
    """Wall seconds of each check of a signoff report, and its fault count."""
    path = Path(report)
    if not path.is_file():
        raise BudgetError(f"signoff report missing: {path}")
    try:
        checks = json.loads(path.read_text())["checks"]
        seconds = {name: float(entry["seconds"]) for name, entry in checks.items()}
        faults = len(checks["faults"].get("items", [])) if "faults" in checks else 0
        return seconds, faults
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise BudgetError(f"{path}: not a signoff report ({error})") from error


def stage_seconds(path):
    """Wall seconds of each stage that make timed."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"stage times missing: {path}; run make check")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        name, _, text = line.rpartition("\t")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise BudgetError(f"{path} line {number}: not a stage and its seconds ({line!r})") from error
        if not name or found[name] < 0:
            raise BudgetError(f"{path} line {number}: not a stage and its seconds ({line!r})")
    wanted = PER_CELL_STAGES | FIXED_STAGES
    missing = sorted(wanted - set(found))
    if missing:
        raise BudgetError(f"{path}: no time for {', '.join(missing)}")
    return found


def arc_units(cell):
    """Timing arcs, constraints and pulse widths: what the arcs check simulates for a cell."""
    return cell.arcs + cell.constraints + cell.pulses


def whole_ci(stages, checks, faults, measured_cells, characterisation, bench_cpu, plan=PLAN):
    """Projected wall seconds of each CI stage on the CI cores, for the plan."""
    cells = len(plan)
    built = [PLAN[name] for name in measured_cells]
    if not built:
        raise BudgetError("no measured cell of the plan")
    units = sum(arc_units(cell) for cell in plan.values()) / sum(arc_units(cell) for cell in built)
    out = {}
    for name, wall in stages.items():
        if name in PER_CELL_STAGES:
            out[name] = wall / len(built) * cells / CI_CORES
        elif name in FIXED_STAGES:
            out[name] = wall
    out["characterisation"] = characterisation / CI_CORES
    out["signoff benches"] = bench_cpu / CI_CORES
    for name, wall in checks.items():
        if name == "spec":
            continue
        if name in PER_CELL_CHECKS:
            wall *= cells / len(built)
        elif name in ARC_CHECKS:
            wall *= units
        elif name in FAULT_CHECKS:
            if faults < 1:
                raise BudgetError("the signoff report lists no fault")
            wall *= PLANNED_FAULTS / faults
        out[f"signoff {name}"] = wall
    return out


def projection(run_cost, benches, plan=PLAN):
    """CPU seconds of characterisation and benches for every planned cell."""
    runs = sum(cell.characterisation_runs() for cell in plan.values()) * CORNERS
    characterisation = runs * run_cost
    per_cell = {bench: sum(values) for bench, values in benches.items()}
    bench_cpu = sum(cost for bench, cost in per_cell.items() if bench not in STAGE_BENCHES) * len(plan)
    bench_cpu += sum(cost for bench, cost in per_cell.items() if bench in STAGE_BENCHES) * sum(
        1 for cell in plan.values() if cell.stage)
    return runs, characterisation, bench_cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measured run costs and the CI projection for the planned cells.")
    parser.add_argument("--characterise", default="build/characterise")
    parser.add_argument("--signoff", default="build/signoff/nodal-slice")
    parser.add_argument("--stages", default=STAGES)
    parser.add_argument("--cells", nargs="+", default=["fsinv_x4"], help="cells the measured run built")
    arguments = parser.parse_args(argv)
    signoff = Path(arguments.signoff)
    try:
        unknown = [cell for cell in arguments.cells if cell not in PLAN]
        if unknown:
            raise BudgetError(f"not in the plan: {', '.join(unknown)}")
        char_runs, char_cpu = characterisation_cost(arguments.characterise)
        stages = stage_seconds(arguments.stages)
        seconds, faults = read_report(signoff / "report.json")
        names = sorted(path.name for path in (signoff / "spec").iterdir() if path.is_dir()) \
            if (signoff / "spec").is_dir() else []
        if not names:
            raise BudgetError(f"no bench runs under {signoff / 'spec'}")
        benches = bench_costs(signoff / "spec", names)
    except (BudgetError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Print the measured costs
    run_cost = char_cpu / char_runs
    print(f"{'item':28s} {'runs':>6s} {'CPU a run (s)':>14s} {'CPU (s)':>9s}")
    print(f"{'characterisation points':28s} {char_runs:6d} {run_cost:14.2f} {char_cpu:9.1f}")
    for bench, values in sorted(benches.items()):
        print(f"{'bench ' + bench:28s} {len(values):6d} {sum(values) / len(values):14.2f} {sum(values):9.1f}")
    for name, wall in sorted(seconds.items()):
        if wall >= 1:
            print(f"{'signoff check ' + name:28s} {'':6s} {'':14s} {wall:9.1f} wall")

    for name, wall in stages.items():
        print(f"{'stage ' + name:28s} {'':6s} {'':14s} {wall:9.1f} wall")

    # Project the planned cells
    runs, characterisation, bench_cpu = projection(run_cost, benches)
    try:
        parts = whole_ci(stages, seconds, faults, arguments.cells, characterisation, bench_cpu)
    except BudgetError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"{'projected stage':28s} {'min on ' + str(CI_CORES) + ' cores':>16s}")
    for name, wall in sorted(parts.items(), key=lambda item: -item[1]):
        if wall >= 30:
            print(f"{name:28s} {wall / 60:16.1f}")
    minutes = sum(parts.values()) / 60
    print(f"plan of {len(PLAN)} cells at {CORNERS} corners: {runs} characterisation points, "
          f"{characterisation / 60:.0f} CPU min; benches {bench_cpu / 60:.0f} CPU min; "
          f"all of CI {minutes:.0f} min on {CI_CORES} cores against {CI_MINUTES} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
