# Cell netlist reader

import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(RuntimeError):
    """A netlist line cannot be read or names a device the project cannot draw."""


# Devices the primitives can draw
MOS_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
NPN_MODELS = {"npn13G2": "npn"}

# Diffusion areas and perimeters, as the kit's netlists give them; the layout sets its own
LAYOUT_PARAMS = {"ad", "as", "pd", "ps"}

# A parameter reference a call can fill: {name} and nothing else
PLAIN = re.compile(r"^\{\s*([A-Za-z_]\w*)\s*\}$")

NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Device:
    name: str
    kind: str
    model: str
    pins: dict
    params: dict = field(default_factory=dict)
    line: int = 0
    given: dict = field(default_factory=dict)

    def text(self):
        """The device as one netlist line, with its parameters as given."""
        return " ".join([self.name, *self.pins.values(), self.model] + [f"{key}={text}"
                                                                       for key, text in self.given.items()])


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    path: str = ""
    hierarchical: bool = False

    def nets(self):
        found = []
        for device in self.devices:
            for net in device.pins.values():
                if net not in found:
                    found.append(net)
        return found


def value(text, where):
    """SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    number, suffix = match.groups()
    suffix = suffix.lower()
    if suffix.startswith("meg"):
        scale = SCALE["meg"]
    elif suffix[:1] in SCALE:
        scale = SCALE[suffix[:1]]
    else:
        raise NetlistError(f"{where}: '{text}' is not a number with a known scale")
    return float(number) * scale


def strip_comment(line):
    """A netlist line without its end-of-line comment, as ngspice reads it.

    A ';' or '//' starts a comment anywhere, and a '$' only after a space, tab
    or comma, so that a net such as Z$1 keeps its name."""
    for index, char in enumerate(line):
        if char == ";" or line.startswith("//", index):
            return line[:index]
        if char == "$" and index > 0 and line[index - 1] in " \t,":
            return line[:index]
    return line


def logical_lines(text):
    """Join continuation lines and drop comments, keeping the first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = strip_comment(raw).rstrip()
        if not stripped.strip() or stripped.lstrip().startswith("*"):
            continue
        if stripped.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + stripped.lstrip()[1:]
            continue
        lines.append([number, stripped.strip()])
    return lines


def split_params(words, where):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, _, text = word.partition("=")
            if not key or not text:
                raise NetlistError(f"{where}: garbled parameter '{word}'")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"{where}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, params


def read_mos(words, where, number):
    positional, params = split_params(words[1:], where)
    if len(positional) != 5:
        raise NetlistError(f"{where}: a MOS needs drain, gate, source, bulk and a model")
    drain, gate, source, bulk, model = positional
    if model not in MOS_MODELS:
        raise NetlistError(f"{where}: unknown device model '{model}'")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: missing {key}=")
    parsed = {
        "w": round(value(params["w"], where) * 1e6, 6),
        "l": round(value(params["l"], where) * 1e6, 6),
        "ng": int(value(params.get("ng", "1"), where)),
        "m": int(value(params.get("m", "1"), where)),
    }
    if parsed["ng"] < 1 or parsed["m"] < 1 or parsed["w"] <= 0 or parsed["l"] <= 0:
        raise NetlistError(f"{where}: sizes must be positive")
    # Read the diffusion sizes, which the layout sets
    for key in LAYOUT_PARAMS & set(params):
        if value(params[key], where) < 0:
            raise NetlistError(f"{where}: {key} must not be negative")
    unknown = set(params) - {"w", "l", "ng", "m"} - LAYOUT_PARAMS
    if unknown:
        raise NetlistError(f"{where}: unknown MOS parameters {sorted(unknown)}")
    pins = {"D": drain, "G": gate, "S": source, "B": bulk}
    return Device(words[0], MOS_MODELS[model], model, pins, parsed, number, params)


def read_npn(words, where, number):
    positional, params = split_params(words[1:], where)
    if len(positional) not in (4, 5):
        raise NetlistError(f"{where}: an npn needs collector, base, emitter, an optional substrate and a model")
    model = positional[-1]
    if model not in NPN_MODELS:
        raise NetlistError(f"{where}: unknown device model '{model}'")
    nodes = positional[:-1]
    pins = {"C": nodes[0], "B": nodes[1], "E": nodes[2]}
    if len(nodes) == 4:
        pins["S"] = nodes[3]
    unknown = set(params) - {"nx", "m"}
    if unknown:
        raise NetlistError(f"{where}: unknown npn parameters {sorted(unknown)}")
    parsed = {"Nx": int(value(params.get("nx", "1"), where)), "m": int(value(params.get("m", "1"), where))}
    if parsed["Nx"] not in (1, 2):
        raise NetlistError(f"{where}: npn13G2 is drawn only at Nx = 1 or 2")
    return Device(words[0], "npn", model, pins, parsed, number, params)


@dataclass
class Definition:
    """One .subckt as written: ports, parameter defaults and body lines."""

    name: str
    ports: list
    defaults: dict
    lines: list
    number: int


def resolve(text, params, where):
    """A parameter value as given: a number, or a plain {name} taken from params."""
    match = PLAIN.match(text)
    if match:
        key = match.group(1).lower()
        if key not in params:
            raise NetlistError(f"{where}: parameter '{key}' has no value")
        return params[key]
    if any(char in text for char in "{}'"):
        raise NetlistError(f"{where}: expression '{text}' is not read; give a number or a plain {{name}}")
    return text


def substituted(words, params, where):
    """A device line with each parameter reference replaced by its value."""
    out = [words[0]]
    for word in words[1:]:
        key, equals, text = word.partition("=")
        out.append(f"{key}={resolve(text, params, where)}" if equals and key and text else word)
    return out


def renamed(device, call, nodes, keep):
    """An inner device seen from the caller: X<call>_<device>, ports on the call's nodes, other nets prefixed."""
    pins = {pin: nodes.get(net, net if net in keep else f"{call}_{net}") for pin, net in device.pins.items()}
    return Device(f"{call}_{device.name}", device.kind, device.model, pins, dict(device.params), device.line,
                  dict(device.given))


def flatten(definition, definitions, params, stack, source, keep):
    """Devices of one .subckt with every call of another .subckt of the file laid open."""
    devices = []
    for number, words in definition.lines:
        where = f"{source}:{number}"
        words = substituted(words, params, where)
        head = words[0].lower()
        positional, given = split_params(words[1:], where)
        model = positional[-1] if positional else ""
        if head[0] == "m" or model in MOS_MODELS:
            devices.append(read_mos(words, where, number))
            continue
        if model in NPN_MODELS:
            devices.append(read_npn(words, where, number))
            continue
        if head[0] != "x" or model.lower() not in definitions:
            raise NetlistError(f"{where}: unknown device model '{model}'")

        # Open a call of another .subckt
        inner = definitions[model.lower()]
        if inner.name.lower() in stack:
            path = " -> ".join([*stack, inner.name.lower()])
            raise NetlistError(f"{where}: recursive .subckt call ({path})")
        nodes = positional[:-1]
        if len(nodes) != len(inner.ports):
            raise NetlistError(f"{where}: {words[0]} gives {len(nodes)} nodes to .subckt {inner.name}, "
                               f"which has {len(inner.ports)} ports")
        count = given.pop("m", "1")
        unknown = set(given) - set(inner.defaults)
        if unknown:
            raise NetlistError(f"{where}: .subckt {inner.name} has no parameters {sorted(unknown)}")
        multiplier = int(value(count, where))
        if multiplier < 1:
            raise NetlistError(f"{where}: m must be positive")
        values = {**inner.defaults, **given}
        inside = flatten(inner, definitions, values, [*stack, inner.name.lower()], source, keep)
        mapping = dict(zip(inner.ports, nodes))
        for device in inside:
            outer = renamed(device, words[0], mapping, keep)
            outer.params["m"] *= multiplier
            if multiplier > 1:
                outer.given["m"] = str(outer.params["m"])
            devices.append(outer)
    return devices


def calls_another(definition, definitions):
    """Whether a line of the .subckt calls another .subckt of the file."""
    for _, words in definition.lines:
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and positional and positional[-1].lower() in definitions:
            return True
    return False


def parse(text, source="netlist"):
    """Every .subckt of a netlist, each flattened into its devices.

    An X line whose model is another .subckt of the same text is laid open:
    its devices are renamed X<call>_<device>, the inner nets other than the
    ports, ground and .global nets are prefixed with the call's name, and
    plain parameters ({name}) take the call's values or the .subckt's defaults.
    An m on the call multiplies the m of every device inside.
    """
    definitions = {}
    keep = {"0"}
    current = None
    for number, line in logical_lines(text):
        where = f"{source}:{number}"
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports, defaults = split_params([word for word in words[2:] if word.lower() != "params:"], where)
            current = Definition(words[1], ports, defaults, [], number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name.lower() in definitions:
                raise NetlistError(f"{where}: .subckt {current.name} is defined twice")
            definitions[current.name.lower()] = current
            current = None
        elif head.startswith("."):
            if head == ".global":
                keep.update(words[1:])
                continue
            if head in (".end", ".param", ".include", ".lib"):
                continue
            raise NetlistError(f"{where}: unknown control line '{words[0]}'")
        elif current is None:
            raise NetlistError(f"{where}: device outside a .subckt")
        elif head[0] in ("m", "q", "x"):
            current.lines.append((number, words))
        else:
            raise NetlistError(f"{where}: unknown device '{words[0]}'")
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    if not definitions:
        raise NetlistError(f"{source}: no .subckt found")

    # Flatten each .subckt on its own defaults
    cells = {}
    for definition in definitions.values():
        devices = flatten(definition, definitions, dict(definition.defaults), [definition.name.lower()], source,
                          keep)
        cells[definition.name] = Cell(definition.name, definition.ports, devices, source,
                                      calls_another(definition, definitions))
    for cell in cells.values():
        names = [device.name.lower() for device in cell.devices]
        duplicate = {name for name in names if names.count(name) > 1}
        if duplicate:
            raise NetlistError(f"{source}: device names used twice: {sorted(duplicate)}")
        if not cell.devices:
            raise NetlistError(f"{source}: .subckt {cell.name} has no devices")
    return cells


def flat_text(cell):
    """One .subckt of a cell with its devices flattened, for the runners that read netlist text."""
    lines = [f"* {cell.name}: flattened by nodal_slice.netlist from {cell.path}",
             " ".join([".subckt", cell.name, *cell.ports])]
    lines += [device.text() for device in cell.devices]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    cells = parse(path.read_text(), str(path))
    if name is None:
        name = path.stem
    if name not in cells:
        raise NetlistError(f"{path}: no .subckt {name}")
    return cells[name]
