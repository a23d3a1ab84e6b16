# Run budget tests

import json

import pytest

import budget


def cost(folder, corner, points, cpu):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "cost.json").write_text(json.dumps({"runs": 6, "points": points, "cpu_s": cpu}))


def bench_log(folder, bench, condition, text):
    path = folder / bench / condition
    path.mkdir(parents=True, exist_ok=True)
    (path / "command.log").write_text(text)


# Count runs
def test_latch_runs_by_hand():
    print("runs of one corner of a latch")
    # 2 arcs of 25 points, 2 constraints of 2 edges x 4 points x 6 steps, one pulse search, one reference
    assert budget.Planned(2, 2, 1, True).characterisation_runs() == 50 + 96 + 6 + 1


def test_projection_by_hand():
    print("projecting two cells, one with the stage")
    plan = {"a": budget.Planned(1, 0, 0, True), "b": budget.Planned(1, 0, 0, False)}
    runs, characterisation, benches = budget.projection(
        2.0, {"swing": [10.0, 12.0], "stress_index": [50.0], "fast_step": [30.0]}, plan)
    assert runs == 2 * 26 * 3
    assert characterisation == pytest.approx(runs * 2.0)
    assert benches == pytest.approx(22.0 * 2 + (50.0 + 30.0) * 1)


# Read the measured costs
def test_costs_add_over_corners(tmp_path):
    print("two corners of cost")
    cost(tmp_path, "tt", 26, 100.0)
    cost(tmp_path, "ss", 26, 120.0)
    assert budget.characterisation_cost(tmp_path) == (52, 220.0)


def test_missing_cost_fails(tmp_path):
    print("no cost file")
    with pytest.raises(budget.BudgetError, match="no characterisation cost"):
        budget.characterisation_cost(tmp_path)


@pytest.mark.parametrize("text", ["{", '{"points": 25}', '{"points": "x", "cpu_s": 1}', '{"points": 0, "cpu_s": 1}',
                                  '{"runs": 26, "cpu_s": 1}'])
def test_garbled_cost_fails(tmp_path, text):
    print(f"cost file {text}")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "cost.json").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.characterisation_cost(tmp_path)


def test_bench_costs_read_one_line_a_run(tmp_path):
    print("two runs of a bench")
    bench_log(tmp_path, "swing", "tt", "voh_short = 1\nngspice CPU time, reference and bench: 12.5 s\n")
    bench_log(tmp_path, "swing", "ss", "ngspice CPU time, reference and bench: 13.0 s\n")
    assert sorted(budget.bench_costs(tmp_path, ["swing"])["swing"]) == [12.5, 13.0]


@pytest.mark.parametrize("text", ["voh_short = 1\n", "ngspice CPU time, reference and bench: 1 s\n" * 2,
                                  "ngspice CPU time, reference and bench: abc s\n"])
def test_bench_log_without_one_clean_line_fails(tmp_path, text):
    print(f"bench log {text[:30]!r}")
    bench_log(tmp_path, "swing", "tt", text)
    with pytest.raises(budget.BudgetError):
        budget.bench_costs(tmp_path, ["swing"])


def test_bench_without_runs_fails(tmp_path):
    print("bench with no run folder")
    with pytest.raises(budget.BudgetError, match="no run"):
        budget.bench_costs(tmp_path, ["swing"])


def test_missing_or_garbled_report_fails(tmp_path):
    print("signoff report missing, then garbled")
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.check_seconds(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"checks": {"drc": {}}}')
    with pytest.raises(budget.BudgetError):
        budget.check_seconds(tmp_path / "report.json")


STAGES = "layout\t60\nunit tests\t70\nextraction\t2\ncase layouts\t150\ncases signoff run\t25\n"


def test_command_prints_the_projection(tmp_path, capsys):
    print("whole command on made-up costs")
    cost(tmp_path / "char", "tt", 26, 104.0)
    signoff = tmp_path / "signoff"
    bench_log(signoff / "spec", "swing", "tt", "ngspice CPU time, reference and bench: 12.0 s\n")
    (signoff / "report.json").write_text(json.dumps({"checks": {"drc": {"seconds": 14.0}}}))
    (tmp_path / "stages.tsv").write_text(STAGES)
    common = ["--signoff", str(signoff), "--stages", str(tmp_path / "stages.tsv")]
    assert budget.main(["--characterise", str(tmp_path / "char")] + common) == 0
    out = capsys.readouterr().out
    assert "characterisation" in out and "against 60 min" in out
    assert budget.main(["--characterise", str(tmp_path / "absent")] + common) == 1
    assert budget.main(["--characterise", str(tmp_path / "char"), "--cells", "nokit_x1"] + common) == 1


# Stage times
def test_stage_times_take_the_last_line(tmp_path):
    print("a stage timed twice")
    (tmp_path / "stages.tsv").write_text(STAGES + "layout\t64\n")
    assert budget.stage_seconds(tmp_path / "stages.tsv")["layout"] == 64.0


@pytest.mark.parametrize("text", [STAGES.replace("layout\t60\n", ""), STAGES + "layout 60\n",
                                  STAGES + "\t60\n", STAGES + "layout\t-1\n"])
def test_missing_or_garbled_stage_fails(tmp_path, text):
    print(f"stage file {text[-12:]!r}")
    (tmp_path / "stages.tsv").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.stage_seconds(tmp_path / "stages.tsv")


def test_missing_stage_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.stage_seconds(tmp_path / "stages.tsv")


def test_whole_ci_by_hand():
    print("two planned cells from one measured")
    plan = {"fsinv_x4": budget.Planned(1, 0, 0, True), "dlhq_fs": budget.Planned(2, 2, 1, True)}
    stages = {"layout": 60.0, "unit tests": 70.0, "extraction": 2.0, "case layouts": 150.0,
              "cases signoff run": 25.0, "signoff run": 900.0}
    checks = {"drc": 10.0, "arcs": 50.0, "faults": 100.0, "spec": 500.0, "lock": 0.1}
    parts = budget.whole_ci(stages, checks, 4, ["fsinv_x4"], 600.0, 300.0, plan)
    assert parts["layout"] == pytest.approx(60.0 * 2 / 2)
    assert parts["unit tests"] == 70.0
    assert parts["characterisation"] == pytest.approx(300.0)
    assert parts["signoff benches"] == pytest.approx(150.0)
    assert parts["signoff drc"] == pytest.approx(20.0)
    # arcs: 1 + 5 units over the 1 of fsinv_x4
    assert parts["signoff arcs"] == pytest.approx(300.0)
    assert parts["signoff faults"] == pytest.approx(100.0 * budget.PLANNED_FAULTS / 4)
    assert "signoff spec" not in parts and "signoff run" not in parts


def test_whole_ci_without_faults_fails():
    with pytest.raises(budget.BudgetError):
        budget.whole_ci({}, {"faults": 10.0}, 0, ["fsinv_x4"], 1.0, 1.0)


def test_report_counts_faults(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps(
        {"checks": {"faults": {"seconds": 12, "items": [{"name": "a"}, {"name": "b"}]}}}))
    assert budget.read_report(tmp_path / "report.json") == ({"faults": 12.0}, 2)
