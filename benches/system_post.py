#!/usr/bin/env python3
"""Figures of the whole-circuit run"""

import os
import sys

import numpy as np

import measure

# event times of benches/system.sp
RELEASE_WINDOW = 4e-6
OFFSET_AT = 11.9e-6
HIGH_AT = 13.9e-6
LOW_AT = 15.9e-6
CURRENT_FROM, CURRENT_TO = 12.5e-6, 13.9e-6


def figures(path, vdd):
    time, (vop, von, vcm, reset_n, done, iavdd, idvdd, vip, vin) = measure.read_wrdata(path, 9)
    if time[-1] < LOW_AT:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the last step")
    threshold = vdd / 2
    out = vop - von
    result = {}

    # gain from the two input steps, at the pins
    swing_out = measure.level_at(time, out, HIGH_AT) - measure.level_at(time, out, LOW_AT)
    swing_in = measure.level_at(time, vip - vin, HIGH_AT) - measure.level_at(time, vip - vin, LOW_AT)
    result["gain"] = swing_out / swing_in

    # supply current in amplify mode, both supplies
    window = (time >= CURRENT_FROM) & (time <= CURRENT_TO)
    current = -(iavdd + idvdd)
    result["idd_ma"] = np.trapezoid(current[window], time[window]) / (CURRENT_TO - CURRENT_FROM) * 1e3

    # output common mode within 25 mV of vcm, from the start of the ramp
    before = time <= RELEASE_WINDOW
    startup = measure.settling_time(time[before], ((vop + von) / 2 - vcm)[before], 0.0, 0.025)
    if startup is not None:
        result["startup_us"] = startup

    # calibration time and the offset left after it
    calibration = measure.calibration_time(time, reset_n, done, threshold)
    if calibration is not None:
        result["cal_us"] = calibration
        result["offset_mv"] = measure.input_offset_mv(measure.level_at(time, out, OFFSET_AT))
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "system.dat")
    vdd = float(os.environ.get("SIGNOFF_DVDD") or os.environ.get("SIGNOFF_VDD") or 1.8)
    try:
        result = figures(path, vdd)
    except measure.MeasureError as error:
        print(f"system_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
