#!/usr/bin/env python3
"""Figures of the bank run with power-down during a search"""

import os
import sys

import numpy as np

import measure

COLUMNS = 4

# event times of benches/bank_pd.sp
PD_WINDOW = (5.0e-6, 7.0e-6)
OFFSET_AT = 14.9e-6


def figures(path, code_path, vdd):
    time, values = measure.read_wrdata(path, 2 * COLUMNS + 4)
    vop, von = values[0:2 * COLUMNS:2], values[1:2 * COLUMNS:2]
    reset_n, pd, done, lclk = values[2 * COLUMNS:]
    code_time, bits = measure.read_wrdata(code_path, 7 * COLUMNS)
    if len(code_time) != len(time) or np.any(code_time != time):
        raise measure.MeasureError(f"{path} and {code_path} have different time points")
    if time[-1] < OFFSET_AT:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the offset is read")
    threshold = vdd / 2
    result = {}

    # pd rises and falls inside the search
    rise = measure.crossing(time, pd, threshold, rising=True, after=PD_WINDOW[0])
    fall = measure.crossing(time, pd, threshold, rising=False, after=rise)
    if rise is None or fall is None or fall > PD_WINDOW[1]:
        raise measure.MeasureError("pd does not rise and fall in its window")
    release = measure.crossing(time, reset_n, threshold, rising=True)
    if release is None or release > rise:
        raise measure.MeasureError("reset is not released before pd")
    early = measure.crossing(time, done, threshold, rising=True, after=release)
    result["done_before_restart"] = int(early is not None and early < fall)

    # done after a whole new search
    risen = measure.crossing(time, done, threshold, rising=True, after=fall)
    if risen is not None:
        result["restart_us"] = (risen - fall) * 1e6
        result["restart_strobes"] = len(measure.rising_edges(time, lclk, threshold, fall, risen))
    elif measure.level_at(time, done, OFFSET_AT) > threshold:
        result["restart_strobes"] = 0
    else:
        raise measure.MeasureError("done never rises after pd falls")

    # each column's code and offset after it
    offsets = []
    for column in range(COLUMNS):
        out = vop[column] - von[column]
        result[f"code_{column}"] = measure.code_at(time, bits[7 * column:7 * column + 7], OFFSET_AT, threshold)
        offset = measure.input_offset_mv(measure.level_at(time, out, OFFSET_AT), measure.NOISE_GAIN_G2)
        result[f"offset_mv_{column}"] = offset
        offsets.append(offset)
    result["offset_mv"] = max(offsets)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = measure.logic_supply()
    return measure.post_main("bank_pd_post", lambda: figures(os.path.join(folder, "bank_pd.dat"),
                                                             os.path.join(folder, "bank_pd_code.dat"), vdd))


if __name__ == "__main__":
    sys.exit(main())
