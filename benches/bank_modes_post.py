#!/usr/bin/env python3
"""Figures of the bank's crosstalk, standby and wake-up run"""

import os
import sys

import numpy as np

import measure

# event times of benches/bank_modes.sp
STANDBY_FROM, STANDBY_TO = 1.5e-6, 1.95e-6
FIRST_WAKE_AFTER = 1.9e-6
STEP_UP, STEP_DOWN = 4.2e-6, 4.6e-6
OFFSET_BEFORE = 5.2e-6
SECOND_PD_AFTER = 5.25e-6
SECOND_WAKE_AFTER = 5.5e-6
END = 7.8e-6

# a clock period after each step, against the level just before it
CLOCK = 100e-9
BEFORE = 10e-9

# wake-up: common mode within 25 mV of vcm; offsets read 2 us after pd falls
CM_BAND = 0.025
WAKE_LIMIT = 2e-6

COLUMNS = 4
INPUT_STEP = 0.4
CODES = (63, -63, 32, -32)


def read(path):
    time, values = measure.read_wrdata(path, 15)
    if time[-1] < END:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before {END:.3g} s")
    vop = values[0:8:2]
    von = values[1:8:2]
    vcm, pd, vip0, vin0, iavdd, idvdd, ibias = values[8:]
    return time, vop, von, vcm, pd, vip0, vin0, iavdd, idvdd, ibias


def check_pd(time, pd, threshold):
    """pd must be high in the standby window and fall twice, so that every window means what it says."""
    window = (time >= STANDBY_FROM) & (time <= STANDBY_TO)
    if np.any(pd[window] < threshold):
        raise measure.MeasureError("pd is not high through the standby window")
    first = measure.crossing(time, pd, threshold, rising=False, after=FIRST_WAKE_AFTER)
    second_rise = measure.crossing(time, pd, threshold, rising=True, after=SECOND_PD_AFTER)
    second = measure.crossing(time, pd, threshold, rising=False, after=SECOND_WAKE_AFTER)
    if first is None or second_rise is None or second is None:
        raise measure.MeasureError("pd does not fall, rise and fall again")
    active = (time > first + 1e-9) & (time < second_rise)
    if np.any(pd[active] > threshold):
        raise measure.MeasureError("pd is high between its first fall and its second rise")
    return first, second


def offsets_mv(time, difference, when):
    """Signed input-referred offset of each column at `when`, in mV."""
    return [measure.level_at(time, column, when) / measure.NOISE_GAIN_G2 * 1e3 for column in difference]


def read_pd(path, time):
    """The integrator nodes and the input sources' currents, on the output record's time points."""
    pd_time, values = measure.read_wrdata(path, COLUMNS + 3)
    if len(pd_time) != len(time) or np.any(pd_time != time):
        raise measure.MeasureError(f"{path} and the output record have different time points")
    return values[:COLUMNS], values[COLUMNS:]


def figures(path, pd_path, vdd):
    time, vop, von, vcm, pd, vip0, vin0, iavdd, idvdd, ibias = read(path)
    cmx, inputs = read_pd(pd_path, time)
    threshold = vdd / 2
    first_wake, second_wake = check_pd(time, pd, threshold)
    difference = [p - n for p, n in zip(vop, von)]
    common = [(p + n) / 2 - vcm for p, n in zip(vop, von)]
    result = {}

    # the forced codes must show in the offsets, or the shared DAC line is not seen
    before = offsets_mv(time, difference, OFFSET_BEFORE)
    for column, (offset, code) in enumerate(zip(before, CODES)):
        print(f"column {column}: code {code:+d}, offset {offset:+.3f} mV before pd")
        if offset * code <= 0 or abs(offset) < 0.1 * abs(code):
            raise measure.MeasureError(f"column {column}'s offset of {offset:.3g} mV does not follow code {code:+d}")
        result[f"offset_col{column}_mv"] = abs(offset)

    # column 0 must amplify its step, or the quiet columns' figures mean nothing
    step_in = measure.level_at(time, vip0 - vin0, STEP_DOWN - BEFORE) - measure.level_at(time, vip0 - vin0, STEP_UP - BEFORE)
    step_out = measure.level_at(time, difference[0], STEP_DOWN - BEFORE) - measure.level_at(time, difference[0], STEP_UP - BEFORE)
    if abs(step_in - INPUT_STEP) > 0.01:
        raise measure.MeasureError(f"column 0's input steps by {step_in:.3g} V, not {INPUT_STEP} V")
    result["step_gain"] = step_out / step_in
    if not 1.9 < result["step_gain"] < 2.1:
        raise measure.MeasureError(f"column 0 amplifies its step by {result['step_gain']:.3g}")

    # crosstalk into the quiet columns, a clock period after each edge
    worst_dm, worst_cm = 0.0, 0.0
    for column in range(1, COLUMNS):
        column_worst = 0.0
        for edge in (STEP_UP, STEP_DOWN):
            change = measure.level_at(time, difference[column], edge + CLOCK) - measure.level_at(time, difference[column], edge - BEFORE)
            column_worst = max(column_worst, abs(change) * 1e3)
            window = (time >= edge) & (time <= edge + CLOCK)
            kick = common[column][window] - measure.level_at(time, common[column], edge - BEFORE)
            worst_cm = max(worst_cm, float(np.max(np.abs(kick))) * 1e3)
        result[f"crosstalk_col{column}_mv"] = column_worst
        worst_dm = max(worst_dm, column_worst)
    result["crosstalk_mv"] = worst_dm
    result["crosstalk_cm_mv"] = worst_cm

    # standby: both supplies and the current into the ibias pin
    window = (time >= STANDBY_FROM) & (time <= STANDBY_TO)
    current = -(iavdd + idvdd) + ibias
    average = np.trapezoid(current[window], time[window]) / (STANDBY_TO - STANDBY_FROM)
    result["standby_ua_per_column"] = average / COLUMNS * 1e6
    result["standby_ibias_ua"] = np.trapezoid(ibias[window], time[window]) / (STANDBY_TO - STANDBY_FROM) * 1e6

    # the input pins must carry no more than leakage in pd
    span = STANDBY_TO - STANDBY_FROM
    result["standby_input_ua"] = sum(abs(np.trapezoid(source[window], time[window])) / span for source in inputs) * 1e6

    # wake-up from the rails and again from a short pd
    wakes = []
    for name, fall, end in (("rails", first_wake, STEP_UP), ("again", second_wake, time[-1])):
        window = (time >= fall) & (time <= end)
        settled = [measure.settling_time(time[window], value[window], 0.0, CM_BAND, start=fall) for value in common]
        if any(value is None for value in settled):
            raise measure.MeasureError(f"a column's common mode is still outside {CM_BAND * 1e3:.0f} mV of vcm at {end:.3g} s")
        result[f"wake_{name}_us"] = max(settled)
        wakes.append(max(settled))

        # the integrator node, held at vcm in pd, against its settled level
        for column in range(COLUMNS):
            start = abs(measure.level_at(time, cmx[column], fall - BEFORE) - measure.level_at(time, cmx[column], OFFSET_BEFORE))
            key = f"cmx_start_col{column}_v"
            result[key] = max(result.get(key, 0.0), start)

        # offset change from the settled state before pd to 2 us after pd falls
        after = offsets_mv(time, difference, fall + WAKE_LIMIT)
        for column in range(COLUMNS):
            change = abs(after[column] - before[column])
            key = f"wake_offset_col{column}_mv"
            result[key] = max(result.get(key, 0.0), change)
    result["cmx_start_v"] = max(result.pop(f"cmx_start_col{column}_v") for column in range(COLUMNS))
    result["wake_us"] = max(wakes)
    result["wake_offset_mv"] = max(result[f"wake_offset_col{column}_mv"] for column in range(COLUMNS))
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = measure.logic_supply()
    return measure.post_main("bank_modes_post", lambda: figures(os.path.join(folder, "bank_modes.dat"),
                                                                 os.path.join(folder, "bank_modes_pd.dat"), vdd))


if __name__ == "__main__":
    sys.exit(main())
