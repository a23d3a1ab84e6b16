# LEF abstract writer

import klayout.db as db

from .. import layers

METALS = ("Metal1", "Metal2", "Metal3")


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") if "." in f"{value:.3f}" else f"{value}"


def region_of(layout, cell, name):
    """Merged drawing shapes of one kit layer in a flattened cell."""
    index = layout.find_layer(*layers.get(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rect_lines(region, dbu, indent):
    """RECT or POLYGON lines for a region, shape for shape."""
    lines = []
    for polygon in region.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {number(box.left * dbu)} {number(box.bottom * dbu)} "
                         f"{number(box.right * dbu)} {number(box.top * dbu)} ;")
        else:
            points = " ".join(f"{number(p.x * dbu)} {number(p.y * dbu)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def write(path, gds_path, cell_name, width, height, pins, generator):
    """A CLASS BLOCK LEF: each pin's shapes, and every other metal shape as OBS.

    pins is a list of (name, direction, use, layer, (x0, y0, x1, y1)).
    """
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.cell(cell_name)
    dbu = layout.dbu

    # Pin shapes leave the obstruction
    pin_regions = {name: db.Region() for name in METALS}
    for _, _, _, layer, (x0, y0, x1, y1) in pins:
        pin_regions[layer].insert(db.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))

    lines = [
        f"# {cell_name}: written by {generator}; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {number(width)} BY {number(height)} ;",
        "  SYMMETRY Y ;",
    ]
    for name, direction, use, layer, (x0, y0, x1, y1) in pins:
        lines += [
            f"  PIN {name}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {layer} ;",
            f"        RECT {number(x0)} {number(y0)} {number(x1)} {number(y1)} ;",
            "    END",
            f"  END {name}",
        ]
    lines.append("  OBS")
    for name in METALS:
        rest = region_of(layout, cell, name) - pin_regions[name]
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += rect_lines(rest, dbu, "      ")
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    path.write_text("\n".join(lines))
