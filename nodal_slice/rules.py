# SG13G2 rule table

import json
import re
from pathlib import Path

from . import kit


class RuleError(RuntimeError):
    """A rule file is missing or garbled, or a rule is missing."""


# Deck rules used by the generator but absent from the JSON table
DECK_ONLY = ("npnG2.c", "npnG2.d", "npnG2.d1", "npnG2.e", "M2.c1", "M3.c1")

OUTPUT = re.compile(r'\.output\(\s*"([^"]+)"\s*,\s*"([^"]*)"\s*\)')
VALUE = re.compile(r"=\s*([0-9]+(?:\.[0-9]+)?)\s*$")


def json_name(key):
    """Deck name of a JSON key: the first underscore is the dot (M1_e_w is M1.e_w)."""
    if "_" not in key:
        return key
    head, tail = key.split("_", 1)
    return f"{head}.{tail}"


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule file missing: {path}")
    try:
        data = json.loads(path.read_text())
        table = data["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"rule file garbled: {path}: {error}") from None
    if not isinstance(table, dict) or not table:
        raise RuleError(f"rule file garbled: {path}: no drc_rules table")
    values = {}
    for key, value in table.items():
        # Skip rules that the kit marks as having no value
        if value == "No value":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RuleError(f"rule file garbled: {path}: {key} = {value!r} is not a number")
        values[json_name(key)] = float(value)
    return values


def read_deck(path):
    """Rules whose value is written in the deck's own output text."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule deck missing: {path}")
    text = path.read_text(errors="replace")
    values = {}
    for name, message in OUTPUT.findall(text):
        match = VALUE.search(message)
        if match:
            values.setdefault(name, []).append(float(match.group(1)))
    if not values:
        raise RuleError(f"rule deck garbled: {path}: no rule values found")
    return values


def family(deck, name):
    """One value for a rule that the deck splits by layer (npnG2.d.NWell and so on)."""
    found = []
    for key, numbers in deck.items():
        if key == name or key.startswith(name + "."):
            found.extend(numbers)
    if not found:
        return None
    if len(set(found)) != 1:
        raise RuleError(f"rule deck garbled: {name} has several values {sorted(set(found))}")
    return found[0]


class Rules:
    """Named rules in um, keyed as the deck names them (M1.b, npnG2.d)."""

    def __init__(self, values, sources):
        self.values = dict(values)
        self.sources = dict(sources)
        self.grid = self["grid"]

    def __getitem__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise RuleError(f"rule missing from the kit's deck: {name}") from None

    def __contains__(self, name):
        return name in self.values

    def snap_up(self, value):
        """Smallest grid multiple not below value."""
        steps = round(value / self.grid, 6)
        whole = int(steps) if steps == int(steps) else int(steps) + 1
        return round(whole * self.grid, 6)

    def replaced(self, **changes):
        """A copy with some rules changed, for tests and studies."""
        values = dict(self.values)
        for key, value in changes.items():
            name = key.replace("__", ".")
            if name not in values:
                raise RuleError(f"rule missing from the kit's deck: {name}")
            values[name] = value
        return Rules(values, self.sources)


def load(json_path=None, deck_path=None):
    json_path = Path(json_path or kit.rule_table())
    deck_path = Path(deck_path or kit.drc_deck())
    values = read_json(json_path)
    sources = {name: json_path.name for name in values}
    deck = read_deck(deck_path)
    for name in DECK_ONLY:
        value = family(deck, name)
        if value is None:
            raise RuleError(f"rule missing from the kit's deck: {name} in {deck_path}")
        values[name] = value
        sources[name] = deck_path.name
    if "grid" not in values:
        raise RuleError(f"rule missing from the kit's deck: grid in {json_path}")
    return Rules(values, sources)


_cached = None


def default():
    global _cached
    if _cached is None:
        _cached = load()
    return _cached
