#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist into one device each.

Magic extracts every finger of a drawn transistor as a device of its own, which makes a channel
simulation with the drawn delay filter two to three times slower than with its schematic. Equal
fingers with the same gate, bulk, model and pair of source and drain nets become one device of as
many fingers (ng), as the schematic draws it: widths, areas and perimeters add. A single finger of the
summed width would leave the model's width range. Every other line is kept as it is.
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
ADDED = ("as", "ad", "ps", "pd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError("not a number: %s" % text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line"""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        key, equal, value = word.partition("=")
        if not equal or not key or not value:
            raise NetlistError("unparsed parameter %r in: %s" % (word, line))
        parameters[key.lower()] = value
    for key in ADDED + ("w",):
        if key not in parameters:
            raise NetlistError("no %s in: %s" % (key, line))
        parameters[key] = number(parameters[key])
    parameters["ng"] = int(number(parameters.get("ng", "1")))
    return words[0], words[1], words[2], words[3], words[4], words[5], parameters


def merge(lines):
    """the lines with each group of parallel fingers replaced by one device at the place of its first"""
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append(("line", line))
            continue
        name, drain, gate, source, bulk, model, parameters = device
        if drain > source:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        fixed = tuple(sorted((k, v) for k, v in parameters.items() if k not in ADDED + ("w", "ng")))
        key = (drain, gate, source, bulk, model, round(parameters["w"] / parameters["ng"] * 1e12), fixed)
        if key not in groups:
            groups[key] = [name, {k: 0.0 for k in ADDED + ("w", "ng")}]
            order.append(("device", key))
        for k in ADDED + ("w", "ng"):
            groups[key][1][k] += parameters[k]
    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        drain, gate, source, bulk, model, _, fixed = item
        name, sums = groups[item]
        words = [name, drain, gate, source, bulk, model]
        words += ["%s=%.6g" % (k, sums[k]) for k in ("ad", "pd", "as", "ps", "w")] + ["ng=%d" % sums["ng"]]
        words += ["%s=%s" % (k, v) for k, v in fixed]
        merged.append(" ".join(words))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("%s holds no subcircuit" % args.netlist)
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print("merge_parallel: %s" % error, file=sys.stderr)
        return 1
    devices = sum(1 for line in lines if parse_mos(line))
    kept = sum(1 for line in merged if parse_mos(line))
    with open(args.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print("merge_parallel: %d MOS fingers as %d devices" % (devices, kept))
    return 0


if __name__ == "__main__":
    sys.exit(main())
