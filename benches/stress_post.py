#!/usr/bin/env python3
# ==============================================================================
# stress_post.py              Largest voltage across any device of a cell
# ==============================================================================
"""Reads the stress bench record and prints how far the largest gate-source,
gate-drain or drain-source voltage of any MOS device of a cell rises above the
rail, from a start time to the end of the record."""

import argparse
import os
import sys

import numpy as np

from transfer_post import RecordError, read_record, run_file, supply_volts

PAIRS = (("g", "s"), ("g", "d"), ("d", "s"))


# ------------------------------------------------------------------------------
# Devices of the cell
# ------------------------------------------------------------------------------

def devices(path, cell):
    """(name, drain, gate, source) of every MOS instance in the cell's subcircuit."""
    if not os.path.isfile(path):
        raise RecordError(f"no netlist at {path}")
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    found = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "xm" and len(words) > 5 and "fet" in words[5]:
            found.append((words[0], words[1], words[2], words[3]))
    if not inside:
        raise RecordError(f"{path}: no subcircuit {cell}")
    if not found:
        raise RecordError(f"{path}: subcircuit {cell} holds no MOS device")
    return found


# ------------------------------------------------------------------------------
# Worst voltage
# ------------------------------------------------------------------------------

def worst_stress(record, parts, vdd, start=0.0):
    """Largest |V| over devices, terminal pairs and time from start, less vdd, with where it is."""
    inside = record["time"] >= start
    if np.count_nonzero(inside) < 2:
        raise RecordError(f"the record ends before {start * 1e9:.1f} ns")
    record = {name: values[inside] for name, values in record.items()}
    worst = None
    for name, drain, gate, source in parts:
        terminal = {"d": drain, "g": gate, "s": source}
        for first, second in PAIRS:
            across = np.abs(record[terminal[first]] - record[terminal[second]])
            index = int(np.argmax(across))
            if worst is None or across[index] > worst[0]:
                worst = (float(across[index]), name, first + second,
                         float(record["time"][index]))
    volts, name, pair, time = worst
    return volts - vdd, name, pair, time


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=None)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--figure", default="stress_mv")
    arguments = parser.parse_args(argv)

    if not arguments.figure.isidentifier():
        print(f"stress_post: figure name {arguments.figure!r} is not a name", file=sys.stderr)
        return 2

    vdd = supply_volts(arguments.vdd)
    if vdd is None:
        print("stress_post: no supply given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    try:
        parts = devices(arguments.netlist, arguments.cell)
        nets = sorted({net for part in parts for net in part[1:]})
        record = read_record(run_file(arguments.record, "stress.dat"), nets)
        above, name, pair, time = worst_stress(record, parts, vdd, arguments.start)
    except RecordError as error:
        print(f"stress_post: {error}", file=sys.stderr)
        return 1

    print(f"worst {name} v{pair} at {time * 1e9:.2f} ns, {len(parts)} devices read")
    print(f"{arguments.figure} = {above * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
