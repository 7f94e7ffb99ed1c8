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
G4_AFTER = 16.1e-6
G4_LOW_AT = 17.25e-6
G4_HIGH_AT = 18.05e-6
SETTLE_BAND = 1e-3


def gain4_figures(time, out, vip, vin, g4, threshold):
    """Gain from the two half-size steps in gain 4, and the settling after g4 rises."""
    result = {}
    rise = measure.crossing(time, g4, threshold, rising=True, after=G4_AFTER)
    if rise is None or rise >= G4_LOW_AT:
        raise measure.MeasureError(f"g4 does not rise between {G4_AFTER:.3g} s and {G4_LOW_AT:.3g} s")
    if np.any(g4[time < G4_AFTER] > threshold):
        raise measure.MeasureError("g4 is high during the gain-2 steps")
    if np.any(g4[time >= rise + 1e-9] < threshold):
        raise measure.MeasureError("g4 falls again after it rises")

    # gain at the pins from the -0.1 V and +0.1 V levels
    swing_out = measure.level_at(time, out, G4_HIGH_AT) - measure.level_at(time, out, G4_LOW_AT)
    swing_in = measure.level_at(time, vip - vin, G4_HIGH_AT) - measure.level_at(time, vip - vin, G4_LOW_AT)
    if abs(swing_in) < 1e-3:
        raise measure.MeasureError("the input does not step in gain 4")
    result["gain_g4"] = swing_out / swing_in

    # within 0.1% of the level that g4 leads to, from its rising edge
    settled = measure.settling_to_final(time, out, rise, G4_LOW_AT, SETTLE_BAND)
    if settled is not None:
        result["g4_settle_us"] = settled
    return result


def figures(path, vdd, g4_path):
    time, (vop, von, vcm, reset_n, done, iavdd, idvdd, vip, vin) = measure.read_wrdata(path, 9)
    g4_time, (g4,) = measure.read_wrdata(g4_path, 1)
    if len(g4_time) != len(time) or np.any(g4_time != time):
        raise measure.MeasureError(f"{path} and {g4_path} have different time points")
    if time[-1] < G4_HIGH_AT:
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
        result["offset_mv"] = measure.input_offset_mv(measure.level_at(time, out, OFFSET_AT), measure.NOISE_GAIN_G2)

    result.update(gain4_figures(time, out, vip, vin, g4, threshold))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = measure.logic_supply()
    return measure.post_main("system_post", lambda: figures(os.path.join(folder, "system.dat"), vdd,
                                                             os.path.join(folder, "system_g4.dat")))


if __name__ == "__main__":
    sys.exit(main())
