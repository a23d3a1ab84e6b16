# Study variant table tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "studies" / "variants.py"

spec = importlib.util.spec_from_file_location("variants", SCRIPT)
variants = importlib.util.module_from_spec(spec)
spec.loader.exec_module(variants)


def one(name, *edits):
    return {name: variants.Variant(variants.CELL, f"{name}: test variant", edits)}


# Write the whole table
def test_every_variant_applies(tmp_path):
    print(f"writing all {len(variants.VARIANTS)} variants")
    paths = variants.write(sorted(variants.VARIANTS), tmp_path)
    assert len(paths) == len(variants.VARIANTS)
    assert all(path.read_text().startswith(f"* {path.stem}: ") for path in paths)


def test_kept_sizing_is_the_cell():
    print("the pick with no edits holds the cell's device lines")
    written = variants.text("fsinv_x4_size_q5_h", variants.VARIANTS["fsinv_x4_size_q5_h"])
    cell = (ROOT / variants.CELL).read_text()
    lines = [" ".join(line.split()) for _, line in variants.netlist.logical_lines(cell)]
    assert [line for _, line in variants.netlist.logical_lines(written)] == lines


# Edit one device
def test_set_drop_and_add_by_hand(tmp_path):
    print("MP1 to 30 um, Q5 dropped, a clamp after MPS")
    clamp = "add after XMPS: XMND Y Y X IOVSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1"
    table = one("v", "set XMP1 w=30u ng=7", "drop XQ5", clamp)
    text = variants.text("v", table["v"])
    lines = text.splitlines()
    assert "XMP1 X A IOVDD IOVDD sg13_hv_pmos w=30u l=0.45u ng=7 m=1" in lines
    assert not any(line.startswith("XQ5 ") for line in lines)
    assert lines[lines.index("XMPS X Z Y IOVDD sg13_hv_pmos w=24u l=0.45u ng=6 m=1") + 1].startswith("XMND ")


@pytest.mark.parametrize("edit", ["set XMP9 w=30u", "drop XQ9", "drop XQ1 XQ9",
                                  "add after XQ9: XQ10 IOVDD X Y IOVSS npn13G2 Nx=2"])
def test_missing_device_fails(edit):
    print(f"edit on a device the cell lacks: {edit}")
    with pytest.raises(variants.VariantError, match="no device"):
        variants.text("v", one("v", edit)["v"])


@pytest.mark.parametrize("edit", ["set XMP1 w24u", "set XMP1", "set XMP1 w=", "set XMP1 nf=2", "set",
                                  "move XMP1 w=3u", "add XQ9 IOVDD X Y IOVSS npn13G2 Nx=2",
                                  "add before XQ1: XQ9 IOVDD X Y IOVSS npn13G2 Nx=2",
                                  "add: XQ9 IOVDD X Y IOVSS npn13G2 Nx=", "add: XQ9 IOVDD X Y IOVSS nokit_npn Nx=2",
                                  "add: XQ1 IOVDD X Y IOVSS npn13G2 Nx=2", "clear XQ1"])
def test_garbled_edit_fails(edit):
    print(f"garbled edit: {edit}")
    with pytest.raises(variants.VariantError):
        variants.text("v", one("v", edit)["v"])


def test_missing_base_fails(tmp_path):
    print("a base netlist that is not there")
    table = {"v": variants.Variant("absent.spice", "v: test variant", ())}
    with pytest.raises(variants.VariantError, match="missing"):
        variants.write(["v"], tmp_path / "out", table, tmp_path)


def test_failed_variant_writes_nothing(tmp_path):
    print("one good and one failing variant: no file at all")
    table = {**one("good", "set XMP1 w=30u"), **one("bad", "drop XQ9")}
    with pytest.raises(variants.VariantError):
        variants.write(["good", "bad"], tmp_path, table)
    assert list(tmp_path.iterdir()) == []


# Write in both orders
def test_order_of_writing_gives_the_same_files(tmp_path):
    print("two variants that edit the same device, written in both orders")
    table = {**one("first", "set XMP1 w=30u ng=7", "drop XQ5"), **one("second", "set XMP1 w=12u ng=3")}
    forward = variants.write(["first", "second"], tmp_path / "forward", table)
    backward = variants.write(["second", "first"], tmp_path / "backward", table)
    assert {path.name: path.read_text() for path in forward} == {path.name: path.read_text() for path in backward}
    assert (tmp_path / "forward" / "first.spice").read_text() != (tmp_path / "forward" / "second.spice").read_text()
