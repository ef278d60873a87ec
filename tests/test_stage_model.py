# ==============================================================================
# test_stage_model.py         Known-answer tests of the error and noise model
# ==============================================================================

import copy
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import records  # noqa: E402
import stage_model as model  # noqa: E402

UNIT = 0.25e-12
FREQUENCY = np.geomspace(1e4, 1e10, 301)


def single_pole_loop(loop_gain=400.0, ugf_hz=100e6):
    """T0 / (1 + s/p1) with its unity-gain frequency at ugf_hz."""
    pole = ugf_hz / math.sqrt(loop_gain ** 2 - 1)
    gain = loop_gain / (1 + 1j * FREQUENCY / pole)
    return {"frequency_hz": FREQUENCY.tolist(), "real": gain.real.tolist(),
            "imag": gain.imag.tolist()}


BASE = {
    "temp_c": 27.0,
    "loop_gain": 400.0,
    "loop_ugf_hz": 100e6,
    "phase_margin_deg": 75.0,
    "feedback_factor": 0.45,
    "slew_rate_v_per_s": 1e12,
    "amplification_s": 23e-9,
    "vref_v": 0.5,
    "amp_noise_v2_per_hz": 0.0,
    "held_fraction": 0.0,
    "capacitors": {side: {"cf": 2 * UNIT, "cs_a": UNIT, "cs_b": UNIT} for side in ("p", "n")},
    "loop": single_pole_loop(),
}


def parameters(**changes):
    table = copy.deepcopy(BASE)
    table.update(changes)
    return model.check_parameters(table)


# ------------------------------------------------------------------------------
# Static error
# ------------------------------------------------------------------------------

def test_loop_gain_alone_gives_one_over_one_plus_loop_gain():
    assert model.static_error(400.0) == pytest.approx(1 / 401)


def test_static_residue_is_ideal_at_huge_gain():
    table = parameters()
    for vin, d, ideal in ((0.3, 1, 0.1), (0.3, 0, 0.6), (-0.3, -1, -0.1), (0.0, 0, 0.0)):
        assert model.static_residue(vin, d, table, amp_gain=1e12) == pytest.approx(ideal, abs=1e-9)


def test_static_residue_loses_one_over_one_plus_loop_gain():
    table = parameters()
    assert model.static_residue(0.1, 0, table) == pytest.approx(0.2 * 400 / 401, rel=1e-9)


def test_gain_error_of_transfer_is_static_error_when_settled():
    table = parameters()
    rows = model.transfer(model.uniform_levels(24, 0.5), table)
    # the numerical step response is good to about 1e-5
    assert model.gain_error_pct(rows) == pytest.approx(100 / 401, abs=2e-3)


def test_missing_flip_unit_on_one_side():
    # Cf p = 1 unit, Cs 2 units each side, Cf n = 2 units: solved by hand, 2.4 vin
    table = parameters()
    table["capacitors"]["p"]["cf"] = UNIT
    table["feedback_factor"] = 3 / 7
    table = model.check_parameters(table)
    assert model.parasitic_capacitance(table) == pytest.approx(0.0, abs=1e-18)
    assert model.static_residue(0.1, 0, table, amp_gain=1e12) == pytest.approx(0.24, rel=1e-6)


def test_dac_halves_follow_lower_then_upper_comparator():
    assert model.dac_levels(-1, 1.0, -1.0) == (-1.0, -1.0)
    assert model.dac_levels(0, 1.0, -1.0) == (1.0, -1.0)
    assert model.dac_levels(1, 1.0, -1.0) == (1.0, 1.0)


def test_decisions_at_quarter_reference():
    assert [model.decision(v, 0.5) for v in (-0.13, -0.12, 0.12, 0.13)] == [-1, 0, 0, 1]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
# A single-pole loop T0 / (1 + s/p1) closes at p1 (1 + T0), so its step
# response is 1 - exp(-t/tau) with tau = 1 / (p1 (1 + T0)).

def single_pole_tau(loop_gain=400.0, ugf_hz=100e6):
    pole = 2 * math.pi * ugf_hz / math.sqrt(loop_gain ** 2 - 1)
    return 1 / (pole * (1 + loop_gain))


def test_single_pole_settles_as_exponential():
    tau = single_pole_tau()
    response = model.step_response(parameters(), [tau, 3 * tau, 10 * tau])
    expected = [1 - math.exp(-1), 1 - math.exp(-3), 1 - math.exp(-10)]
    assert response == pytest.approx(expected, abs=2e-4)


def test_doublet_loop_settles_as_its_exact_step_response():
    # two poles and a pole-zero pair at 3 and 3.6 MHz, against the exact response
    from scipy import signal
    loop_gain, p1, p2 = 300.0, 2 * math.pi * 0.28e6, 2 * math.pi * 400e6
    wp, wz = 2 * math.pi * 3e6, 2 * math.pi * 3.6e6
    s = 2j * math.pi * FREQUENCY
    gain = loop_gain * (1 + s / wz) / ((1 + s / p1) * (1 + s / p2) * (1 + s / wp))
    table = copy.deepcopy(BASE)
    table["loop"] = {"frequency_hz": FREQUENCY.tolist(), "real": gain.real.tolist(),
                     "imag": gain.imag.tolist()}
    numerator = loop_gain * np.array([1 / wz, 1])
    denominator = np.polymul(np.polymul([1 / p1, 1], [1 / p2, 1]), [1 / wp, 1])
    closed = signal.lti(numerator, np.polyadd(denominator, numerator))
    times = np.linspace(0, 23e-9, 23001)
    _, exact = signal.step(closed, T=times)
    exact /= loop_gain / (1 + loop_gain)
    checked = [10e-9, 21.6e-9, 23e-9]
    assert model.step_response(table, checked) == pytest.approx(np.interp(checked, times, exact), abs=1e-4)


def test_small_step_settles_linearly():
    table = parameters(amplification_s=3 * single_pole_tau())
    error = model.settling_error([0.01, -0.01], table)
    assert error == pytest.approx([0.01 * math.exp(-3), -0.01 * math.exp(-3)], rel=5e-3)


def test_large_step_slews_then_settles_from_the_linear_range():
    # 50 V/us against a 100 MHz loop leaves a linear range of 79.6 mV
    tau = single_pole_tau()
    table = parameters(slew_rate_v_per_s=50e6, amplification_s=5e-9 + 3 * tau)
    limit = model.linear_range(table)
    assert limit == pytest.approx(50e6 / (2 * math.pi * 100e6))
    step = limit + 0.25
    error = model.settling_error([step, -step], table)
    assert error == pytest.approx([limit * math.exp(-3), -limit * math.exp(-3)], rel=5e-3)


def test_output_still_slewing_fails():
    table = parameters(slew_rate_v_per_s=10e6, amplification_s=5e-9)
    with pytest.raises(model.ModelError):
        model.settling_error([0.5], table)


def test_short_amplification_raises_the_gain_error():
    slow = parameters(amplification_s=2 * single_pole_tau())
    rows = model.transfer(model.uniform_levels(24, 0.5), slow)
    assert model.gain_error_pct(rows) > 5 * 100 / 401


# ------------------------------------------------------------------------------
# Held residue
# ------------------------------------------------------------------------------
# No slewing at 1e12 V/s, and 2 tau of amplification leaves exp(-2) of each
# step. The static residue of D = 0 is 2 vin 400/401.

def test_without_held_fraction_each_level_settles_from_rest():
    table = parameters(amplification_s=2 * single_pole_tau())
    levels = [0.12, -0.1, 0.05]
    forward = [row["vres"] for row in model.transfer(levels, table)]
    backward = [row["vres"] for row in model.transfer(levels[::-1], table)][::-1]
    expected = [2 * vin * 400 / 401 * (1 - math.exp(-2)) for vin in levels]
    assert forward == pytest.approx(expected, abs=1e-4)
    assert forward == backward

    # the same numbers as every level settling from rest at once
    static = np.array([model.static_residue(vin, 0, table) for vin in levels])
    assert forward == list(static - model.settling_error(static, table))


@pytest.mark.parametrize("held", [0.3, -0.3])
def test_level_settles_from_the_held_share_of_the_previous_residue(held):
    table = parameters(amplification_s=2 * single_pole_tau(), held_fraction=held)
    rows = model.transfer([0.12, -0.1], table)
    previous = 0.24 * 400 / 401 * (1 - math.exp(-2))
    static = -0.2 * 400 / 401
    assert rows[0]["vres"] == pytest.approx(previous, abs=1e-4)
    assert rows[1]["vres"] == pytest.approx(static - (static - held * previous) * math.exp(-2),
                                            abs=1e-4)


@pytest.mark.parametrize("held", [0.9, -0.9])
def test_held_residue_sets_the_slewing_time(held):
    # 60 mV settles linearly from rest, then the step to -200 mV slews first
    tau = single_pole_tau()
    amplification = 3.6e-9 + 3 * tau
    table = parameters(slew_rate_v_per_s=50e6, amplification_s=amplification, held_fraction=held)
    limit = model.linear_range(table)
    rows = model.transfer([0.03, -0.1], table)
    previous = 0.06 * 400 / 401 * (1 - math.exp(-amplification / tau))
    static = -0.2 * 400 / 401
    step = static - held * previous
    slewing = (abs(step) - limit) / 50e6
    expected = -limit * math.exp(-(amplification - slewing) / tau)
    assert rows[0]["vres"] == pytest.approx(previous, rel=1e-3)
    assert static - rows[1]["vres"] == pytest.approx(expected, rel=5e-3)


def test_memory_of_the_model_follows_the_held_fraction():
    table = parameters(amplification_s=2 * single_pole_tau(), held_fraction=0.3)
    after_low = model.transfer([-0.48, 0.09], table)[1]["vres"]
    after_high = model.transfer([0.48, 0.09], table)[1]["vres"]
    # -480 mV and +480 mV leave static residues of -460 mV and +460 mV
    spread = 0.3 * math.exp(-2) * (1 - math.exp(-2)) * 2 * (2 * 0.48 - 0.5) * 400 / 401
    assert after_low - after_high == pytest.approx(-spread, abs=1e-4)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_sampled_ktc_of_one_picofarad_each_side():
    table = parameters()
    expected = math.sqrt(2 * model.BOLTZMANN * 300.15 / 1e-12)
    assert model.input_noise_vrms(table) == pytest.approx(expected, rel=1e-9)


def test_single_pole_noise_bandwidth_is_pi_over_two_times_bandwidth():
    bandwidth = 1 / (2 * math.pi * single_pole_tau())
    assert model.closed_loop_noise_bandwidth(parameters()) == pytest.approx(math.pi / 2 * bandwidth, rel=2e-2)


def test_amplifier_noise_is_referred_by_beta_and_gain():
    table = parameters(amp_noise_v2_per_hz=1e-16, temp_c=-273.15 + 1e-9)
    bandwidth = model.closed_loop_noise_bandwidth(table)
    expected = math.sqrt(1e-16 / 0.45 ** 2 * bandwidth) / 2.0
    assert model.input_noise_vrms(table) == pytest.approx(expected, rel=1e-6)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(BASE))
    assert model.load_parameters(str(path))["loop_gain"] == 400.0


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(str(tmp_path / "none.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"loop_gain": 400, "temp_c": ')
    with pytest.raises(model.ModelError):
        model.load_parameters(str(path))


@pytest.mark.parametrize("key, value", [
    ("loop_gain", None), ("loop_ugf_hz", float("nan")), ("phase_margin_deg", 190.0),
    ("feedback_factor", 1.5), ("slew_rate_v_per_s", -1.0), ("vref_v", "0.5"),
    ("held_fraction", float("nan")), ("held_fraction", float("inf")), ("held_fraction", 1.0),
    ("held_fraction", -1.0), ("held_fraction", True),
])
def test_bad_parameter_fails(key, value):
    table = copy.deepcopy(BASE)
    table[key] = value
    with pytest.raises(model.ModelError):
        model.check_parameters(table)


@pytest.mark.parametrize("key", ["amplification_s", "held_fraction"])
def test_missing_parameter_fails(key):
    table = copy.deepcopy(BASE)
    del table[key]
    with pytest.raises(model.ModelError):
        model.check_parameters(table)


def test_negative_held_fraction_is_accepted():
    assert model.check_parameters(parameters(held_fraction=-0.6))["held_fraction"] == -0.6


def test_records_run_ascending_and_refuse_a_file_without_held_fraction(tmp_path, capsys):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(dict(BASE, held_fraction=0.2, corner="tt")))
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps({key: value for key, value in BASE.items() if key != "held_fraction"}))
    assert records.main([str(good)]) == 0
    assert records.main([str(bare)]) == 1
    assert "held_fraction is missing" in capsys.readouterr().err

    rows, vin, _, _ = records.record(parameters(held_fraction=0.2), count=64)
    assert len(rows) == 64 and np.all(np.diff(vin) > 0)


def test_side_without_flip_capacitor_fails():
    table = copy.deepcopy(BASE)
    table["capacitors"]["n"]["cf"] = 0.0
    with pytest.raises(model.ModelError):
        model.check_parameters(table)


@pytest.mark.parametrize("change", ["missing", "short", "falling", "text"])
def test_bad_loop_table_fails(change):
    table = copy.deepcopy(BASE)
    if change == "missing":
        del table["loop"]
    elif change == "short":
        table["loop"] = {key: values[:5] for key, values in table["loop"].items()}
    elif change == "falling":
        table["loop"]["frequency_hz"] = table["loop"]["frequency_hz"][::-1]
    else:
        table["loop"]["real"][3] = "x"
    with pytest.raises(model.ModelError):
        model.check_parameters(table)
