# Parallel MOS fingers as one device

from .netlist import NetlistError, logical_lines, split_params, value

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}

# Drain and source parameters swap with the terminals
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def device_key(scope, words, where):
    """Grouping key and m of a MOS line, or None for any other line."""
    if words[0][0].lower() != "x":
        return None
    positional, params = split_params(words[1:], where)
    if not positional or positional[-1].lower() not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise NetlistError(f"{where}: a MOS needs drain, gate, source, body and a model")
    drain, gate, source, body, model = positional
    numbers = {key: value(text, where) for key, text in params.items()}
    count = numbers.pop("m", 1.0)
    if count < 1 or count != int(count):
        raise NetlistError(f"{where}: m={params['m']} is not a whole count")

    # Same device with drain and source swapped
    forward = tuple(sorted(numbers.items()))
    backward = tuple(sorted((SWAPPED.get(key, key), number) for key, number in numbers.items()))
    if (source, backward) < (drain, forward):
        drain, source, forward = source, drain, backward
    return (scope, model.lower(), drain, gate, source, body, forward), int(count)


def with_count(words, count):
    """A device line with its m replaced by count."""
    kept = [word for word in words if word.split("=", 1)[0].lower() != "m"]
    return " ".join(kept + [f"m={count}"])


# Merge identical fingers
# Magic writes each finger as its own device. Fingers with the same model,
# nets and parameters carry the same voltages, and the kit's models pass m on
# as PSP's mult, which scales every current and charge, so the circuit stays
# the same.
def parallel(text):
    """Netlist text with identical parallel MOS written once, with m their count."""
    lines = logical_lines(text)
    if not lines:
        raise NetlistError("netlist is empty")
    out, groups, scope = [], {}, 0
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            scope += 1
            out.append(line)
            continue
        found = device_key(scope, words, f"netlist line {number}")
        if found is None:
            out.append(line)
            continue
        key, count = found
        if key in groups:
            groups[key][1] += count
        else:
            groups[key] = [len(out), count]
            out.append(words)
    for place, count in groups.values():
        out[place] = with_count(out[place], count)
    first = f"* {len(groups)} MOS lines written by nodal_slice.reduce from parallel fingers"
    return "\n".join([first] + out) + "\n"
