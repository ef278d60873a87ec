#!/usr/bin/env python3
# ==============================================================================
# cmstart_post.py             Periods until the output common mode settles
# ==============================================================================
"""Counts the periods after the rail is up until the output common mode stays
within 5 mV of vcm at the end of every amplification phase."""

import argparse
import sys

from transfer_post import CM_LIMIT, RecordError, prelude_cm, read_record, run_file


def settle_periods(errors, first, limit=CM_LIMIT):
    """Periods from `first` until every later error stays within `limit`."""
    if first >= len(errors):
        raise RecordError("the record ends before the rail is up")
    outside = [index for index in range(first, len(errors)) if abs(errors[index]) > limit]
    if not outside:
        return 0
    if outside[-1] == len(errors) - 1:
        raise RecordError(f"output common mode still {errors[-1] * 1e3:.1f} mV from vcm "
                          "at the end of the record")
    return outside[-1] + 1 - first


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--record", default=None)
    parser.add_argument("--period", type=float, default=50e-9)
    parser.add_argument("--rail-up", type=float, default=1e-6)
    parser.add_argument("--periods", type=int, required=True)
    arguments = parser.parse_args(argv)

    try:
        record = read_record(run_file(arguments.record, "cmstart.dat"))
        errors = prelude_cm(record, arguments.period, arguments.periods)
        first = int(round(arguments.rail_up / arguments.period))
        for cycle, error in enumerate(errors):
            print(f"period {cycle:3d} {error * 1e3:9.3f}")
        periods = settle_periods(errors, first)
    except RecordError as error:
        print(f"cmstart_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_periods = {periods}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
