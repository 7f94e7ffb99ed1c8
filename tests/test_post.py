"""Tests of the whole-circuit and noise post scripts"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import noise_shares  # noqa: E402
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
