#!/usr/bin/env python3
"""Figures of the release at the end of the supply ramp"""

import os
import sys

import measure

# event times of benches/release_end.sp
RAMP_END = 10e-6
FIRST_OFFSET_AT = 17.4e-6
SECOND_CODE_AT = 25.4e-6
COLUMNS = 14


def search_time(time, reset_n, done, release, threshold):
    """Microseconds from `release` to done rising, or None; done must be low at the release."""
    window = time >= release - 1e-9
    return measure.calibration_time(time[window], reset_n[window], done[window], threshold)


def figures(path, vdd):
    time, columns = measure.read_wrdata(path, COLUMNS)
    vop, von, reset_n, done, avdd, vcm, dvdd = columns[:7]
    bits = columns[7:]
    if time[-1] < SECOND_CODE_AT:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the second code is read")
    threshold = vdd / 2

    # the two releases and the assertion between them
    first = measure.crossing(time, reset_n, threshold, rising=True)
    if first is None:
        raise measure.MeasureError("reset is never released")
    if first < RAMP_END - 1e-9:
        raise measure.MeasureError(f"the first release at {first:.3g} s comes before the end of the ramp")
    again = measure.crossing(time, reset_n, threshold, rising=False, after=first)
    if again is None or again < FIRST_OFFSET_AT:
        raise measure.MeasureError("reset is not asserted again after the offset is read")
    second = measure.crossing(time, reset_n, threshold, rising=True, after=again)
    if second is None or second > SECOND_CODE_AT:
        raise measure.MeasureError("reset is not released a second time before the second code is read")

    # supplies at the first release
    result = {
        "avdd_at_release_v": measure.level_at(time, avdd, first),
        "dvdd_at_release_v": measure.level_at(time, dvdd, first),
        "vcm_at_release_v": measure.level_at(time, vcm, first),
    }

    # each search ends with done before its code is read
    for name, release, read_at in (("first", first, FIRST_OFFSET_AT), ("late", second, SECOND_CODE_AT)):
        calibration = search_time(time, reset_n, done, release, threshold)
        if calibration is None or release + calibration * 1e-6 >= read_at:
            raise measure.MeasureError(f"done does not rise after the {name} release before {read_at:.3g} s")
        result[f"cal_{name}_us"] = calibration
    result["cal_us"] = result.pop("cal_first_us")

    # codes held after each search, and the offset left by the first
    result["code_first"] = measure.code_at(time, bits, FIRST_OFFSET_AT, threshold)
    result["code_late"] = measure.code_at(time, bits, SECOND_CODE_AT, threshold)
    result["code_diff"] = result["code_first"] - result["code_late"]
    output = measure.level_at(time, vop - von, FIRST_OFFSET_AT)
    result["offset_mv"] = measure.input_offset_mv(output, measure.NOISE_GAIN_G2)
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "release_end.dat")
    vdd = measure.logic_supply()
    return measure.post_main("release_end_post", lambda: figures(path, vdd))


if __name__ == "__main__":
    sys.exit(main())
