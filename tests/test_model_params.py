"""Tests of the model parameter extraction"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import ftr_params  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FREQ = np.logspace(4, 9, 201)


def two_pole_loop(loop_dc, f1, f2, beta, freq=FREQ):
    """Closed-loop response vid -> vod of A0 / ((1 + s/w1)(1 + s/w2)) with feedback beta."""
    s = 1j * freq
    loop = loop_dc / ((1 + s / f1) * (1 + s / f2))
    return (1 - beta) / beta * loop / (1 + loop)


def write_wrdata(path, axis, values):
    lines = [f"{x:.10e} {v.real:.10e} {v.imag:.10e}" for x, v in zip(axis, values)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# two poles of the loop

LOOP_FREQ = np.logspace(1, 9, 321)

# DC loop gain and poles of gain 2's and gain 4's loops at tt
GAIN_2_LOOP = (5946.0, 2760.0, 27.84e6)
GAIN_4_LOOP = (3254.0, 3972.0, 33.71e6)


def two_pole_gain(loop_dc, f1, f2, freq=FREQ):
    return loop_dc / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def exact_crossing(loop_dc, f1, f2):
    """Crossover and margin of a two-pole loop, from |T|^2 = 1 solved as a quadratic in f^2."""
    product, total = (f1 * f2) ** 2, f1**2 + f2**2
    square = (-total + math.sqrt(total**2 + 4 * product * (loop_dc**2 - 1))) / 2
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / f1) + math.atan(crossover / f2))


@pytest.mark.parametrize("poles", [GAIN_2_LOOP, GAIN_4_LOOP])
def test_crossover_and_margin_give_back_both_poles(poles):
    loop_dc, f1, f2 = poles
    crossover, margin = exact_crossing(loop_dc, f1, f2)
    low, high = ftr_params.poles_from_crossover(loop_dc, crossover, margin)
    assert low == pytest.approx(f1, rel=1e-9)
    assert high == pytest.approx(f2, rel=1e-9)


def test_crossover_of_an_ideal_integrator_puts_the_second_pole_at_fc_tan_pm():
    low, high = ftr_params.poles_from_crossover(1e9, 10e6, 60.0)
    assert high == pytest.approx(10e6 * math.tan(math.radians(60)), rel=1e-6)
    assert low == pytest.approx(10e6 / 1e9 * math.sqrt(1 + 1 / 3), rel=1e-3)


@pytest.mark.parametrize("loop_dc, crossover, margin", [
    (20.0, 10e6, 10.0),       # cos(PM) + 2 / T0 above one: a complex pair
    (6000.0, 10e6, 0.0),
    (6000.0, 10e6, 185.0),
    (0.5, 10e6, 60.0),
    (6000.0, -1.0, 60.0),
    (float("nan"), 10e6, 60.0),
])
def test_crossover_refuses_a_loop_that_no_two_poles_make(loop_dc, crossover, margin):
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.poles_from_crossover(loop_dc, crossover, margin)


# dominant pole, pole pair and zero (f1, f0, Q, fz) near the fits of gain 2 and
# gain 4 at tt, one pair real and one complex, with zeros in either half-plane
LOOPS = [
    (5962.0, (2435.0, 67.9e6, 0.434, -466e6)),
    (3263.0, (3560.0, 72.8e6, 0.486, -472e6)),
    (5962.0, (2500.0, 60.0e6, 0.7, 90e6)),
    (3263.0, (3700.0, 72.0e6, 0.507, -321e6)),
]


def test_loop_equation_with_a_real_pair_is_three_poles_and_a_zero():
    fa, fb = 40e6, 110e6
    quality = math.sqrt(fa * fb) / (fa + fb)
    found = ftr_params.loop_gain(LOOP_FREQ, 6000.0, (2500.0, math.sqrt(fa * fb), quality, -400e6))
    jf = 1j * LOOP_FREQ
    expected = 6000.0 * (1 - jf / 400e6) / ((1 + jf / 2500.0) * (1 + jf / fa) * (1 + jf / fb))
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("loop_dc, known", LOOPS)
def test_fit_recovers_a_loop_with_a_known_zero(loop_dc, known):
    loop = ftr_params.loop_gain(LOOP_FREQ, loop_dc, known)
    crossover, margin = ftr_params.unity_crossing(LOOP_FREQ, loop)
    start = ftr_params.poles_from_crossover(loop_dc, crossover, margin)
    found = ftr_params.fit_loop_twice(LOOP_FREQ, loop, loop_dc, *start)
    assert found == pytest.approx(known, rel=1e-6)


def test_fit_of_a_two_pole_loop_gives_back_its_closed_loop():
    # The zero then cancels a pole of the pair or leaves with it, either of
    # which is the two-pole loop again.
    loop_dc, f1, f2 = GAIN_2_LOOP
    loop = two_pole_gain(loop_dc, f1, f2, LOOP_FREQ)
    found = ftr_params.fit_loop_twice(LOOP_FREQ, loop, loop_dc, 1.3 * f1, 0.7 * f2)
    fitted = ftr_params.loop_gain(LOOP_FREQ, loop_dc, found)
    assert found[0] == pytest.approx(f1, rel=1e-4)
    assert np.max(np.abs(fitted / (1 + fitted) - loop / (1 + loop))) < 1e-5


def test_fit_follows_the_closed_loop_of_three_poles():
    # Two poles near 60 MHz lag the phase but keep the magnitude above
    # crossover, which two poles in all miss by 5% in the closed-loop bandwidth.
    jf = 1j * LOOP_FREQ
    loop = 6000.0 / ((1 + jf / 2500.0) * (1 + jf / 45e6) * (1 + jf / 85e6))
    own = ftr_params.bandwidth(LOOP_FREQ, loop / (1 + loop))
    crossover, margin = ftr_params.unity_crossing(LOOP_FREQ, loop)
    start = ftr_params.poles_from_crossover(6000.0, crossover, margin)
    two_pole = two_pole_gain(6000.0, *start, LOOP_FREQ)
    fitted = ftr_params.loop_gain(LOOP_FREQ, 6000.0, ftr_params.fit_loop_twice(LOOP_FREQ, loop, 6000.0, *start))
    assert ftr_params.bandwidth(LOOP_FREQ, two_pole / (1 + two_pole)) / own < 0.95
    assert ftr_params.bandwidth(LOOP_FREQ, fitted / (1 + fitted)) / own == pytest.approx(1.0, abs=1e-4)


def test_fit_refuses_a_garbled_loop():
    loop_dc, known = LOOPS[0]
    loop = ftr_params.loop_gain(LOOP_FREQ, loop_dc, known)
    broken = loop.copy()
    broken[100] = complex("nan")
    start = (2500.0, 30e6, 300e6)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.fit_loop(LOOP_FREQ, broken, loop_dc, start)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.fit_loop(LOOP_FREQ[:-1], loop, loop_dc, start)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.fit_loop(LOOP_FREQ, loop, loop_dc, (-2500.0, 30e6, 300e6))


def test_fit_that_depends_on_its_start_fails(monkeypatch):
    answers = iter([(2500.0, 60e6, 0.45, -400e6), (2500.0, 60e6, 0.45, 400e6)])
    monkeypatch.setattr(ftr_params, "fit_loop", lambda *arguments: next(answers))
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.fit_loop_twice(LOOP_FREQ, LOOP_FREQ, 6000.0, 2500.0, 30e6)


def test_feedback_factor_of_a_closed_two_pole_loop():
    loop_dc, beta = 6000.0, 1 / 3
    response = two_pole_loop(loop_dc, 2500.0, 27e6, beta)
    assert ftr_params.feedback_factor(abs(response[0]), loop_dc) == pytest.approx(beta, rel=1e-6)


def test_bandwidth_of_one_pole():
    response = 2.0 / (1 + 1j * FREQ / 10e6)
    assert ftr_params.bandwidth(FREQ, response) == pytest.approx(10e6, rel=2e-3)


def test_bandwidth_needs_the_fall():
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.bandwidth(FREQ, 2.0 / (1 + 1j * FREQ / 10e9))


def test_loop_crossover_and_margin():
    freq = np.logspace(1, 9, 321)
    loop = 6000 / ((1 + 1j * freq / 2500) * (1 + 1j * freq / 15e6))
    crossover, margin = ftr_params.unity_crossing(freq, loop)
    # |T| = 1 where (f / 2500) * sqrt(1 + (f / 15 MHz)^2) = 6000
    expected = 15e6 * math.sqrt((math.sqrt(1 + 4 * (6000 * 2500 / 15e6) ** 2) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / 15e6)), abs=0.2)


def test_dc_loop_gain_needs_a_positive_start():
    freq = np.logspace(1, 9, 81)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.dc_loop_gain(freq, -6000 / (1 + 1j * freq / 2500))


# third-order term

@pytest.mark.parametrize("a3", [-2e-3, 2e-3, -1e-4])
def test_a3_from_hd3_keeps_size_and_sign(a3):
    time = np.arange(0, 6e-6, 1e-9)
    x = 0.8 * np.sin(2 * math.pi * 200e3 * time + 0.3)
    amplitude, found = ftr_params.third_order(time, x + a3 * x**3, 200e3, 1)
    assert found == pytest.approx(a3, rel=1e-6)
    assert amplitude == pytest.approx(0.8 + 0.75 * a3 * 0.8**3, rel=1e-6)


def test_hd3_of_a_known_a3():
    # |a3| A^2 / 4 = 1e-4 at 0.8 V peak is -80 dBc
    assert ftr_params.hd3_dbc(6.25e-4, 0.8) == pytest.approx(-80.0, abs=1e-9)
    assert ftr_params.hd3_dbc(-6.25e-4, 0.8) == pytest.approx(-80.0, abs=1e-9)


def test_third_order_needs_the_whole_period():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.third_order(time, np.sin(2 * math.pi * 200e3 * time), 200e3, 1)


# bit weights and the largest step

def test_bit_weights_from_the_case_table():
    shifts = ftr_params.read_codes(os.path.join(CASES, "model_codes.txt"), ftr_params.weight_codes())
    positive, negative, half_positive, half_negative = ftr_params.bit_weights(shifts)
    assert positive[0] == pytest.approx(2.24e-4)
    assert negative[0] == pytest.approx(2.24e-4)
    assert positive[5] == pytest.approx(7.359e-3)
    assert negative[5] == pytest.approx(7.359e-3)
    assert negative[3] == pytest.approx(1.839e-3)
    assert half_positive == pytest.approx(1.11e-4)
    assert half_negative == pytest.approx(1.11e-4)


def test_bit_weights_keep_a_swapped_sign():
    shifts = {key: 0.0 for key in ftr_params.weight_codes()}
    for k in range(6):
        shifts[(2**k, 0)] = -(2**k) * 1e-4
        shifts[(-(2**k), 0)] = (2**k) * 1e-4
    positive, negative, _, _ = ftr_params.bit_weights(shifts)
    assert positive == pytest.approx([-(2**k) * 1e-4 for k in range(6)])
    assert negative == pytest.approx([-(2**k) * 1e-4 for k in range(6)])


def corrections(positive, negative):
    table = {0: 0.0}
    for code in range(1, 64):
        table[code] = sum(weight for bit, weight in enumerate(positive) if code >> bit & 1)
        table[-code] = -sum(weight for bit, weight in enumerate(negative) if code >> bit & 1)
    return table


def test_largest_step_at_a_short_msb():
    weights = [2**k * 0.25e-3 for k in range(6)]
    weights[5] = 16 * 0.25e-3
    step, code = ftr_params.largest_step(corrections(weights, [2**k * 0.25e-3 for k in range(6)]))
    assert step == pytest.approx(15 * 0.25e-3)
    assert code == 31


def test_largest_step_either_way_round():
    # the largest step is on the negative side in one table and the positive in the other
    even = [2**k * 0.25e-3 for k in range(6)]
    long_bit = list(even)
    long_bit[5] = 33 * 0.25e-3
    step, code = ftr_params.largest_step(corrections(even, long_bit))
    assert (step, code) == (pytest.approx(2 * 0.25e-3), -32)
    step, code = ftr_params.largest_step(corrections(long_bit, even))
    assert (step, code) == (pytest.approx(2 * 0.25e-3), 31)


def test_largest_step_picks_the_larger_of_two():
    assert ftr_params.largest_step({0: 0.0, 1: 1.0, 2: 3.0}) == (2.0, 1)
    assert ftr_params.largest_step({0: 0.0, 1: 2.0, 2: 3.0}) == (2.0, 0)


# noise and SNDR

def test_band_density_of_a_flat_and_a_sloped_density():
    freq = np.logspace(3, 8, 101)
    assert ftr_params.band_density(freq, np.full_like(freq, 47e-9), 1e5, 1e6) == pytest.approx(47e-9)

    # density^2 = k / f integrates to k ln(10) over a decade
    freq = np.logspace(5, 6, 2001)
    found = ftr_params.band_density(freq, np.sqrt(1e-12 / freq), 1e5, 1e6)
    assert found == pytest.approx(math.sqrt(1e-12 * math.log(10) / 9e5), rel=1e-3)


def test_sndr_of_a_tone_with_known_noise():
    rng = np.random.default_rng(7)
    count, cycles = 16384, 331
    index = np.arange(count)
    tone = 0.8 * np.sin(2 * math.pi * cycles * index / count)
    noise = rng.normal(0, 0.8 / math.sqrt(2) * 10 ** (-60 / 20), count)
    assert ftr_params.sndr_db(tone + noise, cycles) == pytest.approx(60.0, abs=0.2)


def test_sndr_needs_the_tone_in_its_bin():
    index = np.arange(4096)
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.sndr_db(np.sin(2 * math.pi * 100 * index / 4096) + 1e-3, 101)


# readers

def test_wrdata_reader_reads_the_case():
    freq, (values,) = ftr_params.read_wrdata(os.path.join(CASES, "model_closed.dat"), 1, True, 1e4, 1e8)
    assert len(freq) == 5
    assert values[3] == pytest.approx(1.6 - 1.2j)


@pytest.mark.parametrize("name", ["model_closed_short.dat", "model_closed_cut.dat", "model_missing.dat"])
def test_wrdata_reader_fails_on_a_short_or_missing_file(name):
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.read_wrdata(os.path.join(CASES, name), 1, True, 1e4, 1e8)


def test_wrdata_reader_fails_on_a_garbled_value(tmp_path):
    path = tmp_path / "closed.dat"
    path.write_text("1e4 2.0 0.0\n1e8 nan 0.0\n")
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.read_wrdata(str(path), 1, True, 1e4, 1e8)


def test_wrdata_reader_round_trip(tmp_path):
    response = two_pole_loop(6000.0, 2500.0, 27e6, 1 / 3)
    path = write_wrdata(tmp_path / "closed.dat", FREQ, response)
    freq, (values,) = ftr_params.read_wrdata(path, 1, True, FREQ[0], FREQ[-1])
    assert values == pytest.approx(response, rel=1e-9)


@pytest.mark.parametrize("name", ["model_codes_short.txt", "model_missing.txt"])
def test_code_reader_fails_on_a_short_or_missing_table(name):
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.read_codes(os.path.join(CASES, name), ftr_params.weight_codes())


def test_figure_reader_needs_every_name():
    text = "tone 2e5 Hz\nmodel_bw_mhz = 23.5\nsndr_db = 67.2\n"
    assert ftr_params.read_figures(text, ["model_bw_mhz", "sndr_db"]) == {"model_bw_mhz": 23.5, "sndr_db": 67.2}
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.read_figures(text, ["model_bw_mhz", "trim_step_mv"])
    with pytest.raises(ftr_params.ParameterError):
        ftr_params.read_figures(text + "sndr_db = 60\n", ["sndr_db"])
