#!/usr/bin/env python3
"""Merge the parallel unit devices of an extracted netlist into one device with m.

Magic extracts every finger and every unit of a multiplied device as a device of its own, and
ngspice evaluates each of them at every time point. Devices with the same model, gate, bulk,
drain-source pair, width and length are one device with m units. Junction areas and
perimeters are averaged over the units, so their totals stay exactly as extracted. Every other
line, capacitors included, is copied as it is. The merged device carries mult as well as m,
because the kit's models scale their mismatch by mult, so one draw for the merged device has
the spread of the mean of its units' draws.
"""

import argparse
import sys
from collections import OrderedDict

DEVICE_PARAMETERS = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    """A netlist line that this merge cannot read."""


def parse_device(line):
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"a device line needs four nets and a model: {line.strip()}")
    nets, model = words[1:5], words[5]
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unreadable parameter {word!r} in: {line.strip()}")
        name, value = word.split("=", 1)
        try:
            parameters[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {word!r} is not a number in: {line.strip()}") from error
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"a device without w and l: {line.strip()}")
    return words[0], nets, model, parameters


def is_transistor(model):
    return "fet" in model


def merge(lines):
    """The netlist's lines with parallel transistors merged; returns lines and both counts."""
    out = []
    groups = OrderedDict()
    devices = 0
    for line in lines:
        if line[:1] in "Xx" and len(line.split()) > 5 and is_transistor(line.split()[5]):
            name, (drain, gate, source, bulk), model, parameters = parse_device(line)
            key = (model, tuple(sorted((drain, source))), gate, bulk, parameters["w"],
                   parameters["l"])
            if key not in groups:
                groups[key] = {"name": name, "model": model, "units": [], "at": len(out),
                               "nets": (drain, gate, source, bulk)}
                out.append(None)
            first_drain = groups[key]["nets"][0]
            if drain != source and drain != first_drain:
                # the unit sits the other way round, so its drain side is the group's source
                for one, other in (("ad", "as"), ("pd", "ps")):
                    if one in parameters and other in parameters:
                        parameters[one], parameters[other] = parameters[other], parameters[one]
            groups[key]["units"].append(parameters)
            devices += 1
        elif line.strip().lower().startswith(".ends") and groups:
            for group in groups.values():
                out[group["at"]] = device_line(group)
            groups = OrderedDict()
            out.append(line)
        else:
            out.append(line)
    if groups:
        raise NetlistError("devices after the last .ends")
    merged = sum(1 for line in out if line and line[:1] in "Xx"
                 and len(line.split()) > 5 and is_transistor(line.split()[5]))
    return [line for line in out if line is not None], devices, merged


def device_line(group):
    units = group["units"]
    count = sum(unit.get("m", 1.0) for unit in units)
    if any(unit.get("mult", unit.get("m", 1.0)) != unit.get("m", 1.0) for unit in units):
        raise NetlistError(f"{group['name']}: a unit whose mult differs from its m")
    drain, gate, source, bulk = group["nets"]
    words = [group["name"], drain, gate, source, bulk, group["model"]]
    for name in DEVICE_PARAMETERS:
        if all(name in unit for unit in units):
            total = sum(unit[name] * unit.get("m", 1.0) for unit in units)
            words.append(f"{name}={total / count:.6g}")
    words += [f"w={units[0]['w']:.6g}", f"l={units[0]['l']:.6g}"]
    # the kit's models scale their mismatch by mult, and m multiplies the device
    if count != 1:
        words += [f"mult={count:g}", f"m={count:g}"]
    return " ".join(words) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as stream:
            lines = stream.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments.source} holds no subcircuit")
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as stream:
        stream.write(f"* {arguments.source} with parallel units merged by scripts/merge_parallel.py"
                     f" ({before} transistors as {after})\n")
        stream.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
