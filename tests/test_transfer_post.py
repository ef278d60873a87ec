# ==============================================================================
# test_transfer_post.py       Known-answer tests of the transfer measurement
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import transfer_post as post  # noqa: E402
from printed import figures  # noqa: E402

PERIOD = 50e-9
PRELUDE = 4
VDD = 1.65
VCM = 0.675
VREF = 0.5
LEVELS = [-0.45, -0.35, -0.25, -0.15, 0.0, -0.08, 0.08, 0.11, 0.15, 0.3, 0.4, 0.47]


def memory_block():
    """Each test level after +480 mV, 0 and -480 mV once, as the bench orders them."""
    others = [-0.36, -0.2, -0.09, 0.09, 0.2, 0.36]

    def returns(level):
        return [value for other in others for value in (other, level)]

    return (returns(0.48) + [0.48, 0.0] + returns(0.0) + [0.0, -0.48] + returns(-0.48)
            + [-0.48, 0.48, -0.48, 0.0, 0.48])


MEMORY = memory_block()
SEQUENCE = LEVELS + [0.48] + MEMORY


def decide(vin):
    return 1 if vin > 0.125 else (-1 if vin < -0.125 else 0)


def ideal(vin):
    return 2.0 * vin - decide(vin) * VREF


def write_record(path, gains=(2.0, 2.0, 2.0), offset=0.0, cm_error=0.0,
                 swap_code=False, header=None, current=1e-3, memory=None, cm_of=None):
    """Piecewise-constant record: each level held for one period after the prelude.

    memory(previous input) adds to each residue a term set by the level before,
    and cm_of(residue) adds to the output common mode during a level.
    """
    step = 0.5e-9
    total = (PRELUDE + len(SEQUENCE) + 1) * PERIOD
    time = np.arange(0.0, total + step, step)
    vin = np.zeros_like(time)
    vres = np.zeros_like(time)
    code1 = np.zeros_like(time)
    code0 = np.zeros_like(time)
    previous = 0.0
    vocm = VCM + cm_error + 0 * time
    for index, level in enumerate(SEQUENCE):
        start = (PRELUDE + index) * PERIOD
        d = decide(level)
        inside = (time >= start) & (time < start + PERIOD)
        vin[inside] = level
        vres[inside] = gains[d + 1] * level - d * VREF + offset
        if memory:
            vres[inside] += memory(previous)
        previous = level
        if cm_of:
            vocm[inside] += cm_of(vres[inside][0])
        code = d + 1
        if swap_code:
            code = 2 - code
        registered = (time >= start + 48e-9) & (time < start + PERIOD + 48e-9)
        code1[registered] = VDD * (code >> 1)
        code0[registered] = VDD * (code & 1)
    columns = {
        "time": time, "vin": vin, "vres": vres, "vocm": vocm,
        "vcm": VCM + 0 * time, "vref": VREF + 0 * time, "code1": code1, "code0": code0,
        "ivdd": -current + 0 * time,
    }
    names = header or list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in columns]), fmt="%.9e")
    return path


def run(path, capsys):
    status = post.main(["--record", str(path), "--prelude", str(PRELUDE),
                        "--levels", str(len(LEVELS) + 1), "--memory", str(len(MEMORY)),
                        "--vdd", str(VDD)])
    return status, figures(capsys.readouterr().out)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_stage_has_no_error(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat"), capsys)
    assert status == 0
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["input_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_gain_error_of_half_a_percent(tmp_path, capsys):
    gains = (2.0, 2.0 * 0.995, 2.0)
    status, found = run(write_record(tmp_path / "r.dat", gains=gains), capsys)
    assert status == 0
    assert found["gain_error_pct"] == pytest.approx(0.5, rel=1e-3)


def test_gain_of_one_is_fifty_percent_off(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", gains=(1.0, 1.0, 1.0)), capsys)
    assert found["gain_error_pct"] == pytest.approx(50.0, rel=1e-3)


def test_offset_gives_half_its_value_at_the_input(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", offset=0.004), capsys)
    assert status == 0
    assert found["input_error_mv"] == pytest.approx(2.0, rel=1e-3)
    assert found["gain_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_swapped_code_is_a_large_input_error(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", swap_code=True), capsys)
    assert status == 0
    assert found["input_error_mv"] > 200


def test_power_of_one_milliamp(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", current=1e-3), capsys)
    assert found["power_mw"] == pytest.approx(1.65, rel=1e-6)


def test_power_sign_follows_the_source_convention(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", current=-2e-3), capsys)
    assert found["power_mw"] == pytest.approx(-3.3, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst region, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gains", [(2.0 * 0.99, 2.0 * 0.998, 2.0),
                                   (2.0, 2.0 * 0.998, 2.0 * 0.99)])
def test_worst_region_wins_in_either_order(tmp_path, capsys, gains):
    status, found = run(write_record(tmp_path / "r.dat", gains=gains), capsys)
    assert found["gain_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_input_error_takes_worst_level_in_either_order():
    rows = [{"vin": 0.1, "vres": 0.2 + 0.006, "vref": 0.5, "d": 0},
            {"vin": 0.0, "vres": 0.002, "vref": 0.5, "d": 0}]
    assert post.input_error_mv(rows) == pytest.approx(3.0)
    assert post.input_error_mv(rows[::-1]) == pytest.approx(3.0)


def test_residue_is_clipped_to_the_reference():
    rows = [{"vin": 0.3, "vres": 0.9, "vref": 0.5, "d": 0}]
    assert post.input_error_mv(rows) == pytest.approx(50.0)


# ------------------------------------------------------------------------------
# Memory block
# ------------------------------------------------------------------------------

def test_memory_block_holds_every_pair_once():
    rows = sequence_rows()
    classes = post.memory_classes(rows, len(LEVELS) + 1)
    for group in classes.values():
        assert sorted(round(row["vin"] * 1e3) for row in group) == \
            [-480, -360, -200, -90, 0, 90, 200, 360, 480]


def test_no_memory_reads_zero_spread(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat"), capsys)
    assert status == 0
    assert found["residue_memory_mv"] == pytest.approx(0.0, abs=1e-6)


def test_odd_memory_spreads_over_both_predecessor_residues(tmp_path, capsys):
    # 0.1% of the previous residue: +0.46 V against -0.46 V is 0.92 mV
    status, found = run(write_record(tmp_path / "r.dat", memory=lambda before: 1e-3 * ideal(before)),
                        capsys)
    assert status == 0
    assert found["residue_memory_mv"] == pytest.approx(0.92, rel=1e-3)


def test_even_memory_shows_against_the_zero_predecessor(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat",
                                     memory=lambda before: 1e-3 * abs(ideal(before))), capsys)
    assert status == 0
    assert found["residue_memory_mv"] == pytest.approx(0.46, rel=1e-3)


def sequence_rows():
    return [{"vin": level, "vres": ideal(level), "vref": VREF, "d": decide(level)}
            for level in SEQUENCE]


@pytest.mark.parametrize("worst, other", [("high", "low"), ("low", "high")])
def test_worst_predecessor_class_sets_the_gain_error(worst, other):
    rows = sequence_rows()
    before = post.PREDECESSORS[worst]
    for index in range(len(LEVELS) + 1, len(rows)):
        if rows[index - 1]["vin"] == before:
            rows[index]["vres"] *= 0.99
    found = post.transfer_figures(rows, len(LEVELS) + 1)
    assert found[f"gain_error_after_{worst}_pct"] == pytest.approx(1.0, rel=1e-3)
    assert found[f"gain_error_after_{other}_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["gain_error_pct"] == pytest.approx(1.0, rel=1e-3)


def test_ascending_block_counts_towards_the_worst():
    rows = sequence_rows()
    for row in rows[:len(LEVELS) + 1]:
        row["vres"] *= 0.995
    found = post.transfer_figures(rows, len(LEVELS) + 1)
    assert found["gain_error_ascending_pct"] == pytest.approx(0.5, rel=1e-3)
    assert found["gain_error_pct"] == found["gain_error_ascending_pct"]


def test_memory_block_missing_a_pair_fails():
    rows = [{"vin": level, "vres": ideal(level), "vref": VREF, "d": decide(level)}
            for level in SEQUENCE[:-3]]
    with pytest.raises(post.RecordError):
        post.memory_classes(rows, len(LEVELS) + 1)


def test_memory_block_with_a_repeated_pair_fails():
    sequence = SEQUENCE + [0.2]
    rows = [{"vin": level, "vres": ideal(level), "vref": VREF, "d": decide(level)}
            for level in sequence]
    with pytest.raises(post.RecordError):
        post.memory_classes(rows, len(LEVELS) + 1)


def test_no_memory_block_fails():
    rows = [{"vin": level, "vres": ideal(level), "vref": VREF, "d": decide(level)}
            for level in LEVELS]
    with pytest.raises(post.RecordError):
        post.memory_classes(rows, len(LEVELS))


def test_common_mode_offset_reads_at_every_level(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", cm_error=0.002), capsys)
    assert status == 0
    assert found["cm_worst_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_common_mode_worst_follows_the_largest_residue(tmp_path, capsys, slope):
    # 10 mV of common mode a volt of residue, either sign: the worst level is
    # the one with the largest residue, +/-0.48 V in giving +/-0.46 V out.
    status, found = run(write_record(tmp_path / "r.dat", cm_error=-0.001,
                                     cm_of=lambda vres: slope * abs(vres)), capsys)
    assert status == 0
    largest = max(abs(ideal(level)) for level in SEQUENCE)
    assert largest == pytest.approx(0.46)
    assert found["cm_worst_mv"] == pytest.approx(abs(-1.0 + slope * 1e3 * largest), abs=1e-3)


def test_common_mode_of_the_prelude_alone_is_not_the_worst(tmp_path, capsys):
    # The prelude's common mode is its own figure; the levels sit at vcm.
    status, found = run(write_record(tmp_path / "r.dat", cm_error=0.003,
                                     cm_of=lambda vres: -0.003), capsys)
    assert status == 0
    assert found["cm_error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["cm_worst_mv"] == pytest.approx(0.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_unsettled_common_mode_fails(tmp_path, capsys):
    status, found = run(write_record(tmp_path / "r.dat", cm_error=0.006), capsys)
    assert status == 1
    assert "gain_error_pct" not in found


def test_missing_record_fails(tmp_path, capsys):
    status, found = run(tmp_path / "none.dat", capsys)
    assert status == 1
    assert found == {}


def test_missing_column_fails(tmp_path, capsys):
    path = write_record(tmp_path / "r.dat",
                        header=["time", "vin", "vres", "vocm", "vcm", "vref", "code1", "codeX",
                                "ivdd"])
    status, found = run(path, capsys)
    assert status == 1


def test_garbled_line_fails(tmp_path, capsys):
    path = write_record(tmp_path / "r.dat")
    with open(path, "a") as handle:
        handle.write("1.0 nonsense\n")
    status, found = run(path, capsys)
    assert status == 1


def test_short_record_fails(tmp_path, capsys):
    path = write_record(tmp_path / "r.dat")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:100]) + "\n")
    status, found = run(path, capsys)
    assert status == 1


def test_mid_level_code_fails():
    with pytest.raises(post.RecordError):
        post.code_of(0.8, 0.0, 1.65)


def test_missing_region_fails():
    rows = [{"vin": v, "vres": 2 * v, "vref": 0.5, "d": 0} for v in (-0.1, 0.0, 0.1)]
    with pytest.raises(post.RecordError):
        post.gain_error_pct(rows)


def test_without_run_folder_or_record_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = post.main(["--prelude", "4", "--levels", "13", "--memory", "45", "--vdd", "1.65"])
    assert status == 1


def test_record_is_found_in_the_run_folder(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "transfer.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main(["--prelude", str(PRELUDE), "--levels", str(len(LEVELS) + 1),
                        "--memory", str(len(MEMORY)), "--vdd", str(VDD)])
    assert status == 0
