# Characteriser tests

import json
import math
from pathlib import Path

import numpy as np
import pytest

from nodal_slice import corners, tables
from nodal_slice.characterise import deck, liberty, logic, measure, run
from nodal_slice.simulate import checks, spice, stress
from nodal_slice.views import liberty_read

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases" / "characterise"
VDD = 3.3
CORNER = spice.Corner("tt", "tt", "typ", "typ", "typ", VDD, 25.0)
INVERTER = {"inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!A"}}
NAND = {"inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "!(A & B)"}}

# Plain stress reference: V_on 0.7 V, every threshold 0.6 V
REFERENCE = stress.Reference("tt", VDD, 25.0, {"1": 0.7, "2": 0.7},
                             {"n:4.5e-07": [[0.0, 0.6], [4.0, 0.6]], "p:4.5e-07": [[0.0, 0.6], [4.0, 0.6]]})


def ramp(time, start, duration, low, high):
    """Straight ramp from low to high between start and start + duration."""
    return np.interp(time, [start, start + duration], [low, high])


def pulse(time, start, width, height, edge=10e-12):
    """Trapezoid pulse whose integral is height * width."""
    return np.interp(time, [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2],
                     [0.0, height, height, 0.0])


# Find crossings
def test_crossing_of_a_ramp():
    print("crossing a straight ramp at 50 %")
    time = np.linspace(0, 1e-9, 11)
    assert measure.crossing(time, time * 1e9, 0.5, True) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("peak, found", [(0.5 + 1e-9, True), (0.5 - 1e-9, False)])
def test_crossing_just_past_the_level(peak, found):
    print(f"a waveform that peaks at {peak!r} against a level of 0.5")
    time = np.linspace(0, 1e-9, 11)
    values = np.interp(time, [0, 0.5e-9, 1e-9], [0, peak, 0])
    if found:
        assert measure.crossing(time, values, 0.5, True) < 0.5e-9
    else:
        with pytest.raises(measure.MeasureError, match="no rise"):
            measure.crossing(time, values, 0.5, True)


def test_crossing_outside_the_window_fails():
    print("a crossing before the window starts")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, time * 1e9, 0.5, True, start=0.6e-9)


def test_crossing_in_the_wrong_direction_fails():
    print("a rising waveform searched for a fall")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="no fall"):
        measure.crossing(time, time * 1e9, 0.5, False)


def test_crossing_of_a_nan_fails():
    print("a waveform holding a NaN")
    time = np.linspace(0, 1e-9, 11)
    values = time * 1e9
    values[3] = math.nan
    with pytest.raises(measure.MeasureError, match="finite"):
        measure.crossing(time, values, 0.5, True)


# Measure delay and slew
def test_delay_between_opposite_edges():
    print("delay from a falling input to a rising output")
    time = np.linspace(0, 2e-9, 2001)
    source = ramp(time, 0.1e-9, 0.1e-9, VDD, 0)
    target = ramp(time, 0.3e-9, 0.4e-9, 0, VDD)
    assert measure.delay(time, source, target, VDD, False, True, 0, 2e-9) == pytest.approx(0.35e-9)


def test_negative_delay_is_kept():
    print("an output that crosses 50 % before its input")
    time = np.linspace(0, 2e-9, 2001)
    source = ramp(time, 0.5e-9, 1e-9, VDD, 0)
    target = ramp(time, 0.6e-9, 0.2e-9, 0, VDD)
    assert measure.delay(time, source, target, VDD, False, True, 0, 2e-9) == pytest.approx(-0.3e-9)


def test_transition_of_a_straight_ramp():
    print("10 % to 90 % of a falling ramp")
    time = np.linspace(0, 2e-9, 2001)
    values = ramp(time, 0.5e-9, 1e-9, VDD, 0)
    assert measure.transition(time, values, VDD, False, 0, 2e-9) == pytest.approx(0.8e-9)


@pytest.mark.parametrize("share, found", [(0.9 + 1e-7, True), (0.9 - 1e-7, False)])
def test_transition_just_past_the_upper_threshold(share, found):
    print(f"a rise that stops at {share!r} of the supply")
    time = np.linspace(0, 2e-9, 2001)
    values = ramp(time, 0.5e-9, 1e-9, 0, share * VDD)
    if found:
        assert measure.transition(time, values, VDD, True, 0, 2e-9) > 0
    else:
        with pytest.raises(measure.MeasureError):
            measure.transition(time, values, VDD, True, 0, 2e-9)


@pytest.mark.parametrize("share, found", [(0.5 + 1e-7, True), (0.5 - 1e-7, False)])
def test_delay_just_past_the_output_threshold(share, found):
    print(f"an output that stops at {share!r} of the supply")
    time = np.linspace(0, 2e-9, 2001)
    source = ramp(time, 0.1e-9, 0.1e-9, 0, VDD)
    target = ramp(time, 0.3e-9, 0.5e-9, VDD, VDD * (1 - share))
    if found:
        assert measure.delay(time, source, target, VDD, True, False, 0, 2e-9) > 0
    else:
        with pytest.raises(measure.MeasureError):
            measure.delay(time, source, target, VDD, True, False, 0, 2e-9)


# Integrate energy and charge
def test_energy_of_a_pulse_and_a_constant():
    print("energy of a 1 mA pulse over 0.5 ns on 2 uA")
    time = np.linspace(0, 4e-9, 4001)
    current = 2e-6 + pulse(time, 1e-9, 0.5e-9, 1e-3)
    expected = VDD * (2e-6 * 3e-9 + 1e-3 * 0.5e-9)
    assert measure.energy(time, current, VDD, 0.5e-9, 3.5e-9) == pytest.approx(expected, rel=1e-9)


def test_integral_window_ends_between_samples():
    print("integrating a constant over a window whose ends fall between samples")
    time = np.linspace(0, 1e-9, 11)
    assert measure.integral(time, np.full(11, 2.0), 0.05e-9, 0.95e-9) == pytest.approx(1.8e-9)


def test_integral_outside_the_run_fails():
    print("integrating past the last sample")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.integral(time, np.ones(11), 0.5e-9, 1.5e-9)


def test_capacitance_from_charge_over_swing():
    print("80 fF from the charge of a falling input")
    time = np.linspace(0, 4e-9, 4001)
    current = pulse(time, 1e-9, 0.5e-9, -80e-15 * VDD / 0.5e-9)
    assert measure.capacitance(time, current, -VDD, 0, 4e-9) == pytest.approx(80e-15, rel=1e-9)


@pytest.mark.parametrize("charge, found", [(1e-21, True), (-1e-21, False)])
def test_capacitance_just_past_zero_charge(charge, found):
    print(f"pin charge {charge!r} C on a rising input")
    time = np.linspace(0, 4e-9, 4001)
    current = pulse(time, 1e-9, 0.5e-9, charge / 0.5e-9)
    if found:
        assert measure.capacitance(time, current, VDD, 0, 4e-9) > 0
    else:
        with pytest.raises(measure.MeasureError, match="wrong sign"):
            measure.capacitance(time, current, VDD, 0, 4e-9)


# Read static power and leakage
def test_static_power_of_each_state():
    print("reading leakage_s0 and leakage_s1")
    figures = {"leakage_s0": 5.4e-12, "leakage_s1": 1.8e-11}
    assert measure.static_power(figures, 2) == {0: 5.4e-12, 1: 1.8e-11}


@pytest.mark.parametrize("power, found", [(0.0, True), (-1e-30, False), (math.nan, False)])
def test_static_power_just_past_zero(power, found):
    print(f"a state drawing {power!r} W")
    figures = {"leakage_s0": power}
    if found:
        assert measure.static_power(figures, 1) == {0: power}
    else:
        with pytest.raises(measure.MeasureError):
            measure.static_power(figures, 1)


def test_missing_state_fails():
    print("a log without the second state's leakage")
    figures = spice.figures((CASES / "missing_state.log").read_text())
    with pytest.raises(measure.MeasureError, match="leakage_s1"):
        measure.static_power(figures, 2)


# Read waveforms
def write_waveforms(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in np.array([columns[name] for name in names]).T]
    path.write_text("\n".join(lines) + "\n")


def test_waveforms_read_back(tmp_path):
    print("reading a wrdata file")
    time = np.linspace(0, 1e-9, 5)
    write_waveforms(tmp_path / "w.data", {"time": time, "v(a)": time * 1e9})
    columns = measure.read_waveforms(tmp_path / "w.data", ["v(a)"])
    assert np.allclose(columns["v(a)"], time * 1e9)


@pytest.mark.parametrize("name", ["waveforms_garbled.data", "waveforms_nan.data", "waveforms_short_row.data",
                                  "absent.data"])
def test_bad_waveforms_fail(name):
    print(f"reading {name}")
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(CASES / name, ["v(a)", "v(y)", "isupply", "iin"])


def test_waveforms_without_a_vector_fail(tmp_path):
    print("reading a wrdata file that lacks v(y)")
    time = np.linspace(0, 1e-9, 5)
    write_waveforms(tmp_path / "w.data", {"time": time, "v(a)": time})
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_waveforms(tmp_path / "w.data", ["v(a)", "v(y)"])


def test_waveforms_with_time_running_back_fail(tmp_path):
    print("reading a wrdata file whose time runs backwards")
    write_waveforms(tmp_path / "w.data", {"time": np.array([0, 2e-10, 1e-10]), "v(a)": np.zeros(3)})
    with pytest.raises(measure.MeasureError, match="time"):
        measure.read_waveforms(tmp_path / "w.data", ["v(a)"])


# Measure one whole run on synthetic waveforms
STATIC = {0: 5e-5, 1: 1e-4}
RISE = {"delay": 0.3e-9, "ramp": 1.0e-9, "energy": 1.0e-12}
FALL = {"delay": 0.25e-9, "ramp": 0.5e-9, "energy": 0.7e-12}
PIN = 80e-15


def synthetic_run(folder, slew, load, settle_error=0.0):
    """Waveforms of a run with known delays, slews, energies and pin charge; returns its figures."""
    point = inverter_point(slew, load)
    time = np.arange(0, deck.stop(load) * 1e3 + 1) * 1e-12
    (_, second), _ = deck.windows(load)
    first = deck.START * 1e-9
    length = tables.ramp_time(slew) * 1e-9
    source = ramp(time, first, length, VDD, 0) + ramp(time, second, length, 0, VDD)
    cross1, cross2 = first + length / 2, second + length / 2
    target = (ramp(time, cross1 + RISE["delay"] - RISE["ramp"] / 2, RISE["ramp"], 0, VDD)
              - ramp(time, cross2 + FALL["delay"] - FALL["ramp"] / 2, FALL["ramp"], 0, VDD))
    target = target + settle_error
    static = np.interp(time, [0, cross1 - 1e-12, cross1 + 1e-12, cross2 - 1e-12, cross2 + 1e-12, time[-1]],
                       [STATIC[1], STATIC[1], STATIC[0], STATIC[0], STATIC[1], STATIC[1]]) / VDD
    charge_rise = (RISE["energy"] + load * 1e-12 * VDD ** 2) / VDD
    supply = (static + pulse(time, cross1, 1e-9, charge_rise / 1e-9)
              + pulse(time, cross2, 1e-9, FALL["energy"] / VDD / 1e-9))
    into_pin = (pulse(time, first + 10e-12, 0.5e-9, -PIN * VDD / 0.5e-9)
                + pulse(time, second + 10e-12, 0.5e-9, PIN * VDD / 0.5e-9))
    folder.mkdir(parents=True, exist_ok=True)
    write_waveforms(folder / point.waveforms, {"time": time, "v(a)": source, "v(y)": target,
                                               "isupply": supply, "iin": into_pin})
    return {"static_s0": STATIC[0], "static_s1": STATIC[1], "leakage_s0": STATIC[0] / 2,
            "leakage_s1": STATIC[1] / 2, "points_0": len(time)}


def inverter_point(slew=0.12, load=0.504):
    return deck.Point("inv", logic.arcs(INVERTER, "inv")[0], slew, load)


def test_measure_point_on_synthetic_waveforms(tmp_path):
    print("measuring a synthetic run at 0.12 ns and 0.504 pF")
    printed = synthetic_run(tmp_path, 0.12, 0.504)
    found = run.measure_point(CORNER, inverter_point(), 0, INVERTER, tmp_path, printed)
    print(json.dumps(found, indent=1, default=str))
    assert found["delay"]["rise"] == pytest.approx(0.3, abs=1e-6)
    assert found["delay"]["fall"] == pytest.approx(0.25, abs=1e-6)
    assert found["transition"]["rise"] == pytest.approx(0.8, abs=1e-6)
    assert found["transition"]["fall"] == pytest.approx(0.4, abs=1e-6)
    assert found["energy"]["rise"] == pytest.approx(1.0, abs=1e-4)
    assert found["energy"]["fall"] == pytest.approx(0.7, abs=1e-4)
    assert found["capacitance"]["rise"] == pytest.approx(0.08, abs=1e-9)
    assert found["capacitance"]["fall"] == pytest.approx(0.08, abs=1e-9)
    assert found["leakage"] == {0: pytest.approx(25e6), 1: pytest.approx(50e6)}


def test_measure_point_without_a_point_count_fails(tmp_path):
    print("measuring a run whose log lacks the time point count")
    printed = synthetic_run(tmp_path, 0.12, 0.504)
    del printed["points_0"]
    with pytest.raises(measure.MeasureError, match="point count"):
        run.measure_point(CORNER, inverter_point(), 0, INVERTER, tmp_path, printed)


def test_measure_point_without_waveforms_fails(tmp_path):
    print("measuring a run without its waveforms")
    printed = synthetic_run(tmp_path, 0.12, 0.504)
    (tmp_path / inverter_point().waveforms).unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        run.measure_point(CORNER, inverter_point(), 0, INVERTER, tmp_path, printed)


def test_a_failed_measure_in_the_log_fails():
    print("reading a batch log that holds a failed measure")
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.figures((CASES / "failed_measure.log").read_text())


@pytest.mark.parametrize("error, settled", [(0.99e-3, True), (1.01e-3, False), (-1.01e-3, False)])
def test_output_must_settle_within_its_window(tmp_path, error, settled):
    print(f"an output {error * 1e3:+.2f} mV off its rail at the end of each window")
    printed = synthetic_run(tmp_path, 0.12, 0.504, settle_error=error)
    if settled:
        found = run.measure_point(CORNER, inverter_point(), 0, INVERTER, tmp_path, printed)
        assert found["settled_mv"]["rise"] == pytest.approx(abs(error) * 1e3, rel=1e-3)
    else:
        with pytest.raises(measure.MeasureError, match="too short"):
            run.measure_point(CORNER, inverter_point(), 0, INVERTER, tmp_path, printed)


@pytest.mark.parametrize("settles_at, outcome", [(1, 1), (2, 2), (4, 4), (8, None)])
def test_unsettled_batch_runs_again_with_longer_windows(monkeypatch, settles_at, outcome):
    print(f"a batch whose output settles only at {settles_at}x the windows")
    tried = []

    def stretched(corner, batch, *args):
        tried.append(batch.stretch)
        if batch.stretch < settles_at:
            raise run.Unsettled(f"not settled at {batch.stretch}x")
        return {point: point.stretch for point in batch.points}
    monkeypatch.setattr(run, "run_stretched", stretched)
    batch = deck.Batch("inv", logic.arcs(INVERTER, "inv")[0], 0.12, (0.504,))
    if outcome is None:
        with pytest.raises(run.CharacteriseError, match="not settled at 4x"):
            run.run_batch(CORNER, batch, INVERTER, PORTS, "", None, None, Path("unused"))
        assert tried == [1, 2, 4]
    else:
        found = run.run_batch(CORNER, batch, INVERTER, PORTS, "", None, None, Path("unused"))
        assert list(found.values()) == [outcome] and tried[-1] == outcome


def test_stretched_windows_double():
    print("windows of a batch stretched twice")
    assert deck.window(0.504, 2) == pytest.approx(2 * deck.window(0.504))
    point = deck.Point("inv", logic.arcs(INVERTER, "inv")[0], 0.12, 0.504, 2)
    assert point.tag == "slew0.12_load0.504"
    assert deck.corners_of(point, VDD)[3][0] == pytest.approx(deck.START + 2 * deck.window(0.504))


def test_windows_grow_with_the_load():
    print("windows of the smallest and the largest load")
    small, large = deck.window(min(tables.LOADS)), deck.window(max(tables.LOADS))
    assert small == pytest.approx(3.545) and large == pytest.approx(8.036)
    assert deck.windows(0.504)[1][1] == pytest.approx(deck.stop(0.504) * 1e-9)


# Functions and arcs
def test_inverter_has_one_negative_arc():
    print("arcs of Y = !A")
    assert logic.arcs(INVERTER, "inv") == [logic.Arc("A", "Y", "negative_unate", ())]


def test_nand_arcs_hold_the_other_input_high():
    print("arcs of Y = !(A & B)")
    found = logic.arcs(NAND, "nand")
    assert [(arc.pin, arc.sense, arc.side) for arc in found] == [
        ("A", "negative_unate", (("B", True),)), ("B", "negative_unate", (("A", True),))]


def test_binate_arcs_on_request_keep_each_side_sense():
    print("arcs of Y = A ^ B for a caller that only toggles the pin")
    found = logic.arcs({"inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "A ^ B"}}, "xor", binate=True)
    assert [(arc.pin, arc.sense, arc.side) for arc in found] == [
        ("A", "positive_unate", (("B", False),)), ("A", "negative_unate", (("B", True),)),
        ("B", "positive_unate", (("A", False),)), ("B", "negative_unate", (("A", True),))]


def test_precedence_of_and_over_or():
    print("evaluating !A & B | C")
    tree = logic.parse("!A & B | C")
    assert logic.evaluate(tree, {"A": False, "B": True, "C": False}) is True
    assert logic.evaluate(tree, {"A": True, "B": True, "C": False}) is False
    assert logic.evaluate(tree, {"A": True, "B": False, "C": True}) is True


@pytest.mark.parametrize("info, message", [
    ({"inputs": ["A", "B"], "outputs": ["Y"], "function": {"Y": "A ^ B"}}, "not unate"),
    ({"inputs": ["D"], "outputs": ["Q"], "function": {"Q": "D"}, "kind": "latch"}, "only combinational"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!B"}}, "not inputs"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": {"Y": "!(A"}}, "unbalanced"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": {"Y": "A + 1"}}, "unknown character"),
    ({"inputs": ["A"], "outputs": ["Y"], "function": {}}, "no function"),
])
def test_unsupported_or_garbled_functions_fail(info, message):
    print(f"arcs of {info['function']}")
    with pytest.raises(logic.LogicError, match=message):
        logic.arcs(info, "bad")


def test_when_strings():
    print("when strings of two states")
    assert logic.when({"A": False, "B": True}) == "!A & B"


# Compose decks
PORTS = ["A", "Y", "IOVDD", "IOVSS"]


def test_deck_ramps_and_loads():
    print("composing the deck of one slew and every load")
    batch = deck.Batch("inv", logic.arcs(INVERTER, "inv")[0], 0.12, tuple(tables.LOADS))
    text = deck.compose(CORNER, batch, PORTS, INVERTER)[0].text()
    print(text)
    assert text.startswith("* inv: A to Y at 0.12 ns, 5 loads")
    assert "pwl(0 3.3 0.2n 3.3 0.35n 0 3.745n 0 3.895n 3.3)" in text
    assert "alter @v_a[pwl] = [ 0 3.3 2e-10 3.3 3.5e-10 0 8.236e-09 0 8.386e-09 3.3 ]" in text
    assert "xdut a y vdd 0 inv" in text
    assert "c_y y 0 0.01p" in text and "alter c_y = 1.008e-12" in text
    assert "print leakage_s1" in text and "option gmin=1e-12" in text
    assert text.index("alter rsupply = 1m") < text.index("tran ")
    assert text.count("tran 1p") == 5 and "tran 1p 16.272n 0 50p" in text
    assert ".option klu" in text and ".option trtol=1" in text


def test_deck_holds_the_side_input():
    print("composing a nand deck with B held high")
    batch = deck.Batch("nand", logic.arcs(NAND, "nand")[0], 0.02, (0.01,))
    text = deck.compose(CORNER, batch, ["A", "B", "Y", "IOVDD", "IOVSS"], NAND)[0].text()
    assert "v_b b_source 0 dc 3.3" in text
    assert text.rindex("alter v_b dc = 3.3") > text.rindex("op\n")


def test_deck_with_an_unknown_port_fails():
    print("composing a deck for a cell with a port VPB")
    batch = deck.Batch("inv", logic.arcs(INVERTER, "inv")[0], 0.12, (0.504,))
    with pytest.raises(deck.DeckError, match="VPB"):
        deck.compose(CORNER, batch, PORTS + ["VPB"], INVERTER)


def test_ramp_time_of_the_index():
    print("full ramp of a 0.75 ns slew")
    assert tables.ramp_time(0.75) == pytest.approx(0.9375)


# Pick worst values
@pytest.mark.parametrize("values, expected", [({"a": 1.0, "b": 2.0}, (2.0, "b")), ({"a": 2.0, "b": 1.0}, (2.0, "a"))])
def test_greatest_in_both_orders(values, expected):
    print(f"greatest of {values}")
    assert checks.greatest(values) == expected


@pytest.mark.parametrize("values, expected", [({"a": 1.0, "b": 2.0}, (1.0, "a")), ({"a": 2.0, "b": 1.0}, (1.0, "b"))])
def test_least_in_both_orders(values, expected):
    print(f"least of {values}")
    assert checks.least(values) == expected


def test_pick_from_nothing_fails():
    print("picking from no values")
    with pytest.raises(checks.PickError):
        checks.greatest({})
    with pytest.raises(checks.PickError):
        checks.least({})


def figures(delay_rise, capacitance=0.08, stress_figures=None, leakage=True):
    found = {"delay": {"rise": delay_rise, "fall": 0.2}, "transition": {"rise": 0.5, "fall": 0.4},
             "energy": {"rise": 1.0, "fall": 0.7}, "capacitance": {"rise": capacitance, "fall": capacitance},
             "stress": stress_figures or {}}
    if leakage:
        found["leakage"] = {index: 10.0 * (index + 1) for index in range(4)}
    return found


def nand_results(first, second):
    """Every table point of both nand arcs; arc A carries first, arc B second at one point."""
    results = {}
    for arc in logic.arcs(NAND, "nand"):
        for slew, load in tables.points():
            value = 0.1
            if (slew, load) == (0.12, 0.504):
                value = first if arc.pin == "A" else second
            results[deck.Point("nand", arc, slew, load)] = figures(value)
    return results


def test_table_takes_the_slowest_side_state_in_both_orders():
    print("two side states of one arc, the slower first and then second")
    for first, second in ((0.3, 0.2), (0.2, 0.3)):
        results = {}
        for side in ((("B", True),), (("B", False),)):
            arc = logic.Arc("A", "Y", "negative_unate", side)
            for slew, load in tables.points():
                value = first if side[0][1] else second
                results[deck.Point("x", arc, slew, load)] = figures(value)
        found = run.arc_tables(results, "x", "A", "Y")
        assert found["cell_rise"][(0.12, 0.504)] == 0.3


def test_table_with_a_missing_point_fails():
    print("an arc whose runs lack one table point")
    results = nand_results(0.2, 0.3)
    del results[deck.Point("nand", logic.arcs(NAND, "nand")[0], 0.75, 1.008)]
    with pytest.raises(run.CharacteriseError, match="0.75 ns and 1.008 pF"):
        run.arc_tables(results, "nand", "A", "Y")


@pytest.mark.parametrize("first, second", [(0.07, 0.09), (0.09, 0.07)])
def test_pin_capacitance_is_the_largest_of_its_runs(first, second):
    print(f"pin capacitance of runs at {first} and {second} pF")
    arc = logic.arcs(INVERTER, "inv")[0]
    results = {}
    for number, (slew, load) in enumerate(tables.points()):
        value = first if number == 0 else second if number == 1 else 0.05
        results[deck.Point("inv", arc, slew, load)] = figures(0.1, capacitance=value, leakage=number == 0)
    cell = run.library_cell("inv", INVERTER, results, 100.0)
    assert cell.inputs["A"] == {"rise": 0.09, "fall": 0.09}
    assert cell.leakage == {"!A": 10.0, "A": 20.0}


def test_stress_summary_picks_the_worst_in_both_orders():
    print("stress summary of two runs, each worst in one figure")
    arc = logic.arcs(INVERTER, "inv")[0]
    for high, low in ((3.5, 3.2), (3.2, 3.5)):
        results = {deck.Point("inv", arc, 0.02, 0.01): figures(0.1, stress_figures={
                       "stress_vce_unshunted": high, "stress_ib_least": -0.05}),
                   deck.Point("inv", arc, 0.75, 1.008): figures(0.1, stress_figures={
                       "stress_vce_unshunted": low, "stress_ib_least": -0.09})}
        summary = run.stress_summary(results)
        assert summary["stress_vce_unshunted"]["worst"] == 3.5
        expected = "slew0.02_load0.01" if high == 3.5 else "slew0.75_load1.008"
        assert summary["stress_vce_unshunted"]["run"].endswith(expected)
        assert summary["stress_ib_least"]["worst"] == -0.09
        assert summary["stress_ib_least"]["run"].endswith("slew0.75_load1.008")


def test_lef_area(tmp_path):
    print("area from a LEF SIZE line")
    (tmp_path / "x.lef").write_text("MACRO x\n  SIZE 80 BY 14.94 ;\nEND x\n")
    assert run.lef_area(tmp_path / "x.lef") == pytest.approx(1195.2)
    (tmp_path / "y.lef").write_text("MACRO y\nEND y\n")
    with pytest.raises(run.CharacteriseError, match="SIZE"):
        run.lef_area(tmp_path / "y.lef")


# Write and read Liberty
def full_table(offset):
    return {(slew, load): offset + slew + 10 * load for slew, load in tables.points()}


def sample_library():
    arc = liberty.Arc("A", "Y", "negative_unate",
                      {name: full_table(number) for number, name in
                       enumerate(liberty.TIMING_TABLES + liberty.ENERGY_TABLES)})
    cell = liberty.Cell("inv", 1195.2, {"A": {"rise": 0.0834, "fall": 0.0836}}, {"Y": "!A"}, [arc],
                        {"!A": 5.45, "A": 18.3})
    return liberty.Library("nodal_slice_tt_3p3V_25C", "tt", VDD, 25.0, [cell])


def test_liberty_reads_back(tmp_path):
    print("writing and reading a one-cell library")
    path = liberty.write(tmp_path / "x.lib", sample_library())
    group = liberty_read.parse(path.read_text())
    assert group.args == ["nodal_slice_tt_3p3V_25C"]
    assert group.attributes["slew_lower_threshold_pct_rise"] == "10"
    assert group.attributes["slew_derate_from_library"] == "1"
    cell = group.find("cell", "inv")
    assert float(cell.attributes["area"]) == 1195.2
    pin = cell.find("pin", "A")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0835)
    assert pin.attributes["max_transition"] == "0.75"
    assert cell.find("pin", "Y").attributes["max_capacitance"] == "1.008"
    timing = cell.find("pin", "Y").find("timing")[0]
    for number, name in enumerate(liberty.TIMING_TABLES):
        table = liberty_read.read_table(timing.find(name)[0])
        assert table == pytest.approx(full_table(number), rel=1e-6)
    power = cell.find("pin", "Y").find("internal_power")[0]
    assert liberty_read.read_table(power.find("fall_power")[0]) == pytest.approx(full_table(5), rel=1e-6)
    states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.find("leakage_power")}
    assert states == {"!A": 5.45, "A": 18.3}


def test_liberty_with_a_missing_point_fails(tmp_path):
    print("writing a table without its last point")
    library = sample_library()
    del library.cells[0].arcs[0].tables["cell_fall"][(0.75, 1.008)]
    with pytest.raises(liberty.LibertyError, match="cell_fall has no value at 0.75 ns and 1.008 pF"):
        liberty.write(tmp_path / "x.lib", library)
    assert not (tmp_path / "x.lib").exists()


def test_liberty_with_a_nan_fails(tmp_path):
    print("writing a table holding a NaN")
    library = sample_library()
    library.cells[0].arcs[0].tables["rise_power"][(0.02, 0.01)] = math.nan
    with pytest.raises(liberty.LibertyError, match="finite"):
        liberty.write(tmp_path / "x.lib", library)


def test_liberty_without_a_table_fails(tmp_path):
    print("writing an arc without fall_transition")
    library = sample_library()
    del library.cells[0].arcs[0].tables["fall_transition"]
    with pytest.raises(liberty.LibertyError, match="fall_transition"):
        liberty.write(tmp_path / "x.lib", library)


@pytest.mark.parametrize("text", ["library (x) {\n  area : 1;\n", "cell (x) { }\n",
                                  "library (x) {\n  values (\"1, 2\", \"3\");\n  index_1 \n}\n"])
def test_garbled_liberty_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(liberty_read.LibertyError):
        liberty_read.parse(text)


def test_table_that_does_not_fill_its_index_fails():
    print("reading a table with a short row")
    group = liberty_read.parse('library (x) {\n  t (y) {\n    index_1 ("1, 2");\n    index_2 ("1, 2");\n'
                          '    values ("1, 2", "3");\n  }\n}\n').groups[0]
    with pytest.raises(liberty_read.LibertyError, match="fill"):
        liberty_read.read_table(group)


def test_path_delays_at_the_reference_point(tmp_path):
    print("looking up the reference entry")
    group = liberty_read.parse(liberty.text(sample_library()))
    found = liberty_read.path_delays(group, "inv", tables.REFERENCE_SLEW, tables.REFERENCE_LOAD)
    assert found == [("A", "Y", pytest.approx(0.12 + 5.04), pytest.approx(2 + 0.12 + 5.04))]
    with pytest.raises(liberty_read.LibertyError, match="no entry"):
        liberty_read.path_delays(group, "inv", 0.13, tables.REFERENCE_LOAD)
    with pytest.raises(liberty_read.LibertyError, match="no cell"):
        liberty_read.path_delays(group, "nand", tables.REFERENCE_SLEW, tables.REFERENCE_LOAD)


def test_library_file_names():
    print("naming the tt and a cold fast library")
    assert liberty.file_name(CORNER) == "nodal_slice_tt_3p3V_25C"
    assert liberty.file_name(corners.corners()["ff"]) == "nodal_slice_ff_3p6V_m40C"


# One short ngspice run on the stand-in cell
def test_one_batch_of_the_stand_in(tmp_path, monkeypatch):
    print("running the stand-in inverter at 0.05 ns into 0.01 and 0.037 pF")
    text = (CASES / "standin.spice").read_text()
    inst = stress.instrument(text, "standin")
    batch = deck.Batch("standin", logic.arcs(INVERTER, "standin")[0], 0.05, (0.01, 0.037))

    # Add ngspice's own measure of the rise delay after the second load's run
    meas = ["meas tran tin when v(a)=1.65 fall=1", "meas tran tout when v(y)=1.65 rise=1",
            "let rise_delay = 1e9 * (tout - tin)", "print rise_delay"]
    compose = deck.compose

    def with_measure(*args, **keys):
        built, where = compose(*args, **keys)
        built.control[-1:-1] = meas
        return built, where
    monkeypatch.setattr(deck, "compose", with_measure)

    class Done:
        def result(self):
            return REFERENCE
    found = run.run_batch(CORNER, batch, INVERTER, spice.subckt_ports(text, "standin"), text, inst, Done(), tmp_path)
    print(json.dumps({point.tag: value for point, value in found.items()}, indent=1, default=str))
    second = found[batch.points[1]]
    assert 0 < second["delay"]["rise"] < 1 and 0 < second["delay"]["fall"] < 1
    assert 0 < second["transition"]["rise"] < 2 and 0 < second["transition"]["fall"] < 2
    assert second["capacitance"]["rise"] == pytest.approx(second["capacitance"]["fall"], rel=0.01)
    assert set(second["leakage"]) == {0, 1}
    assert found[batch.points[0]]["delay"]["rise"] < second["delay"]["rise"]
    assert (tmp_path / f"{batch.points[1].tag}.stress.json").is_file()
    assert not list(tmp_path.glob("*.data"))
    log = (tmp_path / "run.log").read_text()
    assert spice.figures(log)["rise_delay"] == pytest.approx(second["delay"]["rise"], abs=1e-4)


# A cell without an npn13G2
def test_cell_without_an_npn_is_left_unprobed():
    print("instrumenting the pure CMOS stand-in")
    text = (CASES / "standin_cmos.spice").read_text()
    with pytest.raises(stress.StressError, match="has no npn13G2"):
        stress.instrument(text, "standin_cmos")
    inst = stress.instrument(text, "standin_cmos", required=False)
    assert inst.npns == [] and inst.text == text and len(inst.mos) == 2


def test_stress_summary_covers_only_runs_with_a_record():
    print("stress summary of an npn cell's run and a pure CMOS cell's run")
    arc = logic.arcs(INVERTER, "inv")[0]
    bare = figures(0.1)
    del bare["stress"]
    for order in (1, -1):
        results = dict(list({deck.Point("inv", arc, 0.02, 0.01): figures(0.1, stress_figures={
                                 "stress_vce_unshunted": 1.2}),
                             deck.Point("cmos", arc, 0.75, 1.008): bare}.items())[::order])
        summary = run.stress_summary(results)
        assert list(summary) == ["stress_vce_unshunted"]
        assert summary["stress_vce_unshunted"]["run"].startswith("inv/")
    assert run.stress_summary({deck.Point("cmos", arc, 0.75, 1.008): bare}) == {}


def test_report_names_the_cells_without_a_record(capsys, tmp_path):
    run.report(CORNER, tmp_path / "x.lib", 6, 25, 1.0, {}, ["cinv_x4"])
    printed = capsys.readouterr().out
    print(printed)
    assert "tt: cinv_x4 has no stress record (no npn13G2)" in printed


def test_one_batch_without_an_npn(tmp_path):
    print("running the pure CMOS stand-in at 0.05 ns into 0.037 pF with no stress probes")
    text = (CASES / "standin_cmos.spice").read_text()
    inst = stress.instrument(text, "standin_cmos", required=False)
    batch = deck.Batch("standin_cmos", logic.arcs(INVERTER, "standin_cmos")[0], 0.05, (0.037,))
    found = run.run_batch(CORNER, batch, INVERTER, spice.subckt_ports(text, "standin_cmos"), text, inst, None,
                          tmp_path)[batch.points[0]]
    print(json.dumps(found, indent=1, default=str))
    assert 0 < found["delay"]["rise"] < 1 and 0 < found["delay"]["fall"] < 1
    assert "stress" not in found
    assert not list(tmp_path.glob("*stress*")) and not list(tmp_path.glob("*.data"))
    assert "vstress" not in (tmp_path / "deck.sp").read_text().lower()
