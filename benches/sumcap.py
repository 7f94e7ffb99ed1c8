#!/usr/bin/env python3
"""freshtrim summing-node capacitance"""

import os
import re
import sys

CELL = "ftr_amp"
GROUND = "avss"
NODES = ("gp", "gn")
PAIRS = (("gp", "gn"), ("rip", "rin"), ("rip2", "rin2"), ("rfp", "rfn"), ("ripm", "rinm"),
         ("rip2m", "rin2m"), ("rfp1", "rfn1"), ("rfp2", "rfn2"), ("rfp3", "rfn3"), ("fp", "fn"),
         ("s1p", "s1n"), ("zp", "zn"), ("zrp", "zrn"), ("vop", "von"))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


class SumcapError(Exception):
    pass


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise SumcapError(f"cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower() if match.group(2) else None]


def extracted_cell(text, cell=CELL):
    """Lines of the cell's extracted subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    # the comment line above the subcircuit says whether it is the extraction
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", cell]]
    if len(starts) != 1:
        raise SumcapError(f"expected one .subckt {cell}, found {len(starts)}")
    start = starts[0]
    if start == 0 or "extracted" not in lines[start - 1].lower():
        raise SumcapError(f"{cell} is not the extracted netlist (its schematic carries only estimated loads)")
    for end in range(start + 1, len(lines)):
        keyword = lines[end].split()[0].lower() if lines[end].split() else ""
        if keyword == ".ends":
            return lines[start:end]
        if keyword == ".subckt":
            break
    raise SumcapError(f".subckt {cell} has no .ends")


def capacitance(lines, node, ground=GROUND):
    """Sum of the capacitors between node and ground, in F; the node must be there."""
    ports = [word.lower() for word in lines[0].split()[2:]]
    seen = node in ports
    total = 0.0
    for line in lines[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise SumcapError(f"capacitor line too short: {line.strip()}")
        ends = {fields[1].lower(), fields[2].lower()}
        seen = seen or node in ends
        if ends != {node, ground}:
            continue
        size = value(fields[3][2:] if fields[3].lower().startswith("c=") else fields[3])
        for field in fields[4:]:
            if field.lower().startswith("m="):
                size *= value(field[2:])
        total += size
    if not seen:
        raise SumcapError(f"net {node} is not in {CELL}")
    if total <= 0:
        raise SumcapError(f"no capacitance between {node} and {ground}")
    return total


def figures(text):
    lines = extracted_cell(text)
    positive, negative = (capacitance(lines, node) for node in NODES)
    mean = (positive + negative) / 2
    return {
        "cgp_ff": positive * 1e15,
        "cgn_ff": negative * 1e15,
        "mismatch_pct": abs(positive - negative) / mean * 100,
    }


def mirror_figures(text):
    """Capacitance to ground of each mirrored pair, each pair's mismatch and the worst."""
    lines = extracted_cell(text)
    result = {}
    worst = None
    for positive, negative in PAIRS:
        first, second = (capacitance(lines, node) for node in (positive, negative))
        mismatch = abs(first - second) / ((first + second) / 2) * 100
        result[f"c_{positive}_avss_ff"] = first * 1e15
        result[f"c_{negative}_avss_ff"] = second * 1e15
        result[f"mismatch_{positive}_{negative}_pct"] = mismatch
        if worst is None or mismatch > worst[1]:
            worst = (f"{positive}/{negative}", mismatch)
    result["mirror_mismatch_pct"] = worst[1]
    return result, worst[0]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("sumcap: no netlist (SIGNOFF_NETLIST is not set)", file=sys.stderr)
        return 1
    try:
        with open(path) as handle:
            text = handle.read()
        result = figures(text)
        mirror, worst = mirror_figures(text)
    except OSError as error:
        print(f"sumcap: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except SumcapError as error:
        print(f"sumcap: {path}: {error}", file=sys.stderr)
        return 1
    print(f"reading {CELL} from {path}")
    for name, number in result.items():
        print(f"{name} = {number:.4f}")

    # mirrored pairs to ground
    for name, number in mirror.items():
        print(f"{name} = {number:.4f}")
    print(f"worst mirrored pair: {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
