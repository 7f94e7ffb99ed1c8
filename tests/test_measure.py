"""Tests of the waveform measurements"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

F0 = 200e3


def sine_record(amplitudes, periods=3, step=2e-9, phase=0.3):
    time = np.arange(0, periods / F0 + step / 2, step)
    value = 0.9 + sum(a * np.sin(2 * math.pi * F0 * (h + 1) * time + phase * h) for h, a in enumerate(amplitudes))
    return time, value


def write_wrdata(path, time, value):
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            handle.write(f" {t:.12e} {v:.12e}\n")


# known harmonic amplitude
def test_third_harmonic_reads_back():
    time, value = sine_record([0.8, 0.0, 0.8e-3])
    assert measure.thd_dbc(time, value, F0, 2) == pytest.approx(-60.0, abs=0.5)


def test_second_and_fifth_add_in_power():
    time, value = sine_record([0.8, 0.8e-4, 0.0, 0.0, 0.8e-4])
    expected = 20 * math.log10(math.sqrt(2) * 1e-4)
    assert measure.thd_dbc(time, value, F0, 2) == pytest.approx(expected, abs=0.5)


def test_factor_of_two_is_seen():
    time, low = sine_record([0.8, 0.0, 0.4e-3])
    time, high = sine_record([0.8, 0.0, 0.8e-3])
    assert measure.thd_dbc(time, high, F0, 2) - measure.thd_dbc(time, low, F0, 2) == pytest.approx(6.02, abs=0.3)


def test_pure_sine_is_far_below_the_limit():
    time, value = sine_record([0.8])
    assert measure.thd_dbc(time, value, F0, 2) < -120


def test_uneven_steps_are_resampled():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5e-9, 2e-9, 12000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 2.5 / F0]
    value = 0.8 * np.sin(2 * math.pi * F0 * time) + 0.8e-3 * np.sin(2 * math.pi * 3 * F0 * time)
    assert measure.thd_dbc(time, value, F0, 2) == pytest.approx(-60.0, abs=0.5)


# missing, truncated and garbled records fail
def test_truncated_record_fails():
    time, value = sine_record([0.8, 0.0, 0.8e-3], periods=1.5)
    with pytest.raises(measure.MeasureError):
        measure.thd_dbc(time, value, F0, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.dat", 1)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" 0.0 0.9\n 1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)
    path.write_text(" 0.0 0.9\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)


def test_command_line_round_trip(tmp_path, capsys):
    time, value = sine_record([0.8, 0.0, 0.8e-3])
    path = tmp_path / "thd.dat"
    write_wrdata(path, time, value)
    assert measure.main(["thd", str(path), str(F0), "2"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("thd_dbc = ")
    lines = dict(line.split(" = ") for line in printed.splitlines())
    assert float(lines["thd_dbc"]) == pytest.approx(-60.0, abs=0.5)


def test_command_line_fails_on_a_short_record(tmp_path, capsys):
    time, value = sine_record([0.8], periods=1)
    path = tmp_path / "thd.dat"
    write_wrdata(path, time, value)
    assert measure.main(["thd", str(path), str(F0), "2"]) == 1
    assert "thd_dbc" not in capsys.readouterr().out


# calibration time from the release of reset
def digital(time, edges, start=0.0, level=1.8):
    value = np.full_like(time, start * level)
    for when, high in edges:
        value = np.where(time >= when, high * level, value)
    return value


TIME = np.linspace(0, 20e-6, 20001)


def test_calibration_time_is_signed_from_release():
    reset_n = digital(TIME, [(4e-6, 1)])
    done = digital(TIME, [(10.5e-6, 1)])
    assert measure.calibration_time(TIME, reset_n, done, 0.9) == pytest.approx(6.5, abs=0.01)


def test_done_high_from_the_start_fails():
    reset_n = digital(TIME, [(4e-6, 1)])
    done = digital(TIME, [(0.5e-6, 1)])
    with pytest.raises(measure.MeasureError):
        measure.calibration_time(TIME, reset_n, done, 0.9)


def test_done_that_never_rises_gives_nothing():
    reset_n = digital(TIME, [(4e-6, 1)])
    done = digital(TIME, [])
    assert measure.calibration_time(TIME, reset_n, done, 0.9) is None


def test_done_before_release_is_not_taken():
    reset_n = digital(TIME, [(4e-6, 1)])
    done = digital(TIME, [(1e-6, 1), (3e-6, 0), (12e-6, 1)])
    assert measure.calibration_time(TIME, reset_n, done, 0.9) == pytest.approx(8.0, abs=0.01)


def test_reset_never_released_fails():
    with pytest.raises(measure.MeasureError):
        measure.calibration_time(TIME, digital(TIME, []), digital(TIME, [(5e-6, 1)]), 0.9)


# settling and offsets
def test_settling_time_of_a_decay():
    value = 0.9 + 0.3 * np.exp(-TIME / 0.2e-6)
    expected = 0.2 * math.log(0.3 / 0.025)
    assert measure.settling_time(TIME, value, 0.9, 0.025) == pytest.approx(expected, abs=0.01)


def test_settling_time_none_when_never_settled():
    value = 0.9 + 0.1 * np.ones_like(TIME)
    assert measure.settling_time(TIME, value, 0.9, 0.025) is None


def test_settling_to_final_of_a_decay_of_either_sign():
    for sign in (1, -1):
        value = sign * (0.4 + 0.2 * np.exp(-TIME / 0.1e-6))
        # 0.2 V into 0.1% of 0.4 V
        assert measure.settling_to_final(TIME, value, 0.0, 3e-6, 1e-3) == pytest.approx(0.1 * math.log(500), abs=0.002)


def test_settling_to_final_from_a_later_start():
    value = np.where(TIME < 5e-6, -0.2, -0.4 + 0.2 * np.exp(-(TIME - 5e-6) / 0.2e-6))
    assert measure.settling_to_final(TIME, value, 5e-6, 8e-6, 1e-3) == pytest.approx(0.2 * math.log(500), abs=0.002)


def test_settling_to_final_refuses_a_drift():
    value = 0.4 + 0.2 * np.exp(-TIME / 2e-6)
    assert measure.settling_to_final(TIME, value, 0.0, 3e-6, 1e-3) is None


@pytest.mark.parametrize("start, end", [(3e-6, 3e-6), (2.9e-6, 3e-6), (0.0, 30e-6)])
def test_settling_to_final_fails_outside_the_record_or_a_short_window(start, end):
    with pytest.raises(measure.MeasureError):
        measure.settling_to_final(TIME, 0.4 + 0 * TIME, start, end, 1e-3)


def test_settling_to_final_at_zero_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling_to_final(TIME, 0 * TIME, 0.0, 3e-6, 1e-3)


@pytest.mark.parametrize("values", [[0.3, -0.5], [-0.5, 0.3], [0.5, -0.3], [-0.3, 0.5]])
def test_worst_offset_takes_magnitude_in_either_order(values):
    assert measure.worst(values) == pytest.approx(0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


@pytest.mark.parametrize("offset_mv", [0.37, -0.37])
def test_input_offset_of_both_signs(offset_mv):
    # an input offset shows at the output times the noise gain of 3
    output = 3 * offset_mv / 1000
    assert measure.input_offset_mv(output, measure.NOISE_GAIN_G2) == pytest.approx(abs(offset_mv))


def test_input_offset_in_gain_4_takes_its_noise_gain():
    # 2.5 mV at the output of gain 4 is 0.5 mV at the input; a noise gain of 3 would read 0.833
    assert measure.input_offset_mv(2.5e-3, measure.NOISE_GAIN_G4) == pytest.approx(0.5, abs=1e-6)
    assert measure.input_offset_mv(-2.5e-3, 5.0) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("outputs", [[2.5e-3, -1.0e-3], [-1.0e-3, 2.5e-3], [-2.5e-3, 1.0e-3], [1.0e-3, -2.5e-3]])
def test_worst_gain_4_offset_in_either_order(outputs):
    offsets = [measure.input_offset_mv(output, measure.NOISE_GAIN_G4) for output in outputs]
    assert measure.worst(offsets) == pytest.approx(0.5, abs=1e-6)


def test_input_offset_needs_its_noise_gain():
    with pytest.raises(TypeError):
        measure.input_offset_mv(1e-3)


@pytest.mark.parametrize("output, noise_gain", [(float("nan"), 5.0), (1e-3, float("nan")), (1e-3, 0.0), (1e-3, -5.0)])
def test_garbled_offset_inputs_fail(output, noise_gain):
    with pytest.raises(measure.MeasureError):
        measure.input_offset_mv(output, noise_gain)


# offset from ngspice's printed output difference
def test_offset_command_in_both_gains(tmp_path, capsys):
    path = tmp_path / "offset.txt"
    path.write_text("vd = -2.500000e-03\n")
    assert measure.main(["offset", str(path), "5"]) == 0
    assert capsys.readouterr().out == "input_offset_mv = 0.5000\n"
    assert measure.main(["offset", str(path), "3", "offset_g2_mv"]) == 0
    assert capsys.readouterr().out == "offset_g2_mv = 0.8333\n"


@pytest.mark.parametrize("text", ["", "vd = \n", "vd = abc\n", "vd = nan\n", "vd 1e-3\n", "vd = 1e-3\nvd = 2e-3\n", "= 1e-3\n"])
def test_offset_command_fails_on_garbled_files(tmp_path, capsys, text):
    path = tmp_path / "offset.txt"
    path.write_text(text)
    assert measure.main(["offset", str(path), "5"]) == 1
    assert "input_offset_mv" not in capsys.readouterr().out


def test_offset_command_fails_on_a_missing_file_or_gain(tmp_path, capsys):
    assert measure.main(["offset", str(tmp_path / "none.txt"), "5"]) == 1
    path = tmp_path / "offset.txt"
    path.write_text("vd = 1e-3\n")
    assert measure.main(["offset", str(path), "five"]) == 1
    assert "input_offset_mv" not in capsys.readouterr().out


def test_two_named_records(tmp_path, capsys):
    time, value = sine_record([0.8, 0.0, 0.8e-3])
    first, second = tmp_path / "a.dat", tmp_path / "b.dat"
    write_wrdata(first, time, value)
    time, value = sine_record([0.8, 0.0, 0.4e-3])
    write_wrdata(second, time, value)
    assert measure.main(["thd", str(first), str(F0), "2", "thd_a", str(second), "thd_b"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_a"]) == pytest.approx(-60.0, abs=0.5)
    assert float(lines["thd_b"]) == pytest.approx(-66.0, abs=0.5)


def test_one_bad_record_prints_no_figure(tmp_path, capsys):
    time, value = sine_record([0.8, 0.0, 0.8e-3])
    first = tmp_path / "a.dat"
    write_wrdata(first, time, value)
    assert measure.main(["thd", str(first), str(F0), "2", "thd_a", str(tmp_path / "gone.dat"), "thd_b"]) == 1
    assert "thd_a" not in capsys.readouterr().out


# output amplitude beside the THD
def test_output_peak_is_printed_beside_each_thd(tmp_path, capsys):
    time, value = sine_record([0.81, 0.0, 0.81e-3])
    first, second = tmp_path / "a.dat", tmp_path / "b.dat"
    write_wrdata(first, time, value)
    time, value = sine_record([0.79])
    write_wrdata(second, time, value)
    assert measure.main(["thd", str(first), str(F0), "2", "thd_pos63_dbc", str(second), "thd_neg63_dbc"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["thd_pos63_peak_v"]) == pytest.approx(0.81, abs=1e-4)
    assert float(lines["thd_neg63_peak_v"]) == pytest.approx(0.79, abs=1e-4)


def test_peak_name_of_a_name_without_unit():
    assert measure.peak_name("thd") == "thd_peak_v"


# gain from the fundamentals at the pins
def test_gain_of_a_known_ratio(tmp_path, capsys):
    time, output = sine_record([0.8, 0.0, 0.8e-3])
    time, value = sine_record([0.4])
    out_path, in_path = tmp_path / "out.dat", tmp_path / "in.dat"
    write_wrdata(out_path, time, output - 0.9)
    write_wrdata(in_path, time, value - 0.9)
    assert measure.main(["gain", str(out_path), str(in_path), str(F0), "2"]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("gain = ")
    assert float(printed.split("=")[1]) == pytest.approx(2.0, abs=1e-4)


def test_gain_with_a_missing_input_fails(tmp_path, capsys):
    time, output = sine_record([0.8])
    out_path = tmp_path / "out.dat"
    write_wrdata(out_path, time, output)
    assert measure.main(["gain", str(out_path), str(tmp_path / "gone.dat"), str(F0), "2"]) == 1
    assert "gain" not in capsys.readouterr().out


def test_gain_with_a_garbled_input_fails(tmp_path, capsys):
    time, output = sine_record([0.8])
    out_path, in_path = tmp_path / "out.dat", tmp_path / "in.dat"
    write_wrdata(out_path, time, output)
    in_path.write_text(" 0.0 0.4\n 1e-9 0.4 0.1\n")
    assert measure.main(["gain", str(out_path), str(in_path), str(F0), "2"]) == 1
    assert "gain" not in capsys.readouterr().out


def test_gain_on_different_time_points_fails(tmp_path, capsys):
    time, output = sine_record([0.8])
    out_path, in_path = tmp_path / "out.dat", tmp_path / "in.dat"
    write_wrdata(out_path, time, output)
    time, value = sine_record([0.4], step=3e-9)
    write_wrdata(in_path, time, value)
    assert measure.main(["gain", str(out_path), str(in_path), str(F0), "2"]) == 1
    assert "gain" not in capsys.readouterr().out


def test_unknown_command_fails():
    assert measure.main(["thdx", "a.dat", str(F0), "2"]) == 2
