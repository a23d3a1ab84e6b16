# Committed views from a build

import argparse
import shutil
import sys
import tomllib
from pathlib import Path

# Per-cell views: committed folder, built folder, file suffix
CELL_VIEWS = (("lef", "build/lef", ".lef"), ("verilog", "build/verilog", ".v"))


class InstallError(RuntimeError):
    """A listed cell has no built view, or the cell entries cannot be read."""


def install(root):
    """Copy the built views of the cells of cells.toml and remove committed views of cells no longer listed."""
    root = Path(root)
    entries = root / "cells" / "cells.toml"
    try:
        cells = sorted(tomllib.loads(entries.read_text()))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InstallError(f"cell entries cannot be read: {entries} ({error})") from error

    # Every listed cell must have each view built
    missing = [str(root / built / f"{cell}{suffix}") for _, built, suffix in CELL_VIEWS for cell in cells
               if not (root / built / f"{cell}{suffix}").is_file()]
    if not (root / "build" / "doc" / "template_values.rst").is_file():
        missing.append(str(root / "build" / "doc" / "template_values.rst"))
    if missing:
        raise InstallError("built view missing: " + ", ".join(missing))

    # Copy the listed cells, drop the others
    for committed, built, suffix in CELL_VIEWS:
        (root / committed).mkdir(exist_ok=True)
        for cell in cells:
            shutil.copyfile(root / built / f"{cell}{suffix}", root / committed / f"{cell}{suffix}")
            print(f"copied {committed}/{cell}{suffix}", flush=True)
        for stale in sorted((root / committed).glob(f"*{suffix}")):
            if stale.name[:-len(suffix)] not in cells:
                stale.unlink()
                print(f"removed {committed}/{stale.name}, whose cell is not in {entries.name}", flush=True)

    # Copy the template values
    shutil.copyfile(root / "build" / "doc" / "template_values.rst", root / "doc" / "template_values.rst")
    print("copied doc/template_values.rst", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the built views of the listed cells over the committed ones.")
    parser.add_argument("--root", default=".", help="project root")
    arguments = parser.parse_args(argv)
    try:
        install(arguments.root)
    except (InstallError, OSError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
