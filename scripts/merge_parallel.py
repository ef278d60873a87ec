#!/usr/bin/env python3
# ==============================================================================
# merge_parallel.py           Merge parallel fingers of an extracted netlist
# ==============================================================================
"""Merge the parallel MOS fingers of a flat extracted subcircuit into m devices.

Magic writes one device a finger, so a drawn opamp simulates some 300
transistors where its schematic has 18. Fingers of one model, W and L whose
four terminals sit on the same nets are one device with m = N (a device that
already has m = k counts as k fingers). Drain and
source may be exchanged, since the kit's MOS models are symmetric. The
junction areas and perimeters of the merged fingers are averaged, so m times
each one keeps the fingers' sum. Capacitors, resistors and every other line
are written unchanged."""

import argparse
import sys
from collections import OrderedDict

MOS_PARAMS = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_params(words, line_number):
    params = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"line {line_number}: unreadable parameter '{word}'")
        try:
            params[name.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"line {line_number}: parameter '{word}' is not a number")
    return params


def is_mos(model):
    return "fet" in model


def merge(lines):
    """Return the merged lines and the device counts before and after."""
    head, tail, devices = [], [], OrderedDict()
    in_subckt = ended = False
    count = 0
    for number, raw in enumerate(lines, 1):
        line = raw.rstrip("\n")
        words = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if words and words[0].lower() == ".subckt":
            if in_subckt or ended:
                raise NetlistError(f"line {number}: more than one subcircuit")
            in_subckt = True
            head.append(line)
            continue
        if words and words[0].lower() == ".ends":
            if not in_subckt:
                raise NetlistError(f"line {number}: .ends without .subckt")
            in_subckt, ended = False, True
            tail.append(line)
            continue
        if not in_subckt or not words or not words[0].upper().startswith("X") \
                or len(words) < 6 or not is_mos(words[5]):
            (tail if ended else head).append(line)
            continue

        drain, gate, source, bulk, model = words[1:6]
        params = parse_params(words[6:], number)
        copies = params.pop("m", 1.0)
        missing = [name for name in MOS_PARAMS if name not in params]
        extra = sorted(set(params) - set(MOS_PARAMS))
        if missing or extra:
            raise NetlistError(f"line {number}: MOS parameters missing {missing} or unknown {extra}")
        if copies != int(copies) or copies < 1:
            raise NetlistError(f"line {number}: m = {copies:g} is not a whole count")
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        entry = devices.setdefault(key, {"name": words[0], "count": 0,
                                         "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
        entry["count"] += int(copies)
        for name in ("ad", "as", "pd", "ps"):
            entry[name] += copies * params[name]
        count += int(copies)

    if not ended:
        raise NetlistError("no complete .subckt ... .ends")
    if count == 0:
        raise NetlistError("no MOS device found")

    body = []
    for (model, drain, gate, source, bulk, width, length), entry in devices.items():
        n = entry["count"]
        body.append(f"{entry['name']} {drain} {gate} {source} {bulk} {model} "
                    f"w={width:g} l={length:g} ad={entry['ad'] / n:.6g} as={entry['as'] / n:.6g} "
                    f"pd={entry['pd'] / n:.6g} ps={entry['ps'] / n:.6g} m={n}")
    return head + body + tail, count, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat extracted netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.source) as handle:
            lines = handle.readlines()
        merged, before, after = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {args.source}: {error}", file=sys.stderr)
        return 1
    with open(args.target, "w") as handle:
        handle.write(f"* {args.source} with its parallel fingers merged by scripts/merge_parallel.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{args.target}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
