#!/usr/bin/env python3
"""freshtrim offset shift over the input common mode"""

import concurrent.futures
import math
import os
import re
import sys

import cal
import measure

SEEDS = range(1, 41)
LEVELS = (0.8, 0.9, 1.0)
REFERENCE = 0.9
SIGMAS = 4
GAINS = (("g2", 0, measure.NOISE_GAIN_G2), ("g4", 1, measure.NOISE_GAIN_G4))

# Each seed is one deck: operating points at code zero in amplify mode, the
# inputs moved together through the three levels, first with g4 low, then high.
# They start in gmin stepping (noopiter), where each would end anyway.
CONTROL_HEAD = """
.options noopiter
.control
"""
CONTROL_POINT = """alter vg4 dc={g4}
alter vsp dc={level}
alter vsn dc={level}
op
let out = v(vop) - v(von)
echo "point {gain} {level} $&out"
"""
CONTROL_TAIL = """.endc
.end
"""
POINT = re.compile(r"^point (g2|g4) (\S+) (\S+)$", re.M)


def control(dvdd):
    points = [CONTROL_POINT.format(gain=gain, g4=dvdd * high, level=level)
              for gain, high, _ in GAINS for level in LEVELS]
    return CONTROL_HEAD + "".join(points) + CONTROL_TAIL


def offsets(output):
    """Signed input-referred offsets in mV, keyed by gain and input common mode."""
    noise_gain = {gain: value for gain, _, value in GAINS}
    found = {}
    for gain, level, out in POINT.findall(output):
        value = float(out)
        if not math.isfinite(value):
            raise cal.CalibrationError(f"output difference {out} at {gain} {level} V is not finite")
        found[gain, float(level)] = value / noise_gain[gain] * 1000
    missing = [(gain, level) for gain, _, _ in GAINS for level in LEVELS if (gain, level) not in found]
    if missing:
        raise cal.CalibrationError(f"no operating point at {missing}")
    return found


def shifts(per_seed, gain):
    """Signed shifts from the reference level to each end, one list an end."""
    return {level: [values[gain, level] - values[gain, REFERENCE] for values in per_seed]
            for level in LEVELS if level != REFERENCE}


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def point_run(seed, settings, netlist, ends):
    top = netlist.replace(".subckt freshtrim ", ".subckt freshtrim_screen ", 1)
    text = cal.deck(f"freshtrim offset over the input common mode, seed {seed}", seed,
                    top + cal.SCREEN_LOGIC.format(**settings) + ends, control(settings["dvdd"]),
                    dict(settings, top="freshtrim_screen", ramp_start="", ramp_end=""))
    output = cal.run(os.path.join(settings["dir"], f"shift_{seed or 0}"), "shift", text)
    return offsets(output)


def main():
    root = os.getcwd()
    # the fixture's reset release is unused by operating points
    settings = cal.signoff_settings(root, 1e-6)
    with open(os.path.join(root, "spice", "ftr_analog.spice")) as handle:
        settings["analog"] = handle.read()
    with open(os.path.join(root, "spice", "freshtrim.spice")) as handle:
        netlist, _, ends = cal.split_top(handle.read())

    # operating points of the nominal circuit and forty fixed seeds
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"offset over the input common mode, {len(SEEDS)} seeds at {corner}", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {seed: pool.submit(point_run, seed, settings, netlist, ends) for seed in [None, *SEEDS]}
        for seed, job in jobs.items():
            results[seed] = job.result()
            row = "  ".join(f"{gain} {level:.1f} V {results[seed][gain, level]:+.4f}"
                            for gain, _, _ in GAINS for level in LEVELS)
            print(f"  seed {seed or 'nominal'}: {row} mV", flush=True)

    # four sigma from the RMS of the signed shifts at the worse end
    samples = [results[seed] for seed in SEEDS]
    for gain, _, _ in GAINS:
        nominal = shifts([results[None]], gain)
        per_end = shifts(samples, gain)
        sigma = {level: rms(values) for level, values in per_end.items()}
        largest = max((value for values in per_end.values() for value in values), key=abs)
        for level, value in sigma.items():
            print(f"{gain}: shift to {level:.1f} V, nominal {nominal[level][0]:+.4f} mV, "
                  f"RMS over {len(SEEDS)} seeds {value:.4f} mV")
        suffix = "" if gain == "g2" else "_g4"
        print(f"shift_sigma{suffix}_mv = {max(sigma.values()):.4f}")
        print(f"shift{suffix}_mv = {SIGMAS * max(sigma.values()):.4f}")
        print(f"shift_largest{suffix}_mv = {largest:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cal.CalibrationError, measure.MeasureError, KeyError) as error:
        print(f"offset_cm: {error}", file=sys.stderr)
        sys.exit(1)
