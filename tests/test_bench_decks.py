# Bench measurement tests on stand-in cells

import shutil
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
CASES = HERE / "cases" / "benches"
sys.path.insert(0, str(BENCHES))
import plain  # noqa: E402


def run(bench, case, tmp_path, fixtures=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print(f"running {bench} on {case}")
    return plain.run(BENCHES / f"{bench}.sp", "tt", cell=CASES / case,
                     fixtures=fixtures, folder=tmp_path / bench)


# Count crossings
def test_clean_edges_count_one(tmp_path):
    found = run("monotonic", "fake_clean.spice", tmp_path)
    for edge in ("rise", "fall"):
        assert found[f"crossings_{edge}_min"] == 1
        assert found[f"crossings_{edge}_max"] == 1


def test_dip_on_small_loads_counts_three(tmp_path):
    found = run("monotonic", "fake_wiggle_small.spice", tmp_path)
    assert found["crossings_rise_1"] == 3
    assert found["crossings_rise_5"] == 1
    assert found["crossings_rise_max"] == 3
    assert found["crossings_rise_min"] == 1


def test_ringing_on_large_loads_counts_more_than_one(tmp_path):
    found = run("monotonic", "fake_wiggle_large.spice", tmp_path)
    assert found["crossings_rise_1"] == 1
    assert found["crossings_rise_5"] > 1
    assert found["crossings_rise_min"] == 1
    assert found["crossings_rise_max"] > 1


# Measure the swing
def test_swing_just_past_the_limit_high(tmp_path):
    found = run("swing", "fake_swing_a.spice", tmp_path)
    assert found["voh_short"] == pytest.approx(34.0, abs=0.05)
    assert found["vol_short"] == pytest.approx(32.0, abs=0.05)


def test_swing_just_past_the_limit_low(tmp_path):
    found = run("swing", "fake_swing_b.spice", tmp_path)
    assert found["voh_short"] == pytest.approx(32.0, abs=0.05)
    assert found["vol_short"] == pytest.approx(34.0, abs=0.05)


# Measure the rise
def test_rise_times_of_a_linear_ramp(tmp_path):
    found = run("rise90", "fake_ramp.spice", tmp_path)
    assert found["t_rise50"] == pytest.approx(0.5, abs=0.005)
    assert found["t_rise60"] == pytest.approx(0.6, abs=0.005)
    assert found["t_rise70"] == pytest.approx(0.7, abs=0.005)
    assert found["t_rise90"] == pytest.approx(0.9, abs=0.005)


# Pick the worse copy in the stress bench
@pytest.mark.parametrize("case", ["fake_stress_a.spice", "fake_stress_b.spice"])
def test_stress_takes_the_worse_copy(tmp_path, case):
    found = run("stress", case, tmp_path)
    assert found["vce_on_peak"] == pytest.approx(1.50, abs=0.005)
    assert found["vbe_rev_peak"] == pytest.approx(1.10, abs=0.005)
    assert found["t_over_bvceo"] == pytest.approx(0.29, abs=0.02)
    assert found["ic_q1"] > 0
    assert found["ic_q1"] == found["ic_q2"] == found["ic_q3"] == found["ic_q4"]


# Measure the charge
def test_charge_and_peak_current(tmp_path):
    found = run("supply", "fake_charge.spice", tmp_path)
    assert found["q_rise"] == pytest.approx(1.9, abs=0.01)
    assert found["q_fall"] == pytest.approx(0.95, abs=0.01)
    assert found["q_period"] == pytest.approx(2.85, abs=0.02)
    assert found["i_vdd_peak"] == pytest.approx(10.0, abs=0.01)
    assert found["i_vss_peak"] == pytest.approx(10.0, abs=0.01)
    assert found["i_vdd_average"] == pytest.approx(0.285, abs=0.002)


def test_reference_load_of_a_linear_capacitor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("running refload on a 500 fF stand-in")
    found = plain.run(BENCHES / "refload.sp", "tt", cell=CASES / "fake_ramp.spice",
                      fixtures=[CASES / "fake_pgate_500f.sp"], folder=tmp_path / "refload")
    assert found["cref_up"] == pytest.approx(500.0, abs=0.5)
    assert found["cref_down"] == pytest.approx(500.0, abs=0.5)


# Pick the worst supply event
def test_clamp_bench_reports_each_copy_and_the_worst(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("running clamp on a stand-in whose reverse VBE follows IOVDD")
    found = plain.run(BENCHES / "clamp.sp", "tt", cell=CASES / "fake_clamp.spice",
                      fixtures=[CASES / "fake_pgate_500f.sp"], folder=tmp_path / "clamp")
    assert found["vbe_rev_collapse_alow_cmax"] == pytest.approx(1.65, abs=0.005)
    assert found["vbe_rev_powerup_alow_pgate"] == pytest.approx(1.65, abs=0.005)
    assert found["vbe_rev_collapse_ahigh_cmax"] == pytest.approx(1.75, abs=0.005)
    assert found["vbe_rev_powerup_ahigh_pgate"] == pytest.approx(1.75, abs=0.005)
    assert found["vbe_rev_peak"] == pytest.approx(1.75, abs=0.005)
