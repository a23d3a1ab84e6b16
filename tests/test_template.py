# Slice template tests

from pathlib import Path

import pytest

from nodal_slice import footprint as fp
from nodal_slice import rules, supply, template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def built():
    table = rules.default()
    return table, template.build(table, supply.load(ROOT / "cells" / "supply.toml"))


# Kit figures
def test_width_is_the_pad_pitch(built):
    _, tmpl = built
    print("width:", tmpl.width)
    assert tmpl.width == 80.0


def test_missing_lef_fails(tmp_path):
    with pytest.raises(Exception, match="missing"):
        template.pad_width(tmp_path / "absent.lef")


def test_garbled_lef_fails():
    with pytest.raises(template.TemplateError, match="not found"):
        template.pad_width(CASES / "io_without_pad.lef")


def test_filler_overhang_from_gds(built):
    _, tmpl = built
    assert tmpl.filler_overhang == 0.62


# Keep-backs across a shared edge
def test_every_pair_holds_across_a_side(built):
    table, tmpl = built
    space = fp.space_function(table)
    for keep in (tmpl.side_keep, tmpl.pad_keep, tmpl.core_keep):
        for first in fp.SLICE_CLASSES:
            for second in fp.SLICE_CLASSES:
                rule = space(first, second)
                if rule is not None:
                    assert keep[first] + keep[second] >= rule - 1e-9, (first, second)


def test_nwell_clears_the_filler_overhang(built):
    table, tmpl = built
    assert tmpl.side_keep["NWell"] >= tmpl.filler_overhang + table["NW.b1"] - 1e-9
    assert tmpl.side_keep[fp.S.N_ACTIV_TGO] >= tmpl.filler_overhang + table["NW.d1"] - 1e-9


def test_solver_shares_a_deficit():
    table = rules.default()

    def space(first, second):
        return 1.0 if {first, second} == {"NWell", "Metal1"} else None

    keep = template.solve_keepbacks(table, space, {"NWell": 0.7})
    print("keep-backs:", keep["NWell"], keep["Metal1"])
    assert keep["NWell"] >= 0.7
    assert keep["NWell"] + keep["Metal1"] == pytest.approx(1.0)
    assert keep["GatPoly"] == 0.0


def test_lower_bound_takes_the_worst_edge_in_both_orders():
    table = rules.default()
    space = fp.space_function(table)
    near = template.io_lower_bounds(space, {"Metal2": 0.0, "Metal3": 0.5})
    far = template.io_lower_bounds(space, {"Metal3": 0.5, "Metal2": 0.0})
    assert near == far
    assert near["Metal2"] == table["Mn.b"]


# Rails
def test_rails_are_spaced_as_wide_lines(built):
    table, tmpl = built
    low, high = tmpl.rail("IOVSS"), tmpl.rail("IOVDD")
    print("rails:", low, high)
    assert low.y0 >= table["Mn.e"] - 1e-9
    assert high.y0 - low.y1 >= template.wide_space(table, low.y1 - low.y0) - 1e-9


def test_wide_space_just_past_each_width():
    table = rules.default()
    assert template.wide_space(table, table["Mn.e_w"]) == table["Mn.b"]
    assert template.wide_space(table, table["Mn.e_w"] + table.grid) == table["Mn.e"]
    assert template.wide_space(table, table["Mn.f_w"]) == table["Mn.e"]
    assert template.wide_space(table, table["Mn.f_w"] + table.grid) == table["Mn.f"]


def test_one_grid_step_of_a_rule_moves_the_rails():
    table = rules.default()
    figures = supply.load(ROOT / "cells" / "supply.toml")
    before = template.build(table, figures)
    after = template.build(table.replaced(Mn__e=table["Mn.e"] + table.grid), figures)
    print("IOVDD bottom:", before.rail("IOVDD").y0, "->", after.rail("IOVDD").y0)
    assert after.rail("IOVDD").y0 > before.rail("IOVDD").y0


# Router columns
def test_columns_keep_inside_the_side_keep_back(built):
    _, tmpl = built
    columns = tmpl.columns()
    half = tmpl.branch_width / 2
    assert columns[0] - half >= tmpl.side_keep["Metal2"] - 1e-9
    assert columns[-1] + half <= tmpl.width - tmpl.side_keep["Metal2"] + 1e-9
    assert all(b - a == pytest.approx(tmpl.column_pitch) for a, b in zip(columns, columns[1:]))
