# Vector sequence tests

import math

import numpy as np
import pytest

from nodal_slice.simulate import sequence

LATCH = ["D", "G"]


# Read a sequence
def test_signoff_example_carries_levels():
    print("reading signoff's own example on a flop's inputs")
    steps = sequence.parse(["? CLK=0 D=1", "CLK=1"], ["CLK", "D"])
    assert [step.judged for step in steps] == [False, True]
    assert steps[0].changes == (("CLK", False), ("D", True))
    assert dict(steps[1].levels) == {"CLK": True, "D": True}


def test_inputs_start_low():
    print("an input the first vector does not name starts at 0")
    steps = sequence.parse(["G=1"], LATCH)
    assert dict(steps[0].levels) == {"D": False, "G": True}


def test_text_gives_the_vectors_back():
    print("joining the vectors of a parsed sequence")
    steps = sequence.Sequence(sequence.parse(["? G=1", "D=1 G=0"], LATCH), 6.0)
    assert steps.text() == "? G=1 | D=1 G=0"
    assert steps.length == 12.0


@pytest.mark.parametrize("vectors, message", [
    (["G=1", "EN=1"], "vector 2: EN is not an input"),
    (["Q=1"], "Q is not an input"),
    (["G1"], "'G1' is not PIN=LEVEL"),
    (["G=1 ="], "'=' is not PIN=LEVEL"),
    (["G = 1"], "'G' is not PIN=LEVEL"),
    (["D ? G=1"], "'D' is not PIN=LEVEL"),
    (["G=2"], "level of G is '2', not 0 or 1"),
    (["G=x"], "level of G is 'x'"),
    (["G="], "level of G is ''"),
    (["G=01"], "level of G is '01'"),
    (["G=1 G=0"], "G is set twice"),
    (["?"], "sets no input"),
    ([""], "sets no input"),
    ([], "non-empty list"),
    ("G=1", "non-empty list"),
    ([1], "not a string"),
])
def test_garbled_sequences_fail(vectors, message):
    print(f"reading {vectors!r}")
    with pytest.raises(sequence.SequenceError, match=message):
        sequence.parse(vectors, LATCH)


@pytest.mark.parametrize("info, expected", [({}, 6.0), ({"step_ns": 500}, 500.0), ({"step_ns": 0.9}, 0.9)])
def test_step_time(info, expected):
    print(f"step time of {info}")
    assert sequence.step_time(info) == expected


@pytest.mark.parametrize("value", [0, -6, "6", True, math.inf])
def test_garbled_step_time_fails(value):
    print(f"step_ns = {value!r}")
    with pytest.raises(sequence.SequenceError, match="not a time"):
        sequence.step_time({"step_ns": value})


def test_entry_without_vectors_fails():
    print("reading an entry that has no vectors")
    with pytest.raises(sequence.SequenceError, match="no vectors"):
        sequence.read({"inputs": LATCH})


# Drive the inputs
def latch_steps():
    return sequence.Sequence(sequence.parse(["? G=1", "D=1", "G=0"], LATCH), 6.0)


def test_sources_step_each_input_per_pass():
    print("PWL text of a three-vector latch sequence over two passes")
    waves = sequence.sources(latch_steps(), LATCH, 1.0, 3.3, 0.2, passes=2)
    assert waves["D"] == "pwl(0n 0 6.2n 0 7.2n 3.3)"
    assert waves["G"] == "pwl(0n 0 0.2n 0 1.2n 3.3 12.2n 3.3 13.2n 0 18.2n 0 19.2n 3.3 30.2n 3.3 31.2n 0)"


def test_unnamed_input_stays_low():
    print("an input that no vector names")
    waves = sequence.sources(latch_steps(), LATCH + ["R"], 1.0, 3.3, 0.2)
    assert waves["R"] == "pwl(0n 0)"


@pytest.mark.parametrize("ramp, fits", [(5.999, True), (6.0, False), (0.0, False)])
def test_ramp_just_inside_and_past_a_vector(ramp, fits):
    print(f"a {ramp} ns ramp in a 6 ns vector")
    if fits:
        sequence.sources(latch_steps(), LATCH, ramp, 3.3, 0.2)
    else:
        with pytest.raises(sequence.SequenceError, match="does not fit"):
            sequence.sources(latch_steps(), LATCH, ramp, 3.3, 0.2)


def test_windows_of_vectors_and_passes():
    print("windows of three 6 ns vectors over three passes")
    steps = latch_steps()
    found = sequence.windows(steps, 0.2)
    assert len(found) == 9 and found[0] == (0.2, 6.2) and found[-1] == pytest.approx((48.2, 54.2))
    passes = [time for window in sequence.pass_windows(steps, 0.2) for time in window]
    assert passes == pytest.approx([0.2, 18.2, 18.2, 36.2, 36.2, 54.2])
    assert sequence.stop_time(steps, 0.2) == pytest.approx(54.2)


@pytest.mark.parametrize("end, taken", [(60.2e-9 + 0.9e-15, 60.2e-9), (60.2e-9 + 1.1e-15, 60.2e-9 + 1.1e-15)])
def test_window_end_one_rounding_past_the_run(end, taken):
    print(f"a window end {(end - 60.2e-9) * 1e15:.1f} fs past the last sample")
    (begin, stop), = sequence.in_seconds([(40.2, end * 1e9)], 60.2e-9)
    assert begin == pytest.approx(40.2e-9) and stop == pytest.approx(taken, abs=1e-18)


# Count output edges
def square(levels, vdd=3.3):
    """An output that takes each level for 1 s, with 0.1 s edges."""
    time, values = [0.0], [levels[0] * vdd]
    for index, level in enumerate(levels[1:], start=1):
        time += [index - 0.05, index + 0.05]
        values += [levels[index - 1] * vdd, level * vdd]
    time.append(len(levels))
    values.append(levels[-1] * vdd)
    return np.array(time), np.array(values)


def test_edges_in_both_directions():
    print("an output that rises, falls and rises")
    time, values = square([0, 1, 0, 1])
    assert sequence.edges(time, values, 3.3, 0.0, 4.0) == 3
    assert sequence.edges(time, values, 3.3, 1.5, 4.0) == 2


@pytest.mark.parametrize("top, count", [(1.66, 2), (1.64, 0)])
def test_edges_just_past_and_short_of_half(top, count):
    print(f"a pulse to {top} V on a 3.3 V supply")
    assert sequence.edges([0.0, 1.0, 2.0], [0.0, top, 0.0], 3.3, 0.0, 2.0) == count


@pytest.mark.parametrize("time, values, vdd, start, stop, message", [
    ([0.0, 1.0], [1.0, math.nan], 3.3, 0.0, 1.0, "not a finite"),
    ([0.0, 1.0, 0.5], [1.0, 1.0, 1.0], 3.3, 0.0, 0.5, "does not rise"),
    ([0.0, 1.0], [1.0, 1.0], 3.3, 0.0, 2.0, "outside the run"),
    ([0.0], [1.0], 3.3, 0.0, 0.0, "two samples"),
    ([0.0, 1.0], [1.0, 1.0], 0.0, 0.0, 1.0, "not above 0"),
])
def test_garbled_outputs_fail(time, values, vdd, start, stop, message):
    print(f"counting edges of a garbled output: {message}")
    with pytest.raises(sequence.SequenceError, match=message):
        sequence.edges(time, values, vdd, start, stop)


# Divide the charge
@pytest.mark.parametrize("counts", [{"Q": 4, "QN": 2}, {"Q": 2, "QN": 4}])
def test_terminals_off_the_outputs_take_the_least_count(counts):
    print(f"dividing with output edges {counts}")
    nets = {"port.Q": "Q", "XMPO.D": "Q", "port.QN": "QN", "XMPC1.G": "G", "port.IOVDD": "IOVDD"}
    found = sequence.divisors(nets, counts)
    assert found["port.Q"] == found["XMPO.D"] == counts["Q"] and found["port.QN"] == counts["QN"]
    assert found["XMPC1.G"] == found["port.IOVDD"] == 2


def test_quiet_output_fails():
    print("a sequence in which QN never switches")
    with pytest.raises(sequence.SequenceError, match="output QN does not switch"):
        sequence.divisors({"port.Q": "Q"}, {"Q": 4, "QN": 0})


def test_scaled_mean_of_a_latch_sequence():
    print("two Q edges of 1.008 pF at 3.6 V in eight 6 ns vectors")
    charge = 2 * 1.008e-12 * 3.6
    mean = sequence.scaled_mean(charge, 2, 100e6)
    assert mean == pytest.approx(0.7258e-3, rel=1e-4)
    # The mean over the sequence's own 48 ns would be 0.15 mA
    assert charge / 48e-9 == pytest.approx(0.1512e-3, rel=1e-3)


@pytest.mark.parametrize("charge, count, message", [(1e-12, 0, "no output edge"),
                                                    (-1e-12, 2, "not a finite charge"),
                                                    (math.nan, 2, "not a finite charge")])
def test_scaled_mean_without_edges_or_charge_fails(charge, count, message):
    print(f"scaling {charge} C over {count} edges")
    with pytest.raises(sequence.SequenceError, match=message):
        sequence.scaled_mean(charge, count, 100e6)
