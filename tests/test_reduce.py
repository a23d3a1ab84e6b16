# Parallel finger reduction

import re
from pathlib import Path

import numpy as np
import pytest

from nodal_slice import reduce
from nodal_slice.simulate import spice
from nodal_slice.netlist import NetlistError

CASE = Path(__file__).parent / "cases" / "reduce" / "fingers.spice"


def devices(text):
    """Device name to (nets and model, m) of every X line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            counts = [word for word in words if word.startswith("m=")]
            found[words[0]] = (words[1:6], int(counts[0][2:]) if counts else None)
    return found


def test_fingers_become_one_device_each():
    found = devices(reduce.parallel(CASE.read_text()))
    # X0, X1 (turned round) and X2; X3 and X4 (turned round with their areas)
    assert found["X0"] == (["Y", "A", "VDD", "VDD", "sg13_hv_pmos"], 3)
    assert found["X3"][1] == 2
    # X5, X6 (continued) and X7 with m=2
    assert found["X5"][1] == 4
    assert found["X8"][1] == 2
    assert not {"X1", "X2", "X4", "X6", "X7", "X9"} & set(found)


def test_other_devices_are_kept():
    text = reduce.parallel(CASE.read_text())
    assert "X10 VDD Y Y VSS npn13G2 Nx=1" in text
    assert "X11 VDD Y Y VSS npn13G2 Nx=1" in text
    assert "C0 Y VSS 2f" in text


def test_width_just_past_equal_is_kept_apart():
    text = CASE.read_text().replace("X2 Y A VDD VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.6u",
                                    "X2 Y A VDD VDD sg13_hv_pmos ad=0.304p pd=1.98u as=0.304p ps=1.98u w=1.601u")
    found = devices(reduce.parallel(text))
    assert found["X0"][1] == 2 and found["X2"][1] == 1


def test_turned_round_without_its_areas_is_kept_apart():
    # X4 turned round again: its larger area now sits on the other terminal than X3's
    text = CASE.read_text().replace("X4 VDD A Y VDD", "X4 Y A VDD VDD")
    found = devices(reduce.parallel(text))
    assert found["X3"][1] == 1 and found["X4"][1] == 1


def test_same_lines_in_two_subcircuits_stay_apart():
    text = CASE.read_text()
    twice = text + text.replace("fingers", "fingers2")
    reduced = reduce.parallel(twice)
    assert len(re.findall(r"^X0 .* m=3$", reduced, re.MULTILINE)) == 2


@pytest.mark.parametrize("old, new", [
    ("pre_layout=0 m=2", "pre_layout=0 m=1.5"),
    ("pre_layout=0 m=2", "pre_layout=0 m=0"),
    ("X5 Y A VSS VSS sg13_hv_nmos", "X5 Y A VSS sg13_hv_nmos"),
    ("X5 Y A VSS VSS sg13_hv_nmos ad=0.38p", "X5 Y A VSS VSS sg13_hv_nmos ad="),
    ("X5 Y A VSS VSS sg13_hv_nmos ad=0.38p", "X5 Y A VSS VSS sg13_hv_nmos ad=fast"),
])
def test_garbled_device_fails(old, new):
    with pytest.raises(NetlistError):
        reduce.parallel(CASE.read_text().replace(old, new, 1))


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        reduce.parallel("* nothing\n")


def test_reduced_inverter_switches_alike(tmp_path):
    """A second simulation: the same transient before and after the reduction."""
    corner = spice.corners()["tt"]
    waves = {}
    for name, text in (("drawn", CASE.read_text()), ("reduced", reduce.parallel(CASE.read_text()))):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cell.spice").write_text(text)
        deck = "\n".join([
            "* fingers before and after the reduction",
            spice.header(corner).rstrip(),
            ".include cell.spice",
            "vdd vdd 0 3.3",
            "va a 0 pwl(0 0 1n 0 1.1n 3.3 4n 3.3 4.1n 0)",
            "xdut a y vdd 0 fingers",
            "cload y 0 50f",
            ".control",
            "tran 1p 7n 0 10p",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata out.data v(y) i(vdd)",
            "let points = length(time)",
            "print points",
            ".endc",
            ".end"])
        spice.figures(spice.run(deck + "\n", folder))
        waves[name] = np.loadtxt(folder / "out.data", skiprows=1)
    drawn, reduced = waves["drawn"], waves["reduced"]
    assert drawn.shape == reduced.shape
    assert np.max(np.abs(drawn[:, 1] - reduced[:, 1])) < 1e-6
    assert np.max(np.abs(drawn[:, 2] - reduced[:, 2])) < 1e-9
    # the output swings, so the comparison is not of two flat lines
    assert np.ptp(drawn[:, 1]) > 3.0
