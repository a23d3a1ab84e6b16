# Slice build

import argparse
import datetime
import sys
import tomllib
import traceback
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import footprint as fp
from . import corners, currents, layers, netlist, place, route, rules, supply, tables, template, wires
from .primitives import taps
from .primitives.base import add_rect
from .views import lef, liberty_read, verilog

GENERATOR = "nodal_slice.build"

# The one command that takes a cell without a Liberty to its views
NEW_CELL_COMMAND = "make cell-views"

# Placer search
SEED = 1
MOVES = 1000

# GDS timestamp, fixed so that two builds of the same sources are equal byte for byte
GDS_TIMESTAMP = datetime.datetime(2000, 1, 1)

# Suffix of a view being written, moved into place once all of a cell's views are
PART = ".part"


class BuildError(RuntimeError):
    """The cells, their netlists and their entries disagree, or a cell could not be built."""


@dataclass
class Slice:
    name: str
    cell: object
    placement: object
    routing: object
    width: float
    depth: float
    baseline_depth: float
    template: object
    tally: object = None


def judged(step, slot, rules_table, tmpl, cell, space, sizing):
    """A judge of placements: the depth that step gives, kept in slot, or None with the router's refusal."""
    def depth(placement):
        try:
            setattr(placement, slot, step(rules_table, tmpl, placement, cell.ports, space, sizing))
        except route.RouteError as error:
            placement.failure = str(error)
            return None
        return getattr(placement, slot).depth
    return depth


def evaluate(rules_table, tmpl, cell, space, sizing):
    """The routed depth of a placement."""
    return judged(route.route, "routing", rules_table, tmpl, cell, space, sizing)


def estimate(rules_table, tmpl, cell, space, sizing):
    """The depth the router fixes before it fills a column, kept on the placement for the route."""
    return judged(route.prepare, "plan", rules_table, tmpl, cell, space, sizing)


@dataclass
class Setup:
    """What placing one cell needs: rules, template, netlist, spacing and wire sizing."""

    rules: object
    template: object
    cell: object
    space: object
    sizing: object


def set_up(name, root, cells, rules_table=None, tmpl=None):
    """Read one cell and everything its placement needs."""
    rules_table = rules_table or rules.default()
    space = fp.space_function(rules_table)
    figures = supply.load(root / "cells" / "supply.toml")
    if tmpl is None:
        tmpl = template.build(rules_table, figures)
    folder = Path(cells)
    cell = netlist.read(folder / f"{name}.spice", name)
    sizing = cell_sizing(cell, folder, root, figures, tmpl)
    place.check_devices(rules_table, tmpl, cell)
    return Setup(rules_table, tmpl, cell, space, sizing)


def baseline_depth(setup, fingers):
    """Routed depth of the netlist-order baseline at these finger counts."""
    return routed_baseline(setup, fingers)[1]


def routed_baseline(setup, fingers):
    """The netlist-order baseline at these finger counts, routed, and its depth."""
    base = place.baseline(setup.rules, setup.space, setup.template, setup.cell, fingers, setup.sizing)
    depth = evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)(base)
    if depth is None:
        raise place.PlaceError(f"{setup.cell.name}: the netlist-order baseline could not be routed ({base.failure})")
    return base, depth


def synthesise(name, root, cells, rules_table=None, tmpl=None, moves=MOVES, seed=SEED, progress=None):
    """Place and route one cell, and its netlist-order baseline.

    cells is the folder of the cell's netlist and currents file; the slice
    template always comes from the project's supply figures under root.
    progress is handed to the search.
    """
    setup = set_up(name, root, cells, rules_table, tmpl)
    score = evaluate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    bound = estimate(setup.rules, setup.template, setup.cell, setup.space, setup.sizing)
    best, depth, tally = place.search(setup.rules, setup.space, setup.template, setup.cell, score, moves, seed,
                                      setup.sizing, bound, progress)
    base, base_depth = routed_baseline(setup, best.fingers)

    # Keep the baseline where the search found nothing shallower
    # A cell of a few small devices, such as two inverters, can route
    # shallower in netlist order than in any order the search reaches.
    if base_depth < depth:
        best, depth = base, base_depth
    return Slice(name, setup.cell, best, best.routing, setup.template.width, depth, base_depth, setup.template,
                 tally)


def cell_sizing(cell, folder, root, figures, tmpl):
    """The cell's wire sizing from its generated current figures and the kit's current limits."""
    limits = wires.load_limits(root / "cells" / "supply.toml")
    mean, peak = currents.load(folder / f"{cell.name}.currents.toml", cell)
    return wires.sizing_for(cell, limits, mean, peak, figures, {rail.net for rail in tmpl.rails})


def label(top, layer, text, rect, grid):
    """Pin shape and its text, as the kit's LVS reads a port."""
    add_rect(top, f"{layer}.pin", rect.x0, rect.y0, rect.x1, rect.y1, grid)
    number, datatype = layers.get(f"{layer}.text")
    top.add(gdstk.Label(text, ((rect.x0 + rect.x1) / 2, (rect.y0 + rect.y1) / 2), layer=number, texttype=datatype))


def write_gds(result, path):
    """The slice as GDS: primitives as cells, everything else in the top cell."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = gdstk.Cell(result.name)
    grid = result.template.grid
    cells = {}
    for instance in result.placement.instances():
        primitive = instance.primitive
        if instance.kind in ("ptap", "ntap"):
            taps.finish(primitive)
        if primitive.name not in cells:
            cells[primitive.name] = primitive.cell
        if instance.flip:
            top.add(gdstk.Reference(primitive.cell, (instance.x, instance.y + primitive.height), x_reflection=True))
        else:
            top.add(gdstk.Reference(primitive.cell, (instance.x, instance.y)))
    for rect in result.placement.implants():
        add_rect(top, rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, grid)
    for shape in result.routing.shapes:
        rect = shape.rect
        add_rect(top, rect.layer, rect.x0, rect.y0, rect.x1, rect.y1, grid)
    for rail in result.template.rails:
        add_rect(top, "Metal3", 0.0, rail.y0, result.width, rail.y1, grid)
    for rail in result.template.rails:
        label(top, "Metal3", rail.net, route.Rect("Metal3", 0.0, rail.y0, result.width, rail.y1), grid)
    for port, rect in result.routing.pins.items():
        label(top, "Metal2", port, rect, grid)
    for cell in cells.values():
        library.add(cell)
    library.add(top)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=GDS_TIMESTAMP)


def pins_of(result, info):
    """LEF pins in the order of the .subckt line."""
    rails = {rail.net: rail for rail in result.template.rails}
    pins = []
    for port in result.cell.ports:
        if port in result.routing.pins:
            rect = result.routing.pins[port]
            direction = "INPUT" if port in info["inputs"] else "OUTPUT"
            pins.append((port, direction, "SIGNAL", "Metal2", (rect.x0, rect.y0, rect.x1, rect.y1)))
        elif port in rails:
            rail = rails[port]
            use = "POWER" if port == "IOVDD" else "GROUND"
            pins.append((port, "INOUT", use, "Metal3", (0.0, rail.y0, result.width, rail.y1)))
        else:
            raise place.PlaceError(f"{result.name}: port {port} has no pin")
    return pins


def report(result):
    tally = result.tally
    ratio = result.depth / result.baseline_depth if result.baseline_depth else float("nan")
    lines = [
        f"cell {result.name}: {result.width:g} x {result.depth:g} um",
        f"  depth {result.depth:g} um, netlist-order baseline {result.baseline_depth:g} um ({100 * ratio:.1f} %)",
        f"  search: {tally.moves} moves, {tally.routed} routed, {tally.route_failures} routing failures, "
        f"{tally.refused} placements or estimates refused",
        f"  bands {len(result.placement.bands)}, fingers {result.placement.fingers}",
        f"  order {result.placement.order}",
    ]
    for index, band in enumerate(result.placement.bands):
        names = [instance.name for instance in band.instances() if instance.kind in ("nmos", "pmos", "npn")]
        lines.append(f"  band {index}: {' '.join(names)}")

    # Trunks and rail cuts with the current that sized them
    for trunk in sorted(result.routing.trunks, key=lambda t: (t.net, t.channel)):
        lines.append(f"  trunk {trunk.net} channel {trunk.channel}: {trunk.current:.4f} mA, "
                     f"Metal1 {trunk.width:g} um, {len(set(trunk.columns))} columns")
    for net in sorted(result.routing.rail_vias):
        placed, needed = result.routing.rail_vias[net]
        lines.append(f"  rail {net}: {placed} Via2, {needed} needed")
    return "\n".join(lines)


def path_delays(root):
    """Path delays of every cell from the committed tt Liberty, and the note that says where they come from."""
    corner = corners.corners()["tt"]
    path = root / "lib" / f"{corners.library_name(corner)}.lib"
    library = liberty_read.read(path)
    note = (f"cell_rise and cell_fall of {path.name} at {tables.REFERENCE_LOAD:g} pF "
            f"and {tables.REFERENCE_SLEW:g} ns input slew")

    def delays(name):
        return liberty_read.path_delays(library, name, tables.REFERENCE_SLEW, tables.REFERENCE_LOAD)
    return delays, note


def views(out, name):
    """Every file the build writes for one cell."""
    return {"gds": out / "gds" / f"{name}.gds", "lef": out / "lef" / f"{name}.lef",
            "report": out / "reports" / f"{name}.place.txt", "verilog": out / "verilog" / f"{name}.v"}


def part(path):
    return path.with_name(path.name + PART)


def write_layout(result, info, gds, lef_path):
    """GDS and LEF of a laid-out cell."""
    write_gds(result, gds)
    lef.write(lef_path, gds, result.name, result.width, result.depth, pins_of(result, info), GENERATOR)


def lay_out(name, root, folder, out, info):
    """Synthesise one cell and write its GDS, LEF and report under their part names; returns the report."""
    print(f"building {name}", flush=True)
    result = synthesise(name, root, folder)
    paths = views(out, name)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    write_layout(result, info, part(paths["gds"]), part(paths["lef"]))
    text = report(result)
    part(paths["report"]).write_text(text + "\n")
    return text


def lay_out_safely(name, root, folder, out, info):
    """The report of one cell, or the error that stopped it."""
    try:
        return lay_out(name, root, folder, out, info), None
    except (netlist.NetlistError, place.PlaceError, route.RouteError, wires.WireError, currents.CurrentError,
            supply.SupplyError, BuildError) as error:
        return None, f"{name}: {error}"

    # Report a crash as the cell's failure with its traceback, so that its files go too
    except Exception:
        return None, f"{name}: crashed\n{traceback.format_exc()}"


def settle(out, name, kinds, keep):
    """Move a cell's part files into place, or remove every file of the cell."""
    paths = views(out, name)
    for kind, path in paths.items():
        if keep and kind in kinds:
            part(path).replace(path)
        else:
            part(path).unlink(missing_ok=True)
            path.unlink(missing_ok=True)


# Check the cells before anything is written
def intake(folder, table, config=None):
    """Every netlist with an entry and the reverse, each entry's pins against its ports, and the sign-off's cells."""
    problems = []
    entries = folder / "cells.toml"
    netlists = {path.stem for path in folder.glob("*.spice")}
    for name in sorted(netlists - set(table)):
        problems.append(f"{folder / (name + '.spice')}: no entry for {name} in {entries}")
    for name in sorted(set(table) - netlists):
        problems.append(f"{entries}: {name} has no netlist {folder / (name + '.spice')}")
    for name in sorted(netlists & set(table)):
        path = folder / f"{name}.spice"
        try:
            cell = netlist.read(path, name)
        except netlist.NetlistError as error:
            problems.append(str(error))
            continue
        missing = [rail for rail in template.RAIL_NETS if rail not in cell.ports]
        if missing:
            problems.append(f"{path}: .subckt {name} has no port {' or '.join(missing)}; its ports are "
                            f"{', '.join(cell.ports)}, and the template's rails are {' and '.join(template.RAIL_NETS)}")
            continue
        entry = table[name]
        pins = list(entry.get("inputs", [])) + list(entry.get("outputs", []))
        signals = [port for port in cell.ports if port not in template.RAIL_NETS]
        for port in signals:
            if port not in pins:
                problems.append(f"{path}: port {port} of {name} is neither an input nor an output in {entries}")
        for pin in pins:
            if pin not in signals:
                problems.append(f"{entries}: pin {pin} of {name} is not a port of .subckt {name} in {path}")
    if config is not None:
        try:
            listed = tomllib.loads(Path(config).read_text())["library"]["cells"]
        except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            problems.append(f"{config}: no [library] cells list ({error})")
        else:
            for name in sorted(set(listed) - set(table)):
                problems.append(f"{config}: {name} is not in {entries}")
            for name in sorted(set(table) - set(listed)):
                problems.append(f"{entries}: {name} is not among the cells of {config}")
    if problems:
        raise BuildError("\n".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build nodal-slice cells into GDS, LEF and Verilog.")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell in cells/cells.toml)")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--out", default="build", help="output folder")
    parser.add_argument("--netlists", default="cells",
                        help="folder of the netlists and their cells.toml, relative to the root (default: cells)")
    parser.add_argument("--config", default="signoff/nodal-slice.toml",
                        help="sign-off configuration whose cells must equal cells.toml's, relative to the root "
                             "(default: signoff/nodal-slice.toml)")
    parser.add_argument("--layout-only", action="store_true",
                        help="write GDS, LEF and the report only, with no Verilog model (cells with no Liberty)")
    parser.add_argument("--jobs", type=int, default=1, help="cells laid out at once, one process each (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    root = Path(arguments.root)
    out = Path(arguments.out)
    folder = root / arguments.netlists

    # Check the cells before anything is written
    try:
        entries = folder / "cells.toml"
        if not entries.is_file():
            raise BuildError(f"cell entries missing: {entries}")
        table = tomllib.loads(entries.read_text())
        intake(folder, table, root / arguments.config)
    except (BuildError, tomllib.TOMLDecodeError) as error:
        print(f"build: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in arguments.cells if name not in table]
    if unknown:
        print(f"build: not in {entries}: {', '.join(unknown)}", file=sys.stderr)
        return 1
    names = arguments.cells or sorted(table)

    # Read the committed Liberty first, so that no model is written without delays
    delays = None
    if not arguments.layout_only:
        try:
            delays, note = path_delays(root)
        except (liberty_read.LibertyError, corners.CornerError) as error:
            print(f"build: {error}. The Verilog models take their specify delays from the committed tt Liberty: "
                  f"run {NEW_CELL_COMMAND}, which lays out, extracts and characterises every cell, "
                  "then writes the views.", file=sys.stderr)
            return 1

    # Lay out every cell, in parallel processes where asked
    infos = [table[name] for name in names]
    if arguments.jobs > 1 and len(names) > 1:
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(lay_out_safely, names, [root] * len(names), [folder] * len(names),
                                    [out] * len(names), infos))
    else:
        results = [lay_out_safely(name, root, folder, out, info) for name, info in zip(names, infos)]

    # Verilog model with the Liberty's path delays
    failed = []
    for name, (text, error) in zip(names, results):
        if error is None and delays is not None:
            try:
                cell_delays = delays(name)
                verilog.write(part(views(out, name)["verilog"]), name, table[name]["inputs"],
                              table[name]["outputs"], table[name]["function"], GENERATOR, cell_delays, note)
            except (liberty_read.LibertyError, verilog.VerilogError) as exc:
                error = (f"{name}: no Verilog model ({exc}); for a new cell, run {NEW_CELL_COMMAND}, which lays "
                         "out, extracts and characterises every cell, then writes the views")
        if error is None:
            print(text, flush=True)
        else:
            failed.append(error)

        # Move the cell's views into place, or leave none of them
        kinds = ("gds", "lef", "report") if delays is None else ("gds", "lef", "report", "verilog")
        settle(out, name, kinds, keep=error is None)

    if failed:
        print("build: " + "\n".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
