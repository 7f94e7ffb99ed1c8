#!/usr/bin/env python3
"""Print each device's share of the integrated output noise"""

import glob
import itertools
import os
import re
import sys

UNNAMED = re.compile(r"^(net_|a_|\$)")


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


def subcircuits(text):
    """Each .subckt as {name: {instance: (model, nets, parameters)}}, names in lower case."""
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            current = cells.setdefault(fields[1], {})
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0][0] in "xmrc":
            words = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            current[fields[0]] = (words[-1], words[:-1], parameters)
    return cells


def terminals(model, nets):
    """Terminals in a form that ignores the drain and source order of a finger."""
    if "fet" in model and len(nets) == 4:
        return [nets[1], frozenset((nets[0], nets[2])), nets[3]]
    if "res" in model and len(nets) == 3:
        return [frozenset(nets[:2]), nets[2]]
    return [frozenset(nets)]


def fits(drawn, schematic):
    """True where an extracted terminal can be the schematic's; unnamed inner nets fit any net."""
    if isinstance(drawn, frozenset):
        if len(drawn) != len(schematic):
            return False
        return any(all(fits(a, b) for a, b in zip(order, sorted(schematic)))
                   for order in itertools.permutations(drawn))
    return drawn == schematic or bool(UNNAMED.match(drawn))


def origin(device, schematic):
    """The schematic device that an extracted finger belongs to, or None."""
    model, nets, parameters = device
    found = []
    for name, (other_model, other_nets, other_parameters) in schematic.items():
        if other_model != model or parameters.get("l") != other_parameters.get("l"):
            continue
        drawn, wanted = terminals(model, nets), terminals(other_model, other_nets)
        if len(drawn) == len(wanted) and all(fits(a, b) for a, b in zip(drawn, wanted)):
            found.append(name)
    return found[0] if len(found) == 1 else None


def finger_map(netlist_text, schematic_texts):
    """{(cell, extracted instance): schematic instance} for every cell whose devices were renumbered."""
    drawn_cells = subcircuits(netlist_text)
    schematic_cells = {}
    for text in schematic_texts:
        schematic_cells.update(subcircuits(text))

    # instance names of the project's cells, to find which cell a path step enters
    parents = {}
    for cells in (drawn_cells, schematic_cells):
        for body in cells.values():
            for instance, (model, _, _) in body.items():
                if model in schematic_cells:
                    parents[instance] = model

    mapping = {}
    for cell, body in drawn_cells.items():
        schematic = schematic_cells.get(cell)
        if not schematic:
            continue
        for instance, device in body.items():
            if instance in schematic:
                continue
            mapping[(cell, instance)] = origin(device, schematic) or "dummy or unmatched"
    return parents, mapping


def group(devices, parents, mapping):
    """Noise of each schematic device, summed in power over its extracted fingers."""
    grouped = {}
    for name, value in devices.items():
        steps = name.split(".")
        key = name
        for index in range(1, len(steps) - 1):
            cell = parents.get(steps[index])
            if cell and (cell, steps[index + 1]) in mapping:
                key = ".".join(steps[1:index + 1] + [mapping[(cell, steps[index + 1])]])
                break
        power, count = grouped.get(key, (0.0, 0))
        grouped[key] = (power + value ** 2, count + 1)
    return {key: (power ** 0.5, count) for key, (power, count) in grouped.items()}


def main(argv):
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_shares.txt")
    try:
        with open(path) as handle:
            total, devices = shares(handle.read())
        parents, mapping = {}, {}
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            schematics = []
            for name in sorted(glob.glob(os.path.join("spice", "*.spice"))):
                with open(name) as handle:
                    schematics.append(handle.read())
            with open(netlist) as handle:
                parents, mapping = finger_map(handle.read(), schematics)
    except (OSError, ValueError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    # list the largest contributors as shares of the noise power, fingers of a drawn device together
    grouped = group(devices, parents, mapping)
    print(f"integrated output noise {total * 1e6:.1f} uVrms, largest shares of its power:")
    for name, (value, count) in sorted(grouped.items(), key=lambda item: -item[1][0])[:25]:
        fingers = f"  ({count} parts)" if count > 1 else ""
        print(f"  {100 * value ** 2 / total ** 2:6.2f} %  {value * 1e6:8.2f} uVrms  {name}{fingers}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
