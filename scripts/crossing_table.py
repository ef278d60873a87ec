#!/usr/bin/env python3
# ==============================================================================
# crossing_table.py           Crossing figures as a reStructuredText table
# ==============================================================================
"""Reads the run folders of `make crossings` and prints the figures of each
bench at each crossing as a list-table. A figure that a run did not print is
shown as 'none'."""

import argparse
import os
import re
import sys

FIGURES = [
    ("startup", "settle_us", "bias_startup", "us"),
    ("biasloop", "phase_margin_deg", "bias_phase_margin", "deg"),
    ("loop", "ugf_mhz", "loop_ugf", "MHz"),
    ("loop", "phase_margin_deg", "phase_margin", "deg"),
    ("cmloop", "ugf_mhz", "cm_ugf", "MHz"),
    ("cmloop", "phase_margin_deg", "cm_phase_margin", "deg"),
    ("cmstart", "settle_periods", "cm_startup", "periods"),
    ("threshold", "high_error_mv", "threshold_high, nominal", "mV"),
    ("threshold", "low_error_mv", "threshold_low, nominal", "mV"),
    ("stress", "stress_mv", "sampler_stress", "mV"),
    ("transfer", "gain_error_pct", "gain_error", "%"),
    ("transfer", "residue_memory_mv", "residue_memory", "mV"),
    ("transfer", "input_error_mv", "function_corners", "mV"),
]
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    found = {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path) as handle:
                for line in handle:
                    match = LINE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
    return found


def table(root, corners):
    rows = []
    for bench, figure, row, unit in FIGURES:
        cells = []
        for corner in corners:
            value = figures(os.path.join(root, bench, corner)).get(figure)
            cells.append("none" if value is None else f"{value:.4g}")
        rows.append([row, unit] + cells)
    lines = [".. Written by scripts/crossing_table.py from the run folders of make crossings.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - unit"] + [f"     - {corner}" for corner in corners]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", help="the spec folder of the crossing run")
    parser.add_argument("corners", help="crossing names, with commas between them")
    arguments = parser.parse_args(argv)
    if not os.path.isdir(arguments.root):
        print(f"crossing_table: no folder {arguments.root}", file=sys.stderr)
        return 1
    sys.stdout.write(table(arguments.root, arguments.corners.split(",")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
