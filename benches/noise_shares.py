#!/usr/bin/env python3
"""Print each device's share of the integrated output noise"""

import os
import sys


def shares(text):
    """Integrated output noise and each device's part of it, from ngspice's noise2 summary."""
    total = None
    parts = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        number = float(value)
        if name == "onoise_total":
            total = number
        else:
            parts[name[len("onoise_total"):].lstrip("._")] = number
    if total is None or total <= 0 or not parts:
        raise ValueError("no integrated output noise in the summary")

    # drop the thermal, flicker and resistance terms that sit under a device's own total
    devices = {
        name: value
        for name, value in parts.items()
        if not any(name != other and name[len(other):len(other) + 1] in "._" and name.startswith(other)
                   for other in parts)
    }
    return total, devices


def main(argv):
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_shares.txt")
    try:
        with open(path) as handle:
            total, devices = shares(handle.read())
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    # list the largest contributors as shares of the noise power
    print(f"integrated output noise {total * 1e6:.1f} uVrms, largest shares of its power:")
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:25]:
        print(f"  {100 * value ** 2 / total ** 2:6.2f} %  {value * 1e6:8.2f} uVrms  {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
