#!/usr/bin/env python3
"""Figures of g4 lowered at a zero crossing after it rose at a peak"""

import os
import sys

import numpy as np

import measure

# event times of benches/g4_glitch.sp
PERIOD = 5e-6
RISE_WINDOW = (6.2e-6, 6.3e-6)
FALL_WINDOW = (7.45e-6, 7.55e-6)
AFTER_FALL = 1e-6
# both periods in gain 2 before g4 rises, where the reference must hold
REFERENCE_CHECK = (5.5e-6, 6.2e-6)
# 0.1% of the 0.8 V full-scale peak
SETTLE_BAND = 0.8e-3
COLUMNS = 3


def one_period_earlier(time, value, period):
    """The record delayed by one period, on the same time points; the record must cover it."""
    if time[0] > time[-1] - period:
        raise measure.MeasureError("the record is shorter than one period")
    return np.interp(time - period, time, value)


def figures(path):
    time, (g4, vop, von) = measure.read_wrdata(path, COLUMNS)
    if time[-1] < FALL_WINDOW[1] + AFTER_FALL:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the window after the fall")
    threshold = float(np.max(g4)) / 2
    if threshold < 0.5:
        raise measure.MeasureError("g4 never rises")

    # g4 up at the peak, down at the zero crossing
    rise = measure.crossing(time, g4, threshold, rising=True)
    if rise is None or not RISE_WINDOW[0] <= rise <= RISE_WINDOW[1]:
        raise measure.MeasureError("g4 does not rise at the peak of the second period")
    fall = measure.crossing(time, g4, threshold, rising=False, after=rise)
    if fall is None or not FALL_WINDOW[0] <= fall <= FALL_WINDOW[1]:
        raise measure.MeasureError("g4 does not fall at the next zero crossing")

    # the same phase one period earlier, in gain 2 all along, is the ideal
    out = vop - von
    ideal = one_period_earlier(time, out, PERIOD)
    error = out - ideal
    check = (time >= REFERENCE_CHECK[0]) & (time <= REFERENCE_CHECK[1])
    residual = float(np.max(np.abs(error[check])))
    if residual > SETTLE_BAND:
        raise measure.MeasureError(f"the output differs from one period earlier by {residual * 1e3:.3g} mV in gain 2")

    # the kick after the fall, against the ideal and against the output's travel
    window = (time >= fall) & (time <= fall + AFTER_FALL)
    travel = np.sign(measure.level_at(time, ideal, fall + 10e-9) - measure.level_at(time, ideal, fall - 10e-9))
    if travel == 0:
        raise measure.MeasureError("the output does not move at the fall of g4")
    result = {
        "reference_residual_mv": residual * 1e3,
        "glitch_mv": float(np.max(np.abs(error[window]))) * 1e3,
        "wrong_way_mv": float(np.max(-travel * (out[window] - measure.level_at(time, out, fall)))) * 1e3,
    }
    settled = measure.settling_time(time[window], error[window], 0.0, SETTLE_BAND, start=fall)
    if settled is None:
        print("g4_glitch_post: the output is not back on the ideal 1 us after the fall", file=sys.stderr)
    else:
        result["glitch_settle_ns"] = settled * 1e3
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "g4_glitch.dat")
    return measure.post_main("g4_glitch_post", lambda: figures(path))


if __name__ == "__main__":
    sys.exit(main())
