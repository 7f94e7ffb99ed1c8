"""Tests of the bank's post scripts"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bank_pd_post  # noqa: E402
import bank_post  # noqa: E402
import measure  # noqa: E402

STEP = 1e-9
VDD = 1.8


def write(path, time, vectors):
    """An ngspice wrdata file: a time column before each vector."""
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def strobe_train(time, first, count, period=0.8e-6, width=0.1e-6):
    lclk = np.zeros_like(time)
    for index in range(count):
        start = first + index * period
        lclk[(time >= start) & (time < start + width)] = VDD
    return lclk


def code_bits(code):
    """Levels of t6 (sign) and t5..t0 for a signed code."""
    magnitude = abs(code)
    bits = [VDD if code < 0 else 0.0] + [VDD if magnitude >> (5 - index) & 1 else 0.0 for index in range(6)]
    return bits


def bank_record(folder, codes=(3, -5, 0, 12), gains=(2.0, 2.0, 2.0, 2.0), offsets_mv=(0.1, -0.2, 0.05, 0.3),
                done_at=10.65e-6, unit_error=0.0, strobes=7, length=12e-6):
    time = np.arange(0, length + STEP / 2, STEP)
    steps = (0.4, -0.3, 0.2, -0.1)
    vcm = np.full_like(time, 0.9)
    outputs, inputs = [], []
    for column in range(4):
        differential = np.where(time >= 11.005e-6, steps[column], 0.0)
        out = gains[column] * differential + 3 * offsets_mv[column] * 1e-3
        common = 0.9 + np.where(time < 1.2e-6, -0.3, 0.0)
        outputs += [common + out / 2, common - out / 2]
        inputs += [0.9 + differential / 2, 0.9 - differential / 2]
    reset_n = np.where(time >= 4e-6, VDD, 0.0)
    done = np.where(time >= done_at, VDD, 0.0)
    lclk = strobe_train(time, 4.95e-6, strobes)
    iavdd = np.full_like(time, -2.0e-3)
    idvdd = np.full_like(time, -0.3e-3)
    unit = np.where(time < 5.5e-6, 0.8e-6, 1e-6)
    unit = np.where(time >= 6.3e-6, 1e-6 * (1 + unit_error), unit)
    unit = np.where(time >= 10.9e-6, 1e-6, unit)
    write(os.path.join(folder, "bank.dat"), time, outputs + inputs + [vcm, reset_n, done, lclk, iavdd, idvdd, -unit])
    bits = []
    for code in codes:
        bits += [np.full_like(time, level) for level in code_bits(code)]
    write(os.path.join(folder, "bank_code.dat"), time, bits)
    return os.path.join(folder, "bank.dat"), os.path.join(folder, "bank_code.dat")


def test_bank_figures_read_back(tmp_path):
    result = bank_post.figures(*bank_record(str(tmp_path)), VDD)
    assert [result[f"code_{column}"] for column in range(4)] == [3, -5, 0, 12]
    assert result["offset_mv"] == pytest.approx(0.3, rel=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["cal_us"] == pytest.approx(6.65, abs=0.01)
    assert result["startup_us"] == pytest.approx(1.2, abs=0.01)
    assert result["idd_per_column_ma"] == pytest.approx(2.3 / 4, rel=1e-6)
    assert result["dac_error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_bank_worst_gain_error_is_absolute(tmp_path):
    result = bank_post.figures(*bank_record(str(tmp_path), gains=(2.0, 1.97, 2.01, 2.0)), VDD)
    assert result["gain_error_pct"] == pytest.approx(1.5, rel=1e-3)


def test_bank_dac_error_at_the_strobes(tmp_path):
    result = bank_post.figures(*bank_record(str(tmp_path), unit_error=0.02), VDD)
    assert result["dac_error_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["dac_kick_pct"] >= result["dac_error_pct"]


def test_bank_missing_strobe_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="strobes"):
        bank_post.figures(*bank_record(str(tmp_path), strobes=6), VDD)


def test_bank_without_done_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="done never rises"):
        bank_post.figures(*bank_record(str(tmp_path), done_at=20e-6), VDD)


def test_bank_short_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="before the gain"):
        bank_post.figures(*bank_record(str(tmp_path), length=11.5e-6), VDD)


def pd_record(folder, done_times=(14.55e-6,), restart_strobes=7, offsets_mv=(0.05, -0.07, 0.02, 0.04), length=15e-6):
    time = np.arange(0, length + STEP / 2, STEP)
    outputs = []
    for offset in offsets_mv:
        out = np.full_like(time, 3 * offset * 1e-3)
        outputs += [0.9 + out / 2, 0.9 - out / 2]
    reset_n = np.where(time >= 2.5e-6, VDD, 0.0)
    pd = np.where((time >= 5.3e-6) & (time < 6.3e-6), VDD, 0.0)
    done = np.zeros_like(time)
    for start in done_times:
        done[time >= start] = VDD
    lclk = strobe_train(time, 3.45e-6, 3) + strobe_train(time, 9.0e-6, restart_strobes, period=0.75e-6)
    write(os.path.join(folder, "bank_pd.dat"), time, outputs + [reset_n, pd, done, lclk])
    bits = []
    for code in (17, -9, 5, -23):
        bits += [np.full_like(time, level) for level in code_bits(code)]
    write(os.path.join(folder, "bank_pd_code.dat"), time, bits)
    return os.path.join(folder, "bank_pd.dat"), os.path.join(folder, "bank_pd_code.dat")


def test_pd_figures_read_back(tmp_path):
    result = bank_pd_post.figures(*pd_record(str(tmp_path)), VDD)
    assert result["done_before_restart"] == 0
    assert result["restart_strobes"] == 7
    assert result["restart_us"] == pytest.approx(8.25, abs=0.01)
    assert [result[f"code_{column}"] for column in range(4)] == [17, -9, 5, -23]
    assert result["offset_mv"] == pytest.approx(0.07, rel=1e-3)


def test_pd_done_before_the_restart_is_counted(tmp_path):
    done = np.array([4.0e-6])
    result = bank_pd_post.figures(*pd_record(str(tmp_path), done_times=done), VDD)
    assert result["done_before_restart"] == 1
    assert result["restart_strobes"] == 0


def test_pd_short_search_is_counted(tmp_path):
    result = bank_pd_post.figures(*pd_record(str(tmp_path), restart_strobes=4), VDD)
    assert result["restart_strobes"] == 4
