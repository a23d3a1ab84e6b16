# Rule table tests

from pathlib import Path

import pytest

from nodal_slice import kit, rules

CASES = Path(__file__).parent / "cases"


# Kit values
def test_reads_json_and_deck():
    table = rules.load()
    print("rules read:", len(table.values))
    assert table.grid == 0.005
    assert table["M1.b"] == 0.18
    assert table["Mn.b"] == 0.21
    assert table["npnG2.d"] == 1.21
    assert table["npnG2.d1"] == 0.9
    assert table["npnG2.e"] == 0.27
    assert table.sources["npnG2.d"] == "sg13g2_maximal.drc"
    assert table.sources["M1.b"] == "sg13g2_tech_default.json"


# Missing inputs
def test_missing_json_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.load(json_path=tmp_path / "absent.json")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="missing"):
        rules.load(deck_path=tmp_path / "absent.drc")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(kit.KitError):
        rules.load()


# Garbled inputs
def test_garbled_json_fails():
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.load(json_path=CASES / "rules_garbled.json")


def test_text_value_fails():
    with pytest.raises(rules.RuleError, match="garbled"):
        rules.load(json_path=CASES / "rules_text_value.json")


def test_split_npn_family_fails():
    with pytest.raises(rules.RuleError, match="several values"):
        rules.load(deck_path=CASES / "deck_split_npn.drc")


# Missing rules
def test_deck_without_npn_rules_fails():
    with pytest.raises(rules.RuleError, match="npnG2.c"):
        rules.load(deck_path=CASES / "deck_without_npn.drc")


def test_unknown_rule_fails():
    with pytest.raises(rules.RuleError, match="missing"):
        rules.default()["M1.zz"]
    with pytest.raises(rules.RuleError, match="missing"):
        rules.default().replaced(M1__zz=1.0)


# Grid snapping
def test_snap_up():
    table = rules.default()
    assert table.snap_up(0.31) == 0.31
    assert table.snap_up(0.3101) == 0.315
    assert table.snap_up(0.3099) == 0.31
