"""Tests of the offset-shift bench's reading and statistics"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal  # noqa: E402
import offset_cm  # noqa: E402


def points(g2, g4):
    lines = [f"point g2 {level} {value}" for level, value in zip(offset_cm.LEVELS, g2)]
    lines += [f"point g4 {level} {value}" for level, value in zip(offset_cm.LEVELS, g4)]
    return "\n".join(lines) + "\n"


def test_offsets_are_signed_and_input_referred():
    found = offset_cm.offsets(points((-3e-4, 0.0, 6e-4), (1e-3, 0.0, -5e-4)))
    assert found["g2", 0.8] == pytest.approx(-0.1)
    assert found["g2", 1.0] == pytest.approx(0.2)
    assert found["g4", 0.8] == pytest.approx(0.2)
    assert found["g4", 1.0] == pytest.approx(-0.1)


def test_missing_point_fails():
    text = points((0.0, 0.0, 0.0), (0.0, 0.0, 0.0)).replace("point g4 1.0", "other g4 1.0")
    with pytest.raises(cal.CalibrationError):
        offset_cm.offsets(text)


def test_unfinite_point_fails():
    with pytest.raises(cal.CalibrationError):
        offset_cm.offsets(points((0.0, float("nan"), 0.0), (0.0, 0.0, 0.0)))


def test_shifts_from_the_reference_level():
    samples = [{("g2", 0.8): 1.0, ("g2", 0.9): 1.5, ("g2", 1.0): 2.5}]
    assert offset_cm.shifts(samples, "g2") == {0.8: [-0.5], 1.0: [1.0]}


def test_rms_is_about_zero_not_the_mean():
    # a constant shift is all error, not spread
    assert offset_cm.rms([0.1, 0.1, 0.1, 0.1]) == pytest.approx(0.1)
    assert offset_cm.rms([0.3, -0.3]) == pytest.approx(0.3)


def test_control_steps_both_gains_through_every_level():
    text = offset_cm.control(1.8)
    assert text.count("op\n") == 2 * len(offset_cm.LEVELS)
    assert "alter vg4 dc=1.8" in text and "alter vg4 dc=0" in text
