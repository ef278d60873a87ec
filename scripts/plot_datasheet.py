#!/usr/bin/env python3
# ==============================================================================
# plot_datasheet.py           Loop gain, start-up and threshold spread plots
# ==============================================================================
"""Draws the loop gain, the bias start-up and the threshold spread of the stage
at every corner from the run folders of a sign-off run."""

import argparse
import os
import re
import sys

import numpy

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# ------------------------------------------------------------------------------
# Run layout
# ------------------------------------------------------------------------------

CORNERS      = ("tt", "slow", "fast")
COLOURS      = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
LOOP_COLUMNS = ["frequency", "loop_re", "loop_im", "amp_re", "amp_im"]
RAMP_COLUMNS = ["time", "isense", "v(vdd)"]

# Printed figure and nominal trip point (mV) of each comparator
TRIPS = {
    "upper": ("high_error_mv", 125.0),
    "lower": ("low_error_mv", -125.0),
}
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MissingData(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of numbers under a header line that must name exactly the columns."""
    if not os.path.isfile(path):
        raise MissingData(f"no file {path}")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines or lines[0].split() != columns:
        raise MissingData(f"{path}: header is not '{' '.join(columns)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(numpy.isfinite(values)):
            raise MissingData(f"{path}:{number}: unreadable row '{line.strip()}'")
        rows.append(values)
    if len(rows) < 2:
        raise MissingData(f"{path}: fewer than two rows")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MissingData(f"{path}: {columns[0]} does not rise")
    return table


def read_loop(path):
    """Frequency (Hz), loop gain (dB) and its unwrapped phase (deg)."""
    table = read_table(path, LOOP_COLUMNS)
    loop = table[:, 1] + 1j * table[:, 2]
    if numpy.any(loop == 0):
        raise MissingData(f"{path}: loop gain of zero")
    gain_db = 20 * numpy.log10(numpy.abs(loop))
    phase_deg = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    return table[:, 0], gain_db, phase_deg


def read_ramp(path):
    """Time (us), supply current (uA) and rail (V) of the start-up transient."""
    table = read_table(path, RAMP_COLUMNS)
    return table[:, 0] * 1e6, table[:, 1], table[:, 2]


def read_trips(path):
    """Upper and lower trip points (mV) from one threshold log."""
    if not os.path.isfile(path):
        raise MissingData(f"no file {path}")
    with open(path) as handle:
        text = handle.read()
    trips = {}
    for side, (name, nominal) in TRIPS.items():
        found = re.findall(rf"^\s*{name}\b(.*)$", text, re.MULTILINE)
        if len(found) != 1:
            raise MissingData(f"{path}: {len(found)} lines of {name}, not one")
        value = re.fullmatch(rf"\s*=\s*({NUMBER})\s*", found[0])
        if not value:
            raise MissingData(f"{path}: unreadable line '{name}{found[0]}'")
        trips[side] = nominal + float(value.group(1))
    return trips["upper"], trips["lower"]


def sample_folders(folder, corner):
    """Sample run folders of one corner, which must be numbered 1 to N."""
    if not os.path.isdir(folder):
        raise MissingData(f"no folder {folder}")
    numbers = {}
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if match and match.group(1) == corner:
            numbers[int(match.group(2))] = os.path.join(folder, name)
    if not numbers:
        raise MissingData(f"no {corner}_sample_N folder in {folder}")
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise MissingData(f"{folder}: {corner} samples are not numbered 1 to {len(numbers)}")
    return [numbers[number] for number in sorted(numbers)]


def read_run(root):
    """Every curve of every corner, before anything is drawn."""
    if not os.path.isdir(root):
        raise MissingData(f"no folder {root}")
    loops, ramps, trips = {}, {}, {}
    for corner in CORNERS:
        loops[corner] = read_loop(os.path.join(root, "model", corner, "model_loop.dat"))
        ramps[corner] = read_ramp(os.path.join(root, "startup", corner, "startup.dat"))
        logs = [os.path.join(folder, "run.log")
                for folder in sample_folders(os.path.join(root, "threshold"), corner)]
        trips[corner] = numpy.array([read_trips(log) for log in logs])
    return loops, ramps, trips


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_loop(loops, path):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    for corner, (frequency, gain_db, phase_deg) in loops.items():
        gain.semilogx(frequency, gain_db, color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, phase_deg, color=COLOURS[corner], label=corner)
    gain.axhline(0, color="grey", lw=0.5)
    phase.axhline(-180, color="grey", lw=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("Loop gain of the amplification phase")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_ramp(ramps, path):
    figure, (current, rail) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [2, 1]})
    for corner, (time_us, current_ua, rail_v) in ramps.items():
        current.plot(time_us, current_ua, color=COLOURS[corner], label=corner)
        rail.plot(time_us, rail_v, color=COLOURS[corner], label=corner)
    current.set_ylabel("core current (uA)")
    current.set_title("Bias start-up on a 1 us rail ramp")
    current.legend(fontsize=8)
    rail.set_ylabel("rail (V)")
    rail.set_xlabel("time (us)")
    for axes in (current, rail):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_trips(trips, path):
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 3.4), dpi=100)
    for column, (panel, (side, (_, nominal))) in enumerate(zip(panels, TRIPS.items())):
        for place, (corner, points) in enumerate(trips.items()):
            values = points[:, column]

            # spread the samples evenly across the strip, in run order
            offsets = numpy.linspace(-0.2, 0.2, len(values)) if len(values) > 1 else [0.0]
            panel.plot(place + numpy.asarray(offsets), values, "o", ms=3, alpha=0.7,
                       color=COLOURS[corner])
            panel.plot([place - 0.3, place + 0.3], [values.mean()] * 2, color="black", lw=1)
        panel.axhline(nominal, color="grey", lw=0.5, ls=":")
        panel.set_xticks(range(len(trips)))
        panel.set_xticklabels([f"{corner}\n{len(points)} samples" for corner, points in trips.items()],
                              fontsize=8)
        panel.set_xlim(-0.6, len(trips) - 0.4)
        panel.set_ylabel("trip point (mV)")
        panel.set_title(f"{side.capitalize()} comparator, nominal {nominal:+.0f} mV", fontsize=10)
        panel.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("root", nargs="?", default="build/signoff/stage/spec",
                        help="the spec folder of the sign-off run")
    parser.add_argument("--out", default="build/plots", help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        loops, ramps, trips = read_run(arguments.root)
    except MissingData as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    plot_loop(loops, os.path.join(arguments.out, "loop_gain.png"))
    plot_ramp(ramps, os.path.join(arguments.out, "bias_startup.png"))
    plot_trips(trips, os.path.join(arguments.out, "threshold_spread.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
