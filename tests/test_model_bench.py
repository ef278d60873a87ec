# ==============================================================================
# test_model_bench.py         Known-answer tests of the model bench's readers
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cells():
    with open(os.path.join(CASES, "model_sampler.spice")) as handle:
        return bench.subcircuits(handle.read())


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_tokens_keep_quoted_expressions():
    words = bench.tokens("XM1 d g s b nfet W=2 ad='int((nf+1)/2) * W/nf' m={2 * 3}")
    assert words == ["XM1", "d", "g", "s", "b", "nfet", "W=2", "ad='int((nf+1)/2) * W/nf'",
                     "m={2 * 3}"]


def test_unbalanced_quote_fails():
    with pytest.raises(bench.BenchError):
        bench.tokens("XM1 d g s b nfet ad='int(2")


def test_flip_and_dac_capacitors_by_their_switches():
    roles, loose = bench.sampler_capacitors(cells())
    assert loose == []
    assert roles["p"]["cf"] == [(MIM, (11.0, 11.0), 1.0), (MIM, (11.0, 11.0), 2.0)]
    assert roles["p"]["cs_a"] == [(MIM, (11.0, 11.0), 1.0)]
    assert roles["p"]["cs_b"] == [(MIM, (11.0, 11.0), 1.0)]
    # n side: flip switch written source first, half b the smaller unit
    assert roles["n"]["cf"] == [(MIM, (11.0, 11.0), 1.0)]
    assert roles["n"]["cs_b"] == [(MIM, (9.0, 9.0), 1.0)]


def test_flip_unit_on_an_open_plate_is_left_out():
    text = open(os.path.join(CASES, "model_sampler.spice")).read()
    text = text.replace("XCF2_p xp bf_p", "XCF2_p xp bf2_p")
    roles, loose = bench.sampler_capacitors(bench.subcircuits(text))
    assert loose == ["XCF2_p"]
    assert roles["p"]["cf"] == [(MIM, (11.0, 11.0), 1.0)]


def test_dac_half_with_two_comparators_fails():
    text = open(os.path.join(CASES, "model_sampler.spice")).read()
    text = text.replace("XMRNA_p bpa_p selb0", "XMRNA_p bpa_p selb1").replace(
        "XMRPB_p bpb_p sel1_b refp", "XMRPB_p bpa_p sel0 refp")
    with pytest.raises(bench.BenchError):
        bench.sampler_capacitors(bench.subcircuits(text))


def test_sense_capacitors_on_each_output():
    sense = bench.sense_capacitors(cells())
    assert sense == {"p": [(MIM, (7.0, 7.0), 1.0)], "n": [(MIM, (7.0, 7.0), 1.0)]}


def test_missing_sampler_fails():
    with pytest.raises(bench.BenchError):
        bench.sampler_capacitors({})


def test_unclosed_subcircuit_fails():
    with pytest.raises(bench.BenchError):
        bench.subcircuits(".subckt sampler xp xn\nXC1 xp a cap W=1 L=1\n")


@pytest.mark.parametrize("text, value", [("11", 11.0), ("5f", 5e-15), ("2.5u", 2.5e-6),
                                         ("1meg", 1e6)])
def test_numbers_with_suffixes(text, value):
    assert bench.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(bench.BenchError):
        bench.number("W")


# ------------------------------------------------------------------------------
# Loop, noise and step
# ------------------------------------------------------------------------------

def two_pole(frequency, gain, p1, p2, beta):
    s = 2j * math.pi * frequency
    loop = gain / ((1 + s / p1) * (1 + s / p2))
    return loop, loop / beta


def loop_record(gain=400.0, p1=2 * math.pi * 250e3, p2=2 * math.pi * 400e6, beta=0.45):
    frequency = np.logspace(4, 10, 301)
    loop, amp = two_pole(frequency, gain, p1, p2, beta)
    return np.column_stack([frequency, loop.real, loop.imag, amp.real, amp.imag])


def test_loop_figures_of_a_two_pole_loop():
    figures = bench.loop_figures(loop_record())
    # |T| = 1 and the phase margin of the same loop, solved directly
    p1, p2 = 2 * math.pi * 250e3, 2 * math.pi * 400e6
    ugf = figures["loop_ugf_hz"]
    loop, _ = two_pole(ugf, 400.0, p1, p2, 0.45)
    assert abs(loop) == pytest.approx(1.0, rel=2e-3)
    assert figures["phase_margin_deg"] == pytest.approx(180 + math.degrees(np.angle(loop)), abs=0.05)
    assert figures["loop_gain"] == pytest.approx(400.0, rel=1e-3)
    assert figures["feedback_factor"] == pytest.approx(0.45, rel=1e-9)
    assert 90e6 < ugf < 100e6


def test_loop_that_never_falls_below_one_fails():
    with pytest.raises(bench.BenchError):
        bench.loop_figures(loop_record(gain=1e12, p1=1.0, p2=1e20))


def test_input_noise_density_is_output_over_gain():
    loop = loop_record()
    frequency = np.logspace(5, 10, 101)
    _, amp = two_pole(frequency, 400.0, 2 * math.pi * 250e3, 2 * math.pi * 400e6, 0.45)
    noise = np.column_stack([frequency, 20e-9 * np.abs(amp)])
    assert bench.amp_noise_density(noise, loop, 95e6) == pytest.approx((20e-9) ** 2, rel=1e-3)


def step_record(rate, sign=1.0):
    time = np.linspace(30e-9, 60e-9, 3001)
    vod = sign * np.clip((time - 40e-9) * rate, 0.0, 1.2) + 0.01
    return np.column_stack([time, vod])


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slew_rate_of_a_ramp_either_way(sign):
    assert bench.slew_rate(step_record(100e6, sign)) == pytest.approx(100e6, rel=1e-3)
    assert bench.slew_rate(step_record(50e6, sign)) == pytest.approx(50e6, rel=1e-3)


def test_step_that_never_travels_fails():
    with pytest.raises(bench.BenchError):
        bench.slew_rate(step_record(1e6))


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model_step.dat"
    path.write_text("time vod\n1e-9 0.1\n2e-9 x\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(path), 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(str(tmp_path / "model_loop.dat"), 5)


# ------------------------------------------------------------------------------
# Held fraction
# ------------------------------------------------------------------------------

def held_record(held, periods=14, scale=0.3):
    """vres that holds a share of the last residue at 25 ns and reaches its own by 47.5 ns."""
    residues = scale * np.sin(1.7 * np.arange(periods))
    time = []
    vres = []
    for cycle, residue in enumerate(residues):
        before = residues[cycle - 1] if cycle else 0.0
        start = cycle * 50e-9
        time += [start + 1e-9, start + 25e-9, start + 40e-9, start + 47.5e-9]
        vres += [0.5 * before, held * before, 0.9 * residue, residue]
    return {"time": np.array(time), "vres": np.array(vres)}


@pytest.mark.parametrize("held", [0.25, -0.25])
def test_held_fraction_is_the_slope_through_zero(held):
    record = held_record(held)
    assert bench.held_fraction(record, 50e-9, 2, 12) == pytest.approx(held, rel=1e-9)


def test_held_fraction_from_too_few_levels_fails():
    with pytest.raises(bench.BenchError):
        bench.held_fraction(held_record(0.25), 50e-9, 2, 5)


def test_held_fraction_after_zero_residues_fails():
    with pytest.raises(bench.BenchError):
        bench.held_fraction(held_record(0.25, scale=0.0), 50e-9, 2, 12)


def test_held_fraction_past_the_record_fails():
    with pytest.raises(bench.transfer_post.RecordError):
        bench.held_fraction(held_record(0.25), 50e-9, 2, 13)
