#!/usr/bin/env python3
# npn13G2 lead resistance from the drawn layout

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent

# Kit layers (sg13g2.lyp): drawing, pin and text purposes
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
CUTS = {"Via1": ((19, 0), "Metal1", "Metal2"), "Via2": ((29, 0), "Metal2", "Metal3")}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2)}
DEVICE_TEXT = (63, 0)
PORT_TEXT = {"Y": (10, 25), "IOVDD": (30, 25)}

# Sheet resistance (ohm/sq) and resistance per 0.19 um x 0.19 um cut (ohm)
# typ is the kit's typical ITF (TECHNOLOGY = sg13g2, CONDUCTOR RPSQ and VIA
# RPV), high and low the high-end and low-end corner resistances of the kit's
# Magic technology, section Device and Parasitic extraction.
SHEETS = {
    "typ": {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Via1": 9.0, "Via2": 9.0},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Via1": 20.0, "Via2": 20.0},
    "low": {"Metal1": 0.085, "Metal2": 0.073, "Metal3": 0.073, "Via1": 5.0, "Via2": 5.0},
}
CUT_AREA = 0.0361

DEVICE_CELL = "npn13g2_nx2"
NX2 = re.compile(r"^\s*(X\S+)\s+IOVDD\s+x\s+Y\s+IOVSS\s+npn13g2\s+nx=2\s*$", re.IGNORECASE | re.MULTILINE)


class WiringError(RuntimeError):
    """The layout or the netlist is not the one this study reads."""


class Union:
    def __init__(self):
        self.parent = {}

    def find(self, item):
        self.parent.setdefault(item, item)
        while self.parent[item] != item:
            self.parent[item] = self.parent[self.parent[item]]
            item = self.parent[item]
        return item

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def flat_boxes(layout, cell, layer):
    """Every shape of a layer in the cell and below, as boxes in um."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_box():
            raise WiringError(f"layer {layer}: a {shape.to_s()[:40]} is not a box")
        found.append(shape.bbox().transformed(shapes.trans()).to_dtype(layout.dbu))
        shapes.next()
    return found


def touches(first, second):
    return first.left <= second.right and second.left <= first.right and \
        first.bottom <= second.top and second.bottom <= first.top


def contains(box, x, y):
    return box.left - 1e-6 <= x <= box.right + 1e-6 and box.bottom - 1e-6 <= y <= box.top + 1e-6


def devices(layout, top, report):
    """Collector and emitter pin boxes of each Nx = 2 npn13G2, named from the placement report."""
    match = re.search(r"^\s*band 0: (.*)$", report, re.MULTILINE)
    if not match:
        raise WiringError("placement report has no band 0 line")
    names = [name for name in match.group(1).split() if re.fullmatch(r"XQ\d+", name)]
    cell = layout.cell(DEVICE_CELL)
    if cell is None:
        raise WiringError(f"layout has no {DEVICE_CELL}")

    # Find the C and E pin shapes from the PCell's own labels
    labels = {}
    for shape in cell.shapes(layout.find_layer(*DEVICE_TEXT)).each():
        if shape.is_text() and shape.text_string in ("C", "E"):
            labels[shape.text_string] = shape.text_pos.to_dtype(layout.dbu)
    pins = {}
    for terminal, metal in (("C", "Metal1"), ("E", "Metal2")):
        for shape in cell.shapes(layout.find_layer(*PINS[metal])).each():
            box = shape.bbox().to_dtype(layout.dbu)
            if contains(box, labels[terminal].x, labels[terminal].y):
                pins[terminal] = (metal, box)
    if set(pins) != {"C", "E"}:
        raise WiringError(f"{DEVICE_CELL}: pins found for {sorted(pins)} only")

    # Place them, left to right as in the band
    placed = sorted((inst.dcplx_trans for inst in top.each_inst() if inst.cell.name == DEVICE_CELL),
                    key=lambda trans: trans.disp.x)
    if len(placed) != len(names):
        raise WiringError(f"{len(placed)} {DEVICE_CELL} in the layout, {len(names)} Nx = 2 devices in band 0")
    found = {}
    for name, trans in zip(names, placed):
        found[name] = {terminal: (metal, box.transformed(trans)) for terminal, (metal, box) in pins.items()}
    return found


class Network:
    """Resistors between nodes, with zero-ohm joins merged."""

    def __init__(self):
        self.resistors = []
        self.shorts = Union()

    def add(self, first, second, ohms):
        if first == second:
            return
        if ohms < 1e-9:
            self.shorts.join(first, second)
        else:
            self.resistors.append((first, second, ohms))

    def reduce(self, ports):
        """Conductance matrix seen at the ports, every other node eliminated."""
        nodes = sorted({self.shorts.find(n) for r in self.resistors for n in r[:2]} |
                       {self.shorts.find(p) for p in ports}, key=str)
        index = {node: i for i, node in enumerate(nodes)}
        matrix = np.zeros((len(nodes), len(nodes)))
        for first, second, ohms in self.resistors:
            i, j = index[self.shorts.find(first)], index[self.shorts.find(second)]
            if i == j:
                continue
            g = 1.0 / ohms
            matrix[i, i] += g
            matrix[j, j] += g
            matrix[i, j] -= g
            matrix[j, i] -= g
        kept = [index[self.shorts.find(p)] for p in ports]
        if len(set(kept)) != len(kept):
            raise WiringError("two ports are shorted together")
        inner = [i for i in range(len(nodes)) if i not in set(kept)]
        outer = matrix[np.ix_(kept, kept)]
        if not inner:
            return outer
        cross = matrix[np.ix_(kept, inner)]
        return outer - cross @ np.linalg.solve(matrix[np.ix_(inner, inner)], cross.T)


def build_network(boxes, cuts, sheets, terminals, feeds):
    """Resistor network of one net: boxes {layer: [box]}, cuts [(name, lower, upper, x, y)].

    terminals {name: (layer, box)} each become one node; feeds [(name, layer, x, y)] are
    points tied to a named node."""
    network = Network()
    points = {(layer, i): [] for layer, group in boxes.items() for i in range(len(group))}

    def attach(layer, x, y, node):
        hit = False
        for i, box in enumerate(boxes[layer]):
            if contains(box, x, y):
                points[(layer, i)].append((x, y, node))
                hit = True
        return hit

    # Join each cut to the metal above and below
    for count, (name, lower, upper, x, y) in enumerate(cuts):
        below, above = ("cut", count, "below"), ("cut", count, "above")
        if not (attach(lower, x, y, below) and attach(upper, x, y, above)):
            raise WiringError(f"{name} at ({x:.3f}, {y:.3f}) lands on no {lower} or {upper} of the net")
        network.add(below, above, sheets[name])

    # Join overlapping boxes of one layer at the middle of their overlap
    for layer, group in boxes.items():
        for i in range(len(group)):
            for j in range(i + 1, len(group)):
                if touches(group[i], group[j]):
                    overlap = group[i] & group[j]
                    node = ("overlap", layer, i, j)
                    points[(layer, i)].append((overlap.center().x, overlap.center().y, node))
                    points[(layer, j)].append((overlap.center().x, overlap.center().y, node))

    # Tie the feed points
    for name, layer, x, y in feeds:
        if not attach(layer, x, y, name):
            raise WiringError(f"feed {name} at ({x:.3f}, {y:.3f}) lands on no {layer} of the net")

    # Chain the points of each box along its long side
    for (layer, i), found in points.items():
        box = boxes[layer][i]
        inside = [name for name, (pin_layer, pin) in terminals.items() if pin_layer == layer and
                  pin.left - 1e-6 <= box.left and box.right <= pin.right + 1e-6 and
                  pin.bottom - 1e-6 <= box.bottom and box.top <= pin.top + 1e-6]
        if inside:
            for x, y, node in found:
                network.add(node, inside[0], 0.0)
            continue
        for name, (pin_layer, pin) in terminals.items():
            if pin_layer == layer:
                for x, y, node in found:
                    if contains(pin, x, y):
                        network.add(node, name, 0.0)
        along_x = box.width() >= box.height()
        width = box.height() if along_x else box.width()
        found.sort(key=lambda p: p[0] if along_x else p[1])
        for first, second in zip(found, found[1:]):
            length = abs(second[0] - first[0]) if along_x else abs(second[1] - first[1])
            network.add(first[2], second[2], sheets[layer] * length / width)
    return network


def net_of(boxes, cuts, seed_layer, x, y):
    """Boxes and cuts of the net that holds a point, from connectivity on Metal1 to Metal3."""
    union = Union()
    keys = [(layer, i) for layer, group in boxes.items() for i in range(len(group))]
    for layer, group in boxes.items():
        order = sorted(range(len(group)), key=lambda i: group[i].left)
        for a, i in enumerate(order):
            for j in order[a + 1:]:
                if group[j].left > group[i].right:
                    break
                if touches(group[i], group[j]):
                    union.join((layer, i), (layer, j))
    landed = []
    for count, (name, lower, upper, cx, cy) in enumerate(cuts):
        ends = [(layer, i) for layer in (lower, upper) for i, box in enumerate(boxes[layer]) if contains(box, cx, cy)]
        for end in ends[1:]:
            union.join(ends[0], end)
        landed.append(ends)
    seeds = [(seed_layer, i) for i, box in enumerate(boxes[seed_layer]) if contains(box, x, y)]
    if not seeds:
        raise WiringError(f"no {seed_layer} at ({x:.3f}, {y:.3f})")
    root = union.find(seeds[0])
    kept = {layer: [] for layer in boxes}
    for layer, i in keys:
        if union.find((layer, i)) == root:
            kept[layer].append(boxes[layer][i])
    net_cuts = [cut for cut, ends in zip(cuts, landed) if ends and union.find(ends[0]) == root]
    return kept, net_cuts


def port_point(layout, top, port):
    for shape in top.shapes(layout.find_layer(*PORT_TEXT[port])).each():
        if shape.is_text() and shape.text_string == port:
            point = shape.text_pos.to_dtype(layout.dbu)
            return point.x, point.y
    raise WiringError(f"no {port} label")


def lead_networks(gds, report, sheets):
    """Reduced conductance of the emitter net (to the Y pin) and of the collector net (to the rail ends)."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = {layer: flat_boxes(layout, top, spec) for layer, spec in METALS.items()}
    # Count a cut drawn twice at one place once, as the mask does
    cuts = {}
    for name, (spec, lower, upper) in CUTS.items():
        for box in flat_boxes(layout, top, spec):
            if abs(box.width() * box.height() - CUT_AREA) > 1e-6:
                raise WiringError(f"{name} cut of {box.width():.3f} x {box.height():.3f} um is not the kit's size")
            key = (name, round(box.center().x, 3), round(box.center().y, 3))
            cuts[key] = (name, lower, upper, box.center().x, box.center().y)
    cuts = list(cuts.values())
    found = devices(layout, top, report)
    names = sorted(found)
    width = top.dbbox().right

    # Emitters to the Y pin
    yx, yy = port_point(layout, top, "Y")
    y_boxes, y_cuts = net_of(boxes, cuts, "Metal2", yx, yy)
    terminals = {f"{name}.E": found[name]["E"] for name in names}
    emitter = build_network(y_boxes, y_cuts, sheets, terminals, [("Y", "Metal2", yx, yy)])
    emitter_ports = [f"{name}.E" for name in names] + ["Y"]

    # Collectors to both ends of the IOVDD rail
    vx, vy = port_point(layout, top, "IOVDD")
    v_boxes, v_cuts = net_of(boxes, cuts, "Metal3", vx, vy)
    terminals = {f"{name}.C": found[name]["C"] for name in names}
    rail = [box for box in v_boxes["Metal3"] if box.width() > 0.9 * width]
    if len(rail) != 1:
        raise WiringError(f"{len(rail)} full-width Metal3 boxes on IOVDD")
    middle = rail[0].center().y
    collector = build_network(v_boxes, v_cuts, sheets, terminals,
                              [("IOVDD", "Metal3", rail[0].left, middle), ("IOVDD", "Metal3", rail[0].right, middle)])
    collector_ports = [f"{name}.C" for name in names] + ["IOVDD"]

    return (names, emitter.reduce(emitter_ports), emitter_ports,
            collector.reduce(collector_ports), collector_ports, found)


def driving_point(matrix, port):
    """Resistance from one port to the last port, every other port open."""
    common = matrix.shape[0] - 1
    kept = [port, common]
    inner = [i for i in range(matrix.shape[0]) if i not in kept]
    reduced = matrix[np.ix_(kept, kept)]
    if inner:
        cross = matrix[np.ix_(kept, inner)]
        reduced = reduced - cross @ np.linalg.solve(matrix[np.ix_(inner, inner)], cross.T)
    return 1.0 / reduced[0, 0]


def resistor_lines(prefix, matrix, ports, nodes):
    """One resistor for every nonzero branch of a reduced conductance matrix."""
    lines = []
    for i in range(len(ports)):
        for j in range(i + 1, len(ports)):
            g = -matrix[i, j]
            if g > 1e-9:
                lines.append(f"R{prefix}_{ports[i].replace('.', '')}_{ports[j].replace('.', '')} "
                             f"{nodes[ports[i]]} {nodes[ports[j]]} {1.0 / g:.6g}")
    return lines


def rewrite(extracted, names, emitter, emitter_ports, collector, collector_ports, title):
    """The extracted netlist with each Nx = 2 npn13G2 on its own emitter and collector nodes."""
    text = Path(extracted).read_text()
    found = NX2.findall(text)
    if len(found) != len(names):
        raise WiringError(f"{extracted}: {len(found)} Nx = 2 npn13G2 on IOVDD, x and Y, {len(names)} in the layout")
    body = NX2.sub("", text)
    nodes = {f"{name}.E": f"e_{name.lower()}" for name in names} | {"Y": "Y"}
    nodes |= {f"{name}.C": f"c_{name.lower()}" for name in names} | {"IOVDD": "IOVDD"}

    # Place the devices and their lead networks before .ends
    # The four extracted instances share every net and parameter, so they are
    # renamed in the order of the layout, left to right.
    lines = ["* Nx = 2 npn13G2 on their own leads, named in layout order"]
    for name in names:
        lines.append(f"{name} c_{name.lower()} x e_{name.lower()} IOVSS npn13g2 nx=2")
    lines.append("* Emitter leads to the Y pin")
    lines += resistor_lines("E", emitter, emitter_ports, nodes)
    lines.append("* Collector leads to the IOVDD rail ends")
    lines += resistor_lines("C", collector, collector_ports, nodes)
    marker = re.search(r"^\.ends\b", body, re.MULTILINE | re.IGNORECASE)
    if not marker:
        raise WiringError(f"{extracted}: no .ends")
    body = body[:marker.start()] + "\n".join(lines) + "\n" + body[marker.start():]
    body = re.sub(r"\n{3,}", "\n\n", body)
    return f"* {title}\n" + body


def main():
    parser = argparse.ArgumentParser(description="Emitter and collector wiring resistance of each Nx = 2 "
                                                 "npn13G2, and an extracted netlist with it.")
    parser.add_argument("--gds", default="build/gds/fsinv_x4.gds")
    parser.add_argument("--report", default="build/reports/fsinv_x4.place.txt")
    parser.add_argument("--extracted", default="build/extracted/fsinv_x4.spice")
    parser.add_argument("--out", default="build/yard/npn_leads", help="folder of the rewritten netlists")
    arguments = parser.parse_args()
    report = (ROOT / arguments.report).read_text()
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)

    for corner, sheets in SHEETS.items():
        print(f"reading {arguments.gds} with the {corner} sheet and via resistances", flush=True)
        try:
            names, emitter, emitter_ports, collector, collector_ports, found = lead_networks(
                ROOT / arguments.gds, report, sheets)
            title = (f"fsinv_x4 extracted, with the {corner} wiring resistance of each Nx = 2 npn13G2 lead, "
                     f"written by benches/studies/npn_wiring.py")
            text = rewrite(ROOT / arguments.extracted, names, emitter, emitter_ports, collector, collector_ports,
                           title)
        except WiringError as error:
            print(f"FAIL {error}", file=sys.stderr)
            return 1

        # Report each lead alone, the others open
        for i, name in enumerate(names):
            e = driving_point(emitter, i)
            c = driving_point(collector, i)
            where = found[name]["E"][1].center().x
            print(f"{corner} {name} at x {where:.2f} um: emitter {e:.3f} ohm, collector {c:.3f} ohm", flush=True)
        path = out / f"fsinv_x4_{corner}.spice"
        path.write_text(text)
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
