# Kit file locations

import os
from pathlib import Path

# Folder of the kit under PDK_ROOT, and the PDK name its scripts expect
NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit file is missing or cannot be read."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; point it at the folder that holds {NAME}")
    return Path(root)


def kit_dir():
    path = pdk_root() / NAME
    if not path.is_dir():
        raise KitError(f"no {NAME} kit under {path.parent}")
    return path


# KLayout technology, rule decks and PCells
def klayout_dir():
    return kit_dir() / "libs.tech" / "klayout"


def klayout_tech():
    return klayout_dir() / "tech"


def layer_properties():
    return klayout_tech() / "sg13g2.lyp"


def drc_decks():
    return klayout_tech() / "drc" / "rule_decks"


def rule_table():
    return drc_decks() / "sg13g2_tech_default.json"


def drc_deck():
    return drc_decks() / "sg13g2_maximal.drc"


def pcell_dir():
    return klayout_dir() / "python" / "sg13g2_pycell_lib"


def pcell_tech():
    return pcell_dir() / "sg13g2_tech.json"


def npn_pcell_source():
    return pcell_dir() / "ihp" / "npn13G2_code.py"


# ngspice models and settings
def ngspice_dir():
    return kit_dir() / "libs.tech" / "ngspice"


def ngspice_model(name):
    """One file of the kit's ngspice models, such as cornerMOShv.lib."""
    return ngspice_dir() / "models" / name


def ngspice_init():
    return ngspice_dir() / ".spiceinit"


# Standard-cell technology LEF
def tech_lef():
    return kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


# sg13g2_io views
def io_dir():
    return kit_dir() / "libs.ref" / "sg13g2_io"


def io_lef():
    return io_dir() / "lef" / "sg13g2_io.lef"


def io_gds():
    return io_dir() / "gds" / "sg13g2_io.gds"


def io_cdl():
    return io_dir() / "cdl" / "sg13g2_io.cdl"


def io_spice():
    return io_dir() / "spice" / "sg13g2_io.spi"


def require(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path
