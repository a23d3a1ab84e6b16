# View tests

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from nodal_slice import rules, supply, template
from nodal_slice.views import verilog

ROOT = Path(__file__).parent.parent
CELLS = sorted(tomllib.loads((ROOT / "cells" / "cells.toml").read_text()))


def lef_size(text):
    match = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    if not match:
        raise AssertionError("LEF has no SIZE")
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("cell", CELLS)
def test_lef_is_one_pad_wide_and_holds_the_layout(cell):
    tmpl = template.build(rules.default(), supply.load(ROOT / "cells" / "supply.toml"))
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width, height = lef_size(text)
    print(f"{cell}: LEF {width} x {height}")
    assert width == tmpl.width

    # Every shape of the abstract and of the layout inside SIZE
    for x0, y0, x1, y1 in re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", text):
        assert 0 <= float(x0) <= float(x1) <= width and 0 <= float(y0) <= float(y1) <= height
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    box = layout.cell(cell).dbbox()
    assert box.left >= 0 and box.bottom >= 0 and box.right <= width + 1e-9 and box.top <= height + 1e-9


def test_lef_size_without_size_fails():
    with pytest.raises(AssertionError, match="no SIZE"):
        lef_size("MACRO x\nEND x\n")


def test_verilog_writes_the_function(tmp_path):
    path = tmp_path / "inv.v"
    verilog.write(path, "inv", ["A"], ["Y"], {"Y": "!A"}, "test")
    assert "assign Y = ~A;" in path.read_text()


def test_verilog_refuses_an_unknown_character(tmp_path):
    with pytest.raises(verilog.VerilogError):
        verilog.write(tmp_path / "bad.v", "bad", ["A"], ["Y"], {"Y": "A + B"}, "test")


def test_verilog_needs_every_output(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no function"):
        verilog.write(tmp_path / "bad.v", "bad", ["A"], ["Y"], {}, "test")
