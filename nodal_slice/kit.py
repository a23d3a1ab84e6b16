# Kit file locations

import os
from pathlib import Path


class KitError(RuntimeError):
    """A kit file is missing or cannot be read."""


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir():
    path = pdk_root() / "ihp-sg13g2"
    if not path.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {path.parent}")
    return path


def klayout_tech():
    return kit_dir() / "libs.tech" / "klayout" / "tech"


def drc_decks():
    return klayout_tech() / "drc" / "rule_decks"


def io_lef():
    return kit_dir() / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"


def io_gds():
    return kit_dir() / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"


def io_cdl():
    return kit_dir() / "libs.ref" / "sg13g2_io" / "cdl" / "sg13g2_io.cdl"


def require(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path
