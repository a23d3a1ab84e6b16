# Kit path tests

import ast
import re
from pathlib import Path

import pytest

from nodal_slice import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# Folders of the kit that only nodal_slice/kit.py may name
KIT_FOLDERS = ("libs.tech", "libs.ref", kit.NAME)
ROOT_ONLY = ("kit_dir", "pdk_root")


# Helpers
def is_kit_call(node):
    return (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
            and isinstance(node.func.value, ast.Name) and node.func.value.id == "kit")


def own_kit_paths(path):
    """(line, function, what) of every kit path that a source file builds for itself."""
    tree = ast.parse(Path(path).read_text(), str(path))
    found = []

    # Name each node after its function
    owner = {}
    for function in ast.walk(tree):
        if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
            for node in ast.walk(function):
                owner.setdefault(node, function.name)

    # Names bound to a kit location
    bound = {target.id for node in ast.walk(tree) if isinstance(node, ast.Assign) and is_kit_call(node.value)
             for target in node.targets if isinstance(target, ast.Name)}

    def kit_location(node):
        return is_kit_call(node) or isinstance(node, ast.Name) and node.id in bound

    for node in ast.walk(tree):
        what = None
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            if any(part in KIT_FOLDERS for part in re.split(r"[/\\]", node.value)):
                what = f"kit folder {node.value!r}"
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if name in ("get", "getenv") and node.args[0].value == "PDK_ROOT":
                what = "PDK_ROOT read"
        elif isinstance(node, ast.Subscript) and isinstance(node.ctx, ast.Load):
            if isinstance(node.slice, ast.Constant) and node.slice.value == "PDK_ROOT":
                what = "PDK_ROOT read"
        if is_kit_call(node) and node.func.attr in ROOT_ONLY:
            what = f"kit.{node.func.attr}()"
        if isinstance(node, ast.BinOp) and isinstance(node.op, ast.Div) and kit_location(node.left):
            what = "path joined onto a kit location"
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr == "joinpath"
                and kit_location(node.func.value)):
            what = "path joined onto a kit location"
        if what:
            found.append((node.lineno, owner.get(node, "<module>"), what))
    return sorted(set(found))


def project_sources():
    """Every Python file of the project but the kit module, this test (which names the kit folders) and the inputs."""
    paths = []
    for folder in ("nodal_slice", "benches", "tests"):
        paths.extend(sorted((ROOT / folder).rglob("*.py")))
    skipped = {ROOT / "nodal_slice" / "kit.py", Path(__file__).resolve()}
    return [path for path in paths if path not in skipped and CASES not in path.parents]


# The scan itself
def test_scan_finds_every_own_kit_path():
    found = own_kit_paths(CASES / "kit_paths" / "own_kit_paths.py")
    for line, function, what in found:
        print(f"line {line} in {function}: {what}")
    functions = {function for _, function, _ in found}
    assert functions == {"models_from_environment", "io_netlist_from_root", "io_netlist_from_kit", "layer_file",
                         "drc_deck"}


def test_no_kit_path_outside_the_kit_module():
    sources = project_sources()
    print(f"scanning {len(sources)} files")
    found = [f"{path.relative_to(ROOT)}:{line} ({what})"
             for path in sources for line, _, what in own_kit_paths(path)]
    for entry in found:
        print(entry)
    assert found == []


# Every kit location the project reads
@pytest.mark.parametrize("location", [kit.layer_properties, kit.rule_table, kit.drc_deck, kit.pcell_tech,
                                      kit.npn_pcell_source, kit.ngspice_init, kit.tech_lef, kit.io_lef,
                                      kit.io_gds, kit.io_cdl, kit.io_spice])
def test_kit_file_exists(location):
    path = location()
    print(f"{location.__name__}: {path}")
    assert kit.require(path).is_file()


def test_kit_model_exists():
    for name in ("cornerMOShv.lib", "cornerHBT.lib", "sg13g2_hbt_mod.lib"):
        assert kit.require(kit.ngspice_model(name)).is_file()


def test_missing_kit_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match=kit.NAME):
        kit.io_spice()
