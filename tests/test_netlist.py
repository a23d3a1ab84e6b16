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


# Hierarchy within one file
def test_two_calls_of_one_inverter_flatten():
    print("reading buf_two_inv against its hand-flattened twin")
    cell = netlist.read(CASES / "hierarchy" / "buf_two_inv.spice", "buf_two_inv")
    flat = netlist.read(CASES / "hierarchy" / "buf_flat.spice", "buf_flat")
    print("devices:", [(device.name, device.pins, device.params) for device in cell.devices])
    assert cell.hierarchical and not flat.hierarchical
    assert cell.ports == flat.ports
    assert [(d.name, d.kind, d.model, d.pins, d.params) for d in cell.devices] == \
        [(d.name, d.kind, d.model, d.pins, d.params) for d in flat.devices]


def test_flattened_text_reads_back_the_same():
    print("writing buf_two_inv flat and reading it again")
    cell = netlist.read(CASES / "hierarchy" / "buf_two_inv.spice", "buf_two_inv")
    again = netlist.parse(netlist.flat_text(cell))["buf_two_inv"]
    assert not again.hierarchical
    assert [(d.name, d.pins, d.params) for d in again.devices] == [(d.name, d.pins, d.params) for d in cell.devices]


def test_call_count_multiplies_the_devices_inside():
    print("calling inv_unit with m=3")
    text = (CASES / "hierarchy" / "buf_two_inv.spice").read_text().replace("wp=4u wn=2u", "wp=4u wn=2u m=3")
    cell = netlist.parse(text)["buf_two_inv"]
    counts = {device.name: device.params["m"] for device in cell.devices}
    assert counts == {"XI1_XMP": 1, "XI1_XMN": 1, "XI1_XMK": 1, "XI2_XMP": 3, "XI2_XMN": 3, "XI2_XMK": 3}
    assert "m=3" in netlist.flat_text(cell)


def test_call_of_an_unknown_model_fails():
    with pytest.raises(netlist.NetlistError, match=r"unknown_call.spice:3: unknown device model 'inv_unit'"):
        netlist.read(CASES / "hierarchy" / "unknown_call.spice", "unknown_call")


def test_recursive_call_fails():
    with pytest.raises(netlist.NetlistError, match=r"recursive .subckt call \(.*stage_a -> stage_b -> stage_a\)"):
        netlist.read(CASES / "hierarchy" / "recursive_call.spice", "recursive_call")


def test_call_of_itself_fails():
    text = ".subckt loop A B\nXMN A B B B sg13_hv_nmos w=1u l=0.45u\nXL A B loop\n.ends\n"
    with pytest.raises(netlist.NetlistError, match=r"recursive .subckt call \(loop -> loop\)"):
        netlist.parse(text)


@pytest.mark.parametrize("call, message", [
    ("XI1 A mid IOVDD inv_unit", "gives 3 nodes to .subckt inv_unit, which has 4 ports"),
    ("XI1 A mid IOVDD IOVSS inv_unit wq=2u", r"has no parameters \['wq'\]"),
    ("XI1 A mid IOVDD IOVSS inv_unit wp={2*wn}", "expression '{2\\*wn}' is not read"),
    ("XI1 A mid IOVDD IOVSS inv_unit wp={wx}", "parameter 'wx' has no value"),
    ("XI1 A mid IOVDD IOVSS inv_unit wp=two", "'two' is not a number"),
])
def test_garbled_calls_fail(call, message):
    print(f"reading {call}")
    text = (CASES / "hierarchy" / "buf_two_inv.spice").read_text().replace(
        "XI1 A mid IOVDD IOVSS inv_unit", call)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.parse(text)
