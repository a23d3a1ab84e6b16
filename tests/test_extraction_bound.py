# Extracted MOS with layout capacitance

from pathlib import Path

import pytest

from nodal_slice.netlist import NetlistError
from nodal_slice.simulate.extraction import layout_bound

CASES = Path(__file__).parent / "cases" / "extraction_bound"


def read(name):
    print(f"setting pre_layout in {name}")
    return (CASES / name).read_text()


# Set every MOS
def test_every_mos_is_set_and_the_rest_kept():
    text = read("plain.spice")
    bound = layout_bound(text)
    before, after = text.splitlines(), bound.splitlines()
    assert len(before) == len(after)
    for old, new in zip(before, after):
        if old.startswith(("X0 ", "X1 ")):
            assert new == old.replace("pre_layout=0", "pre_layout=1")
        else:
            assert new == old
    assert bound.startswith("* inverter with wiring capacitance, written as Magic extracts it (pre_layout=0)")


def test_continuation_lines_are_set_and_comments_kept():
    bound = layout_bound(read("continued.spice")).splitlines()
    assert bound[5] == "+ w=3u l=0.45u pre_layout=1 $ as Magic writes it, pre_layout=0"
    assert bound[4] == "* a comment line between continuations, pre_layout=0"
    assert bound[8] == "+ pre_layout=1"


# Refuse what is not an extraction
def test_netlist_without_the_flag_fails():
    with pytest.raises(NetlistError, match="no MOS carries pre_layout"):
        layout_bound(read("no_flag.spice"))


def test_garbled_flag_fails():
    with pytest.raises(NetlistError, match="line 4 .X1.: garbled pre_layout=O"):
        layout_bound(read("garbled.spice"))


@pytest.mark.parametrize("flag", ["pre_layout=2", "pre_layout=0.5", "pre_layout=", "pre_layout = 0",
                                  "pre_layout=0 pre_layout=0", "pre_layout={flag}"])
def test_other_garbled_forms_fail(flag):
    text = read("plain.spice").replace("w=1u l=0.45u pre_layout=0", f"w=1u l=0.45u {flag}")
    print(f"  with {flag}")
    with pytest.raises(NetlistError, match="line 4 .X1.: "):
        layout_bound(text)
