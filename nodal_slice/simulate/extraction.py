# Extracted MOS with layout capacitance

import re

from ..netlist import NetlistError, strip_comment
from ..reduce import MOS_MODELS

FLAG = re.compile(r"^pre_layout=(.*)$", re.IGNORECASE)


def statements(text):
    """Physical lines grouped as ngspice reads them: a line and its continuations."""
    groups = []
    for number, raw in enumerate(text.splitlines(), start=1):
        code = strip_comment(raw).strip()
        if code.startswith("+"):
            if not groups:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            groups[-1].append(number - 1)
        elif code and not code.startswith("*"):
            groups.append([number - 1])
    return groups


def is_mos(words):
    """Whether a statement's words call one of the kit's MOS models."""
    if not words or words[0][0].lower() != "x":
        return False
    positional = []
    for word in words[1:]:
        if "=" in word:
            break
        positional.append(word)
    return bool(positional) and positional[-1].lower() in MOS_MODELS


# Set the flag line by line
# Magic writes pre_layout=0 on every MOS, and the kit's model then leaves out
# part of its overlap and all of its fringe capacitance. Only the code part of
# a line is rewritten, so an end-of-line comment keeps its text.
def layout_bound(text):
    """Netlist text with every MOS's pre_layout=0 set to pre_layout=1."""
    lines = text.splitlines(keepends=True)
    flagged = 0
    for group in statements(text):
        codes = [strip_comment(lines[index].rstrip("\r\n")) for index in group]
        words = " ".join(code.strip().lstrip("+") for code in codes).split()
        if not is_mos(words):
            continue

        # Check the flag of this device
        where = f"line {group[0] + 1} ({words[0]})"
        stray = [word for word in words if word.lower().startswith("pre_layout") and not FLAG.match(word)]
        if stray:
            raise NetlistError(f"{where}: garbled pre_layout ('{stray[0]}')")
        values = [FLAG.match(word).group(1) for word in words if FLAG.match(word)]
        if len(values) > 1:
            raise NetlistError(f"{where}: pre_layout given {len(values)} times")
        if not values:
            continue
        if values[0] not in ("0", "1"):
            raise NetlistError(f"{where}: garbled pre_layout={values[0]}, expected 0 or 1")
        flagged += 1

        # Rewrite the line that holds it
        for index, code in zip(group, codes):
            rest = lines[index][len(code):]
            lines[index] = re.sub(r"(?i)(?<!\S)(pre_layout=)0(?!\S)", r"\g<1>1", code) + rest

    if not flagged:
        raise NetlistError("no MOS carries pre_layout, so the netlist is not one that Magic extracted")
    return "".join(lines)
