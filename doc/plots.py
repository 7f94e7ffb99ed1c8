#!/usr/bin/env python3
"""Draw the datasheet's plots from the last sign-off run"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

RUN = os.environ.get("RUN", "build/signoff/freshtrim/spec")
AC_RUN = os.environ.get("AC_RUN", os.path.join(RUN, "ac", "{corner}", "ac.dat"))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]


def bandwidth():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = AC_RUN.format(corner=corner)
        frequency, (gain,) = measure.read_wrdata(path, 1)
        axes.semilogx(frequency, gain, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-20, 12)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("Closed-loop response, 2 pF per output (ftr_amp extracted)")
    figure.tight_layout()
    figure.savefig("doc/ac.png", dpi=90)


def spectrum():
    time, (value,) = measure.read_wrdata(os.path.join(RUN, "thd", "tt", "thd.dat"), 1)
    periods, points = 2, 2 * 512
    grid = time[-1] - periods / 200e3 + np.arange(points) * (periods / 200e3 / points)
    samples = np.interp(grid, time, value)
    amplitude = np.abs(np.fft.rfft(samples)) / points * 2
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / amplitude[periods])
    frequency = np.arange(len(amplitude)) * 200e3 / periods
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.stem(frequency[:periods * 12] / 1e3, level[:periods * 12], bottom=-160)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBc")
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    axes.set_title("Output spectrum, 1.6 Vpp at 200 kHz, tt (ftr_amp extracted)")
    figure.tight_layout()
    figure.savefig("doc/spectrum.png", dpi=90)


def power_up():
    path = os.path.join(RUN, "system", "tt", "system.dat")
    time, (vop, von, vcm, reset_n, done, _, _, vip, vin) = measure.read_wrdata(path, 9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    upper.plot(time * 1e6, vop, label="vop")
    upper.plot(time * 1e6, von, label="von")
    upper.plot(time * 1e6, vcm, label="vcm", linestyle=":")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, reset_n, label="rst_n")
    lower.plot(time * 1e6, done, label="done")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="center right")
    lower.grid(True, alpha=0.3)
    upper.set_title("Power-up, calibration and +-0.2 V steps, tt (ftr_amp extracted)")
    figure.tight_layout()
    figure.savefig("doc/power_up.png", dpi=90)


def main():
    for step in (bandwidth, spectrum, power_up):
        print(f"drawing {step.__name__}")
        step()
    return 0


if __name__ == "__main__":
    sys.exit(main())
