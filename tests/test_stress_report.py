# Flagged-window table tests

import json

import pytest

import stress_report


def window(edge, vce, ic, duration, ib):
    return {"edge": edge, "vce_peak": vce, "ic_at_peak_ma": ic / 10, "ic_peak_ma": ic, "duration_ns": duration,
            "ib_least_ma": ib, "ib_reversed_ns": 0.1}


def record(path, devices):
    path.write_text(json.dumps({"devices": devices}))
    return path


# Pick the worst window
@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_window_in_either_order(tmp_path, order):
    print(f"worse window {order}")
    worse, better = window("rising", 3.9, 4.0, 0.45, -0.5), window("rising", 3.1, 1.0, 0.30, -0.1)
    windows = [worse, better] if order == "first" else [better, worse]
    devices = stress_report.load(record(tmp_path / "s.json", [{"instance": "xa", "windows": windows}]))
    row = stress_report.edges(devices)[("xa", "rising")]
    assert row["windows"] == 2
    assert (row["vce_peak"], row["ic_at_peak_ma"], row["ic_peak_ma"]) == (3.9, 0.4, 4.0)
    assert (row["duration_ns"], row["ib_least_ma"]) == (0.45, -0.5)


def test_edges_and_instances_kept_apart(tmp_path):
    print("two instances, two edges")
    devices = [{"instance": "xa", "windows": [window("rising", 3.0, 1.0, 0.3, 0.0)]},
               {"instance": "xb", "windows": [window("falling", 2.5, 0.2, 0.1, 0.0)]}]
    table = stress_report.edges(stress_report.load(record(tmp_path / "s.json", devices)))
    assert sorted(table) == [("xa", "rising"), ("xb", "falling")]


# Missing or garbled records
def test_missing_record_fails(tmp_path):
    print("no record")
    with pytest.raises(stress_report.ReportError, match="missing"):
        stress_report.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["{", '{"figures": {}}', '{"devices": []}',
                                  '{"devices": [{"windows": []}]}',
                                  '{"devices": [{"instance": "xa", "windows": [{"edge": "rising"}]}]}'])
def test_garbled_record_fails(tmp_path, text):
    print(f"garbled record {text[:30]}")
    path = tmp_path / "s.json"
    path.write_text(text)
    with pytest.raises(stress_report.ReportError):
        stress_report.load(path)


def test_command_writes_tables_and_fails_on_a_bad_pair(tmp_path):
    print("writing the tables")
    path = record(tmp_path / "s.json", [{"instance": "xa", "windows": [window("rising", 3.0, 1.0, 0.3, 0.0)]}])
    out = tmp_path / "t.rst"
    assert stress_report.main([f"tt={path}", "--out", str(out)]) == 0
    assert ".. list-table:: tt" in out.read_text() and "3.00" in out.read_text()
    assert stress_report.main([str(path), "--out", str(out)]) == 1
