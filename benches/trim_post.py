#!/usr/bin/env python3
"""freshtrim trim range and step"""

import math
import os
import sys

# each carry from bit k - 1 into bit k, at the lowest and the highest magnitude
CARRY_CODES = {0}
for _bit in range(6):
    for _low, _high in ((2 ** _bit - 1, 2 ** _bit), (64 - 2 ** _bit - 1, 64 - 2 ** _bit)):
        CARRY_CODES |= {_low, _high, -_low, -_high}
CARRY_CODES = sorted(CARRY_CODES)


class TrimError(Exception):
    pass


def read_codes(path):
    """Rows of the deck's table as {code: (shift_v, cm_err_v)}."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["code", "shift_v", "cm_err_v"]:
        raise TrimError(f"{path}: no 'code shift_v cm_err_v' header")

    rows = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 3:
            raise TrimError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
        try:
            code = int(fields[0])
            shift, cm_err = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise TrimError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(shift) and math.isfinite(cm_err)):
            raise TrimError(f"{path}:{number}: non-finite value")
        if code in rows:
            raise TrimError(f"{path}:{number}: code {code} appears twice")
        rows[code] = (shift, cm_err)
    return rows


def figures(rows):
    """Range of each sign, largest step between adjacent codes, and the common-mode error at zero."""
    missing = [code for code in CARRY_CODES if code not in rows]
    if missing:
        raise TrimError(f"codes {missing} are missing")
    shift = {code: value[0] for code, value in rows.items()}

    # ranges from code zero; the two ends must lie on opposite sides of it
    up = shift[63] - shift[0]
    down = shift[-63] - shift[0]
    if up * down >= 0:
        raise TrimError(f"codes +63 and -63 do not move the offset in opposite directions "
                        f"({up * 1e3:+.4f} mV, {down * 1e3:+.4f} mV)")

    # largest change between codes that differ by one
    steps = {code: abs(shift[code + 1] - shift[code]) for code in shift if code + 1 in shift}
    largest = max(steps, key=lambda code: (steps[code], -code))
    return {
        "range_mv": min(abs(up), abs(down)) * 1e3,
        "range_pos_mv": abs(up) * 1e3,
        "range_neg_mv": abs(down) * 1e3,
        "step_mv": steps[largest] * 1e3,
        "out_cm_err_mv": abs(rows[0][1]) * 1e3,
    }, largest


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trim_codes.txt")
    try:
        result, largest = figures(read_codes(path))
    except TrimError as error:
        print(f"trim_post: {error}", file=sys.stderr)
        return 1
    print(f"largest step from code {largest} to {largest + 1}")
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
