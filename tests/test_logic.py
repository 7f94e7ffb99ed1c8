"""Tests of the logic bench script's result reading and failure paths"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "logic_result_tb.sv")

@pytest.fixture
def build(tmp_path):
    output = str(tmp_path / "logic_result_tb.vvp")
    logic.compile_test("logic_result_tb", [CASE], output)
    return output


def run_case(build, folder, mode):
    return logic.run_test(build, str(folder), f"{mode}.log", [f"+mode={mode}"])


def test_complete_run_reads_both_counts(build, tmp_path):
    text = run_case(build, tmp_path, "complete")
    assert logic.bench_results(text, "case") == {"failures": 2, "cases": 5}
    assert os.path.isfile(tmp_path / "complete.log")


@pytest.mark.parametrize("mode", ["no_failures", "no_cases", "twice", "no_case_ran"])
def test_missing_or_ambiguous_result_line_fails(build, tmp_path, mode):
    text = run_case(build, tmp_path, mode)
    with pytest.raises(logic.LogicError):
        logic.bench_results(text, "case")


@pytest.mark.parametrize("mode, message", [("truncated", "did not reach"), ("fatal", "exit code 1")])
def test_run_that_stops_early_fails(build, tmp_path, mode, message):
    with pytest.raises(logic.LogicError, match=message):
        run_case(build, tmp_path, mode)


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="missing source"):
        logic.compile_test("logic_result_tb", [CASE, str(tmp_path / "absent.sv")],
                           str(tmp_path / "absent.vvp"))


def test_failed_compile_leaves_no_stale_build(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_tb;\n  initial begin\nendmodule\n")
    output = tmp_path / "broken.vvp"
    output.write_text("stale build\n")
    with pytest.raises(logic.LogicError, match="did not compile"):
        logic.compile_test("broken_tb", [str(broken)], str(output))
    assert not output.exists()


def test_bench_with_missing_source_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "SAR", str(tmp_path / "ftr_sar.sv"))
    assert logic.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "missing source" in printed.err
    assert " = " not in printed.out


def test_missing_netlist_exits_nonzero(tmp_path, capsys):
    assert logic.main(["--netlist", str(tmp_path / "ftr_sar.v"), "--out", str(tmp_path)]) == 1
    assert "missing netlist" in capsys.readouterr().err


def test_netlist_without_kit_cells_fails(tmp_path):
    netlist = tmp_path / "ftr_sar.v"
    netlist.write_text("module ftr_sar(input clk);\nendmodule\n")
    with pytest.raises(logic.LogicError, match="no sky130_fd_sc_hd cell"):
        logic.gate_bench(str(netlist), str(tmp_path))


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) == 1
