"""Tests of the logic bench script's result reading and failure paths"""

import os
import shutil
import subprocess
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


def test_bench_with_missing_bank_source_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "BANK_SAR", str(tmp_path / "ftr_bank_sar.sv"))
    assert logic.main(["--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert "missing source" in printed.err
    assert " = " not in printed.out


def test_gate_bench_takes_only_built_widths(tmp_path):
    with pytest.raises(SystemExit):
        logic.main(["--netlist", str(tmp_path / "ftr_sar.v"), "--columns", "3", "--out", str(tmp_path)])


def test_bank_figures_carry_their_prefix():
    assert dict(logic.WIDTHS) == {1: "", 4: "bank_"}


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


# bank logic through d_cosim in ngspice, with the node order of spice/ftr_bank.spice
BANK_VVP = os.path.join(os.path.dirname(__file__), "..", "build", "rtl", "ftr_bank_sar_cosim.vvp")
BANK_CMP = (1, 1, 0, 1)  # columns 3 to 0, not a palindrome
BANK_OUTPUTS = (["done"] + [f"t{column}_{bit}" for column in (3, 2, 1, 0) for bit in range(6, -1, -1)]
                + ["half", "lclk", "orst", "run"])

BANK_DECK = """bank logic order test
.model bank_in adc_bridge in_low=0.5 in_high=1.3 rise_delay=10p fall_delay=10p
.model bank_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n
.model bank_logic d_cosim simulation="ivlng" sim_args=["ftr_bank_sar_cosim.vvp"] delay=0.1n
Vclk clk 0 pulse(0 1.8 10n 0.5n 0.5n 49.5n 100n)
Vrst rst 0 pwl(0 0 300n 0 301n 1.8)
Vpd pd 0 pwl(0 0 7.75u 0 7.751u 1.8 8.25u 1.8 8.251u 0)
{sources}
Ain [cmp3 cmp2 cmp1 cmp0 pd rst clk] [cmp3_l cmp2_l cmp1_l cmp0_l pd_l rst_l clk_l] bank_in
Asar [cmp3_l cmp2_l cmp1_l cmp0_l pd_l rst_l clk_l] [{digital}] bank_logic
Aout [{digital}] [{analog}] bank_out
{loads}
.control
tran 1n 9u
wrdata bank.dat {vectors}
.endc
.end
"""


def bank_expected(count):
    """Outputs after edge count from the release, each column's latch held at its cmp"""
    search = count - 2
    orst, lclk, half, run = 1, 0, 0, 0
    if 8 <= search < 64:
        slot, phase = divmod(search - 8, 8)
        orst, lclk, half = int(phase < 2), int(phase == 7), int(slot >= 1)
    elif search >= 64:
        orst, run = 0, int(search >= 65)
    taken = min((search - 16) // 8 + 1, 7) if search >= 16 else 0
    bits = [run]
    for cmp in BANK_CMP:
        code = [cmp if taken else 0] + [int(taken > magnitude) for magnitude in range(6)]
        bits += code
    return bits + [half, lclk, orst, run]


def test_bank_cosim_keeps_the_deck_order(tmp_path):
    if not os.path.isfile(BANK_VVP):
        pytest.fail(f"{BANK_VVP} is missing: run make first")
    shutil.copyfile(BANK_VVP, tmp_path / "ftr_bank_sar_cosim.vvp")
    sources = "\n".join(f"Vcmp{column} cmp{column} 0 {1.8 * cmp}"
                        for column, cmp in zip((3, 2, 1, 0), BANK_CMP))
    deck = BANK_DECK.format(
        sources=sources,
        digital=" ".join(f"{name}_l" for name in BANK_OUTPUTS),
        analog=" ".join(BANK_OUTPUTS),
        loads="\n".join(f"R{name} {name} 0 1meg" for name in BANK_OUTPUTS),
        vectors=" ".join(f"v({name})" for name in BANK_OUTPUTS))
    (tmp_path / "bank.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset wr_singlescale\n")

    # A port wider than 32 bits hangs ivlng, so a time-out fails the test
    result = subprocess.run(["ngspice", "-b", "bank.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    rows = [[float(value) for value in line.split()]
            for line in (tmp_path / "bank.dat").read_text().splitlines() if line.strip()]
    assert rows and len(rows[0]) == 1 + len(BANK_OUTPUTS)

    def levels_at(time):
        row = min(rows, key=lambda row: abs(row[0] - time))
        return [int(value > 0.9) for value in row[1:]]

    # Edge n of the clock is at 10 ns + n 100 ns; the third is the first after the release
    for count in range(1, 80):
        edge = 10e-9 + (count + 2) * 100e-9
        if 7.75e-6 < edge + 50e-9 < 8.3e-6:
            continue
        assert levels_at(edge + 50e-9) == bank_expected(count), f"after edge {count}"

    # pd after done changes nothing
    assert levels_at(8.0e-6) == bank_expected(79)
