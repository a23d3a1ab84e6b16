# Netlist reader tests

from pathlib import Path

import pytest

from nodal_slice import netlist

CASES = Path(__file__).parent / "cases"


# Good netlist
def test_reads_devices():
    text = """* two devices
.subckt inv A Y IOVDD IOVSS
MP1 Y A IOVDD IOVDD sg13_hv_pmos w=2u l=0.45u ng=2
MN1 Y A IOVSS IOVSS sg13_hv_nmos
+ w=1u l=0.45u
XQ1 IOVDD A Y IOVSS npn13G2 Nx=2
.ends
"""
    cell = netlist.parse(text)["inv"]
    print("devices:", [device.name for device in cell.devices])
    assert cell.ports == ["A", "Y", "IOVDD", "IOVSS"]
    assert [device.kind for device in cell.devices] == ["pmos", "nmos", "npn"]
    assert cell.devices[0].params == {"w": 2.0, "l": 0.45, "ng": 2, "m": 1}
    assert cell.devices[1].params["w"] == 1.0
    assert cell.devices[2].pins == {"C": "IOVDD", "B": "A", "E": "Y", "S": "IOVSS"}
    assert cell.devices[2].params["Nx"] == 2


# Errors with their line
def test_unknown_device_fails():
    with pytest.raises(netlist.NetlistError, match="unknown device model 'sg13_lv_nmos'"):
        netlist.read(CASES / "unknown_device.spice", "bad_model")


def test_garbled_line_fails():
    with pytest.raises(netlist.NetlistError, match=r"garbled_line.spice:3"):
        netlist.read(CASES / "garbled_line.spice", "bad_line")


def test_garbled_value_fails():
    with pytest.raises(netlist.NetlistError, match="not a number"):
        netlist.read(CASES / "garbled_value.spice", "bad_value")


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read(tmp_path / "absent.spice")


def test_unterminated_subckt_fails():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.parse(".subckt a A\nMN1 A A A A sg13_hv_nmos w=1u l=0.45u\n")


def test_npn_size_outside_primitives_fails():
    with pytest.raises(netlist.NetlistError, match="Nx = 1 or 2"):
        netlist.parse(".subckt a C B E\nXQ1 C B E npn13G2 Nx=3\n.ends\n")


# Subcircuit form of the kit's MOS
def test_reads_subcircuit_mos():
    cell = netlist.parse(".subckt a A Y VSS\nXMN1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1\n.ends\n")["a"]
    assert cell.devices[0].kind == "nmos"
    assert cell.devices[0].pins["G"] == "A"
