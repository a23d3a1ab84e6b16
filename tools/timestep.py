# Time-step study of the characteriser and the benches

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import replace
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nodal_slice import reduce, tables
from nodal_slice.characterise import deck, logic
from nodal_slice.characterise import run as characterise_run
from nodal_slice.simulate import bench, spice, stress
from nodal_slice.simulate import deck as builder

ROOT = spice.ROOT
CELL = "fsinv_x4"

# Settings: maximum step and trtol, or None for the committed one
FINE = ("2p", 7)
BEFORE_CHARACTERISE = ("10p", 7)
BEFORE_BENCH = {"swing": "5p", "rise90": "5p", "monotonic": "5p", "stress_index": "5p", "fast_step": "10p"}
BENCHES = tuple(BEFORE_BENCH)
# Sweep steps of the stress reference (V) before
FINE_SWEEP = (0.0005, 0.001)

# Committed settings, put back before each run: a worker process keeps the
# module settings of the run it made before
COMMITTED = {"characterise": builder.SETTINGS["characterise"], "bench": builder.SETTINGS["bench"],
             "sweep": (stress.VBE_STEP, stress.VGS_STEP)}

# Table points: the four corners of the index and the Verilog entry
POINTS = [(min(tables.SLEWS), min(tables.LOADS)), (min(tables.SLEWS), max(tables.LOADS)),
          (max(tables.SLEWS), min(tables.LOADS)), (max(tables.SLEWS), max(tables.LOADS)),
          (tables.REFERENCE_SLEW, tables.REFERENCE_LOAD)]

TRAN = re.compile(r"^(\s*tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s*)$", re.IGNORECASE | re.MULTILINE)


class StudyError(RuntimeError):
    """A run of the study failed or gave other figures than its reference."""


def flat(found, prefix=""):
    """Numeric figures of a nested result, as dotted names."""
    out = {}
    for key, value in found.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            out.update(flat(value, name + "."))
        elif isinstance(value, (int, float)) and not isinstance(value, bool):
            out[name] = float(value)
    return out


def deviation(reference, trial):
    """Each figure's change from the reference: (absolute, relative)."""
    missing = sorted(set(reference) ^ set(trial))
    if missing:
        raise StudyError(f"figures in only one of the runs: {', '.join(missing[:5])}")
    out = {}
    for name, value in reference.items():
        other = trial[name]
        if not (math.isfinite(value) and math.isfinite(other)):
            raise StudyError(f"{name}: not a finite number ({value}, {other})")
        change = other - value
        out[name] = (change, change / abs(value) if value else (0.0 if not change else math.inf))
    return out


def worst(changes):
    """Largest absolute change of each figure over many runs, with its run and relative size."""
    found = {}
    for run, figures in changes.items():
        for name, (change, relative) in figures.items():
            if name not in found or abs(change) > abs(found[name][0]):
                found[name] = (change, relative, run)
    return found


def with_step(deck_text, max_step):
    """Deck text with the maximum step of its one tran line replaced."""
    text, count = TRAN.subn(lambda match: match.group(1) + max_step + match.group(3), deck_text)
    if count != 1:
        raise StudyError(f"deck has {count} tran lines with a maximum step, expected one")
    return text


# One run in a worker process
def committed():
    builder.SETTINGS["characterise"] = COMMITTED["characterise"]
    builder.SETTINGS["bench"] = COMMITTED["bench"]
    stress.VBE_STEP, stress.VGS_STEP = COMMITTED["sweep"]


class Ready:
    """A stress reference already at hand, as the batch runner takes it."""

    def __init__(self, reference):
        self.reference = reference

    def result(self):
        return self.reference


def characterise_point(corner, slew, load, setting, folder):
    committed()
    if setting is not None:
        builder.SETTINGS["characterise"] = replace(COMMITTED["characterise"], max_step=setting[0], trtol=setting[1])
        stress.VBE_STEP, stress.VGS_STEP = FINE_SWEEP
    table = tomllib.loads((ROOT / "cells" / "cells.toml").read_text())
    info = table[CELL]
    text = reduce.parallel((ROOT / "build" / "extracted" / f"{CELL}.spice").read_text())
    ports = spice.subckt_ports(text, CELL)
    inst = stress.instrument(text, CELL)
    ref = stress.reference(corner, folder, inst)
    arc = logic.arcs(info, CELL)[0]
    batch = deck.Batch(CELL, arc, slew, (load,))
    found = characterise_run.run_batch(corner, batch, info, ports, text, inst, Ready(ref), folder)[batch.points[0]]
    return flat({key: found[key] for key in ("delay", "transition", "energy", "capacitance", "stress")})


def bench_run(name, corner, setting, folder):
    committed()
    source = (ROOT / "benches" / f"{name}.sp").read_text()
    if setting is not None:
        source = with_step(source, setting[0])
        builder.SETTINGS["bench"] = replace(COMMITTED["bench"], trtol=setting[1])
        stress.VBE_STEP, stress.VGS_STEP = FINE_SWEEP
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(source)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    return flat(bench.run(path, corner, header, ROOT / "build" / "extracted" / f"{CELL}.spice", folder))


def reference_run(corner, steps, folder):
    committed()
    if steps is not None:
        stress.VBE_STEP, stress.VGS_STEP = steps
    inst = stress.instrument(reduce.parallel((ROOT / "build" / "extracted" / f"{CELL}.spice").read_text()), CELL)
    found = stress.reference(corner, folder, inst).to_json()
    out = {f"von_{nx}": value for nx, value in found["von"].items()}
    for name, pairs in found["thresholds"].items():
        out.update({f"vt_{name}_{bias:g}": value for bias, value in pairs})
    return out


def settings_of(kind, name=None):
    if kind == "reference":
        return {"fine": FINE_SWEEP, "before": FINE_SWEEP, "after": None}
    before = BEFORE_CHARACTERISE if kind == "point" else (BEFORE_BENCH[name], 7)
    return {"fine": FINE, "before": before, "after": None}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures at a fine step, the former step and the committed step.")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    parser.add_argument("--out", default="build/timestep")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    available = spice.corners()
    unknown = [name for name in arguments.corners if name not in available]
    if unknown:
        parser.error(f"unknown corner: {', '.join(unknown)}")

    # Every run of the study
    tasks = {}
    for name in arguments.corners:
        corner = available[name]
        for slew, load in POINTS:
            for label, setting in settings_of("point").items():
                run = (f"point {name} {slew:g} ns {load:g} pF", label)
                tasks[run] = (characterise_point, corner, slew, load, setting,
                              out / name / f"slew{slew:g}_load{load:g}" / label)
        for label, steps in settings_of("reference").items():
            tasks[(f"reference {name}", label)] = (reference_run, corner, steps, out / name / "reference" / label)
        for bench_name in BENCHES:
            for label, setting in settings_of("bench", bench_name).items():
                run = (f"{bench_name} {name}", label)
                tasks[run] = (bench_run, bench_name, corner, setting, out / name / bench_name / label)
    results = {}
    try:
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {run: pool.submit(*task) for run, task in tasks.items()}
            for run, future in futures.items():
                results[run] = future.result()
                print(f"{run[0]} {run[1]}: {len(results[run])} figures", flush=True)
        groups = sorted({run for run, _ in results})
        report = {}
        for label in ("before", "after"):
            changes = {group: deviation(results[(group, "fine")], results[(group, label)]) for group in groups}
            report[label] = {name: list(entry) for name, entry in worst(changes).items()}
    except (StudyError, bench.BenchError, characterise_run.CharacteriseError, spice.SpiceError, spice.CornerError,
            stress.StressError, OSError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    (out / "report.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"{'figure':40s} {'before':>12s} {'rel':>8s} {'after':>12s} {'rel':>8s}  run of the larger")
    for name in sorted(report["after"]):
        before, after = report["before"][name], report["after"][name]
        run = after[2] if abs(after[0]) >= abs(before[0]) else before[2]
        print(f"{name:40s} {before[0]:12.4g} {100 * before[1]:7.2f}% {after[0]:12.4g} {100 * after[1]:7.2f}%  {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
