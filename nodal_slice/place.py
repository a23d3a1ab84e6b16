# Device placer

import random
from dataclasses import dataclass, field

from . import footprint as fp
from .primitives import mos, npn, taps, wells
from .primitives.base import Rect, snap


class PlaceError(RuntimeError):
    """The devices cannot be placed in the slice."""


# Device families that share a group, and the tie strip of each
FAMILY = {"pmos": "P", "nmos": "N", "npn": "N"}
TIE = {"N": ("ptap", "IOVSS"), "P": ("ntap", "IOVDD")}

# Implants that merge within a run of one kind, so need no space there
MERGED = {(a, b) for a in ("ThickGateOx", "NWell", "pSD") for b in ("ThickGateOx", "NWell", "pSD")}


# Placed shapes kept on each primitive, and packed groups kept by a search, cleared when this many pile up
KEPT = 2048
KEPT_PACKINGS = 20000


def kept(primitive, store_name, key, make):
    """A value kept on a primitive by key, made on first use."""
    store = primitive.__dict__.setdefault(store_name, {})
    if key not in store:
        if len(store) >= KEPT:
            store.clear()
        store[key] = make()
    return store[key]


@dataclass
class Instance:
    name: str
    kind: str
    primitive: object
    nets: dict
    x: float = 0.0
    y: float = 0.0
    flip: bool = False

    @property
    def grid(self):
        return self.primitive.grid

    def place_rect(self, rect):
        """A rect of the primitive in the slice frame, mirrored in y when flipped."""
        if self.flip:
            height = self.primitive.height
            rect = Rect(rect.layer, rect.x0, snap(height - rect.y1, self.grid), rect.x1,
                        snap(height - rect.y0, self.grid))
        return rect.moved(self.x, self.y, self.grid)

    def terminal_rects(self, terminal):
        return kept(self.primitive, "placed_terminals", (terminal, self.flip, self.x, self.y),
                    lambda: [self.place_rect(rect) for rect in self.primitive.terminals[terminal]])

    def own_boxes(self):
        """Footprint in the primitive's frame, mirrored where flipped, kept on the primitive."""
        store = self.primitive.__dict__.setdefault("footprints", {})
        if self.flip not in store:
            # Read a tie strip's footprint from its rects, which is quicker than its drawn cell
            drawn = self.primitive.params.get("rects")
            boxes = fp.of_rects(drawn, self.kind) if drawn is not None else fp.of_primitive(self.primitive)
            if self.flip:
                height = self.primitive.height
                boxes = {name: fp.Box(box.x0, snap(height - box.y1, self.grid), box.x1,
                                      snap(height - box.y0, self.grid))
                         for name, box in boxes.items()}
            store[self.flip] = boxes
        return store[self.flip]

    def boxes(self):
        return kept(self.primitive, "placed_footprints", (self.flip, self.x, self.y),
                    lambda: fp.shifted(self.own_boxes(), self.x, self.y, self.grid))

    def copy(self):
        return Instance(self.name, self.kind, self.primitive, dict(self.nets), self.x, self.y, self.flip)

    def rects(self, key):
        return [self.place_rect(rect) for rect in self.primitive.params.get(key, [])]


@dataclass
class Group:
    family: str
    members: list
    grid: float
    tap: Instance = None
    implants: list = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0
    footprint: dict = None
    offset: tuple = (0.0, 0.0)

    def instances(self):
        return self.members + [self.tap]

    def move(self, dx, dy):
        for instance in self.instances():
            instance.x = snap(instance.x + dx, self.grid)
            instance.y = snap(instance.y + dy, self.grid)
        self.implants = [rect.moved(dx, dy, self.grid) for rect in self.implants]
        self.offset = (snap(self.offset[0] + dx, self.grid), snap(self.offset[1] + dy, self.grid))

    @property
    def x(self):
        return min(box.x0 for box in self.boxes().values())

    @property
    def y(self):
        return min(box.y0 for box in self.boxes().values())

    def boxes(self):
        # Shift the packed footprint
        # Every edge and offset lies on the grid and snap rounds to the
        # nearest grid point, so shifting the union equals the union of
        # the shifted parts.
        if self.footprint is not None:
            return fp.shifted(self.footprint, self.offset[0], self.offset[1], self.grid)
        prints = [instance.boxes() for instance in self.instances()]
        for rect in self.implants:
            prints.append(fp.of_rects([rect], "pmos"))
        return fp.merged(*prints)


@dataclass
class Band:
    groups: list

    def instances(self):
        return [instance for group in self.groups for instance in group.instances()]

    def boxes(self):
        return fp.merged(*(group.boxes() for group in self.groups))

    def move(self, dx, dy):
        for group in self.groups:
            group.move(dx, dy)


@dataclass(slots=True)
class Placement:
    """Placed bands of one cell, with what the router made of them.

    The evaluator that search() is given sets routing where the router
    succeeds and failure, the router's message, where it refuses. The
    estimate keeps its stacked bands and channels in plan, for the router
    to go on from. With slots, an attribute that is not declared here
    cannot be set.
    """

    cell: object
    mode: str
    bands: list
    fingers: dict
    order: list
    routing: object = None
    failure: str = ""
    plan: object = None

    def instances(self):
        return [instance for band in self.bands for instance in band.instances()]

    def implants(self):
        return [rect for band in self.bands for group in band.groups for rect in group.implants]


def finger_options(rules, device):
    """Finger counts whose finger width is on the grid and within the kit's range."""
    least_w, most_w, _, _, most_nf = mos.limits(rules, device.kind)
    total = device.params["w"] * device.params["m"]
    options = []
    for count in range(1, most_nf + 1):
        width = total / count
        if width < least_w - 1e-9:
            break
        if width > most_w + 1e-9 or abs(snap(width, rules.grid) - width) > 1e-9:
            continue
        options.append(count)
    return options


def make_instance(rules, device, fingers, cache, landing=None, supplies=(), sizing=None):
    """The primitive of one netlist device at a finger count.

    A MOS with its drain on a rail and a signal on its source is drawn with
    the two swapped, so that the rail joins the source strap, which faces the
    rails. Source and drain of the kit's MOS are interchangeable in LVS.
    """
    if device.kind == "npn":
        key = ("npn", device.params["Nx"])
        if key not in cache:
            cache[key] = npn.npn13g2(rules, device.params["Nx"])
        nets = {name: device.pins[name] for name in ("C", "B", "E")}
        if sizing is not None:
            check_npn(device, cache[key], sizing)

        # Turn a collector on a rail toward the rails, below the emitter
        # A collector on a signal, as in a base-collector clamp, stays on top
        # and leaves upward like every other signal terminal.
        return Instance(device.name, "npn", cache[key], nets, flip=nets["C"] in supplies)
    count = fingers[device.name]
    width = snap(device.params["w"] * device.params["m"] / count, rules.grid)

    # Straps and gate pad as large as their current needs
    strap, gates = None, 1
    if sizing is not None:
        least = mos.least_strap(rules)

        # Grow a strap two grid steps at a time, so that the Via1 centred on it stays on the grid
        height = sizing.strap(device.name, least, 2 * rules.grid)
        strap = height if height > least + 1e-9 else None
        gates = sizing.limits.cuts("Cont", sizing.figure(sizing.mean, f"{device.name}.G"))
    key = (device.kind, width, device.params["l"], count, landing, strap, gates)
    if key not in cache:
        cache[key] = mos.hv_mos(rules, device.kind, width, device.params["l"], count, landing, strap, gates)
    if sizing is not None:
        check_current(device, cache[key], count, sizing)
    nets = {name: device.pins[name] for name in ("S", "D", "G")}

    # Put a rail on the source strap
    if nets["D"] in supplies and nets["S"] not in supplies:
        nets["S"], nets["D"] = nets["D"], nets["S"]
    return Instance(device.name, device.kind, cache[key], nets)


def check_current(device, primitive, count, sizing):
    """Refuse a finger count whose diffusion strips or contacts carry more than their limits.

    A strip between two fingers carries the current of both, so the worst
    strip takes 2/nf of the terminal's current (all of it at one finger).
    """
    limits = sizing.limits
    current = max(sizing.figure(sizing.mean, f"{device.name}.S"), sizing.figure(sizing.mean, f"{device.name}.D"))
    strip = current * min(1.0, 2.0 / count)
    params = primitive.params
    metal = limits.capacity("Metal1", params["strip_width"])
    contacts = params["strip_contacts"] * limits.per_cut["Cont"]
    if strip > min(metal, contacts) + 1e-12:
        raise PlaceError(f"{device.name}: at {count} fingers one diffusion strip carries {strip:.3f} mA, over its "
                         f"Metal1 ({metal:.3f} mA) or its {params['strip_contacts']} contacts ({contacts:.3f} mA)")
    gate = sizing.figure(sizing.mean, f"{device.name}.G")
    if gate > params["gate_contacts"] * limits.per_cut["Cont"] + 1e-12:
        raise PlaceError(f"{device.name}: its gate carries {gate:.3f} mA, over its {params['gate_contacts']} contacts")


def check_npn(device, primitive, sizing):
    """Refuse an npn13G2 whose terminal metal carries more than its limit, taken at its narrow side."""
    for terminal, rects in primitive.terminals.items():
        current = sizing.figure(sizing.mean, f"{device.name}.{terminal}")
        for rect in rects:
            limit = sizing.limits.capacity(rect.layer, min(rect.width, rect.height))
            if current > limit + 1e-12:
                raise PlaceError(f"{device.name}: terminal {terminal} carries {current:.3f} mA, over the "
                                 f"{limit:.3f} mA of its {rect.layer}")


def member_boxes(rules, instance):
    """A member's footprint with the implants its run will draw around it, kept on the primitive by place."""
    def make():
        boxes = instance.boxes()
        if instance.kind in ("nmos", "pmos"):
            implants = wells.group_layers(rules, instance.kind, instance.rects("activ"), instance.rects("gates"))
            boxes = fp.merged(boxes, fp.of_rects(implants, instance.kind))
        return boxes
    return kept(instance.primitive, "member_footprints", (instance.flip, instance.x, instance.y), make)


def runs(members):
    """Consecutive members of one kind."""
    found = []
    for member in members:
        if found and found[-1][0].kind == member.kind:
            found[-1].append(member)
        else:
            found.append([member])
    return found


@dataclass(frozen=True)
class Packing:
    """A packed group in its own frame: where each member and the tie strip sit, and what it covers."""

    positions: tuple
    tap_primitive: object
    tap_name: str
    tap_position: tuple
    implants: tuple
    width: float
    height: float
    footprint: dict


def pack_group(rules, space, family, members, cache):
    """Place a group's members left to right above its tie strip, extent at the origin.

    A packing depends only on the members' primitives and order, so each is
    packed once and kept in the cache for every later placement.
    """
    key = ("group", family, tuple((member.name, id(member.primitive), member.flip) for member in members))
    packings = cache.setdefault("packings", {})
    if key not in packings:
        if len(packings) >= KEPT_PACKINGS:
            packings.clear()
        group = pack_members(rules, space, family, members, cache)
        packings[key] = Packing(tuple((member.x, member.y) for member in members),
                             group.tap.primitive, group.tap.name,
                             (group.tap.x, group.tap.y), tuple(group.implants), group.width, group.height,
                             group.boxes())
    return group_from(packings[key], rules.grid, family, members)


def group_from(packing, grid, family, members):
    """A group of these member instances at a kept packing."""
    for member, (x, y) in zip(members, packing.positions):
        member.x, member.y = x, y
    kind, net = TIE[family]
    tap = Instance(packing.tap_name, kind, packing.tap_primitive, {"T": net}, *packing.tap_position)
    return Group(family, list(members), grid, tap, list(packing.implants), packing.width, packing.height,
                 packing.footprint)


def side_by_side(rules, space, family, members, cache):
    """x of each member left to right from 0, each clear of the one before; kept by prefix."""
    key = ("row", family, tuple((member.name, id(member.primitive), member.flip) for member in members))
    rows = cache.setdefault("rows", {})
    if key not in rows:
        if len(rows) >= KEPT_PACKINGS:
            rows.clear()
        xs = list(side_by_side(rules, space, family, members[:-1], cache)) if len(members) > 1 else []
        member = members[-1]
        x = 0.0
        if xs:
            previous = members[-2]
            previous.x, previous.y = xs[-1], 0.0
            member.x, member.y = 0.0, 0.0
            skip = MERGED if previous.kind == member.kind and member.kind in ("nmos", "pmos") else set()
            shift = fp.clearance(member_boxes(rules, previous), member_boxes(rules, member), space, "x", skip)
            x = rules.snap_up(max(shift, previous.x + previous.primitive.width))
        rows[key] = tuple(xs) + (snap(x, rules.grid),)
    return rows[key]


def strip_lift(rules, space, tap, member, skip):
    """Least height of a member above its tie strip; it depends on the layers' heights alone."""
    tap_boxes = tap.boxes()
    profile = tuple(sorted((name, box.y0, box.y1) for name, box in tap_boxes.items()))

    def make():
        lift = fp.clearance(tap_boxes, member_boxes(rules, member), space, "y", skip)
        straps = member.primitive.terminals.get("S", [])
        if member.kind in ("nmos", "pmos") and any(rect.height > rules["M1.e_w"] + 1e-9 for rect in straps):
            lift = max(lift, tap_boxes["Metal1"].y1 + rules["M1.e"] - member.boxes()["Metal1"].y0)
        return lift
    return kept(member.primitive, "lifts", (member.flip, member.y, profile, bool(skip)), make)


def pack_members(rules, space, family, members, cache):
    """Pack a group's members from scratch."""
    # Members side by side
    for member, x in zip(members, side_by_side(rules, space, family, members, cache)):
        member.x, member.y = x, 0.0
    left = min(member.x for member in members)
    right = max(member.x + member.primitive.width for member in members)
    span = snap(right - left, rules.grid)

    # Tie strip under the members
    kind, net = TIE[family]
    key = (kind, span)
    if key not in cache:
        cache[key] = (taps.ptap(rules, span, implant=True, draw=False) if kind == "ptap"
                      else taps.ntap(rules, span, draw=False))
    tap = Instance(f"{kind}_{members[0].name}", kind, cache[key], {"T": net})
    tap.x, tap.y = left, 0.0

    # Lift the members clear of the strip
    # A source strap wider than M1.e_w keeps M1.e from the strip's metal,
    # which runs beside it for the whole width of the device.
    lift = tap.primitive.height
    skip = MERGED if kind == "ntap" else set()
    for member in members:
        lift = max(lift, strip_lift(rules, space, tap, member, skip))
    lift = rules.snap_up(lift)
    for member in members:
        member.y = lift

    # Keep every device within the latch-up reach of the strip
    reach = min(rules["LU.a"], rules["LU.b"])
    ties = tap.rects("activ")
    for member in members:
        distance = max(member.boxes()["Activ"].y1 - max(t.y1 for t in ties), 0.0)
        if distance > reach + 1e-9:
            raise PlaceError(f"{member.name} lies {distance:.2f} um from its tie strip, beyond LU.a/LU.b ({reach} um)")

    # Implants of each run; the P group's well and oxide cover its strip
    implants = []
    ties = tap.rects("activ") if kind == "ntap" else []
    for run in runs(members):
        if run[0].kind == "npn":
            continue
        activs = [rect for member in run for rect in member.rects("activ")]
        gates = [rect for member in run for rect in member.rects("gates")]
        implants.extend(wells.group_layers(rules, run[0].kind, activs, gates, ties=ties))
    group = Group(family, list(members), rules.grid, tap, implants)

    # Extent at the origin
    boxes = group.boxes()
    x0 = min(box.x0 for box in boxes.values())
    y0 = min(box.y0 for box in boxes.values())
    group.move(-x0, -y0)
    boxes = group.boxes()
    group.width = snap(max(box.x1 for box in boxes.values()), rules.grid)
    group.height = snap(max(box.y1 for box in boxes.values()), rules.grid)
    return group


def side_start(template, boxes):
    """Least x of a footprint's origin so every class keeps its side keep-back."""
    return max(template.side_keep.get(name, 0.0) - box.x0 for name, box in boxes.items())


def side_room(template, boxes):
    """How far a footprint may move right before a class breaks the far keep-back."""
    return min(template.width - template.side_keep.get(name, 0.0) - box.x1 for name, box in boxes.items())


def pack(rules, space, template, cell, sequence, cache):
    """Shelf-pack groups into bands across the slice, left to right.

    Every band has its bottom at y = 0 here; the router stacks them. The
    caller decides how devices are grouped and ordered.
    """
    bands, current = [], []
    groups = []
    for family, members in sequence:
        groups.extend(split_group(rules, space, template, cell, family, members, cache))
    for group in groups:
        if current:
            previous = current[-1]
            shift = fp.clearance(previous.boxes(), group.boxes(), space, "x")
            group.move(rules.snap_up(max(shift, previous.x + previous.width)), 0.0)
            if side_room(template, group.boxes()) < -1e-9:
                bands.append(Band(current))
                current = []
        if not current:
            start = side_start(template, group.boxes())
            group.move(rules.snap_up(start), 0.0)
        current.append(group)
    if current:
        bands.append(Band(current))
    return bands


def fits(template, group):
    """True where a group standing alone in a band keeps both side keep-backs."""
    boxes = group.boxes()
    return side_room(template, boxes) - side_start(template, boxes) >= -1e-9


def split_group(rules, space, template, cell, family, members, cache):
    """Break a family into groups that each fit the slice width, keeping the order."""
    groups, chunk, packed = [], [], None
    for member in members:
        trial = pack_group(rules, space, family, chunk + [member], cache)
        if fits(template, trial):
            chunk, packed = chunk + [member], trial
            continue
        if not chunk:
            raise PlaceError(f"{cell.name}: {member.name} alone does not fit the slice width "
                             f"({trial.width:.3f} um)")
        # Seat the chunk's members again, since the trial moved them
        groups.append(pack_group(rules, space, family, chunk, cache))
        chunk = [member]
        packed = pack_group(rules, space, family, chunk, cache)
        if not fits(template, packed):
            raise PlaceError(f"{cell.name}: {member.name} alone does not fit the slice width "
                             f"({packed.width:.3f} um)")
    groups.append(packed)
    return groups


def sequence_for(rules, template, cell, mode, order, fingers, cache, sizing=None):
    """Groups of instances for one mode and order."""
    supplies = {rail.net for rail in template.rails}
    instances = {}
    for device in cell.devices:
        key = ("instance", device.name, fingers.get(device.name), template.landing)
        if key not in cache:
            cache[key] = make_instance(rules, device, fingers, cache, template.landing, supplies, sizing)
        instances[device.name] = cache[key].copy()
    if mode == "baseline":
        return [(FAMILY[instances[name].kind], [instances[name]]) for name in order]
    families = {"N": [], "P": []}
    for name in order:
        families[FAMILY[instances[name].kind]].append(instances[name])
    return [(family, families[family]) for family in ("N", "P") if families[family]]


def place(rules, space, template, cell, mode, order, fingers, cache, sizing=None):
    sequence = sequence_for(rules, template, cell, mode, order, fingers, cache, sizing)
    bands = pack(rules, space, template, cell, sequence, cache)
    return Placement(cell, mode, bands, dict(fingers), list(order))


def check_devices(rules, template, cell):
    """Fail early on a device that is wider than the slice at every finger count.

    The fewest fingers give the narrowest device, so only that count is drawn.
    """
    usable = template.width - 2 * max(template.side_keep.values())
    for device in cell.devices:
        if device.kind == "npn":
            continue
        options = finger_options(rules, device)
        if not options:
            raise PlaceError(f"{cell.name}: {device.name} has no finger count within the kit's widths")
        count = options[0]
        width = snap(device.params["w"] * device.params["m"] / count, rules.grid)
        primitive = mos.hv_mos(rules, device.kind, width, device.params["l"], count, template.landing)
        if primitive.width > usable:
            raise PlaceError(f"{cell.name}: {device.name} (w = {device.params['w']} um) is too wide "
                             f"for the slice at any finger count")


def carried_options(rules, device, sizing, landing, cache):
    """Finger counts whose diffusion strips and contacts carry the device's current."""
    options = finger_options(rules, device)
    if sizing is None:
        return options
    kept, reasons = [], []
    for count in options:
        try:
            make_instance(rules, device, {device.name: count}, cache, landing, (), sizing)
        except PlaceError as error:
            reasons.append(str(error))
            continue
        kept.append(count)
    if not kept:
        raise PlaceError(f"{device.name}: no finger count carries its current ({reasons[-1] if reasons else 'none'})")
    return kept


def initial_fingers(rules, cell, sizing=None, landing=None):
    """The netlist's finger counts where the kit allows them and they carry the current, else the fewest."""
    fingers = {}
    cache = {}
    for device in cell.devices:
        if device.kind == "npn":
            continue
        options = carried_options(rules, device, sizing, landing, cache)
        fingers[device.name] = device.params["ng"] if device.params["ng"] in options else options[0]
    return fingers


def check_estimate(estimated, routed, name):
    """Refuse an estimate deeper than the routed depth, which would let the search drop a better move."""
    if estimated > routed + 1e-9:
        raise PlaceError(f"{name}: the estimate {estimated:g} um exceeds the routed depth {routed:g} um")


@dataclass
class Tally:
    """What a search did: moves made, placements estimated and routed, and why any was refused."""

    moves: int = 0
    estimated: int = 0
    routed: int = 0
    route_failures: int = 0
    refused: int = 0


def search(rules, space, template, cell, evaluate, moves, seed, sizing=None, estimate=None, progress=None):
    """Improve finger counts and order by random moves, keeping any that does not deepen the slice.

    evaluate(placement) returns the depth and sets placement.routing, or
    returns None and sets placement.failure where the placement cannot be
    routed. estimate(placement) returns a depth that never exceeds the one
    evaluate would return, or None with placement.failure set; a move whose
    estimate is deeper than the best routed depth cannot be kept, so it is
    never routed. Without an estimate every move is routed. The search uses
    a fixed seed and a fixed count of moves. progress(move, best, depth),
    where given, is called after every move. Returns the best placement,
    its depth and the tally.
    """
    generator = random.Random(seed)
    cache = {}
    fingers = initial_fingers(rules, cell, sizing, template.landing)
    options = {device.name: carried_options(rules, device, sizing, template.landing, cache)
               for device in cell.devices if device.kind != "npn"}
    order = [device.name for device in cell.devices]

    # Sort by family and kind as the starting order
    rank = {"npn": 0, "nmos": 1, "pmos": 2}
    order.sort(key=lambda name: rank[next(d.kind for d in cell.devices if d.name == name)])

    failures = []
    tally = Tally(moves=moves)
    routed = {}

    def attempt(fingers, order, bound):
        try:
            placement = place(rules, space, template, cell, "synthesised", order, fingers, cache, sizing)
        except PlaceError as error:
            failures.append(str(error))
            tally.refused += 1
            return None, None

        # Estimate first, and route only what could be kept
        if estimate is not None:
            tally.estimated += 1
            low = estimate(placement)
            if low is None:
                failures.append(placement.failure)
                tally.refused += 1
                return None, None
            if bound is not None and low > bound:
                return None, None
        # Route a placement once; the same order and fingers give the same layout
        key = (tuple(order), tuple(sorted(fingers.items())))
        if key in routed:
            depth, failure = routed[key]
        else:
            tally.routed += 1
            depth = evaluate(placement)
            failure = placement.failure
            routed[key] = (depth, failure)
            if depth is None:
                tally.route_failures += 1
        if depth is None:
            failures.append(failure)
            return None, None
        if estimate is not None:
            check_estimate(low, depth, cell.name)
        return depth, placement

    best_depth, best = attempt(fingers, order, None)
    for move in range(1, moves + 1):
        trial_fingers, trial_order = dict(fingers), list(order)
        if options and generator.random() < 0.5:
            name = generator.choice(sorted(options))
            trial_fingers[name] = generator.choice(options[name])
        else:
            first, second = generator.sample(range(len(trial_order)), 2) if len(trial_order) > 1 else (0, 0)
            trial_order[first], trial_order[second] = trial_order[second], trial_order[first]
        depth, placement = attempt(trial_fingers, trial_order, best_depth)
        if depth is not None and (best_depth is None or depth <= best_depth):
            best_depth, best, fingers, order = depth, placement, trial_fingers, trial_order
        if progress is not None:
            progress(move, best, best_depth)
    if best is None:
        reasons = "; ".join(sorted(set(failures))[:5])
        raise PlaceError(f"{cell.name}: no placement could be routed ({reasons})")

    # Route the best again where it was kept on an earlier route of the same layout
    if best.routing is None and evaluate(best) != best_depth:
        raise PlaceError(f"{cell.name}: the best placement routed to another depth on a second route")
    return best, best_depth, tally


def baseline(rules, space, template, cell, fingers, sizing=None):
    """The same devices and finger counts in netlist order, each its own group."""
    order = [device.name for device in cell.devices]
    return place(rules, space, template, cell, "baseline", order, fingers, {}, sizing)
