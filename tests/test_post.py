"""Tests of the whole-circuit, release and noise post scripts"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal_g4_post  # noqa: E402
import g4_glitch_post  # noqa: E402
import measure  # noqa: E402
import noise_shares  # noqa: E402
import release_end_post  # noqa: E402
import release_post  # noqa: E402
import system_post  # noqa: E402
import toggle_g4_post  # noqa: E402


def system_record(path, gain=2.0, offset_out=0.003, done_at=10.4e-6, current=0.6e-3, settle=1.0e-6, length=18.1e-6,
                  gain4=4.0, tau4=0.05e-6, g4_at=16.3e-6):
    time = np.linspace(0, length, round(length / 1e-9) + 1)
    vin_diff = np.select([time > 17.3e-6, time > 16e-6, time > 14e-6, time > 12e-6], [0.1, -0.1, -0.2, 0.2], 0.0)
    vip, vin = 0.9 + vin_diff / 2, 0.9 - vin_diff / 2

    # gain 4 from g4_at, the change of gain decaying with tau4
    out = gain * vin_diff + offset_out
    after = time >= g4_at
    decay = np.exp(-np.clip(time - g4_at, 0, None) / tau4)
    out = np.where(after, gain4 * vin_diff + offset_out + (gain - gain4) * vin_diff * decay, out)
    common = 0.9 + np.where(time < settle, 0.2, 0.0)
    vop, von = common + out / 2, common - out / 2
    vcm = np.full_like(time, 0.9)
    reset_n = np.where(time > 4e-6, 1.8, 0.0)
    done = np.where(time > done_at, 1.8, 0.0)
    iavdd = np.full_like(time, -current * 0.9)
    idvdd = np.full_like(time, -current * 0.1)
    g4 = np.where(after, 1.8, 0.0)
    columns = [vop, von, vcm, reset_n, done, iavdd, idvdd, vip, vin]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")
    with open(g4_path(path), "w") as handle:
        for index, t in enumerate(time):
            handle.write(f" {t:.9e} {g4[index]:.9e}\n")


def g4_path(path):
    return str(path).replace("system.dat", "system_g4.dat")


def system_figures(path):
    return system_post.figures(str(path), 1.8, g4_path(path))


def test_system_figures_read_back(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path)
    result = system_figures(path)
    assert result["gain"] == pytest.approx(2.0, rel=1e-3)
    assert result["idd_ma"] == pytest.approx(0.6, rel=1e-3)
    assert result["startup_us"] == pytest.approx(1.0, abs=0.01)
    assert result["cal_us"] == pytest.approx(6.4, abs=0.01)
    assert result["offset_mv"] == pytest.approx(1.0, rel=1e-3)


def test_system_gain_error_is_seen(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, gain=1.0)
    assert system_figures(path)["gain"] == pytest.approx(1.0, rel=1e-3)


def test_system_without_done_prints_no_calibration(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, done_at=99e-6)
    result = system_figures(path)
    assert "cal_us" not in result and "offset_mv" not in result


def test_system_truncated_record_fails(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, length=17.5e-6)
    with pytest.raises(measure.MeasureError):
        system_figures(path)


# gain 4 after the gain-2 steps
def test_system_gain_4_and_its_settling_read_back(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, offset_out=0.0)
    result = system_figures(path)
    assert result["gain_g4"] == pytest.approx(4.0, rel=1e-3)
    # 0.2 V of change decays into 0.1% of 0.4 V after tau ln(500)
    assert result["g4_settle_us"] == pytest.approx(0.05 * math.log(500), abs=0.005)
    assert result["gain"] == pytest.approx(2.0, rel=1e-3)


def test_system_gain_4_error_and_slow_settling_are_seen(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, offset_out=0.0, gain4=3.0, tau4=0.08e-6)
    result = system_figures(path)
    assert result["gain_g4"] == pytest.approx(3.0, rel=1e-3)
    # 0.1 V of change into 0.1% of 0.3 V
    assert result["g4_settle_us"] == pytest.approx(0.08 * math.log(0.1 / 0.3e-3), abs=0.005)


def test_system_gain_4_never_settled_prints_no_settling(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, tau4=0.5e-6)
    result = system_figures(path)
    assert "g4_settle_us" not in result and "gain_g4" in result


def test_system_g4_that_never_rises_fails(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, g4_at=99e-6)
    with pytest.raises(measure.MeasureError):
        system_figures(path)


def test_system_g4_high_during_gain_2_fails(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, g4_at=13e-6)
    with pytest.raises(measure.MeasureError):
        system_figures(path)


def test_system_missing_or_garbled_g4_record_fails(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path)
    lines = open(g4_path(path)).read().splitlines()
    with open(g4_path(path), "w") as handle:
        handle.write("\n".join(lines[:100] + [lines[100] + " 1.8"] + lines[101:]) + "\n")
    with pytest.raises(measure.MeasureError):
        system_figures(path)
    with open(g4_path(path), "w") as handle:
        handle.write("\n".join(lines[:-10]) + "\n")
    with pytest.raises(measure.MeasureError):
        system_figures(path)
    os.remove(g4_path(path))
    with pytest.raises(measure.MeasureError):
        system_figures(path)


SUMMARY = """inoise_total = 1e-3
onoise_total = 5.0e-04
onoise_total.m.x1.m1 = 3.0e-04
onoise_total.m.x1.m1.id = 2.9e-04
onoise_total.m.x1.m1.1overf = 0.5e-04
onoise_total_r.x2.x0.rbody = 4.0e-04
onoise_total_r.x2.x0.rbody_thermal = 4.0e-04
"""


def test_noise_shares_keep_devices_only():
    total, devices = noise_shares.shares(SUMMARY)
    assert total == pytest.approx(5e-4)
    assert set(devices) == {"m.x1.m1", "r.x2.x0.rbody"}
    assert sum(value ** 2 for value in devices.values()) == pytest.approx(total ** 2)


def test_noise_shares_without_total_fail():
    with pytest.raises(ValueError):
        noise_shares.shares("inoise_total = 1e-3\n")


SCHEMATIC = """* amp
.subckt amp a b out vss
XM1 out a tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
XM2 tail b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XR1 out mid vss sky130_fd_pr__res_high_po_1p41 l=10
XR2 mid b vss sky130_fd_pr__res_high_po_1p41 l=10
.ends
"""

EXTRACTED = """* amp, extracted
.subckt amp a b out vss
X0 out a tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X1 tail a out vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
X2 tail b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
X3 net_1_2 out vss sky130_fd_pr__res_high_po_1p41 l=10
X4 b net_1_2 vss sky130_fd_pr__res_high_po_1p41 l=10
X5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=10
.ends
"""

TOP = """.subckt top a b out vss
Xcore a b out vss amp
.ends
"""


def test_noise_fingers_group_by_schematic_device():
    parents, mapping = noise_shares.finger_map(EXTRACTED, [SCHEMATIC, TOP])
    assert mapping[("amp", "x0")] == "xm1" and mapping[("amp", "x1")] == "xm1"
    assert mapping[("amp", "x2")] == "xm2"
    assert mapping[("amp", "x3")] == "xr1" and mapping[("amp", "x4")] == "xr2"
    assert mapping[("amp", "x5")] == "dummy or unmatched"

    devices = {"m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8": 3e-6,
               "m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-6,
               "r.xdut.xcore.x3.x0.rbody": 1e-6}
    grouped = noise_shares.group(devices, parents, mapping)
    assert grouped["xdut.xcore.xm1"] == (pytest.approx(5e-6), 2)
    assert grouped["xdut.xcore.xr1"] == (pytest.approx(1e-6), 1)


def test_noise_names_of_schematic_cells_stay():
    parents, mapping = noise_shares.finger_map(SCHEMATIC, [SCHEMATIC, TOP])
    assert mapping == {}
    devices = {"m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": 2e-6}
    assert noise_shares.group(devices, parents, mapping) == {
        "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8": (pytest.approx(2e-6), 1)}


# g4 toggled at both signs

TOGGLE_EDGES = (0.3e-6, 1.3e-6, 2.6e-6, 3.6e-6)


def toggle_record(path, taus=(50e-9, 80e-9, 30e-9, 60e-9), dip=(-0.05, 0.2), peak=(1.2, 1.85), length=4.6e-6,
                  edges=TOGGLE_EDGES):
    time = np.linspace(0, length, round(length / 1e-9) + 1)
    g4 = np.zeros_like(time)
    for index, edge in enumerate(edges):
        g4 = np.where(time >= edge, 1.8 * (1 - index % 2), g4)

    # each edge moves the output between gain 2 and gain 4 of +-0.2 V, with its own time constant
    sign = np.where(time < 2.3e-6, 1.0, -1.0)
    out = 0.4 * sign
    for index, (edge, tau) in enumerate(zip(edges, taus)):
        start, end = (0.8, 0.4) if index % 2 else (0.4, 0.8)
        decay = np.exp(-np.clip(time - edge, 0, None) / tau)
        level = sign * (end + (start - end) * decay)
        out = np.where(time >= edge, level, out)
    vop, von = 0.9 + out / 2, 0.9 - out / 2

    # plates near s1, with one excursion each
    zrp = np.where(np.abs(time - 1.0e-6) < 5e-9, dip[0], 0.7)
    zrn = np.where(np.abs(time - 3.0e-6) < 5e-9, dip[1], 0.7)
    zrp = np.where(np.abs(time - 3.2e-6) < 5e-9, peak[0], zrp)
    zrn = np.where(np.abs(time - 1.1e-6) < 5e-9, peak[1], zrn)
    avdd, avss = np.full_like(time, 1.8), np.zeros_like(time)
    vip, vin = 0.9 + sign * 0.1, 0.9 - sign * 0.1
    columns = [g4, vop, von, zrp, zrn, avdd, avss, vip, vin]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_toggle_settling_and_plates_read_back(tmp_path):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path)
    result = toggle_g4_post.figures(str(path))
    # 0.4 V of change into 0.1% of 0.8 V, and into 0.1% of 0.4 V after a fall
    assert result["settle_rise_pos_us"] == pytest.approx(0.05 * math.log(500), abs=0.003)
    assert result["settle_fall_pos_us"] == pytest.approx(0.08 * math.log(1000), abs=0.003)
    assert result["settle_rise_neg_us"] == pytest.approx(0.03 * math.log(500), abs=0.003)
    assert result["settle_fall_neg_us"] == pytest.approx(0.06 * math.log(1000), abs=0.003)
    assert result["toggle_settle_us"] == pytest.approx(0.08 * math.log(1000), abs=0.003)
    assert result["out_rise_pos_v"] == pytest.approx(0.8, abs=1e-4)
    assert result["out_fall_neg_v"] == pytest.approx(-0.4, abs=1e-4)
    assert result["plate_min_v"] == pytest.approx(-0.05, abs=1e-6)
    assert result["plate_over_avdd_v"] == pytest.approx(0.05, abs=1e-6)


@pytest.mark.parametrize("taus, worst", [
    ((40e-9, 30e-9, 90e-9, 20e-9), 0.09 * math.log(500)),
    ((20e-9, 30e-9, 40e-9, 90e-9), 0.09 * math.log(1000)),
    ((90e-9, 30e-9, 40e-9, 20e-9), 0.09 * math.log(500)),
])
def test_toggle_worst_settling_in_any_window(tmp_path, taus, worst):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path, taus=taus)
    assert toggle_g4_post.figures(str(path))["toggle_settle_us"] == pytest.approx(worst, abs=0.003)


@pytest.mark.parametrize("dip, peak", [((-0.05, 0.2), (1.2, 1.85)), ((0.2, -0.05), (1.85, 1.2))])
def test_toggle_plates_of_either_side(tmp_path, dip, peak):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path, dip=dip, peak=peak)
    result = toggle_g4_post.figures(str(path))
    assert result["plate_min_v"] == pytest.approx(-0.05, abs=1e-6)
    assert result["plate_over_avdd_v"] == pytest.approx(0.05, abs=1e-6)


def test_toggle_still_moving_prints_no_settling(tmp_path):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path, taus=(50e-9, 400e-9, 30e-9, 60e-9))
    result = toggle_g4_post.figures(str(path))
    assert "toggle_settle_us" not in result and "settle_fall_pos_us" not in result
    assert "plate_min_v" in result


def test_toggle_missing_edge_fails(tmp_path):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path, edges=(0.3e-6, 1.3e-6, 2.6e-6, 9e-6))
    with pytest.raises(measure.MeasureError):
        toggle_g4_post.figures(str(path))


def test_toggle_truncated_missing_or_garbled_record_fails(tmp_path):
    path = tmp_path / "toggle_g4.dat"
    toggle_record(path, length=4.0e-6)
    with pytest.raises(measure.MeasureError):
        toggle_g4_post.figures(str(path))
    toggle_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50].rsplit(" ", 1)[0] + " x"] + lines[51:]) + "\n")
    with pytest.raises(measure.MeasureError):
        toggle_g4_post.figures(str(path))
    with pytest.raises(measure.MeasureError):
        toggle_g4_post.figures(str(tmp_path / "none.dat"))


# calibration with g4 low, then from reset with g4 high
def code_levels(code):
    magnitude = abs(code)
    return [1.8 * (code < 0)] + [1.8 * ((magnitude >> bit) & 1) for bit in range(5, -1, -1)]


def cal_g4_record(path, code_g2=15, code_g4=15, offset_out=2.5e-3, done_g2=9.65e-6, done_g4=16.665e-6,
                  g4_at=9.9e-6, held=0.1, length=18e-6):
    time = np.linspace(0, length, round(length / 2e-9) + 1)
    reset_n = np.where((time > 3e-6) & ((time < 9.8e-6) | (time > 10e-6)), 1.8, 0.0)
    done = np.where(((time > done_g2) & (time < 9.8e-6)) | (time > done_g4), 1.8, 0.0)
    g4 = np.where(time > g4_at, 1.8, 0.0)
    difference = np.where(time > 17e-6, 0.0, held)
    vip, vin = 0.9 + difference / 2, 0.9 - difference / 2
    out = np.select([time > 17e-6, time > done_g4, time > 9.8e-6, time > done_g2],
                    [offset_out, 4 * held, 0.0, 2 * held], 0.0)
    vop, von = 0.9 + out / 2, 0.9 - out / 2
    first, second = code_levels(code_g2), code_levels(code_g4)
    bits = [np.select([time > done_g4, (time > done_g2) & (time < 9.8e-6)], [b, a], 0.0)
            for a, b in zip(first, second)]
    columns = [reset_n, done, g4, vop, von, vip, vin] + bits
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")


@pytest.mark.parametrize("code", [0, 1, 15, -15, 32, -63, 63, -1])
def test_signed_code_of_the_sign_and_magnitude_bits(code):
    assert measure.signed_code(code_levels(code), 0.9) == code


def test_signed_code_needs_seven_bits():
    with pytest.raises(measure.MeasureError):
        measure.signed_code([0.0] * 6, 0.9)


def test_cal_g4_figures_read_back(tmp_path):
    path = tmp_path / "cal_g4.dat"
    cal_g4_record(path, code_g2=14, code_g4=15)
    result = cal_g4_post.figures(str(path), 1.8)
    assert result["cal_g2_us"] == pytest.approx(6.65, abs=0.005)
    assert result["cal_g4_us"] == pytest.approx(6.665, abs=0.005)
    assert (result["code_g2"], result["code_g4"], result["code_diff"]) == (14, 15, 1)
    # 2.5 mV at the output of gain 4 is 0.5 mV at the input, not 0.833
    assert result["offset_g4_mv"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("codes, difference", [((15, 14), -1), ((-21, 21), 42), ((21, -21), -42)])
def test_cal_g4_code_difference_is_signed(tmp_path, codes, difference):
    path = tmp_path / "cal_g4.dat"
    cal_g4_record(path, code_g2=codes[0], code_g4=codes[1])
    assert cal_g4_post.figures(str(path), 1.8)["code_diff"] == difference


@pytest.mark.parametrize("change", [{"g4_at": 5e-6}, {"g4_at": 20e-6}, {"done_g4": 17.5e-6}, {"held": 0.0},
                                    {"length": 17.5e-6}])
def test_cal_g4_wrong_runs_fail(tmp_path, change):
    path = tmp_path / "cal_g4.dat"
    cal_g4_record(path, **change)
    with pytest.raises(measure.MeasureError):
        cal_g4_post.figures(str(path), 1.8)


def test_cal_g4_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        cal_g4_post.figures(str(tmp_path / "none.dat"), 1.8)
    path = tmp_path / "cal_g4.dat"
    cal_g4_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[10] + " 0.0"] + lines[11:]) + "\n")
    with pytest.raises(measure.MeasureError):
        cal_g4_post.figures(str(path), 1.8)


# calibration released after a slow supply ramp

def release_record(path, release=10e-6, done_at=16.65e-6, offset_out=-0.0036, length=22e-6, done_start=0.0,
                   code_bits=(1, 1, 0, 0, 1, 0, 1)):
    time = np.linspace(0, length, 22001)
    ramp = np.minimum(time / 10e-6, 1.0)
    out = np.where(time > done_at, offset_out, 0.05)
    vop, von = 0.9 * ramp + out / 2, 0.9 * ramp - out / 2
    reset_n = np.where(time > release, 1.8, 0.0)
    done = np.where((time > done_at) | (time < done_start), 1.8, 0.0)
    # trim[6:0] from done on, -37 by default
    bits = [np.where(time > done_at, 1.8 * bit, 0.0) for bit in code_bits]
    columns = [vop, von, reset_n, done, 1.8 * ramp, 0.9 * ramp, 1.75 * ramp, *bits]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_release_figures_read_back(tmp_path):
    path = tmp_path / "release.dat"
    release_record(path)
    result = release_post.figures(str(path), 1.8)
    assert result["release_us"] == pytest.approx(10.0, abs=0.002)
    assert result["done_us"] == pytest.approx(6.65, abs=0.002)
    assert result["offset_mv"] == pytest.approx(1.2, rel=1e-3)
    assert result["avdd_at_release_v"] == pytest.approx(1.8, rel=1e-3)
    assert result["code"] == -37


def test_release_inside_the_ramp_reads_the_supply_there(tmp_path):
    path = tmp_path / "release.dat"
    release_record(path, release=3e-6, done_at=13.55e-6, code_bits=(0, 0, 0, 1, 0, 1, 1))
    result = release_post.figures(str(path), 1.8)
    assert result["code"] == 11
    assert result["done_us"] == pytest.approx(10.55, abs=0.002)
    assert result["avdd_at_release_v"] == pytest.approx(0.54, abs=0.002)
    assert result["dvdd_at_release_v"] == pytest.approx(0.525, abs=0.002)
    assert result["vcm_at_release_v"] == pytest.approx(0.27, abs=0.002)


def test_release_without_done_prints_no_calibration(tmp_path):
    path = tmp_path / "release.dat"
    release_record(path, done_at=99e-6)
    result = release_post.figures(str(path), 1.8)
    assert "done_us" not in result and "offset_mv" not in result


@pytest.mark.parametrize("case", ["missing", "no_release", "done_high"])
def test_release_bad_record_fails(tmp_path, case):
    path = tmp_path / "release.dat"
    if case == "no_release":
        release_record(path, release=99e-6)
    elif case == "done_high":
        release_record(path, done_start=11e-6)
    with pytest.raises(measure.MeasureError):
        release_post.figures(str(path), 1.8)


# release at the end of the ramp, then a second release long after power-up

def release_end_record(path, first=10e-6, code_first=16, code_late=16, done_first=16.65e-6, done_late=25.15e-6,
                       offset_out=0.6e-3, again=17.5e-6, second=18.5e-6, length=25.5e-6):
    time = np.linspace(0, length, round(length / 2e-9) + 1)
    ramp = np.minimum(time / 10e-6, 1.0)
    reset_n = np.where((time > first) & ((time < again) | (time > second)), 1.62, 0.0)
    done = np.where(((time > done_first) & (time < again)) | (time > done_late), 1.62, 0.0)
    out = np.where((time > done_first) & (time < again), offset_out, 0.05)
    vop, von = 0.9 * ramp + out / 2, 0.9 * ramp - out / 2
    bits = [np.select([time > done_late, (time > done_first) & (time < again)], [b, a], 0.0)
            for a, b in zip(code_levels(code_first), code_levels(code_late))]
    columns = [vop, von, reset_n, done, 1.62 * ramp, 0.9 * ramp, 1.62 * ramp, *bits]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_release_end_figures_read_back(tmp_path):
    path = tmp_path / "release_end.dat"
    release_end_record(path, code_first=17, code_late=16)
    result = release_end_post.figures(str(path), 1.62)
    assert result["cal_us"] == pytest.approx(6.65, abs=0.005)
    assert result["cal_late_us"] == pytest.approx(6.65, abs=0.005)
    assert (result["code_first"], result["code_late"], result["code_diff"]) == (17, 16, 1)
    assert result["offset_mv"] == pytest.approx(0.2, abs=1e-4)
    assert result["avdd_at_release_v"] == pytest.approx(1.62, abs=1e-3)
    assert result["vcm_at_release_v"] == pytest.approx(0.9, abs=1e-3)


@pytest.mark.parametrize("codes, difference", [((15, 16), -1), ((32, 16), 16), ((-20, 20), -40)])
def test_release_end_code_difference_is_signed(tmp_path, codes, difference):
    path = tmp_path / "release_end.dat"
    release_end_record(path, code_first=codes[0], code_late=codes[1])
    assert release_end_post.figures(str(path), 1.62)["code_diff"] == difference


def test_release_end_offset_is_absolute(tmp_path):
    path = tmp_path / "release_end.dat"
    release_end_record(path, offset_out=-1.5e-3)
    assert release_end_post.figures(str(path), 1.62)["offset_mv"] == pytest.approx(0.5, abs=1e-4)


@pytest.mark.parametrize("change", [{"first": 3e-6}, {"done_first": 17.6e-6}, {"done_late": 25.45e-6},
                                    {"second": 26e-6}, {"again": 17.2e-6}, {"length": 25e-6}])
def test_release_end_wrong_runs_fail(tmp_path, change):
    path = tmp_path / "release_end.dat"
    release_end_record(path, **change)
    with pytest.raises(measure.MeasureError):
        release_end_post.figures(str(path), 1.62)


def test_release_end_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        release_end_post.figures(str(tmp_path / "none.dat"), 1.62)
    path = tmp_path / "release_end.dat"
    release_end_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + [lines[10] + " 0.0"] + lines[11:]) + "\n")
    with pytest.raises(measure.MeasureError):
        release_end_post.figures(str(path), 1.62)


# g4 raised at an output peak and lowered at the next zero crossing

def glitch_record(path, kick=0.05, tau=20e-9, rise=6.25e-6, fall=7.5e-6, drift=0.0, length=9e-6):
    time = np.linspace(0, length, round(length / 1e-9) + 1)
    wave = np.sin(2 * np.pi * 200e3 * time)
    gain4 = (time > rise) & (time < fall)
    since = np.clip(time - fall, 0, None) / tau
    out = np.where(gain4, 0.8, 0.4) * wave + kick * since * np.exp(1 - since) + drift * time / length
    vop, von = 0.9 + out / 2, 0.9 - out / 2
    g4 = np.where(gain4, 1.8, 0.0)
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write(f" {t:.9e} {g4[index]:.9e} {t:.9e} {vop[index]:.9e} {t:.9e} {von[index]:.9e}\n")


def test_glitch_figures_read_back(tmp_path):
    path = tmp_path / "g4_glitch.dat"
    glitch_record(path)
    result = g4_glitch_post.figures(str(path))
    assert result["glitch_mv"] == pytest.approx(50, abs=0.5)
    # the output falls at 0.5 V/us through the kick, which peaks 20 ns after the edge
    assert 38 < result["wrong_way_mv"] < 50
    # 50 mV * x * exp(1 - x) falls below 0.8 mV near x = 7.1
    assert result["glitch_settle_ns"] == pytest.approx(20 * 7.1, abs=2)
    assert result["reference_residual_mv"] < 0.01


def test_glitch_in_the_direction_of_travel_is_not_the_wrong_way(tmp_path):
    path = tmp_path / "g4_glitch.dat"
    glitch_record(path, kick=-0.05)
    result = g4_glitch_post.figures(str(path))
    assert result["glitch_mv"] == pytest.approx(50, abs=0.5)
    assert result["wrong_way_mv"] <= 0.01


def test_glitch_never_settled_prints_no_settling(tmp_path):
    path = tmp_path / "g4_glitch.dat"
    glitch_record(path, tau=400e-9)
    assert "glitch_settle_ns" not in g4_glitch_post.figures(str(path))


@pytest.mark.parametrize("change", [{"rise": 6.0e-6}, {"fall": 7.7e-6}, {"rise": 99e-6, "fall": 99e-6},
                                    {"drift": 0.01}, {"length": 8.4e-6}])
def test_glitch_wrong_runs_fail(tmp_path, change):
    path = tmp_path / "g4_glitch.dat"
    glitch_record(path, **change)
    with pytest.raises(measure.MeasureError):
        g4_glitch_post.figures(str(path))


def test_glitch_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        g4_glitch_post.figures(str(tmp_path / "none.dat"))
