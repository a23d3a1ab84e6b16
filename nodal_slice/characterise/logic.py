# Cell functions and arcs

import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()'])|(\S))")


class LogicError(ValueError):
    """A cell function or kind the characteriser cannot handle."""


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    side: tuple

    def side_text(self):
        return "_".join(f"{name}{int(level)}" for name, level in self.side)


def tokens(function):
    """Names and operators of a Liberty function string."""
    found = []
    for match in TOKEN.finditer(function):
        name, operator, other = match.groups()
        if other:
            raise LogicError(f"function {function!r}: unknown character {other!r}")
        found.append(name or operator)
    return found


def parse(function):
    """A function string as a nested tuple: ('name', X), ('not', e), ('and'|'or'|'xor', a, b)."""
    items = tokens(function)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    # Precedence from loose to tight: |, ^, &, then ! and postfix '
    def either():
        node = exclusive()
        while peek() == "|":
            take()
            node = ("or", node, exclusive())
        return node

    def exclusive():
        node = conjunction()
        while peek() == "^":
            take()
            node = ("xor", node, conjunction())
        return node

    def conjunction():
        node = unary()
        while peek() == "&":
            take()
            node = ("and", node, unary())
        return node

    def unary():
        item = peek()
        if item is None:
            raise LogicError(f"function {function!r} ends early")
        if item == "!":
            take()
            node = ("not", unary())
        elif item == "(":
            take()
            node = either()
            if peek() != ")":
                raise LogicError(f"function {function!r}: unbalanced parentheses")
            take()
        elif re.fullmatch(r"[A-Za-z_]\w*", item):
            node = ("name", take())
        else:
            raise LogicError(f"function {function!r}: unexpected {item!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    tree = either()
    if peek() is not None:
        raise LogicError(f"function {function!r}: unexpected {peek()!r}")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    return set().union(*(names(part) for part in tree[1:]))


def evaluate(tree, levels):
    """Value of a parsed function for input levels {name: bool}."""
    kind = tree[0]
    if kind == "name":
        if tree[1] not in levels:
            raise LogicError(f"no level for input {tree[1]}")
        return bool(levels[tree[1]])
    if kind == "not":
        return not evaluate(tree[1], levels)
    left, right = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": left and right, "or": left or right, "xor": left != right}[kind]


def vectors(inputs):
    """Every input vector, first input as the most significant bit."""
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def arcs(info, cell, binate=False):
    """Timing arcs of a combinational cell: pin, output, sense and each side state that passes the pin.

    A pin whose sense differs between side states, such as the select of a
    multiplexer, stops the characteriser. With binate set it gets one arc for
    each side state with that state's own sense, for callers that only toggle
    the pin (wire_current).
    """
    if info.get("kind", "combinational") != "combinational":
        raise LogicError(f"{cell}: kind {info['kind']!r} is not characterised, only combinational cells are")
    inputs, outputs, functions = info["inputs"], info["outputs"], info["function"]
    found = []
    for output in outputs:
        if output not in functions:
            raise LogicError(f"{cell}: output {output} has no function")
        tree = parse(functions[output])
        unknown = names(tree) - set(inputs)
        if unknown:
            raise LogicError(f"{cell}: function of {output} names {sorted(unknown)}, which are not inputs")
        for pin in inputs:
            others = [name for name in inputs if name != pin]
            passed = []
            for side in vectors(others):
                low = evaluate(tree, {**side, pin: False})
                high = evaluate(tree, {**side, pin: True})
                if low != high:
                    passed.append(("positive_unate" if high else "negative_unate",
                                   tuple((name, side[name]) for name in others)))
            if len({sense for sense, _ in passed}) > 1 and not binate:
                raise LogicError(f"{cell}: {pin} to {output} is not unate, which the characteriser does not handle")
            found += [Arc(pin, output, sense, side) for sense, side in passed]
    return found


def when(levels):
    """Liberty when string of an input vector."""
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())
