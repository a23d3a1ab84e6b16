#!/usr/bin/env python3
# Study variants of fsinv_x4

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from nodal_slice import netlist

ROOT = Path(__file__).resolve().parent.parent.parent
OUT = "build/studies/variants"
CELL = "cells/fsinv_x4.spice"
SCRIPT = "benches/studies/variants.py"


class VariantError(RuntimeError):
    """A variant's base is missing, or one of its edits does not apply."""


@dataclass(frozen=True)
class Variant:
    base: str
    title: str
    edits: tuple


# Former sizing, commit 7f9201c
# The kept cell with the former sizes put back. Its fifth follower stays
# here, and the four-follower sizings drop it.
FORMER_FIVE = (
    "set XMP1 w=18u ng=4",
    "set XMCXN w=28u ng=7",
    "set XMCXP w=12u ng=3",
    "set XMN2 w=12u",
    "set XMPS w=32u ng=8",
    "set XMP5 w=2u",
    "set XMN5 w=2u",
)
FORMER = FORMER_FIVE + ("drop XQ5",)
FORMER_SIX = FORMER_FIVE + ("add after XQ5: XQ6 IOVDD X Y IOVSS npn13G2 Nx=2",)

# First sizing, commit 6c5471c
FIRST = FORMER + ("set XMCXN w=18u ng=4", "set XMCXP w=22u ng=5", "drop XQD1 XQD2 XQD3 XQD4")

# Clamp study splits, without the base-collector clamps
SPLIT_P12 = FORMER + ("drop XQD1 XQD2 XQD3 XQD4",)
SPLIT_P16 = SPLIT_P12 + ("set XMCXN w=24u ng=6", "set XMCXP w=16u ng=4")


def mnd(width, fingers):
    """Diode-connected hv nmos clamp from Y to X, in the place of the npn13G2 clamps."""
    return f"add after XMPS: XMND Y Y X IOVSS sg13_hv_nmos w={width}u l=0.45u ng={fingers} m=1"


def xqd(nodes, nx):
    """One npn13G2 clamp (collector, base, emitter), in the place of the npn13G2 clamps."""
    return f"add after XMPS: XQD {nodes} IOVSS npn13G2 Nx={nx}"


def study(title, base_edits, *edits):
    return Variant(CELL, title, tuple(base_edits) + edits)


# Sizing study: the former sizing with the changes named
SIZES = {
    "cap_half": ("MCXN 14 um, MCXP 6 um", FORMER, "set XMCXN w=14u ng=4", "set XMCXP w=6u ng=2"),
    "mn1_3": ("MN1 3 um", FORMER, "set XMN1 w=3u ng=1"),
    "mn1_9": ("MN1 9 um", FORMER, "set XMN1 w=9u"),
    "mn2_18": ("MN2 18 um", FORMER, "set XMN2 w=18u ng=4"),
    "mn5_1": ("MN5 1 um", FORMER, "set XMN5 w=1u"),
    "mn5_4": ("MN5 4 um", FORMER, "set XMN5 w=4u"),
    "mn5_8": ("MN5 8 um", FORMER, "set XMN5 w=8u ng=2"),
    "mp1_24": ("MP1 24 um", FORMER, "set XMP1 w=24u ng=6"),
    "mp1_24_mn5_4": ("MP1 24 um, MN5 4 um", FORMER, "set XMP1 w=24u ng=6", "set XMN5 w=4u"),
    "mp1_24_mps48": ("MP1 24 um, MPS 48 um", FORMER, "set XMP1 w=24u ng=6", "set XMPS w=48u ng=12"),
    "mp1_36_capx2": ("MP1 36 um, MCXN 56 um, MCXP 24 um", FORMER,
                     "set XMP1 w=36u ng=8", "set XMCXN w=56u ng=14", "set XMCXP w=24u ng=6"),
    "mp5_1": ("MP5 1 um", FORMER, "set XMP5 w=1u"),
    "mp5_4": ("MP5 4 um", FORMER, "set XMP5 w=4u"),
    "mps_8": ("MPS 8 um", FORMER, "set XMPS w=8u ng=2"),
    "mps_16": ("MPS 16 um", FORMER, "set XMPS w=16u ng=4"),
    "mps_16_mn5_4": ("MPS 16 um, MN5 4 um", FORMER, "set XMPS w=16u ng=4", "set XMN5 w=4u"),
    "mps_24": ("MPS 24 um", FORMER, "set XMPS w=24u ng=6"),
    "mps_48": ("MPS 48 um", FORMER, "set XMPS w=48u ng=12"),
    "mps_64": ("MPS 64 um", FORMER, "set XMPS w=64u ng=16"),
    "nocap_mp1_9": ("MP1 9 um, no MCXN, no MCXP", FORMER, "set XMP1 w=9u ng=2", "drop XMCXN XMCXP"),
    "q5": ("5 npn13G2", FORMER_FIVE),
    "q5_mp1_24": ("5 npn13G2, MP1 24 um", FORMER_FIVE, "set XMP1 w=24u ng=6"),
    "q5_cap75": ("5 npn13G2, MCXN 21 um, MCXP 9 um", FORMER_FIVE, "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2"),
    "q5_mp1_24_cap75": ("5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um", FORMER_FIVE,
                        "set XMP1 w=24u ng=6", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2"),
    "q5_mp1_24_cap75_mn5_4": ("5 npn13G2, MP1 24 um, MCXN 21 um, MCXP 9 um, MN5 4 um", FORMER_FIVE,
                              "set XMP1 w=24u ng=6", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2",
                              "set XMN5 w=4u"),
    "q5_mp1_30": ("5 npn13G2, MP1 30 um", FORMER_FIVE, "set XMP1 w=30u ng=7"),
    "q5_mp1_30_mn5_4": ("5 npn13G2, MP1 30 um, MN5 4 um", FORMER_FIVE, "set XMP1 w=30u ng=7", "set XMN5 w=4u"),
    "q6": ("6 npn13G2", FORMER_SIX),
    "q6_cap_half": ("6 npn13G2, MCXN 14 um, MCXP 6 um", FORMER_SIX, "set XMCXN w=14u ng=4", "set XMCXP w=6u ng=2"),
    "q6_mp1_30": ("6 npn13G2, MP1 30 um", FORMER_SIX, "set XMP1 w=30u ng=7"),
    "q6_mp1_30_mn5_4": ("6 npn13G2, MP1 30 um, MN5 4 um", FORMER_SIX, "set XMP1 w=30u ng=7", "set XMN5 w=4u"),
}

# Sizing study candidates: five npn13G2, MPS 24 um, MP5 1 um
CANDIDATE = FORMER_FIVE + ("set XMPS w=24u ng=6", "set XMP5 w=1u")
CANDIDATES = {
    "a": ("MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=24u ng=6", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2", "set XMN5 w=4u"),
    "b": ("MP1 24 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=24u ng=6", "set XMN5 w=4u"),
    "c": ("MP1 22 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=22u ng=5", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2", "set XMN5 w=4u"),
    "d": ("MP1 27 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=27u ng=6", "set XMN5 w=4u"),
    "e": ("MP1 24 um, MCXN 24 um, MCXP 8 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=24u ng=6", "set XMCXN w=24u ng=6", "set XMCXP w=8u ng=2", "set XMN5 w=4u"),
    "f": ("MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 3 um",
          "set XMP1 w=24u ng=6", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2", "set XMN5 w=3u"),
    "g": ("MP1 24 um, MCXN 21 um, MCXP 9 um, MPS 20 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=24u ng=6", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2", "set XMPS w=20u ng=5",
          "set XMN5 w=4u"),
    "i": ("MP1 22 um, MCXN 20 um, MCXP 8 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=22u ng=5", "set XMCXN w=20u ng=5", "set XMCXP w=8u ng=2", "set XMN5 w=4u"),
    "j": ("MP1 24 um, MN1 4 um, MCXN 21 um, MCXP 9 um, MPS 24 um, MP5 1 um, MN5 4 um",
          "set XMP1 w=24u ng=6", "set XMN1 w=4u ng=1", "set XMCXN w=21u ng=6", "set XMCXP w=9u ng=2",
          "set XMN5 w=4u"),
}

# Sizing study around the pick, the kept cell
AROUND_PICK = {
    "mn1_5": ("MN1 5 um", "set XMN1 w=5u"),
    "mn2_8": ("MN2 8 um", "set XMN2 w=8u ng=2"),
    "mn5_3": ("MN5 3 um", "set XMN5 w=3u"),
    "mn5_5": ("MN5 5 um", "set XMN5 w=5u ng=2"),
    "mp1_26": ("MP1 26 um", "set XMP1 w=26u"),
    "mps_28": ("MPS 28 um", "set XMPS w=28u ng=7"),
}

VARIANTS = {
    # Former and first sizings as such
    "fsinv_x4_former": study("fsinv_x4_former: fsinv_x4 as sized before the sizing study (commit 7f9201c)", FORMER),
    "fsinv_x4_first": study("fsinv_x4_first: fsinv_x4 as first sized, before the clamp study (commit 6c5471c)",
                            FIRST),

    # Architecture devices only
    "fsinv_x4_no_base_cap": study("fsinv_x4_no_base_cap: first sizing without its base capacitance, "
                                  "for the sizing study", FIRST, "drop XMCXN XMCXP"),
    "fsinv_x4_weak_drive": study("fsinv_x4_weak_drive: first sizing without its base capacitance, "
                                 "eight npn13G2 and a 1 um MP1, for the sizing study", FIRST,
                                 "set XMP1 w=1u ng=1", "drop XMCXN XMCXP",
                                 "add after XQ4: XQ5 IOVDD X Y IOVSS npn13G2 Nx=2",
                                 "add after XQ5: XQ6 IOVDD X Y IOVSS npn13G2 Nx=2",
                                 "add after XQ6: XQ7 IOVDD X Y IOVSS npn13G2 Nx=2",
                                 "add after XQ7: XQ8 IOVDD X Y IOVSS npn13G2 Nx=2"),

    # Clamp study on the first sizing
    "fsinv_x4_clamp": study("fsinv_x4_clamp: first sizing with a 0.3 um base-emitter clamp, for the clamp study",
                            FIRST, mnd(0.3, 1)),
    "fsinv_x4_base_vss": study("fsinv_x4_base_vss: first sizing with all of its base capacitance on IOVSS, "
                               "for the clamp study", FIRST, "set XMCXN w=40u ng=9", "drop XMCXP"),
    "fsinv_x4_base_vdd": study("fsinv_x4_base_vdd: first sizing with all of its base capacitance on IOVDD, "
                               "for the clamp study", FIRST, "drop XMCXN", "set XMCXP w=40u ng=9"),
    "fsinv_x4_npnbc_n2": study("fsinv_x4_npnbc_n2: first sizing with an npn13G2 base-collector clamp from Y to X, "
                               "for the clamp study", FIRST, xqd("X Y Y", 2)),
    **{f"fsinv_x4_clamp_w{width}": study(f"fsinv_x4_clamp_w{width}: first sizing with a {width} um "
                                         "diode-connected hv nmos clamp from Y to X, for the clamp study",
                                         FIRST, mnd(width, fingers))
       for width, fingers in ((2, 1), (8, 1), (32, 4), (64, 8), (128, 16))},

    # Clamp study on other splits of the base capacitance
    "fsinv_x4_split_p12": study("fsinv_x4_split_p12: first sizing with MCXP 12 um and MCXN 28 um, "
                                "for the clamp study", SPLIT_P12),
    "fsinv_x4_split_p16": study("fsinv_x4_split_p16: first sizing with MCXP 16 um and MCXN 24 um, "
                                "for the clamp study", SPLIT_P16),
    **{f"fsinv_x4_split_p{split}_clamp_w{width}": study(
        f"fsinv_x4_split_p{split}_clamp_w{width}: split_p{split} with a {width} um hv nmos clamp from Y to X, "
        "for the clamp study", edits, mnd(width, fingers))
       for split, edits in ((12, SPLIT_P12), (16, SPLIT_P16)) for width, fingers in ((64, 8), (128, 16))},
    **{f"fsinv_x4_split_p12_npnbc_n{nx}": study(
        f"fsinv_x4_split_p12_npnbc_n{nx}: split_p12 with an npn13G2 base-collector clamp (Nx = {nx}) from Y to X, "
        "for the clamp study", SPLIT_P12, xqd("X Y Y", nx))
       for nx in (2, 4, 8)},
    "fsinv_x4_split_p12_npnbe_n2": study("fsinv_x4_split_p12_npnbe_n2: split_p12 with a diode-connected npn13G2 "
                                         "clamp from Y to X, for the clamp study", SPLIT_P12, xqd("Y Y X", 2)),
    "fsinv_x4_split_p12_npnbc_2x2": study("fsinv_x4_split_p12_npnbc_2x2: split_p12 with two npn13G2 (Nx = 2) "
                                          "base-collector clamps from Y to X, for the clamp study", FORMER,
                                          "set XQD1 Nx=2", "set XQD2 Nx=2", "drop XQD3 XQD4"),
    "fsinv_x4_split_p12_npnbc_4x1": study("fsinv_x4_split_p12_npnbc_4x1: split_p12 with four npn13G2 (Nx = 1) "
                                          "base-collector clamps from Y to X, for the clamp study", FORMER),

    # Sizing study
    **{f"fsinv_x4_size_{name}": study(f"fsinv_x4_size_{name}: former sizing with {changes}", edits, *more)
       for name, (changes, edits, *more) in SIZES.items()},
    **{f"fsinv_x4_size_q5_{name}": study(f"fsinv_x4_size_q5_{name}: former sizing with 5 npn13G2, {changes}",
                                         CANDIDATE, *more)
       for name, (changes, *more) in CANDIDATES.items()},
    "fsinv_x4_size_q5_h": study("fsinv_x4_size_q5_h: the kept fsinv_x4, the pick of the sizing study", ()),
    **{f"fsinv_x4_size_q5_h_{name}": study(f"fsinv_x4_size_q5_h_{name}: the kept fsinv_x4 with {changes}", (), edit)
       for name, (changes, edit) in AROUND_PICK.items()},

    # CMOS yardsticks with the name and ports of fsinv_x4
    "cinv_yard_cap": study("cinv_yard_cap: hv CMOS inverter with the input capacitance of fsinv_x4, "
                           "for the yardstick study", (), "clear",
                           "add: XMP Y A IOVDD IOVDD sg13_hv_pmos w=25u l=0.45u ng=6 m=1",
                           "add: XMN Y A IOVSS IOVSS sg13_hv_nmos w=12.5u l=0.45u ng=3 m=1"),
    "cinv_yard_depth": study("cinv_yard_depth: the largest hv CMOS inverter whose slice is no deeper than "
                             "fsinv_x4, for the yardstick study", (), "clear",
                             *(f"add: XMP{i} Y A IOVDD IOVDD sg13_hv_pmos w=49u l=0.45u ng=11 m=1"
                               for i in range(1, 7)),
                             *(f"add: XMN{i} Y A IOVSS IOVSS sg13_hv_nmos w=49u l=0.45u ng=11 m=1"
                               for i in range(1, 4))),
}


def read_base(path):
    """Subcircuit line, device lines as word lists, and end line of a one-cell netlist."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"base netlist missing: {path}")
    try:
        lines = [line.split() for _, line in netlist.logical_lines(path.read_text())]
    except netlist.NetlistError as error:
        raise VariantError(f"{path}: {error}") from error
    if len(lines) < 3 or lines[0][0].lower() != ".subckt" or lines[-1][0].lower() != ".ends":
        raise VariantError(f"{path}: expected one .subckt with its devices and .ends")
    devices = lines[1:-1]
    stray = [words[0] for words in devices if words[0].startswith(".")]
    if stray:
        raise VariantError(f"{path}: control line {stray[0]} inside the cell")
    return lines[0], devices, lines[-1]


def find(devices, name, edit):
    for index, words in enumerate(devices):
        if words[0].lower() == name.lower():
            return index
    raise VariantError(f"edit {edit!r}: no device {name}")


def parameters(words, edit):
    """Name and value of every key=value word, which must all be well formed."""
    found = []
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key or not value or "=" in value:
            raise VariantError(f"edit {edit!r}: garbled parameter {word!r}")
        found.append((key, value))
    if not found:
        raise VariantError(f"edit {edit!r}: no parameter to set")
    return found


def apply(devices, edit):
    """Device lines after one edit: set, drop, add or clear."""
    devices = [list(words) for words in devices]
    verb, _, rest = edit.partition(" ")
    words = rest.split()

    # Set parameters of one device
    if verb == "set":
        if not words:
            raise VariantError(f"edit {edit!r}: no device named")
        index = find(devices, words[0], edit)
        for key, value in parameters(words[1:], edit):
            places = [i for i, word in enumerate(devices[index]) if word.lower().startswith(key.lower() + "=")]
            if len(places) != 1:
                raise VariantError(f"edit {edit!r}: {words[0]} has {len(places)} parameters {key}")
            devices[index][places[0]] = f"{devices[index][places[0]].split('=')[0]}={value}"
        return devices

    # Drop devices
    if verb == "drop":
        if not words:
            raise VariantError(f"edit {edit!r}: no device named")
        for name in words:
            del devices[find(devices, name, edit)]
        return devices

    # Drop every device
    if verb == "clear":
        if words:
            raise VariantError(f"edit {edit!r}: clear takes no device")
        return []

    # Add a device after another, or at the end
    if verb in ("add", "add:"):
        place, sep, line = edit.partition(":")
        where = place.split()[1:]
        line = line.split()
        if not sep or len(line) < 3 or not (where == [] or (len(where) == 2 and where[0] == "after")):
            raise VariantError(f"edit {edit!r}: expected 'add: LINE' or 'add after DEVICE: LINE'")
        if any(words[0].lower() == line[0].lower() for words in devices):
            raise VariantError(f"edit {edit!r}: device {line[0]} is already there")
        index = find(devices, where[1], edit) + 1 if where else len(devices)
        devices.insert(index, line)
        return devices

    raise VariantError(f"edit {edit!r}: unknown edit, expected set, drop, add or clear")


def check(name, devices):
    """Every device a kit MOS or npn13G2 with nodes and well-formed parameters, each name once.

    The layout's reader is not used, because a study netlist may hold
    devices that the layout cannot draw (an npn13G2 at Nx = 8)."""
    if not devices:
        raise VariantError(f"{name}: no device left")
    models = set(netlist.MOS_MODELS) | set(netlist.NPN_MODELS)
    seen = set()
    for words in devices:
        try:
            positional, _ = netlist.split_params(words[1:], f"{name} {words[0]}")
        except netlist.NetlistError as error:
            raise VariantError(str(error)) from error
        if len(positional) < 3 or positional[-1] not in models:
            raise VariantError(f"{name} {words[0]}: expected nodes and a kit model, got {' '.join(words)!r}")
        if words[0].lower() in seen:
            raise VariantError(f"{name}: device {words[0]} twice")
        seen.add(words[0].lower())


def text(name, variant, root=ROOT):
    """Netlist text of one variant."""
    head, devices, end = read_base(Path(root) / variant.base)
    for edit in variant.edits:
        devices = apply(devices, edit)
    check(name, devices)
    if not variant.title.startswith(f"{name}: "):
        raise VariantError(f"{name}: title must begin with the variant's name")
    lines = [f"* {variant.title}",
             f"* Written by {SCRIPT} from {variant.base}; do not edit.",
             " ".join(head), *(" ".join(words) for words in devices), " ".join(end)]
    return "\n".join(lines) + "\n"


def write(names, out, table=VARIANTS, root=ROOT):
    """Write the named variants into out, checking every one before the first is written."""
    unknown = [name for name in names if name not in table]
    if unknown:
        raise VariantError(f"no such variant: {', '.join(unknown)}")
    texts = {name: text(name, table[name], root) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name, written in texts.items():
        (out / f"{name}.spice").write_text(written)
    return [out / f"{name}.spice" for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the study variants of fsinv_x4 from their bases and edits.")
    parser.add_argument("names", nargs="*", help="variants (default: all)")
    parser.add_argument("--out", default=OUT, help=f"folder (default {OUT})")
    arguments = parser.parse_args(argv)
    names = arguments.names or sorted(VARIANTS)
    out = Path(arguments.out)
    if not out.is_absolute():
        out = ROOT / out
    try:
        paths = write(names, out)
    except VariantError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {Path(arguments.out) / path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
