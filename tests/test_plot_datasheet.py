# ==============================================================================
# test_plot_datasheet.py      Known-answer tests of the datasheet plot readers
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import plot_datasheet as datasheet  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_loop_gain_and_unwrapped_phase():
    frequency, gain_db, phase_deg = datasheet.read_loop(case("model_loop_small.dat"))
    assert list(frequency) == [1e3, 1e6, 1e7, 1e8]
    assert list(gain_db[:3]) == pytest.approx([20.0, 20.0, 0.0], abs=1e-9)
    assert gain_db[3] == pytest.approx(-16.9897, abs=1e-4)
    assert list(phase_deg) == pytest.approx([0.0, -90.0, -180.0, -225.0], abs=1e-9)


def test_loop_with_another_header_fails(tmp_path):
    path = tmp_path / "model_loop.dat"
    text = open(case("model_loop_small.dat")).read().replace("loop_re", "loop_im", 1)
    path.write_text(text)
    with pytest.raises(datasheet.MissingData, match="header"):
        datasheet.read_loop(str(path))


def test_loop_with_a_short_row_fails(tmp_path):
    path = tmp_path / "model_loop.dat"
    lines = open(case("model_loop_small.dat")).read().splitlines()
    lines[2] = " ".join(lines[2].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.MissingData, match="unreadable row"):
        datasheet.read_loop(str(path))


# ------------------------------------------------------------------------------
# Threshold logs
# ------------------------------------------------------------------------------

def test_trip_points_from_a_sample_log():
    upper, lower = datasheet.read_trips(case("threshold_sample.log"))
    assert upper == pytest.approx(128.5)
    assert lower == pytest.approx(-127.25)


def test_log_without_the_lower_trip_fails():
    with pytest.raises(datasheet.MissingData, match="low_error_mv"):
        datasheet.read_trips(case("threshold_no_low.log"))


def test_log_with_a_garbled_trip_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(open(case("threshold_sample.log")).read().replace("= 3.5", "= nan"))
    with pytest.raises(datasheet.MissingData, match="high_error_mv"):
        datasheet.read_trips(str(path))


def test_gap_in_the_samples_fails(tmp_path):
    for number in (1, 2, 4):
        (tmp_path / f"tt_sample_{number}").mkdir()
    with pytest.raises(datasheet.MissingData, match="numbered"):
        datasheet.sample_folders(str(tmp_path), "tt")
