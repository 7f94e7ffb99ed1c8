#!/usr/bin/env python3
"""Figures of the calibration released after a slow supply ramp"""

import os
import sys

import measure

# the offset is read this long before the end of the record, 11.9 us after the release
OFFSET_BEFORE_END = 0.1e-6


def figures(path, vdd):
    time, (vop, von, reset_n, done, avdd, vcm, dvdd, *bits) = measure.read_wrdata(path, 14)
    threshold = vdd / 2
    result = {}

    # release time, and the supply and vcm seen there
    release = measure.crossing(time, reset_n, threshold, rising=True)
    if release is None:
        raise measure.MeasureError("reset is never released")
    result["release_us"] = release * 1e6
    result["avdd_at_release_v"] = measure.level_at(time, avdd, release)
    result["dvdd_at_release_v"] = measure.level_at(time, dvdd, release)
    result["vcm_at_release_v"] = measure.level_at(time, vcm, release)

    # calibration time and the offset left at the end of the record
    calibration = measure.calibration_time(time, reset_n, done, threshold)
    if calibration is not None:
        result["done_us"] = calibration
        out = measure.level_at(time, vop - von, time[-1] - OFFSET_BEFORE_END)
        result["offset_mv"] = measure.input_offset_mv(out, measure.NOISE_GAIN_G2)

        # trim code held at the end, trim[6] the sign
        result["code"] = measure.code_at(time, bits, time[-1] - OFFSET_BEFORE_END, threshold)
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "release.dat")
    vdd = measure.logic_supply()
    return measure.post_main("release_post", lambda: figures(path, vdd))


if __name__ == "__main__":
    sys.exit(main())
