#!/usr/bin/env python3
"""Figures of the g4 toggle run"""

import os
import sys

import numpy as np

import measure

# event times of benches/toggle_g4.sp: each edge of g4 and the end of its window
WINDOWS = (("rise_pos", True, 1.29e-6), ("fall_pos", False, 2.29e-6),
           ("rise_neg", True, 3.59e-6), ("fall_neg", False, 4.59e-6))
SETTLE_BAND = 1e-3
COLUMNS = 9


def toggle_settling(time, out, g4, threshold, rising, end, after=None):
    """The g4 edge before `end`, and microseconds from it until the output stays within 0.1% of its level at `end`.

    The time is None when the output still moves at `end`.
    """
    edge = measure.crossing(time, g4, threshold, rising=rising, after=after)
    if edge is None or edge >= end:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} g4 edge before {end:.3g} s")
    return edge, measure.settling_to_final(time, out, edge, end, SETTLE_BAND)


def figures(path):
    time, (g4, vop, von, zrp, zrn, avdd, avss, vip, vin) = measure.read_wrdata(path, COLUMNS)
    if time[-1] < WINDOWS[-1][2]:
        raise measure.MeasureError(f"record ends at {time[-1]:.3g} s, before the last window")
    threshold = float(np.max(g4)) / 2
    if threshold < 0.5:
        raise measure.MeasureError("g4 never rises")
    out = vop - von
    result = {}

    # settling after each edge of g4, and the worst of them
    after, unsettled = None, []
    for name, rising, end in WINDOWS:
        after, settled = toggle_settling(time, out, g4, threshold, rising, end, after)
        result[f"out_{name}_v"] = measure.level_at(time, out, end)
        if settled is None:
            unsettled.append(name)
        else:
            result[f"settle_{name}_us"] = settled
    if unsettled:
        print(f"toggle_g4_post: the output still moves at the end of {', '.join(unsettled)}", file=sys.stderr)
    else:
        result["toggle_settle_us"] = max(result[f"settle_{name}_us"] for name, _, _ in WINDOWS)

    # removable capacitor's plates against the rails
    plates = np.concatenate([zrp - avss, zrn - avss])
    result["plate_min_v"] = float(np.min(plates))
    result["plate_over_avdd_v"] = float(np.max(np.concatenate([zrp - avdd, zrn - avdd])))
    return result


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "toggle_g4.dat")
    return measure.post_main("toggle_g4_post", lambda: figures(path))


if __name__ == "__main__":
    sys.exit(main())
