# Two-layer channel router

import bisect
import math
from dataclasses import dataclass, field

from . import footprint as fp
from .primitives.base import Rect, snap


class RouteError(RuntimeError):
    """A net cannot be routed in the slice."""


@dataclass
class Shape:
    net: str
    rect: Rect


@dataclass
class Channel:
    index: int
    y0: float = 0.0
    tracks: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    height: float = 0.0


@dataclass
class Trunk:
    net: str
    x0: float
    x1: float
    channel: int = 0
    track: int = 0
    columns: list = field(default_factory=list)
    width: float = 0.0
    current: float = 0.0


@dataclass
class Routing:
    shapes: list
    pins: dict
    trunks: list
    channels: list
    depth: float
    rail_vias: dict = field(default_factory=dict)


# Shapes a router geometry keeps for later routes, cleared when this many pile up
KEPT_SHAPES = 200000


def geometry_for(rules, template):
    """The router geometry of a rule table and template, made once and kept on the template."""
    store = template.__dict__.setdefault("geometries", {})
    if id(rules) not in store:
        store[id(rules)] = (rules, Geometry(rules, template))
    return store[id(rules)][1]


class Geometry:
    """Via and wire sizes of the router, all from the rule table."""

    def __init__(self, rules, template):
        self.rules = rules
        self.grid = rules.grid
        self.via = rules["V1.a"]
        self.via2 = rules["Vn.a"]
        self.half = snap(self.via / 2, self.grid)
        self.m1_side = rules["V1.c"]
        self.m1_end = rules["V1.c1"]
        self.m2_end = max(rules["M2.c1"], rules["Vn.c1"])
        self.m3_end = rules["M3.c1"]
        self.trunk_width = template.trunk_width
        self.branch_width = template.branch_width
        self.m1_space = max(rules["M1.b"], rules["M1.e"])
        self.m1_narrow_space = rules["M1.b"]
        self.m1_wide = rules["M1.e_w"]
        self.m2_wide = rules["Mn.e_w"]
        self.m2_space = rules["Mn.b"]
        self.m2_wide_space = max(rules["Mn.b"], rules["Mn.e"])
        self.m2_area = rules["Mn.d"]
        self.m1_area = rules["M1.d"]
        self.end = snap(self.half + self.m2_end, self.grid)
        self.cut_space = {"Via1": rules["V1.b"], "Via2": rules["Vn.b"]}
        self.drawn = {}

    def kept(self, key, make):
        """A shape drawn once for every route of the search, cleared when many pile up."""
        shape = self.drawn.get(key)
        if shape is None:
            if len(self.drawn) >= KEPT_SHAPES:
                self.drawn.clear()
            shape = self.drawn[key] = make()
        return shape

    def cut(self, layer, x, y):
        return self.kept((layer, x, y), lambda: self.draw_cut(layer, x, y))

    def draw_cut(self, layer, x, y):
        size = self.via if layer == "Via1" else self.via2
        half = size / 2
        grid = self.grid
        return Rect(layer, snap(x - half, grid), snap(y - half, grid), snap(x + half, grid), snap(y + half, grid))

    def landing_range(self, rect):
        """Via centres along a horizontal Metal1 strap that keep its enclosures."""
        if rect.height + 1e-9 < self.via + 2 * self.m1_side:
            return None
        margin = self.half + self.m1_end
        low, high = snap(rect.x0 + margin, self.grid), snap(rect.x1 - margin, self.grid)
        if high < low - 1e-9:
            return None
        return low, high, snap((rect.y0 + rect.y1) / 2, self.grid)

    def pad(self, x, y):
        return self.kept(("pad", x, y), lambda: self.draw_pad(x, y))

    def draw_pad(self, x, y):
        """Metal2 of a stacked Via1 and Via2, laid along x to leave the column above free."""
        length = self.rules.snap_up(max(self.m2_area / self.branch_width, self.via + 2 * self.m2_end))
        grid = self.grid
        half_length = snap(length / 2, grid)
        half = snap(self.branch_width / 2, grid)
        return Rect("Metal2", snap(x - half_length, grid), snap(y - half, grid), snap(x + half_length, grid),
                    snap(y + half, grid))

    def branch(self, x, y0, y1):
        return self.kept(("branch", x, y0, y1), lambda: self.draw_branch(x, y0, y1))

    def draw_branch(self, x, y0, y1):
        """Metal2 from one via centre to another, with its endcaps and least area."""
        low, high = min(y0, y1), max(y0, y1)
        bottom, top = snap(low - self.end, self.grid), snap(high + self.end, self.grid)
        least = self.rules.snap_up(self.m2_area / self.branch_width)
        if top - bottom < least:
            top = snap(bottom + least, self.grid)
        half = snap(self.branch_width / 2, self.grid)
        return Rect("Metal2", snap(x - half, self.grid), bottom, snap(x + half, self.grid), top)


class Columns:
    """Metal2 use of each router column, as y intervals with their nets, and the cuts placed.

    Columns lie left to right. Cuts are kept in square buckets as wide as a
    cut and its spacing. Two cuts that break the spacing have their lower
    left corners closer than that, so a new cut is compared only with the
    cuts of its own and the eight neighbouring buckets.
    """

    def __init__(self, xs, geometry):
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise RouteError("router columns are not in order from left to right")
        self.xs = xs
        self.geometry = geometry
        self.used = {index: [] for index in range(len(xs))}
        self.cuts = []
        self.bucket = max(geometry.cut_space.values()) + max(geometry.via, geometry.via2)
        self.buckets = {}

    def span(self, low, high):
        """Indices of the columns whose x may lie from low to high, with a margin for rounding."""
        return range(max(bisect.bisect_left(self.xs, low - 1e-6), 0), bisect.bisect_right(self.xs, high + 1e-6))

    def near(self, rect, space):
        """Columns whose branch would come within space of a Metal2 rect in x."""
        reach = self.geometry.branch_width / 2 + space
        xs = self.xs
        return [index for index in self.span(rect.x0 - reach, rect.x1 + reach)
                if xs[index] + reach > rect.x0 + 1e-9 and xs[index] - reach < rect.x1 - 1e-9]

    def block(self, rect, net, wide=True):
        """Reserve every column whose branch would come too near a Metal2 shape."""
        space = self.geometry.m2_wide_space if wide else self.geometry.m2_space
        for index in self.near(rect, space):
            self.used[index].append((rect.y0, rect.y1, net))

    def fits(self, rect, net, cuts=()):
        """True where a wire and its cuts keep their spaces; a wide wire keeps Mn.e to every other."""
        if not all(self.cut_clear(cut) for cut in cuts):
            return False
        wide = rect.width > self.geometry.m2_wide + 1e-9
        space = self.geometry.m2_wide_space if wide else self.geometry.m2_space
        return all(self.free(index, rect.y0, rect.y1, net, space) for index in self.near(rect, space))

    def keys(self, cut):
        column, row = math.floor(cut.x0 / self.bucket), math.floor(cut.y0 / self.bucket)
        return [(cut.layer, column + i, row + j) for i in (-1, 0, 1) for j in (-1, 0, 1)]

    def add_cuts(self, cuts):
        for cut in cuts:
            self.cuts.append(cut)
            key = (cut.layer, math.floor(cut.x0 / self.bucket), math.floor(cut.y0 / self.bucket))
            self.buckets.setdefault(key, []).append((cut.x0, cut.y0, cut.x1, cut.y1))

    def cut_clear(self, cut):
        """True where a cut keeps the via spacing to every cut placed, of any net, or lands on one.

        Metal2 of one net may overlap, so the columns alone would let two of
        its cuts come closer than V1.b in one column.
        """
        space = self.geometry.cut_space[cut.layer] - 1e-9
        x0, y0, x1, y1, layer = cut.x0, cut.y0, cut.x1, cut.y1, cut.layer
        column, row = math.floor(x0 / self.bucket), math.floor(y0 / self.bucket)
        buckets = self.buckets
        for i in (column - 1, column, column + 1):
            for j in (row - 1, row, row + 1):
                for ox0, oy0, ox1, oy1 in buckets.get((layer, i, j), ()):
                    dx = max(ox0 - x1, x0 - ox1, 0.0)
                    dy = max(oy0 - y1, y0 - oy1, 0.0)
                    if math.hypot(dx, dy) < space and (ox0, oy0, ox1, oy1) != (x0, y0, x1, y1):
                        return False
        return True

    def free(self, index, y0, y1, net, space=None):
        space = self.geometry.m2_space if space is None else space
        for low, high, other in self.used[index]:
            if other == net:
                continue
            if y1 + space > low + 1e-9 and high + space > y0 + 1e-9:
                return False
        return True

    def within(self, low, high):
        xs = self.xs
        return [i for i in self.span(low, high) if low - 1e-9 <= xs[i] <= high + 1e-9]


def assign_tracks(trunks, spacing):
    """Left-edge track assignment: each trunk on the lowest track free along its span."""
    ends = []
    for trunk in sorted(trunks, key=lambda t: (t.x0, t.x1, t.net)):
        for track, end in enumerate(ends):
            if end + spacing <= trunk.x0 + 1e-9:
                trunk.track = track
                ends[track] = trunk.x1
                break
        else:
            trunk.track = len(ends)
            ends.append(trunk.x1)
    return len(ends)


def terminals_of(placement, supplies):
    """Terminal rects of every net, with their layer, from the placed instances."""
    signal, supply = {}, {}
    for instance in placement.instances():
        for terminal, net in instance.nets.items():
            rects = instance.terminal_rects(terminal)
            target = supply if net in supplies else signal
            target.setdefault(net, []).append((instance.name, terminal, rects))
    return signal, supply


def stack(rules, template, placement, channels, geometry, space):
    """Move the bands up from the pad side, each clear of the channel below it."""
    previous_top = None
    lower = None
    for index, band in enumerate(placement.bands):
        boxes = band.boxes()
        base = max(template.pad_keep.get(name, 0.0) - box.y0 for name, box in boxes.items())
        y = max(base, 0.0)
        if lower is not None:
            metal_bottom = boxes["Metal1"].y0 if "Metal1" in boxes else 0.0
            y = max(y, fp.clearance(lower, boxes, space, "y"), previous_top + geometry.m1_space - metal_bottom)
        band.move(0.0, rules.snap_up(y))
        boxes = band.boxes()
        lower = boxes
        channel = channels[index]
        metal_top = boxes["Metal1"].y1
        channel.y0 = snap(metal_top + geometry.m1_space, rules.grid)
        place_tracks(channel, geometry)
        previous_top = snap(channel.y0 + channel.height, rules.grid) if channel.tracks else metal_top


def place_tracks(channel, geometry):
    """Track centres from the channel's bottom, each as wide as its widest trunk.

    Two narrow trunks keep M1.b; a trunk wider than M1.e_w keeps M1.e.
    """
    y = channel.y0
    tracks = []
    for index, width in enumerate(channel.widths):
        if index:
            wide = max(width, channel.widths[index - 1]) > geometry.m1_wide + 1e-9
            y = snap(y + (geometry.m1_space if wide else geometry.m1_narrow_space), geometry.grid)
        tracks.append(snap(y + width / 2, geometry.grid))
        y = snap(y + width, geometry.grid)
    channel.tracks = tracks
    channel.height = snap(y - channel.y0, geometry.grid) if tracks else 0.0


def faces_down(instance, terminal):
    """True where a terminal has another net's Metal2 of its own device above it.

    The flipped npn13G2 has its collector below the emitter strip, so the
    collector must leave downward; every other terminal leaves upward.
    """
    net = instance.nets[terminal]
    for rect in instance.terminal_rects(terminal):
        for other, other_net in instance.nets.items():
            if other_net == net:
                continue
            for block in instance.terminal_rects(other):
                if block.layer == "Metal2" and block.y0 >= rect.y1 and block.x0 < rect.x1 and block.x1 > rect.x0:
                    return True
    return False


def entries_by_channel(placement, supplies):
    """Each terminal with the channel it reaches: above its band, or below where it faces down.

    Channel i lies above band i; channel -1 stands for the rails under band 0.
    """
    signal, supply = {}, {}
    for index, band in enumerate(placement.bands):
        for instance in band.instances():
            for terminal, net in instance.nets.items():
                channel = index - 1 if faces_down(instance, terminal) else index
                entry = (instance.name, terminal, instance.terminal_rects(terminal), channel)
                (supply if net in supplies else signal).setdefault(net, []).append(entry)
    return signal, supply


def make_trunks(net, entries, current):
    """A trunk in every channel that a net's terminals reach, all spanning the net and sized for current."""
    low = min(rect.x0 for _, _, rects, _ in entries for rect in rects)
    high = max(rect.x1 for _, _, rects, _ in entries for rect in rects)
    trunks = []
    for channel in sorted({entry[3] for entry in entries}):
        trunk = Trunk(net, low, high)
        trunk.channel = channel
        trunk.current = current
        trunks.append(trunk)
    return trunks


@dataclass
class Plan:
    """A placement stacked into bands and channels, before any column is filled.

    Its depth is the slice depth that route() returns, because nothing the
    columns add may reach past the channels, the devices and the pins.
    """

    geometry: object
    trunks: list
    channels: list
    depth: float


def prepare(rules, template, placement, ports, space, sizing):
    """Trunks, tracks and the stacked bands of a placement, with the slice depth they fix.

    The bands move in place, so a placement is prepared once; route() reuses
    the plan kept on it.
    """
    geometry = geometry_for(rules, template)
    limits = sizing.limits
    supplies = {rail.net for rail in template.rails}
    signal, _ = terminals_of(placement, supplies)
    for port in ports:
        if port not in signal and port not in supplies:
            raise RouteError(f"port {port} joins no device")
    instances = {instance.name: instance for instance in placement.instances()}

    def current(entry):
        return sizing.terminal(instances[entry[0]], entry[1])

    # Trunks of signal nets and of lifted supply terminals
    signal, supply = entries_by_channel(placement, supplies)
    trunks = []
    for net in sorted(signal):
        entries = signal[net]
        if len(entries) < 2 and net not in ports:
            raise RouteError(f"net {net} has a single terminal and is no port")
        if any(entry[3] < 0 for entry in entries):
            raise RouteError(f"net {net} has a terminal that faces the rails")
        external = sizing.port(net) if net in ports else 0.0
        trunks.extend(make_trunks(net, entries, (sum(current(e) for e in entries) + external) / 2))
    lifted = {net: [e for e in entries if not direct(placement, e)] for net, entries in supply.items()}
    lifted = {net: entries for net, entries in lifted.items() if entries}
    for net in sorted(lifted):
        trunks.extend(make_trunks(net, lifted[net], sum(current(e) for e in lifted[net])))

    # Widths from current, then tracks of each channel and the bands in y
    for trunk in trunks:
        trunk.width = limits.width("Metal1", trunk.current, geometry.trunk_width, grid=2 * rules.grid)
    channels = [Channel(index) for index in range(len(placement.bands))]
    for channel in channels:
        members = [t for t in trunks if t.channel == channel.index]
        channel.widths = [0.0] * assign_tracks(members, geometry.m1_space + 2 * geometry.end)
        for trunk in members:
            channel.widths[trunk.track] = max(channel.widths[trunk.track], trunk.width)
    stack(rules, template, placement, channels, geometry, space)
    return Plan(geometry, trunks, channels, depth_for(rules, template, placement, [], channels, geometry))


def direct(placement, entry):
    """True where a supply terminal joins its rail straight down rather than by a trunk."""
    return entry[3] < 0 or entry[3] == 0 and placement_band(placement, entry[0]) == 0


def route(rules, template, placement, ports, space, sizing):
    """Stack the bands, route every net, and return the routing with the slice depth.

    Each band has a channel above it. A signal net gets a trunk in every
    channel its terminals reach, joined by risers. Supply terminals of the
    lowest band join their rail directly; the others join a supply trunk
    that rises to the rail. sizing gives the mean current of every terminal,
    port and rail, from which each trunk's width and each connection's
    count of parallel columns and cuts follow. A plan kept on the placement
    by an earlier estimate is used as it stands.
    """
    plan = placement.plan
    if plan is None:
        plan = placement.plan = prepare(rules, template, placement, ports, space, sizing)
    geometry, trunks, channels, depth = plan.geometry, plan.trunks, plan.channels, plan.depth
    limits = sizing.limits
    supplies = {rail.net for rail in template.rails}
    instances = {instance.name: instance for instance in placement.instances()}

    def current(entry):
        return sizing.terminal(instances[entry[0]], entry[1])

    # Absolute terminals and Metal2 already drawn by devices
    signal, supply = entries_by_channel(placement, supplies)
    columns = Columns(template.columns(), geometry)
    for instance in placement.instances():
        for terminal in instance.primitive.terminals:
            for rect in instance.terminal_rects(terminal):
                if rect.layer == "Metal2":
                    columns.block(rect, instance.nets.get(terminal))
    shapes = []

    def track_of(trunk):
        return channels[trunk.channel].tracks[trunk.track]

    def via1_count(amount):
        return limits.cuts("Via1", amount)

    # Every connection, most constrained first
    requests = []
    for net in sorted(supply):
        rail = template.rail(net)
        for entry in supply[net]:
            instance_name, terminal, rects, channel = entry
            if direct(placement, entry):
                stacks = max(via1_count(current(entry)), limits.cuts("Via2", current(entry)))
                requests.append(supply_request(geometry, columns, net, rail, rects, f"{instance_name}.{terminal}",
                                               stacks))
    routed = dict(signal)
    for net, entries in supply.items():
        kept = [e for e in entries if not direct(placement, e)]
        if kept:
            routed[net] = kept
    for net in sorted(routed):
        own = sorted((t for t in trunks if t.net == net), key=lambda t: t.channel)
        by_channel = {t.channel: t for t in own}
        for entry in routed[net]:
            instance_name, terminal, rects, channel = entry
            trunk = by_channel[channel]
            requests.append(branch_request(geometry, columns, trunk, rects, track_of(trunk),
                                           f"{instance_name}.{terminal}", via1_count(current(entry))))
        for lower, upper in zip(own, own[1:]):
            requests.append(riser_request(geometry, columns, lower, upper, channels,
                                          via1_count(min(lower.current, upper.current))))
        if net in supplies and own:
            trunk = own[0]
            count = max(via1_count(trunk.current), limits.cuts("Via2", trunk.current))
            requests.append(rail_riser_request(geometry, columns, trunk, track_of(trunk), template.rail(net), count,
                                               sizing.rail_vias(net)))
        if net in ports and net not in supplies:
            requests.append(pin_request(geometry, columns, own[-1], track_of(own[-1]), depth, template,
                                        via1_count(sizing.port(net))))
    pins, pin_wires = {}, []
    for request in sorted(requests, key=lambda r: (len(r.options), r.label)):
        taken, wires = request.fill(columns, shapes)
        for trunk in request.trunks:
            trunk.columns.extend(taken)
        if request.pin:
            wire = wires[0]
            pin_wires.append(wire)
            pins[request.net] = Rect("Metal2", wire.x0, snap(depth - template.pin_length, rules.grid), wire.x1, depth)

    # Enough Via2 on each rail for the slice's own current
    rail_vias = {}
    for net in sorted(supplies):
        count = sum(1 for shape in shapes if shape.net == net and shape.rect.layer == "Via2")
        needed = sizing.rail_vias(net)
        rail_vias[net] = (count, needed)
        if count < needed:
            raise RouteError(f"{net}: {count} Via2 on the rail, fewer than the {needed} its current needs")

    # Trunks across their columns
    for trunk in trunks:
        if not trunk.columns:
            raise RouteError(f"trunk of {trunk.net} in channel {trunk.channel} joins nothing")
        track_y = track_of(trunk)
        xs = [columns.xs[c] for c in trunk.columns]
        low = snap(min(xs) - geometry.half - geometry.m1_end, rules.grid)
        high = snap(max(xs) + geometry.half + geometry.m1_end, rules.grid)
        least = rules.snap_up(geometry.m1_area / trunk.width)
        if high - low < least:
            high = snap(low + least, rules.grid)
        half = snap(trunk.width / 2, rules.grid)
        bottom, top = snap(track_y - half, rules.grid), snap(track_y + half, rules.grid)
        shapes.append(Shape(trunk.net, Rect("Metal1", low, bottom, high, top)))

    # Refuse a route that draws past the depth the plan fixed
    # A pin's wire runs to the core-side edge by design, so only the others keep back.
    pin_ids = {id(wire) for wire in pin_wires}
    ends = [shape for shape in shapes if id(shape.rect) not in pin_ids]
    drawn = depth_for(rules, template, placement, ends, channels, geometry)
    if drawn > depth + 1e-9:
        raise RouteError(f"the routed shapes reach {drawn:g} um, past the planned depth {depth:g} um")
    return Routing(shapes, pins, trunks, channels, depth, rail_vias)


def placement_band(placement, name):
    for index, band in enumerate(placement.bands):
        if any(instance.name == name for instance in band.instances()):
            return index
    raise RouteError(f"{name} is in no band")


@dataclass
class Request:
    """One connection to make: the columns it may use, each with its Metal2 and cuts.

    Each option is (columns, make), where make() draws its (wire, cuts) only
    when the option's turn comes; an option takes one column, or several
    side by side under one wide wire. wanted options are taken where free,
    and at least at_least of them, each in parallel with the others.
    """

    net: str
    label: str
    options: list
    wanted: int = 1
    trunks: list = field(default_factory=list)
    pin: bool = False
    at_least: int = 1

    def fill(self, columns, shapes):
        taken, wires = [], []
        for indices, make in self.options:
            if any(index in taken for index in indices):
                continue
            wire, cuts = make()
            if not columns.fits(wire, self.net, cuts):
                continue
            columns.block(wire, self.net, wide=wire.width > columns.geometry.m2_wide + 1e-9)
            columns.add_cuts(cuts)
            shapes.append(Shape(self.net, wire))
            shapes.extend(Shape(self.net, cut) for cut in cuts)
            taken.extend(indices)
            wires.append(wire)
            if len(wires) == self.wanted:
                break
        if len(wires) < self.at_least:
            found = f"{len(wires)} of the {self.at_least} columns its current needs" if wires else "no free column"
            raise RouteError(f"{self.label} (net {self.net}): {found}")
        return taken, wires


# Risers from each supply trunk down to its rail
SUPPLY_CONNECTIONS = 2


def supply_request(geometry, columns, net, rail, rects, label, stacks=1):
    """Join a supply strap to its rail: stacked vias over the rail, else a branch, in every free column.

    stacks is the least count of columns, each with one Via1 and one Via2, that the strap's current needs.
    """
    low_rail = snap(rail.y0 + geometry.via2 / 2 + geometry.m3_end, geometry.grid)
    high_rail = snap(rail.y1 - geometry.via2 / 2 - geometry.m3_end, geometry.grid)
    options = []
    for rect in rects:
        span = geometry.landing_range(rect)
        if span is None:
            raise RouteError(f"{label}: strap too small to land a Via1")
        low, high, strap_y = span
        rail_y = min(max(strap_y, low_rail), high_rail)
        middle = (low + high) / 2
        for index in sorted(columns.within(low, high), key=lambda i: (abs(columns.xs[i] - middle), i)):
            x = columns.xs[index]

            def make(x=x, strap_y=strap_y, rail_y=rail_y):
                if abs(rail_y - strap_y) < 1e-9:
                    wire = geometry.pad(x, strap_y)
                else:
                    wire = geometry.branch(x, strap_y, rail_y)
                return wire, [geometry.cut("Via1", x, strap_y), geometry.cut("Via2", x, rail_y)]
            options.append(((index,), make))
    return Request(net, label, options, wanted=len(options) or 1, at_least=stacks)


def branch_request(geometry, columns, trunk, rects, track_y, label, count=1):
    """count Metal2 branches in parallel from a terminal to its trunk, nearest the trunk's middle first."""
    middle = (trunk.x0 + trunk.x1) / 2
    grid = geometry.grid
    options = []
    for rect in rects:
        if rect.layer == "Metal2":
            half = geometry.branch_width / 2
            low, high = snap(rect.x0 + half, grid), snap(rect.x1 - half, grid)
            for index in columns.within(low, high):
                x = columns.xs[index]

                def make(x=x, rect=rect):
                    if track_y > rect.y1:
                        wire = Rect("Metal2", snap(x - half, grid), rect.y0, snap(x + half, grid),
                                    snap(track_y + geometry.end, grid))
                    else:
                        wire = Rect("Metal2", snap(x - half, grid), snap(track_y - geometry.end, grid),
                                    snap(x + half, grid), rect.y1)
                    return wire, [geometry.cut("Via1", x, track_y)]
                options.append(((index,), make))
            continue
        span = geometry.landing_range(rect)
        if span is None:
            continue
        low, high, y = span
        for index in columns.within(low, high):
            x = columns.xs[index]

            def make(x=x, y=y):
                return geometry.branch(x, y, track_y), [geometry.cut("Via1", x, y), geometry.cut("Via1", x, track_y)]
            options.append(((index,), make))
    options.sort(key=lambda option: (abs(columns.xs[option[0][0]] - middle), option[0]))
    return Request(trunk.net, label, options, wanted=count, trunks=[trunk], at_least=count)


def rail_riser_request(geometry, columns, trunk, track_y, rail, count=1, rail_vias=1):
    """Metal2 from a supply trunk down to its rail, ending in Via2.

    At least count risers carry the trunk's current; up to the rail's own
    Via2 count are taken where free, since the trunk may be the rail's only
    feed.
    """
    low_rail = snap(rail.y0 + geometry.via2 / 2 + geometry.m3_end, geometry.grid)
    high_rail = snap(rail.y1 - geometry.via2 / 2 - geometry.m3_end, geometry.grid)
    rail_y = min(max(track_y, low_rail), high_rail)
    middle = (trunk.x0 + trunk.x1) / 2
    options = []
    for index in sorted(columns.within(trunk.x0, trunk.x1), key=lambda i: (abs(columns.xs[i] - middle), i)):
        x = columns.xs[index]

        def make(x=x):
            return geometry.branch(x, rail_y, track_y), [geometry.cut("Via2", x, rail_y), geometry.cut("Via1", x, track_y)]
        options.append(((index,), make))
    return Request(trunk.net, f"riser {trunk.net} to its rail", options,
                   wanted=max(SUPPLY_CONNECTIONS, count, rail_vias), trunks=[trunk], at_least=count)


def riser_request(geometry, columns, lower, upper, channels, count=1):
    """Metal2 joining a net's trunks in two channels, across the band between them."""
    low_y = channels[lower.channel].tracks[lower.track]
    high_y = channels[upper.channel].tracks[upper.track]
    middle = (max(lower.x0, upper.x0) + min(lower.x1, upper.x1)) / 2
    options = []
    for index in sorted(columns.within(max(lower.x0, upper.x0), min(lower.x1, upper.x1)),
                        key=lambda i: (abs(columns.xs[i] - middle), i)):
        x = columns.xs[index]

        def make(x=x):
            return geometry.branch(x, low_y, high_y), [geometry.cut("Via1", x, low_y), geometry.cut("Via1", x, high_y)]
        options.append(((index,), make))
    return Request(lower.net, f"riser {lower.net} {lower.channel}-{upper.channel}", options, wanted=count,
                   trunks=[lower, upper], at_least=count)


def pin_request(geometry, columns, trunk, track_y, depth, template, count=1):
    """A Metal2 pin at the core-side edge, joined down to its trunk by count cuts under one wire.

    The pin is one shape, so that a block router's wire to it meets every cut.
    """
    half = snap(geometry.branch_width / 2, geometry.grid)
    span = columns.within(trunk.x0, trunk.x1)
    options = []
    middle = (trunk.x0 + trunk.x1) / 2
    for start in range(len(span) - count + 1):
        indices = tuple(span[start:start + count])
        if indices[-1] - indices[0] != count - 1:
            continue
        xs = [columns.xs[index] for index in indices]
        x0, x1 = snap(xs[0] - half, geometry.grid), snap(xs[-1] + half, geometry.grid)

        def make(x0=x0, x1=x1, xs=xs):
            wire = Rect("Metal2", x0, snap(track_y - geometry.end, geometry.grid), x1, depth)
            return wire, [geometry.cut("Via1", x, track_y) for x in xs]
        options.append(((abs((x0 + x1) / 2 - middle), indices), make))
    options.sort(key=lambda option: option[0])
    options = [(key[1], make) for key, make in options]
    return Request(trunk.net, f"port {trunk.net}", options, trunks=[trunk], pin=True)


def depth_for(rules, template, placement, shapes, channels, geometry):
    """Slice depth: everything drawn, kept back from the core-side edge."""
    top = 0.0
    for channel in channels:
        if channel.tracks:
            top = max(top, channel.tracks[-1] + channel.widths[-1] / 2 + template.core_keep["Metal1"])
    for instance in placement.instances():
        for layer, box in instance.boxes().items():
            top = max(top, box.y1 + template.core_keep.get(layer, 0.0))
    for rect in placement.implants():
        layer = rect.layer
        top = max(top, rect.y1 + template.core_keep.get(layer, 0.0))
    for shape in shapes:
        layer = shape.rect.layer
        top = max(top, shape.rect.y1 + template.core_keep.get(layer, 0.0))
    for rail in template.rails:
        top = max(top, rail.y1 + template.core_keep["Metal3"])
    top = max(top, (channels[-1].tracks[-1] if channels[-1].tracks else 0.0) + template.pin_length)
    return rules.snap_up(top)
