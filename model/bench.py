#!/usr/bin/env python3
# ==============================================================================
# bench.py                    Model parameters from the corner's netlists
# ==============================================================================
"""Simulates the amplification phase and the stage at one corner, fills the model.

Runs from the project root as a sign-off command bench: the corner's header
and cells come from SIGNOFF_HEADER and SIGNOFF_NETLIST, and every file goes to
SIGNOFF_DIR. The capacitors are read from the sampler and CMFB cells of that
netlist and valued by the kit at the corner; benches/model.sp gives the loop,
the amplifier noise and the slew rate; benches/transfer.sp gives the stage's
own residue, which the model is held to over the same sequence of levels, and
the fraction of the previous residue that the output holds into phase 2.
"""

import json
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stage_model  # noqa: E402
import transfer_post  # noqa: E402

# ------------------------------------------------------------------------------
# Clock and levels of the transfer bench
# ------------------------------------------------------------------------------
PERIOD = 50e-9
NON_OVERLAP = 2e-9
PRELUDE = 16
LEVELS = 25
MEMORY = 45
VREF = 0.5
PHASE2_AT = 25e-9     # ph2 rises

# held-fraction fit
FIT_LEVELS = 10
FIT_FLOOR = 10e-3     # V, below it a previous residue counts as zero

MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise BenchError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def tokens(line):
    """Words of a SPICE line; quotes, braces and parentheses keep their spaces."""
    words = []
    current = ""
    depth = 0
    quote = None
    for character in line:
        if quote:
            quote = None if character == quote else quote
        elif character in "'\"":
            quote = character
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
            continue
        current += character
    if quote or depth:
        raise BenchError(f"unbalanced quote or bracket in: {line}")
    if current:
        words.append(current)
    return words


def subcircuits(text):
    """{name: (ports, [(instance, nets, master, parameters)])} of every .subckt."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f".subckt {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends with no open .subckt")
            current = None
        elif current is not None and keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value.strip("'\"")
            if len(positional) < 2:
                raise BenchError(f"instance {words[0]} has no master")
            found[current][1].append((words[0], positional[:-1], positional[-1], parameters))
    if current is not None:
        raise BenchError(f".subckt {current} is not closed")
    return found


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise BenchError(f"{text!r} is not a number") from None
    return value * scale.get(match.group(2), 1.0)


def mim_size(instance, parameters):
    try:
        width = number(parameters["w"])
        length = number(parameters["l"])
    except KeyError:
        raise BenchError(f"{instance} has no W or L") from None
    count = number(parameters.get("mf", "1")) * number(parameters.get("m", "1"))
    return (width, length), count


def switched_to(net, devices, targets):
    """Gates of the MOS switches that join net to one of targets."""
    gates = []
    for _, nets, master, _ in devices:
        if not master.startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")) or len(nets) != 4:
            continue
        drain, gate, source, _ = nets
        if (drain == net and source in targets) or (source == net and drain in targets):
            gates.append(gate)
    return gates


def sampler_capacitors(cells):
    """Sizes of Cf and the DAC halves of each side, found by what each plate switches to.

    A plate switched to the side's output is Cf. A plate switched to the
    references is a DAC half, which follows the comparator whose sel or selb
    port drives one of its switches. A capacitor on X whose plate switches to
    neither is left out and returned apart.
    """
    if "sampler" not in cells:
        raise BenchError("the netlist has no sampler")
    ports, devices = cells["sampler"]
    for port in ("xp", "xn", "outp", "outn", "refp", "refn"):
        if port not in ports:
            raise BenchError(f"the sampler has no port {port}")
    found = {}
    loose = []
    for side in ("p", "n"):
        top = "x" + side
        roles = {"cf": [], "cs_a": [], "cs_b": []}
        for instance, nets, master, parameters in devices:
            if master not in MIM_MODELS or top not in nets[:2]:
                continue
            plate = nets[1] if nets[0] == top else nets[0]
            size = (master,) + mim_size(instance, parameters)
            if switched_to(plate, devices, {"out" + side}):
                roles["cf"].append(size)
                continue
            gates = switched_to(plate, devices, {"refp", "refn"})
            if not gates:
                loose.append(instance)
                continue
            halves = {gate[-1] for gate in gates
                      if gate in ("sel0", "selb0", "sel1", "selb1")}
            if len(halves) != 1:
                raise BenchError(f"{instance}: its DAC switches follow no single comparator")
            roles["cs_a" if halves == {"0"} else "cs_b"].append(size)
        if not roles["cf"]:
            raise BenchError(f"side {side} has no flip capacitor")
        found[side] = roles
    return found, loose


def sense_capacitors(cells):
    """Sizes of the CMFB sense capacitors on each output."""
    if "cmfb_caps" not in cells:
        raise BenchError("the netlist has no cmfb_caps")
    ports, devices = cells["cmfb_caps"]
    found = {"p": [], "n": []}
    for instance, nets, master, parameters in devices:
        if master not in MIM_MODELS:
            continue
        for side in ("p", "n"):
            if "out" + side in nets[:2] and "cmc" in nets[:2]:
                found[side].append((master,) + mim_size(instance, parameters))
    if not found["p"] or not found["n"]:
        raise BenchError("cmfb_caps has no sense capacitor on an output")
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inline(path, depth=0):
    """Deck text with every .include of a project file read in place."""
    if depth > 8:
        raise BenchError(f"includes nest too deep at {path}")
    full = os.path.join(ROOT, path)
    if not os.path.isfile(full):
        raise BenchError(f"no file {path}")
    out = []
    with open(full) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                out.append(inline(match.group(1), depth + 1))
            else:
                out.append(line.rstrip("\n"))
    return "\n".join(out)


def compose(deck, header, netlist):
    """The deck's title line, the corner's header and cells, then its body."""
    text = inline(deck)
    title, _, body = text.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body, ""])


class Deck:
    """One ngspice run in the background, its log checked when it ends."""

    def __init__(self, name, text, folder, marker=None):
        self.name = name
        self.marker = marker
        deck = os.path.join(folder, name + ".sp")
        self.log = os.path.join(folder, name + ".log")
        with open(deck, "w") as handle:
            handle.write(text)
        with open(self.log, "w") as handle:
            self.process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT)

    def finish(self):
        code = self.process.wait()
        with open(self.log) as handle:
            output = handle.read()
        if code != 0:
            raise BenchError(f"ngspice stopped with code {code} on {self.name}; see {self.log}")
        for line in output.splitlines():
            lowered = line.lower()
            if lowered.startswith("error") or "fatal" in lowered:
                raise BenchError(f"{self.name}: {line.strip()}")
        if self.marker and self.marker not in output:
            raise BenchError(f"{self.name} did not finish; see {self.log}")
        return output

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run_deck(name, text, folder, marker=None):
    return Deck(name, text, folder, marker).finish()


def read_columns(path, count):
    if not os.path.isfile(path):
        raise BenchError(f"no {os.path.basename(path)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: not {count} finite columns")
    return data


# ------------------------------------------------------------------------------
# Capacitor values
# ------------------------------------------------------------------------------

def capacitor_values(sizes, header, folder):
    """Capacitance of each (master, (W, L)) at the corner, from a 1 MHz AC run."""
    lines = ["* capacitors at the corner", f".include {header}"]
    keys = sorted(sizes)
    for index, (master, (width, length)) in enumerate(keys):
        lines.append(f"v{index} n{index} 0 dc 0 ac 1")
        lines.append(f"x{index} n{index} 0 {master} W={width:g} L={length:g} MF=1 m=1")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(keys)):
        lines.append(f"let c{index} = abs(imag(i(v{index}))) / (2 * pi * 1e6)")
        lines.append(f"print c{index}")
    lines += [".endc", ".end", ""]
    output = run_deck("capacitors", "\n".join(lines), folder)
    values = {}
    for index, key in enumerate(keys):
        match = re.search(rf"^c{index} = ([-+0-9.eE]+)\s*$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"no value for capacitor {key}")
        values[key] = float(match.group(1))
        if not 1e-16 < values[key] < 1e-10:
            raise BenchError(f"capacitor {key} reads {values[key]} F")
    return values


def total(sizes, values):
    return sum(values[(master, size)] * count for master, size, count in sizes)


# ------------------------------------------------------------------------------
# Amplification phase
# ------------------------------------------------------------------------------

def loop_figures(data):
    """Low-frequency loop gain, UGF, phase margin and beta from model_loop.dat."""
    frequency = data[:, 0]
    loop = data[:, 1] + 1j * data[:, 2]
    amp = data[:, 3] + 1j * data[:, 4]
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise BenchError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise BenchError("loop gain never falls below 1")
    upper = below[0]
    lower = upper - 1
    # log-linear interpolation of |T| in frequency
    fraction = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    ugf = math.exp(math.log(frequency[lower])
                   + fraction * (math.log(frequency[upper]) - math.log(frequency[lower])))
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    at_ugf = np.interp(math.log(ugf), np.log(frequency), phase)
    beta = loop[0] / amp[0]
    return {
        "loop_gain": float(magnitude[0]),
        "loop_ugf_hz": ugf,
        "phase_margin_deg": 180.0 + math.degrees(at_ugf),
        "feedback_factor": float(abs(beta)),
    }


def amp_noise_density(noise, loop, ugf):
    """Differential input noise density of the amplifier, V^2/Hz.

    The open-loop output noise is referred through |A| and averaged over a
    decade below the loop's unity-gain frequency, above the flicker corner.
    """
    frequency = noise[:, 0]
    amp = np.abs(loop[:, 3] + 1j * loop[:, 4])
    gain = np.exp(np.interp(np.log(frequency), np.log(loop[:, 0]), np.log(amp)))
    density = noise[:, 1] ** 2 / gain ** 2
    band = (frequency >= ugf / 30.0) & (frequency <= ugf / 3.0)
    if np.count_nonzero(band) < 3:
        raise BenchError("too few noise points below the unity-gain frequency")
    return float(np.mean(density[band]))


def slew_rate(step, start=40e-9, low=0.1, high=0.5):
    """Mean differential output rate between 0.1 V and 0.5 V of travel after the step."""
    time = step[:, 0]
    travel = np.abs(step[:, 1] - np.interp(start, time, step[:, 1]))
    after = time > start
    crossings = []
    for level in (low, high):
        index = np.nonzero(after & (travel >= level))[0]
        if len(index) == 0:
            raise BenchError(f"the output never travels {level} V after the step")
        first = index[0]
        crossings.append(np.interp(level, travel[first - 1:first + 1], time[first - 1:first + 1]))
    if crossings[1] <= crossings[0]:
        raise BenchError("the step's travel does not increase")
    return (high - low) / (crossings[1] - crossings[0])


# ------------------------------------------------------------------------------
# Held fraction
# ------------------------------------------------------------------------------

def held_fraction(record, period, prelude, count):
    """Share of the previous residue that the output holds as phase 2 starts.

    For each level the differential output at the rising edge of phase 2 is
    set against the residue of the level before, read just before its phase 2
    ends. The result is the least-squares slope through zero.
    """
    if count < FIT_LEVELS:
        raise BenchError(f"{count} levels are too few to fit the held fraction")
    held = []
    previous = []
    for index in range(count):
        start = (prelude + index) * period
        held.append(transfer_post.value_at(record, "vres", start + PHASE2_AT))
        previous.append(transfer_post.value_at(record, "vres",
                                               start - period + transfer_post.RESIDUE_AT))
    held = np.array(held)
    previous = np.array(previous)
    if np.max(np.abs(previous)) < FIT_FLOOR:
        raise BenchError("every previous residue is near zero, so the held fraction is unknown")
    return float(np.dot(previous, held) / np.dot(previous, previous))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name[8:].lower(): os.environ[name] for name in names}


def main():
    transfer = None
    try:
        env = environment()
        folder = env["dir"]

        # The stage's own transfer runs beside the other decks, so the bench
        # takes about as long as the longer of the two.
        transfer = Deck("transfer", compose("benches/transfer.sp", env["header"], env["netlist"]),
                        folder)
        with open(env["netlist"]) as handle:
            cells = subcircuits(handle.read())

        # capacitors
        roles, loose = sampler_capacitors(cells)
        sense = sense_capacitors(cells)
        sizes = {(master, size) for side in roles.values() for group in side.values()
                 for master, size, _ in group}
        sizes |= {(master, size) for group in sense.values() for master, size, _ in group}
        values = capacitor_values(sizes, env["header"], folder)
        capacitors = {side: {role: total(roles[side][role], values) for role in roles[side]}
                      for side in roles}

        # amplification phase
        run_deck("model", compose("benches/model.sp", env["header"], env["netlist"]), folder,
                 marker="model_deck_done")
        loop = read_columns(os.path.join(folder, "model_loop.dat"), 5)
        noise = read_columns(os.path.join(folder, "model_noise.dat"), 2)
        step = read_columns(os.path.join(folder, "model_step.dat"), 2)

        # the stage's own transfer
        transfer.finish()
        record = transfer_post.read_record(os.path.join(folder, "transfer.dat"))
        transfer_post.check_prelude(transfer_post.prelude_cm(record, PERIOD, PRELUDE))
        count = LEVELS + MEMORY
        rows = transfer_post.levels(record, PERIOD, PRELUDE, count, float(env["vdd"]))
        stage = transfer_post.transfer_figures(rows, LEVELS)

        # parameters
        parameters = loop_figures(loop)
        parameters.update({
            "loop": {"frequency_hz": loop[:, 0].tolist(), "real": loop[:, 1].tolist(),
                     "imag": loop[:, 2].tolist()},
            "corner": env["corner"],
            "temp_c": float(env["temp"]),
            "slew_rate_v_per_s": slew_rate(step),
            "amplification_s": PERIOD / 2 - NON_OVERLAP,
            "vref_v": VREF,
            "amp_noise_v2_per_hz": amp_noise_density(noise, loop, parameters["loop_ugf_hz"]),
            "held_fraction": held_fraction(record, PERIOD, PRELUDE, count),
            "capacitors": capacitors,
        })
        stage_model.check_parameters(parameters)
        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(parameters, handle, indent=2, sort_keys=True)

        # the model over the same levels
        model_rows = stage_model.transfer([row["vin"] for row in rows], parameters)
        model = stage_model.transfer_figures(model_rows, LEVELS)
        noise_vrms = stage_model.input_noise_vrms(parameters)
    except (BenchError, stage_model.ModelError, transfer_post.RecordError, OSError) as error:
        if transfer is not None:
            transfer.stop()
        print(f"model: {error}", file=sys.stderr)
        return 1

    # load per side for the slew current: next stage, CMFB sense, Cf over Cs + Cx
    parasitic = stage_model.parasitic_capacitance(parameters)
    load = {}
    for side in ("p", "n"):
        cf = capacitors[side]["cf"]
        cs = capacitors[side]["cs_a"] + capacitors[side]["cs_b"]
        load[side] = (cf + cs) + total(sense[side], values) + cf * (cs + parasitic) / (cf + cs + parasitic)
    slew_current = parameters["slew_rate_v_per_s"] / 2 * max(load.values())

    for instance in loose:
        print(f"model: note: {instance} on X switches to neither output nor reference")
    print(f"loop_gain_db = {20 * math.log10(parameters['loop_gain']):.3f}")
    print(f"loop_ugf_mhz = {parameters['loop_ugf_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {parameters['phase_margin_deg']:.3f}")
    print(f"feedback_factor = {parameters['feedback_factor']:.4f}")
    print(f"slew_rate_v_per_us = {parameters['slew_rate_v_per_s'] / 1e6:.2f}")
    print(f"slew_current_ua = {slew_current * 1e6:.2f}")
    print(f"cf_p_ff = {capacitors['p']['cf'] * 1e15:.2f}")
    print(f"cf_n_ff = {capacitors['n']['cf'] * 1e15:.2f}")
    print(f"held_fraction = {parameters['held_fraction']:.4f}")
    print(f"stage_gain_error_pct = {stage['gain_error_pct']:.4f}")
    print(f"gain_error_pct = {model['gain_error_pct']:.4f}")
    print(f"gain_error_delta_pp = {abs(model['gain_error_pct'] - stage['gain_error_pct']):.4f}")
    print(f"stage_residue_memory_mv = {stage['residue_memory_mv']:.4f}")
    print(f"residue_memory_mv = {model['residue_memory_mv']:.4f}")
    print(f"noise_uvrms = {noise_vrms * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
