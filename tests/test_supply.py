# Supply rail sizing tests

from pathlib import Path

import pytest

from nodal_slice import supply

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def figures(**changes):
    values = dict(mean_current=0.575e-3, peak_current=20.2e-3, slices=4, both_ends=True, hot_rise=0.343,
                  rail_drop=0.144, via_drop=0.036)
    values.update(changes)
    current, resistance = supply.layer_figures()
    return supply.Supply(current_limit=current, resistance=resistance, **values)


# Drop along a rail of equal sinks
def test_drop_factor_by_hand():
    # Both ends: the second slice of four sees 40*200 + 120*200 + 120*120 + 120*40 over 320, in 80 um units
    assert supply.drop_factor(4, True) == pytest.approx(2.0)
    # One end: the last slice sees 0.5 + 1.5 + 2.5 + 3.5 pitches
    assert supply.drop_factor(4, False) == pytest.approx(8.0)
    assert supply.drop_factor(1, True) == pytest.approx(0.25)


def test_rail_width_by_hand():
    # 0.103 ohm/sq x 1.343 x 20.2 mA x 2 x 80 um / 144 mV
    expected = 0.103 * 1.343 * 20.2e-3 * 2 * 80 / 0.144
    print("rail width:", figures().rail_width("IOVDD", 80.0), "hand:", expected)
    assert figures().rail_width("IOVDD", 80.0) == pytest.approx(expected, rel=1e-6)


def test_rail_width_takes_the_wider_need_in_both_orders():
    by_drop = figures()
    by_mean = figures(mean_current=20e-3, peak_current=1e-3)
    assert by_drop.rail_width("IOVSS", 80.0) == by_drop.drop_width(80.0) > by_drop.mean_width()
    assert by_mean.rail_width("IOVSS", 80.0) == by_mean.mean_width() > by_mean.drop_width(80.0)


# Via2 count just past each limit
def test_rail_vias_just_past_the_drop_limit():
    # 20 ohm per via: 36 mV carries 1.8 mA per via
    assert figures(peak_current=21.6e-3).rail_vias() == 12
    assert figures(peak_current=21.61e-3).rail_vias() == 13


def test_rail_vias_just_past_the_mean_limit():
    assert figures(peak_current=1e-6, mean_current=0.8e-3).rail_vias() == 2
    assert figures(peak_current=1e-6, mean_current=0.801e-3).rail_vias() == 3


# Inputs
def test_project_figures_load():
    loaded = supply.load(ROOT / "cells" / "supply.toml")
    assert loaded.slices == 4 and loaded.both_ends


def test_missing_figures_fail(tmp_path):
    with pytest.raises(supply.SupplyError, match="missing"):
        supply.load(tmp_path / "absent.toml")


def test_garbled_figures_fail():
    with pytest.raises(supply.SupplyError, match="garbled"):
        supply.load(CASES / "supply_garbled.toml")


def test_lef_without_metal3_fails(tmp_path):
    path = tmp_path / "tech.lef"
    path.write_text("LAYER Metal1\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n")
    with pytest.raises(supply.SupplyError, match="Metal3"):
        supply.layer_figures(path)
