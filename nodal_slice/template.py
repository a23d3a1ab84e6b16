# Slice template

import math
import re
from dataclasses import dataclass, field

from . import footprint as fp
from . import kit, layers

# Supply rails of every slice, from the pad-side edge
RAIL_NETS = ("IOVSS", "IOVDD")

PAD_CELL = "sg13g2_IOPadOut30mA"
FILLER_CELL = "sg13g2_Filler200"

# Kit layers of the sg13g2_io cells that a slice must keep clear of
IO_LAYERS = ("NWell", "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
             "pSD", "ThickGateOx", "TRANS")


class TemplateError(RuntimeError):
    """A kit file the template reads is missing or garbled."""


def macro_size(lef_text, name):
    """SIZE of one MACRO in a LEF text, in um."""
    block = re.search(rf"MACRO\s+{re.escape(name)}\b(.*?)END\s+{re.escape(name)}\b", lef_text, re.S)
    if not block:
        raise TemplateError(f"MACRO {name} not found in the sg13g2_io LEF")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1))
    if not size:
        raise TemplateError(f"MACRO {name} has no SIZE in the sg13g2_io LEF")
    return float(size.group(1)), float(size.group(2))


def pad_width(lef_path=None):
    path = kit.require(lef_path or kit.io_lef())
    width, _ = macro_size(path.read_text(), PAD_CELL)
    return width


def io_edges(gds_path=None, lef_path=None):
    """Distances of each io layer from the io cells' edges, in um.

    Returns (side, core): side[layer] is the least distance from a filler's side
    edge into the filler (negative where the layer reaches past the edge), and
    core[layer] the least distance from any io cell's core-side edge.
    """
    import klayout.db as db

    gds = kit.require(gds_path or kit.io_gds())
    lef_text = kit.require(lef_path or kit.io_lef()).read_text()
    layout = db.Layout()
    layout.read(str(gds))
    dbu = layout.dbu
    side, core = {}, {}

    # Read every io cell named in the LEF
    cells = [name for name in re.findall(r"^MACRO\s+(\S+)", lef_text, re.M) if layout.has_cell(name)]
    if PAD_CELL not in cells or FILLER_CELL not in cells:
        raise TemplateError("the sg13g2_io GDS lacks the pad or the filler cell")
    for name in cells:
        width, height = macro_size(lef_text, name)
        cell = layout.cell(name)
        for kit_name in IO_LAYERS:
            number, datatype = layers.get(kit_name)
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(index))
            if region.is_empty():
                continue
            box = region.bbox()
            top = round(height - box.top * dbu, 6)
            core[kit_name] = min(core.get(kit_name, math.inf), top)

            # Side edges of the fillers only, which may stand beside a slice
            if name.startswith("sg13g2_Filler"):
                left = round(box.left * dbu, 6)
                right = round(width - box.right * dbu, 6)
                side[kit_name] = min(side.get(kit_name, math.inf), left, right)
    return side, core


def filler_overhang(side):
    """How far the filler's NWell reaches past its side edge."""
    if "NWell" not in side:
        raise TemplateError("the sg13g2_io filler has no NWell")
    return -side["NWell"]


def solve_keepbacks(rules, space, lower):
    """Keep-backs k with k(a) + k(b) >= space(a, b) for every pair, each at least lower[a].

    A deficit is shared evenly and snapped up to the grid; the loop runs until
    no pair is short, which takes a few passes.
    """
    names = fp.SLICE_CLASSES
    keep = {name: rules.snap_up(max(lower.get(name, 0.0), 0.0)) for name in names}
    for _ in range(len(names) * len(names)):
        short = False
        for first in names:
            for second in names:
                need = space(first, second)
                if need is None:
                    continue
                deficit = round(need - keep[first] - keep[second], 6)
                if deficit > 1e-9:
                    short = True
                    if first == second:
                        keep[first] = rules.snap_up(need / 2)
                    else:
                        keep[first] = rules.snap_up(keep[first] + deficit / 2)
                        keep[second] = rules.snap_up(need - keep[first])
        if not short:
            return keep
    raise TemplateError("keep-backs did not settle")


def unrelated(rules, space):
    """Spacing against an io cell, whose wells the deck sees as another net.

    The slice's NWell is IOVDD only through its own rails, so against an io
    cell's NWell it keeps NW.b1 (different nets) rather than NW.b. That space
    also keeps the nBuLay that the deck derives inside a wide NWell beyond
    NBL.d of the other well.
    """
    def io_space(first, second):
        if first == second == "NWell":
            return rules["NW.b1"]
        return space(first, second)
    return io_space


def io_lower_bounds(space, edges):
    """Least keep-back of each slice layer against io shapes at the given edge distances."""
    lower = {}
    for kit_name, distance in edges.items():
        for io_name in fp.IO_CLASSES.get(kit_name, (kit_name,)):
            for name in fp.SLICE_CLASSES:
                need = space(name, io_name)
                if need is None:
                    continue
                lower[name] = max(lower.get(name, 0.0), round(need - distance, 6))
    return lower


def wide_space(rules, width):
    """Metal3 space beside a line of this width over a long parallel run (Mn.b, Mn.e, Mn.f)."""
    if width > rules["Mn.f_w"]:
        return rules["Mn.f"]
    if width > rules["Mn.e_w"]:
        return rules["Mn.e"]
    return rules["Mn.b"]


@dataclass
class Rail:
    net: str
    y0: float
    y1: float


@dataclass
class Template:
    width: float
    side_keep: dict
    pad_keep: dict
    core_keep: dict
    filler_overhang: float
    grid: float
    rails: list = field(default_factory=list)
    trunk_width: float = 0.0
    track_pitch: float = 0.0
    branch_width: float = 0.0
    column_pitch: float = 0.0
    pin_length: float = 0.0
    landing: float = 0.0
    rail_vias: int = 1
    tap_reach: float = 0.0

    def rail(self, net):
        for rail in self.rails:
            if rail.net == net:
                return rail
        raise TemplateError(f"no rail for {net}")

    def columns(self):
        """x of every Metal2 router track, left to right."""
        start = self.side_keep["Metal2"] + self.branch_width / 2
        stop = self.width - self.side_keep["Metal2"] - self.branch_width / 2
        count = int(math.floor((stop - start) / self.column_pitch + 1e-9)) + 1
        return [round(start + index * self.column_pitch, 6) for index in range(count)]


def build(rules, supply):
    """The slice template from the rule table, the io kit files and the supply sizing."""
    space = fp.space_function(rules)
    width = pad_width()
    side_edges, core_edges = io_edges()
    overhang = filler_overhang(side_edges)

    # Keep-backs at each edge
    io_space = unrelated(rules, space)
    side_keep = solve_keepbacks(rules, space, io_lower_bounds(io_space, side_edges))
    pad_keep = solve_keepbacks(rules, space, io_lower_bounds(io_space, core_edges))
    core_keep = solve_keepbacks(rules, space, {})

    # Router tracks from the via and metal rules
    via = rules["V1.a"]
    trunk_width = rules.snap_up(max(rules["M1.a"], via + 2 * rules["V1.c"]))
    branch_width = rules.snap_up(max(rules["Mn.a"], via + 2 * rules["Mn.c"]))
    track_pitch = rules.snap_up(trunk_width + rules["M1.b"])
    column_pitch = rules.snap_up(max(branch_width + rules["Mn.b"], via + rules["V1.b"]))
    pin_length = rules.snap_up(max(rules["Mn.d"] / branch_width, via + 2 * rules["M2.c1"]))
    landing = rules.snap_up(2 * column_pitch + via + 2 * rules["V1.c1"])

    # Supply rails on Metal3 from the pad-side edge, spaced as wide lines
    rails = []
    y = None
    for net in RAIL_NETS:
        rail_width = rules.snap_up(max(rules["Mn.a"], supply.rail_width(net, width)))
        space_wide = wide_space(rules, rail_width)
        if y is None:
            y = rules.snap_up(max(pad_keep["Metal3"], space_wide - core_edges["Metal3"]))
        else:
            y = rules.snap_up(y + space_wide)
        rails.append(Rail(net, y, round(y + rail_width, 6)))
        y = rails[-1].y1

    return Template(
        width=width, side_keep=side_keep, pad_keep=pad_keep, core_keep=core_keep,
        filler_overhang=overhang, grid=rules.grid, rails=rails, trunk_width=trunk_width, track_pitch=track_pitch,
        branch_width=branch_width, column_pitch=column_pitch, pin_length=pin_length, landing=landing,
        rail_vias=supply.rail_vias(),
        tap_reach=min(rules["LU.a"], rules["LU.b"]),
    )


def value_rows(tmpl):
    """(item, value in um, where it comes from) for every figure of the template."""
    rows = [
        ("width", tmpl.width, f"SIZE of {PAD_CELL} in the sg13g2_io LEF"),
        ("filler NWell overhang", tmpl.filler_overhang, f"NWell of {FILLER_CELL} in the sg13g2_io GDS"),
    ]
    for rail in tmpl.rails:
        rows.append((f"{rail.net} rail, Metal3, bottom", rail.y0, "pad-side keep-back and Mn.b, Mn.e, Mn.f"))
        rows.append((f"{rail.net} rail, Metal3, top", rail.y1, "mean current and peak drop of the slices between feeds"))
    rows += [
        ("Metal1 trunk width", tmpl.trunk_width, "M1.a, V1.a, V1.c"),
        ("Metal1 track pitch", tmpl.track_pitch, "trunk width and M1.b"),
        ("Metal2 branch width", tmpl.branch_width, "Mn.a, V1.a, Mn.c"),
        ("Metal2 column pitch", tmpl.column_pitch, "branch width, Mn.b, V1.b"),
        ("Metal2 pin length", tmpl.pin_length, "Mn.d, M2.c1"),
        ("least terminal strap", tmpl.landing, "two column pitches, V1.a, V1.c1"),
        ("Via2 to each rail for the slice of the supply figures", tmpl.rail_vias,
         "peak and mean current, Via2 RESISTANCE; the router takes each cell's own count from its currents"),
        ("greatest distance to a tie", tmpl.tap_reach, "LU.a, LU.b"),
    ]
    for name in sorted(tmpl.side_keep):
        rows.append((f"keep-back of {name}: side, pad side, core side",
                     (tmpl.side_keep[name], tmpl.pad_keep[name], tmpl.core_keep[name]),
                     "every spacing pair, the filler and the io cells' core-side edge"))
    return rows


def value_table(tmpl, generator):
    """The template's values as a reStructuredText table."""
    lines = [f".. Generated by {generator}; do not edit.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - item", "     - um", "     - from"]
    for item, value, source in value_rows(tmpl):
        if isinstance(value, tuple):
            text = ", ".join(f"{number:g}" for number in value)
        else:
            text = f"{value:g}"
        lines += [f"   * - {item}", f"     - {text}", f"     - {source}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    from pathlib import Path

    from . import rules as rule_table
    from . import supply as supply_figures

    parser = argparse.ArgumentParser(description="Write the slice template's value table.")
    parser.add_argument("output", help="reStructuredText file to write")
    parser.add_argument("--supply", default="cells/supply.toml", help="supply figures")
    arguments = parser.parse_args(argv)
    tmpl = build(rule_table.default(), supply_figures.load(arguments.supply))
    path = Path(arguments.output)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(value_table(tmpl, "python -m nodal_slice.template"))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
