# Bench runner tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import plain  # noqa: E402

DECK = "* title line\nv1 a 0 1\n.control\nop\n.endc\n.end\n"


# Parse figures
def test_figures_read_names_and_numbers():
    print("parsing a clean log")
    found = plain.figures("vol_short = 32.5\nvoh_short = 3.4e+01\nnoise line\n")
    assert found == {"vol_short": 32.5, "voh_short": 34.0}


def test_figures_keep_the_last_part_of_a_dotted_name():
    print("parsing a dotted vector name")
    assert plain.figures("tran1.t_rise90 = 0.83\n") == {"t_rise90": 0.83}


def test_failed_measure_is_fatal():
    print("parsing a log with a failed measure")
    with pytest.raises(plain.BenchError):
        plain.figures(" meas tran t90 when v(y)=2.97 rise=1 failed!\nt_rise50 = 0.3\n")


def test_error_is_fatal():
    print("parsing a log with an error")
    with pytest.raises(plain.BenchError):
        plain.figures("Error: measure t90 out of interval\nt_rise50 = 0.3\n")


def test_aborted_run_is_fatal():
    print("parsing a log of an aborted run")
    with pytest.raises(plain.BenchError):
        plain.figures("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n")


def test_recovered_gmin_stepping_is_not_fatal():
    print("parsing a log where gmin stepping handed over")
    found = plain.figures("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nvbe_rev_peak = 0.78\n")
    assert found == {"vbe_rev_peak": 0.78}


def test_empty_log_is_fatal():
    print("parsing a log without figures")
    with pytest.raises(plain.BenchError):
        plain.figures("Note: Simulation executed from .control section\n")


# Compose decks
def test_header_follows_the_title_line(tmp_path):
    print("composing a deck at ss")
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\n")
    cell.write_text("* cell\n.subckt c a\nxq a a a a npn13G2 Nx=1\n.ends\n")
    text = plain.compose(DECK, "ss", cell=cell).text().splitlines()
    assert text[0] == "* title line"
    assert text[1].endswith("cornerHBT.lib hbt_wcs")
    assert text[2:6] == [".option seed=1", ".temp 125", ".param vdd=3", ".option klu"]
    assert text[6] == f".include {cell.resolve()}"


def test_supply_and_temperature_override():
    print("composing a deck at 3.6 V and -40 C")
    text = plain.compose(DECK, "tt", vdd=3.6, temp=-40).text()
    assert ".param vdd=3.6" in text and ".temp -40" in text


def test_unknown_corner_fails():
    print("composing a deck at an unknown corner")
    with pytest.raises(plain.BenchError):
        plain.compose(DECK, "nocorner")


def test_deck_without_title_fails():
    print("composing a deck with an empty first line")
    with pytest.raises(plain.BenchError):
        plain.compose("\nv1 a 0 1\n", "tt")


def test_missing_netlist_fails(tmp_path):
    print("composing a deck with a missing cell netlist")
    with pytest.raises(plain.BenchError):
        plain.compose(DECK, "tt", cell=tmp_path / "absent.spice")


# Override deck parameters
def test_override_replaces_one_value():
    print("replacing tedge")
    text = plain.override("* t\n.param tedge=0.5n cmax=1.008p\n", ["tedge=0.1n"])
    assert ".param tedge=0.1n cmax=1.008p" in text


def test_override_of_an_absent_parameter_fails():
    print("replacing a parameter the deck does not set")
    with pytest.raises(plain.BenchError):
        plain.override("* t\n.param tedge=0.5n\n", ["tedg=0.1n"])


def test_garbled_override_fails():
    print("replacing with a garbled setting")
    with pytest.raises(plain.BenchError):
        plain.override("* t\n.param tedge=0.5n\n", ["tedge"])


def test_missing_bench_fails(tmp_path):
    print("running a bench that does not exist")
    with pytest.raises(plain.BenchError):
        plain.run(tmp_path / "absent.sp", "tt", folder=tmp_path / "run")
