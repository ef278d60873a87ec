#!/usr/bin/env python3
# ==============================================================================
# noise_post.py               Input noise estimate with sampled kT/C
# ==============================================================================
"""Adds the sampled kT/C to the amplifier noise that benches/noise.sp prints.

ngspice has no periodic noise analysis, so the figure is an estimate: the .noise
output of the static amplification circuit, referred to the input by the
residue gain, summed in power with the differential kT/C of the sampling caps.
"""

import argparse
import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
FIGURE = re.compile(r"^\s*amp_output_vrms\s*=\s*([-+0-9.eE]+)\s*$")


class NoiseError(Exception):
    pass


def sampled_ktc_vrms(temp_c, capacitance):
    """Differential kT/C of two sides, each sampling on `capacitance`."""
    if capacitance <= 0:
        raise NoiseError("sampling capacitance must be positive")
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(2.0 * BOLTZMANN * kelvin / capacitance)


def input_noise_vrms(output_vrms, gain, temp_c, capacitance):
    if gain <= 0:
        raise NoiseError("residue gain must be positive")
    if not math.isfinite(output_vrms) or output_vrms < 0:
        raise NoiseError(f"amplifier output noise {output_vrms} is not a noise voltage")
    amplifier = output_vrms / gain
    return math.hypot(amplifier, sampled_ktc_vrms(temp_c, capacitance))


def read_output_noise(log_path):
    if not os.path.isfile(log_path):
        raise NoiseError(f"no log at {log_path}")
    values = []
    with open(log_path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                values.append(float(match.group(1)))
    if len(values) != 1:
        raise NoiseError(f"{log_path}: expected one amp_output_vrms line, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--log", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--gain", type=float, default=2.0)
    parser.add_argument("--capacitance", type=float, default=1.0e-12)
    arguments = parser.parse_args(argv)

    log_path = arguments.log
    if log_path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("noise_post: SIGNOFF_DIR is not set and no --log given", file=sys.stderr)
            return 2
        log_path = os.path.join(folder, "run.log")
    temp = arguments.temp
    if temp is None:
        if "SIGNOFF_TEMP" not in os.environ:
            print("noise_post: no temperature (SIGNOFF_TEMP or --temp)", file=sys.stderr)
            return 2
        temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        output = read_output_noise(log_path)
        total = input_noise_vrms(output, arguments.gain, temp, arguments.capacitance)
        ktc = sampled_ktc_vrms(temp, arguments.capacitance)
    except NoiseError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    print(f"ktc_uvrms = {ktc * 1e6:.2f}")
    print(f"amp_input_uvrms = {output / arguments.gain * 1e6:.2f}")
    print(f"input_uvrms = {total * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
