"""Tests of the flow script's report reading"""

import importlib.util
import os

import pytest

# load flow/run.py under a name that no other test module can take
SPEC = importlib.util.spec_from_file_location(
    "flow_run", os.path.join(os.path.dirname(__file__), "..", "flow", "run.py"))
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return run.read_text(os.path.join(CASES, name))


# route violations

def test_route_count_matches_report():
    assert run.route_drc_count(case("flow_route.log"), case("flow_route_drc.rpt")) == 3


def test_route_count_takes_the_last_pass():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert run.route_drc_count(log, "") == 0


def test_truncated_drc_report_fails():
    report = case("flow_route_drc.rpt").split("violation type: Short")[0]
    with pytest.raises(run.FlowError, match="lists 2"):
        run.route_drc_count(case("flow_route.log"), report)


def test_route_log_without_count_fails():
    log = case("flow_route.log").split("[INFO DRT-0199]")[0]
    with pytest.raises(run.FlowError):
        run.route_drc_count(log, "")


def test_missing_report_fails():
    with pytest.raises(run.FlowError, match="missing"):
        run.read_text(os.path.join(CASES, "flow_no_such_report.rpt"))


# antenna violations

def test_antenna_count_after_last_route():
    assert run.antenna_count(case("flow_route.log")) == 2


def test_antenna_check_cut_off_fails():
    log = case("flow_route.log").split("[INFO GRT-0012]")[0]
    with pytest.raises(run.FlowError, match="antenna"):
        run.antenna_count(log)


# max slew, capacitance and fanout

def test_drv_counts_by_name():
    assert run.drv_counts(case("flow_report.json")) == {
        "max_slew": 2, "max_capacitance": 1, "max_fanout": 0}


def test_drv_missing_count_fails():
    text = case("flow_report.json").replace('"finish__timing__drv__max_cap"', '"other"')
    with pytest.raises(run.FlowError, match="max_cap"):
        run.drv_counts(text)


def test_drv_count_that_is_no_number_fails():
    text = case("flow_report.json").replace('"finish__timing__drv__max_slew": 2',
                                            '"finish__timing__drv__max_slew": "N/A"')
    with pytest.raises(run.FlowError, match="max_slew"):
        run.drv_counts(text)


def test_truncated_metrics_fail():
    text = case("flow_report.json")
    with pytest.raises(run.FlowError, match="unreadable"):
        run.drv_counts(text[: len(text) // 2])


# slack

def test_known_positive_slack():
    assert run.worst_slack(case("flow_sta_fast.log")) == (68.8973, 0.1420)


def test_known_negative_slack():
    text = case("flow_sta_fast.log")
    text = text.replace("worst slack max 68.8973", "worst slack max -1.2500")
    text = text.replace("worst slack min 0.1420", "worst slack min -0.0310")
    assert run.worst_slack(text) == (-1.25, -0.031)


def test_missing_hold_slack_fails():
    text = case("flow_sta_fast.log").replace("worst slack min", "worst")
    with pytest.raises(run.FlowError, match="hold"):
        run.worst_slack(text)


def test_truncated_sta_log_fails():
    text = case("flow_sta_fast.log").split("worst slack max")[0]
    with pytest.raises(run.FlowError, match="setup"):
        run.worst_slack(text)


def test_infinite_slack_fails():
    text = case("flow_sta_fast.log").replace("worst slack max 68.8973", "worst slack max INF")
    with pytest.raises(run.FlowError):
        run.worst_slack(text)


def test_constraint_gaps_found():
    gaps = run.constraint_gaps(case("flow_sta_gaps.log"))
    assert len(gaps) == 2
    assert "unconstrained endpoints" in gaps[1]


def test_clean_log_has_no_gaps():
    assert run.constraint_gaps(case("flow_sta_fast.log")) == []


@pytest.mark.parametrize("slacks", [[0.3, -0.2, 1.0], [1.0, -0.2, 0.3]])
def test_worst_slack_in_either_order(slacks):
    assert run.worst_of(slacks) == -0.2


def test_no_slack_fails():
    with pytest.raises(run.FlowError):
        run.worst_of([])


# gate-level bench

def test_gate_figures():
    text = "logic: running the gate-level bench\ngate_failures = 3\ngate_cases = 124\n"
    assert run.gate_figures(text) == {"gate_failures": 3, "gate_cases": 124}


def test_gate_figures_missing_line_fails():
    with pytest.raises(run.FlowError, match="gate_cases"):
        run.gate_figures("gate_failures = 0\n")


def test_gate_bench_without_cases_fails():
    with pytest.raises(run.FlowError, match="no case"):
        run.gate_figures("gate_failures = 0\ngate_cases = 0\n")


# run folder

def test_run_folder_placement(tmp_path):
    sources = tmp_path / "project"
    kit = tmp_path / "kit"
    scratch = sources / "build"
    assert run.outside_sources(str(tmp_path / "out"), [str(sources), str(kit)], str(scratch))
    assert run.outside_sources(str(scratch / "signoff" / "flow"), [str(sources)], str(scratch))
    assert not run.outside_sources(str(sources / "flow"), [str(sources)], str(scratch))
    assert not run.outside_sources(str(kit / "work"), [str(sources), str(kit)], str(scratch))


# figures of each design

def test_figure_lines_of_the_bank():
    lines = run.figure_lines("bank_", 1, 2, {"max_slew": 3, "max_capacitance": 0, "max_fanout": 0},
                             {"slow": (66.5, 0.8), "fast": (68.9, 0.15)},
                             {"gate_failures": 4, "gate_cases": 180})
    figures = dict(line.split(" = ") for line in lines)
    assert all(name.startswith("bank_") for name in figures)
    assert figures["bank_violations"] == "6"
    assert figures["bank_setup_slack_ns"] == "66.5000"
    assert figures["bank_hold_slack_ns"] == "0.1500"
    assert figures["bank_gate_failures"] == "4"
    assert figures["bank_gate_cases"] == "180"


def test_single_column_figures_keep_their_names():
    lines = run.figure_lines("", 0, 0, {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0},
                             {"slow": (66.9, 0.8), "fast": (68.9, 0.15)},
                             {"gate_failures": 0, "gate_cases": 180})
    names = [line.split(" = ")[0] for line in lines]
    for name in ("violations", "setup_slack_ns", "hold_slack_ns", "gate_failures", "gate_cases"):
        assert names.count(name) == 1


def test_both_widths_run():
    assert [(top, columns) for top, columns, _ in run.DESIGNS] == [("ftr_sar", 1), ("ftr_bank_sar", 4)]
    assert len({prefix for _, _, prefix in run.DESIGNS}) == len(run.DESIGNS)
