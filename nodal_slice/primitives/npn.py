# npn13G2 primitive

import re
from pathlib import Path

import gdstk

from .. import kit, layers
from .base import Primitive, Rect, add_polygon, add_rect, snap

# Device-shape constants of the kit's npn13G2 PCell (SG13_dev), in um: the
# values its layout code works out at the default shape parameters. They are
# not taken from rules. x is measured from an emitter's long side unless the
# name says centre, and y from the nearer emitter end unless the name says
# centre. Every other offset is a rule or is derived in npn13g2().
PCELL = {
    # emitter row
    "emitter_pitch": 1.85,  # centre to centre
    "emitter_via_rows": 4,
    "emitter_via_top_from_centre": 0.70,
    "emitter_metal_above": 0.32,
    "emitter_metal_below": 0.335,
    "emitter_pin_reach": 0.71,  # Metal2.pin, narrower than the Metal2 strip
    "heat_margin": 0.05,  # HeatTrans around EmWind on every side
    # collector
    "collector_reach": 0.89,  # collector Activ, Activ.mask, Metal1 and Metal2
    "collector_contact_reach": 0.79,
    "collector_contact_gap": 0.60,
    "collector_metal_single": (0.56, 0.80),  # Nx = 1, lower and upper edge
    "collector_metal_multiple": (0.57, 1.01),  # Nx > 1
    # base
    "base_reach": 0.94,  # base Metal1 and the wide part of nSD.block
    "base_contact_half_length_from_centre": 0.76,
    "base_contact_gap": 0.61,
    "base_metal": (0.57, 0.81),
    # base window on Activ.mask
    "mask_shoulder_from_centre": 0.62,
    "mask_bottom_from_centre": 0.83,
    "mask_bottom_half_width_from_centre": 0.235,
    # nSD.block
    "block_shoulder": 0.45,
    "block_waist": 0.52,  # narrow part beside the base window
    "block_top": 0.49,
    "block_top_reach": 0.27,
    # outline and substrate-tie ring
    "trans_reach_from_centre": 2.45,
    "trans_above": 2.43,
    "trans_below": 1.98,
    "ring_width": 0.90,  # pSD ring around TRANS
    # TEXT annotations, from the first emitter's centre
    "type_label_at": (0.015, 2.31),
    "area_label_at": (-1.977, -2.546),
}

DEFAULT = re.compile(r"specs\(\s*'(\w+)'\s*,\s*'([^']*)'")
MICRONS = re.compile(r"^([0-9]+(?:\.[0-9]+)?)u$")


class PcellError(RuntimeError):
    """The kit's npn13G2 PCell source lacks a default or is garbled."""


def pcell_source():
    return kit.require(kit.npn_pcell_source())


def emitter_size(path=None):
    """Emitter width (x) and length (y) in um, from the PCell's defaults we and le."""
    path = Path(path) if path else pcell_source()
    if not path.is_file():
        raise PcellError(f"PCell source missing: {path}")
    defaults = dict(DEFAULT.findall(path.read_text(errors="replace")))
    size = []
    for name in ("we", "le"):
        match = MICRONS.match(defaults.get(name, ""))
        if not match or float(match.group(1)) <= 0:
            raise PcellError(f"PCell source garbled: {path}: no positive default for {name}")
        size.append(float(match.group(1)))
    return tuple(size)


def ring(outer, inner):
    """Polygons of a rectangular ring between two (x0, y0, x1, y1) boxes."""
    result = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not")
    return [[tuple(point) for point in polygon.points] for polygon in result]


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def npn13g2(rules, nx):
    """The kit's npn13G2 at Nx = nx (1 or 2), drawn by the project's own code."""
    if isinstance(nx, bool) or not isinstance(nx, int) or nx not in (1, 2):
        raise ValueError(f"npn13G2 is drawn at Nx = 1 or 2, not {nx!r}")
    width, length = emitter_size()
    enclosure = rules["npnG2.c"]
    half_width = width / 2
    half_length = length / 2
    last = (nx - 1) * PCELL["emitter_pitch"]
    boxes = []
    polygons = []

    # Space the emitter vias by V1.b
    via_pitch = rules["V1.a"] + rules["V1.b"]
    via_inner = rules["V1.b"] / 2
    via_outer = via_inner + rules["V1.a"]
    emitter_top = half_length + PCELL["emitter_metal_above"]
    emitter_bottom = -(half_length + PCELL["emitter_metal_below"])

    # Collector contact bar and its Activ
    contact_bottom = half_length + PCELL["collector_contact_gap"]
    contact_top = contact_bottom + rules["Cnt.a"]
    collector_bottom = contact_bottom - rules["Cnt.c"]
    collector_top = contact_top + rules["Cnt.c"]
    collector_half = half_width + PCELL["collector_reach"]

    # Base contact bar
    base_contact_top = -(half_length + PCELL["base_contact_gap"])
    base_contact_bottom = base_contact_top - rules["Cnt.a"]

    # Outline
    trans = (-PCELL["trans_reach_from_centre"], -(half_length + PCELL["trans_below"]),
             last + PCELL["trans_reach_from_centre"], half_length + PCELL["trans_above"])

    # Base window with 45-degree corners
    # Take the wide part from the collector reach, which the PCell writes as
    # 0.06 + 0.865 um; the two agree at the kit's only emitter size.
    mask_bottom = -PCELL["mask_bottom_from_centre"]
    mask_shoulder = -PCELL["mask_shoulder_from_centre"]
    mask_narrow = PCELL["mask_bottom_half_width_from_centre"]
    mask_wide = mask_narrow + (mask_shoulder - mask_bottom)

    # nSD.block outline with 45-degree corners
    block_full = half_width + PCELL["base_reach"]
    block_waist = half_width + PCELL["block_waist"]
    block_top_half = half_width + PCELL["block_top_reach"]
    block_shoulder = -(half_length + PCELL["block_shoulder"])
    block_waist_bottom = block_shoulder + (block_full - block_waist)
    block_top = half_length + PCELL["block_top"]
    block_waist_top = block_top - (block_waist - block_top_half)

    for index in range(nx):
        x = index * PCELL["emitter_pitch"]

        # Place the emitter Via1 array
        for row in range(PCELL["emitter_via_rows"]):
            top = PCELL["emitter_via_top_from_centre"] - row * via_pitch
            boxes.append(("Via1", (x - via_outer, top - rules["V1.a"], x - via_inner, top)))
            boxes.append(("Via1", (x + via_inner, top - rules["V1.a"], x + via_outer, top)))

        # Cover the vias with Metal1 to the end-cap enclosure
        metal_half = via_outer + rules["V1.c1"]
        boxes.append(("Metal1", (x - metal_half, emitter_bottom, x + metal_half, emitter_top)))

        # Contact bars
        contact_half = half_width + PCELL["collector_contact_reach"]
        boxes.append(("Cont", (x - contact_half, contact_bottom, x + contact_half, contact_top)))
        base_half = PCELL["base_contact_half_length_from_centre"]
        boxes.append(("Cont", (x - base_half, base_contact_bottom, x + base_half, base_contact_top)))

        # Emitter window and its heat marker
        window = (x - half_width, -half_length, x + half_width, half_length)
        boxes.append(("EmWind", window))
        boxes.append(("HeatTrans", grown(window, PCELL["heat_margin"])))

        # Base window on Activ.mask, closed against the collector Activ
        polygons.append(("Activ.mask", [
            (x + collector_half, collector_bottom),
            (x - collector_half, collector_bottom),
            (x - collector_half, mask_shoulder),
            (x - mask_wide, mask_shoulder),
            (x - mask_narrow, mask_bottom),
            (x + mask_narrow, mask_bottom),
            (x + mask_wide, mask_shoulder),
            (x + collector_half, mask_shoulder),
        ]))

        # Collector Activ around the contact bar
        boxes.append(("Activ", (x - collector_half, collector_bottom, x + collector_half, collector_top)))

        # nSD.block from the outline's lower edge
        polygons.append(("nSD.block", [
            (x + block_full, trans[1]),
            (x + block_full, block_shoulder),
            (x + block_waist, block_waist_bottom),
            (x + block_waist, block_waist_top),
            (x + block_top_half, block_top),
            (x - block_top_half, block_top),
            (x - block_waist, block_waist_top),
            (x - block_waist, block_waist_bottom),
            (x - block_full, block_shoulder),
            (x - block_full, trans[1]),
        ]))

    # Collector and base strips across the row, the collector taller for Nx > 1
    low, high = PCELL["collector_metal_single"] if nx == 1 else PCELL["collector_metal_multiple"]
    collector = (-collector_half, half_length + low, last + collector_half, half_length + high)
    base_below, base_above = PCELL["base_metal"]
    base = (-block_full, -(half_length + base_above), last + block_full, -(half_length + base_below))
    boxes.append(("Metal1", collector))
    boxes.append(("Metal1", base))

    # Emitter strip on Metal2
    emitter = (-collector_half, emitter_bottom, last + collector_half, emitter_top)
    boxes.append(("Metal2", emitter))

    # Outline and substrate-tie ring
    boxes.append(("TRANS", trans))
    tie = grown(trans, PCELL["ring_width"])
    for points in ring(tie, trans):
        polygons.append(("pSD", points))
    for points in ring(grown(tie, -enclosure), grown(trans, enclosure)):
        polygons.append(("Activ", points))

    # Pins
    pin_half = half_width + PCELL["emitter_pin_reach"]
    boxes.append(("Metal1.pin", collector))
    boxes.append(("Metal1.pin", base))
    boxes.append(("Metal2.pin", (-pin_half, emitter_bottom, last + pin_half, emitter_top)))

    # Device annotations on TEXT and HeatTrans, which the kit's DRC reads to
    # recognise the npn13G2; they carry no connection.
    labels = [
        ("TEXT", "npn13G2", PCELL["type_label_at"]),
        ("TEXT", "C", centre(collector)),
        ("TEXT", "B", centre(base)),
        ("TEXT", "E", ((-pin_half + last + pin_half) / 2, (emitter_bottom + emitter_top) / 2)),
        ("TEXT", f"Ae={nx}*1*{width:.2f}*{length:.2f}", PCELL["area_label_at"]),
    ]
    labels += [("HeatTrans", "npn13G2", (index * PCELL["emitter_pitch"], 0.0)) for index in range(nx)]

    # Move the lower-left corner of the extent to the origin
    corners = [(box[0], box[1]) for _, box in boxes] + [(box[2], box[3]) for _, box in boxes]
    corners += [point for _, points in polygons for point in points]
    dx = -min(x for x, _ in corners)
    dy = -min(y for _, y in corners)

    def moved(box):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    # Draw
    name = f"npn13g2_nx{nx}"
    cell = gdstk.Cell(name)
    grid = rules.grid
    for layer, box in boxes:
        add_rect(cell, layer, *moved(box), grid)
    for layer, points in polygons:
        add_polygon(cell, layer, [(x + dx, y + dy) for x, y in points], grid)
    for layer, text, (x, y) in labels:
        number, datatype = layers.get(layer)
        cell.add(gdstk.Label(text, (snap(x + dx, grid), snap(y + dy, grid)), layer=number, texttype=datatype))

    terminals = {
        "C": [Rect("Metal1", *(snap(value, grid) for value in moved(collector)))],
        "B": [Rect("Metal1", *(snap(value, grid) for value in moved(base)))],
        "E": [Rect("Metal2", *(snap(value, grid) for value in moved(emitter)))],
    }
    width_um = snap(max(x for x, _ in corners) + dx, grid)
    height_um = snap(max(y for _, y in corners) + dy, grid)
    return Primitive(name=name, kind="npn", cell=cell, grid=grid, terminals=terminals,
                     width=width_um, height=height_um, params={"Nx": nx})


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
