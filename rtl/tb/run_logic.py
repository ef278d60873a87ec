#!/usr/bin/env python3
# ==============================================================================
# run_logic.py   Logic testbench on the RTL and the netlist
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "rtl", "tb", "stage_logic_tb.sv")
RTL = os.path.join(ROOT, "rtl", "stage_logic.sv")
NETLIST = os.path.join(ROOT, "build", "logic", "stage_logic.v")
CELL_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")

# Zero-delay functional cell models, so outputs settle within the step
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY="]

COUNTS = ("checks", "mismatches", "gaps", "reset_checks", "unknown_outputs")
END_LINE = "end of stage_logic_tb"
DIAGNOSTICS = ("MISMATCH ", "UNKNOWN ")
COUNT_LINE = re.compile(r"^([a-z_]+) = (0|[1-9][0-9]*)$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def parse(text):
    """Counts of one bench run. Every line must be a count, a diagnostic or the end line."""
    counts = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(DIAGNOSTICS):
            continue
        if ended:
            raise BenchError(f"line {number} follows the end line: {line!r}")
        if line == END_LINE:
            ended = True
            continue
        match = COUNT_LINE.match(line)
        if not match or match.group(1) not in COUNTS:
            raise BenchError(f"line {number} is not a count of the bench: {line!r}")
        name = match.group(1)
        if name in counts:
            raise BenchError(f"line {number} repeats the count {name}")
        counts[name] = int(match.group(2))

    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise BenchError("count missing: " + ", ".join(missing))
    if not ended:
        raise BenchError("the bench did not reach its end")
    if counts["checks"] == 0 or counts["reset_checks"] == 0:
        raise BenchError("the bench checked nothing")
    return counts


def figures(runs):
    """logic.failures and logic.unknown_outputs over every run."""
    failures = sum(counts["mismatches"] + counts["gaps"] for counts in runs.values())
    unknown = sum(counts["unknown_outputs"] for counts in runs.values())
    return failures, unknown


# ------------------------------------------------------------------------------
# Compile and simulate
# ------------------------------------------------------------------------------

def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error.strerror}")
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def simulate(name, sources, defines, folder):
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"{name}: {path} is missing")

    # A compiler warning fails the run too, because the bench compiles clean.
    image = os.path.join(folder, f"{name}.vvp")
    result = run_tool(["iverilog", "-g2012", *defines, "-o", image, *sources], folder, f"{name}_compile.log")
    if result.returncode != 0 or result.stdout.strip() or result.stderr.strip():
        raise BenchError(f"{name}: iverilog failed (exit {result.returncode}):\n{result.stdout}{result.stderr}")

    result = run_tool(["vvp", "-n", image], folder, f"{name}_sim.log")
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{name}: vvp failed (exit {result.returncode}):\n{result.stderr}")
    for line in result.stdout.splitlines():
        if line.startswith(DIAGNOSTICS):
            print(f"{name}: {line}", file=sys.stderr)
    try:
        return parse(result.stdout)
    except BenchError as error:
        raise BenchError(f"{name}: {error}")


def run_all(folder, netlist):
    if os.path.isfile(netlist) and os.path.getmtime(netlist) < os.path.getmtime(RTL):
        print(f"note: {netlist} is older than the RTL, and make logic renews it", file=sys.stderr)

    models = [os.path.join(CELL_MODELS, "primitives.v"), os.path.join(CELL_MODELS, "sky130_fd_sc_hd.v")]
    runs = {
        "rtl":     simulate("rtl", [BENCH, RTL], [], folder),
        "netlist": simulate("netlist", [BENCH, netlist, *models], NETLIST_DEFINES, folder),
    }
    for name, counts in runs.items():
        summary = ", ".join(f"{key} {counts[key]}" for key in COUNTS)
        print(f"{name}: {summary}", file=sys.stderr)
    return runs


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stage logic testbench on the RTL and the netlist.")
    parser.add_argument("--netlist", default=NETLIST, help="synthesised netlist (make logic)")
    args = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            folder = os.path.abspath(folder)
            os.makedirs(folder, exist_ok=True)
            runs = run_all(folder, os.path.abspath(args.netlist))
        else:
            with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
                runs = run_all(scratch, os.path.abspath(args.netlist))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    failures, unknown = figures(runs)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
