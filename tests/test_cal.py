"""Tests of the trim search's seed choice and netlist split"""

import os
import re
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal  # noqa: E402


@pytest.mark.parametrize("offsets", [
    {1: 0.5, 2: -3.0, 3: 2.0, 4: -0.1},
    {4: -0.1, 3: 2.0, 2: -3.0, 1: 0.5},
])
def test_worst_seeds_by_magnitude_in_either_order(offsets):
    assert cal.worst_seeds(offsets) == [2, 3]


def test_negative_offset_counts_as_large():
    assert cal.worst_seeds({1: 1.0, 2: -4.0, 3: 3.0}, count=1) == [2]


def test_no_spread_fails():
    with pytest.raises(cal.CalibrationError):
        cal.worst_seeds({seed: 1.25 for seed in range(1, 41)})


def test_too_few_runs_fail():
    with pytest.raises(cal.CalibrationError):
        cal.worst_seeds({1: 1.0})


def test_probe_that_draws_no_mismatch_fails():
    cal.check_probe({None: 0.0, 1: 7.7e-4, 2: -9.5e-4})
    with pytest.raises(cal.CalibrationError, match="seeds \\[2\\]"):
        cal.check_probe({None: 0.0, 1: 7.7e-4, 2: 0.0})


TOP = """* top
.subckt freshtrim a b
Xone a b cell
* calibration logic
Alogic [a] [b] model
.ends freshtrim
"""


def test_split_keeps_netlist_and_logic_apart():
    netlist, logic, ends = cal.split_top(TOP)
    assert "Xone" in netlist and "Alogic" not in netlist
    assert logic.startswith("* calibration logic") and "Alogic" in logic
    assert ends.startswith(".ends")


def test_split_needs_exactly_one_mark():
    with pytest.raises(cal.CalibrationError):
        cal.split_top(TOP.replace("* calibration logic\n", ""))
    with pytest.raises(cal.CalibrationError):
        cal.split_top(TOP + "* calibration logic\n")


# logic loading and failure paths, with ngspice and the built logic
VVP = os.path.join(os.path.dirname(__file__), "..", "build", "rtl", "ftr_sar_cosim.vvp")

LOGIC_DECK = """logic load test
.model sar_in adc_bridge in_low=0.5 in_high=1.3 rise_delay=10p fall_delay=10p
.model sar_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n
* calibration logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ftr_sar_cosim.vvp"] delay=0.1n
Vclk clk 0 pulse(0 1.8 10n 0.5n 0.5n 49.5n 100n)
Vrst rst 0 pwl(0 0 300n 0 301n 1.8)
Vcmp cmp 0 0
Ain [cmp rst clk] [cmp_l rst_l clk_l] sar_in
Asar [cmp_l rst_l clk_l] [done_l t6_l t5_l t4_l t3_l t2_l t1_l t0_l half_l lclk_l orst_l run_l] sar_logic
Aout [done_l t6_l t5_l t4_l t3_l t2_l t1_l t0_l half_l lclk_l orst_l run_l]
+ [done t6 t5 t4 t3 t2 t1 t0 half lclk orst run] sar_out
Rdone done 0 1meg
.control
tran 1n 8u
meas tran done_level find v(done) at=7.9u
.endc
.end
"""


@pytest.fixture
def capital_root(tmp_path):
    if not os.path.isfile(VVP):
        pytest.fail(f"{VVP} is missing: run make first")
    root = tmp_path / "ProjectRoot"
    (root / "build" / "rtl").mkdir(parents=True)
    shutil.copyfile(VVP, root / "build" / "rtl" / "ftr_sar_cosim.vvp")
    return str(root)


def test_absolute_path_with_capitals_fails_naming_the_logic(capital_root):
    text = LOGIC_DECK.replace("$ROOT", capital_root)
    with pytest.raises(cal.CalibrationError, match="logic did not load"):
        cal.run(os.path.join(capital_root, "Absolute"), "cal", text, logic=True)


def test_local_copy_loads_under_a_path_with_capitals(capital_root):
    folder = os.path.join(capital_root, "Local")
    text = cal.local_logic(LOGIC_DECK, capital_root, folder)
    assert 'sim_args=["ftr_sar_cosim.vvp"]' in text
    output = cal.run(folder, "cal", text, logic=True)
    level = re.search(r"^done_level\s*=\s*(\S+)", output, re.M)
    assert level and float(level.group(1)) == pytest.approx(1.8, abs=0.01)


def test_missing_logic_build_fails(tmp_path):
    with pytest.raises(cal.CalibrationError, match="missing"):
        cal.local_logic(LOGIC_DECK, str(tmp_path), str(tmp_path / "run"))
    with pytest.raises(cal.CalibrationError, match="sim_args"):
        cal.local_logic("* calibration logic\n", str(tmp_path), str(tmp_path / "run"))


def fake_transient(done_rises):
    """A stand-in for ngspice that writes the transient's record and log."""
    def run(folder, name, text, logic=False):
        assert logic and 'sim_args=["ftr_sar_cosim.vvp"]' in text
        rows = []
        for index in range(1201):
            time = index * 1e-8
            reset_n = 1.8 if time > 3.0005e-6 else 0.0
            done = 1.8 if done_rises and time > 9.5e-6 else 0.0
            rows.append(f"{time:.6e} 0.9001 {time:.6e} 0.9 {time:.6e} {reset_n} {time:.6e} {done}")
        with open(os.path.join(folder, "cal.dat"), "w") as handle:
            handle.write("\n".join(rows) + "\n")
        return "transient drawn 0.00123\n"
    return run


def calibrate_settings(tmp_path, capital_root):
    return {"root": capital_root, "dir": str(tmp_path), "dvdd": 1.8, "header": "header.spice",
            "netlist": "cells.spice", "analog": "", "vdd": 1.8, "release": "3e-06",
            "release_edge": "3.0005e-06", "stop": "1.1e-05", "drawn": cal.DRAWN}


def test_done_never_rising_fails(tmp_path, capital_root, monkeypatch):
    monkeypatch.setattr(cal, "run", fake_transient(done_rises=False))
    logic = LOGIC_DECK[LOGIC_DECK.index("* calibration logic"):]
    with pytest.raises(cal.CalibrationError, match="done never rose"):
        cal.calibrate(5, calibrate_settings(tmp_path, capital_root), "", logic, ".ends")


def test_done_rising_gives_the_calibration_time(tmp_path, capital_root, monkeypatch):
    monkeypatch.setattr(cal, "run", fake_transient(done_rises=True))
    logic = LOGIC_DECK[LOGIC_DECK.index("* calibration logic"):]
    calibration, offset, drawn = cal.calibrate(5, calibrate_settings(tmp_path, capital_root), "", logic, ".ends")
    assert calibration == pytest.approx(6.5, abs=0.02)
    assert offset == pytest.approx(0.1 / 3, abs=1e-6)
    assert drawn == pytest.approx(0.00123)


def test_main_exits_non_zero_and_names_the_cause(tmp_path, monkeypatch, capsys):
    offsets = {seed: 0.1 * (seed % 5) for seed in cal.SEEDS} | {3: 5.0, 9: -4.0}
    monkeypatch.setattr(cal, "screen", lambda seed, *rest: (offsets.get(seed, 0.1) * 3e-3, 0.002 if seed else 0.0))

    def calibrate(seed, *rest):
        if seed == 3:
            raise cal.CalibrationError("done never rose after the reset release in cal_3")
        return 6.45, 0.05, 0.002 if seed else 0.0
    monkeypatch.setattr(cal, "calibrate", calibrate)
    for name, value in [("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_DVDD", "1.8")]:
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(os.path.join(os.path.dirname(__file__), ".."))
    assert cal.main() == 1
    printed = capsys.readouterr()
    assert "seed 3: done never rose" in printed.err
    assert printed.out.count("cal_us = 6.4500") == 2
