"""Tests of the whole-circuit, release and noise post scripts"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise_shares  # noqa: E402
import release_post  # noqa: E402
import system_post  # noqa: E402


def system_record(path, gain=2.0, offset_out=0.003, done_at=10.4e-6, current=0.6e-3, settle=1.0e-6, length=16e-6):
    time = np.linspace(0, length, 16001)
    vin_diff = np.where(time > 14e-6, -0.2, np.where(time > 12e-6, 0.2, 0.0))
    vip, vin = 0.9 + vin_diff / 2, 0.9 - vin_diff / 2
    out = gain * vin_diff + offset_out
    common = 0.9 + np.where(time < settle, 0.2, 0.0)
    vop, von = common + out / 2, common - out / 2
    vcm = np.full_like(time, 0.9)
    reset_n = np.where(time > 4e-6, 1.8, 0.0)
    done = np.where(time > done_at, 1.8, 0.0)
    iavdd = np.full_like(time, -current * 0.9)
    idvdd = np.full_like(time, -current * 0.1)
    columns = [vop, von, vcm, reset_n, done, iavdd, idvdd, vip, vin]
    with open(path, "w") as handle:
        for index, t in enumerate(time):
            handle.write("".join(f" {t:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_system_figures_read_back(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path)
    result = system_post.figures(str(path), 1.8)
    assert result["gain"] == pytest.approx(2.0, rel=1e-3)
    assert result["idd_ma"] == pytest.approx(0.6, rel=1e-3)
    assert result["startup_us"] == pytest.approx(1.0, abs=0.01)
    assert result["cal_us"] == pytest.approx(6.4, abs=0.01)
    assert result["offset_mv"] == pytest.approx(1.0, rel=1e-3)


def test_system_gain_error_is_seen(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, gain=1.0)
    assert system_post.figures(str(path), 1.8)["gain"] == pytest.approx(1.0, rel=1e-3)


def test_system_without_done_prints_no_calibration(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, done_at=99e-6)
    result = system_post.figures(str(path), 1.8)
    assert "cal_us" not in result and "offset_mv" not in result


def test_system_truncated_record_fails(tmp_path):
    path = tmp_path / "system.dat"
    system_record(path, length=13e-6)
    with pytest.raises(measure.MeasureError):
        system_post.figures(str(path), 1.8)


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
    columns = [vop, von, reset_n, done, 1.8 * ramp, 0.9 * ramp, *bits]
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
