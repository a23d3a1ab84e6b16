# Import direction tests

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "nodal_slice"

# Layout path and the files it shares with the simulators
LAYOUT = ["build.py", "place.py", "route.py", "wires.py", "footprint.py", "template.py", "layers.py", "rules.py",
          "netlist.py", "supply.py", "kit.py", "corners.py", "currents.py", "tables.py", "primitives", "views"]
SIMULATION = ("simulate", "characterise")


def modules(names=LAYOUT):
    """Every Python file of the layout path."""
    found = []
    for name in names:
        path = PACKAGE / name
        found += sorted(path.rglob("*.py")) if path.is_dir() else [path]
    return found


def imported(text, path):
    """Top-level package names under nodal_slice that a module's text imports."""
    try:
        tree = ast.parse(text, filename=str(path))
    except SyntaxError as error:
        raise AssertionError(f"{path}: cannot be read ({error})") from error
    depth = len(path.relative_to(PACKAGE).parts) - 1
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == "nodal_slice" and len(parts) > 1:
                    found.add(parts[1])
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0:
                parts = (node.module or "").split(".")
                if parts[0] != "nodal_slice":
                    continue
                inside = parts[1:]
            else:
                # Resolve a relative import against the module's own folder
                base = list(path.relative_to(PACKAGE).parts[:-1])
                if node.level - 1 > depth:
                    raise AssertionError(f"{path}: relative import above the package")
                base = base[:len(base) - (node.level - 1)]
                inside = base + ((node.module or "").split(".") if node.module else [])
            if inside:
                found.add(inside[0])
            else:
                found.update(alias.name for alias in node.names)
    return found


def offenders(paths):
    """Layout modules that import the simulation subpackage, with what they import."""
    bad = {}
    for path in paths:
        names = imported(path.read_text(), path) & set(SIMULATION)
        if names:
            bad[str(path.relative_to(PACKAGE))] = sorted(names)
    return bad


def test_layout_path_never_imports_the_simulators():
    paths = modules()
    print(f"scanning {len(paths)} modules of the layout path")
    assert len(paths) > 20
    assert offenders(paths) == {}


@pytest.mark.parametrize("folder, line", [
    ("", "from .simulate import spice"), ("", "from . import simulate"), ("", "from .characterise import run"),
    ("views", "import nodal_slice.simulate.spice"), ("views", "from nodal_slice.characterise import run"),
    ("views", "from ..characterise import deck"), ("views", "from .. import simulate, tables")])
def test_planted_import_is_caught(folder, line):
    print(f"scanning a layout module in nodal_slice/{folder} that holds '{line}'")
    found = imported(f"# planted\n{line}\n", PACKAGE / folder / "planted.py")
    assert found & set(SIMULATION)


def test_same_name_inside_a_subfolder_passes():
    print("scanning views/planted.py that imports its own sibling named simulate")
    assert not imported("from . import simulate\n", PACKAGE / "views" / "planted.py") & set(SIMULATION)


@pytest.mark.parametrize("line", ["from . import route", "from ..primitives import base", "import numpy",
                                  "from .. import corners, currents, tables"])
def test_plain_import_passes(line):
    print(f"scanning a layout module that holds '{line}'")
    assert not imported(f"{line}\n", PACKAGE / "views" / "plain.py") & set(SIMULATION)


def test_garbled_module_fails():
    print("scanning a module that does not parse")
    with pytest.raises(AssertionError, match="cannot be read"):
        imported("from . import (\n", PACKAGE / "build.py")


def test_missing_module_fails():
    print("scanning a layout path that names a missing file")
    with pytest.raises(FileNotFoundError):
        offenders(modules(["nofile.py"]))
