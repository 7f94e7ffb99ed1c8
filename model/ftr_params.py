"""freshtrim model parameter extraction"""

import math
import re

import numpy as np

MAGNITUDE_BITS = 6
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


def read_wrdata(path, vectors, complex_values, first, last, tolerance=1e-6):
    """Read an ngspice wrdata file as (axis, [vectors...]).

    Every vector brings its own axis column, then one value (real) or two
    (complex). The axis must run from `first` to `last`, so a file cut short
    at a line boundary fails as well as one cut inside a line.
    """
    width = 3 if complex_values else 2
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ParameterError(f"{path} is empty")

    # parse every row
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != width * vectors:
            raise ParameterError(f"{path}:{number}: expected {width * vectors} fields, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ParameterError(f"{path}: non-finite value")

    # check the axis and its span
    axis = data[:, 0]
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise ParameterError(f"{path}: axis is not increasing")
    scale = max(abs(first), abs(last))
    if abs(axis[0] - first) > tolerance * scale or abs(axis[-1] - last) > tolerance * scale:
        raise ParameterError(f"{path}: runs from {axis[0]:.6g} to {axis[-1]:.6g}, "
                             f"not {first:.6g} to {last:.6g} (truncated?)")

    values = []
    for index in range(vectors):
        column = width * index + 1
        if complex_values:
            values.append(data[:, column] + 1j * data[:, column + 1])
        else:
            values.append(data[:, column])
    return axis, values


def read_codes(path, codes):
    """Rows of a 'code half shift_v' table as {(code, half): shift_v}; every (code, half) asked must be there."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["code", "half", "shift_v"]:
        raise ParameterError(f"{path}: no 'code half shift_v' header")

    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 3:
            raise ParameterError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
        try:
            key = (int(fields[0]), int(fields[1]))
            value = float(fields[2])
        except ValueError as error:
            raise ParameterError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise ParameterError(f"{path}:{number}: non-finite value")
        if key in rows:
            raise ParameterError(f"{path}:{number}: code {key[0]} with half {key[1]} appears twice")
        rows[key] = value
    missing = [key for key in codes if key not in rows]
    if missing:
        raise ParameterError(f"{path}: codes {missing} are missing (truncated?)")
    return rows


def read_figures(text, names):
    """'name = number' lines of a log as {name: value}; every name asked must be there once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise ParameterError(f"'{match.group(1)}' is printed twice")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise ParameterError(f"'{line.strip()}': {error}") from error
        if not math.isfinite(value):
            raise ParameterError(f"'{line.strip()}': non-finite value")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError(f"no value printed for {missing}")
    return found


def dc_loop_gain(freq, loop):
    """Loop gain at the lowest frequency, which must lie well below the dominant pole."""
    value = loop[0]
    if value.real <= 0 or abs(math.degrees(math.atan2(value.imag, value.real))) > 10:
        raise ParameterError(f"loop gain at {freq[0]:.3g} Hz is {value:.4g}, not a positive DC value")
    return abs(value)


def unity_crossing(freq, loop):
    """Crossover frequency of the loop gain and its phase margin in degrees."""
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ParameterError("the loop gain does not cross unity inside the sweep")
    index = below[0]
    span = np.log(freq[[index - 1, index]])
    crossover = math.exp(np.interp(0.0, -np.log(magnitude[[index - 1, index]]), span))
    phase = np.unwrap(np.angle(loop))
    at = np.interp(math.log(crossover), np.log(freq), phase)
    return crossover, 180.0 + math.degrees(at)


def bandwidth(freq, response):
    """-3 dB frequency relative to the lowest frequency, at the first fall through it."""
    relative = np.abs(response) / abs(response[0])
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ParameterError("the response never falls by 3 dB inside the sweep")
    index = below[0]
    level = np.log(relative[[index - 1, index]])
    span = np.log(freq[[index - 1, index]])
    return math.exp(np.interp(-math.log(math.sqrt(2)), level[::-1], span[::-1]))


def poles_from_crossover(loop_dc, crossover, margin):
    """Poles (f1, f2) in Hz of T0 / ((1 + jf/f1)(1 + jf/f2)) that crosses unity at `crossover` with `margin` degrees.

    With tan(theta_k) = fc / fk, the phase at fc gives theta1 + theta2 = 180 - PM
    and |T(fc)| = 1 gives cos(theta1) cos(theta2) = 1 / T0, so
    cos(theta1 - theta2) = 2 / T0 + cos(PM).
    """
    values = (loop_dc, crossover, margin)
    if not all(math.isfinite(value) for value in values) or loop_dc <= 1 or crossover <= 0:
        raise ParameterError(f"DC loop gain {loop_dc:.4g} and crossover {crossover:.4g} Hz fit no loop")
    if not 0 < margin < 180:
        raise ParameterError(f"a phase margin of {margin:.4g} deg fits no two-pole loop")
    total = math.radians(180 - margin)
    spread = 2 / loop_dc + math.cos(math.radians(margin))
    if spread > 1 or math.acos(spread) >= total:
        raise ParameterError(f"a DC loop gain of {loop_dc:.4g} with {margin:.4g} deg at the crossover "
                             f"fits no pair of real poles")
    difference = math.acos(spread)
    return crossover / math.tan((total + difference) / 2), crossover / math.tan((total - difference) / 2)


def loop_gain(freq, loop_dc, parameters):
    """T = T0 (1 + s/wz) / ((1 + s/w1) (1 + s/(Q w0) + s^2/w0^2)) at each frequency.

    parameters holds (f1, f0, Q, fz) in Hz. A negative fz is a zero in the
    right half-plane.
    """
    f1, f0, quality, fz = parameters
    jf = 1j * np.asarray(freq)
    return loop_dc * (1 + jf / fz) / ((1 + jf / f1) * (1 + jf / (quality * f0) + (jf / f0) ** 2))


def fit_loop(freq, loop, loop_dc, start, iterations=200):
    """(f1, f0, Q, fz) of loop_gain by least squares on the closed loop.

    The fit minimises the sum over the sweep of |T / (1 + T) - Tm / (1 + Tm)|^2,
    with Tm the measured loop gain, by Gauss-Newton from `start`, a dominant
    pole f1 and two poles fa and fb. It steps the logarithms of the time
    constant t1 = 1/w1 and of the pair's coefficients c1 = 1/(Q w0) and
    c2 = 1/w0^2, so that the pair may be real or complex, and the zero's time
    constant tz = 1/wz itself, so that it may cross from one half-plane to the
    other through infinity. The zero starts at infinity. The fit ends when the
    step or the fall of the sum becomes negligible, since a loop of two poles
    alone sends the third pole and the zero off together without end.
    """
    if len(freq) != len(loop) or len(freq) < 5 or not np.all(np.isfinite(loop)) or not np.all(np.isfinite(freq)):
        raise ParameterError("the loop gain holds too few or non-finite points")
    start = np.asarray(start, dtype=float)
    if start.shape != (3,) or not np.all(np.isfinite(start)) or np.any(start <= 0):
        raise ParameterError(f"start {start} is not three positive poles")
    target = loop / (1 + loop)
    s = 2j * math.pi * np.asarray(freq)

    # pair's coefficients from its two poles
    t1, ta, tb = 1 / (2 * math.pi * start)
    scale = math.sqrt(ta * tb)
    values = np.array([math.log(t1), math.log(ta + tb), math.log(ta * tb), 0.0])

    def evaluate(values):
        t1, c1, c2 = np.exp(values[:3])
        zero = values[3] * scale
        dominant = 1 + s * t1
        pair = 1 + c1 * s + c2 * s**2
        gain = loop_dc * (1 + zero * s) / (dominant * pair)
        slopes = np.column_stack([-gain * s * t1 / dominant, -gain * c1 * s / pair,
                                  -gain * c2 * s**2 / pair, loop_dc * s * scale / (dominant * pair)])
        return gain / (1 + gain), slopes / ((1 + gain) ** 2)[:, None]

    def cost(values):
        with np.errstate(all="ignore"):
            total = float(np.sum(np.abs(evaluate(values)[0] - target) ** 2))
        return total if math.isfinite(total) else math.inf

    present = cost(values)
    for _ in range(iterations):
        closed, slopes = evaluate(values)
        jacobian = np.vstack([slopes.real, slopes.imag])
        residual = np.concatenate([(closed - target).real, (closed - target).imag])
        step = np.linalg.lstsq(jacobian, -residual, rcond=None)[0]

        # at most a factor e on any time constant in one step
        step = step / max(1.0, float(np.max(np.abs(step))))

        # halve the step until the sum falls
        while True:
            trial = cost(values + step)
            if trial <= present or np.max(np.abs(step)) < 1e-12:
                break
            step = step / 2
        values = values + step
        fall = present - min(present, trial)
        present = min(present, trial)
        if np.max(np.abs(step)) < 1e-10 or fall < 1e-14 * len(freq):
            break
    else:
        raise ParameterError(f"the loop fit did not settle in {iterations} steps")

    # back to frequencies
    t1, c1, c2 = np.exp(values[:3])
    zero = values[3] * scale
    if zero == 0:
        raise ParameterError("the fitted zero lies exactly at infinity, which the parameter file cannot hold")
    f0 = 1 / (2 * math.pi * math.sqrt(c2))
    return float(1 / (2 * math.pi * t1)), float(f0), float(math.sqrt(c2) / c1), float(1 / (2 * math.pi * zero))


def fit_loop_twice(freq, loop, loop_dc, low, high):
    """fit_loop from a third pole 3 and 10 times above the second, whose closed loops must agree.

    low and high are the two poles of the crossover and margin. A fit whose
    T/(1 + T) moves by more than 1e-4 with the start has found a local
    minimum, and fails.
    """
    fits = [fit_loop(freq, loop, loop_dc, (low, high, factor * high)) for factor in (3, 10)]
    closed = [gain / (1 + gain) for gain in (loop_gain(freq, loop_dc, fit) for fit in fits)]
    if np.max(np.abs(closed[0] - closed[1])) > 1e-4:
        raise ParameterError(f"the loop fit depends on its start: {fits[0]} against {fits[1]}")
    return fits[1]


def feedback_factor(gain, loop_dc):
    """beta of the resistor network, from the closed-loop DC gain and the DC loop gain."""
    ideal = gain * (1 + loop_dc) / loop_dc
    return 1 / (1 + ideal)


def harmonic(time, value, f0, periods, order, samples_per_period=512):
    """Complex amplitude of harmonic `order` over the last `periods` whole periods."""
    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-15:
        raise ParameterError(f"record of {time[-1] - time[0]:.3g} s is shorter than {periods} periods")
    if np.diff(time).max() > 4 / (f0 * samples_per_period):
        raise ParameterError("time step too coarse for the harmonic analysis")
    points = periods * samples_per_period
    grid = start + np.arange(points) * (span / points)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / points * 2
    return spectrum[order * periods]


def third_order(time, value, f0, periods):
    """(output amplitude, a3) of vod = v + a3 v^3 that gives the record's HD3.

    The magnitude of a3 holds the HD3 magnitude. Its sign is that of the third
    harmonic's part in phase with the cube of the fundamental, which is
    negative for a compressing stage.
    """
    first = harmonic(time, value, f0, periods, 1)
    third = harmonic(time, value, f0, periods, 3)
    amplitude = abs(first)
    if amplitude <= 0:
        raise ParameterError("no fundamental")
    aligned = third / (first / amplitude) ** 3
    if abs(aligned) == 0:
        raise ParameterError("the third harmonic reads exactly zero")
    third_signed = abs(aligned) if aligned.real >= 0 else -abs(aligned)

    # The cube adds 3 a3 A^3 / 4 to the fundamental and a3 A^3 / 4 at 3 f0.
    linear = amplitude - 3 * third_signed
    return amplitude, 4 * third_signed / linear**3


def hd3_dbc(a3, amplitude):
    """HD3 of v + a3 v^3 at a linear amplitude, in dBc, to first order in a3."""
    return 20 * math.log10(abs(a3) * amplitude**2 / 4)


def bit_weights(shifts):
    """Per-sign bit weights and half-step weights from closed-loop shifts in V.

    shifts holds {(code, half): shift} for code 0, +-2^k, and 0 and -0 with
    half on, where -0 is written -64 (sign bit set, magnitude zero). A weight
    is the correction that its bit adds, so correction(c) of the model
    gives back the measured shift of every single-bit code.
    """
    zero = shifts[(0, 0)]
    positive = [shifts[(2**k, 0)] - zero for k in range(MAGNITUDE_BITS)]
    negative = [zero - shifts[(-(2**k), 0)] for k in range(MAGNITUDE_BITS)]
    half_positive = zero - shifts[(0, 1)]
    half_negative = shifts[(-64, 1)] - zero
    return positive, negative, half_positive, half_negative


def weight_codes():
    """(code, half) pairs that bit_weights needs."""
    codes = [(0, 0), (0, 1), (-64, 1)]
    for k in range(MAGNITUDE_BITS):
        codes += [(2**k, 0), (-(2**k), 0)]
    return codes


def largest_step(corrections):
    """Largest |correction(c + 1) - correction(c)| over adjacent codes, as (step, c).

    Ties keep the lower code.
    """
    steps = {code: abs(corrections[code + 1] - corrections[code])
             for code in corrections if code + 1 in corrections}
    if not steps:
        raise ParameterError("no adjacent codes")
    code = max(steps, key=lambda key: (steps[key], -key))
    return steps[code], code


def band_density(freq, density, low, high):
    """rms of a noise density between low and high, from its square integrated."""
    mask = (freq >= low) & (freq <= high)
    if mask.sum() < 3:
        raise ParameterError(f"fewer than 3 noise points between {low:.3g} and {high:.3g} Hz")
    square = density[mask] ** 2
    band = freq[mask]
    power = float(np.sum((square[1:] + square[:-1]) / 2 * np.diff(band)))
    return math.sqrt(power / (band[-1] - band[0]))


def sndr_db(samples, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    count = len(samples)
    if count < 1024:
        raise ParameterError(f"a record of {count} samples is too short")
    if not 0 < cycles < count // 2:
        raise ParameterError(f"{cycles} cycles do not fit {count} samples")
    power = np.abs(np.fft.rfft(samples)) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0 or np.argmax(power[1:]) + 1 != cycles:
        raise ParameterError("the signal is not the largest bin of the record")
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(samples, full_scale):
    """One-sided amplitude spectrum of a coherent record in dB relative to a full-scale peak."""
    count = len(samples)
    amplitude = np.abs(np.fft.rfft(samples)) / count * 2
    amplitude[0] /= 2
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / full_scale)


def write_parameters(path, parameters):
    """Write the model's 'name value' file."""
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.10g}\n")
