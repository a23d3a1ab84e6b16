# Study script arithmetic

import importlib.util
from pathlib import Path

import numpy as np
import pytest

STUDIES = Path(__file__).parent.parent / "benches" / "studies"


def load(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


wiring = load("npn_wiring")
crossover = load("crossover")
latch_output = load("latch_output")


# Lead resistance networks against hand sums
def test_series_and_parallel_reduce_by_hand():
    print("2 ohm and 3 ohm in series, then two 10 ohm in parallel, to the common port")
    network = wiring.Network()
    network.add("e1", "inner", 2.0)
    network.add("inner", "mid", 3.0)
    network.add("mid", "common", 10.0)
    network.add("mid", "common", 10.0)
    matrix = network.reduce(["e1", "common"])
    assert wiring.driving_point(matrix, 0) == pytest.approx(10.0)


def test_other_ports_stay_open():
    print("two leads into one node, each read with the other open")
    network = wiring.Network()
    network.add("e1", "node", 4.0)
    network.add("e2", "node", 7.0)
    network.add("node", "common", 1.0)
    matrix = network.reduce(["e1", "e2", "common"])
    assert wiring.driving_point(matrix, 0) == pytest.approx(5.0)
    assert wiring.driving_point(matrix, 1) == pytest.approx(8.0)


def test_zero_ohm_joins_nodes_and_shorted_ports_fail():
    network = wiring.Network()
    network.add("e1", "node", 0.0)
    network.add("node", "common", 2.0)
    assert wiring.driving_point(network.reduce(["e1", "common"]), 0) == pytest.approx(2.0)
    network.add("node", "e2", 0.0)
    with pytest.raises(wiring.WiringError):
        network.reduce(["e1", "e2", "common"])


# Crossover of two sweeps
def sweep_log(path, values):
    path.write_text("".join(f"rise50_c{step} = {value}\n" for step, value in values.items()))
    return path


def test_crossover_by_hand(tmp_path, capsys):
    loads = range(1, 16)
    bicmos = sweep_log(tmp_path / "b.log", {step: 0.30 + 0.01 * step for step in loads})
    cmos = sweep_log(tmp_path / "c.log", {step: 0.20 + 0.02 * step for step in loads})
    # 0.30 + 0.01 s = 0.20 + 0.02 s at s = 10, a load of 1.0 pF
    assert crossover.from_sweeps(bicmos, cmos) == 0
    assert "crossover 1.0000 pF" in capsys.readouterr().out


def test_no_crossover_in_either_order(tmp_path):
    loads = range(1, 16)
    slow = sweep_log(tmp_path / "s.log", {step: 0.5 + 0.01 * step for step in loads})
    fast = sweep_log(tmp_path / "f.log", {step: 0.1 + 0.01 * step for step in loads})
    assert crossover.from_sweeps(slow, fast) == 1
    assert crossover.from_sweeps(fast, slow) == 1


def test_sweep_with_a_point_missing_fails(tmp_path):
    path = sweep_log(tmp_path / "short.log", {step: 0.3 for step in range(1, 15)})
    with pytest.raises(SystemExit):
        crossover.sweep(path)


# Idle charge of an output stage
def test_idle_device_charge_at_each_edge():
    print("an output that rises in the first window and falls in the third")
    time = np.linspace(0.0, 3.0, 3001)
    output = np.interp(time, [0.0, 0.4, 0.6, 2.4, 2.6, 3.0], [0.0, 0.0, 3.3, 3.3, 0.0, 0.0])
    pull_up, pull_down = np.full(len(time), 1.0), np.full(len(time), -2.0)
    rises, falls = latch_output.edge_charges(time, output, pull_up, pull_down,
                                             [(0.0, 1.0), (1.0, 2.0), (2.0, 3.0)], 3.3)
    assert rises == pytest.approx([2.0]) and falls == pytest.approx([1.0])


def test_two_edges_in_one_window_fail():
    print("an output glitch inside one window")
    time = np.linspace(0.0, 1.0, 101)
    output = np.interp(time, [0.0, 0.4, 0.5, 0.6], [0.0, 3.3, 3.3, 0.0])
    with pytest.raises(SystemExit, match="2 output edges"):
        latch_output.edge_charges(time, output, output, output, [(0.0, 1.0)], 3.3)
