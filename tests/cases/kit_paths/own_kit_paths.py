# Kit paths built outside the kit module

import os
from pathlib import Path

from nodal_slice import kit


def models_from_environment():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def io_netlist_from_root():
    root = os.environ.get("PDK_ROOT")
    return Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")


def io_netlist_from_kit():
    return kit.kit_dir() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"


def layer_file():
    return kit.klayout_tech() / "sg13g2.lyp"


def drc_deck():
    decks = kit.drc_decks()
    return decks.joinpath("sg13g2_maximal.drc")
