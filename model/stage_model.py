# ==============================================================================
# stage_model.py              Residue error and noise model of the stage
# ==============================================================================
"""Residue gain error and input noise of the 1.5-bit stage from block figures.

The parameters of one corner come from model/bench.py as a JSON file. The
residue is the charge balance of both sides at the amplifier's static gain,
times the fraction that a two-pole, slew-limited loop settles within the
amplification time. Phase 2 starts from the fraction of the previous residue
that the output still holds, so the levels run in order. The output slews
until its error falls to the loop's linear range, then settles as the closed
loop's step response, which is taken from the loop gain measured at the
corner. The noise is the sampled kT/C of phase 1 plus the amplifier's noise
integrated over the closed loop's noise bandwidth.
"""

import json
import math
import os
import sys

import numpy as np
from scipy import special

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import transfer_post  # noqa: E402

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Every key is required and every value must be a finite number. Capacitors are
# per side (p, n) and per role: cf, the flip capacitor; cs_a and cs_b, the DAC
# halves that follow the lower and the upper comparator.

SCALARS = (
    "temp_c",             # C
    "loop_gain",          # beta A0, V/V
    "loop_ugf_hz",
    "phase_margin_deg",
    "feedback_factor",    # beta
    "slew_rate_v_per_s",  # differential output
    "amplification_s",    # amplification time less the non-overlap
    "vref_v",             # differential reference
    "amp_noise_v2_per_hz",  # amplifier input noise density, differential
    "held_fraction",      # of the previous residue, at the start of phase 2
)
CAPACITORS = ("cf", "cs_a", "cs_b")
SIDES = ("p", "n")


def check_parameters(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("parameters are not a table")
    for key in SCALARS:
        if key not in parameters:
            raise ModelError(f"parameter {key} is missing")
        value = parameters[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {key} = {value!r} is not a finite number")
    for key in ("loop_gain", "loop_ugf_hz", "feedback_factor", "slew_rate_v_per_s",
                "amplification_s", "vref_v"):
        if parameters[key] <= 0:
            raise ModelError(f"parameter {key} must be positive")
    if not 0 < parameters["phase_margin_deg"] < 180:
        raise ModelError("phase margin must lie between 0 and 180 degrees")
    if parameters["feedback_factor"] >= 1:
        raise ModelError("feedback factor must be below 1")
    if parameters["amp_noise_v2_per_hz"] < 0:
        raise ModelError("amplifier noise density must not be negative")
    if not -1 < parameters["held_fraction"] < 1:
        raise ModelError("held fraction must lie between -1 and 1")
    loop = parameters.get("loop")
    if not isinstance(loop, dict) or set(loop) != {"frequency_hz", "real", "imag"}:
        raise ModelError("parameter loop must hold frequency_hz, real and imag")
    try:
        table = np.array([loop["frequency_hz"], loop["real"], loop["imag"]], dtype=float)
    except (TypeError, ValueError):
        raise ModelError("the loop table is not numeric") from None
    if table.ndim != 2 or table.shape[1] < 20 or not np.all(np.isfinite(table)):
        raise ModelError("the loop table needs at least 20 finite points")
    if np.any(np.diff(table[0]) <= 0) or table[0, 0] <= 0:
        raise ModelError("loop frequencies must rise from above zero")
    capacitors = parameters.get("capacitors")
    if not isinstance(capacitors, dict):
        raise ModelError("parameter capacitors is missing")
    for side in SIDES:
        group = capacitors.get(side)
        if not isinstance(group, dict):
            raise ModelError(f"capacitors of side {side} are missing")
        for role in CAPACITORS:
            value = group.get(role)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise ModelError(f"capacitor {side}.{role} = {value!r} is not a capacitance")
        if group["cf"] <= 0:
            raise ModelError(f"side {side} has no flip capacitor")
    return parameters


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    return check_parameters(parameters)


# ------------------------------------------------------------------------------
# Static residue
# ------------------------------------------------------------------------------

def static_error(loop_gain):
    """Gain lost to a finite loop gain: Vout = ideal (1 - 1 / (1 + beta A0))."""
    return 1.0 / (1.0 + loop_gain)


def parasitic_capacitance(parameters):
    """X-node capacitance that makes the measured beta = Cf / (Cs + Cf + Cx)."""
    caps = parameters["capacitors"]
    cf = np.mean([caps[side]["cf"] for side in SIDES])
    cs = np.mean([caps[side]["cs_a"] + caps[side]["cs_b"] for side in SIDES])
    return max(cf / parameters["feedback_factor"] - cs - cf, 0.0)


def dac_levels(d, vrefp, vrefn):
    """Bottom-plate levels of half a and half b on the p side for D = -1, 0, +1.

    Half a follows the lower comparator and half b the upper one, so D = 0 puts
    half a on vrefp and half b on vrefn.
    """
    lower_high = d >= 0
    upper_high = d >= 1
    return (vrefp if lower_high else vrefn), (vrefp if upper_high else vrefn)


def static_residue(vin, d, parameters, amp_gain=None):
    """Differential residue from charge balance at both X nodes.

    Phase 1 samples the input on Cs and Cf with X at its own level. In phase 2
    the DAC halves go to the references, Cf closes round the amplifier, the
    amplifier sets vop - von = A (vxn - vxp) and the CMFB holds the outputs'
    mean. Levels are relative to the common mode, which drops out.
    """
    caps = parameters["capacitors"]
    if amp_gain is None:
        amp_gain = parameters["loop_gain"] / parameters["feedback_factor"]
    cx = parasitic_capacitance(parameters)
    half = parameters["vref_v"] / 2.0
    inputs = {"p": vin / 2.0, "n": -vin / 2.0}
    plates = {"p": dac_levels(d, half, -half), "n": dac_levels(d, -half, half)}

    # unknowns vxp, vxn, vop, von
    matrix = np.zeros((4, 4))
    rhs = np.zeros(4)
    for row, side in enumerate(SIDES):
        cf, cs_a, cs_b = (caps[side][role] for role in CAPACITORS)
        sampled = -(cs_a + cs_b + cf) * inputs[side]
        level_a, level_b = plates[side]
        matrix[row, row] = cs_a + cs_b + cf + cx
        matrix[row, 2 + row] = -cf
        rhs[row] = sampled + cs_a * level_a + cs_b * level_b
    matrix[2] = [amp_gain, -amp_gain, 1.0, -1.0]
    matrix[3] = [0.0, 0.0, 1.0, 1.0]
    vxp, vxn, vop, von = np.linalg.solve(matrix, rhs)
    return vop - von


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def closed_loop(parameters):
    """Frequencies and T / (1 + T) of the measured loop, unity at DC."""
    loop = parameters["loop"]
    frequency = np.asarray(loop["frequency_hz"], dtype=float)
    gain = np.asarray(loop["real"], dtype=float) + 1j * np.asarray(loop["imag"], dtype=float)
    closed = gain / (1 + gain)
    return frequency, closed / closed[0]


class StepResponse:
    """Closed-loop unit step response of the measured loop, by time.

    For a stable, causal H, s(t) = (2/pi) integral of Re H(w) sin(wt)/w dw from
    zero. Below the lowest measured frequency H is taken as 1, which adds
    (2/pi) Si(w0 t); above the highest it is taken as 0. The frequency grid is
    built once and each time is integrated once.
    """

    def __init__(self, parameters):
        frequency, closed = closed_loop(parameters)
        grid = np.geomspace(frequency[0], frequency[-1], 50001)
        self.real = np.interp(np.log(grid), np.log(frequency), closed.real)
        self.omega = 2 * np.pi * grid
        self.log_step = np.diff(np.log(grid))
        self.known = {}

    def at(self, time):
        if time not in self.known:
            integrand = self.real * np.sin(self.omega * time)
            body = np.sum((integrand[1:] + integrand[:-1]) / 2 * self.log_step)
            self.known[time] = 2 / np.pi * (body + special.sici(self.omega[0] * time)[0])
        return self.known[time]

    def __call__(self, times):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        return np.array([self.at(float(time)) for time in times])


def step_response(parameters, times):
    """Closed-loop unit step response at each time."""
    return StepResponse(parameters)(times)


def linear_range(parameters):
    """Error below which the loop no longer asks for more than the slew rate."""
    return parameters["slew_rate_v_per_s"] / (2 * np.pi * parameters["loop_ugf_hz"])


def settling_error(steps, parameters, response=None):
    """Output short of the end of each step at the end of the amplification time.

    A step larger than the linear range slews for (|V| - Vlin) / SR and leaves
    Vlin to settle linearly over the time that remains; a smaller step settles
    linearly over the whole time. From rest, the step is the target itself.
    """
    steps = np.atleast_1d(np.asarray(steps, dtype=float))
    amplification = parameters["amplification_s"]
    limit = linear_range(parameters)
    size = np.abs(steps)
    slewing = np.maximum(size - limit, 0.0) / parameters["slew_rate_v_per_s"]
    if np.any(slewing >= amplification):
        raise ModelError("the output is still slewing when the amplification ends")
    remaining = np.minimum(size, limit)

    # Round the times so that levels that do not slew share one integral.
    times = np.round(amplification - slewing, 15)
    if response is None:
        response = StepResponse(parameters)
    return np.sign(steps) * remaining * (1 - response(times))


# ------------------------------------------------------------------------------
# Transfer and gain error
# ------------------------------------------------------------------------------

def decision(vin, vref):
    """Ideal 1.5-bit decision, thresholds at plus and minus vref / 4."""
    if vin > vref / 4.0:
        return 1
    if vin < -vref / 4.0:
        return -1
    return 0


def transfer(levels, parameters):
    """Settled residue of each level in the order given.

    Phase 2 starts from held_fraction times the previous level's settled
    residue, so the loop steps from there to the static residue. The first
    level follows a residue of zero.
    """
    vref = parameters["vref_v"]
    held = parameters["held_fraction"]
    response = StepResponse(parameters)
    rows = []
    previous = 0.0
    for vin in levels:
        d = decision(vin, vref)
        value = static_residue(vin, d, parameters)
        error = settling_error([value - held * previous], parameters, response)[0]
        previous = value - error
        rows.append({"vin": vin, "d": d, "vres": previous, "vref": vref})
    return rows


def gain_error_pct(rows):
    """Worst slope error over the three regions, as the transfer bench fits it."""
    try:
        return transfer_post.gain_error_pct(rows)
    except transfer_post.RecordError as error:
        raise ModelError(str(error)) from None


def transfer_figures(rows, ascending):
    """The transfer bench's figures of an ascending block and its memory block."""
    try:
        return transfer_post.transfer_figures(rows, ascending)
    except transfer_post.RecordError as error:
        raise ModelError(f"model transfer: {error}") from None


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def closed_loop_noise_bandwidth(parameters):
    """Noise bandwidth (Hz) of the measured closed loop, from DC."""
    frequency, closed = closed_loop(parameters)
    power = np.abs(closed) ** 2
    return float(frequency[0] + np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))


def input_noise_vrms(parameters):
    """Input-referred noise: phase-1 kT/C and the amplifier's phase-2 noise.

    Each side samples kT/(Cs + Cf) in phase 1, so the differential input gets
    2kT/(Cs + Cf). In phase 2 the amplifier's input noise reaches the output
    as S/beta^2 over the closed loop's noise bandwidth and is referred back
    through the residue gain (Cs + Cf)/Cf.
    """
    caps = parameters["capacitors"]
    kelvin = parameters["temp_c"] + 273.15
    sampling = np.mean([caps[side]["cf"] + caps[side]["cs_a"] + caps[side]["cs_b"]
                        for side in SIDES])
    cf = np.mean([caps[side]["cf"] for side in SIDES])
    gain = sampling / cf
    phase1 = 2.0 * BOLTZMANN * kelvin / sampling
    output = parameters["amp_noise_v2_per_hz"] / parameters["feedback_factor"] ** 2 \
        * closed_loop_noise_bandwidth(parameters)
    return math.sqrt(phase1 + output / gain ** 2)


# ------------------------------------------------------------------------------
# Records too long for the benches
# ------------------------------------------------------------------------------

def uniform_levels(count, vref):
    """count input levels evenly across full scale, ends half a step inside."""
    step = vref * 2.0 / count
    return [-vref + step * (index + 0.5) for index in range(count)]
