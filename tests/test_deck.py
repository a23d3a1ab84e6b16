# Deck builder tests

import pytest

from nodal_slice.simulate import checks, deck, spice

CORNER = spice.Corner("tt", "tt", "typ", "typ", "typ", 3.3, 25.0)
CELL = ".subckt inv A Y IOVDD IOVSS\nXM1 Y A IOVSS IOVSS sg13_hv_nmos w=1u l=0.45u\n.ends\n"
BENCH = """* inv bench
vdd vdd 0 3.3
xdut a y vdd 0 inv
.control
tran 1p 2n 0 50p
print t
.endc
.end
"""


def test_deck_text_in_order():
    print("building a characterisation deck")
    built = deck.Deck("inv run", CORNER, "characterise", netlist=CELL, includes=["cell.spice"],
                      circuit=["xdut a y vdd 0 inv"], control=["tran 1p 2n 0 50p"])
    text = built.text()
    print(text)
    lines = text.splitlines()
    assert lines[0] == "* inv run"
    assert lines[1].startswith(".lib ") and "cornerMOShv.lib mos_tt" in lines[1]
    assert text.index(".option klu") < text.index(".option trtol=1") < text.index(".include cell.spice")
    assert text.index(".include cell.spice") < text.index("xdut") < text.index(".control") < text.index(".endc")
    assert text.endswith(".endc\n.end\n")
    assert built.tran(8.2) == "tran 1p 8.2n 0 50p"


def test_currents_run_with_sparse_and_gear():
    print("options of a currents run")
    text = deck.Deck("currents", CORNER, "currents", netlist=CELL).text()
    assert ".option sparse" in text and ".option method=gear" in text and "trtol" not in text
    assert deck.Deck("currents", CORNER, "currents").tran(30.2) == "tran 1p 30.2n 0 1.9p"


def test_unknown_kind_and_bad_title_fail():
    print("a deck of an unknown kind, and one with a two-line title")
    with pytest.raises(deck.DeckError, match="unknown kind"):
        deck.Deck("x", CORNER, "nokind")
    with pytest.raises(deck.DeckError, match="one-line title"):
        deck.Deck("x\ny", CORNER, "bench")


@pytest.mark.parametrize("line", [".option klu", ".options method=gear", "option trtol=7", ".lib models.lib tt",
                                  ".option sparse"])
def test_deck_lines_may_not_set_solver_or_models(line):
    print(f"a deck line '{line}'")
    built = deck.Deck("x", CORNER, "bench", circuit=[line], control=["tran 1p 2n 0 50p"])
    with pytest.raises(deck.DeckError, match="builder writes"):
        built.text()


@pytest.mark.parametrize("line, allowed", [("tran 1p 2n 0 50p", True), ("tran 1p 2n 0 49p", True),
                                           ("tran 1p 2n 0 5e-11", True), ("tran 1p 2n 0 51p", False),
                                           ("tran 1p 2n", False), ("tran 1p 2n 0 fast", False)])
def test_step_limit_of_a_bench(line, allowed):
    print(f"a bench stepping with '{line}'")
    built = deck.Deck("x", CORNER, "bench", control=[line])
    if allowed:
        assert line in built.text()
    else:
        with pytest.raises(deck.DeckError):
            built.text()


def test_seconds_of_spice_times():
    print("reading SPICE times")
    assert deck.seconds("50p") == pytest.approx(50e-12)
    assert deck.seconds("1.9p") == pytest.approx(1.9e-12)
    assert deck.seconds("2e-12") == pytest.approx(2e-12)
    with pytest.raises(deck.DeckError):
        deck.seconds("5x")


def test_hand_written_bench():
    print("splitting a hand-written bench")
    built = deck.from_text(BENCH, CORNER, "bench", name="swing", header="header.spice", includes=["cell.spice"])
    assert built.title == "* inv bench"
    assert built.circuit == ["vdd vdd 0 3.3", "xdut a y vdd 0 inv"]
    assert built.control == ["tran 1p 2n 0 50p", "print t"]
    text = built.text()
    assert text.splitlines()[:3] == ["* inv bench", ".include header.spice", ".option klu"]
    assert deck.from_text(BENCH, CORNER, "bench", name="fast_step").settings.solver == "sparse"


@pytest.mark.parametrize("text, message", [
    ("", "title"),
    ("\nvdd vdd 0 1\n.control\n.endc\n", "title"),
    ("* t\nvdd vdd 0 1\n.end\n", "one .control"),
    ("* t\n.control\n.endc\n.control\n.endc\n.end\n", "one .control"),
    ("* t\n.control\ntran 1p 1n 0 50p\n.endc\nvdd vdd 0 1\n.end\n", "after its .control"),
])
def test_garbled_hand_written_decks_fail(text, message):
    print(f"splitting a garbled deck {text!r}")
    with pytest.raises(deck.DeckError, match=message):
        deck.from_text(text, CORNER, "bench")


# Shared checks
@pytest.mark.parametrize("gap, passes", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False), (float("nan"), False)])
def test_lead_just_inside_and_past_its_tolerance(gap, passes):
    print(f"a private node {gap!r} V off its net")
    node, net = [1.0, 1.0 + gap, 1.0], [1.0, 1.0, 1.0]
    if passes:
        assert checks.check_lead("XQ1.C", node, net, "IOVDD") == pytest.approx(abs(gap))
    else:
        with pytest.raises(ValueError, match="XQ1.C stands .* off net IOVDD"):
            checks.check_lead("XQ1.C", node, net, "IOVDD", ValueError)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_greatest_and_least_in_both_orders(values):
    print(f"picking from {values}")
    assert checks.greatest(values) == (2.0, "b") and checks.least(values) == (1.0, "a")
    with pytest.raises(checks.PickError):
        checks.greatest({})
