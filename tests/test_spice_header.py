# Kit libraries of a deck header

from nodal_slice.simulate import spice

CELL = """.subckt inv A Y VDD VSS
X0 Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends inv
"""


def test_hv_mos_needs_one_library():
    assert spice.libraries_for(CELL) == ["cornerMOShv.lib"]


def test_npn_and_continued_line():
    text = CELL + "X2 VDD A\n+ Y VSS npn13G2 Nx=1\n"
    assert spice.libraries_for(text) == ["cornerMOShv.lib", "cornerHBT.lib"]


def test_calls_of_defined_subcircuits_need_none():
    text = CELL + "xdut a y vdd 0 inv\n"
    assert spice.libraries_for(text) == ["cornerMOShv.lib"]


def test_model_no_library_defines_takes_all():
    text = CELL + "X3 a b dantenna l=1u w=1u\n"
    assert spice.libraries_for(text) == list(spice.LIBRARIES)


def test_header_without_text_holds_every_library():
    corner = spice.corners()["tt"]
    lines = [line for line in spice.header(corner).splitlines() if line.startswith(".lib")]
    assert len(lines) == len(spice.LIBRARIES)
    lines = [line for line in spice.header(corner, CELL).splitlines() if line.startswith(".lib")]
    assert len(lines) == 1 and lines[0].endswith("cornerMOShv.lib mos_tt")


def test_end_of_line_comment_does_not_name_a_model():
    text = CELL.replace("sg13_hv_nmos w=1u l=0.45u", "sg13_hv_nmos w=1u l=0.45u $ pull down")
    assert spice.libraries_for(text) == ["cornerMOShv.lib"]
