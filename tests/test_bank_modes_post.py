"""Tests of the bank's crosstalk, standby and wake-up post script"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bank_modes_post  # noqa: E402
import measure  # noqa: E402

FALLS = (2.0e-6, 5.8e-6)


def bank_record(folder, offsets_mv=(14.0, -14.0, 7.0, -7.0), crosstalk_mv=0.25, standby_ua=0.5, wake_tau=0.2e-6,
                wake_change_mv=0.05, step=0.4, input_na=3.0, length=7.85e-6):
    time = np.linspace(0, length, round(length / 1e-9) + 1)
    pd = np.where((time < FALLS[0]) | ((time >= 5.3e-6) & (time < FALLS[1])), 1.8, 0.0)
    vcm = np.full_like(time, 0.9)

    # column 0 steps, the quiet columns take a bump over the first edge
    step_in = np.where((time >= 4.205e-6) & (time < 4.605e-6), step, 0.0)
    vip0, vin0 = 0.9 + step_in / 2, 0.9 - step_in / 2
    bump = np.where((time >= 4.2e-6) & (time < 4.4e-6), crosstalk_mv * 1e-3, 0.0)

    # common mode and offsets settle after each fall of pd, low in pd
    common = np.full_like(time, -0.3)
    change = np.zeros_like(time)
    for fall in FALLS:
        after = time >= fall
        common = np.where(after, 0.1 * np.exp(-(time - fall) / wake_tau), common)
        change = np.where(after & (time < fall + 2.1e-6), wake_change_mv * 1e-3, change)
    common = np.where(pd > 0.9, -0.3, common)

    columns = []
    for index, offset in enumerate(offsets_mv):
        difference = 3 * (offset * 1e-3 + change)
        if index == 0:
            difference = difference + 2 * step_in
        else:
            difference = difference + bump
        columns += [0.9 + common + difference / 2, 0.9 + common - difference / 2]
    current = np.where(pd > 0.9, -standby_ua * 4e-6, -2.3e-3)
    ibias = np.where(pd > 0.9, 0.0, 10e-6)
    columns += [vcm, pd, vip0, vin0, current, np.zeros_like(time), ibias]
    cmx = [np.where(pd > 0.9, 0.9, 0.72) for _ in range(4)]
    sources = [np.where(pd > 0.9, -input_na * 1e-9, 0.0) for _ in range(3)]

    path, pd_path = folder / "bank_modes.dat", folder / "bank_modes_pd.dat"
    for name, data in ((path, columns), (pd_path, cmx + sources)):
        with open(name, "w") as handle:
            for index, t in enumerate(time):
                handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in data) + "\n")
    return str(path), str(pd_path)


def test_figures_read_back(tmp_path):
    result = bank_modes_post.figures(*bank_record(tmp_path), 1.8)
    assert result["step_gain"] == pytest.approx(2.0, rel=1e-3)
    assert result["crosstalk_mv"] == pytest.approx(0.25, rel=1e-3)
    assert result["crosstalk_col2_mv"] == pytest.approx(0.25, rel=1e-3)
    assert result["standby_ua_per_column"] == pytest.approx(0.5, rel=1e-3)
    assert result["wake_us"] == pytest.approx(0.2 * np.log(4), abs=0.002)
    assert result["wake_offset_mv"] == pytest.approx(0.05, rel=1e-3)
    assert result["offset_col0_mv"] == pytest.approx(14.0, rel=1e-3)
    assert result["cmx_start_v"] == pytest.approx(0.18, abs=1e-3)
    assert result["standby_input_ua"] == pytest.approx(0.009, rel=1e-3)


def test_negative_crosstalk_prints_its_size(tmp_path):
    result = bank_modes_post.figures(*bank_record(tmp_path, crosstalk_mv=-0.6), 1.8)
    assert result["crosstalk_mv"] == pytest.approx(0.6, rel=1e-3)


def test_codes_without_effect_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="does not follow code"):
        bank_modes_post.figures(*bank_record(tmp_path, offsets_mv=(0.0, 0.0, 0.0, 0.0)), 1.8)


def test_missing_step_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="input steps"):
        bank_modes_post.figures(*bank_record(tmp_path, step=0.0), 1.8)


def test_unsettled_common_mode_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="still outside"):
        bank_modes_post.figures(*bank_record(tmp_path, wake_tau=5e-6), 1.8)


def test_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="record ends"):
        bank_modes_post.figures(*bank_record(tmp_path, length=6e-6), 1.8)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bank_modes_post.figures(str(tmp_path / "bank_modes.dat"), str(tmp_path / "bank_modes_pd.dat"), 1.8)
