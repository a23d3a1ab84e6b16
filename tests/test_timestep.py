# Time-step study arithmetic

import math

import pytest

import timestep


def test_flat_names_nested_figures():
    found = timestep.flat({"delay": {"rise": 0.3, "fall": 0.1}, "points": 12, "ok": True, "name": "x"})
    assert found == {"delay.rise": 0.3, "delay.fall": 0.1, "points": 12.0}


def test_deviation_signs_both_ways():
    assert timestep.deviation({"a": 2.0}, {"a": 2.5})["a"] == pytest.approx((0.5, 0.25))
    assert timestep.deviation({"a": 2.5}, {"a": 2.0})["a"] == pytest.approx((-0.5, -0.2))


def test_deviation_of_a_zero_reference():
    assert timestep.deviation({"a": 0.0}, {"a": 0.0})["a"] == (0.0, 0.0)
    assert timestep.deviation({"a": 0.0}, {"a": 1e-3})["a"][1] == math.inf


@pytest.mark.parametrize("reference, trial", [
    ({"a": 1.0}, {"b": 1.0}),
    ({"a": 1.0, "b": 2.0}, {"a": 1.0}),
    ({"a": 1.0}, {"a": math.nan}),
])
def test_deviation_of_unmatched_or_garbled_figures_fails(reference, trial):
    with pytest.raises(timestep.StudyError):
        timestep.deviation(reference, trial)


def test_worst_takes_the_largest_move_in_either_order():
    first = {"run1": {"a": (0.1, 0.01)}, "run2": {"a": (-0.3, -0.02)}}
    second = {"run2": {"a": (-0.3, -0.02)}, "run1": {"a": (0.1, 0.01)}}
    assert timestep.worst(first)["a"] == (-0.3, -0.02, "run2")
    assert timestep.worst(second)["a"] == (-0.3, -0.02, "run2")


def test_step_of_the_tran_line_is_replaced():
    deck = "* t\n.control\ntran 1p 21.0025n 0 50p\n.endc\n"
    assert "tran 1p 21.0025n 0 2p\n" in timestep.with_step(deck, "2p")


@pytest.mark.parametrize("deck", ["* t\n.control\ntran 1p 21n\n.endc\n",
                                  "* t\ntran 1p 2n 0 5p\ntran 1p 4n 0 5p\n"])
def test_deck_without_one_stepped_tran_fails(deck):
    with pytest.raises(timestep.StudyError):
        timestep.with_step(deck, "2p")
