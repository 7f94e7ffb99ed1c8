#!/usr/bin/env python3
"""Figures of the calibration run with g4 low and then high"""

import os
import sys

import numpy as np

import measure

# event times of benches/cal_g4.sp
INPUT_ZERO_AT = 17e-6
OFFSET_AT = 17.9e-6
HELD_INPUT = 0.1
HELD_TOLERANCE = 0.005
ZERO_TOLERANCE = 1e-3
COLUMNS = 14


def figures(path, vdd):
    time, columns = measure.read_wrdata(path, COLUMNS)
    reset_n, done, g4, vop, von, vip, vin = columns[:7]
    bits = columns[7:]
    if time[-1] < OFFSET_AT:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the offset is read")
    threshold = vdd / 2
    held = vip - vin

    # the two releases and the assertion between them
    first = measure.crossing(time, reset_n, threshold, rising=True)
    if first is None:
        raise measure.MeasureError("reset is never released")
    again = measure.crossing(time, reset_n, threshold, rising=False, after=first)
    if again is None:
        raise measure.MeasureError("reset is not asserted again after the first search")
    second = measure.crossing(time, reset_n, threshold, rising=True, after=again)
    if second is None:
        raise measure.MeasureError("reset is not released a second time")

    # g4 low through the first search, high from the reset of the second
    if measure.level_at(time, g4, first) > threshold or measure.level_at(time, g4, again) > threshold:
        raise measure.MeasureError("g4 is high in the first search")
    if np.any(g4[time >= second] < threshold):
        raise measure.MeasureError("g4 is not high from the second release on")

    # each search ends with done before the next event
    result = {}
    for name, release, until in (("g2", first, again), ("g4", second, INPUT_ZERO_AT)):
        window = time >= release - 1e-9
        calibration = measure.calibration_time(time[window], reset_n[window], done[window], threshold)
        if calibration is None or release + calibration * 1e-6 >= until:
            raise measure.MeasureError(f"done does not rise after the {name} release before {until:.3g} s")
        if np.any(np.abs(held[(time >= release) & (time <= release + calibration * 1e-6)] - HELD_INPUT)
                  > HELD_TOLERANCE):
            raise measure.MeasureError(f"the input does not hold {HELD_INPUT} V through the {name} search")
        result[f"cal_{name}_us"] = calibration

    # codes held at the end of each search, and the offset left in gain 4
    result["code_g2"] = measure.code_at(time, bits, again - 20e-9, threshold)
    result["code_g4"] = measure.code_at(time, bits, OFFSET_AT, threshold)
    result["code_diff"] = result["code_g4"] - result["code_g2"]
    if abs(measure.level_at(time, held, OFFSET_AT)) > ZERO_TOLERANCE:
        raise measure.MeasureError("the input is not at zero difference where the offset is read")
    output = measure.level_at(time, vop - von, OFFSET_AT)
    result["offset_g4_mv"] = measure.input_offset_mv(output, measure.NOISE_GAIN_G4)
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cal_g4.dat")
    vdd = measure.logic_supply()
    return measure.post_main("cal_g4_post", lambda: figures(path, vdd))


if __name__ == "__main__":
    sys.exit(main())
