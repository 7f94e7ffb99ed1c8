#!/usr/bin/env python3
"""Draw the datasheet's plots"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

# The sign-off run of CI, and the datasheet runs of make datasheet
RUN = os.environ.get("RUN", "build/signoff/freshtrim/spec")
DATASHEET = os.environ.get("DATASHEET", "build/signoff/datasheet_{bench}_{corner}/spec/{bench}/{corner}")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
DATASHEET_CORNERS = ["tt", "ss_hot"]
EXTRACTED = "ftr_amp extracted"


def run_file(bench, corner, name):
    return os.path.join(RUN, bench, corner, name)


def datasheet_file(bench, corner, name):
    return os.path.join(DATASHEET.format(bench=bench, corner=corner), name)


def finish(figure, axes, title, path):
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def bandwidth():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (gain,) = measure.read_wrdata(run_file("ac", corner, "ac.dat"), 1)
        line, = axes.semilogx(frequency, gain, label=f"{corner} gain 2")
        frequency, (gain,) = measure.read_wrdata(run_file("ac_g4", corner, "ac.dat"), 1)
        axes.semilogx(frequency, gain, color=line.get_color(), linestyle="--", label=f"{corner} gain 4")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(-20, 16)
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, f"Closed-loop response in both gains, 2 pF per output ({EXTRACTED})", "doc/ac.png")


def spectrum():
    time, (value,) = measure.read_wrdata(run_file("thd", "tt", "thd.dat"), 1)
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
    finish(figure, axes, f"Output spectrum, 1.6 Vpp at 200 kHz, tt ({EXTRACTED})", "doc/spectrum.png")


def power_up():
    time, (vop, von, vcm, reset_n, done, _, _, _, _) = measure.read_wrdata(run_file("system", "tt", "system.dat"), 9)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    upper.plot(time * 1e6, vop, label="vop")
    upper.plot(time * 1e6, von, label="von")
    upper.plot(time * 1e6, vcm, label="vcm", linestyle=":")
    upper.set_ylabel("V")
    upper.legend(loc="lower right")
    upper.grid(True, alpha=0.3)
    lower.plot(time * 1e6, reset_n, label="rst_n")
    lower.plot(time * 1e6, done, label="done")
    g4_time, (g4,) = measure.read_wrdata(run_file("system", "tt", "system_g4.dat"), 1)
    lower.plot(g4_time * 1e6, g4, label="g4", linestyle="--")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="center left")
    upper.set_title(f"Power-up, calibration, steps in gain 2 then gain 4, tt ({EXTRACTED})", fontsize=10)
    finish(figure, lower, "", "doc/power_up.png")


def calibration():
    time, (vop, von, _, reset_n, done, _, _, _, _) = measure.read_wrdata(run_file("system", "tt", "system.dat"), 9)
    code_time, columns = measure.read_wrdata(run_file("system", "tt", "system_code.dat"), 8)
    threshold = max(np.max(reset_n), 1e-3) / 2
    strobe, bits = columns[0], [column > threshold for column in columns[1:]]
    magnitude = sum(bit.astype(int) << (5 - index) for index, bit in enumerate(bits[1:]))
    code = np.where(bits[0], -magnitude, magnitude)
    window = (time > 3.8e-6) & (time < 11.2e-6)
    code_window = (code_time > 3.8e-6) & (code_time < 11.2e-6)
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.2), sharex=True)
    upper.plot(time[window] * 1e6, (vop - von)[window])
    upper.set_ylabel("vop - von (V)")
    upper.grid(True, alpha=0.3)
    middle.step(code_time[code_window] * 1e6, code[code_window], where="post")
    middle.set_ylabel("trim code")
    middle.grid(True, alpha=0.3)
    lower.plot(time[window] * 1e6, reset_n[window], label="rst_n")
    lower.plot(code_time[code_window] * 1e6, strobe[code_window], label="lclk", linewidth=0.8)
    lower.plot(time[window] * 1e6, done[window], label="done")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="center left", fontsize=8)
    upper.set_title(f"Calibration after the release of rst_n, tt ({EXTRACTED})", fontsize=10)
    finish(figure, lower, "", "doc/calibration.png")


def noise_density():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        frequency, (density,) = measure.read_wrdata(run_file("noise", corner, "noise_density.dat"), 1)
        line, = axes.loglog(frequency, density * 1e9, label=f"{corner} gain 2")
        frequency, (density,) = measure.read_wrdata(run_file("noise_g4", corner, "noise_density.dat"), 1)
        axes.loglog(frequency, density * 1e9, color=line.get_color(), linestyle="--", label=f"{corner} gain 4")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, f"Differential output noise density, .noise ({EXTRACTED})", "doc/noise.png")


def trim_transfer():
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        with open(run_file("trim", corner, "trim_codes.txt")) as handle:
            rows = [line.split() for line in handle][1:]
        codes = np.array([int(row[0]) for row in rows])
        shift = np.array([float(row[1]) for row in rows]) * 1e3
        order = np.argsort(codes)
        axes.plot(codes[order], shift[order] - shift[codes == 0][0], marker=".", label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("input-referred shift (mV)")
    axes.legend()
    finish(figure, axes, f"Trim transfer at the 39 carry codes ({EXTRACTED})", "doc/trim.png")


def supply_rejection():
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    for axes, supply in ((left, "avdd"), (right, "dvdd")):
        for corner in ("tt", "ss_hot", "ff_hot"):
            frequency, (differential, common) = measure.read_wrdata(
                run_file("psrr", corner, f"psrr_{supply}.dat"), 2)
            line, = axes.semilogx(frequency, common, label=f"{corner} common mode")
            axes.semilogx(frequency, differential, color=line.get_color(), linestyle="--",
                          label=f"{corner} differential")
        axes.set_xlabel("frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.set_title(f"1 V on {supply}", fontsize=10)
    left.set_ylabel("gain to the output (dB)")
    right.legend(fontsize=7)
    figure.suptitle(f"Supply to output ({EXTRACTED})", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/psrr.png", dpi=90)
    plt.close(figure)


def distortion():
    frequencies = [("200k", 200e3, 2), ("500k", 500e3, 4), ("1m", 1e6, 4), ("1m5", 1.5e6, 6), ("2m", 2e6, 8)]
    levels = ["a02", "a04", "a06", "a08", "a09", "a10"]
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.4), sharey=True)
    for corner in DATASHEET_CORNERS:
        points = []
        for label, frequency, periods in frequencies:
            time, (value,) = measure.read_wrdata(datasheet_file("thd_freq", corner, f"thd_{label}.dat"), 1)
            points.append((frequency, measure.thd_dbc(time, value, frequency, periods)))
        left.semilogx([frequency / 1e6 for frequency, _ in points], [value for _, value in points],
                      marker="o", label=corner)
        points = []
        for level in levels:
            time, (value,) = measure.read_wrdata(datasheet_file("thd_amp", corner, f"thd_{level}.dat"), 1)
            peak = measure.harmonics(time, value, 200e3, 2, count=1)[0]
            points.append((2 * peak, measure.thd_dbc(time, value, 200e3, 2)))
        right.plot(*zip(*points), marker="o", label=corner)
    left.set_xticks([0.2, 0.5, 1, 2], ["0.2", "0.5", "1", "2"])
    left.minorticks_off()
    left.set_xlabel("frequency (MHz), 1.6 Vpp differential")
    left.set_ylabel("THD (dBc)")
    right.set_xlabel("output (Vpp differential), 200 kHz")
    for axes in (left, right):
        axes.axhline(-70, color="grey", linestyle=":")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend()
    figure.suptitle(f"THD against frequency and output amplitude ({EXTRACTED})", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/thd.png", dpi=90)
    plt.close(figure)


def step():
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 5.6), sharex=True)
    for corner in DATASHEET_CORNERS:
        time, (differential, common) = measure.read_wrdata(datasheet_file("step", corner, "step.dat"), 2)
        settled = (time > 3.8e-6) & (time < 4e-6)
        before = (time > 1.8e-6) & (time < 2e-6)
        size = np.mean(differential[settled]) - np.mean(differential[before])
        error = np.abs(differential - np.mean(differential[settled])) / size
        window = (time > 1.95e-6) & (time < 3.0e-6)
        after = (time - 2.001e-6) * 1e9
        upper.plot(after[window], differential[window], label=corner)
        middle.semilogy(after[window], np.maximum(error[window], 1e-6), label=corner)
        lower.plot(after[window], (common[window] - np.mean(common[settled])) * 1e3, label=corner)
    upper.set_ylabel("vop - von (V)")
    upper.legend()
    upper.grid(True, alpha=0.3)
    middle.axhline(2.5e-4, color="grey", linestyle=":")
    middle.set_ylim(1e-5, 2)
    middle.set_ylabel("error / step")
    middle.grid(True, which="both", alpha=0.3)
    lower.set_ylabel("output CM (mV)")
    lower.set_xlabel("time after the input edge (ns)")
    upper.set_title(f"Full-scale rising step, 2 pF per output ({EXTRACTED})", fontsize=10)
    finish(figure, lower, "", "doc/step.png")


def model_spectrum():
    rows = []
    with open(run_file("model", "tt", "model_spectrum.dat")) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                rows.append([float(field) for field in line.split()])
    frequency, level = np.array(rows).T
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS (0.8 V peak differential)")
    axes.set_ylim(-160, 5)
    finish(figure, axes, "Long record on the real-number model, 16384 samples at 10 MHz, tt", "doc/model_spectrum.png")


def bank_wake():
    corner = "ff_hot"
    time, values = measure.read_wrdata(run_file("bank_modes", corner, "bank_modes.dat"), 15)
    vcm, pd = values[8], values[9]
    window = (time > 1.8e-6) & (time < 4.2e-6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for column in range(4):
        common = (values[2 * column] + values[2 * column + 1]) / 2 - vcm
        rail = "avss" if column < 2 else "avdd"
        upper.plot(time[window] * 1e6, common[window] * 1e3, label=f"column {column} (from {rail})")
    upper.axhspan(-25, 25, color="grey", alpha=0.15)
    upper.set_ylim(-200, 200)
    upper.set_ylabel("output CM - vcm (mV)")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.plot(time[window] * 1e6, pd[window], label="pd")
    lower.set_xlabel("time (us)")
    lower.set_ylabel("V")
    lower.legend(loc="center right")
    upper.set_title(f"Bank wake-up after pd falls, {corner} ({EXTRACTED})", fontsize=10)
    finish(figure, lower, "", "doc/bank_wake.png")


def bank_codes():
    corner = "tt_sample_1"
    time, values = measure.read_wrdata(run_file("bank", corner, "bank.dat"), 23)
    code_time, bits = measure.read_wrdata(run_file("bank", corner, "bank_code.dat"), 28)
    reset_n = values[17]
    threshold = max(np.max(reset_n), 1e-3) / 2
    window = (time > 3.8e-6) & (time < 12e-6)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True)
    for column in range(4):
        upper.plot(time[window] * 1e6, (values[2 * column] - values[2 * column + 1])[window], label=f"column {column}")
        high = [bit > threshold for bit in bits[7 * column:7 * column + 7]]
        magnitude = sum(bit.astype(int) << (5 - index) for index, bit in enumerate(high[1:]))
        code = np.where(high[0], -magnitude, magnitude)
        final = int(code[-1])
        lower.step(code_time[window] * 1e6, code[window], where="post", label=f"column {column}: {final:+d}")
    upper.set_ylabel("vop - von (V)")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("trim code")
    lower.legend(loc="upper left", fontsize=8)
    upper.set_title(f"Bank calibration and steps, tt mismatch sample 1 ({EXTRACTED})", fontsize=10)
    finish(figure, lower, "", "doc/bank_codes.png")


def main():
    steps = [bandwidth, spectrum, power_up, calibration, noise_density, trim_transfer, supply_rejection,
             distortion, step, model_spectrum, bank_wake, bank_codes]
    for draw in steps:
        print(f"drawing {draw.__name__}", flush=True)
        draw()
    return 0


if __name__ == "__main__":
    sys.exit(main())
