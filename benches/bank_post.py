#!/usr/bin/env python3
"""Figures of the bank run"""

import os
import sys

import numpy as np

import measure

COLUMNS = 4

# event times of benches/bank.sp
RELEASE_WINDOW = 4e-6
OFFSET_AT = 10.95e-6
STEP_AT = 11e-6
GAIN_AT = 11.9e-6
CURRENT_FROM, CURRENT_TO = 11.4e-6, 11.9e-6

# strobes of a search; from the second on the DAC carries the decision
STROBES = 7


def dac_figures(time, unit, lclk, threshold):
    """The DAC unit current at the strobes that need it, against its final value."""
    strobes = measure.rising_edges(time, lclk, threshold, end=OFFSET_AT)
    if len(strobes) != STROBES:
        raise measure.MeasureError(f"{len(strobes)} strobes before {OFFSET_AT:.3g} s, not {STROBES}")
    final = measure.level_at(time, unit, OFFSET_AT)
    if final <= 0:
        raise measure.MeasureError("the replica DAC unit carries no current")
    errors = [abs(measure.level_at(time, unit, edge) - final) / final * 100 for edge in strobes[1:]]

    # bit changes kick the line between strobes; printed, not judged
    search = (time > strobes[0]) & (time <= OFFSET_AT)
    kick = float(np.max(np.abs(unit[search] - final))) / final * 100
    result = {"dac_error_pct": max(errors), "dac_kick_pct": kick}
    return result


def figures(path, code_path, vdd):
    time, values = measure.read_wrdata(path, 4 * COLUMNS + 7)
    vop, von = values[0:2 * COLUMNS:2], values[1:2 * COLUMNS:2]
    vip, vin = values[2 * COLUMNS:4 * COLUMNS:2], values[2 * COLUMNS + 1:4 * COLUMNS:2]
    vcm, reset_n, done, lclk, iavdd, idvdd, iunit = values[4 * COLUMNS:]
    code_time, bits = measure.read_wrdata(code_path, 7 * COLUMNS)
    if len(code_time) != len(time) or np.any(code_time != time):
        raise measure.MeasureError(f"{path} and {code_path} have different time points")
    if time[-1] < GAIN_AT:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the gain is read")
    threshold = vdd / 2
    result = {}

    # calibration time, common to the tile
    calibration = measure.calibration_time(time, reset_n, done, threshold)
    if calibration is None:
        raise measure.MeasureError("done never rises")
    result["cal_us"] = calibration

    # each column's code, offset, gain and start-up
    gain_errors, offsets, startups = [], [], []
    before = time <= RELEASE_WINDOW
    for column in range(COLUMNS):
        out = vop[column] - von[column]
        code = measure.code_at(time, bits[7 * column:7 * column + 7], OFFSET_AT, threshold)
        offset = measure.input_offset_mv(measure.level_at(time, out, OFFSET_AT), measure.NOISE_GAIN_G2)
        swing_out = measure.level_at(time, out, GAIN_AT) - measure.level_at(time, out, OFFSET_AT)
        differential = vip[column] - vin[column]
        swing_in = measure.level_at(time, differential, GAIN_AT) - measure.level_at(time, differential, OFFSET_AT)
        gain_error = abs(swing_out / swing_in - 2) / 2 * 100
        common = (vop[column] + von[column]) / 2 - vcm
        startup = measure.settling_time(time[before], common[before], 0.0, 0.025)
        if startup is None:
            raise measure.MeasureError(f"column {column}: output common mode not within 25 mV by the release")
        result[f"code_{column}"] = code
        result[f"offset_mv_{column}"] = offset
        result[f"gain_error_pct_{column}"] = gain_error
        result[f"startup_us_{column}"] = startup
        gain_errors.append(gain_error)
        offsets.append(offset)
        startups.append(startup)
    result["gain_error_pct"] = max(gain_errors)
    result["offset_mv"] = max(offsets)
    result["startup_us"] = max(startups)

    # supply current in amplify mode, both supplies, a column's share
    window = (time >= CURRENT_FROM) & (time <= CURRENT_TO)
    current = -(iavdd + idvdd)
    span = time[window][-1] - time[window][0]
    average = np.trapezoid(current[window], time[window]) / span
    result["idd_per_column_ma"] = average / COLUMNS * 1e3

    result.update(dac_figures(time, -iunit, lclk, threshold))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = measure.logic_supply()
    return measure.post_main("bank_post", lambda: figures(os.path.join(folder, "bank.dat"),
                                                          os.path.join(folder, "bank_code.dat"), vdd))


if __name__ == "__main__":
    sys.exit(main())
