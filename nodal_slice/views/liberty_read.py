# Liberty reader

import math
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A library that cannot be read."""


# Read a library
@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        """Child groups of one kind, or the one whose first argument is name."""
        found = [group for group in self.groups if group.kind == kind]
        if name is None:
            return found
        for group in found:
            if group.args and group.args[0] == name:
                return group
        raise LibertyError(f"no {kind} ({name}) in {self.kind} ({', '.join(self.args)})")


LEXEME = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){};:,]|[^\s(){};:,"]+', re.DOTALL)


def lexemes(body):
    position = 0
    found = []
    while position < len(body):
        match = LEXEME.match(body, position)
        if not match:
            raise LibertyError(f"cannot read Liberty text at character {position}")
        item = match.group(0)
        position = match.end()
        if item.isspace() or item.startswith("/*") or item == "\\\n":
            continue
        found.append(item[1:-1] if item.startswith('"') else item)
    return found


def parse(body):
    """The library group of Liberty text, with its attributes and child groups."""
    items = lexemes(body)
    position = 0

    def expect(item):
        nonlocal position
        if position >= len(items) or items[position] != item:
            seen = items[position] if position < len(items) else "the end"
            raise LibertyError(f"expected {item!r}, found {seen!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(items) and items[position] != ")":
            if items[position] != ",":
                found.append(items[position])
            position += 1
        expect(")")
        return found

    def group(kind, args):
        nonlocal position
        node = Group(kind, args)
        expect("{")
        while position < len(items) and items[position] != "}":
            name = items[position]
            position += 1
            if position < len(items) and items[position] == ":":
                position += 1
                if position >= len(items):
                    raise LibertyError(f"attribute {name} has no value")
                node.attributes[name] = items[position]
                position += 1
                expect(";")
            elif position < len(items) and items[position] == "(":
                args = arguments()
                if position < len(items) and items[position] == "{":
                    node.groups.append(group(name, args))
                else:
                    node.attributes[name] = args
                    expect(";")
            else:
                raise LibertyError(f"cannot read statement {name!r} in {kind}")
        expect("}")
        return node

    if len(items) < 2 or items[0] != "library":
        raise LibertyError("text does not start with a library group")
    position = 1
    args = arguments()
    library = group("library", args)
    if position != len(items):
        raise LibertyError("text follows the library group")
    return library


def numbers(text, where):
    try:
        values = [float(word) for word in text.replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"{where}: {error}") from error
    if not values or not all(math.isfinite(value) for value in values):
        raise LibertyError(f"{where}: no finite numbers")
    return values


def read_table(group):
    """A two-index table as {(index_1, index_2): value}."""
    where = f"{group.kind} ({', '.join(group.args)})"
    try:
        first = numbers(group.attributes["index_1"][0], where)
        second = numbers(group.attributes["index_2"][0], where)
        rows = [numbers(row, where) for row in group.attributes["values"]]
    except (KeyError, IndexError) as error:
        raise LibertyError(f"{where}: {error} missing") from error
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{where}: values do not fill the {len(first)} x {len(second)} index")
    return {(a, b): rows[i][j] for i, a in enumerate(first) for j, b in enumerate(second)}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty missing: {path}")
    return parse(path.read_text())


# Look up delays
def path_delays(library, cell, slew, load):
    """cell_rise and cell_fall of every timing arc of a cell at one table point (pin, output, rise, fall)."""
    found = []
    group = library.find("cell", cell)
    for pin in group.find("pin"):
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if related is None:
                raise LibertyError(f"{cell} pin {pin.args[0]}: timing group without related_pin")
            values = []
            for name in ("cell_rise", "cell_fall"):
                tables_found = timing.find(name)
                if len(tables_found) != 1:
                    raise LibertyError(f"{cell} {related} to {pin.args[0]}: {len(tables_found)} {name} tables")
                table = read_table(tables_found[0])
                if (slew, load) not in table:
                    raise LibertyError(f"{cell} {related} to {pin.args[0]}: {name} has no entry at "
                                       f"{slew} ns and {load} pF")
                values.append(table[(slew, load)])
            found.append((related, pin.args[0], values[0], values[1]))
    if not found:
        raise LibertyError(f"{cell} has no timing arc")
    return found
