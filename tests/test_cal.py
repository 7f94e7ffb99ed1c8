"""Tests of the trim search's seed choice and netlist split"""

import os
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
