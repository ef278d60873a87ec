#!/usr/bin/env python3
# ==============================================================================
# transfer_post.py            Residue figures from the transfer bench record
# ==============================================================================
"""Reads the record that benches/transfer.sp writes and prints the stage's figures.

The record is an ngspice wrdata file with one time column and these vectors:
vin (applied differential input), vres (differential residue), vocm (output
common mode), vcm (common-mode pin), vref (reference difference at the pins),
code1 and code0 (registered code bits) and ivdd (current into the supply
source, negative while it delivers power).
"""

import argparse
import os
import sys

import numpy as np

COLUMNS = ("vin", "vres", "vocm", "vcm", "vref", "code1", "code0", "ivdd")

# ------------------------------------------------------------------------------
# Timing within one period (seconds after the period starts)
# ------------------------------------------------------------------------------
SAMPLE_AT = 22.5e-9     # just before ph1 falls
RESIDUE_AT = 47.5e-9    # just before ph2 falls
CODE_AT = 10e-9         # in the next period's ph1, after ph2 fall registered it
CM_LIMIT = 5e-3

# ------------------------------------------------------------------------------
# Memory block
# ------------------------------------------------------------------------------
# A level of the memory block that follows one of these inputs is a test of
# that predecessor class.
PREDECESSORS = {"low": -0.48, "zero": 0.0, "high": 0.48}
LEVEL_TOLERANCE = 1e-3


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def read_record(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise RecordError(f"{path}: first line is not a header starting with time")
        names = [name.lower() for name in header]
        missing = [name for name in columns if name not in names]
        if missing:
            raise RecordError(f"{path}: missing columns {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: unreadable line ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise RecordError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def run_file(given, name):
    """The file that the run wrote in SIGNOFF_DIR, or the one given."""
    if given:
        return given
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set and no file was given")
    return os.path.join(folder, name)


def supply_volts(given):
    """The corner's rail: the value given, or SIGNOFF_VDD; None if neither."""
    supply = given or os.environ.get("SIGNOFF_VDD")
    return float(supply) if supply else None


def value_at(record, name, time):
    times = record["time"]
    if time < times[0] or time > times[-1]:
        raise RecordError(f"{name} wanted at {time * 1e9:.2f} ns, outside the record")
    return float(np.interp(time, times, record[name]))


def code_of(code1, code0, high):
    bits = []
    for value in (code1, code0):
        if value > 0.9 * high:
            bits.append(1)
        elif value < 0.1 * high:
            bits.append(0)
        else:
            raise RecordError(f"code bit at {value:.3f} V is not a logic level")
    code = 2 * bits[0] + bits[1]
    if code == 3:
        raise RecordError("code 11 is not a 1.5-bit code")
    return code - 1


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def common_mode_at(record, time):
    """Output common mode minus vcm at one instant."""
    return value_at(record, "vocm", time) - value_at(record, "vcm", time)


def levels(record, period, prelude, count, vdd):
    rows = []
    for index in range(count):
        start = (prelude + index) * period
        rows.append({
            "vin": value_at(record, "vin", start + SAMPLE_AT),
            "vres": value_at(record, "vres", start + RESIDUE_AT),
            "vref": value_at(record, "vref", start + RESIDUE_AT),
            "cm": common_mode_at(record, start + RESIDUE_AT),
            "d": code_of(value_at(record, "code1", start + period + CODE_AT),
                         value_at(record, "code0", start + period + CODE_AT), vdd),
        })
    return rows


def power_mw(record, start, stop, vdd):
    """Mean supply power over whole periods of a uniformly sampled record."""
    times = record["time"]
    inside = (times >= start) & (times < stop)
    if stop > times[-1] or np.count_nonzero(inside) < 10:
        raise RecordError("the record does not cover the staircase for power")
    steps = np.diff(times[inside])
    if np.ptp(steps) > 1e-3 * np.mean(steps):
        raise RecordError("the record is not uniformly sampled")
    return -float(np.mean(record["ivdd"][inside])) * vdd * 1e3


def check_prelude(settle):
    """Refuses a record whose output common mode ends the prelude off vcm."""
    if abs(settle[-1]) > CM_LIMIT:
        raise RecordError(f"output common mode {settle[-1] * 1e3:.2f} mV from vcm "
                          "at the end of the prelude")


def cm_worst_mv(rows):
    """Largest distance of the output common mode from vcm over the levels."""
    return max(abs(row["cm"]) for row in rows) * 1e3


def prelude_cm(record, period, prelude):
    settle = []
    for cycle in range(prelude):
        time = cycle * period + RESIDUE_AT
        settle.append(common_mode_at(record, time))
    return settle


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_error_pct(rows, minimum_levels=3):
    worst = None
    for d in (-1, 0, 1):
        group = [row for row in rows if row["d"] == d]
        if len(group) < minimum_levels:
            raise RecordError(f"only {len(group)} levels decided D = {d:+d}")
        vin = np.array([row["vin"] for row in group])
        vres = np.array([row["vres"] for row in group])
        slope = np.polyfit(vin, vres, 1)[0]
        error = abs(slope / 2.0 - 1.0) * 100.0
        if worst is None or error > worst:
            worst = error
    return worst


def memory_classes(rows, first):
    """Test rows of the memory block by predecessor class.

    rows holds every level in order and the memory block starts at index
    first. Each class must hold the same test levels, each exactly once.
    """
    if not 0 < first < len(rows):
        raise RecordError(f"no memory block after level {first}")
    classes = {name: [] for name in PREDECESSORS}
    for index in range(first, len(rows)):
        before = rows[index - 1]["vin"]
        for name, level in PREDECESSORS.items():
            if abs(before - level) < LEVEL_TOLERANCE:
                classes[name].append(rows[index])
    expected = None
    for name, group in classes.items():
        found = sorted(round(row["vin"] * 1e3) for row in group)
        if not found:
            raise RecordError(f"no test level follows the {name} predecessor")
        if len(set(found)) != len(found):
            raise RecordError(f"a test level follows the {name} predecessor twice")
        if expected is None:
            expected = found
        elif found != expected:
            raise RecordError(f"the {name} predecessor precedes other test levels")
    return classes


def residue_memory_mv(classes):
    """Largest spread of one test level's residue over its predecessor classes."""
    by_level = {}
    for group in classes.values():
        for row in group:
            by_level.setdefault(round(row["vin"] * 1e3), []).append(row["vres"])
    return max(max(values) - min(values) for values in by_level.values()) * 1e3


def transfer_figures(rows, ascending):
    """Gain error of the ascending block and of each predecessor class, the
    worst of them, the residue memory and the worst input error.

    rows holds the ascending block (its first ascending rows) and then the
    memory block.
    """
    classes = memory_classes(rows, ascending)
    found = {"gain_error_ascending_pct": gain_error_pct(rows[:ascending])}
    for name, group in classes.items():
        found[f"gain_error_after_{name}_pct"] = gain_error_pct(group)
    found["gain_error_pct"] = max(found.values())
    found["residue_memory_mv"] = residue_memory_mv(classes)
    found["input_error_mv"] = input_error_mv(rows)
    return found


def input_error_mv(rows):
    worst = 0.0
    for row in rows:
        vref = row["vref"]
        vres = min(max(row["vres"], -vref), vref)
        rebuilt = (row["d"] * vref + vres) / 2.0
        worst = max(worst, abs(rebuilt - row["vin"]))
    return worst * 1e3


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=None)
    parser.add_argument("--period", type=float, default=50e-9)
    parser.add_argument("--prelude", type=int, required=True)
    parser.add_argument("--levels", type=int, required=True,
                        help="levels of the ascending block")
    parser.add_argument("--memory", type=int, required=True,
                        help="levels of the memory block that follows it")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = supply_volts(arguments.vdd)
    if vdd is None:
        print("transfer_post: no supply given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    try:
        record = read_record(run_file(arguments.record, "transfer.dat"))
        settle = prelude_cm(record, arguments.period, arguments.prelude)
        count = arguments.levels + arguments.memory
        rows = levels(record, arguments.period, arguments.prelude, count, vdd)
        for cycle, error in enumerate(settle):
            print(f"prelude {cycle:3d} {error * 1e3:9.3f}")
        for index, row in enumerate(rows):
            block = "level" if index < arguments.levels else "memory"
            print(f"{block} {row['vin'] * 1e3:9.3f} {row['d']:+d} {row['vres'] * 1e3:9.3f}")
        check_prelude(settle)
        found = transfer_figures(rows, arguments.levels)
        power = power_mw(record, arguments.prelude * arguments.period,
                         (arguments.prelude + count) * arguments.period, vdd)
    except RecordError as error:
        print(f"transfer_post: {error}", file=sys.stderr)
        return 1

    print(f"cm_error_mv = {abs(settle[-1]) * 1e3:.3f}")
    print(f"cm_worst_mv = {cm_worst_mv(rows):.3f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    print(f"power_mw = {power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
