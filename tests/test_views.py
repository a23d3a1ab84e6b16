# View tests

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from nodal_slice import build, corners, rules, supply, tables, template
from nodal_slice.views import liberty_read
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


# Specify delays from the Liberty
SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-\d.e+]+), ([-\d.e+]+)\);", re.MULTILINE)


def committed_liberty():
    return liberty_read.read(ROOT / "lib" / f"{corners.library_name(corners.corners()['tt'])}.lib")


def test_verilog_writes_a_specify_block(tmp_path):
    path = tmp_path / "inv.v"
    verilog.write(path, "inv", ["A"], ["Y"], {"Y": "!A"}, "test", [("A", "Y", 0.332093, 0.25163)], "entry")
    text = path.read_text()
    print(text)
    assert SPECIFY.findall(text) == [("A", "Y", "0.332093", "0.25163")]
    assert "// entry" in text and text.index("endspecify") < text.index("endmodule")


@pytest.mark.parametrize("delays", [[], [("A", "Y", float("nan"), 0.2)], [("A", "Y", 0.3, None)]])
def test_verilog_refuses_missing_delays(tmp_path, delays):
    print(f"specify from {delays}")
    with pytest.raises(verilog.VerilogError):
        verilog.write(tmp_path / "bad.v", "inv", ["A"], ["Y"], {"Y": "!A"}, "test", delays, "entry")


def test_build_without_liberty_fails(tmp_path, capsys):
    print("building with no committed Liberty")
    (tmp_path / "cells").mkdir()
    (tmp_path / "signoff").mkdir()
    for path in ("cells/cells.toml", "cells/fsinv_x4.spice", "signoff/nodal-slice.toml"):
        (tmp_path / path).write_text((ROOT / path).read_text())
    assert build.main(["--root", str(tmp_path), "--out", str(tmp_path / "build")]) == 1
    message = capsys.readouterr().err
    print(message)
    assert "Liberty missing" in message and "committed tt Liberty" in message
    assert not (tmp_path / "build" / "verilog").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_committed_specify_delays_are_the_reference_entries(cell):
    library = committed_liberty()
    text = (ROOT / "verilog" / f"{cell}.v").read_text()
    found = SPECIFY.findall(text)
    print(f"{cell}: specify {found}")
    expected = liberty_read.path_delays(library, cell, tables.REFERENCE_SLEW, tables.REFERENCE_LOAD)
    assert [(pin, output, float(rise), float(fall)) for pin, output, rise, fall in found] == expected
    assert f"at {tables.REFERENCE_LOAD:g} pF and {tables.REFERENCE_SLEW:g} ns input slew" in text

    # Each delay inside its table
    for pin in library.find("cell", cell).find("pin"):
        for timing in pin.find("timing"):
            for (related, output, rise, fall) in expected:
                if related == timing.attributes["related_pin"] and output == pin.args[0]:
                    for name, value in (("cell_rise", rise), ("cell_fall", fall)):
                        values = liberty_read.read_table(timing.find(name)[0]).values()
                        assert min(values) <= value <= max(values)


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("*.lib")), ids=lambda path: path.name)
def test_committed_liberty_limits_are_the_index_ends(path):
    print(f"{path.name}: max_transition, max_capacitance and table index")
    library = liberty_read.read(path)
    assert path.stem == library.args[0]
    for cell in library.find("cell"):
        for pin in cell.find("pin"):
            if pin.attributes["direction"] == "input":
                assert float(pin.attributes["max_transition"]) == max(tables.SLEWS)
            else:
                assert float(pin.attributes["max_capacitance"]) == max(tables.LOADS)
                for timing in pin.find("timing"):
                    table = liberty_read.read_table(timing.find("cell_rise")[0])
                    assert sorted({slew for slew, _ in table}) == list(tables.SLEWS)
                    assert sorted({load for _, load in table}) == list(tables.LOADS)
