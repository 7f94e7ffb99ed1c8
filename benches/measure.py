#!/usr/bin/env python3
"""freshtrim waveform measurements"""

import math
import os
import sys

import numpy as np


# noise gain 1 + Rf/Rin of each gain setting, which refers the output to the input
NOISE_GAIN_G2 = 3.0
NOISE_GAIN_G4 = 5.0


class MeasureError(Exception):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors as (time, [values...])."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    # parse every row; wrdata writes a time column before each vector
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2 * columns:
            raise MeasureError(f"{path}:{number}: expected {2 * columns} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def harmonics(time, value, f0, periods, samples_per_period=512, count=9):
    """Amplitudes of harmonics 1..count over the last `periods` whole periods."""
    if periods < 1:
        raise MeasureError("at least one period is needed")
    span = periods / f0
    end = time[-1]
    start = end - span
    if start < time[0] - 1e-15:
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")

    # resample on a uniform grid over whole periods, so every harmonic sits on a bin
    points = periods * samples_per_period
    grid = start + np.arange(points) * (span / points)
    step = np.diff(time).max()
    if step > 1 / (f0 * samples_per_period) * 4:
        raise MeasureError(f"time step {step:.3g} s is too coarse for {samples_per_period} samples a period")
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / points * 2
    if count * periods >= len(spectrum):
        raise MeasureError("too few samples for the harmonics asked")
    return np.array([abs(spectrum[h * periods]) for h in range(1, count + 1)])


def thd_dbc(time, value, f0, periods, count=9):
    """THD of harmonics 2..count relative to the fundamental, in dBc."""
    amplitude = harmonics(time, value, f0, periods, count=count)
    if amplitude[0] <= 0:
        raise MeasureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    if distortion <= 0:
        raise MeasureError("harmonics read exactly zero")
    return 20 * math.log10(distortion / amplitude[0])


def crossing(time, value, threshold, rising=True, after=None):
    """First time `value` crosses `threshold` in the given direction after `after`, or None."""
    above = value > threshold
    for index in range(1, len(time)):
        if after is not None and time[index] <= after:
            continue
        if rising and above[index] and not above[index - 1]:
            break
        if not rising and above[index - 1] and not above[index]:
            break
    else:
        return None
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, threshold, start=None, end=None):
    """Times of every rising crossing of `threshold` after `start` and up to `end`."""
    edges = []
    after = start
    while True:
        edge = crossing(time, value, threshold, rising=True, after=after)
        if edge is None or (end is not None and edge > end):
            return edges
        edges.append(edge)
        after = edge + 1e-9


def level_at(time, value, when):
    """Value at time `when`; the record must cover it."""
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.3g} s lies outside the record")
    return float(np.interp(when, time, value))


def calibration_time(time, reset_n, done, threshold):
    """Microseconds from the release of reset_n to done rising, signed.

    done must be low at the release. None when done never rises after it.
    """
    release = crossing(time, reset_n, threshold, rising=True)
    if release is None:
        raise MeasureError("reset is never released")
    if level_at(time, done, release) > threshold:
        raise MeasureError("done is high at the release of reset")
    risen = crossing(time, done, threshold, rising=True, after=release)
    if risen is None:
        return None
    return (risen - release) * 1e6


def settling_time(time, value, target, band, start=0.0):
    """Microseconds from `start` after which |value - target| stays within `band`, or None."""
    outside = np.abs(value - target) > band
    outside &= time >= start
    if not outside[time >= start].any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        return None
    return (time[last + 1] - start) * 1e6


def settling_to_final(time, value, start, end, fraction, steady=0.3e-6):
    """Microseconds from `start` until `value` stays within `fraction` of its level at `end`.

    None when the value still moves by more than half that band over the last
    `steady` seconds before `end`, so that a slow drift is never taken as settled.
    """
    if not start < end - steady:
        raise MeasureError(f"a window from {start:.3g} s to {end:.3g} s is too short")
    final = level_at(time, value, end)
    band = fraction * abs(final)
    if band <= 0:
        raise MeasureError(f"the final level {final:.3g} gives no relative band")
    if abs(level_at(time, value, end - steady) - final) > band / 2:
        return None
    window = (time >= start) & (time <= end)
    return settling_time(time[window], value[window], final, band, start=start)


def input_offset_mv(output_difference, noise_gain):
    """Input-referred offset in mV, as a magnitude: the closed-loop output difference over the noise gain."""
    if not math.isfinite(output_difference):
        raise MeasureError(f"output difference {output_difference} is not finite")
    if not math.isfinite(noise_gain) or noise_gain < 1:
        raise MeasureError(f"noise gain {noise_gain} is not a closed-loop noise gain")
    return abs(output_difference / noise_gain) * 1000


def signed_code(bits, threshold):
    """Trim code from the levels of t6 (sign, high for negative) and t5..t0 (magnitude)."""
    if len(bits) != 7:
        raise MeasureError(f"a trim code has 7 bits, got {len(bits)}")
    high = [level > threshold for level in bits]
    magnitude = sum(1 << (5 - index) for index, bit in enumerate(high[1:]) if bit)
    return -magnitude if high[0] else magnitude


def code_at(time, bits, when, threshold):
    return signed_code([level_at(time, bit, when) for bit in bits], threshold)


def logic_supply():
    """dvdd of the corner that signoff runs, which sets the logic threshold of a record."""
    return float(os.environ.get("SIGNOFF_DVDD") or os.environ.get("SIGNOFF_VDD") or 1.8)


def post_main(name, compute):
    """Print a post script's figures one a line, or its error and a failing exit code."""
    try:
        result = compute()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    return 0


def read_value(path):
    """The number of a file holding one 'name = number' line, as ngspice's print writes it."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) != 1:
        raise MeasureError(f"{path}: expected one 'name = number' line, got {len(lines)}")
    fields = lines[0].split("=")
    try:
        if len(fields) != 2 or not fields[0].strip():
            raise ValueError(f"not a 'name = number' line: {lines[0].strip()!r}")
        value = float(fields[1])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not math.isfinite(value):
        raise MeasureError(f"{path}: non-finite value")
    return value


def worst(values):
    """Largest magnitude of a list of signed values (offsets, errors)."""
    if not values:
        raise MeasureError("no values to pick the worst of")
    return max(abs(value) for value in values)


def peak_name(name):
    """Figure name of the output fundamental beside the THD figure `name`."""
    stem = name[: -len("_dbc")] if name.endswith("_dbc") else name
    return f"{stem}_peak_v"


def gain(time, output, value, f0, periods):
    """Ratio of the fundamentals of two records on one time base."""
    out_amplitude = harmonics(time, output, f0, periods, count=1)[0]
    in_amplitude = harmonics(time, value, f0, periods, count=1)[0]
    if in_amplitude <= 0:
        raise MeasureError("no input fundamental")
    return out_amplitude / in_amplitude


def main_thd(argv):
    if len(argv) < 3 or (len(argv) > 3 and (len(argv) - 4) % 2):
        print("usage: measure.py thd FILE F0 PERIODS [NAME [FILE NAME ...]]", file=sys.stderr)
        return 2
    f0, periods = float(argv[1]), int(argv[2])
    records = [(argv[0], argv[3] if len(argv) > 3 else "thd_dbc")]
    records += [(argv[index], argv[index + 1]) for index in range(4, len(argv), 2)]

    # every record must give its figures, or none is printed
    results = []
    for path, name in records:
        try:
            time, (value,) = read_wrdata(path, 1)
            amplitude = harmonics(time, value, f0, periods, count=1)[0]
            results.append((name, thd_dbc(time, value, f0, periods), amplitude))
        except MeasureError as error:
            print(f"measure: {error}", file=sys.stderr)
            return 1
    for name, result, amplitude in results:
        print(f"{name} = {result:.2f}")
        print(f"{peak_name(name)} = {amplitude:.4f}")
    return 0


def main_gain(argv):
    if len(argv) not in (4, 5):
        print("usage: measure.py gain OUTPUT_FILE INPUT_FILE F0 PERIODS [NAME]", file=sys.stderr)
        return 2
    f0, periods = float(argv[2]), int(argv[3])
    name = argv[4] if len(argv) > 4 else "gain"

    # both records must share one time base
    try:
        time, (output,) = read_wrdata(argv[0], 1)
        in_time, (value,) = read_wrdata(argv[1], 1)
        if len(in_time) != len(time) or np.any(in_time != time):
            raise MeasureError(f"{argv[0]} and {argv[1]} have different time points")
        result = gain(time, output, value, f0, periods)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {result:.5f}")
    return 0


def main_offset(argv):
    if len(argv) not in (2, 3):
        print("usage: measure.py offset FILE NOISE_GAIN [NAME]", file=sys.stderr)
        return 2
    name = argv[2] if len(argv) > 2 else "input_offset_mv"
    try:
        result = input_offset_mv(read_value(argv[0]), float(argv[1]))
    except (MeasureError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {result:.4f}")
    return 0


def main(argv):
    """measure.py thd FILE F0 PERIODS [NAME [FILE NAME ...]]: THD and output peak of each record.
    measure.py gain OUTPUT_FILE INPUT_FILE F0 PERIODS [NAME]: ratio of the fundamentals.
    measure.py offset FILE NOISE_GAIN [NAME]: the output difference in FILE referred to the input, in mV."""
    commands = {"thd": main_thd, "gain": main_gain, "offset": main_offset}
    if not argv or argv[0] not in commands:
        print("usage: measure.py thd|gain|offset ...", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
